# DSL datapath: STA on the DSL arcs against the extracted block

Written by `python flow/dsl_sta_compare.py` after `make block NETLIST=tests/cases/block_dsl4.v`. Simulation: the Magic-extracted routed block (flow/block_sim.py, vref_bias making VREF in the block), last VDD/2 crossing of y after the vector's input edge (10 ns per vector). STA: OpenSTA from the toggled input to the same edge of y, the block's SPEF, DSL arcs at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (views/dsl_arcs.py).

| corner | vector | input | y | simulated (ns) | STA (ns) | STA / sim |
|---|---|---|---|---|---|---|
| typ | 1 | a | rise | 1.387 | 3.367 | 2.43 |
| typ | 2 | b | fall | 2.624 | 3.23 | 1.23 |
| typ | 3 | a | rise | 1.279 | 3.367 | 2.63 |
| typ | 4 | c | fall | 2.313 | 2.896 | 1.25 |
| typ | 5 | a | rise | 1.234 | 3.367 | 2.73 |
| typ | 6 | b | fall | 2.168 | 3.23 | 1.49 |
| typ | 7 | a | rise | 1.316 | 3.367 | 2.56 |
| typ | 9 | a | fall | 2.728 | 3.174 | 1.16 |
| typ | 10 | b | rise | 1.232 | 3.422 | 2.78 |
| typ | 11 | a | fall | 3.008 | 3.174 | 1.06 |
| typ | 12 | c | rise | 1.100 | 3.086 | 2.81 |
| typ | 13 | a | fall | 2.362 | 3.174 | 1.34 |
| typ | 14 | b | rise | 1.357 | 3.422 | 2.52 |
| typ | 15 | a | fall | 2.357 | 3.174 | 1.35 |
| slow | 1 | a | rise | 2.266 | 4.666 | 2.06 |
| slow | 2 | b | fall | 4.184 | 4.405 | 1.05 |
| slow | 3 | a | rise | 2.080 | 4.666 | 2.24 |
| slow | 4 | c | fall | 3.965 | 3.822 | 0.96 |
| slow | 5 | a | rise | 1.970 | 4.666 | 2.37 |
| slow | 6 | b | fall | 3.867 | 4.405 | 1.14 |
| slow | 7 | a | rise | 2.123 | 4.666 | 2.20 |
| slow | 9 | a | fall | 5.280 | 4.286 | 0.81 |
| slow | 10 | b | rise | 1.937 | 4.785 | 2.47 |
| slow | 11 | a | fall | 6.296 | 4.286 | 0.68 |
| slow | 12 | c | rise | 1.714 | 4.198 | 2.45 |
| slow | 13 | a | fall | 4.685 | 4.286 | 0.91 |
| slow | 14 | b | rise | 2.157 | 4.785 | 2.22 |
| slow | 15 | a | fall | 4.280 | 4.286 | 1.00 |

| corner | y edge | simulated min / max (ns) | STA max over inputs (ns) | STA / worst sim |
|---|---|---|---|---|
| typ | rise | 1.100 / 1.387 | 3.422 | 2.47 |
| typ | fall | 2.168 / 3.008 | 3.230 | 1.07 |
| slow | rise | 1.714 / 2.266 | 4.785 | 2.11 |
| slow | fall | 3.867 / 6.296 | 4.405 | 0.70 |

Reading: the same input and edge gives different simulated delays in different vectors: a DSL pair's cascode-charged nodes keep creeping for many ns after an edge (reports/dsl_datasheet.md, current 5 and 25 ns after an edge), so with 10 ns per vector a gate's delay depends on the states before. NLDM tables hold one delay per slew and load, measured from a settled state; where STA / sim is below 1 the Liberty is optimistic for that history. Where y rises, STA is about 2x pessimistic: the XOR arcs are non_unate, so STA takes the worse of both input edges at every stage, while a vector exercises one. At slow, vref_bias's 0.738 V is also below the 0.79 V from which the datasheet says dsl_xor2_x1 keeps 80 % of its swing toggling at 100 MHz.
