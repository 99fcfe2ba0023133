# DSL datapath: STA on the DSL arcs against the extracted block

Written by `python flow/dsl_sta_compare.py` after `make block NETLIST=tests/cases/block_dsl4.v`. Simulation: the Magic-extracted routed block (flow/block_sim.py, vref_bias making VREF in the block), last VDD/2 crossing of y after the vector's input edge (10 ns per vector). STA: OpenSTA from the toggled input to the same edge of y, the block's SPEF, DSL arcs at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (views/dsl_arcs.py).

| corner | vector | input | y | simulated (ns) | STA (ns) | STA / sim |
|---|---|---|---|---|---|---|
| typ | 1 | a | rise | 1.358 | 3.095 | 2.28 |
| typ | 2 | b | fall | 2.775 | 3.295 | 1.19 |
| typ | 3 | a | rise | 1.258 | 3.095 | 2.46 |
| typ | 4 | c | fall | 2.404 | 2.939 | 1.22 |
| typ | 5 | a | rise | 1.216 | 3.095 | 2.55 |
| typ | 6 | b | fall | 2.229 | 3.295 | 1.48 |
| typ | 7 | a | rise | 1.299 | 3.095 | 2.38 |
| typ | 9 | a | fall | 2.666 | 3.241 | 1.22 |
| typ | 10 | b | rise | 1.220 | 3.149 | 2.58 |
| typ | 11 | a | fall | 2.991 | 3.241 | 1.08 |
| typ | 12 | c | rise | 1.078 | 2.793 | 2.59 |
| typ | 13 | a | fall | 2.361 | 3.241 | 1.37 |
| typ | 14 | b | rise | 1.336 | 3.149 | 2.36 |
| typ | 15 | a | fall | 2.359 | 3.241 | 1.37 |
| slow | 1 | a | rise | 2.217 | 4.142 | 1.87 |
| slow | 2 | b | fall | 4.546 | 4.53 | 1.00 |
| slow | 3 | a | rise | 2.037 | 4.142 | 2.03 |
| slow | 4 | c | fall | 4.278 | 3.9 | 0.91 |
| slow | 5 | a | rise | 1.932 | 4.142 | 2.14 |
| slow | 6 | b | fall | 4.085 | 4.53 | 1.11 |
| slow | 7 | a | rise | 2.090 | 4.142 | 1.98 |
| slow | 9 | a | fall | 5.271 | 4.395 | 0.83 |
| slow | 10 | b | rise | 1.917 | 4.277 | 2.23 |
| slow | 11 | a | fall | 6.309 | 4.395 | 0.70 |
| slow | 12 | c | rise | 1.683 | 3.647 | 2.17 |
| slow | 13 | a | fall | 4.683 | 4.395 | 0.94 |
| slow | 14 | b | rise | 2.130 | 4.277 | 2.01 |
| slow | 15 | a | fall | 4.282 | 4.395 | 1.03 |

| corner | y edge | simulated min / max (ns) | STA max over inputs (ns) | STA / worst sim |
|---|---|---|---|---|
| typ | rise | 1.078 / 1.358 | 3.149 | 2.32 |
| typ | fall | 2.229 / 2.991 | 3.295 | 1.10 |
| slow | rise | 1.683 / 2.217 | 4.277 | 1.93 |
| slow | fall | 4.085 / 6.309 | 4.530 | 0.72 |

Reading: the same input and edge gives different simulated delays in different vectors: a DSL pair's cascode-charged nodes keep creeping for many ns after an edge (reports/dsl_datasheet.md, current 5 and 25 ns after an edge), so with 10 ns per vector a gate's delay depends on the states before. NLDM tables hold one delay per slew and load, measured from a settled state; where STA / sim is below 1 the Liberty is optimistic for that history. Where y rises, STA is about 2x pessimistic: the XOR arcs are non_unate, so STA takes the worse of both input edges at every stage, while a vector exercises one. At slow, vref_bias's 0.738 V is also below the 0.79 V from which the datasheet says dsl_xor2_x1 keeps 80 % of its swing toggling at 100 MHz.
