# Monte Carlo of the DSL low levels (kit mismatch models)

Written by `make dsl-mc` (`python -m characterisation.dsl_mc`); per-sample values in `reports/dsl_mc.json`.

- Models: the kit's `<corner>_mismatch` sections of cornerMOSlv.lib (mos_tt_mismatch, mos_ss_mismatch): per-device agauss draws of delvto, factuo, W and L (sg13g2_moslv_mod_mismatch.lib); the process corner itself fixed.
- Samples: 200 per cell and corner; sample k uses ngspice `setseed 20261216 + k` then `mc_source` (seeds 20261216 .. 20261415; each sample reproducible alone).
- Bench: cmos2diff per input -> gate -> dsl_load, every input vector, DC, netlist-stage CDLs (a DC operating point: layout C changes nothing). Vref: the datasheet's fastest for the cell at that corner.
- I/O low level: the low one of Y/Y_N; internal: the low one of the gate's full-swing nodes g_X/g_X_N; swing: V(Y) - V(Y_N) towards the right value. Each is the sample's worst over the vectors (and inputs).
- Resolved: every vector gives a swing >= 0.15 V and the dsl_load's outputs right at full swing (> 80% / < 20% of VDD).

![histograms](dsl_mc.png)

| cell | corner | Vref (V) | samples | I/O low mean (mV) | sigma | max | internal low mean (mV) | sigma | max | swing mean (mV) | sigma | min | resolved |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dsl_nand2_x1 | typ | 0.85 | 200 | 3.4 | 0.8 | 7.3 | 4.8 | 1.1 | 8.6 | 707.1 | 12.9 | 659.2 | 100.0% |
| dsl_nand2_x1 | slow | 0.79 | 200 | 1.9 | 0.5 | 4.2 | 2.6 | 0.6 | 4.9 | 643.6 | 12.7 | 596.1 | 100.0% |
| dsl_xor2_x1 | typ | 0.80 | 200 | 7.6 | 1.3 | 11.9 | 9.8 | 1.9 | 16.6 | 643.6 | 12.7 | 604.9 | 100.0% |
| dsl_xor2_x1 | slow | 0.79 | 200 | 2.7 | 0.6 | 4.9 | 2.6 | 0.6 | 4.9 | 624.8 | 12.4 | 585.1 | 100.0% |

Reading: at DC the low levels sit a few mV above VSS; mismatch spreads them by 0.5 to 1.9 mV (one sigma), the swing by 12.4 to 12.9 mV, mostly through the high level (Vref - Vthn of the cascode). A DC Monte Carlo says nothing about the transient collapse below the datasheet's window.

