# Flip-flop layouts with the current engine

Written by `python layout/try_flipflops.py` (`build/bin/imslice_cell` on each `cells/seq/*.cell`). The engine places one nMOS row and one pMOS row of a single W each and routes Metal1/Metal2 on the tracks between them; a flip-flop of 27-35 devices with several widths is beyond it (multi-row placement and folded devices are being added on another branch). Area targets: dff_r <= 52.62 um2, sdff <= 63.5 um2.

| cell | outcome | single-row width tried (columns of 0.48 um) | area at that width (um2, 5.04 um high) |
|---|---|---|---|
| dff_r | FAILED: routing failed (unsat) at widths 32..36 on tracks 4..9 (placement: z3 budget hit -> greedy) | 32 (tried up to 36) | 77.41 (had it routed) |
| dff_rs | FAILED: routing failed (unsat) at widths 37..41 on tracks 4..9 (placement: z3 budget hit -> greedy) | 37 (tried up to 41) | 89.51 (had it routed) |
| dff_s | FAILED: routing failed (unsat) at widths 32..36 on tracks 4..9 (placement: z3 budget hit -> greedy) | 32 (tried up to 36) | 77.41 (had it routed) |
| edff | FAILED: routing failed (unsat) at widths 36..40 on tracks 4..9 (placement: z3 budget hit -> greedy) | 36 (tried up to 40) | 87.09 (had it routed) |
| sdff | FAILED: routing failed (unsat) at widths 36..40 on tracks 4..9 (placement: z3 budget hit -> greedy) | 36 (tried up to 40) | 87.09 (had it routed) |
| sdff_rs | FAILED: routing failed (unsat) at widths 45..49 on tracks 4..9 (placement: z3 budget hit -> greedy) | 45 (tried up to 49) | 108.86 (had it routed) |
