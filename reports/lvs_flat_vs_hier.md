# Flat and hierarchical LVS of block_add16_diff

`python flow/lvs_flat_vs_hier.py --top block_add16_diff` on the routed block of flow/block.py. Generated.

| comparison | tool | result | s |
|---|---|---|---|
| flat | kit KLayout deck | FAIL: netlists don't match: circuit block_add16_diff: NoMatch;   device layout $102[L=0.13,W=0.74] / schematic XP12.N3[L=0.13,W=0.74]: Mismatch;   device layout $5[L= | 5 |
| flat | Magic + netgen | PASS: circuits match uniquely, no property errors | 1 |
| hierarchical | kit KLayout deck | PASS: netlists match | 7 |
| hierarchical | Magic + netgen | PASS: circuits match uniquely, no property errors | 8 |

Investigation of the flat kit mismatch: the mismatched devices lie in 6 instances (XP12, XP14, XP5, XS12, XS14, XS5; instance prefixes XP, XS), i.e. in the dcvs_xor2 trees, whose two halves are symmetric: with nothing but topology to go on, the flat comparison pairs their internal nets the wrong way, while netgen's flat pass and both hierarchical passes (every instance pin named) match.

flow/block.py signs off the hierarchical comparison only (cells as subcircuits, each cell's own LVS proven on its own); a flat mismatch is listed here, not waived.
