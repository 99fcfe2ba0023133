# DSL datapath: STA on the DSL arcs against the extracted block

Written by `python flow/dsl_sta_compare.py` after `make block NETLIST=tests/cases/block_dsl4.v`. Simulation: the Magic-extracted routed block (flow/block_sim.py, vref_bias making VREF in the block), last VDD/2 crossing of y after the vector's input edge (10 ns per vector). STA: OpenSTA from the toggled input to the same edge of y, the block's SPEF, DSL arcs at VREF = typ 0.814 / slow 0.7381 / fast 0.8936 V (views/dsl_arcs.py).

| corner | vector | input | y | simulated (ns) | STA (ns) | STA / sim |
|---|---|---|---|---|---|---|
| typ | 1 | a | rise | 1.387 | 4.878 | 3.52 |
| typ | 2 | b | fall | 2.624 | 4.131 | 1.57 |
| typ | 3 | a | rise | 1.279 | 4.878 | 3.81 |
| typ | 4 | c | fall | 2.313 | 3.804 | 1.64 |
| typ | 5 | a | rise | 1.234 | 4.878 | 3.95 |
| typ | 6 | b | fall | 2.168 | 4.131 | 1.91 |
| typ | 7 | a | rise | 1.316 | 4.878 | 3.71 |
| typ | 9 | a | fall | 2.728 | 3.995 | 1.46 |
| typ | 10 | b | rise | 1.232 | 5.014 | 4.07 |
| typ | 11 | a | fall | 3.008 | 3.995 | 1.33 |
| typ | 12 | c | rise | 1.100 | 4.683 | 4.26 |
| typ | 13 | a | fall | 2.362 | 3.995 | 1.69 |
| typ | 14 | b | rise | 1.357 | 5.014 | 3.69 |
| typ | 15 | a | fall | 2.357 | 3.995 | 1.69 |
| slow | 1 | a | rise | 2.266 | 10.035 | 4.43 |
| slow | 2 | b | fall | 4.184 | 6.976 | 1.67 |
| slow | 3 | a | rise | 2.080 | 10.035 | 4.82 |
| slow | 4 | c | fall | 3.965 | 6.491 | 1.64 |
| slow | 5 | a | rise | 1.970 | 10.035 | 5.09 |
| slow | 6 | b | fall | 3.867 | 6.976 | 1.80 |
| slow | 7 | a | rise | 2.123 | 10.035 | 4.73 |
| slow | 9 | a | fall | 5.280 | 6.776 | 1.28 |
| slow | 10 | b | rise | 1.937 | 10.235 | 5.28 |
| slow | 11 | a | fall | 6.296 | 6.776 | 1.08 |
| slow | 12 | c | rise | 1.714 | 9.751 | 5.69 |
| slow | 13 | a | fall | 4.685 | 6.776 | 1.45 |
| slow | 14 | b | rise | 2.157 | 10.235 | 4.75 |
| slow | 15 | a | fall | 4.280 | 6.776 | 1.58 |

| corner | y edge | simulated min / max (ns) | STA max over inputs (ns) | STA / worst sim |
|---|---|---|---|---|
| typ | rise | 1.100 / 1.387 | 5.014 | 3.61 |
| typ | fall | 2.168 / 3.008 | 4.131 | 1.37 |
| slow | rise | 1.714 / 2.266 | 10.235 | 4.52 |
| slow | fall | 3.867 / 6.296 | 6.976 | 1.11 |

Reading: STA / sim runs from 1.08 to 5.69 over the rows (never below 1: no vector is slower than STA says). The DSL Liberty comes from a real open-drain driver on every DSL pair (views/dsl_arcs.py) and its DSL pin capacitance is the pin charge from the reference driver (cmos2diff), X up from rest and down one DSL window later, at the tables' largest load (views/untimed_char.py), which STA adds on top of tables that already hold one DSL load: pessimistic. Where y rises it is more so: the XOR arcs are non_unate, so STA takes the worse of both input edges at every stage, while a vector exercises one. The same input and edge gives different simulated delays in different vectors: a DSL pair's cascode-charged nodes keep creeping for many ns after an edge (reports/dsl_datasheet.md), so with 10 ns per vector a gate's delay depends on the states before. At slow, vref_bias's 0.738 V is also below the 0.79 V from which the datasheet says dsl_xor2_x1 keeps 80 % of its swing toggling at 100 MHz.
