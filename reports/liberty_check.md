# Liberty cross-check (signoff/liberty_check.py)

Every entry of views/lib/imslice_<corner>.lib against an independent ngspice bench on the Magic C extraction: real drivers (S: dcvs_buf_x4 / sg13g2_buf_1 / cmos2diff, one fanout; W: dcvs_buf_x2 + 11 fF / buf_1 + 3 cmos2dcvs / dsl_nand2_x2 (slow: cmos2diff), four fanouts plus wire; H, full-swing cells: dcvs_buf_x2 + 3 fanouts + 30 fF / buf_1 + 6 cmos2dcvs + 20 fF, four fanouts + 30 fF, about 42 fF), every sensitising vector, lookup at the measured (input slew, load); DSL pin capacitance at its one definition (cmos2diff alone, X up from rest and down one DSL window later, outputs at the largest table load, every state). Why each tolerance is what it is, and every convention: the docstring of signoff/liberty_check.py. Ratio = Liberty / independent.

334 benches (typ 246, slow 44, fast 44): 0 ngspice runs this time, 334 from the cache (signoff/sim_cache, keyed by the digest of everything that feeds a bench), 2 s.

| entry kind | tolerance | why |
|---|---|---|
| delay | 30 % | measured 0.78-1.16: real pairs are skewed 60-180 ps; x2, /2, rise/fall swap (1.8x), best vector (0.6x) fail |
| transition | 40 % | measured 0.65-1.23: a fast buffer copies its real input's shape; x2, /2, best vector (2.4x) fail |
| capacitance | 5 % | measured 0.98-1.04 (DSL pins 0.997-1.001): the same charge from a real edge; the Liberty's edges start from rest, this bench's a window after the last one (up to 4 % on X_N of maj3) |
| leakage | 10 % | measured 1.000-1.003: the same DC operating point |
| energy_cycle | 25 % | measured 0.83-1.13: the cycle total does not depend on the edge bookkeeping |
| energy_event | 30 % or 2 fJ | measured 0.82-1.13: the Miller charge lands on either event, by driver |
| vref | 1 % | the same DC operating point of vref_bias |
| standing | 10 % | the same DC operating point |
| sense | equal | from the simulated edges |

| corner | cells | entries | fail |
|---|---|---|---|
| typ | 23 | 5123 | 0 |
| slow | 5 | 994 | 0 |
| fast | 5 | 994 | 0 |

## typ: 5123 of 5123 entries pass, 0 fail (246 benches; 2907 rows below)

| kind | entries | fail | worst ratio |
|---|---|---|---|
| capacitance | 228 | 0 | 1.042 |
| delay | 1928 | 0 | 1.294 |
| energy_cycle | 197 | 0 | 0.833 |
| energy_event | 394 | 0 | 0.808 |
| leakage | 84 | 0 | 1.002 |
| sense | 362 | 0 | - |
| standing | 1 | 0 | 1.000 |
| transition | 1928 | 0 | 0.653 |
| vref | 1 | 0 | 1.000 |

| cell | arc / pin / state | entry | when | point | Liberty | independent | ratio | verdict |
|---|---|---|---|---|---|---|---|---|
| cmos2dcvs | A | capacitance |  | larger of rise and fall | 4.974 fF | 4.982 fF | 0.998 | pass |
| cmos2dcvs | A | fall_capacitance |  | largest over every state and point | 4.974 fF | 4.982 fF | 0.998 | pass |
| cmos2dcvs | A | rise_capacitance |  | largest over every state and point | 4.974 fF | 4.975 fF | 1.000 | pass |
| cmos2dcvs | A->Y | cell_fall | default | worst; H: 0.1784 ns, 42.36 fF | 0.4592 ns | 0.4808 ns | 0.955 | pass |
| cmos2dcvs | A->Y | cell_fall | default | worst; S: 0.0230 ns, 3.09 fF | 0.08374 ns | 0.07927 ns | 1.056 | pass |
| cmos2dcvs | A->Y | cell_fall | default | worst; W: 0.0712 ns, 13.36 fF | 0.1859 ns | 0.1743 ns | 1.067 | pass |
| cmos2dcvs | A->Y | cell_rise | default | worst; H: 0.2543 ns, 42.36 fF | 0.4516 ns | 0.4684 ns | 0.964 | pass |
| cmos2dcvs | A->Y | cell_rise | default | worst; S: 0.0266 ns, 3.09 fF | 0.07554 ns | 0.07408 ns | 1.020 | pass |
| cmos2dcvs | A->Y | cell_rise | default | worst; W: 0.1091 ns, 13.36 fF | 0.1837 ns | 0.172 ns | 1.068 | pass |
| cmos2dcvs | A->Y | fall_transition | default | worst; H: 0.1784 ns, 42.36 fF | 0.1721 ns | 0.1821 ns | 0.945 | pass |
| cmos2dcvs | A->Y | fall_transition | default | worst; S: 0.0230 ns, 3.09 fF | 0.02525 ns | 0.02306 ns | 1.095 | pass |
| cmos2dcvs | A->Y | fall_transition | default | worst; W: 0.0712 ns, 13.36 fF | 0.06365 ns | 0.05407 ns | 1.177 | pass |
| cmos2dcvs | A->Y | rise_transition | default | worst; H: 0.2543 ns, 42.36 fF | 0.2094 ns | 0.198 ns | 1.058 | pass |
| cmos2dcvs | A->Y | rise_transition | default | worst; S: 0.0266 ns, 3.09 fF | 0.02797 ns | 0.02562 ns | 1.092 | pass |
| cmos2dcvs | A->Y | rise_transition | default | worst; W: 0.1091 ns, 13.36 fF | 0.07564 ns | 0.06337 ns | 1.194 | pass |
| cmos2dcvs | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y falls | default | worst; H: 0.1784 ns, 42.36 fF | 11.73 fJ | 11.53 fJ | 1.017 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0230 ns, 3.09 fF | 11.52 fJ | 11.41 fJ | 1.010 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y falls | default | worst; W: 0.0712 ns, 13.36 fF | 11.56 fJ | 11.23 fJ | 1.030 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2543 ns, 42.36 fF | 4.85 fJ | 4.672 fJ | 1.038 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0266 ns, 3.09 fF | 4.754 fJ | 4.593 fJ | 1.035 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1091 ns, 13.36 fF | 4.722 fJ | 4.337 fJ | 1.089 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, cycle | default | H, worst vectors | 16.58 fJ | 16.2 fJ | 1.023 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, cycle | default | S, worst vectors | 16.28 fJ | 16 fJ | 1.017 | pass |
| cmos2dcvs | A->Y+Y_N | internal energy, cycle | default | W, worst vectors | 16.28 fJ | 15.56 fJ | 1.046 | pass |
| cmos2dcvs | A->Y_N | cell_fall | default | worst; H: 0.2543 ns, 40.97 fF | 0.2181 ns | 0.2535 ns | 0.860 | pass |
| cmos2dcvs | A->Y_N | cell_fall | default | worst; S: 0.0266 ns, 2.74 fF | 0.03596 ns | 0.03946 ns | 0.911 | pass |
| cmos2dcvs | A->Y_N | cell_fall | default | worst; W: 0.1091 ns, 11.97 fF | 0.09052 ns | 0.09928 ns | 0.912 | pass |
| cmos2dcvs | A->Y_N | cell_rise | default | worst; H: 0.1784 ns, 40.97 fF | 0.2276 ns | 0.2463 ns | 0.924 | pass |
| cmos2dcvs | A->Y_N | cell_rise | default | worst; S: 0.0230 ns, 2.74 fF | 0.04268 ns | 0.04225 ns | 1.010 | pass |
| cmos2dcvs | A->Y_N | cell_rise | default | worst; W: 0.0712 ns, 11.97 fF | 0.09263 ns | 0.09131 ns | 1.015 | pass |
| cmos2dcvs | A->Y_N | fall_transition | default | worst; H: 0.2543 ns, 40.97 fF | 0.1628 ns | 0.179 ns | 0.910 | pass |
| cmos2dcvs | A->Y_N | fall_transition | default | worst; S: 0.0266 ns, 2.74 fF | 0.02699 ns | 0.03076 ns | 0.877 | pass |
| cmos2dcvs | A->Y_N | fall_transition | default | worst; W: 0.1091 ns, 11.97 fF | 0.06274 ns | 0.07239 ns | 0.867 | pass |
| cmos2dcvs | A->Y_N | rise_transition | default | worst; H: 0.1784 ns, 40.97 fF | 0.2179 ns | 0.2242 ns | 0.972 | pass |
| cmos2dcvs | A->Y_N | rise_transition | default | worst; S: 0.0230 ns, 2.74 fF | 0.04127 ns | 0.04189 ns | 0.985 | pass |
| cmos2dcvs | A->Y_N | rise_transition | default | worst; W: 0.0712 ns, 11.97 fF | 0.08199 ns | 0.08844 ns | 0.927 | pass |
| cmos2dcvs | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| cmos2dcvs | state !A | leakage_power |  | DC | 0.1254 nW | 0.1254 nW | 1.000 | pass |
| cmos2dcvs | state A | leakage_power |  | DC | 0.1254 nW | 0.1254 nW | 1.000 | pass |
| cmos2diff | A | capacitance |  | larger of rise and fall | 4.125 fF | 4.2 fF | 0.982 | pass |
| cmos2diff | A | fall_capacitance |  | largest over every state and point | 3.976 fF | 4.003 fF | 0.993 | pass |
| cmos2diff | A | rise_capacitance |  | largest over every state and point | 4.125 fF | 4.2 fF | 0.982 | pass |
| cmos2diff | A->Y | cell_fall | default | worst; S: 0.0223 ns, 1.50 fF | 0.09585 ns | 0.1003 ns | 0.956 | pass |
| cmos2diff | A->Y | cell_fall | default | worst; W: 0.0700 ns, 6.00 fF | 0.1292 ns | 0.1479 ns | 0.874 | pass |
| cmos2diff | A->Y | cell_rise | default | worst; S: 0.0264 ns, 1.50 fF | 0.06564 ns | 0.06955 ns | 0.944 | pass |
| cmos2diff | A->Y | cell_rise | default | worst; W: 0.1096 ns, 6.00 fF | 0.1197 ns | 0.1461 ns | 0.819 | pass |
| cmos2diff | A->Y | fall_transition | default | worst; S: 0.0223 ns, 1.50 fF | 0.2748 ns | 0.2754 ns | 0.998 | pass |
| cmos2diff | A->Y | fall_transition | default | worst; W: 0.0700 ns, 6.00 fF | 0.3872 ns | 0.4137 ns | 0.936 | pass |
| cmos2diff | A->Y | rise_transition | default | worst; S: 0.0264 ns, 1.50 fF | 0.1164 ns | 0.1162 ns | 1.002 | pass |
| cmos2diff | A->Y | rise_transition | default | worst; W: 0.1096 ns, 6.00 fF | 0.2063 ns | 0.2673 ns | 0.772 | pass |
| cmos2diff | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| cmos2diff | A->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0223 ns, 1.50 fF | 5.108 fJ | 5.175 fJ | 0.987 | pass |
| cmos2diff | A->Y+Y_N | internal energy, Y falls | default | worst; W: 0.0700 ns, 6.00 fF | 4.903 fJ | 5.001 fJ | 0.980 | pass |
| cmos2diff | A->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0264 ns, 1.50 fF | 0 fJ | 0 fJ | - | pass |
| cmos2diff | A->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1096 ns, 6.00 fF | 0 fJ | 0 fJ | - | pass |
| cmos2diff | A->Y+Y_N | internal energy, cycle | default | S, worst vectors | 5.108 fJ | 5.175 fJ | 0.987 | pass |
| cmos2diff | A->Y+Y_N | internal energy, cycle | default | W, worst vectors | 4.903 fJ | 5.001 fJ | 0.980 | pass |
| cmos2diff | A->Y_N | cell_fall | default | worst; S: 0.0264 ns, 1.50 fF | 0.06566 ns | 0.06955 ns | 0.944 | pass |
| cmos2diff | A->Y_N | cell_fall | default | worst; W: 0.1096 ns, 6.00 fF | 0.1197 ns | 0.1461 ns | 0.819 | pass |
| cmos2diff | A->Y_N | cell_rise | default | worst; S: 0.0223 ns, 1.50 fF | 0.09587 ns | 0.1003 ns | 0.956 | pass |
| cmos2diff | A->Y_N | cell_rise | default | worst; W: 0.0700 ns, 6.00 fF | 0.1292 ns | 0.1479 ns | 0.874 | pass |
| cmos2diff | A->Y_N | fall_transition | default | worst; S: 0.0264 ns, 1.50 fF | 0.1165 ns | 0.1162 ns | 1.002 | pass |
| cmos2diff | A->Y_N | fall_transition | default | worst; W: 0.1096 ns, 6.00 fF | 0.2063 ns | 0.2673 ns | 0.772 | pass |
| cmos2diff | A->Y_N | rise_transition | default | worst; S: 0.0223 ns, 1.50 fF | 0.2748 ns | 0.2754 ns | 0.998 | pass |
| cmos2diff | A->Y_N | rise_transition | default | worst; W: 0.0700 ns, 6.00 fF | 0.3872 ns | 0.4137 ns | 0.936 | pass |
| cmos2diff | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| cmos2diff | state !A | leakage_power |  | DC | 0.03166 nW | 0.03166 nW | 1.000 | pass |
| cmos2diff | state A | leakage_power |  | DC | 0.04649 nW | 0.04649 nW | 1.000 | pass |
| dcvs_buf_x2 | A | capacitance |  | larger of rise and fall | 3.582 fF | 3.583 fF | 1.000 | pass |
| dcvs_buf_x2 | A | fall_capacitance |  | largest over every state and point | 3.582 fF | 3.583 fF | 1.000 | pass |
| dcvs_buf_x2 | A | rise_capacitance |  | largest over every state and point | 3.582 fF | 3.582 fF | 1.000 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.3408 ns, 42.36 fF | 0.2664 ns | 0.3014 ns | 0.884 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0419 ns, 3.09 fF | 0.0382 ns | 0.04385 ns | 0.871 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.1399 ns, 13.36 fF | 0.1072 ns | 0.1175 ns | 0.913 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.3524 ns, 42.36 fF | 0.6493 ns | 0.6827 ns | 0.951 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0437 ns, 3.09 fF | 0.1163 ns | 0.1153 ns | 1.008 | pass |
| dcvs_buf_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.1445 ns, 13.36 fF | 0.2654 ns | 0.2515 ns | 1.056 | pass |
| dcvs_buf_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.3408 ns, 42.36 fF | 0.2063 ns | 0.2569 ns | 0.803 | pass |
| dcvs_buf_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0419 ns, 3.09 fF | 0.03746 ns | 0.04771 ns | 0.785 | pass |
| dcvs_buf_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.1399 ns, 13.36 fF | 0.08611 ns | 0.1036 ns | 0.831 | pass |
| dcvs_buf_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.3524 ns, 42.36 fF | 0.3681 ns | 0.3503 ns | 1.051 | pass |
| dcvs_buf_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0437 ns, 3.09 fF | 0.05656 ns | 0.05038 ns | 1.123 | pass |
| dcvs_buf_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.1445 ns, 13.36 fF | 0.138 ns | 0.1163 ns | 1.186 | pass |
| dcvs_buf_x2 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3408 ns, 42.36 fF | 54.87 fJ | 59.96 fJ | 0.915 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0419 ns, 3.09 fF | 19.54 fJ | 21.11 fJ | 0.925 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1399 ns, 13.36 fF | 28.59 fJ | 30.76 fJ | 0.929 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3524 ns, 42.36 fF | 55.02 fJ | 60.25 fJ | 0.913 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0437 ns, 3.09 fF | 18.9 fJ | 19.46 fJ | 0.971 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1445 ns, 13.36 fF | 28.37 fJ | 29.66 fJ | 0.957 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 109.9 fJ | 120.2 fJ | 0.914 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 38.44 fJ | 40.57 fJ | 0.947 | pass |
| dcvs_buf_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 56.96 fJ | 60.42 fJ | 0.943 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3524 ns, 40.97 fF | 0.268 ns | 0.3061 ns | 0.876 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0437 ns, 2.74 fF | 0.03794 ns | 0.043 ns | 0.882 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1445 ns, 11.97 fF | 0.1058 ns | 0.1163 ns | 0.910 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3408 ns, 40.97 fF | 0.6321 ns | 0.6722 ns | 0.940 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0419 ns, 2.74 fF | 0.1145 ns | 0.1189 ns | 0.963 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1399 ns, 11.97 fF | 0.2516 ns | 0.2516 ns | 1.000 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3524 ns, 40.97 fF | 0.2046 ns | 0.2647 ns | 0.773 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0437 ns, 2.74 fF | 0.03414 ns | 0.04375 ns | 0.780 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1445 ns, 11.97 fF | 0.08221 ns | 0.1008 ns | 0.815 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3408 ns, 40.97 fF | 0.3548 ns | 0.3382 ns | 1.049 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0419 ns, 2.74 fF | 0.05164 ns | 0.04627 ns | 1.116 | pass |
| dcvs_buf_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1399 ns, 11.97 fF | 0.1248 ns | 0.1046 ns | 1.194 | pass |
| dcvs_buf_x2 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_buf_x2 | A_N | capacitance |  | larger of rise and fall | 3.451 fF | 3.452 fF | 1.000 | pass |
| dcvs_buf_x2 | A_N | fall_capacitance |  | largest over every state and point | 3.451 fF | 3.452 fF | 1.000 | pass |
| dcvs_buf_x2 | A_N | rise_capacitance |  | largest over every state and point | 3.451 fF | 3.451 fF | 1.000 | pass |
| dcvs_buf_x2 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_buf_x2 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_buf_x2 | state !A&A_N | leakage_power |  | DC | 0.1007 nW | 0.1007 nW | 1.000 | pass |
| dcvs_buf_x2 | state A&!A_N | leakage_power |  | DC | 0.1007 nW | 0.1007 nW | 1.000 | pass |
| dcvs_buf_x4 | A | capacitance |  | larger of rise and fall | 6.931 fF | 6.933 fF | 1.000 | pass |
| dcvs_buf_x4 | A | fall_capacitance |  | largest over every state and point | 6.931 fF | 6.933 fF | 1.000 | pass |
| dcvs_buf_x4 | A | rise_capacitance |  | largest over every state and point | 6.931 fF | 6.931 fF | 1.000 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_fall | default | worst; H: 0.3667 ns, 42.36 fF | 0.232 ns | 0.257 ns | 0.902 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_fall | default | worst; S: 0.0542 ns, 3.09 fF | 0.04132 ns | 0.04949 ns | 0.835 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_fall | default | worst; W: 0.1656 ns, 13.36 fF | 0.1045 ns | 0.119 ns | 0.878 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_rise | default | worst; H: 0.3773 ns, 42.36 fF | 0.4607 ns | 0.5 ns | 0.921 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_rise | default | worst; S: 0.0550 ns, 3.09 fF | 0.1105 ns | 0.1223 ns | 0.903 | pass |
| dcvs_buf_x4 | A, A_N->Y | cell_rise | default | worst; W: 0.1688 ns, 13.36 fF | 0.2165 ns | 0.2293 ns | 0.944 | pass |
| dcvs_buf_x4 | A, A_N->Y | fall_transition | default | worst; H: 0.3667 ns, 42.36 fF | 0.1629 ns | 0.2141 ns | 0.761 | pass |
| dcvs_buf_x4 | A, A_N->Y | fall_transition | default | worst; S: 0.0542 ns, 3.09 fF | 0.03722 ns | 0.05554 ns | 0.670 | pass |
| dcvs_buf_x4 | A, A_N->Y | fall_transition | default | worst; W: 0.1656 ns, 13.36 fF | 0.07832 ns | 0.1091 ns | 0.718 | pass |
| dcvs_buf_x4 | A, A_N->Y | rise_transition | default | worst; H: 0.3773 ns, 42.36 fF | 0.1995 ns | 0.1922 ns | 1.038 | pass |
| dcvs_buf_x4 | A, A_N->Y | rise_transition | default | worst; S: 0.0550 ns, 3.09 fF | 0.04335 ns | 0.04062 ns | 1.067 | pass |
| dcvs_buf_x4 | A, A_N->Y | rise_transition | default | worst; W: 0.1688 ns, 13.36 fF | 0.08426 ns | 0.07373 ns | 1.143 | pass |
| dcvs_buf_x4 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3667 ns, 42.36 fF | 84.93 fJ | 95.76 fJ | 0.887 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0542 ns, 3.09 fF | 39.44 fJ | 44.28 fJ | 0.891 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1656 ns, 13.36 fF | 52.15 fJ | 60.56 fJ | 0.861 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3773 ns, 42.36 fF | 84.7 fJ | 96.41 fJ | 0.879 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0550 ns, 3.09 fF | 38.23 fJ | 43.35 fJ | 0.882 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1688 ns, 13.36 fF | 51.33 fJ | 59.74 fJ | 0.859 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 169.6 fJ | 192.2 fJ | 0.883 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 77.67 fJ | 87.64 fJ | 0.886 | pass |
| dcvs_buf_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 103.5 fJ | 120.3 fJ | 0.860 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3773 ns, 40.97 fF | 0.2342 ns | 0.2618 ns | 0.894 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0550 ns, 2.74 fF | 0.04123 ns | 0.0497 ns | 0.829 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1688 ns, 11.97 fF | 0.1041 ns | 0.1192 ns | 0.873 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3667 ns, 40.97 fF | 0.4498 ns | 0.4908 ns | 0.916 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0542 ns, 2.74 fF | 0.1094 ns | 0.1217 ns | 0.899 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1656 ns, 11.97 fF | 0.2089 ns | 0.227 ns | 0.920 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3773 ns, 40.97 fF | 0.1638 ns | 0.2197 ns | 0.745 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0550 ns, 2.74 fF | 0.0362 ns | 0.05542 ns | 0.653 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1688 ns, 11.97 fF | 0.07737 ns | 0.1096 ns | 0.706 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3667 ns, 40.97 fF | 0.1934 ns | 0.1862 ns | 1.039 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0542 ns, 2.74 fF | 0.04148 ns | 0.03905 ns | 1.062 | pass |
| dcvs_buf_x4 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1656 ns, 11.97 fF | 0.0783 ns | 0.0683 ns | 1.147 | pass |
| dcvs_buf_x4 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_buf_x4 | A_N | capacitance |  | larger of rise and fall | 6.675 fF | 6.676 fF | 1.000 | pass |
| dcvs_buf_x4 | A_N | fall_capacitance |  | largest over every state and point | 6.675 fF | 6.676 fF | 1.000 | pass |
| dcvs_buf_x4 | A_N | rise_capacitance |  | largest over every state and point | 6.675 fF | 6.676 fF | 1.000 | pass |
| dcvs_buf_x4 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_buf_x4 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_buf_x4 | state !A&A_N | leakage_power |  | DC | 0.2014 nW | 0.2014 nW | 1.000 | pass |
| dcvs_buf_x4 | state A&!A_N | leakage_power |  | DC | 0.2014 nW | 0.2014 nW | 1.000 | pass |
| dcvs_maj3_x1 | A | capacitance |  | larger of rise and fall | 3.452 fF | 3.451 fF | 1.000 | pass |
| dcvs_maj3_x1 | A | fall_capacitance |  | largest over every state and point | 3.281 fF | 3.205 fF | 1.024 | pass |
| dcvs_maj3_x1 | A | rise_capacitance |  | largest over every state and point | 3.452 fF | 3.451 fF | 1.000 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | default | worst; H: 0.3353 ns, 42.36 fF, B0C1 | 0.4122 ns | 0.4553 ns | 0.905 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.0399 ns, 3.09 fF, B0C1 | 0.05858 ns | 0.067 ns | 0.874 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.1345 ns, 13.36 fF, B0C1 | 0.1606 ns | 0.1678 ns | 0.957 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | H: 0.3353 ns, 42.36 fF, B0C1 | 0.4122 ns | 0.4553 ns | 0.905 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.0399 ns, 3.09 fF, B0C1 | 0.05858 ns | 0.067 ns | 0.874 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.1345 ns, 13.36 fF, B0C1 | 0.1606 ns | 0.1678 ns | 0.957 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | H: 0.3353 ns, 42.36 fF, B1C0 | 0.4088 ns | 0.4511 ns | 0.906 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.0399 ns, 3.09 fF, B1C0 | 0.05627 ns | 0.06283 ns | 0.896 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.1346 ns, 13.36 fF, B1C0 | 0.1581 ns | 0.1634 ns | 0.968 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | default | worst; H: 0.3452 ns, 42.36 fF, B0C1 | 1.285 ns | 1.295 ns | 0.992 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.0407 ns, 3.09 fF, B0C1 | 0.2884 ns | 0.2859 ns | 1.009 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.1371 ns, 13.36 fF, B0C1 | 0.5579 ns | 0.5046 ns | 1.106 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | H: 0.3452 ns, 42.36 fF, B0C1 | 1.285 ns | 1.295 ns | 0.992 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.0407 ns, 3.09 fF, B0C1 | 0.2884 ns | 0.2859 ns | 1.009 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.1371 ns, 13.36 fF, B0C1 | 0.5579 ns | 0.5046 ns | 1.106 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | H: 0.3452 ns, 42.36 fF, B1C0 | 1.268 ns | 1.281 ns | 0.990 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.0407 ns, 3.09 fF, B1C0 | 0.28 ns | 0.2826 ns | 0.991 | pass |
| dcvs_maj3_x1 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.1371 ns, 13.36 fF, B1C0 | 0.5435 ns | 0.4963 ns | 1.095 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | default | worst; H: 0.3353 ns, 42.36 fF, B0C1 | 0.5318 ns | 0.5564 ns | 0.956 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.0399 ns, 3.09 fF, B0C1 | 0.1566 ns | 0.1549 ns | 1.011 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.1345 ns, 13.36 fF, B0C1 | 0.2542 ns | 0.242 ns | 1.050 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | H: 0.3353 ns, 42.36 fF, B0C1 | 0.5318 ns | 0.5564 ns | 0.956 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.0399 ns, 3.09 fF, B0C1 | 0.1566 ns | 0.1549 ns | 1.011 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.1345 ns, 13.36 fF, B0C1 | 0.2542 ns | 0.242 ns | 1.050 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | H: 0.3353 ns, 42.36 fF, B1C0 | 0.4889 ns | 0.5196 ns | 0.941 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.0399 ns, 3.09 fF, B1C0 | 0.1002 ns | 0.1031 ns | 0.972 | pass |
| dcvs_maj3_x1 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.1346 ns, 13.36 fF, B1C0 | 0.2069 ns | 0.1961 ns | 1.055 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | default | worst; H: 0.3452 ns, 42.36 fF, B0C1 | 0.7667 ns | 0.7281 ns | 1.053 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.0407 ns, 3.09 fF, B0C1 | 0.1577 ns | 0.1465 ns | 1.076 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.1371 ns, 13.36 fF, B0C1 | 0.3178 ns | 0.2767 ns | 1.149 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | H: 0.3452 ns, 42.36 fF, B0C1 | 0.7667 ns | 0.7281 ns | 1.053 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.0407 ns, 3.09 fF, B0C1 | 0.1577 ns | 0.1465 ns | 1.076 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.1371 ns, 13.36 fF, B0C1 | 0.3178 ns | 0.2767 ns | 1.149 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | H: 0.3452 ns, 42.36 fF, B1C0 | 0.7315 ns | 0.6922 ns | 1.057 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.0407 ns, 3.09 fF, B1C0 | 0.1266 ns | 0.1154 ns | 1.097 | pass |
| dcvs_maj3_x1 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.1371 ns, 13.36 fF, B1C0 | 0.2846 ns | 0.2432 ns | 1.170 | pass |
| dcvs_maj3_x1 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3353 ns, 42.36 fF, B1C0 | 62.25 fJ | 66.99 fJ | 0.929 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0399 ns, 3.09 fF, B1C0 | 24.98 fJ | 26.8 fJ | 0.932 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1346 ns, 13.36 fF, B1C0 | 34.35 fJ | 35.72 fJ | 0.962 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3452 ns, 42.36 fF, B0C1 | 62.24 fJ | 68.37 fJ | 0.910 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0407 ns, 3.09 fF, B0C1 | 25.33 fJ | 27.74 fJ | 0.913 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1371 ns, 13.36 fF, B0C1 | 34.22 fJ | 36.61 fJ | 0.935 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 124.5 fJ | 135.4 fJ | 0.920 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 50.32 fJ | 54.55 fJ | 0.922 | pass |
| dcvs_maj3_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 68.57 fJ | 72.33 fJ | 0.948 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3452 ns, 40.97 fF, B1C0 | 0.408 ns | 0.4624 ns | 0.882 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0407 ns, 2.74 fF, B1C0 | 0.05664 ns | 0.06499 ns | 0.872 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1371 ns, 11.97 fF, B1C0 | 0.153 ns | 0.1641 ns | 0.932 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | H: 0.3452 ns, 40.97 fF, B0C1 | 0.4043 ns | 0.4566 ns | 0.886 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.0407 ns, 2.74 fF, B0C1 | 0.05406 ns | 0.06052 ns | 0.893 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.1371 ns, 11.97 fF, B0C1 | 0.1502 ns | 0.1589 ns | 0.945 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | H: 0.3452 ns, 40.97 fF, B1C0 | 0.408 ns | 0.4624 ns | 0.882 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.0407 ns, 2.74 fF, B1C0 | 0.05664 ns | 0.06499 ns | 0.872 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.1371 ns, 11.97 fF, B1C0 | 0.153 ns | 0.1641 ns | 0.932 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3353 ns, 40.97 fF, B1C0 | 1.248 ns | 1.28 ns | 0.975 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0399 ns, 2.74 fF, B1C0 | 0.2784 ns | 0.282 ns | 0.988 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1346 ns, 11.97 fF, B1C0 | 0.5244 ns | 0.4984 ns | 1.052 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | H: 0.3353 ns, 40.97 fF, B0C1 | 1.229 ns | 1.255 ns | 0.979 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.0399 ns, 2.74 fF, B0C1 | 0.2655 ns | 0.264 ns | 1.006 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.1345 ns, 11.97 fF, B0C1 | 0.5066 ns | 0.4782 ns | 1.059 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | H: 0.3353 ns, 40.97 fF, B1C0 | 1.248 ns | 1.28 ns | 0.975 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.0399 ns, 2.74 fF, B1C0 | 0.2784 ns | 0.282 ns | 0.988 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.1346 ns, 11.97 fF, B1C0 | 0.5244 ns | 0.4984 ns | 1.052 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3452 ns, 40.97 fF, B1C0 | 0.5208 ns | 0.5686 ns | 0.916 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0407 ns, 2.74 fF, B1C0 | 0.1545 ns | 0.1683 ns | 0.918 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1371 ns, 11.97 fF, B1C0 | 0.2421 ns | 0.2498 ns | 0.969 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | H: 0.3452 ns, 40.97 fF, B0C1 | 0.4761 ns | 0.5209 ns | 0.914 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.0407 ns, 2.74 fF, B0C1 | 0.09343 ns | 0.09947 ns | 0.939 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.1371 ns, 11.97 fF, B0C1 | 0.1917 ns | 0.1905 ns | 1.006 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | H: 0.3452 ns, 40.97 fF, B1C0 | 0.5208 ns | 0.5686 ns | 0.916 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.0407 ns, 2.74 fF, B1C0 | 0.1545 ns | 0.1683 ns | 0.918 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.1371 ns, 11.97 fF, B1C0 | 0.2421 ns | 0.2498 ns | 0.969 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3353 ns, 40.97 fF, B1C0 | 0.7421 ns | 0.7061 ns | 1.051 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0399 ns, 2.74 fF, B1C0 | 0.1488 ns | 0.1387 ns | 1.073 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1346 ns, 11.97 fF, B1C0 | 0.293 ns | 0.2548 ns | 1.150 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | H: 0.3353 ns, 40.97 fF, B0C1 | 0.7072 ns | 0.6704 ns | 1.055 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.0399 ns, 2.74 fF, B0C1 | 0.1185 ns | 0.1081 ns | 1.097 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.1345 ns, 11.97 fF, B0C1 | 0.2605 ns | 0.222 ns | 1.174 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | H: 0.3353 ns, 40.97 fF, B1C0 | 0.7421 ns | 0.7061 ns | 1.051 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.0399 ns, 2.74 fF, B1C0 | 0.1488 ns | 0.1387 ns | 1.073 | pass |
| dcvs_maj3_x1 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.1346 ns, 11.97 fF, B1C0 | 0.293 ns | 0.2548 ns | 1.150 | pass |
| dcvs_maj3_x1 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A_N | capacitance |  | larger of rise and fall | 3.183 fF | 3.183 fF | 1.000 | pass |
| dcvs_maj3_x1 | A_N | fall_capacitance |  | largest over every state and point | 3.183 fF | 3.183 fF | 1.000 | pass |
| dcvs_maj3_x1 | A_N | rise_capacitance |  | largest over every state and point | 3.183 fF | 3.183 fF | 1.000 | pass |
| dcvs_maj3_x1 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B | capacitance |  | larger of rise and fall | 7.681 fF | 7.681 fF | 1.000 | pass |
| dcvs_maj3_x1 | B | fall_capacitance |  | largest over every state and point | 7.343 fF | 7.255 fF | 1.012 | pass |
| dcvs_maj3_x1 | B | rise_capacitance |  | largest over every state and point | 7.681 fF | 7.681 fF | 1.000 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | default | worst; H: 0.3546 ns, 42.37 fF, A0C1 | 0.4359 ns | 0.4597 ns | 0.948 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.0478 ns, 3.09 fF, A0C1 | 0.09253 ns | 0.09459 ns | 0.978 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.1529 ns, 13.37 fF, A0C1 | 0.1925 ns | 0.1925 ns | 1.000 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | H: 0.3546 ns, 42.37 fF, A0C1 | 0.4359 ns | 0.4597 ns | 0.948 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.0478 ns, 3.09 fF, A0C1 | 0.09253 ns | 0.09459 ns | 0.978 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.1529 ns, 13.37 fF, A0C1 | 0.1925 ns | 0.1925 ns | 1.000 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | H: 0.3551 ns, 42.36 fF, A1C0 | 0.3188 ns | 0.354 ns | 0.901 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.0494 ns, 3.09 fF, A1C0 | 0.04831 ns | 0.05418 ns | 0.892 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.1542 ns, 13.36 fF, A1C0 | 0.1299 ns | 0.1363 ns | 0.953 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | default | worst; H: 0.3766 ns, 42.36 fF, A1C0 | 1.287 ns | 1.264 ns | 1.018 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.0530 ns, 3.09 fF, A1C0 | 0.2927 ns | 0.2735 ns | 1.070 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.1682 ns, 13.36 fF, A1C0 | 0.5647 ns | 0.4978 ns | 1.135 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | H: 0.3730 ns, 42.37 fF, A0C1 | 1.12 ns | 1.109 ns | 1.010 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.0532 ns, 3.09 fF, A0C1 | 0.2818 ns | 0.2599 ns | 1.084 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.1644 ns, 13.37 fF, A0C1 | 0.5165 ns | 0.4506 ns | 1.146 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | H: 0.3766 ns, 42.36 fF, A1C0 | 1.287 ns | 1.264 ns | 1.018 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.0530 ns, 3.09 fF, A1C0 | 0.2927 ns | 0.2735 ns | 1.070 | pass |
| dcvs_maj3_x1 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.1682 ns, 13.36 fF, A1C0 | 0.5647 ns | 0.4978 ns | 1.135 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | default | worst; H: 0.3546 ns, 42.37 fF, A0C1 | 0.5335 ns | 0.5376 ns | 0.992 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.0478 ns, 3.09 fF, A0C1 | 0.1696 ns | 0.161 ns | 1.054 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.1529 ns, 13.37 fF, A0C1 | 0.2582 ns | 0.2414 ns | 1.070 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | H: 0.3546 ns, 42.37 fF, A0C1 | 0.5335 ns | 0.5376 ns | 0.992 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.0478 ns, 3.09 fF, A0C1 | 0.1696 ns | 0.161 ns | 1.054 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.1529 ns, 13.37 fF, A0C1 | 0.2582 ns | 0.2414 ns | 1.070 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | H: 0.3551 ns, 42.36 fF, A1C0 | 0.2986 ns | 0.3315 ns | 0.901 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.0494 ns, 3.09 fF, A1C0 | 0.05207 ns | 0.05346 ns | 0.974 | pass |
| dcvs_maj3_x1 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.1542 ns, 13.36 fF, A1C0 | 0.124 ns | 0.1212 ns | 1.023 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | default | worst; H: 0.3730 ns, 42.37 fF, A0C1 | 0.787 ns | 0.7514 ns | 1.047 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.0532 ns, 3.09 fF, A0C1 | 0.195 ns | 0.1849 ns | 1.055 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.1644 ns, 13.37 fF, A0C1 | 0.3526 ns | 0.3138 ns | 1.124 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | H: 0.3730 ns, 42.37 fF, A0C1 | 0.787 ns | 0.7514 ns | 1.047 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.0532 ns, 3.09 fF, A0C1 | 0.195 ns | 0.1849 ns | 1.055 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.1644 ns, 13.37 fF, A0C1 | 0.3526 ns | 0.3138 ns | 1.124 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | H: 0.3766 ns, 42.36 fF, A1C0 | 0.7323 ns | 0.6938 ns | 1.055 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.0530 ns, 3.09 fF, A1C0 | 0.1276 ns | 0.1176 ns | 1.084 | pass |
| dcvs_maj3_x1 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.1682 ns, 13.36 fF, A1C0 | 0.2855 ns | 0.2451 ns | 1.165 | pass |
| dcvs_maj3_x1 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3551 ns, 42.36 fF, A1C0 | 64.16 fJ | 63.79 fJ | 1.006 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0494 ns, 3.09 fF, A1C0 | 29.48 fJ | 30.54 fJ | 0.966 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1542 ns, 13.36 fF, A1C0 | 37.73 fJ | 38.08 fJ | 0.991 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3730 ns, 42.37 fF, A0C1 | 61.67 fJ | 59.8 fJ | 1.031 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0532 ns, 3.09 fF, A0C1 | 26.13 fJ | 26.21 fJ | 0.997 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1644 ns, 13.37 fF, A0C1 | 34.88 fJ | 33.86 fJ | 1.030 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 125.8 fJ | 123.6 fJ | 1.018 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 55.61 fJ | 56.74 fJ | 0.980 | pass |
| dcvs_maj3_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 72.61 fJ | 71.94 fJ | 1.009 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3766 ns, 40.97 fF, A1C0 | 0.4383 ns | 0.4712 ns | 0.930 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0530 ns, 2.74 fF, A1C0 | 0.09212 ns | 0.0973 ns | 0.947 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1682 ns, 11.97 fF, A1C0 | 0.1912 ns | 0.1955 ns | 0.978 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | H: 0.3730 ns, 40.97 fF, A0C1 | 0.3206 ns | 0.3583 ns | 0.895 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.0532 ns, 2.74 fF, A0C1 | 0.04984 ns | 0.05397 ns | 0.924 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.1644 ns, 11.97 fF, A0C1 | 0.1291 ns | 0.1352 ns | 0.954 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | H: 0.3766 ns, 40.97 fF, A1C0 | 0.4383 ns | 0.4712 ns | 0.930 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.0530 ns, 2.74 fF, A1C0 | 0.09212 ns | 0.0973 ns | 0.947 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.1682 ns, 11.97 fF, A1C0 | 0.1912 ns | 0.1955 ns | 0.978 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3546 ns, 40.97 fF, A0C1 | 1.263 ns | 1.26 ns | 1.002 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0478 ns, 2.74 fF, A0C1 | 0.3107 ns | 0.2955 ns | 1.052 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1529 ns, 11.97 fF, A0C1 | 0.547 ns | 0.5066 ns | 1.080 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | H: 0.3546 ns, 40.97 fF, A0C1 | 1.263 ns | 1.26 ns | 1.002 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.0478 ns, 2.74 fF, A0C1 | 0.3107 ns | 0.2955 ns | 1.052 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.1529 ns, 11.97 fF, A0C1 | 0.547 ns | 0.5066 ns | 1.080 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | H: 0.3551 ns, 40.97 fF, A1C0 | 1.104 ns | 1.119 ns | 0.987 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.0494 ns, 2.74 fF, A1C0 | 0.2932 ns | 0.2828 ns | 1.037 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.1542 ns, 11.97 fF, A1C0 | 0.5038 ns | 0.4672 ns | 1.078 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3766 ns, 40.97 fF, A1C0 | 0.5108 ns | 0.5323 ns | 0.960 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0530 ns, 2.74 fF, A1C0 | 0.1379 ns | 0.1347 ns | 1.024 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1682 ns, 11.97 fF, A1C0 | 0.2293 ns | 0.2236 ns | 1.025 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | H: 0.3730 ns, 40.97 fF, A0C1 | 0.2906 ns | 0.3312 ns | 0.877 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.0532 ns, 2.74 fF, A0C1 | 0.04571 ns | 0.04845 ns | 0.944 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.1644 ns, 11.97 fF, A0C1 | 0.1143 ns | 0.1156 ns | 0.989 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | H: 0.3766 ns, 40.97 fF, A1C0 | 0.5108 ns | 0.5323 ns | 0.960 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.0530 ns, 2.74 fF, A1C0 | 0.1379 ns | 0.1347 ns | 1.024 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.1682 ns, 11.97 fF, A1C0 | 0.2293 ns | 0.2236 ns | 1.025 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3551 ns, 40.97 fF, A1C0 | 0.7574 ns | 0.7236 ns | 1.047 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0494 ns, 2.74 fF, A1C0 | 0.1808 ns | 0.1712 ns | 1.056 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1542 ns, 11.97 fF, A1C0 | 0.3227 ns | 0.2864 ns | 1.127 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | H: 0.3546 ns, 40.97 fF, A0C1 | 0.7067 ns | 0.6705 ns | 1.054 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.0478 ns, 2.74 fF, A0C1 | 0.1179 ns | 0.1078 ns | 1.093 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.1529 ns, 11.97 fF, A0C1 | 0.2599 ns | 0.2223 ns | 1.169 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | H: 0.3551 ns, 40.97 fF, A1C0 | 0.7574 ns | 0.7236 ns | 1.047 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.0494 ns, 2.74 fF, A1C0 | 0.1808 ns | 0.1712 ns | 1.056 | pass |
| dcvs_maj3_x1 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.1542 ns, 11.97 fF, A1C0 | 0.3227 ns | 0.2864 ns | 1.127 | pass |
| dcvs_maj3_x1 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B_N | capacitance |  | larger of rise and fall | 6.694 fF | 6.433 fF | 1.041 | pass |
| dcvs_maj3_x1 | B_N | fall_capacitance |  | largest over every state and point | 6.426 fF | 6.353 fF | 1.012 | pass |
| dcvs_maj3_x1 | B_N | rise_capacitance |  | largest over every state and point | 6.694 fF | 6.433 fF | 1.041 | pass |
| dcvs_maj3_x1 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C | capacitance |  | larger of rise and fall | 2.8 fF | 2.808 fF | 0.997 | pass |
| dcvs_maj3_x1 | C | fall_capacitance |  | largest over every state and point | 2.696 fF | 2.685 fF | 1.004 | pass |
| dcvs_maj3_x1 | C | rise_capacitance |  | largest over every state and point | 2.8 fF | 2.808 fF | 0.997 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | default | worst; H: 0.3394 ns, 42.37 fF, A0B1 | 0.4332 ns | 0.4305 ns | 1.006 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | default | worst; S: 0.0409 ns, 3.09 fF, A0B1 | 0.102 ns | 0.09134 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | default | worst; W: 0.1380 ns, 13.37 fF, A0B1 | 0.1977 ns | 0.1802 ns | 1.098 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | H: 0.3394 ns, 42.37 fF, A0B1 | 0.4332 ns | 0.4305 ns | 1.006 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.0409 ns, 3.09 fF, A0B1 | 0.102 ns | 0.09134 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.1380 ns, 13.37 fF, A0B1 | 0.1977 ns | 0.1802 ns | 1.098 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | H: 0.3388 ns, 42.36 fF, A1B0 | 0.3127 ns | 0.327 ns | 0.956 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.0410 ns, 3.09 fF, A1B0 | 0.0575 ns | 0.05643 ns | 1.019 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.1377 ns, 13.36 fF, A1B0 | 0.1322 ns | 0.1283 ns | 1.030 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | default | worst; H: 0.3508 ns, 42.36 fF, A1B0 | 1.318 ns | 1.268 ns | 1.039 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | default | worst; S: 0.0421 ns, 3.09 fF, A1B0 | 0.3364 ns | 0.3193 ns | 1.054 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | default | worst; W: 0.1421 ns, 13.36 fF, A1B0 | 0.6015 ns | 0.5262 ns | 1.143 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | H: 0.3500 ns, 42.37 fF, A0B1 | 1.137 ns | 1.112 ns | 1.023 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.0421 ns, 3.09 fF, A0B1 | 0.314 ns | 0.3006 ns | 1.045 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.1418 ns, 13.37 fF, A0B1 | 0.5408 ns | 0.4822 ns | 1.122 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | H: 0.3508 ns, 42.36 fF, A1B0 | 1.318 ns | 1.268 ns | 1.039 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.0421 ns, 3.09 fF, A1B0 | 0.3364 ns | 0.3193 ns | 1.054 | pass |
| dcvs_maj3_x1 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.1421 ns, 13.36 fF, A1B0 | 0.6015 ns | 0.5262 ns | 1.143 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | default | worst; H: 0.3394 ns, 42.37 fF, A0B1 | 0.4892 ns | 0.4803 ns | 1.019 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | default | worst; S: 0.0409 ns, 3.09 fF, A0B1 | 0.1125 ns | 0.1042 ns | 1.080 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | default | worst; W: 0.1380 ns, 13.37 fF, A0B1 | 0.2101 ns | 0.1828 ns | 1.150 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | H: 0.3394 ns, 42.37 fF, A0B1 | 0.4892 ns | 0.4803 ns | 1.019 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.0409 ns, 3.09 fF, A0B1 | 0.1125 ns | 0.1042 ns | 1.080 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.1380 ns, 13.37 fF, A0B1 | 0.2101 ns | 0.1828 ns | 1.150 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | H: 0.3388 ns, 42.36 fF, A1B0 | 0.2841 ns | 0.2946 ns | 0.964 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.0410 ns, 3.09 fF, A1B0 | 0.04829 ns | 0.04573 ns | 1.056 | pass |
| dcvs_maj3_x1 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.1377 ns, 13.36 fF, A1B0 | 0.1138 ns | 0.1017 ns | 1.120 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | default | worst; H: 0.3500 ns, 42.37 fF, A0B1 | 0.7868 ns | 0.7515 ns | 1.047 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | default | worst; S: 0.0421 ns, 3.09 fF, A0B1 | 0.195 ns | 0.1845 ns | 1.057 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | default | worst; W: 0.1418 ns, 13.37 fF, A0B1 | 0.3526 ns | 0.3141 ns | 1.123 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | H: 0.3500 ns, 42.37 fF, A0B1 | 0.7868 ns | 0.7515 ns | 1.047 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.0421 ns, 3.09 fF, A0B1 | 0.195 ns | 0.1845 ns | 1.057 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.1418 ns, 13.37 fF, A0B1 | 0.3526 ns | 0.3141 ns | 1.123 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | H: 0.3508 ns, 42.36 fF, A1B0 | 0.7664 ns | 0.7278 ns | 1.053 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.0421 ns, 3.09 fF, A1B0 | 0.1577 ns | 0.1465 ns | 1.076 | pass |
| dcvs_maj3_x1 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.1421 ns, 13.36 fF, A1B0 | 0.3177 ns | 0.2764 ns | 1.150 | pass |
| dcvs_maj3_x1 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3394 ns, 42.37 fF, A0B1 | 69.17 fJ | 64.06 fJ | 1.080 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0410 ns, 3.09 fF, A1B0 | 32.75 fJ | 29.77 fJ | 1.100 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1377 ns, 13.36 fF, A1B0 | 41.6 fJ | 37.03 fJ | 1.123 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3508 ns, 42.36 fF, A1B0 | 67.66 fJ | 63.79 fJ | 1.061 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0421 ns, 3.09 fF, A0B1 | 30.88 fJ | 31.37 fJ | 0.984 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1418 ns, 13.37 fF, A0B1 | 39.92 fJ | 38.61 fJ | 1.034 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 136.8 fJ | 127.8 fJ | 1.070 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 63.63 fJ | 61.14 fJ | 1.041 | pass |
| dcvs_maj3_x1 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 81.52 fJ | 75.63 fJ | 1.078 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | default | worst; H: 0.3508 ns, 40.97 fF, A1B0 | 0.4252 ns | 0.4408 ns | 0.965 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | default | worst; S: 0.0421 ns, 2.74 fF, A1B0 | 0.09699 ns | 0.09884 ns | 0.981 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | default | worst; W: 0.1421 ns, 11.97 fF, A1B0 | 0.1873 ns | 0.1856 ns | 1.009 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | H: 0.3500 ns, 40.97 fF, A0B1 | 0.3106 ns | 0.3321 ns | 0.935 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.0421 ns, 2.74 fF, A0B1 | 0.05573 ns | 0.05847 ns | 0.953 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.1418 ns, 11.97 fF, A0B1 | 0.1275 ns | 0.1296 ns | 0.983 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | H: 0.3508 ns, 40.97 fF, A1B0 | 0.4252 ns | 0.4408 ns | 0.965 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.0421 ns, 2.74 fF, A1B0 | 0.09699 ns | 0.09884 ns | 0.981 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.1421 ns, 11.97 fF, A1B0 | 0.1873 ns | 0.1856 ns | 1.009 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | default | worst; H: 0.3394 ns, 40.97 fF, A0B1 | 1.292 ns | 1.254 ns | 1.030 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | default | worst; S: 0.0409 ns, 2.74 fF, A0B1 | 0.3377 ns | 0.3132 ns | 1.078 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | default | worst; W: 0.1380 ns, 11.97 fF, A0B1 | 0.5778 ns | 0.5174 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | H: 0.3394 ns, 40.97 fF, A0B1 | 1.292 ns | 1.254 ns | 1.030 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.0409 ns, 2.74 fF, A0B1 | 0.3377 ns | 0.3132 ns | 1.078 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.1380 ns, 11.97 fF, A0B1 | 0.5778 ns | 0.5174 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | H: 0.3388 ns, 40.97 fF, A1B0 | 1.099 ns | 1.087 ns | 1.011 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.0410 ns, 2.74 fF, A1B0 | 0.2976 ns | 0.2857 ns | 1.042 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.1377 ns, 11.97 fF, A1B0 | 0.5042 ns | 0.4627 ns | 1.090 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | default | worst; H: 0.3508 ns, 40.97 fF, A1B0 | 0.4708 ns | 0.4716 ns | 0.998 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | default | worst; S: 0.0421 ns, 2.74 fF, A1B0 | 0.09976 ns | 0.09467 ns | 1.054 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | default | worst; W: 0.1421 ns, 11.97 fF, A1B0 | 0.1894 ns | 0.1696 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | H: 0.3500 ns, 40.97 fF, A0B1 | 0.2784 ns | 0.2963 ns | 0.940 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.0421 ns, 2.74 fF, A0B1 | 0.04465 ns | 0.04327 ns | 1.032 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.1418 ns, 11.97 fF, A0B1 | 0.1059 ns | 0.09779 ns | 1.083 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | H: 0.3508 ns, 40.97 fF, A1B0 | 0.4708 ns | 0.4716 ns | 0.998 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.0421 ns, 2.74 fF, A1B0 | 0.09976 ns | 0.09467 ns | 1.054 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.1421 ns, 11.97 fF, A1B0 | 0.1894 ns | 0.1696 ns | 1.117 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | default | worst; H: 0.3388 ns, 40.97 fF, A1B0 | 0.7574 ns | 0.7238 ns | 1.046 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | default | worst; S: 0.0410 ns, 2.74 fF, A1B0 | 0.1808 ns | 0.171 ns | 1.057 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | default | worst; W: 0.1377 ns, 11.97 fF, A1B0 | 0.3227 ns | 0.2864 ns | 1.127 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | H: 0.3394 ns, 40.97 fF, A0B1 | 0.7416 ns | 0.7057 ns | 1.051 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.0409 ns, 2.74 fF, A0B1 | 0.1487 ns | 0.1386 ns | 1.073 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.1380 ns, 11.97 fF, A0B1 | 0.2927 ns | 0.2545 ns | 1.150 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | H: 0.3388 ns, 40.97 fF, A1B0 | 0.7574 ns | 0.7238 ns | 1.046 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.0410 ns, 2.74 fF, A1B0 | 0.1808 ns | 0.171 ns | 1.057 | pass |
| dcvs_maj3_x1 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.1377 ns, 11.97 fF, A1B0 | 0.3227 ns | 0.2864 ns | 1.127 | pass |
| dcvs_maj3_x1 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C_N | capacitance |  | larger of rise and fall | 2.796 fF | 2.703 fF | 1.035 | pass |
| dcvs_maj3_x1 | C_N | fall_capacitance |  | largest over every state and point | 2.7 fF | 2.67 fF | 1.011 | pass |
| dcvs_maj3_x1 | C_N | rise_capacitance |  | largest over every state and point | 2.796 fF | 2.703 fF | 1.035 | pass |
| dcvs_maj3_x1 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x1 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x1 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.2277 nW | 0.2277 nW | 1.000 | pass |
| dcvs_maj3_x1 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 0.2277 nW | 0.2277 nW | 1.000 | pass |
| dcvs_maj3_x1 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 0.2154 nW | 0.2154 nW | 1.000 | pass |
| dcvs_maj3_x1 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.1764 nW | 0.1764 nW | 1.000 | pass |
| dcvs_maj3_x1 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.1764 nW | 0.1764 nW | 1.000 | pass |
| dcvs_maj3_x1 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 0.2154 nW | 0.2154 nW | 1.000 | pass |
| dcvs_maj3_x1 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 0.2277 nW | 0.2277 nW | 1.000 | pass |
| dcvs_maj3_x1 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.2277 nW | 0.2277 nW | 1.000 | pass |
| dcvs_maj3_x2 | A | capacitance |  | larger of rise and fall | 5.434 fF | 5.433 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | fall_capacitance |  | largest over every state and point | 5.431 fF | 5.43 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | rise_capacitance |  | largest over every state and point | 5.434 fF | 5.433 fF | 1.000 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.3516 ns, 42.36 fF, B0C1 | 0.2737 ns | 0.3059 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0470 ns, 3.09 fF, B0C1 | 0.04733 ns | 0.05635 ns | 0.840 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.1507 ns, 13.36 fF, B0C1 | 0.1169 ns | 0.1295 ns | 0.903 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | H: 0.3516 ns, 42.36 fF, B0C1 | 0.2737 ns | 0.3059 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.0470 ns, 3.09 fF, B0C1 | 0.04733 ns | 0.05635 ns | 0.840 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.1507 ns, 13.36 fF, B0C1 | 0.1169 ns | 0.1295 ns | 0.903 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | H: 0.3516 ns, 42.36 fF, B1C0 | 0.2707 ns | 0.3018 ns | 0.897 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.0470 ns, 3.09 fF, B1C0 | 0.04561 ns | 0.05286 ns | 0.863 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.1509 ns, 13.36 fF, B1C0 | 0.1147 ns | 0.1244 ns | 0.922 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.3600 ns, 42.36 fF, B0C1 | 0.7504 ns | 0.7825 ns | 0.959 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0472 ns, 3.09 fF, B0C1 | 0.214 ns | 0.2213 ns | 0.967 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.1521 ns, 13.36 fF, B0C1 | 0.3642 ns | 0.3526 ns | 1.033 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | H: 0.3600 ns, 42.36 fF, B0C1 | 0.7504 ns | 0.7825 ns | 0.959 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.0472 ns, 3.09 fF, B0C1 | 0.214 ns | 0.2213 ns | 0.967 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.1521 ns, 13.36 fF, B0C1 | 0.3642 ns | 0.3526 ns | 1.033 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | H: 0.3600 ns, 42.36 fF, B1C0 | 0.7308 ns | 0.7682 ns | 0.951 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.0471 ns, 3.09 fF, B1C0 | 0.1975 ns | 0.2069 ns | 0.954 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.1519 ns, 13.36 fF, B1C0 | 0.3456 ns | 0.34 ns | 1.016 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.3516 ns, 42.36 fF, B0C1 | 0.3031 ns | 0.3429 ns | 0.884 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0470 ns, 3.09 fF, B0C1 | 0.1087 ns | 0.1125 ns | 0.966 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.1507 ns, 13.36 fF, B0C1 | 0.163 ns | 0.1736 ns | 0.939 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | H: 0.3516 ns, 42.36 fF, B0C1 | 0.3031 ns | 0.3429 ns | 0.884 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.0470 ns, 3.09 fF, B0C1 | 0.1087 ns | 0.1125 ns | 0.966 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.1507 ns, 13.36 fF, B0C1 | 0.163 ns | 0.1736 ns | 0.939 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | H: 0.3516 ns, 42.36 fF, B1C0 | 0.2675 ns | 0.308 ns | 0.869 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.0470 ns, 3.09 fF, B1C0 | 0.06306 ns | 0.0714 ns | 0.883 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.1509 ns, 13.36 fF, B1C0 | 0.1237 ns | 0.134 ns | 0.923 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.3600 ns, 42.36 fF, B0C1 | 0.4327 ns | 0.4139 ns | 1.045 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0472 ns, 3.09 fF, B0C1 | 0.1195 ns | 0.1139 ns | 1.049 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.1521 ns, 13.36 fF, B0C1 | 0.2021 ns | 0.1807 ns | 1.118 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | H: 0.3600 ns, 42.36 fF, B0C1 | 0.4327 ns | 0.4139 ns | 1.045 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.0472 ns, 3.09 fF, B0C1 | 0.1195 ns | 0.1139 ns | 1.049 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.1521 ns, 13.36 fF, B0C1 | 0.2021 ns | 0.1807 ns | 1.118 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | H: 0.3600 ns, 42.36 fF, B1C0 | 0.3994 ns | 0.3802 ns | 1.051 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.0471 ns, 3.09 fF, B1C0 | 0.08923 ns | 0.08351 ns | 1.068 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.1519 ns, 13.36 fF, B1C0 | 0.1703 ns | 0.149 ns | 1.143 | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3516 ns, 42.36 fF, B1C0 | 75.3 fJ | 85.8 fJ | 0.878 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0470 ns, 3.09 fF, B1C0 | 37.58 fJ | 42.48 fJ | 0.885 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1509 ns, 13.36 fF, B1C0 | 47.17 fJ | 52.77 fJ | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3600 ns, 42.36 fF, B0C1 | 75.87 fJ | 88.13 fJ | 0.861 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0472 ns, 3.09 fF, B0C1 | 38.04 fJ | 43.9 fJ | 0.866 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1521 ns, 13.36 fF, B0C1 | 47.52 fJ | 54.26 fJ | 0.876 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 151.2 fJ | 173.9 fJ | 0.869 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 75.62 fJ | 86.37 fJ | 0.875 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 94.69 fJ | 107 fJ | 0.885 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3600 ns, 40.97 fF, B1C0 | 0.2713 ns | 0.3078 ns | 0.881 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0471 ns, 2.74 fF, B1C0 | 0.04442 ns | 0.05422 ns | 0.819 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1519 ns, 11.97 fF, B1C0 | 0.1117 ns | 0.1261 ns | 0.886 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | H: 0.3600 ns, 40.97 fF, B0C1 | 0.2682 ns | 0.3027 ns | 0.886 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.0472 ns, 2.74 fF, B0C1 | 0.04286 ns | 0.05026 ns | 0.853 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.1521 ns, 11.97 fF, B0C1 | 0.1094 ns | 0.1207 ns | 0.907 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | H: 0.3600 ns, 40.97 fF, B1C0 | 0.2713 ns | 0.3078 ns | 0.881 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.0471 ns, 2.74 fF, B1C0 | 0.04442 ns | 0.05422 ns | 0.819 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.1519 ns, 11.97 fF, B1C0 | 0.1117 ns | 0.1261 ns | 0.886 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3516 ns, 40.97 fF, B1C0 | 0.7306 ns | 0.7713 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0470 ns, 2.74 fF, B1C0 | 0.208 ns | 0.2187 ns | 0.951 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1509 ns, 11.97 fF, B1C0 | 0.3467 ns | 0.3487 ns | 0.994 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | H: 0.3516 ns, 40.97 fF, B0C1 | 0.7103 ns | 0.749 ns | 0.948 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.0470 ns, 2.74 fF, B0C1 | 0.1905 ns | 0.1965 ns | 0.969 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.1507 ns, 11.97 fF, B0C1 | 0.3274 ns | 0.3289 ns | 0.995 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | H: 0.3516 ns, 40.97 fF, B1C0 | 0.7306 ns | 0.7713 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.0470 ns, 2.74 fF, B1C0 | 0.208 ns | 0.2187 ns | 0.951 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.1509 ns, 11.97 fF, B1C0 | 0.3467 ns | 0.3487 ns | 0.994 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3600 ns, 40.97 fF, B1C0 | 0.3004 ns | 0.3564 ns | 0.843 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0471 ns, 2.74 fF, B1C0 | 0.1066 ns | 0.12 ns | 0.889 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1519 ns, 11.97 fF, B1C0 | 0.1583 ns | 0.1796 ns | 0.882 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | H: 0.3600 ns, 40.97 fF, B0C1 | 0.2642 ns | 0.3131 ns | 0.844 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.0472 ns, 2.74 fF, B0C1 | 0.05951 ns | 0.06895 ns | 0.863 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.1521 ns, 11.97 fF, B0C1 | 0.1176 ns | 0.1311 ns | 0.898 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | H: 0.3600 ns, 40.97 fF, B1C0 | 0.3004 ns | 0.3564 ns | 0.843 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.0471 ns, 2.74 fF, B1C0 | 0.1066 ns | 0.12 ns | 0.889 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.1519 ns, 11.97 fF, B1C0 | 0.1583 ns | 0.1796 ns | 0.882 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3516 ns, 40.97 fF, B1C0 | 0.4172 ns | 0.3998 ns | 1.043 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0470 ns, 2.74 fF, B1C0 | 0.112 ns | 0.1067 ns | 1.049 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1509 ns, 11.97 fF, B1C0 | 0.1864 ns | 0.1666 ns | 1.118 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | H: 0.3516 ns, 40.97 fF, B0C1 | 0.3844 ns | 0.3665 ns | 1.049 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.0470 ns, 2.74 fF, B0C1 | 0.08254 ns | 0.07696 ns | 1.072 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.1507 ns, 11.97 fF, B0C1 | 0.1555 ns | 0.1355 ns | 1.148 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | H: 0.3516 ns, 40.97 fF, B1C0 | 0.4172 ns | 0.3998 ns | 1.043 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.0470 ns, 2.74 fF, B1C0 | 0.112 ns | 0.1067 ns | 1.049 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.1509 ns, 11.97 fF, B1C0 | 0.1864 ns | 0.1666 ns | 1.118 | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N | capacitance |  | larger of rise and fall | 5.67 fF | 5.669 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | fall_capacitance |  | largest over every state and point | 5.669 fF | 5.669 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | rise_capacitance |  | largest over every state and point | 5.67 fF | 5.669 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B | capacitance |  | larger of rise and fall | 11.78 fF | 11.78 fF | 1.000 | pass |
| dcvs_maj3_x2 | B | fall_capacitance |  | largest over every state and point | 11.4 fF | 11.31 fF | 1.008 | pass |
| dcvs_maj3_x2 | B | rise_capacitance |  | largest over every state and point | 11.78 fF | 11.78 fF | 1.000 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; H: 0.3806 ns, 42.36 fF, A0C1 | 0.2866 ns | 0.3074 ns | 0.932 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.0599 ns, 3.09 fF, A0C1 | 0.07078 ns | 0.07525 ns | 0.940 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.1793 ns, 13.37 fF, A0C1 | 0.1399 ns | 0.1459 ns | 0.959 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | H: 0.3806 ns, 42.36 fF, A0C1 | 0.2866 ns | 0.3074 ns | 0.932 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.0599 ns, 3.09 fF, A0C1 | 0.07078 ns | 0.07525 ns | 0.940 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.1793 ns, 13.37 fF, A0C1 | 0.1399 ns | 0.1459 ns | 0.959 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | H: 0.3847 ns, 42.36 fF, A1C0 | 0.2326 ns | 0.2534 ns | 0.918 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.0634 ns, 3.09 fF, A1C0 | 0.04438 ns | 0.04892 ns | 0.907 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.1850 ns, 13.36 fF, A1C0 | 0.1059 ns | 0.111 ns | 0.954 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; H: 0.3995 ns, 42.36 fF, A1C0 | 0.7442 ns | 0.7547 ns | 0.986 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.0677 ns, 3.09 fF, A0C1 | 0.2247 ns | 0.2176 ns | 1.032 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.1916 ns, 13.36 fF, A1C0 | 0.3683 ns | 0.3452 ns | 1.067 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | H: 0.4020 ns, 42.36 fF, A0C1 | 0.6982 ns | 0.7051 ns | 0.990 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.0677 ns, 3.09 fF, A0C1 | 0.2247 ns | 0.2176 ns | 1.032 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.1952 ns, 13.37 fF, A0C1 | 0.3652 ns | 0.3367 ns | 1.085 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | H: 0.3995 ns, 42.36 fF, A1C0 | 0.7442 ns | 0.7547 ns | 0.986 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.0645 ns, 3.09 fF, A1C0 | 0.2122 ns | 0.2101 ns | 1.010 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.1916 ns, 13.36 fF, A1C0 | 0.3659 ns | 0.3452 ns | 1.060 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; H: 0.3806 ns, 42.36 fF, A0C1 | 0.2975 ns | 0.3209 ns | 0.927 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.0599 ns, 3.09 fF, A0C1 | 0.1085 ns | 0.111 ns | 0.978 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.1793 ns, 13.37 fF, A0C1 | 0.162 ns | 0.1687 ns | 0.960 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | H: 0.3806 ns, 42.36 fF, A0C1 | 0.2975 ns | 0.3209 ns | 0.927 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.0599 ns, 3.09 fF, A0C1 | 0.1085 ns | 0.111 ns | 0.978 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.1793 ns, 13.37 fF, A0C1 | 0.162 ns | 0.1687 ns | 0.960 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | H: 0.3847 ns, 42.36 fF, A1C0 | 0.1934 ns | 0.222 ns | 0.871 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.0634 ns, 3.09 fF, A1C0 | 0.039 ns | 0.0453 ns | 0.861 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.1850 ns, 13.36 fF, A1C0 | 0.09121 ns | 0.0974 ns | 0.936 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; H: 0.4020 ns, 42.36 fF, A0C1 | 0.4546 ns | 0.4348 ns | 1.046 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.0677 ns, 3.09 fF, A0C1 | 0.1478 ns | 0.1424 ns | 1.038 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.1952 ns, 13.37 fF, A0C1 | 0.2297 ns | 0.2076 ns | 1.107 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | H: 0.4020 ns, 42.36 fF, A0C1 | 0.4546 ns | 0.4348 ns | 1.046 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.0677 ns, 3.09 fF, A0C1 | 0.1478 ns | 0.1424 ns | 1.038 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.1952 ns, 13.37 fF, A0C1 | 0.2297 ns | 0.2076 ns | 1.107 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | H: 0.3995 ns, 42.36 fF, A1C0 | 0.4005 ns | 0.3825 ns | 1.047 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.0645 ns, 3.09 fF, A1C0 | 0.08971 ns | 0.0856 ns | 1.048 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.1916 ns, 13.36 fF, A1C0 | 0.1713 ns | 0.152 ns | 1.127 | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3847 ns, 42.36 fF, A1C0 | 79.15 fJ | 85.08 fJ | 0.930 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0634 ns, 3.09 fF, A1C0 | 44.39 fJ | 47.07 fJ | 0.943 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1850 ns, 13.36 fF, A1C0 | 54.45 fJ | 56.49 fJ | 0.964 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.4020 ns, 42.36 fF, A0C1 | 77.91 fJ | 83.63 fJ | 0.932 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0677 ns, 3.09 fF, A0C1 | 42.4 fJ | 45.16 fJ | 0.939 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1952 ns, 13.37 fF, A0C1 | 52.88 fJ | 54.74 fJ | 0.966 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 157.1 fJ | 168.7 fJ | 0.931 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 86.79 fJ | 92.24 fJ | 0.941 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 107.3 fJ | 111.2 fJ | 0.965 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3995 ns, 40.97 fF, A1C0 | 0.2879 ns | 0.3122 ns | 0.922 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0645 ns, 2.74 fF, A1C0 | 0.07037 ns | 0.07632 ns | 0.922 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1916 ns, 11.97 fF, A1C0 | 0.139 ns | 0.1468 ns | 0.947 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | H: 0.4020 ns, 40.97 fF, A0C1 | 0.2343 ns | 0.2566 ns | 0.913 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.0677 ns, 2.74 fF, A0C1 | 0.04536 ns | 0.04873 ns | 0.931 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.1952 ns, 11.97 fF, A0C1 | 0.1058 ns | 0.1108 ns | 0.954 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | H: 0.3995 ns, 40.97 fF, A1C0 | 0.2879 ns | 0.3122 ns | 0.922 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.0645 ns, 2.74 fF, A1C0 | 0.07037 ns | 0.07632 ns | 0.922 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.1916 ns, 11.97 fF, A1C0 | 0.139 ns | 0.1468 ns | 0.947 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3806 ns, 40.97 fF, A0C1 | 0.727 ns | 0.7457 ns | 0.975 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0634 ns, 2.74 fF, A1C0 | 0.2226 ns | 0.2203 ns | 1.011 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1793 ns, 11.97 fF, A0C1 | 0.3543 ns | 0.3433 ns | 1.032 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | H: 0.3806 ns, 40.97 fF, A0C1 | 0.727 ns | 0.7457 ns | 0.975 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.0599 ns, 2.74 fF, A0C1 | 0.2139 ns | 0.2126 ns | 1.006 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.1793 ns, 11.97 fF, A0C1 | 0.3514 ns | 0.3433 ns | 1.024 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | H: 0.3847 ns, 40.97 fF, A1C0 | 0.6823 ns | 0.7005 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.0634 ns, 2.74 fF, A1C0 | 0.2226 ns | 0.2203 ns | 1.011 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.1850 ns, 11.97 fF, A1C0 | 0.3509 ns | 0.3363 ns | 1.043 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3995 ns, 40.97 fF, A1C0 | 0.2914 ns | 0.3267 ns | 0.892 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0645 ns, 2.74 fF, A1C0 | 0.09788 ns | 0.1058 ns | 0.925 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1916 ns, 11.97 fF, A1C0 | 0.153 ns | 0.1667 ns | 0.918 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | H: 0.4020 ns, 40.97 fF, A0C1 | 0.1933 ns | 0.2248 ns | 0.860 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.0677 ns, 2.74 fF, A0C1 | 0.03752 ns | 0.04443 ns | 0.844 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.1952 ns, 11.97 fF, A0C1 | 0.08929 ns | 0.09709 ns | 0.920 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | H: 0.3995 ns, 40.97 fF, A1C0 | 0.2914 ns | 0.3267 ns | 0.892 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.0645 ns, 2.74 fF, A1C0 | 0.09788 ns | 0.1058 ns | 0.925 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.1916 ns, 11.97 fF, A1C0 | 0.153 ns | 0.1667 ns | 0.918 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3847 ns, 40.97 fF, A1C0 | 0.4393 ns | 0.4212 ns | 1.043 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0634 ns, 2.74 fF, A1C0 | 0.1401 ns | 0.1352 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1850 ns, 11.97 fF, A1C0 | 0.214 ns | 0.1936 ns | 1.106 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | H: 0.3806 ns, 40.97 fF, A0C1 | 0.3849 ns | 0.368 ns | 1.046 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.0599 ns, 2.74 fF, A0C1 | 0.08246 ns | 0.07784 ns | 1.059 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.1793 ns, 11.97 fF, A0C1 | 0.1559 ns | 0.1372 ns | 1.136 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | H: 0.3847 ns, 40.97 fF, A1C0 | 0.4393 ns | 0.4212 ns | 1.043 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.0634 ns, 2.74 fF, A1C0 | 0.1401 ns | 0.1352 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.1850 ns, 11.97 fF, A1C0 | 0.214 ns | 0.1936 ns | 1.106 | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N | capacitance |  | larger of rise and fall | 11.53 fF | 11.14 fF | 1.035 | pass |
| dcvs_maj3_x2 | B_N | fall_capacitance |  | largest over every state and point | 11.12 fF | 11.03 fF | 1.008 | pass |
| dcvs_maj3_x2 | B_N | rise_capacitance |  | largest over every state and point | 11.53 fF | 11.14 fF | 1.035 | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C | capacitance |  | larger of rise and fall | 5.117 fF | 5.118 fF | 1.000 | pass |
| dcvs_maj3_x2 | C | fall_capacitance |  | largest over every state and point | 4.946 fF | 4.911 fF | 1.007 | pass |
| dcvs_maj3_x2 | C | rise_capacitance |  | largest over every state and point | 5.117 fF | 5.118 fF | 1.000 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; H: 0.3582 ns, 42.36 fF, A0B1 | 0.2749 ns | 0.2777 ns | 0.990 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; S: 0.0500 ns, 3.09 fF, A0B1 | 0.07584 ns | 0.07225 ns | 1.050 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; W: 0.1570 ns, 13.37 fF, A0B1 | 0.1377 ns | 0.1324 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | H: 0.3582 ns, 42.36 fF, A0B1 | 0.2749 ns | 0.2777 ns | 0.990 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.0500 ns, 3.09 fF, A0B1 | 0.07584 ns | 0.07225 ns | 1.050 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.1570 ns, 13.37 fF, A0B1 | 0.1377 ns | 0.1324 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | H: 0.3572 ns, 42.36 fF, A1B0 | 0.2201 ns | 0.2287 ns | 0.962 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.0501 ns, 3.09 fF, A1B0 | 0.04879 ns | 0.04981 ns | 0.979 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.1560 ns, 13.36 fF, A1B0 | 0.1015 ns | 0.1024 ns | 0.991 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; H: 0.3699 ns, 42.36 fF, A1B0 | 0.7644 ns | 0.7535 ns | 1.014 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; S: 0.0517 ns, 3.09 fF, A1B0 | 0.2478 ns | 0.2448 ns | 1.012 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; W: 0.1617 ns, 13.36 fF, A1B0 | 0.3929 ns | 0.3649 ns | 1.077 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | H: 0.3686 ns, 42.36 fF, A0B1 | 0.6947 ns | 0.6921 ns | 1.004 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.0517 ns, 3.09 fF, A0B1 | 0.2372 ns | 0.2353 ns | 1.008 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.1604 ns, 13.37 fF, A0B1 | 0.3676 ns | 0.346 ns | 1.063 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | H: 0.3699 ns, 42.36 fF, A1B0 | 0.7644 ns | 0.7535 ns | 1.014 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.0517 ns, 3.09 fF, A1B0 | 0.2478 ns | 0.2448 ns | 1.012 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.1617 ns, 13.36 fF, A1B0 | 0.3929 ns | 0.3649 ns | 1.077 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; H: 0.3582 ns, 42.36 fF, A0B1 | 0.2491 ns | 0.2583 ns | 0.964 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; S: 0.0500 ns, 3.09 fF, A0B1 | 0.06432 ns | 0.06393 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; W: 0.1570 ns, 13.37 fF, A0B1 | 0.1149 ns | 0.1095 ns | 1.049 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | H: 0.3582 ns, 42.36 fF, A0B1 | 0.2491 ns | 0.2583 ns | 0.964 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.0500 ns, 3.09 fF, A0B1 | 0.06432 ns | 0.06393 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.1570 ns, 13.37 fF, A0B1 | 0.1149 ns | 0.1095 ns | 1.049 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | H: 0.3572 ns, 42.36 fF, A1B0 | 0.1678 ns | 0.182 ns | 0.922 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.0501 ns, 3.09 fF, A1B0 | 0.03188 ns | 0.03471 ns | 0.918 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.1560 ns, 13.36 fF, A1B0 | 0.07245 ns | 0.07296 ns | 0.993 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; H: 0.3686 ns, 42.36 fF, A0B1 | 0.4547 ns | 0.4372 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; S: 0.0517 ns, 3.09 fF, A0B1 | 0.1478 ns | 0.1422 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; W: 0.1604 ns, 13.37 fF, A0B1 | 0.2298 ns | 0.2094 ns | 1.097 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | H: 0.3686 ns, 42.36 fF, A0B1 | 0.4547 ns | 0.4372 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.0517 ns, 3.09 fF, A0B1 | 0.1478 ns | 0.1422 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.1604 ns, 13.37 fF, A0B1 | 0.2298 ns | 0.2094 ns | 1.097 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | H: 0.3699 ns, 42.36 fF, A1B0 | 0.4325 ns | 0.4133 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.0517 ns, 3.09 fF, A1B0 | 0.1195 ns | 0.1136 ns | 1.052 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.1617 ns, 13.36 fF, A1B0 | 0.202 ns | 0.1802 ns | 1.121 | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3572 ns, 42.36 fF, A1B0 | 83.3 fJ | 82.46 fJ | 1.010 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0501 ns, 3.09 fF, A1B0 | 47.24 fJ | 47.96 fJ | 0.985 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1560 ns, 13.36 fF, A1B0 | 56.25 fJ | 56.39 fJ | 0.998 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3686 ns, 42.36 fF, A0B1 | 83.17 fJ | 83.77 fJ | 0.993 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0517 ns, 3.09 fF, A0B1 | 46.72 fJ | 49.07 fJ | 0.952 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1604 ns, 13.37 fF, A0B1 | 55.87 fJ | 57.4 fJ | 0.973 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 166.5 fJ | 166.2 fJ | 1.001 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 93.95 fJ | 97.03 fJ | 0.968 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 112.1 fJ | 113.8 fJ | 0.985 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; H: 0.3699 ns, 40.97 fF, A1B0 | 0.2725 ns | 0.2857 ns | 0.954 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; S: 0.0517 ns, 2.74 fF, A1B0 | 0.07396 ns | 0.07831 ns | 0.944 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; W: 0.1617 ns, 11.97 fF, A1B0 | 0.1335 ns | 0.1385 ns | 0.964 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | H: 0.3686 ns, 40.97 fF, A0B1 | 0.219 ns | 0.2327 ns | 0.941 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.0517 ns, 2.74 fF, A0B1 | 0.04778 ns | 0.0518 ns | 0.922 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.1604 ns, 11.97 fF, A0B1 | 0.09885 ns | 0.1043 ns | 0.948 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | H: 0.3699 ns, 40.97 fF, A1B0 | 0.2725 ns | 0.2857 ns | 0.954 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.0517 ns, 2.74 fF, A1B0 | 0.07396 ns | 0.07831 ns | 0.944 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.1617 ns, 11.97 fF, A1B0 | 0.1335 ns | 0.1385 ns | 0.964 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; H: 0.3582 ns, 40.97 fF, A0B1 | 0.7453 ns | 0.7373 ns | 1.011 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; S: 0.0500 ns, 2.74 fF, A0B1 | 0.2425 ns | 0.2338 ns | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; W: 0.1570 ns, 11.97 fF, A0B1 | 0.3755 ns | 0.352 ns | 1.067 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | H: 0.3582 ns, 40.97 fF, A0B1 | 0.7453 ns | 0.7373 ns | 1.011 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.0500 ns, 2.74 fF, A0B1 | 0.2425 ns | 0.2338 ns | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.1570 ns, 11.97 fF, A0B1 | 0.3755 ns | 0.352 ns | 1.067 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | H: 0.3572 ns, 40.97 fF, A1B0 | 0.6772 ns | 0.6798 ns | 0.996 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.0501 ns, 2.74 fF, A1B0 | 0.2313 ns | 0.2287 ns | 1.011 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.1560 ns, 11.97 fF, A1B0 | 0.3515 ns | 0.3368 ns | 1.043 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; H: 0.3699 ns, 40.97 fF, A1B0 | 0.244 ns | 0.2554 ns | 0.955 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; S: 0.0517 ns, 2.74 fF, A1B0 | 0.06003 ns | 0.05978 ns | 1.004 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; W: 0.1617 ns, 11.97 fF, A1B0 | 0.1075 ns | 0.1032 ns | 1.042 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | H: 0.3686 ns, 40.97 fF, A0B1 | 0.1663 ns | 0.1814 ns | 0.917 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.0517 ns, 2.74 fF, A0B1 | 0.02973 ns | 0.03202 ns | 0.929 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.1604 ns, 11.97 fF, A0B1 | 0.06892 ns | 0.0698 ns | 0.987 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | H: 0.3699 ns, 40.97 fF, A1B0 | 0.244 ns | 0.2554 ns | 0.955 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.0517 ns, 2.74 fF, A1B0 | 0.06003 ns | 0.05978 ns | 1.004 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.1617 ns, 11.97 fF, A1B0 | 0.1075 ns | 0.1032 ns | 1.042 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; H: 0.3572 ns, 40.97 fF, A1B0 | 0.4393 ns | 0.4229 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; S: 0.0501 ns, 2.74 fF, A1B0 | 0.1401 ns | 0.1349 ns | 1.038 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; W: 0.1560 ns, 11.97 fF, A1B0 | 0.2141 ns | 0.1949 ns | 1.098 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | H: 0.3582 ns, 40.97 fF, A0B1 | 0.4169 ns | 0.3993 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.0500 ns, 2.74 fF, A0B1 | 0.112 ns | 0.1068 ns | 1.048 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.1570 ns, 11.97 fF, A0B1 | 0.1863 ns | 0.1661 ns | 1.121 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | H: 0.3572 ns, 40.97 fF, A1B0 | 0.4393 ns | 0.4229 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.0501 ns, 2.74 fF, A1B0 | 0.1401 ns | 0.1349 ns | 1.038 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.1560 ns, 11.97 fF, A1B0 | 0.2141 ns | 0.1949 ns | 1.098 | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N | capacitance |  | larger of rise and fall | 5.159 fF | 4.994 fF | 1.033 | pass |
| dcvs_maj3_x2 | C_N | fall_capacitance |  | largest over every state and point | 4.987 fF | 4.945 fF | 1.008 | pass |
| dcvs_maj3_x2 | C_N | rise_capacitance |  | largest over every state and point | 5.159 fF | 4.994 fF | 1.033 | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.5183 nW | 0.5183 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 0.5183 nW | 0.5183 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 0.4969 nW | 0.4969 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.4091 nW | 0.4091 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.4091 nW | 0.4091 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 0.4969 nW | 0.4969 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 0.5183 nW | 0.5183 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.5183 nW | 0.5183 nW | 1.000 | pass |
| dcvs_maj3_x4 | A | capacitance |  | larger of rise and fall | 10.07 fF | 10.07 fF | 1.000 | pass |
| dcvs_maj3_x4 | A | fall_capacitance |  | largest over every state and point | 10.06 fF | 10.06 fF | 1.000 | pass |
| dcvs_maj3_x4 | A | rise_capacitance |  | largest over every state and point | 10.07 fF | 10.07 fF | 1.000 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | default | worst; H: 0.3956 ns, 42.36 fF, B0C1 | 0.23 ns | 0.2567 ns | 0.896 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | default | worst; S: 0.0672 ns, 3.09 fF, B0C1 | 0.04973 ns | 0.06013 ns | 0.827 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | default | worst; W: 0.1946 ns, 13.36 fF, B0C1 | 0.1125 ns | 0.1287 ns | 0.874 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | H: 0.3956 ns, 42.36 fF, B0C1 | 0.23 ns | 0.2567 ns | 0.896 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.0672 ns, 3.09 fF, B0C1 | 0.04973 ns | 0.06013 ns | 0.827 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.1946 ns, 13.36 fF, B0C1 | 0.1125 ns | 0.1287 ns | 0.874 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | H: 0.3960 ns, 42.36 fF, B1C0 | 0.2261 ns | 0.2506 ns | 0.903 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.0675 ns, 3.09 fF, B1C0 | 0.04821 ns | 0.05645 ns | 0.854 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.1961 ns, 13.36 fF, B1C0 | 0.1101 ns | 0.1219 ns | 0.903 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | default | worst; H: 0.3935 ns, 42.36 fF, B0C1 | 0.5519 ns | 0.5964 ns | 0.925 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | default | worst; S: 0.0612 ns, 3.09 fF, B0C1 | 0.2125 ns | 0.2308 ns | 0.921 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | default | worst; W: 0.1844 ns, 13.36 fF, B0C1 | 0.3164 ns | 0.3315 ns | 0.954 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | H: 0.3935 ns, 42.36 fF, B0C1 | 0.5519 ns | 0.5964 ns | 0.925 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.0612 ns, 3.09 fF, B0C1 | 0.2125 ns | 0.2308 ns | 0.921 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.1844 ns, 13.36 fF, B0C1 | 0.3164 ns | 0.3315 ns | 0.954 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | H: 0.3932 ns, 42.36 fF, B1C0 | 0.5179 ns | 0.568 ns | 0.912 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.0610 ns, 3.09 fF, B1C0 | 0.1786 ns | 0.1987 ns | 0.899 | pass |
| dcvs_maj3_x4 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.1833 ns, 13.36 fF, B1C0 | 0.2825 ns | 0.304 ns | 0.929 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | default | worst; H: 0.3956 ns, 42.36 fF, B0C1 | 0.252 ns | 0.2945 ns | 0.856 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | default | worst; S: 0.0672 ns, 3.09 fF, B0C1 | 0.1063 ns | 0.1158 ns | 0.918 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | default | worst; W: 0.1946 ns, 13.36 fF, B0C1 | 0.1573 ns | 0.1781 ns | 0.883 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | H: 0.3956 ns, 42.36 fF, B0C1 | 0.252 ns | 0.2945 ns | 0.856 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.0672 ns, 3.09 fF, B0C1 | 0.1063 ns | 0.1158 ns | 0.918 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.1946 ns, 13.36 fF, B0C1 | 0.1573 ns | 0.1781 ns | 0.883 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | H: 0.3960 ns, 42.36 fF, B1C0 | 0.206 ns | 0.2489 ns | 0.827 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.0675 ns, 3.09 fF, B1C0 | 0.05456 ns | 0.0706 ns | 0.773 | pass |
| dcvs_maj3_x4 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.1961 ns, 13.36 fF, B1C0 | 0.1088 ns | 0.1302 ns | 0.835 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | default | worst; H: 0.3935 ns, 42.36 fF, B0C1 | 0.2644 ns | 0.2562 ns | 1.032 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | default | worst; S: 0.0612 ns, 3.09 fF, B0C1 | 0.1054 ns | 0.1029 ns | 1.024 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | default | worst; W: 0.1844 ns, 13.36 fF, B0C1 | 0.1475 ns | 0.1371 ns | 1.076 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | H: 0.3935 ns, 42.36 fF, B0C1 | 0.2644 ns | 0.2562 ns | 1.032 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.0612 ns, 3.09 fF, B0C1 | 0.1054 ns | 0.1029 ns | 1.024 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.1844 ns, 13.36 fF, B0C1 | 0.1475 ns | 0.1371 ns | 1.076 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | H: 0.3932 ns, 42.36 fF, B1C0 | 0.2274 ns | 0.219 ns | 1.039 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.0610 ns, 3.09 fF, B1C0 | 0.0711 ns | 0.06844 ns | 1.039 | pass |
| dcvs_maj3_x4 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.1833 ns, 13.36 fF, B1C0 | 0.1122 ns | 0.1018 ns | 1.103 | pass |
| dcvs_maj3_x4 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3960 ns, 42.36 fF, B1C0 | 123.3 fJ | 142.9 fJ | 0.863 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0675 ns, 3.09 fF, B1C0 | 75.11 fJ | 84.82 fJ | 0.886 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1961 ns, 13.36 fF, B1C0 | 89.65 fJ | 101.5 fJ | 0.883 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3935 ns, 42.36 fF, B0C1 | 126.5 fJ | 150 fJ | 0.844 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0612 ns, 3.09 fF, B0C1 | 77.4 fJ | 90.85 fJ | 0.852 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1844 ns, 13.36 fF, B0C1 | 91.77 fJ | 107.4 fJ | 0.855 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 249.8 fJ | 292.9 fJ | 0.853 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 152.5 fJ | 175.7 fJ | 0.868 | pass |
| dcvs_maj3_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 181.4 fJ | 208.9 fJ | 0.868 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3932 ns, 40.97 fF, B1C0 | 0.2328 ns | 0.2649 ns | 0.879 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0610 ns, 2.74 fF, B1C0 | 0.05105 ns | 0.0644 ns | 0.793 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1833 ns, 11.97 fF, B1C0 | 0.1117 ns | 0.133 ns | 0.840 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | H: 0.3935 ns, 40.97 fF, B0C1 | 0.23 ns | 0.2586 ns | 0.889 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.0612 ns, 2.74 fF, B0C1 | 0.04955 ns | 0.05995 ns | 0.827 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.1844 ns, 11.97 fF, B0C1 | 0.1097 ns | 0.1254 ns | 0.875 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | H: 0.3932 ns, 40.97 fF, B1C0 | 0.2328 ns | 0.2649 ns | 0.879 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.0610 ns, 2.74 fF, B1C0 | 0.05105 ns | 0.0644 ns | 0.793 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.1833 ns, 11.97 fF, B1C0 | 0.1117 ns | 0.133 ns | 0.840 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3960 ns, 40.97 fF, B1C0 | 0.5322 ns | 0.5754 ns | 0.925 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0675 ns, 2.74 fF, B1C0 | 0.1996 ns | 0.218 ns | 0.915 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1961 ns, 11.97 fF, B1C0 | 0.2997 ns | 0.3178 ns | 0.943 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | H: 0.3956 ns, 40.97 fF, B0C1 | 0.526 ns | 0.5692 ns | 0.924 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.0672 ns, 2.74 fF, B0C1 | 0.1925 ns | 0.2056 ns | 0.936 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.1946 ns, 11.97 fF, B0C1 | 0.2939 ns | 0.3115 ns | 0.943 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | H: 0.3960 ns, 40.97 fF, B1C0 | 0.5311 ns | 0.5754 ns | 0.923 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.0675 ns, 2.74 fF, B1C0 | 0.1996 ns | 0.218 ns | 0.915 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.1961 ns, 11.97 fF, B1C0 | 0.2995 ns | 0.3178 ns | 0.942 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3932 ns, 40.97 fF, B1C0 | 0.2445 ns | 0.3017 ns | 0.810 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0610 ns, 2.74 fF, B1C0 | 0.1032 ns | 0.123 ns | 0.839 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1833 ns, 11.97 fF, B1C0 | 0.1481 ns | 0.1811 ns | 0.818 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | H: 0.3935 ns, 40.97 fF, B0C1 | 0.2122 ns | 0.2623 ns | 0.809 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.0612 ns, 2.74 fF, B0C1 | 0.06353 ns | 0.08072 ns | 0.787 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.1844 ns, 11.97 fF, B0C1 | 0.1128 ns | 0.1388 ns | 0.813 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | H: 0.3932 ns, 40.97 fF, B1C0 | 0.2445 ns | 0.3017 ns | 0.810 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.0610 ns, 2.74 fF, B1C0 | 0.1032 ns | 0.123 ns | 0.839 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.1833 ns, 11.97 fF, B1C0 | 0.1481 ns | 0.1811 ns | 0.818 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3960 ns, 40.97 fF, B1C0 | 0.2662 ns | 0.2581 ns | 1.031 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0675 ns, 2.74 fF, B1C0 | 0.1124 ns | 0.1103 ns | 1.020 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1961 ns, 11.97 fF, B1C0 | 0.1501 ns | 0.1407 ns | 1.067 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | H: 0.3956 ns, 40.97 fF, B0C1 | 0.2378 ns | 0.2295 ns | 1.036 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.0672 ns, 2.74 fF, B0C1 | 0.08575 ns | 0.08322 ns | 1.030 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.1946 ns, 11.97 fF, B0C1 | 0.1228 ns | 0.1132 ns | 1.084 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | H: 0.3960 ns, 40.97 fF, B1C0 | 0.2662 ns | 0.2581 ns | 1.031 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.0675 ns, 2.74 fF, B1C0 | 0.1124 ns | 0.1103 ns | 1.020 | pass |
| dcvs_maj3_x4 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.1961 ns, 11.97 fF, B1C0 | 0.1501 ns | 0.1407 ns | 1.067 | pass |
| dcvs_maj3_x4 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A_N | capacitance |  | larger of rise and fall | 11.36 fF | 11.35 fF | 1.001 | pass |
| dcvs_maj3_x4 | A_N | fall_capacitance |  | largest over every state and point | 11.35 fF | 11.34 fF | 1.000 | pass |
| dcvs_maj3_x4 | A_N | rise_capacitance |  | largest over every state and point | 11.36 fF | 11.35 fF | 1.001 | pass |
| dcvs_maj3_x4 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B | capacitance |  | larger of rise and fall | 24.42 fF | 24.42 fF | 1.000 | pass |
| dcvs_maj3_x4 | B | fall_capacitance |  | largest over every state and point | 23.65 fF | 23.49 fF | 1.007 | pass |
| dcvs_maj3_x4 | B | rise_capacitance |  | largest over every state and point | 24.42 fF | 24.42 fF | 1.000 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | default | worst; H: 0.4781 ns, 42.36 fF, A0C1 | 0.255 ns | 0.2732 ns | 0.933 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | default | worst; S: 0.1057 ns, 3.09 fF, A0C1 | 0.08091 ns | 0.08531 ns | 0.948 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | default | worst; W: 0.2792 ns, 13.37 fF, A0C1 | 0.152 ns | 0.1579 ns | 0.962 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | H: 0.4781 ns, 42.36 fF, A0C1 | 0.255 ns | 0.2732 ns | 0.933 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.1057 ns, 3.09 fF, A0C1 | 0.08091 ns | 0.08531 ns | 0.948 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.2792 ns, 13.37 fF, A0C1 | 0.152 ns | 0.1579 ns | 0.962 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | H: 0.4840 ns, 42.36 fF, A1C0 | 0.2124 ns | 0.2264 ns | 0.938 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.1124 ns, 3.09 fF, A1C0 | 0.05601 ns | 0.06012 ns | 0.932 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.2858 ns, 13.36 fF, A1C0 | 0.1211 ns | 0.1222 ns | 0.991 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | default | worst; H: 0.4771 ns, 42.36 fF, A1C0 | 0.5551 ns | 0.5843 ns | 0.950 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | default | worst; S: 0.1065 ns, 3.09 fF, A0C1 | 0.2352 ns | 0.2383 ns | 0.987 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | default | worst; W: 0.2678 ns, 13.36 fF, A1C0 | 0.3421 ns | 0.3403 ns | 1.005 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | H: 0.4837 ns, 42.36 fF, A0C1 | 0.5487 ns | 0.5654 ns | 0.970 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.1065 ns, 3.09 fF, A0C1 | 0.2352 ns | 0.2383 ns | 0.987 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.2783 ns, 13.37 fF, A0C1 | 0.3459 ns | 0.3374 ns | 1.025 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | H: 0.4771 ns, 42.36 fF, A1C0 | 0.5477 ns | 0.5843 ns | 0.937 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.1001 ns, 3.09 fF, A1C0 | 0.2108 ns | 0.2296 ns | 0.918 | pass |
| dcvs_maj3_x4 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.2678 ns, 13.36 fF, A1C0 | 0.324 ns | 0.3403 ns | 0.952 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | default | worst; H: 0.4781 ns, 42.36 fF, A0C1 | 0.2448 ns | 0.2751 ns | 0.890 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | default | worst; S: 0.1057 ns, 3.09 fF, A0C1 | 0.1033 ns | 0.1075 ns | 0.961 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | default | worst; W: 0.2792 ns, 13.37 fF, A0C1 | 0.1588 ns | 0.1713 ns | 0.927 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | H: 0.4781 ns, 42.36 fF, A0C1 | 0.2448 ns | 0.2751 ns | 0.890 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.1057 ns, 3.09 fF, A0C1 | 0.1033 ns | 0.1075 ns | 0.961 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.2792 ns, 13.37 fF, A0C1 | 0.1588 ns | 0.1713 ns | 0.927 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | H: 0.4840 ns, 42.36 fF, A1C0 | 0.1787 ns | 0.2032 ns | 0.880 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.1124 ns, 3.09 fF, A1C0 | 0.04711 ns | 0.05588 ns | 0.843 | pass |
| dcvs_maj3_x4 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.2858 ns, 13.36 fF, A1C0 | 0.1047 ns | 0.113 ns | 0.927 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | default | worst; H: 0.4837 ns, 42.36 fF, A0C1 | 0.2893 ns | 0.2775 ns | 1.043 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | default | worst; S: 0.1065 ns, 3.09 fF, A0C1 | 0.1326 ns | 0.1294 ns | 1.025 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | default | worst; W: 0.2783 ns, 13.37 fF, A0C1 | 0.1748 ns | 0.1615 ns | 1.083 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | H: 0.4837 ns, 42.36 fF, A0C1 | 0.2893 ns | 0.2775 ns | 1.043 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.1065 ns, 3.09 fF, A0C1 | 0.1326 ns | 0.1294 ns | 1.025 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.2783 ns, 13.37 fF, A0C1 | 0.1748 ns | 0.1615 ns | 1.083 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | H: 0.4771 ns, 42.36 fF, A1C0 | 0.2297 ns | 0.2229 ns | 1.030 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.1001 ns, 3.09 fF, A1C0 | 0.07149 ns | 0.07086 ns | 1.009 | pass |
| dcvs_maj3_x4 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.2678 ns, 13.36 fF, A1C0 | 0.1135 ns | 0.1077 ns | 1.054 | pass |
| dcvs_maj3_x4 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.4840 ns, 42.36 fF, A1C0 | 136.6 fJ | 145.6 fJ | 0.938 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1124 ns, 3.09 fF, A1C0 | 87.02 fJ | 92.64 fJ | 0.939 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2858 ns, 13.36 fF, A1C0 | 104.7 fJ | 109.6 fJ | 0.955 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.4837 ns, 42.36 fF, A0C1 | 141.8 fJ | 154.1 fJ | 0.920 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1065 ns, 3.09 fF, A0C1 | 91.77 fJ | 98.94 fJ | 0.928 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2783 ns, 13.37 fF, A0C1 | 109.3 fJ | 116.8 fJ | 0.936 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 278.4 fJ | 299.7 fJ | 0.929 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 178.8 fJ | 191.6 fJ | 0.933 | pass |
| dcvs_maj3_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 214 fJ | 226.4 fJ | 0.945 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | default | worst; H: 0.4771 ns, 40.97 fF, A1C0 | 0.2586 ns | 0.2861 ns | 0.904 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | default | worst; S: 0.1001 ns, 2.74 fF, A1C0 | 0.08422 ns | 0.09725 ns | 0.866 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2678 ns, 11.97 fF, A1C0 | 0.1527 ns | 0.171 ns | 0.893 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | H: 0.4837 ns, 40.97 fF, A0C1 | 0.216 ns | 0.2341 ns | 0.923 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.1065 ns, 2.74 fF, A0C1 | 0.05803 ns | 0.06483 ns | 0.895 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.2783 ns, 11.97 fF, A0C1 | 0.1223 ns | 0.1277 ns | 0.958 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | H: 0.4771 ns, 40.97 fF, A1C0 | 0.2586 ns | 0.2861 ns | 0.904 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.1001 ns, 2.74 fF, A1C0 | 0.08422 ns | 0.09725 ns | 0.866 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.2678 ns, 11.97 fF, A1C0 | 0.1527 ns | 0.171 ns | 0.893 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | default | worst; H: 0.4781 ns, 40.97 fF, A0C1 | 0.5498 ns | 0.5708 ns | 0.963 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1124 ns, 2.74 fF, A1C0 | 0.2268 ns | 0.2266 ns | 1.001 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2792 ns, 11.97 fF, A0C1 | 0.3302 ns | 0.3265 ns | 1.012 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | H: 0.4781 ns, 40.97 fF, A0C1 | 0.5498 ns | 0.5708 ns | 0.963 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.1057 ns, 2.74 fF, A0C1 | 0.2192 ns | 0.2148 ns | 1.020 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.2792 ns, 11.97 fF, A0C1 | 0.329 ns | 0.3265 ns | 1.008 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | H: 0.4840 ns, 40.97 fF, A1C0 | 0.5311 ns | 0.5458 ns | 0.973 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.1124 ns, 2.74 fF, A1C0 | 0.2268 ns | 0.2266 ns | 1.001 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.2858 ns, 11.97 fF, A1C0 | 0.3311 ns | 0.3223 ns | 1.027 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | default | worst; H: 0.4771 ns, 40.97 fF, A1C0 | 0.2408 ns | 0.2898 ns | 0.831 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | default | worst; S: 0.1001 ns, 2.74 fF, A1C0 | 0.1038 ns | 0.1262 ns | 0.822 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2678 ns, 11.97 fF, A1C0 | 0.1527 ns | 0.1866 ns | 0.818 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | H: 0.4837 ns, 40.97 fF, A0C1 | 0.1828 ns | 0.2121 ns | 0.862 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.1065 ns, 2.74 fF, A0C1 | 0.04916 ns | 0.06104 ns | 0.805 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.2783 ns, 11.97 fF, A0C1 | 0.1067 ns | 0.1192 ns | 0.895 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | H: 0.4771 ns, 40.97 fF, A1C0 | 0.2408 ns | 0.2898 ns | 0.831 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.1001 ns, 2.74 fF, A1C0 | 0.1038 ns | 0.1262 ns | 0.822 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.2678 ns, 11.97 fF, A1C0 | 0.1527 ns | 0.1866 ns | 0.818 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | default | worst; H: 0.4840 ns, 40.97 fF, A1C0 | 0.2925 ns | 0.2804 ns | 1.043 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | default | worst; S: 0.1124 ns, 2.74 fF, A1C0 | 0.1415 ns | 0.1375 ns | 1.029 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2858 ns, 11.97 fF, A1C0 | 0.1787 ns | 0.1646 ns | 1.085 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | H: 0.4781 ns, 40.97 fF, A0C1 | 0.241 ns | 0.2338 ns | 1.031 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.1057 ns, 2.74 fF, A0C1 | 0.08677 ns | 0.08647 ns | 1.003 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.2792 ns, 11.97 fF, A0C1 | 0.1255 ns | 0.1199 ns | 1.046 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | H: 0.4840 ns, 40.97 fF, A1C0 | 0.2925 ns | 0.2804 ns | 1.043 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.1124 ns, 2.74 fF, A1C0 | 0.1415 ns | 0.1375 ns | 1.029 | pass |
| dcvs_maj3_x4 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.2858 ns, 11.97 fF, A1C0 | 0.1787 ns | 0.1646 ns | 1.085 | pass |
| dcvs_maj3_x4 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B_N | capacitance |  | larger of rise and fall | 24.76 fF | 23.96 fF | 1.033 | pass |
| dcvs_maj3_x4 | B_N | fall_capacitance |  | largest over every state and point | 23.92 fF | 23.74 fF | 1.007 | pass |
| dcvs_maj3_x4 | B_N | rise_capacitance |  | largest over every state and point | 24.76 fF | 23.96 fF | 1.033 | pass |
| dcvs_maj3_x4 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C | capacitance |  | larger of rise and fall | 10.33 fF | 10.33 fF | 1.000 | pass |
| dcvs_maj3_x4 | C | fall_capacitance |  | largest over every state and point | 9.973 fF | 9.904 fF | 1.007 | pass |
| dcvs_maj3_x4 | C | rise_capacitance |  | largest over every state and point | 10.33 fF | 10.33 fF | 1.000 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | default | worst; H: 0.4034 ns, 42.36 fF, A0B1 | 0.2296 ns | 0.2332 ns | 0.985 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | default | worst; S: 0.0720 ns, 3.09 fF, A0B1 | 0.08048 ns | 0.07785 ns | 1.034 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | default | worst; W: 0.2019 ns, 13.37 fF, A0B1 | 0.1329 ns | 0.1325 ns | 1.003 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | H: 0.4034 ns, 42.36 fF, A0B1 | 0.2296 ns | 0.2332 ns | 0.985 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.0720 ns, 3.09 fF, A0B1 | 0.08048 ns | 0.07785 ns | 1.034 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.2019 ns, 13.37 fF, A0B1 | 0.1329 ns | 0.1325 ns | 1.003 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | H: 0.4034 ns, 42.36 fF, A1B0 | 0.1891 ns | 0.196 ns | 0.965 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.0720 ns, 3.09 fF, A1B0 | 0.05511 ns | 0.05605 ns | 0.983 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.2014 ns, 13.36 fF, A1B0 | 0.1015 ns | 0.1048 ns | 0.968 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | default | worst; H: 0.4129 ns, 42.36 fF, A1B0 | 0.5671 ns | 0.5771 ns | 0.983 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | default | worst; S: 0.0734 ns, 3.09 fF, A1B0 | 0.2529 ns | 0.2598 ns | 0.973 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | default | worst; W: 0.2048 ns, 13.36 fF, A1B0 | 0.3499 ns | 0.3493 ns | 1.002 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | H: 0.4121 ns, 42.36 fF, A0B1 | 0.5316 ns | 0.5423 ns | 0.980 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.0733 ns, 3.09 fF, A0B1 | 0.2409 ns | 0.2472 ns | 0.974 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.2029 ns, 13.37 fF, A0B1 | 0.332 ns | 0.3326 ns | 0.998 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | H: 0.4129 ns, 42.36 fF, A1B0 | 0.5671 ns | 0.5771 ns | 0.983 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.0734 ns, 3.09 fF, A1B0 | 0.2529 ns | 0.2598 ns | 0.973 | pass |
| dcvs_maj3_x4 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.2048 ns, 13.36 fF, A1B0 | 0.3499 ns | 0.3493 ns | 1.002 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | default | worst; H: 0.4034 ns, 42.36 fF, A0B1 | 0.1758 ns | 0.1945 ns | 0.904 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | default | worst; S: 0.0720 ns, 3.09 fF, A0B1 | 0.05574 ns | 0.06122 ns | 0.910 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | default | worst; W: 0.2019 ns, 13.37 fF, A0B1 | 0.09262 ns | 0.1003 ns | 0.923 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | H: 0.4034 ns, 42.36 fF, A0B1 | 0.1758 ns | 0.1945 ns | 0.904 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.0720 ns, 3.09 fF, A0B1 | 0.05574 ns | 0.06122 ns | 0.910 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.2019 ns, 13.37 fF, A0B1 | 0.09262 ns | 0.1003 ns | 0.923 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | H: 0.4034 ns, 42.36 fF, A1B0 | 0.1342 ns | 0.1495 ns | 0.898 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.0720 ns, 3.09 fF, A1B0 | 0.02812 ns | 0.03587 ns | 0.784 | pass |
| dcvs_maj3_x4 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.2014 ns, 13.36 fF, A1B0 | 0.06503 ns | 0.07265 ns | 0.895 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | default | worst; H: 0.4121 ns, 42.36 fF, A0B1 | 0.2898 ns | 0.2815 ns | 1.030 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | default | worst; S: 0.0733 ns, 3.09 fF, A0B1 | 0.1326 ns | 0.13 ns | 1.020 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | default | worst; W: 0.2029 ns, 13.37 fF, A0B1 | 0.1749 ns | 0.1647 ns | 1.062 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | H: 0.4121 ns, 42.36 fF, A0B1 | 0.2898 ns | 0.2815 ns | 1.030 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.0733 ns, 3.09 fF, A0B1 | 0.1326 ns | 0.13 ns | 1.020 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.2029 ns, 13.37 fF, A0B1 | 0.1749 ns | 0.1647 ns | 1.062 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | H: 0.4129 ns, 42.36 fF, A1B0 | 0.2644 ns | 0.2554 ns | 1.035 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.0734 ns, 3.09 fF, A1B0 | 0.1053 ns | 0.1027 ns | 1.026 | pass |
| dcvs_maj3_x4 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.2048 ns, 13.36 fF, A1B0 | 0.1474 ns | 0.1366 ns | 1.079 | pass |
| dcvs_maj3_x4 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.4034 ns, 42.36 fF, A1B0 | 139.8 fJ | 148.3 fJ | 0.942 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0720 ns, 3.09 fF, A1B0 | 97.01 fJ | 102.2 fJ | 0.949 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2014 ns, 13.36 fF, A1B0 | 109 fJ | 115.7 fJ | 0.942 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.4121 ns, 42.36 fF, A0B1 | 141.7 fJ | 148.5 fJ | 0.954 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0733 ns, 3.09 fF, A0B1 | 98.02 fJ | 102 fJ | 0.961 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2029 ns, 13.37 fF, A0B1 | 110.2 fJ | 115.3 fJ | 0.955 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 281.5 fJ | 296.8 fJ | 0.948 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 195 fJ | 204.2 fJ | 0.955 | pass |
| dcvs_maj3_x4 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 219.1 fJ | 231 fJ | 0.948 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | default | worst; H: 0.4129 ns, 40.97 fF, A1B0 | 0.2323 ns | 0.2465 ns | 0.942 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | default | worst; S: 0.0734 ns, 2.74 fF, A1B0 | 0.08317 ns | 0.09068 ns | 0.917 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | default | worst; W: 0.2048 ns, 11.97 fF, A1B0 | 0.1343 ns | 0.146 ns | 0.920 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | H: 0.4121 ns, 40.97 fF, A0B1 | 0.1916 ns | 0.2037 ns | 0.941 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.0733 ns, 2.74 fF, A0B1 | 0.05646 ns | 0.0621 ns | 0.909 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.2029 ns, 11.97 fF, A0B1 | 0.1021 ns | 0.1121 ns | 0.911 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | H: 0.4129 ns, 40.97 fF, A1B0 | 0.2323 ns | 0.2465 ns | 0.942 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.0734 ns, 2.74 fF, A1B0 | 0.08317 ns | 0.09068 ns | 0.917 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.2048 ns, 11.97 fF, A1B0 | 0.1343 ns | 0.146 ns | 0.920 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | default | worst; H: 0.4034 ns, 40.97 fF, A0B1 | 0.5531 ns | 0.5578 ns | 0.992 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | default | worst; S: 0.0720 ns, 2.74 fF, A0B1 | 0.2478 ns | 0.243 ns | 1.020 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | default | worst; W: 0.2019 ns, 11.97 fF, A0B1 | 0.338 ns | 0.3315 ns | 1.019 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | H: 0.4034 ns, 40.97 fF, A0B1 | 0.5531 ns | 0.5578 ns | 0.992 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.0720 ns, 2.74 fF, A0B1 | 0.2478 ns | 0.243 ns | 1.020 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.2019 ns, 11.97 fF, A0B1 | 0.338 ns | 0.3315 ns | 1.019 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | H: 0.4034 ns, 40.97 fF, A1B0 | 0.5217 ns | 0.5315 ns | 0.982 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.0720 ns, 2.74 fF, A1B0 | 0.2402 ns | 0.2415 ns | 0.995 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.2014 ns, 11.97 fF, A1B0 | 0.3251 ns | 0.3243 ns | 1.002 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | default | worst; H: 0.4129 ns, 40.97 fF, A1B0 | 0.1839 ns | 0.2 ns | 0.919 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | default | worst; S: 0.0734 ns, 2.74 fF, A1B0 | 0.06368 ns | 0.06873 ns | 0.927 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | default | worst; W: 0.2048 ns, 11.97 fF, A1B0 | 0.09904 ns | 0.1045 ns | 0.948 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | H: 0.4121 ns, 40.97 fF, A0B1 | 0.1399 ns | 0.1545 ns | 0.905 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.0733 ns, 2.74 fF, A0B1 | 0.03231 ns | 0.03956 ns | 0.817 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.2029 ns, 11.97 fF, A0B1 | 0.06915 ns | 0.07536 ns | 0.918 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | H: 0.4129 ns, 40.97 fF, A1B0 | 0.1839 ns | 0.2 ns | 0.919 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.0734 ns, 2.74 fF, A1B0 | 0.06368 ns | 0.06873 ns | 0.927 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.2048 ns, 11.97 fF, A1B0 | 0.09904 ns | 0.1045 ns | 0.948 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | default | worst; H: 0.4034 ns, 40.97 fF, A1B0 | 0.293 ns | 0.2849 ns | 1.028 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | default | worst; S: 0.0720 ns, 2.74 fF, A1B0 | 0.1415 ns | 0.1391 ns | 1.017 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | default | worst; W: 0.2014 ns, 11.97 fF, A1B0 | 0.1789 ns | 0.1693 ns | 1.057 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | H: 0.4034 ns, 40.97 fF, A0B1 | 0.266 ns | 0.2575 ns | 1.033 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.0720 ns, 2.74 fF, A0B1 | 0.1124 ns | 0.1101 ns | 1.021 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.2019 ns, 11.97 fF, A0B1 | 0.1497 ns | 0.1401 ns | 1.069 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | H: 0.4034 ns, 40.97 fF, A1B0 | 0.293 ns | 0.2849 ns | 1.028 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.0720 ns, 2.74 fF, A1B0 | 0.1415 ns | 0.1391 ns | 1.017 | pass |
| dcvs_maj3_x4 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.2014 ns, 11.97 fF, A1B0 | 0.1789 ns | 0.1693 ns | 1.057 | pass |
| dcvs_maj3_x4 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C_N | capacitance |  | larger of rise and fall | 10.96 fF | 10.62 fF | 1.032 | pass |
| dcvs_maj3_x4 | C_N | fall_capacitance |  | largest over every state and point | 10.58 fF | 10.51 fF | 1.007 | pass |
| dcvs_maj3_x4 | C_N | rise_capacitance |  | largest over every state and point | 10.96 fF | 10.62 fF | 1.032 | pass |
| dcvs_maj3_x4 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x4 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x4 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 1.037 nW | 1.037 nW | 1.000 | pass |
| dcvs_maj3_x4 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 1.037 nW | 1.037 nW | 1.000 | pass |
| dcvs_maj3_x4 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 0.9937 nW | 0.9937 nW | 1.000 | pass |
| dcvs_maj3_x4 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.8181 nW | 0.8181 nW | 1.000 | pass |
| dcvs_maj3_x4 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.8181 nW | 0.8181 nW | 1.000 | pass |
| dcvs_maj3_x4 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 0.9937 nW | 0.9937 nW | 1.000 | pass |
| dcvs_maj3_x4 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 1.037 nW | 1.037 nW | 1.000 | pass |
| dcvs_maj3_x4 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 1.037 nW | 1.037 nW | 1.000 | pass |
| dcvs_nand2_x1 | A | capacitance |  | larger of rise and fall | 3.091 fF | 3.092 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | fall_capacitance |  | largest over every state and point | 3.091 fF | 3.092 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | rise_capacitance |  | largest over every state and point | 3.091 fF | 3.091 fF | 1.000 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; H: 0.3447 ns, 42.36 fF, B1 | 0.4704 ns | 0.5483 ns | 0.858 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.0404 ns, 3.09 fF, B1 | 0.06983 ns | 0.07963 ns | 0.877 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.1364 ns, 13.36 fF, B1 | 0.1837 ns | 0.1995 ns | 0.921 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | H: 0.3447 ns, 42.36 fF, B1 | 0.4704 ns | 0.5483 ns | 0.858 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0404 ns, 3.09 fF, B1 | 0.06983 ns | 0.07963 ns | 0.877 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1364 ns, 13.36 fF, B1 | 0.1837 ns | 0.1995 ns | 0.921 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; H: 0.3337 ns, 42.36 fF, B1 | 1.19 ns | 1.22 ns | 0.976 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.0390 ns, 3.09 fF, B1 | 0.2434 ns | 0.2478 ns | 0.982 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.1326 ns, 13.36 fF, B1 | 0.489 ns | 0.4533 ns | 1.079 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | H: 0.3337 ns, 42.36 fF, B1 | 1.19 ns | 1.22 ns | 0.976 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0390 ns, 3.09 fF, B1 | 0.2434 ns | 0.2478 ns | 0.982 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1326 ns, 13.36 fF, B1 | 0.489 ns | 0.4533 ns | 1.079 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; H: 0.3447 ns, 42.36 fF, B1 | 0.5881 ns | 0.6409 ns | 0.918 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.0404 ns, 3.09 fF, B1 | 0.1294 ns | 0.1418 ns | 0.912 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.1364 ns, 13.36 fF, B1 | 0.2452 ns | 0.2472 ns | 0.992 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | H: 0.3447 ns, 42.36 fF, B1 | 0.5881 ns | 0.6409 ns | 0.918 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0404 ns, 3.09 fF, B1 | 0.1294 ns | 0.1418 ns | 0.912 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1364 ns, 13.36 fF, B1 | 0.2452 ns | 0.2472 ns | 0.992 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; H: 0.3337 ns, 42.36 fF, B1 | 0.5655 ns | 0.5333 ns | 1.060 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.0390 ns, 3.09 fF, B1 | 0.08005 ns | 0.07078 ns | 1.131 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.1326 ns, 13.36 fF, B1 | 0.2067 ns | 0.1722 ns | 1.200 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | H: 0.3337 ns, 42.36 fF, B1 | 0.5655 ns | 0.5333 ns | 1.060 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0390 ns, 3.09 fF, B1 | 0.08005 ns | 0.07078 ns | 1.131 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1326 ns, 13.36 fF, B1 | 0.2067 ns | 0.1722 ns | 1.200 | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3447 ns, 42.36 fF, B1 | 71.16 fJ | 76.92 fJ | 0.925 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0404 ns, 3.09 fF, B1 | 23.64 fJ | 25.81 fJ | 0.916 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1364 ns, 13.36 fF, B1 | 35.03 fJ | 36.58 fJ | 0.958 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3337 ns, 42.36 fF, B1 | 70.66 fJ | 75.96 fJ | 0.930 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0390 ns, 3.09 fF, B1 | 25.42 fJ | 27.73 fJ | 0.917 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1326 ns, 13.36 fF, B1 | 35.16 fJ | 36.63 fJ | 0.960 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 141.8 fJ | 152.9 fJ | 0.928 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 49.06 fJ | 53.54 fJ | 0.916 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 70.2 fJ | 73.21 fJ | 0.959 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3337 ns, 40.97 fF, B1 | 0.4631 ns | 0.5377 ns | 0.861 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0390 ns, 2.74 fF, B1 | 0.08015 ns | 0.09279 ns | 0.864 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1326 ns, 11.97 fF, B1 | 0.1818 ns | 0.2023 ns | 0.898 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.3337 ns, 40.97 fF, B1 | 0.4631 ns | 0.5377 ns | 0.861 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0390 ns, 2.74 fF, B1 | 0.08015 ns | 0.09279 ns | 0.864 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1326 ns, 11.97 fF, B1 | 0.1818 ns | 0.2023 ns | 0.898 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3447 ns, 40.97 fF, B1 | 1.163 ns | 1.228 ns | 0.947 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0404 ns, 2.74 fF, B1 | 0.2213 ns | 0.2316 ns | 0.956 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1364 ns, 11.97 fF, B1 | 0.455 ns | 0.4482 ns | 1.015 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.3447 ns, 40.97 fF, B1 | 1.163 ns | 1.228 ns | 0.947 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0404 ns, 2.74 fF, B1 | 0.2213 ns | 0.2316 ns | 0.956 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1364 ns, 11.97 fF, B1 | 0.455 ns | 0.4482 ns | 1.015 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3337 ns, 40.97 fF, B1 | 0.5834 ns | 0.6422 ns | 0.908 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0390 ns, 2.74 fF, B1 | 0.154 ns | 0.1685 ns | 0.914 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1326 ns, 11.97 fF, B1 | 0.2465 ns | 0.2586 ns | 0.953 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.3337 ns, 40.97 fF, B1 | 0.5834 ns | 0.6422 ns | 0.908 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0390 ns, 2.74 fF, B1 | 0.154 ns | 0.1685 ns | 0.914 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1326 ns, 11.97 fF, B1 | 0.2465 ns | 0.2586 ns | 0.953 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3447 ns, 40.97 fF, B1 | 0.5592 ns | 0.53 ns | 1.055 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0404 ns, 2.74 fF, B1 | 0.0868 ns | 0.07881 ns | 1.101 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1364 ns, 11.97 fF, B1 | 0.2005 ns | 0.1693 ns | 1.184 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.3447 ns, 40.97 fF, B1 | 0.5592 ns | 0.53 ns | 1.055 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0404 ns, 2.74 fF, B1 | 0.0868 ns | 0.07881 ns | 1.101 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1364 ns, 11.97 fF, B1 | 0.2005 ns | 0.1693 ns | 1.184 | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 2.743 fF | 2.744 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N | fall_capacitance |  | largest over every state and point | 2.743 fF | 2.744 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N | rise_capacitance |  | largest over every state and point | 2.743 fF | 2.743 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B | capacitance |  | larger of rise and fall | 2.848 fF | 2.848 fF | 1.000 | pass |
| dcvs_nand2_x1 | B | fall_capacitance |  | largest over every state and point | 2.72 fF | 2.691 fF | 1.011 | pass |
| dcvs_nand2_x1 | B | rise_capacitance |  | largest over every state and point | 2.848 fF | 2.848 fF | 1.000 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; H: 0.3508 ns, 42.36 fF, A1 | 0.4762 ns | 0.5201 ns | 0.916 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.0418 ns, 3.09 fF, A1 | 0.08493 ns | 0.09034 ns | 0.940 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.1428 ns, 13.36 fF, A1 | 0.1975 ns | 0.2014 ns | 0.980 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3508 ns, 42.36 fF, A1 | 0.4762 ns | 0.5201 ns | 0.916 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0418 ns, 3.09 fF, A1 | 0.08493 ns | 0.09034 ns | 0.940 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1428 ns, 13.36 fF, A1 | 0.1975 ns | 0.2014 ns | 0.980 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; H: 0.3351 ns, 42.36 fF, A1 | 0.8518 ns | 0.873 ns | 0.976 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.0397 ns, 3.09 fF, A1 | 0.1706 ns | 0.1654 ns | 1.032 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.1341 ns, 13.36 fF, A1 | 0.3583 ns | 0.3295 ns | 1.087 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3351 ns, 42.36 fF, A1 | 0.8518 ns | 0.873 ns | 0.976 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0397 ns, 3.09 fF, A1 | 0.1706 ns | 0.1654 ns | 1.032 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1341 ns, 13.36 fF, A1 | 0.3583 ns | 0.3295 ns | 1.087 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; H: 0.3508 ns, 42.36 fF, A1 | 0.5892 ns | 0.6016 ns | 0.979 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.0418 ns, 3.09 fF, A1 | 0.1313 ns | 0.1332 ns | 0.986 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.1428 ns, 13.36 fF, A1 | 0.246 ns | 0.2293 ns | 1.073 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3508 ns, 42.36 fF, A1 | 0.5892 ns | 0.6016 ns | 0.979 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0418 ns, 3.09 fF, A1 | 0.1313 ns | 0.1332 ns | 0.986 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1428 ns, 13.36 fF, A1 | 0.246 ns | 0.2293 ns | 1.073 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; H: 0.3351 ns, 42.36 fF, A1 | 0.5392 ns | 0.5124 ns | 1.052 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.0397 ns, 3.09 fF, A1 | 0.09218 ns | 0.08369 ns | 1.101 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.1341 ns, 13.36 fF, A1 | 0.2099 ns | 0.1796 ns | 1.169 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3351 ns, 42.36 fF, A1 | 0.5392 ns | 0.5124 ns | 1.052 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0397 ns, 3.09 fF, A1 | 0.09218 ns | 0.08369 ns | 1.101 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1341 ns, 13.36 fF, A1 | 0.2099 ns | 0.1796 ns | 1.169 | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3508 ns, 42.36 fF, A1 | 73.4 fJ | 73 fJ | 1.005 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0418 ns, 3.09 fF, A1 | 26.49 fJ | 25.11 fJ | 1.055 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1428 ns, 13.36 fF, A1 | 37.46 fJ | 34.84 fJ | 1.075 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3351 ns, 42.36 fF, A1 | 51.57 fJ | 56.85 fJ | 0.907 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0397 ns, 3.09 fF, A1 | 18.98 fJ | 21.28 fJ | 0.892 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1341 ns, 13.36 fF, A1 | 27.52 fJ | 29.85 fJ | 0.922 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 125 fJ | 129.9 fJ | 0.962 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 45.47 fJ | 46.39 fJ | 0.980 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 64.98 fJ | 64.69 fJ | 1.005 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3351 ns, 40.97 fF, A1 | 0.293 ns | 0.3338 ns | 0.878 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0397 ns, 2.74 fF, A1 | 0.04157 ns | 0.046 ns | 0.904 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1341 ns, 11.97 fF, A1 | 0.1133 ns | 0.1236 ns | 0.917 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3351 ns, 40.97 fF, A1 | 0.293 ns | 0.3338 ns | 0.878 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0397 ns, 2.74 fF, A1 | 0.04157 ns | 0.046 ns | 0.904 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1341 ns, 11.97 fF, A1 | 0.1133 ns | 0.1236 ns | 0.917 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3508 ns, 40.97 fF, A1 | 1.174 ns | 1.194 ns | 0.983 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0418 ns, 2.74 fF, A1 | 0.2389 ns | 0.2396 ns | 0.997 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1428 ns, 11.97 fF, A1 | 0.4718 ns | 0.447 ns | 1.055 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3508 ns, 40.97 fF, A1 | 1.174 ns | 1.194 ns | 0.983 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0418 ns, 2.74 fF, A1 | 0.2389 ns | 0.2396 ns | 0.997 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1428 ns, 11.97 fF, A1 | 0.4718 ns | 0.447 ns | 1.055 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3351 ns, 40.97 fF, A1 | 0.2413 ns | 0.2969 ns | 0.813 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0397 ns, 2.74 fF, A1 | 0.03982 ns | 0.046 ns | 0.866 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1341 ns, 11.97 fF, A1 | 0.09473 ns | 0.1078 ns | 0.878 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3351 ns, 40.97 fF, A1 | 0.2413 ns | 0.2969 ns | 0.813 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0397 ns, 2.74 fF, A1 | 0.03982 ns | 0.046 ns | 0.866 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1341 ns, 11.97 fF, A1 | 0.09473 ns | 0.1078 ns | 0.878 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3508 ns, 40.97 fF, A1 | 0.5591 ns | 0.5295 ns | 1.056 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0418 ns, 2.74 fF, A1 | 0.08679 ns | 0.07866 ns | 1.103 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1428 ns, 11.97 fF, A1 | 0.2005 ns | 0.169 ns | 1.186 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3508 ns, 40.97 fF, A1 | 0.5591 ns | 0.5295 ns | 1.056 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0418 ns, 2.74 fF, A1 | 0.08679 ns | 0.07866 ns | 1.103 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1428 ns, 11.97 fF, A1 | 0.2005 ns | 0.169 ns | 1.186 | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 2.613 fF | 2.618 fF | 0.998 | pass |
| dcvs_nand2_x1 | B_N | fall_capacitance |  | largest over every state and point | 2.6 fF | 2.601 fF | 1.000 | pass |
| dcvs_nand2_x1 | B_N | rise_capacitance |  | largest over every state and point | 2.613 fF | 2.618 fF | 0.998 | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.08575 nW | 0.08575 nW | 1.000 | pass |
| dcvs_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.08575 nW | 0.08575 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.0806 nW | 0.0806 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.1035 nW | 0.1035 nW | 1.000 | pass |
| dcvs_nand2_x2 | A | capacitance |  | larger of rise and fall | 4.156 fF | 4.156 fF | 1.000 | pass |
| dcvs_nand2_x2 | A | fall_capacitance |  | largest over every state and point | 4.156 fF | 4.156 fF | 1.000 | pass |
| dcvs_nand2_x2 | A | rise_capacitance |  | largest over every state and point | 4.156 fF | 4.156 fF | 1.000 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.3523 ns, 42.36 fF, B1 | 0.2949 ns | 0.3412 ns | 0.864 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0435 ns, 3.09 fF, B1 | 0.04545 ns | 0.05425 ns | 0.838 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.1440 ns, 13.36 fF, B1 | 0.1208 ns | 0.1372 ns | 0.880 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | B&!B_N | H: 0.3523 ns, 42.36 fF, B1 | 0.2949 ns | 0.3412 ns | 0.864 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0435 ns, 3.09 fF, B1 | 0.04545 ns | 0.05425 ns | 0.838 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1440 ns, 13.36 fF, B1 | 0.1208 ns | 0.1372 ns | 0.880 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.3430 ns, 42.36 fF, B1 | 0.6373 ns | 0.6808 ns | 0.936 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0430 ns, 3.09 fF, B1 | 0.1379 ns | 0.1462 ns | 0.943 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.1420 ns, 13.36 fF, B1 | 0.2762 ns | 0.2764 ns | 0.999 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | B&!B_N | H: 0.3430 ns, 42.36 fF, B1 | 0.6373 ns | 0.6808 ns | 0.936 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0430 ns, 3.09 fF, B1 | 0.1379 ns | 0.1462 ns | 0.943 | pass |
| dcvs_nand2_x2 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1420 ns, 13.36 fF, B1 | 0.2762 ns | 0.2764 ns | 0.999 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.3523 ns, 42.36 fF, B1 | 0.2763 ns | 0.3457 ns | 0.799 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0435 ns, 3.09 fF, B1 | 0.06604 ns | 0.0793 ns | 0.833 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.1440 ns, 13.36 fF, B1 | 0.123 ns | 0.1449 ns | 0.849 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | B&!B_N | H: 0.3523 ns, 42.36 fF, B1 | 0.2763 ns | 0.3457 ns | 0.799 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0435 ns, 3.09 fF, B1 | 0.06604 ns | 0.0793 ns | 0.833 | pass |
| dcvs_nand2_x2 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1440 ns, 13.36 fF, B1 | 0.123 ns | 0.1449 ns | 0.849 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.3430 ns, 42.36 fF, B1 | 0.2915 ns | 0.2777 ns | 1.049 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0430 ns, 3.09 fF, B1 | 0.05028 ns | 0.04591 ns | 1.095 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.1420 ns, 13.36 fF, B1 | 0.1133 ns | 0.09603 ns | 1.179 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | B&!B_N | H: 0.3430 ns, 42.36 fF, B1 | 0.2915 ns | 0.2777 ns | 1.049 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0430 ns, 3.09 fF, B1 | 0.05028 ns | 0.04591 ns | 1.095 | pass |
| dcvs_nand2_x2 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1420 ns, 13.36 fF, B1 | 0.1133 ns | 0.09603 ns | 1.179 | pass |
| dcvs_nand2_x2 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3523 ns, 42.36 fF, B1 | 77.35 fJ | 88.32 fJ | 0.876 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0435 ns, 3.09 fF, B1 | 30.15 fJ | 33.52 fJ | 0.900 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1440 ns, 13.36 fF, B1 | 42.15 fJ | 46.79 fJ | 0.901 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3430 ns, 42.36 fF, B1 | 74.66 fJ | 84.7 fJ | 0.882 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0430 ns, 3.09 fF, B1 | 28.82 fJ | 32.16 fJ | 0.896 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1420 ns, 13.36 fF, B1 | 40.07 fJ | 44.79 fJ | 0.895 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 152 fJ | 173 fJ | 0.879 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 58.98 fJ | 65.68 fJ | 0.898 | pass |
| dcvs_nand2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 82.21 fJ | 91.58 fJ | 0.898 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3430 ns, 40.97 fF, B1 | 0.2909 ns | 0.336 ns | 0.866 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0430 ns, 2.74 fF, B1 | 0.04864 ns | 0.05904 ns | 0.824 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1420 ns, 11.97 fF, B1 | 0.1201 ns | 0.1392 ns | 0.863 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.3430 ns, 40.97 fF, B1 | 0.2909 ns | 0.336 ns | 0.866 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0430 ns, 2.74 fF, B1 | 0.04864 ns | 0.05904 ns | 0.824 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1420 ns, 11.97 fF, B1 | 0.1201 ns | 0.1392 ns | 0.863 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3523 ns, 40.97 fF, B1 | 0.6305 ns | 0.6926 ns | 0.910 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0435 ns, 2.74 fF, B1 | 0.1343 ns | 0.1456 ns | 0.922 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1440 ns, 11.97 fF, B1 | 0.2652 ns | 0.2771 ns | 0.957 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.3523 ns, 40.97 fF, B1 | 0.6305 ns | 0.6926 ns | 0.910 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0435 ns, 2.74 fF, B1 | 0.1343 ns | 0.1456 ns | 0.922 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1440 ns, 11.97 fF, B1 | 0.2652 ns | 0.2771 ns | 0.957 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3430 ns, 40.97 fF, B1 | 0.2727 ns | 0.3382 ns | 0.806 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0430 ns, 2.74 fF, B1 | 0.07275 ns | 0.08596 ns | 0.846 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1420 ns, 11.97 fF, B1 | 0.1228 ns | 0.1481 ns | 0.829 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.3430 ns, 40.97 fF, B1 | 0.2727 ns | 0.3382 ns | 0.806 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0430 ns, 2.74 fF, B1 | 0.07275 ns | 0.08596 ns | 0.846 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1420 ns, 11.97 fF, B1 | 0.1228 ns | 0.1481 ns | 0.829 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3523 ns, 40.97 fF, B1 | 0.2897 ns | 0.2773 ns | 1.045 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0435 ns, 2.74 fF, B1 | 0.05499 ns | 0.05099 ns | 1.078 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1440 ns, 11.97 fF, B1 | 0.1116 ns | 0.096 ns | 1.162 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.3523 ns, 40.97 fF, B1 | 0.2897 ns | 0.2773 ns | 1.045 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0435 ns, 2.74 fF, B1 | 0.05499 ns | 0.05099 ns | 1.078 | pass |
| dcvs_nand2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1440 ns, 11.97 fF, B1 | 0.1116 ns | 0.096 ns | 1.162 | pass |
| dcvs_nand2_x2 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | A_N | capacitance |  | larger of rise and fall | 4.215 fF | 4.215 fF | 1.000 | pass |
| dcvs_nand2_x2 | A_N | fall_capacitance |  | largest over every state and point | 4.214 fF | 4.215 fF | 1.000 | pass |
| dcvs_nand2_x2 | A_N | rise_capacitance |  | largest over every state and point | 4.215 fF | 4.214 fF | 1.000 | pass |
| dcvs_nand2_x2 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | B | capacitance |  | larger of rise and fall | 4.065 fF | 4.065 fF | 1.000 | pass |
| dcvs_nand2_x2 | B | fall_capacitance |  | largest over every state and point | 3.934 fF | 3.905 fF | 1.007 | pass |
| dcvs_nand2_x2 | B | rise_capacitance |  | largest over every state and point | 4.065 fF | 4.065 fF | 1.000 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | default | worst; H: 0.3597 ns, 42.36 fF, A1 | 0.2875 ns | 0.3124 ns | 0.920 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.0472 ns, 3.09 fF, A1 | 0.05555 ns | 0.06077 ns | 0.914 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.1514 ns, 13.36 fF, A1 | 0.126 ns | 0.1336 ns | 0.943 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3597 ns, 42.36 fF, A1 | 0.2875 ns | 0.3124 ns | 0.920 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0472 ns, 3.09 fF, A1 | 0.05555 ns | 0.06077 ns | 0.914 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1514 ns, 13.36 fF, A1 | 0.126 ns | 0.1336 ns | 0.943 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | default | worst; H: 0.3482 ns, 42.36 fF, A1 | 0.5167 ns | 0.5352 ns | 0.965 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.0456 ns, 3.09 fF, A1 | 0.1189 ns | 0.1208 ns | 0.984 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.1476 ns, 13.36 fF, A1 | 0.2338 ns | 0.2261 ns | 1.034 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3482 ns, 42.36 fF, A1 | 0.5167 ns | 0.5352 ns | 0.965 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0456 ns, 3.09 fF, A1 | 0.1189 ns | 0.1208 ns | 0.984 | pass |
| dcvs_nand2_x2 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1476 ns, 13.36 fF, A1 | 0.2338 ns | 0.2261 ns | 1.034 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | default | worst; H: 0.3597 ns, 42.36 fF, A1 | 0.2691 ns | 0.2994 ns | 0.899 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.0472 ns, 3.09 fF, A1 | 0.06415 ns | 0.06857 ns | 0.936 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.1514 ns, 13.36 fF, A1 | 0.1193 ns | 0.1237 ns | 0.964 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3597 ns, 42.36 fF, A1 | 0.2691 ns | 0.2994 ns | 0.899 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0472 ns, 3.09 fF, A1 | 0.06415 ns | 0.06857 ns | 0.936 | pass |
| dcvs_nand2_x2 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1514 ns, 13.36 fF, A1 | 0.1193 ns | 0.1237 ns | 0.964 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | default | worst; H: 0.3482 ns, 42.36 fF, A1 | 0.2907 ns | 0.2777 ns | 1.047 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.0456 ns, 3.09 fF, A1 | 0.06336 ns | 0.05895 ns | 1.075 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.1476 ns, 13.36 fF, A1 | 0.1234 ns | 0.1076 ns | 1.147 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3482 ns, 42.36 fF, A1 | 0.2907 ns | 0.2777 ns | 1.047 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0456 ns, 3.09 fF, A1 | 0.06336 ns | 0.05895 ns | 1.075 | pass |
| dcvs_nand2_x2 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1476 ns, 13.36 fF, A1 | 0.1234 ns | 0.1076 ns | 1.147 | pass |
| dcvs_nand2_x2 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3597 ns, 42.36 fF, A1 | 79.23 fJ | 79.86 fJ | 0.992 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0472 ns, 3.09 fF, A1 | 33.55 fJ | 31.41 fJ | 1.068 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1514 ns, 13.36 fF, A1 | 44.84 fJ | 42.57 fJ | 1.053 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3482 ns, 42.36 fF, A1 | 64.66 fJ | 72.63 fJ | 0.890 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0456 ns, 3.09 fF, A1 | 26.39 fJ | 30.71 fJ | 0.859 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1476 ns, 13.36 fF, A1 | 37.14 fJ | 42.08 fJ | 0.883 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 143.9 fJ | 152.5 fJ | 0.944 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 59.94 fJ | 62.13 fJ | 0.965 | pass |
| dcvs_nand2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 81.98 fJ | 84.65 fJ | 0.968 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3482 ns, 40.97 fF, A1 | 0.2177 ns | 0.2372 ns | 0.918 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0456 ns, 2.74 fF, A1 | 0.03379 ns | 0.03756 ns | 0.900 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1476 ns, 11.97 fF, A1 | 0.08943 ns | 0.0957 ns | 0.934 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3482 ns, 40.97 fF, A1 | 0.2177 ns | 0.2372 ns | 0.918 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0456 ns, 2.74 fF, A1 | 0.03379 ns | 0.03756 ns | 0.900 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1476 ns, 11.97 fF, A1 | 0.08943 ns | 0.0957 ns | 0.934 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3597 ns, 40.97 fF, A1 | 0.6275 ns | 0.6522 ns | 0.962 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0472 ns, 2.74 fF, A1 | 0.1448 ns | 0.1488 ns | 0.973 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1514 ns, 11.97 fF, A1 | 0.2723 ns | 0.2697 ns | 1.010 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3597 ns, 40.97 fF, A1 | 0.6275 ns | 0.6522 ns | 0.962 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0472 ns, 2.74 fF, A1 | 0.1448 ns | 0.1488 ns | 0.973 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1514 ns, 11.97 fF, A1 | 0.2723 ns | 0.2697 ns | 1.010 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3482 ns, 40.97 fF, A1 | 0.1547 ns | 0.1927 ns | 0.803 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0456 ns, 2.74 fF, A1 | 0.02619 ns | 0.0345 ns | 0.759 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1476 ns, 11.97 fF, A1 | 0.06557 ns | 0.08043 ns | 0.815 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3482 ns, 40.97 fF, A1 | 0.1547 ns | 0.1927 ns | 0.803 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0456 ns, 2.74 fF, A1 | 0.02619 ns | 0.0345 ns | 0.759 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1476 ns, 11.97 fF, A1 | 0.06557 ns | 0.08043 ns | 0.815 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3597 ns, 40.97 fF, A1 | 0.2896 ns | 0.2767 ns | 1.047 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0472 ns, 2.74 fF, A1 | 0.05499 ns | 0.05123 ns | 1.073 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1514 ns, 11.97 fF, A1 | 0.1116 ns | 0.09562 ns | 1.167 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3597 ns, 40.97 fF, A1 | 0.2896 ns | 0.2767 ns | 1.047 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0472 ns, 2.74 fF, A1 | 0.05499 ns | 0.05123 ns | 1.073 | pass |
| dcvs_nand2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1514 ns, 11.97 fF, A1 | 0.1116 ns | 0.09562 ns | 1.167 | pass |
| dcvs_nand2_x2 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | B_N | capacitance |  | larger of rise and fall | 4.388 fF | 4.389 fF | 1.000 | pass |
| dcvs_nand2_x2 | B_N | fall_capacitance |  | largest over every state and point | 4.385 fF | 4.386 fF | 1.000 | pass |
| dcvs_nand2_x2 | B_N | rise_capacitance |  | largest over every state and point | 4.388 fF | 4.389 fF | 1.000 | pass |
| dcvs_nand2_x2 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x2 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x2 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.2289 nW | 0.2289 nW | 1.000 | pass |
| dcvs_nand2_x2 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.2289 nW | 0.2289 nW | 1.000 | pass |
| dcvs_nand2_x2 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.2111 nW | 0.2111 nW | 1.000 | pass |
| dcvs_nand2_x2 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.2823 nW | 0.2823 nW | 1.000 | pass |
| dcvs_nand2_x4 | A | capacitance |  | larger of rise and fall | 8.136 fF | 8.136 fF | 1.000 | pass |
| dcvs_nand2_x4 | A | fall_capacitance |  | largest over every state and point | 8.135 fF | 8.135 fF | 1.000 | pass |
| dcvs_nand2_x4 | A | rise_capacitance |  | largest over every state and point | 8.136 fF | 8.136 fF | 1.000 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | default | worst; H: 0.3820 ns, 42.36 fF, B1 | 0.2565 ns | 0.2979 ns | 0.861 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | default | worst; S: 0.0574 ns, 3.09 fF, B1 | 0.04806 ns | 0.06048 ns | 0.795 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | default | worst; W: 0.1731 ns, 13.36 fF, B1 | 0.1176 ns | 0.1412 ns | 0.833 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | B&!B_N | H: 0.3820 ns, 42.36 fF, B1 | 0.2565 ns | 0.2979 ns | 0.861 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0574 ns, 3.09 fF, B1 | 0.04806 ns | 0.06048 ns | 0.795 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1731 ns, 13.36 fF, B1 | 0.1176 ns | 0.1412 ns | 0.833 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | default | worst; H: 0.3702 ns, 42.36 fF, B1 | 0.4619 ns | 0.5159 ns | 0.895 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | default | worst; S: 0.0553 ns, 3.09 fF, B1 | 0.1298 ns | 0.1481 ns | 0.876 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | default | worst; W: 0.1683 ns, 13.36 fF, B1 | 0.2303 ns | 0.2563 ns | 0.899 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | B&!B_N | H: 0.3702 ns, 42.36 fF, B1 | 0.4619 ns | 0.5159 ns | 0.895 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0553 ns, 3.09 fF, B1 | 0.1298 ns | 0.1481 ns | 0.876 | pass |
| dcvs_nand2_x4 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1683 ns, 13.36 fF, B1 | 0.2303 ns | 0.2563 ns | 0.899 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | default | worst; H: 0.3820 ns, 42.36 fF, B1 | 0.2098 ns | 0.2781 ns | 0.754 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | default | worst; S: 0.0574 ns, 3.09 fF, B1 | 0.05914 ns | 0.07984 ns | 0.741 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | default | worst; W: 0.1731 ns, 13.36 fF, B1 | 0.1065 ns | 0.1418 ns | 0.751 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | B&!B_N | H: 0.3820 ns, 42.36 fF, B1 | 0.2098 ns | 0.2781 ns | 0.754 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0574 ns, 3.09 fF, B1 | 0.05914 ns | 0.07984 ns | 0.741 | pass |
| dcvs_nand2_x4 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1731 ns, 13.36 fF, B1 | 0.1065 ns | 0.1418 ns | 0.751 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | default | worst; H: 0.3702 ns, 42.36 fF, B1 | 0.1612 ns | 0.1558 ns | 1.035 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | default | worst; S: 0.0553 ns, 3.09 fF, B1 | 0.03968 ns | 0.03809 ns | 1.042 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | default | worst; W: 0.1683 ns, 13.36 fF, B1 | 0.07146 ns | 0.06334 ns | 1.128 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | B&!B_N | H: 0.3702 ns, 42.36 fF, B1 | 0.1612 ns | 0.1558 ns | 1.035 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0553 ns, 3.09 fF, B1 | 0.03968 ns | 0.03809 ns | 1.042 | pass |
| dcvs_nand2_x4 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1683 ns, 13.36 fF, B1 | 0.07146 ns | 0.06334 ns | 1.128 | pass |
| dcvs_nand2_x4 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3820 ns, 42.36 fF, B1 | 119.7 fJ | 142 fJ | 0.842 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0574 ns, 3.09 fF, B1 | 56.29 fJ | 65.14 fJ | 0.864 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1731 ns, 13.36 fF, B1 | 74.73 fJ | 88.55 fJ | 0.844 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3702 ns, 42.36 fF, B1 | 114.5 fJ | 136.5 fJ | 0.839 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0553 ns, 3.09 fF, B1 | 55.26 fJ | 64.33 fJ | 0.859 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1683 ns, 13.36 fF, B1 | 71.23 fJ | 86.6 fJ | 0.823 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 234.1 fJ | 278.5 fJ | 0.841 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 111.5 fJ | 129.5 fJ | 0.862 | pass |
| dcvs_nand2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 146 fJ | 175.2 fJ | 0.833 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3702 ns, 40.97 fF, B1 | 0.2565 ns | 0.2986 ns | 0.859 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0553 ns, 2.74 fF, B1 | 0.05404 ns | 0.06965 ns | 0.776 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1683 ns, 11.97 fF, B1 | 0.121 ns | 0.1494 ns | 0.810 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.3702 ns, 40.97 fF, B1 | 0.2565 ns | 0.2986 ns | 0.859 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0553 ns, 2.74 fF, B1 | 0.05404 ns | 0.06965 ns | 0.776 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1683 ns, 11.97 fF, B1 | 0.121 ns | 0.1494 ns | 0.810 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3820 ns, 40.97 fF, B1 | 0.4615 ns | 0.5244 ns | 0.880 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0574 ns, 2.74 fF, B1 | 0.1265 ns | 0.1461 ns | 0.866 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1731 ns, 11.97 fF, B1 | 0.2257 ns | 0.2553 ns | 0.884 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.3820 ns, 40.97 fF, B1 | 0.4615 ns | 0.5244 ns | 0.880 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0574 ns, 2.74 fF, B1 | 0.1265 ns | 0.1461 ns | 0.866 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1731 ns, 11.97 fF, B1 | 0.2257 ns | 0.2553 ns | 0.884 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3702 ns, 40.97 fF, B1 | 0.2112 ns | 0.2776 ns | 0.761 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0553 ns, 2.74 fF, B1 | 0.07221 ns | 0.09174 ns | 0.787 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1683 ns, 11.97 fF, B1 | 0.1123 ns | 0.1501 ns | 0.748 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.3702 ns, 40.97 fF, B1 | 0.2112 ns | 0.2776 ns | 0.761 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0553 ns, 2.74 fF, B1 | 0.07221 ns | 0.09174 ns | 0.787 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1683 ns, 11.97 fF, B1 | 0.1123 ns | 0.1501 ns | 0.748 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3820 ns, 40.97 fF, B1 | 0.1679 ns | 0.1638 ns | 1.025 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0574 ns, 2.74 fF, B1 | 0.04981 ns | 0.04844 ns | 1.028 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1731 ns, 11.97 fF, B1 | 0.07838 ns | 0.07121 ns | 1.101 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.3820 ns, 40.97 fF, B1 | 0.1679 ns | 0.1638 ns | 1.025 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0574 ns, 2.74 fF, B1 | 0.04981 ns | 0.04844 ns | 1.028 | pass |
| dcvs_nand2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1731 ns, 11.97 fF, B1 | 0.07838 ns | 0.07121 ns | 1.101 | pass |
| dcvs_nand2_x4 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | A_N | capacitance |  | larger of rise and fall | 7.978 fF | 7.978 fF | 1.000 | pass |
| dcvs_nand2_x4 | A_N | fall_capacitance |  | largest over every state and point | 7.977 fF | 7.977 fF | 1.000 | pass |
| dcvs_nand2_x4 | A_N | rise_capacitance |  | largest over every state and point | 7.978 fF | 7.978 fF | 1.000 | pass |
| dcvs_nand2_x4 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | B | capacitance |  | larger of rise and fall | 8.23 fF | 8.231 fF | 1.000 | pass |
| dcvs_nand2_x4 | B | fall_capacitance |  | largest over every state and point | 7.977 fF | 7.925 fF | 1.007 | pass |
| dcvs_nand2_x4 | B | rise_capacitance |  | largest over every state and point | 8.23 fF | 8.231 fF | 1.000 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | default | worst; H: 0.3944 ns, 42.36 fF, A1 | 0.2458 ns | 0.269 ns | 0.914 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | default | worst; S: 0.0651 ns, 3.09 fF, A1 | 0.05797 ns | 0.06628 ns | 0.875 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | default | worst; W: 0.1861 ns, 13.36 fF, A1 | 0.1212 ns | 0.1365 ns | 0.888 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3944 ns, 42.36 fF, A1 | 0.2458 ns | 0.269 ns | 0.914 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0651 ns, 3.09 fF, A1 | 0.05797 ns | 0.06628 ns | 0.875 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1861 ns, 13.36 fF, A1 | 0.1212 ns | 0.1365 ns | 0.888 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | default | worst; H: 0.3853 ns, 42.36 fF, A1 | 0.3921 ns | 0.4146 ns | 0.946 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | default | worst; S: 0.0616 ns, 3.09 fF, A1 | 0.114 ns | 0.123 ns | 0.927 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | default | worst; W: 0.1843 ns, 13.36 fF, A1 | 0.2041 ns | 0.2114 ns | 0.966 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3853 ns, 42.36 fF, A1 | 0.3921 ns | 0.4146 ns | 0.946 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0616 ns, 3.09 fF, A1 | 0.114 ns | 0.123 ns | 0.927 | pass |
| dcvs_nand2_x4 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1843 ns, 13.36 fF, A1 | 0.2041 ns | 0.2114 ns | 0.966 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | default | worst; H: 0.3944 ns, 42.36 fF, A1 | 0.198 ns | 0.232 ns | 0.854 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | default | worst; S: 0.0651 ns, 3.09 fF, A1 | 0.05601 ns | 0.06624 ns | 0.846 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | default | worst; W: 0.1861 ns, 13.36 fF, A1 | 0.1014 ns | 0.1173 ns | 0.865 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3944 ns, 42.36 fF, A1 | 0.198 ns | 0.232 ns | 0.854 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0651 ns, 3.09 fF, A1 | 0.05601 ns | 0.06624 ns | 0.846 | pass |
| dcvs_nand2_x4 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1861 ns, 13.36 fF, A1 | 0.1014 ns | 0.1173 ns | 0.865 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | default | worst; H: 0.3853 ns, 42.36 fF, A1 | 0.1664 ns | 0.1602 ns | 1.039 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | default | worst; S: 0.0616 ns, 3.09 fF, A1 | 0.05106 ns | 0.0493 ns | 1.036 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | default | worst; W: 0.1843 ns, 13.36 fF, A1 | 0.08191 ns | 0.07398 ns | 1.107 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3853 ns, 42.36 fF, A1 | 0.1664 ns | 0.1602 ns | 1.039 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0616 ns, 3.09 fF, A1 | 0.05106 ns | 0.0493 ns | 1.036 | pass |
| dcvs_nand2_x4 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1843 ns, 13.36 fF, A1 | 0.08191 ns | 0.07398 ns | 1.107 | pass |
| dcvs_nand2_x4 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3944 ns, 42.36 fF, A1 | 122 fJ | 125.3 fJ | 0.973 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0651 ns, 3.09 fF, A1 | 62.63 fJ | 60.25 fJ | 1.039 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1861 ns, 13.36 fF, A1 | 79.54 fJ | 79.19 fJ | 1.004 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3853 ns, 42.36 fF, A1 | 106.1 fJ | 122.4 fJ | 0.866 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0616 ns, 3.09 fF, A1 | 50.65 fJ | 61.4 fJ | 0.825 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1843 ns, 13.36 fF, A1 | 68.48 fJ | 81.49 fJ | 0.840 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 228 fJ | 247.8 fJ | 0.920 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 113.3 fJ | 121.7 fJ | 0.931 | pass |
| dcvs_nand2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 148 fJ | 160.7 fJ | 0.921 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3853 ns, 40.97 fF, A1 | 0.1993 ns | 0.2138 ns | 0.932 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0616 ns, 2.74 fF, A1 | 0.04039 ns | 0.04561 ns | 0.886 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1843 ns, 11.97 fF, A1 | 0.09556 ns | 0.1034 ns | 0.924 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3853 ns, 40.97 fF, A1 | 0.1993 ns | 0.2138 ns | 0.932 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0616 ns, 2.74 fF, A1 | 0.04039 ns | 0.04561 ns | 0.886 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1843 ns, 11.97 fF, A1 | 0.09556 ns | 0.1034 ns | 0.924 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3944 ns, 40.97 fF, A1 | 0.4558 ns | 0.4872 ns | 0.936 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0651 ns, 2.74 fF, A1 | 0.1376 ns | 0.1485 ns | 0.927 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1861 ns, 11.97 fF, A1 | 0.2323 ns | 0.2473 ns | 0.939 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3944 ns, 40.97 fF, A1 | 0.4558 ns | 0.4872 ns | 0.936 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0651 ns, 2.74 fF, A1 | 0.1376 ns | 0.1485 ns | 0.927 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1861 ns, 11.97 fF, A1 | 0.2323 ns | 0.2473 ns | 0.939 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3853 ns, 40.97 fF, A1 | 0.1419 ns | 0.1766 ns | 0.803 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0616 ns, 2.74 fF, A1 | 0.0302 ns | 0.04305 ns | 0.702 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1843 ns, 11.97 fF, A1 | 0.06998 ns | 0.09114 ns | 0.768 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3853 ns, 40.97 fF, A1 | 0.1419 ns | 0.1766 ns | 0.803 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0616 ns, 2.74 fF, A1 | 0.0302 ns | 0.04305 ns | 0.702 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1843 ns, 11.97 fF, A1 | 0.06998 ns | 0.09114 ns | 0.768 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3944 ns, 40.97 fF, A1 | 0.168 ns | 0.1629 ns | 1.032 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0651 ns, 2.74 fF, A1 | 0.04981 ns | 0.04845 ns | 1.028 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1861 ns, 11.97 fF, A1 | 0.07849 ns | 0.07068 ns | 1.111 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3944 ns, 40.97 fF, A1 | 0.168 ns | 0.1629 ns | 1.032 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0651 ns, 2.74 fF, A1 | 0.04981 ns | 0.04845 ns | 1.028 | pass |
| dcvs_nand2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1861 ns, 11.97 fF, A1 | 0.07849 ns | 0.07068 ns | 1.111 | pass |
| dcvs_nand2_x4 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | B_N | capacitance |  | larger of rise and fall | 8.679 fF | 8.68 fF | 1.000 | pass |
| dcvs_nand2_x4 | B_N | fall_capacitance |  | largest over every state and point | 8.678 fF | 8.679 fF | 1.000 | pass |
| dcvs_nand2_x4 | B_N | rise_capacitance |  | largest over every state and point | 8.679 fF | 8.68 fF | 1.000 | pass |
| dcvs_nand2_x4 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x4 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x4 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.4526 nW | 0.4526 nW | 1.000 | pass |
| dcvs_nand2_x4 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.4526 nW | 0.4526 nW | 1.000 | pass |
| dcvs_nand2_x4 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.4172 nW | 0.4172 nW | 1.000 | pass |
| dcvs_nand2_x4 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.5575 nW | 0.5575 nW | 1.000 | pass |
| dcvs_xor2_x1 | A | capacitance |  | larger of rise and fall | 3.762 fF | 3.806 fF | 0.989 | pass |
| dcvs_xor2_x1 | A | fall_capacitance |  | largest over every state and point | 3.544 fF | 3.633 fF | 0.976 | pass |
| dcvs_xor2_x1 | A | rise_capacitance |  | largest over every state and point | 3.762 fF | 3.806 fF | 0.989 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | default | worst; H: 0.3595 ns, 42.36 fF, B1 | 0.4383 ns | 0.4983 ns | 0.880 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.0444 ns, 3.09 fF, B0 | 0.05905 ns | 0.06515 ns | 0.906 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.1463 ns, 13.36 fF, B0 | 0.1647 ns | 0.1715 ns | 0.961 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | !B&B_N | H: 0.3487 ns, 42.36 fF, B0 | 0.433 ns | 0.4928 ns | 0.879 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | !B&B_N | S: 0.0444 ns, 3.09 fF, B0 | 0.05905 ns | 0.06515 ns | 0.906 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | !B&B_N | W: 0.1463 ns, 13.36 fF, B0 | 0.1647 ns | 0.1715 ns | 0.961 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | B&!B_N | H: 0.3595 ns, 42.36 fF, B1 | 0.436 ns | 0.4983 ns | 0.875 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0449 ns, 3.09 fF, B1 | 0.05781 ns | 0.06283 ns | 0.920 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1490 ns, 13.36 fF, B1 | 0.1641 ns | 0.1665 ns | 0.985 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | default | worst; H: 0.3615 ns, 42.36 fF, B0 | 1.085 ns | 1.101 ns | 0.985 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.0445 ns, 3.09 fF, B1 | 0.1506 ns | 0.1461 ns | 1.031 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.1465 ns, 13.36 fF, B1 | 0.3999 ns | 0.3523 ns | 1.135 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | !B&B_N | H: 0.3615 ns, 42.36 fF, B0 | 1.085 ns | 1.101 ns | 0.985 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | !B&B_N | S: 0.0460 ns, 3.09 fF, B0 | 0.1513 ns | 0.1395 ns | 1.084 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | !B&B_N | W: 0.1519 ns, 13.36 fF, B0 | 0.4026 ns | 0.346 ns | 1.163 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | B&!B_N | H: 0.3487 ns, 42.36 fF, B1 | 1.074 ns | 1.097 ns | 0.979 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0445 ns, 3.09 fF, B1 | 0.1474 ns | 0.1461 ns | 1.009 | pass |
| dcvs_xor2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1465 ns, 13.36 fF, B1 | 0.3962 ns | 0.3523 ns | 1.125 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | default | worst; H: 0.3487 ns, 42.36 fF, B0 | 0.4919 ns | 0.5288 ns | 0.930 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.0444 ns, 3.09 fF, B0 | 0.06377 ns | 0.06281 ns | 1.015 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.1463 ns, 13.36 fF, B0 | 0.176 ns | 0.1603 ns | 1.098 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | !B&B_N | H: 0.3487 ns, 42.36 fF, B0 | 0.4919 ns | 0.5288 ns | 0.930 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | !B&B_N | S: 0.0444 ns, 3.09 fF, B0 | 0.06377 ns | 0.06281 ns | 1.015 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | !B&B_N | W: 0.1463 ns, 13.36 fF, B0 | 0.176 ns | 0.1603 ns | 1.098 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | B&!B_N | H: 0.3595 ns, 42.36 fF, B1 | 0.4894 ns | 0.5182 ns | 0.944 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0449 ns, 3.09 fF, B1 | 0.0617 ns | 0.05577 ns | 1.106 | pass |
| dcvs_xor2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1490 ns, 13.36 fF, B1 | 0.1725 ns | 0.1466 ns | 1.177 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | default | worst; H: 0.3487 ns, 42.36 fF, B1 | 0.609 ns | 0.5765 ns | 1.056 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.0460 ns, 3.09 fF, B0 | 0.1371 ns | 0.1475 ns | 0.929 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.1465 ns, 13.36 fF, B1 | 0.2547 ns | 0.217 ns | 1.174 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | !B&B_N | H: 0.3615 ns, 42.36 fF, B0 | 0.6067 ns | 0.5752 ns | 1.055 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | !B&B_N | S: 0.0460 ns, 3.09 fF, B0 | 0.1324 ns | 0.1475 ns | 0.897 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | !B&B_N | W: 0.1519 ns, 13.36 fF, B0 | 0.2516 ns | 0.2166 ns | 1.162 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | B&!B_N | H: 0.3487 ns, 42.36 fF, B1 | 0.609 ns | 0.5765 ns | 1.056 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0445 ns, 3.09 fF, B1 | 0.1371 ns | 0.12 ns | 1.142 | pass |
| dcvs_xor2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1465 ns, 13.36 fF, B1 | 0.2547 ns | 0.217 ns | 1.174 | pass |
| dcvs_xor2_x1 | A, A_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x1 | A->Y | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3487 ns, 42.36 fF, B0 | 57.34 fJ | 61.38 fJ | 0.934 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0444 ns, 3.09 fF, B0 | 11.58 fJ | 12.45 fJ | 0.930 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1463 ns, 13.36 fF, B0 | 22.78 fJ | 22.08 fJ | 1.032 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3487 ns, 42.36 fF, B1 | 56.82 fJ | 59.75 fJ | 0.951 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0445 ns, 3.09 fF, B1 | 11.69 fJ | 12 fJ | 0.974 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1465 ns, 13.36 fF, B1 | 22.58 fJ | 21.28 fJ | 1.061 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 114.2 fJ | 121.1 fJ | 0.942 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 23.27 fJ | 24.45 fJ | 0.952 | pass |
| dcvs_xor2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 45.36 fJ | 43.36 fJ | 1.046 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3615 ns, 40.97 fF, B0 | 0.4258 ns | 0.4939 ns | 0.862 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0460 ns, 2.74 fF, B0 | 0.05409 ns | 0.06072 ns | 0.891 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1519 ns, 11.97 fF, B0 | 0.1545 ns | 0.1639 ns | 0.943 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | !B&B_N | H: 0.3615 ns, 40.97 fF, B0 | 0.4258 ns | 0.4939 ns | 0.862 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | !B&B_N | S: 0.0460 ns, 2.74 fF, B0 | 0.05409 ns | 0.06072 ns | 0.891 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | !B&B_N | W: 0.1519 ns, 11.97 fF, B0 | 0.1545 ns | 0.1639 ns | 0.943 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.3487 ns, 40.97 fF, B1 | 0.4185 ns | 0.4809 ns | 0.870 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0445 ns, 2.74 fF, B1 | 0.053 ns | 0.05976 ns | 0.887 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1465 ns, 11.97 fF, B1 | 0.1512 ns | 0.1625 ns | 0.931 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3487 ns, 40.97 fF, B0 | 1.058 ns | 1.11 ns | 0.953 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0444 ns, 2.74 fF, B0 | 0.1475 ns | 0.1525 ns | 0.967 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1463 ns, 11.97 fF, B0 | 0.3781 ns | 0.3601 ns | 1.050 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | !B&B_N | H: 0.3487 ns, 40.97 fF, B0 | 1.058 ns | 1.11 ns | 0.953 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | !B&B_N | S: 0.0444 ns, 2.74 fF, B0 | 0.1475 ns | 0.1525 ns | 0.967 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | !B&B_N | W: 0.1463 ns, 11.97 fF, B0 | 0.3781 ns | 0.3601 ns | 1.050 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.3595 ns, 40.97 fF, B1 | 1.054 ns | 1.092 ns | 0.965 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0449 ns, 2.74 fF, B1 | 0.1401 ns | 0.1313 ns | 1.067 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1490 ns, 11.97 fF, B1 | 0.3707 ns | 0.3347 ns | 1.107 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3615 ns, 40.97 fF, B0 | 0.4713 ns | 0.5143 ns | 0.916 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0445 ns, 2.74 fF, B1 | 0.05483 ns | 0.0543 ns | 1.010 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1465 ns, 11.97 fF, B1 | 0.155 ns | 0.1472 ns | 1.053 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | !B&B_N | H: 0.3615 ns, 40.97 fF, B0 | 0.4713 ns | 0.5143 ns | 0.916 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | !B&B_N | S: 0.0460 ns, 2.74 fF, B0 | 0.05495 ns | 0.05312 ns | 1.034 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | !B&B_N | W: 0.1519 ns, 11.97 fF, B0 | 0.1559 ns | 0.1444 ns | 1.080 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.3487 ns, 40.97 fF, B1 | 0.465 ns | 0.5112 ns | 0.910 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0445 ns, 2.74 fF, B1 | 0.05335 ns | 0.0543 ns | 0.982 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1465 ns, 11.97 fF, B1 | 0.1526 ns | 0.1472 ns | 1.036 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3595 ns, 40.97 fF, B1 | 0.5836 ns | 0.5546 ns | 1.052 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0449 ns, 2.74 fF, B1 | 0.1569 ns | 0.1443 ns | 1.088 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1490 ns, 11.97 fF, B1 | 0.2407 ns | 0.1992 ns | 1.208 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | !B&B_N | H: 0.3487 ns, 40.97 fF, B0 | 0.5835 ns | 0.5538 ns | 1.054 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | !B&B_N | S: 0.0444 ns, 2.74 fF, B0 | 0.1291 ns | 0.1076 ns | 1.199 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | !B&B_N | W: 0.1463 ns, 11.97 fF, B0 | 0.2295 ns | 0.1947 ns | 1.179 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.3595 ns, 40.97 fF, B1 | 0.5833 ns | 0.5546 ns | 1.052 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0449 ns, 2.74 fF, B1 | 0.1542 ns | 0.1443 ns | 1.069 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1490 ns, 11.97 fF, B1 | 0.2407 ns | 0.1992 ns | 1.208 | pass |
| dcvs_xor2_x1 | A, A_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x1 | A->Y_N | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | A_N | capacitance |  | larger of rise and fall | 3.469 fF | 3.414 fF | 1.016 | pass |
| dcvs_xor2_x1 | A_N | fall_capacitance |  | largest over every state and point | 3.296 fF | 3.278 fF | 1.006 | pass |
| dcvs_xor2_x1 | A_N | rise_capacitance |  | largest over every state and point | 3.469 fF | 3.414 fF | 1.016 | pass |
| dcvs_xor2_x1 | A_N->Y | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | A_N->Y_N | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | B | capacitance |  | larger of rise and fall | 2.251 fF | 2.26 fF | 0.996 | pass |
| dcvs_xor2_x1 | B | fall_capacitance |  | largest over every state and point | 2.16 fF | 2.166 fF | 0.997 | pass |
| dcvs_xor2_x1 | B | rise_capacitance |  | largest over every state and point | 2.251 fF | 2.26 fF | 0.996 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | default | worst; H: 0.3464 ns, 42.36 fF, A1 | 0.4545 ns | 0.4906 ns | 0.926 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.0403 ns, 3.09 fF, A1 | 0.08384 ns | 0.08512 ns | 0.985 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.1381 ns, 13.36 fF, A1 | 0.1902 ns | 0.1887 ns | 1.007 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | !A&A_N | H: 0.3352 ns, 42.36 fF, A0 | 0.4495 ns | 0.4789 ns | 0.939 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | !A&A_N | S: 0.0393 ns, 3.09 fF, A0 | 0.08337 ns | 0.08302 ns | 1.004 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | !A&A_N | W: 0.1341 ns, 13.36 fF, A0 | 0.1884 ns | 0.1858 ns | 1.014 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3464 ns, 42.36 fF, A1 | 0.4539 ns | 0.4906 ns | 0.925 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0403 ns, 3.09 fF, A1 | 0.08325 ns | 0.08512 ns | 0.978 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1381 ns, 13.36 fF, A1 | 0.1895 ns | 0.1887 ns | 1.004 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | default | worst; H: 0.3463 ns, 42.36 fF, A0 | 1.2 ns | 1.186 ns | 1.012 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.0403 ns, 3.09 fF, A0 | 0.2713 ns | 0.2563 ns | 1.058 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.1380 ns, 13.36 fF, A0 | 0.523 ns | 0.4622 ns | 1.131 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | !A&A_N | H: 0.3463 ns, 42.36 fF, A0 | 1.2 ns | 1.186 ns | 1.012 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | !A&A_N | S: 0.0403 ns, 3.09 fF, A0 | 0.2713 ns | 0.2563 ns | 1.058 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | !A&A_N | W: 0.1380 ns, 13.36 fF, A0 | 0.523 ns | 0.4622 ns | 1.131 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3352 ns, 42.36 fF, A1 | 1.19 ns | 1.169 ns | 1.018 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0392 ns, 3.09 fF, A1 | 0.2661 ns | 0.249 ns | 1.069 | pass |
| dcvs_xor2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1340 ns, 13.36 fF, A1 | 0.5165 ns | 0.4536 ns | 1.139 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | default | worst; H: 0.3464 ns, 42.36 fF, A1 | 0.5617 ns | 0.5692 ns | 0.987 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.0393 ns, 3.09 fF, A0 | 0.1325 ns | 0.1296 ns | 1.022 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.1341 ns, 13.36 fF, A0 | 0.2437 ns | 0.2246 ns | 1.085 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | !A&A_N | H: 0.3352 ns, 42.36 fF, A0 | 0.5597 ns | 0.5682 ns | 0.985 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | !A&A_N | S: 0.0393 ns, 3.09 fF, A0 | 0.1325 ns | 0.1296 ns | 1.022 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | !A&A_N | W: 0.1341 ns, 13.36 fF, A0 | 0.2437 ns | 0.2246 ns | 1.085 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3464 ns, 42.36 fF, A1 | 0.5588 ns | 0.5692 ns | 0.982 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0403 ns, 3.09 fF, A1 | 0.1288 ns | 0.1235 ns | 1.043 | pass |
| dcvs_xor2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1381 ns, 13.36 fF, A1 | 0.241 ns | 0.2192 ns | 1.100 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | default | worst; H: 0.3463 ns, 42.36 fF, A0 | 0.6026 ns | 0.5709 ns | 1.055 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.0403 ns, 3.09 fF, A0 | 0.1201 ns | 0.111 ns | 1.082 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.1380 ns, 13.36 fF, A0 | 0.2465 ns | 0.2125 ns | 1.160 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | !A&A_N | H: 0.3463 ns, 42.36 fF, A0 | 0.6026 ns | 0.5709 ns | 1.055 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | !A&A_N | S: 0.0403 ns, 3.09 fF, A0 | 0.1201 ns | 0.111 ns | 1.082 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | !A&A_N | W: 0.1380 ns, 13.36 fF, A0 | 0.2465 ns | 0.2125 ns | 1.160 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3352 ns, 42.36 fF, A1 | 0.6008 ns | 0.5692 ns | 1.055 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0392 ns, 3.09 fF, A1 | 0.1182 ns | 0.1092 ns | 1.083 | pass |
| dcvs_xor2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1340 ns, 13.36 fF, A1 | 0.2446 ns | 0.2106 ns | 1.162 | pass |
| dcvs_xor2_x1 | B, B_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x1 | B->Y | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3352 ns, 42.36 fF, A0 | 75.52 fJ | 76.4 fJ | 0.989 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0393 ns, 3.09 fF, A0 | 29.46 fJ | 29.3 fJ | 1.005 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1341 ns, 13.36 fF, A0 | 40.92 fJ | 39.72 fJ | 1.030 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3463 ns, 42.36 fF, A0 | 75.58 fJ | 76.33 fJ | 0.990 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0403 ns, 3.09 fF, A0 | 28.97 fJ | 28.1 fJ | 1.031 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1380 ns, 13.36 fF, A0 | 40.72 fJ | 38.72 fJ | 1.052 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 151.1 fJ | 152.7 fJ | 0.989 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 58.43 fJ | 57.4 fJ | 1.018 | pass |
| dcvs_xor2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 81.64 fJ | 78.43 fJ | 1.041 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3463 ns, 40.97 fF, A0 | 0.4416 ns | 0.4824 ns | 0.916 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0403 ns, 2.74 fF, A0 | 0.07601 ns | 0.07851 ns | 0.968 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1380 ns, 11.97 fF, A0 | 0.1766 ns | 0.1798 ns | 0.982 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | !A&A_N | H: 0.3463 ns, 40.97 fF, A0 | 0.4416 ns | 0.4824 ns | 0.916 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | !A&A_N | S: 0.0403 ns, 2.74 fF, A0 | 0.07601 ns | 0.07851 ns | 0.968 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | !A&A_N | W: 0.1380 ns, 11.97 fF, A0 | 0.1766 ns | 0.1798 ns | 0.982 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3352 ns, 40.97 fF, A1 | 0.436 ns | 0.4684 ns | 0.931 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0392 ns, 2.74 fF, A1 | 0.07516 ns | 0.07517 ns | 1.000 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1340 ns, 11.97 fF, A1 | 0.1743 ns | 0.1751 ns | 0.995 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3464 ns, 40.97 fF, A1 | 1.175 ns | 1.182 ns | 0.994 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0393 ns, 2.74 fF, A0 | 0.2679 ns | 0.2609 ns | 1.027 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1341 ns, 11.97 fF, A0 | 0.496 ns | 0.4637 ns | 1.070 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | !A&A_N | H: 0.3352 ns, 40.97 fF, A0 | 1.17 ns | 1.177 ns | 0.994 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | !A&A_N | S: 0.0393 ns, 2.74 fF, A0 | 0.2679 ns | 0.2609 ns | 1.027 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | !A&A_N | W: 0.1341 ns, 11.97 fF, A0 | 0.496 ns | 0.4637 ns | 1.070 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3464 ns, 40.97 fF, A1 | 1.17 ns | 1.182 ns | 0.990 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0403 ns, 2.74 fF, A1 | 0.2633 ns | 0.2566 ns | 1.026 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1381 ns, 11.97 fF, A1 | 0.4928 ns | 0.4606 ns | 1.070 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3463 ns, 40.97 fF, A0 | 0.5378 ns | 0.5592 ns | 0.962 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0403 ns, 2.74 fF, A0 | 0.1157 ns | 0.1115 ns | 1.038 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1380 ns, 11.97 fF, A0 | 0.2193 ns | 0.2065 ns | 1.062 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | !A&A_N | H: 0.3463 ns, 40.97 fF, A0 | 0.5378 ns | 0.5592 ns | 0.962 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | !A&A_N | S: 0.0403 ns, 2.74 fF, A0 | 0.1157 ns | 0.1115 ns | 1.038 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | !A&A_N | W: 0.1380 ns, 11.97 fF, A0 | 0.2193 ns | 0.2065 ns | 1.062 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3352 ns, 40.97 fF, A1 | 0.5338 ns | 0.5525 ns | 0.966 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0392 ns, 2.74 fF, A1 | 0.1135 ns | 0.11 ns | 1.032 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1340 ns, 11.97 fF, A1 | 0.2167 ns | 0.205 ns | 1.058 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3352 ns, 40.97 fF, A0 | 0.5774 ns | 0.5485 ns | 1.053 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0393 ns, 2.74 fF, A0 | 0.1065 ns | 0.09817 ns | 1.085 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1341 ns, 11.97 fF, A0 | 0.2207 ns | 0.1897 ns | 1.163 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | !A&A_N | H: 0.3352 ns, 40.97 fF, A0 | 0.5774 ns | 0.5485 ns | 1.053 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | !A&A_N | S: 0.0393 ns, 2.74 fF, A0 | 0.1065 ns | 0.09817 ns | 1.085 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | !A&A_N | W: 0.1341 ns, 11.97 fF, A0 | 0.2207 ns | 0.1897 ns | 1.163 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3464 ns, 40.97 fF, A1 | 0.5765 ns | 0.5476 ns | 1.053 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0403 ns, 2.74 fF, A1 | 0.1057 ns | 0.09762 ns | 1.083 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1381 ns, 11.97 fF, A1 | 0.2199 ns | 0.1888 ns | 1.165 | pass |
| dcvs_xor2_x1 | B, B_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x1 | B->Y_N | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | B_N | capacitance |  | larger of rise and fall | 2.24 fF | 2.151 fF | 1.042 | pass |
| dcvs_xor2_x1 | B_N | fall_capacitance |  | largest over every state and point | 2.146 fF | 2.122 fF | 1.011 | pass |
| dcvs_xor2_x1 | B_N | rise_capacitance |  | largest over every state and point | 2.24 fF | 2.151 fF | 1.042 | pass |
| dcvs_xor2_x1 | B_N->Y | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | B_N->Y_N | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.1394 nW | 0.1394 nW | 1.000 | pass |
| dcvs_xor2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.1394 nW | 0.1394 nW | 1.000 | pass |
| dcvs_xor2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.1394 nW | 0.1394 nW | 1.000 | pass |
| dcvs_xor2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.1394 nW | 0.1394 nW | 1.000 | pass |
| dcvs_xor2_x2 | A | capacitance |  | larger of rise and fall | 6.486 fF | 6.546 fF | 0.991 | pass |
| dcvs_xor2_x2 | A | fall_capacitance |  | largest over every state and point | 6.214 fF | 6.331 fF | 0.981 | pass |
| dcvs_xor2_x2 | A | rise_capacitance |  | largest over every state and point | 6.486 fF | 6.546 fF | 0.991 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.3886 ns, 42.36 fF, B1 | 0.295 ns | 0.3296 ns | 0.895 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0548 ns, 3.09 fF, B0 | 0.04553 ns | 0.05072 ns | 0.898 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.1698 ns, 13.36 fF, B0 | 0.1194 ns | 0.1255 ns | 0.951 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | !B&B_N | H: 0.3730 ns, 42.36 fF, B0 | 0.2883 ns | 0.3284 ns | 0.878 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | !B&B_N | S: 0.0548 ns, 3.09 fF, B0 | 0.04553 ns | 0.05072 ns | 0.898 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | !B&B_N | W: 0.1698 ns, 13.36 fF, B0 | 0.1194 ns | 0.1255 ns | 0.951 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | B&!B_N | H: 0.3886 ns, 42.36 fF, B1 | 0.2918 ns | 0.3296 ns | 0.885 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0560 ns, 3.09 fF, B1 | 0.04561 ns | 0.05049 ns | 0.903 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1755 ns, 13.36 fF, B1 | 0.1201 ns | 0.1238 ns | 0.970 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.3728 ns, 42.36 fF, B1 | 0.6111 ns | 0.644 ns | 0.949 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0547 ns, 3.09 fF, B1 | 0.0985 ns | 0.1043 ns | 0.944 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.1697 ns, 13.36 fF, B1 | 0.2446 ns | 0.2325 ns | 1.052 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | !B&B_N | H: 0.3847 ns, 42.36 fF, B0 | 0.6169 ns | 0.6412 ns | 0.962 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | !B&B_N | S: 0.0559 ns, 3.09 fF, B0 | 0.09907 ns | 0.09475 ns | 1.046 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | !B&B_N | W: 0.1740 ns, 13.36 fF, B0 | 0.2467 ns | 0.222 ns | 1.111 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | B&!B_N | H: 0.3728 ns, 42.36 fF, B1 | 0.6092 ns | 0.644 ns | 0.946 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0547 ns, 3.09 fF, B1 | 0.09772 ns | 0.1043 ns | 0.937 | pass |
| dcvs_xor2_x2 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1697 ns, 13.36 fF, B1 | 0.2432 ns | 0.2325 ns | 1.046 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.3730 ns, 42.36 fF, B0 | 0.2518 ns | 0.2931 ns | 0.859 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0548 ns, 3.09 fF, B0 | 0.03666 ns | 0.04151 ns | 0.883 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.1698 ns, 13.36 fF, B0 | 0.0971 ns | 0.0999 ns | 0.972 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | !B&B_N | H: 0.3730 ns, 42.36 fF, B0 | 0.2518 ns | 0.2931 ns | 0.859 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | !B&B_N | S: 0.0548 ns, 3.09 fF, B0 | 0.03663 ns | 0.04151 ns | 0.882 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | !B&B_N | W: 0.1698 ns, 13.36 fF, B0 | 0.0971 ns | 0.0999 ns | 0.972 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | B&!B_N | H: 0.3886 ns, 42.36 fF, B1 | 0.2514 ns | 0.2878 ns | 0.873 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0560 ns, 3.09 fF, B1 | 0.03636 ns | 0.03993 ns | 0.911 | pass |
| dcvs_xor2_x2 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1755 ns, 13.36 fF, B1 | 0.09572 ns | 0.09293 ns | 1.030 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.3728 ns, 42.36 fF, B1 | 0.3325 ns | 0.3164 ns | 1.051 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0547 ns, 3.09 fF, B1 | 0.1017 ns | 0.1055 ns | 0.964 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.1740 ns, 13.36 fF, B0 | 0.1599 ns | 0.1434 ns | 1.115 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | !B&B_N | H: 0.3847 ns, 42.36 fF, B0 | 0.3287 ns | 0.3157 ns | 1.041 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | !B&B_N | S: 0.0559 ns, 3.09 fF, B0 | 0.1014 ns | 0.09664 ns | 1.049 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | !B&B_N | W: 0.1740 ns, 13.36 fF, B0 | 0.1562 ns | 0.1434 ns | 1.090 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | B&!B_N | H: 0.3728 ns, 42.36 fF, B1 | 0.3325 ns | 0.3164 ns | 1.051 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0547 ns, 3.09 fF, B1 | 0.1017 ns | 0.1055 ns | 0.964 | pass |
| dcvs_xor2_x2 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1697 ns, 13.36 fF, B1 | 0.1598 ns | 0.1362 ns | 1.173 | pass |
| dcvs_xor2_x2 | A, A_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x2 | A->Y | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3730 ns, 42.36 fF, B0 | 61.44 fJ | 66.72 fJ | 0.921 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0548 ns, 3.09 fF, B0 | 15.15 fJ | 16.43 fJ | 0.922 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1698 ns, 13.36 fF, B0 | 26.69 fJ | 26.42 fJ | 1.010 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3728 ns, 42.36 fF, B1 | 61.95 fJ | 67.97 fJ | 0.911 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0547 ns, 3.09 fF, B1 | 15.48 fJ | 17.38 fJ | 0.891 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1697 ns, 13.36 fF, B1 | 27.03 fJ | 27.82 fJ | 0.972 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 123.4 fJ | 134.7 fJ | 0.916 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 30.63 fJ | 33.8 fJ | 0.906 | pass |
| dcvs_xor2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 53.72 fJ | 54.24 fJ | 0.990 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.3847 ns, 40.97 fF, B0 | 0.2912 ns | 0.3322 ns | 0.876 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0559 ns, 2.74 fF, B0 | 0.04629 ns | 0.05182 ns | 0.893 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1697 ns, 11.97 fF, B1 | 0.1165 ns | 0.1251 ns | 0.931 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | !B&B_N | H: 0.3847 ns, 40.97 fF, B0 | 0.2912 ns | 0.3322 ns | 0.876 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | !B&B_N | S: 0.0559 ns, 2.74 fF, B0 | 0.04629 ns | 0.05182 ns | 0.893 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | !B&B_N | W: 0.1740 ns, 11.97 fF, B0 | 0.1183 ns | 0.1251 ns | 0.946 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.3728 ns, 40.97 fF, B1 | 0.2839 ns | 0.3274 ns | 0.867 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0547 ns, 2.74 fF, B1 | 0.04504 ns | 0.0513 ns | 0.878 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1697 ns, 11.97 fF, B1 | 0.1152 ns | 0.1251 ns | 0.920 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.3730 ns, 40.97 fF, B0 | 0.5968 ns | 0.64 ns | 0.932 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0548 ns, 2.74 fF, B0 | 0.09508 ns | 0.102 ns | 0.932 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1698 ns, 11.97 fF, B0 | 0.2305 ns | 0.2282 ns | 1.010 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | !B&B_N | H: 0.3730 ns, 40.97 fF, B0 | 0.5968 ns | 0.64 ns | 0.932 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | !B&B_N | S: 0.0548 ns, 2.74 fF, B0 | 0.09508 ns | 0.102 ns | 0.932 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | !B&B_N | W: 0.1698 ns, 11.97 fF, B0 | 0.2305 ns | 0.2282 ns | 1.010 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.3886 ns, 40.97 fF, B1 | 0.5931 ns | 0.6253 ns | 0.948 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0560 ns, 2.74 fF, B1 | 0.08842 ns | 0.08643 ns | 1.023 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1755 ns, 11.97 fF, B1 | 0.2239 ns | 0.2091 ns | 1.071 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.3847 ns, 40.97 fF, B0 | 0.252 ns | 0.2974 ns | 0.848 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0547 ns, 2.74 fF, B1 | 0.0368 ns | 0.04287 ns | 0.858 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1697 ns, 11.97 fF, B1 | 0.09365 ns | 0.1022 ns | 0.916 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | !B&B_N | H: 0.3847 ns, 40.97 fF, B0 | 0.252 ns | 0.2974 ns | 0.848 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | !B&B_N | S: 0.0559 ns, 2.74 fF, B0 | 0.03681 ns | 0.04091 ns | 0.900 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | !B&B_N | W: 0.1740 ns, 11.97 fF, B0 | 0.09463 ns | 0.09757 ns | 0.970 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.3728 ns, 40.97 fF, B1 | 0.2479 ns | 0.2948 ns | 0.841 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0547 ns, 2.74 fF, B1 | 0.03675 ns | 0.04287 ns | 0.857 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1697 ns, 11.97 fF, B1 | 0.09331 ns | 0.1022 ns | 0.913 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.3886 ns, 40.97 fF, B1 | 0.3264 ns | 0.3137 ns | 1.041 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0548 ns, 2.74 fF, B0 | 0.09859 ns | 0.1022 ns | 0.965 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1755 ns, 11.97 fF, B1 | 0.1563 ns | 0.1781 ns | 0.877 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | !B&B_N | H: 0.3730 ns, 40.97 fF, B0 | 0.3233 ns | 0.3093 ns | 1.045 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | !B&B_N | S: 0.0548 ns, 2.74 fF, B0 | 0.09859 ns | 0.1022 ns | 0.965 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | !B&B_N | W: 0.1698 ns, 11.97 fF, B0 | 0.1527 ns | 0.1303 ns | 1.172 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.3886 ns, 40.97 fF, B1 | 0.3264 ns | 0.3137 ns | 1.041 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0560 ns, 2.74 fF, B1 | 0.09077 ns | 0.08718 ns | 1.041 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1755 ns, 11.97 fF, B1 | 0.154 ns | 0.1781 ns | 0.865 | pass |
| dcvs_xor2_x2 | A, A_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x2 | A->Y_N | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | A_N | capacitance |  | larger of rise and fall | 6.174 fF | 6.066 fF | 1.018 | pass |
| dcvs_xor2_x2 | A_N | fall_capacitance |  | largest over every state and point | 5.874 fF | 5.844 fF | 1.005 | pass |
| dcvs_xor2_x2 | A_N | rise_capacitance |  | largest over every state and point | 6.174 fF | 6.066 fF | 1.018 | pass |
| dcvs_xor2_x2 | A_N->Y | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | A_N->Y_N | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | B | capacitance |  | larger of rise and fall | 4.216 fF | 4.216 fF | 1.000 | pass |
| dcvs_xor2_x2 | B | fall_capacitance |  | largest over every state and point | 4.086 fF | 4.057 fF | 1.007 | pass |
| dcvs_xor2_x2 | B | rise_capacitance |  | largest over every state and point | 4.216 fF | 4.216 fF | 1.000 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | default | worst; H: 0.3600 ns, 42.36 fF, A1 | 0.297 ns | 0.3204 ns | 0.927 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.0473 ns, 3.09 fF, A1 | 0.06089 ns | 0.06373 ns | 0.955 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.1518 ns, 13.36 fF, A1 | 0.1331 ns | 0.1372 ns | 0.970 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | !A&A_N | H: 0.3502 ns, 42.36 fF, A0 | 0.2931 ns | 0.315 ns | 0.930 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | !A&A_N | S: 0.0465 ns, 3.09 fF, A0 | 0.0605 ns | 0.06257 ns | 0.967 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | !A&A_N | W: 0.1491 ns, 13.36 fF, A0 | 0.132 ns | 0.1358 ns | 0.972 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3600 ns, 42.36 fF, A1 | 0.2949 ns | 0.3204 ns | 0.920 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0473 ns, 3.09 fF, A1 | 0.05904 ns | 0.06373 ns | 0.926 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1518 ns, 13.36 fF, A1 | 0.131 ns | 0.1372 ns | 0.955 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | default | worst; H: 0.3601 ns, 42.36 fF, A0 | 0.6966 ns | 0.7114 ns | 0.979 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.0473 ns, 3.09 fF, A0 | 0.1935 ns | 0.193 ns | 1.002 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.1519 ns, 13.36 fF, A0 | 0.3357 ns | 0.3188 ns | 1.053 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | !A&A_N | H: 0.3601 ns, 42.36 fF, A0 | 0.6966 ns | 0.7114 ns | 0.979 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | !A&A_N | S: 0.0473 ns, 3.09 fF, A0 | 0.1935 ns | 0.193 ns | 1.002 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | !A&A_N | W: 0.1519 ns, 13.36 fF, A0 | 0.3357 ns | 0.3188 ns | 1.053 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3503 ns, 42.36 fF, A1 | 0.6845 ns | 0.6922 ns | 0.989 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0465 ns, 3.09 fF, A1 | 0.1861 ns | 0.1818 ns | 1.023 | pass |
| dcvs_xor2_x2 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1492 ns, 13.36 fF, A1 | 0.3273 ns | 0.3067 ns | 1.067 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | default | worst; H: 0.3600 ns, 42.36 fF, A1 | 0.2842 ns | 0.3155 ns | 0.901 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.0465 ns, 3.09 fF, A0 | 0.07094 ns | 0.0718 ns | 0.988 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.1491 ns, 13.36 fF, A0 | 0.1299 ns | 0.1318 ns | 0.986 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | !A&A_N | H: 0.3502 ns, 42.36 fF, A0 | 0.282 ns | 0.31 ns | 0.910 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | !A&A_N | S: 0.0465 ns, 3.09 fF, A0 | 0.07094 ns | 0.0718 ns | 0.988 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | !A&A_N | W: 0.1491 ns, 13.36 fF, A0 | 0.1299 ns | 0.1318 ns | 0.986 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3600 ns, 42.36 fF, A1 | 0.2835 ns | 0.3155 ns | 0.899 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0473 ns, 3.09 fF, A1 | 0.06848 ns | 0.06999 ns | 0.979 | pass |
| dcvs_xor2_x2 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1518 ns, 13.36 fF, A1 | 0.129 ns | 0.1301 ns | 0.991 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | default | worst; H: 0.3601 ns, 42.36 fF, A0 | 0.3246 ns | 0.3103 ns | 1.046 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.0473 ns, 3.09 fF, A0 | 0.08071 ns | 0.07614 ns | 1.060 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.1519 ns, 13.36 fF, A0 | 0.1449 ns | 0.1276 ns | 1.136 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | !A&A_N | H: 0.3601 ns, 42.36 fF, A0 | 0.3246 ns | 0.3103 ns | 1.046 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | !A&A_N | S: 0.0473 ns, 3.09 fF, A0 | 0.08071 ns | 0.07614 ns | 1.060 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | !A&A_N | W: 0.1519 ns, 13.36 fF, A0 | 0.1449 ns | 0.1276 ns | 1.136 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3503 ns, 42.36 fF, A1 | 0.3218 ns | 0.3075 ns | 1.047 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0465 ns, 3.09 fF, A1 | 0.07833 ns | 0.07385 ns | 1.061 | pass |
| dcvs_xor2_x2 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1492 ns, 13.36 fF, A1 | 0.1424 ns | 0.125 ns | 1.139 | pass |
| dcvs_xor2_x2 | B, B_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x2 | B->Y | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3600 ns, 42.36 fF, A1 | 89.6 fJ | 92.62 fJ | 0.967 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0465 ns, 3.09 fF, A0 | 42.25 fJ | 41.6 fJ | 1.016 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1491 ns, 13.36 fF, A0 | 54.46 fJ | 53.95 fJ | 1.009 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3601 ns, 42.36 fF, A0 | 90.85 fJ | 94.8 fJ | 0.958 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0473 ns, 3.09 fF, A0 | 43.08 fJ | 43.41 fJ | 0.992 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1519 ns, 13.36 fF, A0 | 55.55 fJ | 55.53 fJ | 1.000 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 180.4 fJ | 187.4 fJ | 0.963 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 85.32 fJ | 85.01 fJ | 1.004 | pass |
| dcvs_xor2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 110 fJ | 109.5 fJ | 1.005 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3601 ns, 40.97 fF, A0 | 0.2933 ns | 0.3208 ns | 0.914 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0473 ns, 2.74 fF, A0 | 0.06027 ns | 0.06512 ns | 0.926 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1519 ns, 11.97 fF, A0 | 0.1294 ns | 0.1375 ns | 0.941 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | !A&A_N | H: 0.3601 ns, 40.97 fF, A0 | 0.2931 ns | 0.3208 ns | 0.914 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | !A&A_N | S: 0.0473 ns, 2.74 fF, A0 | 0.0596 ns | 0.06512 ns | 0.915 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | !A&A_N | W: 0.1519 ns, 11.97 fF, A0 | 0.1289 ns | 0.1375 ns | 0.937 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3503 ns, 40.97 fF, A1 | 0.2894 ns | 0.3133 ns | 0.924 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0465 ns, 2.74 fF, A1 | 0.05989 ns | 0.06281 ns | 0.954 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1492 ns, 11.97 fF, A1 | 0.1282 ns | 0.1343 ns | 0.955 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3600 ns, 40.97 fF, A1 | 0.6805 ns | 0.7035 ns | 0.967 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0473 ns, 2.74 fF, A1 | 0.188 ns | 0.1862 ns | 1.010 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1518 ns, 11.97 fF, A1 | 0.32 ns | 0.3112 ns | 1.029 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | !A&A_N | H: 0.3502 ns, 40.97 fF, A0 | 0.6763 ns | 0.6958 ns | 0.972 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | !A&A_N | S: 0.0465 ns, 2.74 fF, A0 | 0.1877 ns | 0.1855 ns | 1.012 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | !A&A_N | W: 0.1491 ns, 11.97 fF, A0 | 0.3189 ns | 0.3103 ns | 1.028 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3600 ns, 40.97 fF, A1 | 0.6774 ns | 0.7035 ns | 0.963 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0473 ns, 2.74 fF, A1 | 0.1838 ns | 0.1862 ns | 0.987 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1518 ns, 11.97 fF, A1 | 0.3162 ns | 0.3112 ns | 1.016 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3601 ns, 40.97 fF, A0 | 0.2821 ns | 0.3191 ns | 0.884 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0473 ns, 2.74 fF, A0 | 0.0723 ns | 0.07527 ns | 0.961 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1519 ns, 11.97 fF, A0 | 0.1279 ns | 0.1339 ns | 0.956 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | !A&A_N | H: 0.3601 ns, 40.97 fF, A0 | 0.2821 ns | 0.3191 ns | 0.884 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | !A&A_N | S: 0.0473 ns, 2.74 fF, A0 | 0.0723 ns | 0.07527 ns | 0.961 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | !A&A_N | W: 0.1519 ns, 11.97 fF, A0 | 0.1279 ns | 0.1339 ns | 0.956 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3503 ns, 40.97 fF, A1 | 0.2758 ns | 0.3079 ns | 0.896 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0465 ns, 2.74 fF, A1 | 0.06859 ns | 0.07095 ns | 0.967 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1492 ns, 11.97 fF, A1 | 0.1236 ns | 0.1294 ns | 0.955 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3600 ns, 40.97 fF, A1 | 0.3163 ns | 0.3033 ns | 1.043 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0465 ns, 2.74 fF, A0 | 0.07927 ns | 0.07528 ns | 1.053 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1491 ns, 11.97 fF, A0 | 0.1367 ns | 0.1209 ns | 1.131 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | !A&A_N | H: 0.3502 ns, 40.97 fF, A0 | 0.3161 ns | 0.3032 ns | 1.043 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | !A&A_N | S: 0.0465 ns, 2.74 fF, A0 | 0.07927 ns | 0.07528 ns | 1.053 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | !A&A_N | W: 0.1491 ns, 11.97 fF, A0 | 0.1367 ns | 0.1209 ns | 1.131 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3600 ns, 40.97 fF, A1 | 0.3163 ns | 0.3033 ns | 1.043 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0473 ns, 2.74 fF, A1 | 0.0791 ns | 0.07502 ns | 1.054 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1518 ns, 11.97 fF, A1 | 0.1367 ns | 0.1207 ns | 1.132 | pass |
| dcvs_xor2_x2 | B, B_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x2 | B->Y_N | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | B_N | capacitance |  | larger of rise and fall | 4.362 fF | 4.225 fF | 1.032 | pass |
| dcvs_xor2_x2 | B_N | fall_capacitance |  | largest over every state and point | 4.214 fF | 4.183 fF | 1.007 | pass |
| dcvs_xor2_x2 | B_N | rise_capacitance |  | largest over every state and point | 4.362 fF | 4.225 fF | 1.032 | pass |
| dcvs_xor2_x2 | B_N->Y | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | B_N->Y_N | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x2 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x2 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.3174 nW | 0.3174 nW | 1.000 | pass |
| dcvs_xor2_x2 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.3174 nW | 0.3174 nW | 1.000 | pass |
| dcvs_xor2_x2 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.3174 nW | 0.3174 nW | 1.000 | pass |
| dcvs_xor2_x2 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.3174 nW | 0.3174 nW | 1.000 | pass |
| dcvs_xor2_x4 | A | capacitance |  | larger of rise and fall | 13.37 fF | 13.5 fF | 0.991 | pass |
| dcvs_xor2_x4 | A | fall_capacitance |  | largest over every state and point | 12.82 fF | 13.06 fF | 0.982 | pass |
| dcvs_xor2_x4 | A | rise_capacitance |  | largest over every state and point | 13.37 fF | 13.5 fF | 0.991 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | default | worst; H: 0.4479 ns, 42.36 fF, B1 | 0.2577 ns | 0.2755 ns | 0.935 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | default | worst; S: 0.0838 ns, 3.09 fF, B1 | 0.05481 ns | 0.05866 ns | 0.934 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | default | worst; W: 0.2383 ns, 13.36 fF, B1 | 0.1252 ns | 0.1248 ns | 1.003 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | !B&B_N | H: 0.4306 ns, 42.36 fF, B0 | 0.2494 ns | 0.2737 ns | 0.911 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | !B&B_N | S: 0.0808 ns, 3.09 fF, B0 | 0.05319 ns | 0.05757 ns | 0.924 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | !B&B_N | W: 0.2277 ns, 13.36 fF, B0 | 0.1202 ns | 0.1236 ns | 0.973 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | B&!B_N | H: 0.4479 ns, 42.36 fF, B1 | 0.2577 ns | 0.2755 ns | 0.935 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0838 ns, 3.09 fF, B1 | 0.05481 ns | 0.05866 ns | 0.934 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2383 ns, 13.36 fF, B1 | 0.1252 ns | 0.1248 ns | 1.003 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | default | worst; H: 0.4315 ns, 42.36 fF, B1 | 0.4381 ns | 0.466 ns | 0.940 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | default | worst; S: 0.0816 ns, 3.09 fF, B1 | 0.09596 ns | 0.1045 ns | 0.918 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | default | worst; W: 0.2293 ns, 13.36 fF, B1 | 0.206 ns | 0.2029 ns | 1.015 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | !B&B_N | H: 0.4448 ns, 42.36 fF, B0 | 0.4392 ns | 0.4471 ns | 0.982 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | !B&B_N | S: 0.0819 ns, 3.09 fF, B0 | 0.09278 ns | 0.09113 ns | 1.018 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | !B&B_N | W: 0.2331 ns, 13.36 fF, B0 | 0.2037 ns | 0.1849 ns | 1.102 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | B&!B_N | H: 0.4315 ns, 42.36 fF, B1 | 0.4381 ns | 0.466 ns | 0.940 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0816 ns, 3.09 fF, B1 | 0.09596 ns | 0.1045 ns | 0.918 | pass |
| dcvs_xor2_x4 | A, A_N->Y | cell_rise | B&!B_N | W: 0.2293 ns, 13.36 fF, B1 | 0.206 ns | 0.2029 ns | 1.015 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | default | worst; H: 0.4306 ns, 42.36 fF, B0 | 0.1887 ns | 0.2226 ns | 0.848 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | default | worst; S: 0.0808 ns, 3.09 fF, B0 | 0.037 ns | 0.04541 ns | 0.815 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | default | worst; W: 0.2277 ns, 13.36 fF, B0 | 0.08702 ns | 0.09433 ns | 0.923 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | !B&B_N | H: 0.4306 ns, 42.36 fF, B0 | 0.1874 ns | 0.2226 ns | 0.842 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | !B&B_N | S: 0.0808 ns, 3.09 fF, B0 | 0.03697 ns | 0.04541 ns | 0.814 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | !B&B_N | W: 0.2277 ns, 13.36 fF, B0 | 0.0863 ns | 0.09433 ns | 0.915 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | B&!B_N | H: 0.4479 ns, 42.36 fF, B1 | 0.1934 ns | 0.2221 ns | 0.871 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0838 ns, 3.09 fF, B1 | 0.03764 ns | 0.04536 ns | 0.830 | pass |
| dcvs_xor2_x4 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2383 ns, 13.36 fF, B1 | 0.08958 ns | 0.09271 ns | 0.966 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | default | worst; H: 0.4448 ns, 42.36 fF, B0 | 0.2067 ns | 0.2007 ns | 1.030 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | default | worst; S: 0.0816 ns, 3.09 fF, B1 | 0.08335 ns | 0.0909 ns | 0.917 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | default | worst; W: 0.2331 ns, 13.36 fF, B0 | 0.1316 ns | 0.1366 ns | 0.963 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | !B&B_N | H: 0.4448 ns, 42.36 fF, B0 | 0.2067 ns | 0.2007 ns | 1.030 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | !B&B_N | S: 0.0819 ns, 3.09 fF, B0 | 0.08183 ns | 0.08098 ns | 1.011 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | !B&B_N | W: 0.2331 ns, 13.36 fF, B0 | 0.1315 ns | 0.1366 ns | 0.962 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | B&!B_N | H: 0.4315 ns, 42.36 fF, B1 | 0.2042 ns | 0.1929 ns | 1.058 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0816 ns, 3.09 fF, B1 | 0.08335 ns | 0.0909 ns | 0.917 | pass |
| dcvs_xor2_x4 | A, A_N->Y | rise_transition | B&!B_N | W: 0.2293 ns, 13.36 fF, B1 | 0.1288 ns | 0.1127 ns | 1.143 | pass |
| dcvs_xor2_x4 | A, A_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x4 | A->Y | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.4306 ns, 42.36 fF, B0 | 88.53 fJ | 93.77 fJ | 0.944 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0808 ns, 3.09 fF, B0 | 28.87 fJ | 32.1 fJ | 0.899 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2277 ns, 13.36 fF, B0 | 45.4 fJ | 46.03 fJ | 0.986 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.4315 ns, 42.36 fF, B1 | 91.12 fJ | 97.51 fJ | 0.934 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0816 ns, 3.09 fF, B1 | 30.45 fJ | 33.71 fJ | 0.903 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2293 ns, 13.36 fF, B1 | 47.53 fJ | 48.68 fJ | 0.976 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 179.7 fJ | 191.3 fJ | 0.939 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 59.32 fJ | 65.81 fJ | 0.901 | pass |
| dcvs_xor2_x4 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 92.93 fJ | 94.72 fJ | 0.981 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | default | worst; H: 0.4315 ns, 40.97 fF, B1 | 0.248 ns | 0.2752 ns | 0.901 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0816 ns, 2.74 fF, B1 | 0.05341 ns | 0.0578 ns | 0.924 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2293 ns, 11.97 fF, B1 | 0.1187 ns | 0.1243 ns | 0.955 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | !B&B_N | H: 0.4448 ns, 40.97 fF, B0 | 0.2529 ns | 0.2711 ns | 0.933 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | !B&B_N | S: 0.0819 ns, 2.74 fF, B0 | 0.05351 ns | 0.05731 ns | 0.934 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | !B&B_N | W: 0.2331 ns, 11.97 fF, B0 | 0.1201 ns | 0.1219 ns | 0.985 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.4315 ns, 40.97 fF, B1 | 0.2479 ns | 0.2752 ns | 0.901 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0816 ns, 2.74 fF, B1 | 0.05293 ns | 0.0578 ns | 0.916 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.2293 ns, 11.97 fF, B1 | 0.1184 ns | 0.1243 ns | 0.953 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | default | worst; H: 0.4306 ns, 40.97 fF, B0 | 0.4286 ns | 0.4588 ns | 0.934 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0808 ns, 2.74 fF, B0 | 0.09272 ns | 0.101 ns | 0.918 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2277 ns, 11.97 fF, B0 | 0.1964 ns | 0.197 ns | 0.997 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | !B&B_N | H: 0.4306 ns, 40.97 fF, B0 | 0.4265 ns | 0.4588 ns | 0.930 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | !B&B_N | S: 0.0808 ns, 2.74 fF, B0 | 0.09161 ns | 0.101 ns | 0.907 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | !B&B_N | W: 0.2277 ns, 11.97 fF, B0 | 0.1948 ns | 0.197 ns | 0.989 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.4479 ns, 40.97 fF, B1 | 0.4366 ns | 0.4532 ns | 0.963 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0838 ns, 2.74 fF, B1 | 0.09387 ns | 0.09417 ns | 0.997 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2383 ns, 11.97 fF, B1 | 0.201 ns | 0.189 ns | 1.063 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | default | worst; H: 0.4315 ns, 40.97 fF, B1 | 0.1881 ns | 0.2271 ns | 0.828 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0816 ns, 2.74 fF, B1 | 0.03728 ns | 0.04655 ns | 0.801 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2293 ns, 11.97 fF, B1 | 0.08583 ns | 0.09754 ns | 0.880 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | !B&B_N | H: 0.4448 ns, 40.97 fF, B0 | 0.1883 ns | 0.2173 ns | 0.867 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | !B&B_N | S: 0.0819 ns, 2.74 fF, B0 | 0.03642 ns | 0.04404 ns | 0.827 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | !B&B_N | W: 0.2331 ns, 11.97 fF, B0 | 0.08467 ns | 0.08969 ns | 0.944 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.4315 ns, 40.97 fF, B1 | 0.1881 ns | 0.2271 ns | 0.828 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0816 ns, 2.74 fF, B1 | 0.03728 ns | 0.04655 ns | 0.801 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.2293 ns, 11.97 fF, B1 | 0.08583 ns | 0.09754 ns | 0.880 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | default | worst; H: 0.4479 ns, 40.97 fF, B1 | 0.2031 ns | 0.1946 ns | 1.044 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0808 ns, 2.74 fF, B0 | 0.08019 ns | 0.08865 ns | 0.905 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2383 ns, 11.97 fF, B1 | 0.1262 ns | 0.1337 ns | 0.944 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | !B&B_N | H: 0.4306 ns, 40.97 fF, B0 | 0.2031 ns | 0.1913 ns | 1.062 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | !B&B_N | S: 0.0808 ns, 2.74 fF, B0 | 0.08019 ns | 0.08865 ns | 0.905 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | !B&B_N | W: 0.2277 ns, 11.97 fF, B0 | 0.1263 ns | 0.1286 ns | 0.982 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.4479 ns, 40.97 fF, B1 | 0.1991 ns | 0.1946 ns | 1.023 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0838 ns, 2.74 fF, B1 | 0.07989 ns | 0.08047 ns | 0.993 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2383 ns, 11.97 fF, B1 | 0.1227 ns | 0.1337 ns | 0.918 | pass |
| dcvs_xor2_x4 | A, A_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x4 | A->Y_N | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | A_N | capacitance |  | larger of rise and fall | 12.75 fF | 12.56 fF | 1.015 | pass |
| dcvs_xor2_x4 | A_N | fall_capacitance |  | largest over every state and point | 12.16 fF | 12.1 fF | 1.005 | pass |
| dcvs_xor2_x4 | A_N | rise_capacitance |  | largest over every state and point | 12.75 fF | 12.56 fF | 1.015 | pass |
| dcvs_xor2_x4 | A_N->Y | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | A_N->Y_N | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | B | capacitance |  | larger of rise and fall | 7.745 fF | 7.76 fF | 0.998 | pass |
| dcvs_xor2_x4 | B | fall_capacitance |  | largest over every state and point | 7.449 fF | 7.429 fF | 1.003 | pass |
| dcvs_xor2_x4 | B | rise_capacitance |  | largest over every state and point | 7.745 fF | 7.76 fF | 0.998 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | default | worst; H: 0.3908 ns, 42.36 fF, A1 | 0.251 ns | 0.2738 ns | 0.917 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | default | worst; S: 0.0633 ns, 3.09 fF, A1 | 0.06224 ns | 0.06991 ns | 0.890 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | default | worst; W: 0.1825 ns, 13.36 fF, A1 | 0.1256 ns | 0.1386 ns | 0.906 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | !A&A_N | H: 0.3748 ns, 42.36 fF, A0 | 0.2449 ns | 0.2648 ns | 0.925 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | !A&A_N | S: 0.0589 ns, 3.09 fF, A0 | 0.06029 ns | 0.06528 ns | 0.924 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | !A&A_N | W: 0.1734 ns, 13.36 fF, A0 | 0.1219 ns | 0.132 ns | 0.923 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | A&!A_N | H: 0.3908 ns, 42.36 fF, A1 | 0.2506 ns | 0.2738 ns | 0.915 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0633 ns, 3.09 fF, A1 | 0.06222 ns | 0.06991 ns | 0.890 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1825 ns, 13.36 fF, A1 | 0.1254 ns | 0.1386 ns | 0.904 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | default | worst; H: 0.3909 ns, 42.36 fF, A0 | 0.506 ns | 0.533 ns | 0.949 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | default | worst; S: 0.0633 ns, 3.09 fF, A0 | 0.1793 ns | 0.1868 ns | 0.960 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | default | worst; W: 0.1826 ns, 13.36 fF, A0 | 0.2805 ns | 0.2869 ns | 0.978 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | !A&A_N | H: 0.3909 ns, 42.36 fF, A0 | 0.506 ns | 0.533 ns | 0.949 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | !A&A_N | S: 0.0633 ns, 3.09 fF, A0 | 0.1793 ns | 0.1868 ns | 0.960 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | !A&A_N | W: 0.1826 ns, 13.36 fF, A0 | 0.2805 ns | 0.2869 ns | 0.978 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | A&!A_N | H: 0.3749 ns, 42.36 fF, A1 | 0.4956 ns | 0.5173 ns | 0.958 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0590 ns, 3.09 fF, A1 | 0.1745 ns | 0.1784 ns | 0.978 | pass |
| dcvs_xor2_x4 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1735 ns, 13.36 fF, A1 | 0.273 ns | 0.2754 ns | 0.991 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | default | worst; H: 0.3908 ns, 42.36 fF, A1 | 0.209 ns | 0.2422 ns | 0.863 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | default | worst; S: 0.0589 ns, 3.09 fF, A0 | 0.06543 ns | 0.07277 ns | 0.899 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | default | worst; W: 0.1734 ns, 13.36 fF, A0 | 0.1094 ns | 0.1245 ns | 0.879 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | !A&A_N | H: 0.3748 ns, 42.36 fF, A0 | 0.2052 ns | 0.2404 ns | 0.854 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | !A&A_N | S: 0.0589 ns, 3.09 fF, A0 | 0.06543 ns | 0.07277 ns | 0.899 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | !A&A_N | W: 0.1734 ns, 13.36 fF, A0 | 0.1094 ns | 0.1245 ns | 0.879 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | A&!A_N | H: 0.3908 ns, 42.36 fF, A1 | 0.2069 ns | 0.2422 ns | 0.854 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0633 ns, 3.09 fF, A1 | 0.0625 ns | 0.07052 ns | 0.886 | pass |
| dcvs_xor2_x4 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1825 ns, 13.36 fF, A1 | 0.1091 ns | 0.1223 ns | 0.892 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | default | worst; H: 0.3909 ns, 42.36 fF, A0 | 0.1919 ns | 0.1861 ns | 1.031 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | default | worst; S: 0.0633 ns, 3.09 fF, A0 | 0.06902 ns | 0.06698 ns | 1.031 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | default | worst; W: 0.1826 ns, 13.36 fF, A0 | 0.1014 ns | 0.09297 ns | 1.090 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | !A&A_N | H: 0.3909 ns, 42.36 fF, A0 | 0.1919 ns | 0.1861 ns | 1.031 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | !A&A_N | S: 0.0633 ns, 3.09 fF, A0 | 0.06902 ns | 0.06698 ns | 1.031 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | !A&A_N | W: 0.1826 ns, 13.36 fF, A0 | 0.1014 ns | 0.09297 ns | 1.090 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | A&!A_N | H: 0.3749 ns, 42.36 fF, A1 | 0.1914 ns | 0.1852 ns | 1.034 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0590 ns, 3.09 fF, A1 | 0.0688 ns | 0.06678 ns | 1.030 | pass |
| dcvs_xor2_x4 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1735 ns, 13.36 fF, A1 | 0.1011 ns | 0.09274 ns | 1.090 | pass |
| dcvs_xor2_x4 | B, B_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x4 | B->Y | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.3748 ns, 42.36 fF, A0 | 140.1 fJ | 149.8 fJ | 0.935 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0589 ns, 3.09 fF, A0 | 81.21 fJ | 82.33 fJ | 0.986 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1734 ns, 13.36 fF, A0 | 97.93 fJ | 101.9 fJ | 0.961 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.3909 ns, 42.36 fF, A0 | 140.4 fJ | 149.8 fJ | 0.938 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0633 ns, 3.09 fF, A0 | 79.56 fJ | 81.68 fJ | 0.974 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1826 ns, 13.36 fF, A0 | 97.38 fJ | 100.9 fJ | 0.965 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 280.5 fJ | 299.6 fJ | 0.936 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 160.8 fJ | 164 fJ | 0.980 | pass |
| dcvs_xor2_x4 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 195.3 fJ | 202.8 fJ | 0.963 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | default | worst; H: 0.3909 ns, 40.97 fF, A0 | 0.2492 ns | 0.2735 ns | 0.911 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0633 ns, 2.74 fF, A0 | 0.06198 ns | 0.07003 ns | 0.885 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1826 ns, 11.97 fF, A0 | 0.1238 ns | 0.1381 ns | 0.896 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | !A&A_N | H: 0.3909 ns, 40.97 fF, A0 | 0.2492 ns | 0.2735 ns | 0.911 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | !A&A_N | S: 0.0633 ns, 2.74 fF, A0 | 0.06198 ns | 0.07003 ns | 0.885 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | !A&A_N | W: 0.1826 ns, 11.97 fF, A0 | 0.1238 ns | 0.1381 ns | 0.896 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.3749 ns, 40.97 fF, A1 | 0.2419 ns | 0.2625 ns | 0.921 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0590 ns, 2.74 fF, A1 | 0.05921 ns | 0.06451 ns | 0.918 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1735 ns, 11.97 fF, A1 | 0.1189 ns | 0.1299 ns | 0.915 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | default | worst; H: 0.3908 ns, 40.97 fF, A1 | 0.4996 ns | 0.5269 ns | 0.948 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0633 ns, 2.74 fF, A1 | 0.1787 ns | 0.1818 ns | 0.983 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1825 ns, 11.97 fF, A1 | 0.2743 ns | 0.2812 ns | 0.976 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | !A&A_N | H: 0.3748 ns, 40.97 fF, A0 | 0.4929 ns | 0.521 ns | 0.946 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | !A&A_N | S: 0.0589 ns, 2.74 fF, A0 | 0.1771 ns | 0.1817 ns | 0.975 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | !A&A_N | W: 0.1734 ns, 11.97 fF, A0 | 0.2703 ns | 0.2792 ns | 0.968 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.3908 ns, 40.97 fF, A1 | 0.4943 ns | 0.5269 ns | 0.938 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0633 ns, 2.74 fF, A1 | 0.1727 ns | 0.1818 ns | 0.950 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1825 ns, 11.97 fF, A1 | 0.2688 ns | 0.2812 ns | 0.956 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | default | worst; H: 0.3909 ns, 40.97 fF, A0 | 0.2067 ns | 0.2445 ns | 0.845 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0633 ns, 2.74 fF, A0 | 0.06427 ns | 0.07273 ns | 0.884 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1826 ns, 11.97 fF, A0 | 0.1089 ns | 0.1244 ns | 0.876 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | !A&A_N | H: 0.3909 ns, 40.97 fF, A0 | 0.2067 ns | 0.2445 ns | 0.845 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | !A&A_N | S: 0.0633 ns, 2.74 fF, A0 | 0.06427 ns | 0.07273 ns | 0.884 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | !A&A_N | W: 0.1826 ns, 11.97 fF, A0 | 0.1089 ns | 0.1244 ns | 0.876 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.3749 ns, 40.97 fF, A1 | 0.2012 ns | 0.2376 ns | 0.847 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0590 ns, 2.74 fF, A1 | 0.06208 ns | 0.07038 ns | 0.882 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1735 ns, 11.97 fF, A1 | 0.1047 ns | 0.1212 ns | 0.864 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | default | worst; H: 0.3748 ns, 40.97 fF, A0 | 0.1879 ns | 0.1825 ns | 1.030 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0589 ns, 2.74 fF, A0 | 0.06852 ns | 0.067 ns | 1.023 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1734 ns, 11.97 fF, A0 | 0.09758 ns | 0.09016 ns | 1.082 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | !A&A_N | H: 0.3748 ns, 40.97 fF, A0 | 0.1879 ns | 0.1825 ns | 1.030 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | !A&A_N | S: 0.0589 ns, 2.74 fF, A0 | 0.06852 ns | 0.067 ns | 1.023 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | !A&A_N | W: 0.1734 ns, 11.97 fF, A0 | 0.09758 ns | 0.09016 ns | 1.082 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.3908 ns, 40.97 fF, A1 | 0.1861 ns | 0.1811 ns | 1.027 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0633 ns, 2.74 fF, A1 | 0.06654 ns | 0.06493 ns | 1.025 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1825 ns, 11.97 fF, A1 | 0.09563 ns | 0.08813 ns | 1.085 | pass |
| dcvs_xor2_x4 | B, B_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dcvs_xor2_x4 | B->Y_N | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | B_N | capacitance |  | larger of rise and fall | 7.543 fF | 7.3 fF | 1.033 | pass |
| dcvs_xor2_x4 | B_N | fall_capacitance |  | largest over every state and point | 7.286 fF | 7.234 fF | 1.007 | pass |
| dcvs_xor2_x4 | B_N | rise_capacitance |  | largest over every state and point | 7.543 fF | 7.3 fF | 1.033 | pass |
| dcvs_xor2_x4 | B_N->Y | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | B_N->Y_N | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dcvs_xor2_x4 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_xor2_x4 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.6347 nW | 0.6347 nW | 1.000 | pass |
| dcvs_xor2_x4 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.6347 nW | 0.6347 nW | 1.000 | pass |
| dcvs_xor2_x4 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.6347 nW | 0.6347 nW | 1.000 | pass |
| dcvs_xor2_x4 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.6347 nW | 0.6347 nW | 1.000 | pass |
| diff2cmos | A | capacitance |  | larger of rise and fall | 1.705 fF | 1.706 fF | 1.000 | pass |
| diff2cmos | A | fall_capacitance |  | largest over every state and point | 1.705 fF | 1.706 fF | 1.000 | pass |
| diff2cmos | A | rise_capacitance |  | largest over every state and point | 1.705 fF | 1.705 fF | 1.000 | pass |
| diff2cmos | A, A_N->Y | cell_fall | default | worst; H: 0.3328 ns, 39.92 fF | 0.4693 ns | 0.4795 ns | 0.979 | pass |
| diff2cmos | A, A_N->Y | cell_fall | default | worst; S: 0.0371 ns, 4.97 fF | 0.193 ns | 0.192 ns | 1.005 | pass |
| diff2cmos | A, A_N->Y | cell_fall | default | worst; W: 0.1308 ns, 13.95 fF | 0.2779 ns | 0.2831 ns | 0.982 | pass |
| diff2cmos | A, A_N->Y | cell_rise | default | worst; H: 0.3398 ns, 39.92 fF | 0.6874 ns | 0.7119 ns | 0.966 | pass |
| diff2cmos | A, A_N->Y | cell_rise | default | worst; S: 0.0368 ns, 4.97 fF | 0.1748 ns | 0.1716 ns | 1.019 | pass |
| diff2cmos | A, A_N->Y | cell_rise | default | worst; W: 0.1305 ns, 13.95 fF | 0.3148 ns | 0.3208 ns | 0.981 | pass |
| diff2cmos | A, A_N->Y | fall_transition | default | worst; H: 0.3328 ns, 39.92 fF | 0.2057 ns | 0.2112 ns | 0.974 | pass |
| diff2cmos | A, A_N->Y | fall_transition | default | worst; S: 0.0371 ns, 4.97 fF | 0.05258 ns | 0.0506 ns | 1.039 | pass |
| diff2cmos | A, A_N->Y | fall_transition | default | worst; W: 0.1308 ns, 13.95 fF | 0.09079 ns | 0.08992 ns | 1.010 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y falls | default | worst; H: 0.3328 ns, 39.92 fF | 21.85 fJ | 23.31 fJ | 0.937 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y falls | default | worst; S: 0.0371 ns, 4.97 fF | 15.34 fJ | 15.31 fJ | 1.002 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y falls | default | worst; W: 0.1308 ns, 13.95 fF | 17.38 fJ | 18.12 fJ | 0.959 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y rises | default | worst; H: 0.3398 ns, 39.92 fF | 22.53 fJ | 27.88 fJ | 0.808 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y rises | default | worst; S: 0.0368 ns, 4.97 fF | 16.85 fJ | 17.66 fJ | 0.954 | pass |
| diff2cmos | A, A_N->Y | internal energy, Y rises | default | worst; W: 0.1305 ns, 13.95 fF | 18.09 fJ | 20.77 fJ | 0.871 | pass |
| diff2cmos | A, A_N->Y | internal energy, cycle | default | H, worst vectors | 44.38 fJ | 51.19 fJ | 0.867 | pass |
| diff2cmos | A, A_N->Y | internal energy, cycle | default | S, worst vectors | 32.19 fJ | 32.97 fJ | 0.976 | pass |
| diff2cmos | A, A_N->Y | internal energy, cycle | default | W, worst vectors | 35.46 fJ | 38.89 fJ | 0.912 | pass |
| diff2cmos | A, A_N->Y | rise_transition | default | worst; H: 0.3398 ns, 39.92 fF | 0.5983 ns | 0.6375 ns | 0.939 | pass |
| diff2cmos | A, A_N->Y | rise_transition | default | worst; S: 0.0368 ns, 4.97 fF | 0.1045 ns | 0.1158 ns | 0.902 | pass |
| diff2cmos | A, A_N->Y | rise_transition | default | worst; W: 0.1305 ns, 13.95 fF | 0.2299 ns | 0.2617 ns | 0.878 | pass |
| diff2cmos | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| diff2cmos | A_N | capacitance |  | larger of rise and fall | 1.618 fF | 1.619 fF | 1.000 | pass |
| diff2cmos | A_N | fall_capacitance |  | largest over every state and point | 1.618 fF | 1.619 fF | 1.000 | pass |
| diff2cmos | A_N | rise_capacitance |  | largest over every state and point | 1.618 fF | 1.618 fF | 1.000 | pass |
| diff2cmos | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| diff2cmos | state !A&A_N | leakage_power |  | DC | 0.08143 nW | 0.08142 nW | 1.000 | pass |
| diff2cmos | state A&!A_N | leakage_power |  | DC | 0.06659 nW | 0.06659 nW | 1.000 | pass |
| dsl_load | A | capacitance |  | larger of rise and fall | 45.71 fF | 45.69 fF | 1.000 | pass |
| dsl_load | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 45.71 fF | 45.69 fF | 1.000 | pass |
| dsl_load | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.784 fF | 1.784 fF | 1.000 | pass |
| dsl_load | A, A_N->Y | cell_fall | default | worst; S: 0.2267 ns, 1.74 fF | 0.2075 ns | 0.2259 ns | 0.918 | pass |
| dsl_load | A, A_N->Y | cell_fall | default | worst; W: 0.3005 ns, 7.95 fF | 0.4248 ns | 0.5135 ns | 0.827 | pass |
| dsl_load | A, A_N->Y | cell_rise | default | worst; S: 0.0995 ns, 1.71 fF | 0.04189 ns | 0.03563 ns | 1.176 | pass |
| dsl_load | A, A_N->Y | cell_rise | default | worst; W: 0.2135 ns, 7.84 fF | 0.1054 ns | 0.08147 ns | 1.294 | pass |
| dsl_load | A, A_N->Y | fall_transition | default | worst; S: 0.2267 ns, 1.74 fF | 0.3598 ns | 0.3729 ns | 0.965 | pass |
| dsl_load | A, A_N->Y | fall_transition | default | worst; W: 0.3005 ns, 7.95 fF | 0.6999 ns | 0.7083 ns | 0.988 | pass |
| dsl_load | A, A_N->Y | rise_transition | default | worst; S: 0.0995 ns, 1.71 fF | 0.07554 ns | 0.07334 ns | 1.030 | pass |
| dsl_load | A, A_N->Y | rise_transition | default | worst; W: 0.2135 ns, 7.84 fF | 0.1849 ns | 0.1829 ns | 1.011 | pass |
| dsl_load | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.2267 ns, 1.74 fF | 25.63 fJ | 27.36 fJ | 0.937 | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.3005 ns, 7.95 fF | 33.55 fJ | 40.25 fJ | 0.834 | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0995 ns, 1.71 fF | 26.46 fJ | 28.06 fJ | 0.943 | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2135 ns, 7.84 fF | 36.4 fJ | 43.05 fJ | 0.845 | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 52.09 fJ | 55.42 fJ | 0.940 | pass |
| dsl_load | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 69.94 fJ | 83.3 fJ | 0.840 | pass |
| dsl_load | A, A_N->Y_N | cell_fall | default | worst; S: 0.0995 ns, 1.64 fF | 0.1466 ns | 0.1389 ns | 1.055 | pass |
| dsl_load | A, A_N->Y_N | cell_fall | default | worst; W: 0.2135 ns, 7.56 fF | 0.377 ns | 0.4633 ns | 0.814 | pass |
| dsl_load | A, A_N->Y_N | cell_rise | default | worst; S: 0.2267 ns, 1.64 fF | 0.03401 ns | 0.02905 ns | 1.170 | pass |
| dsl_load | A, A_N->Y_N | cell_rise | default | worst; W: 0.3005 ns, 7.55 fF | 0.0954 ns | 0.07737 ns | 1.233 | pass |
| dsl_load | A, A_N->Y_N | fall_transition | default | worst; S: 0.0995 ns, 1.64 fF | 0.2486 ns | 0.2649 ns | 0.939 | pass |
| dsl_load | A, A_N->Y_N | fall_transition | default | worst; W: 0.2135 ns, 7.56 fF | 0.6343 ns | 0.6534 ns | 0.971 | pass |
| dsl_load | A, A_N->Y_N | rise_transition | default | worst; S: 0.2267 ns, 1.64 fF | 0.06834 ns | 0.07336 ns | 0.932 | pass |
| dsl_load | A, A_N->Y_N | rise_transition | default | worst; W: 0.3005 ns, 7.55 fF | 0.167 ns | 0.1927 ns | 0.866 | pass |
| dsl_load | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_load | A_N | capacitance |  | larger of rise and fall | 31.62 fF | 31.63 fF | 1.000 | pass |
| dsl_load | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 31.62 fF | 31.63 fF | 1.000 | pass |
| dsl_load | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 4.162 fF | 4.17 fF | 0.998 | pass |
| dsl_load | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_load | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_load | state !A&A_N | leakage_power |  | DC | 1381 nW | 1379 nW | 1.002 | pass |
| dsl_load | state A&!A_N | leakage_power |  | DC | 1381 nW | 1379 nW | 1.002 | pass |
| dsl_maj3_x1 | A | capacitance |  | larger of rise and fall | 26.75 fF | 26.74 fF | 1.000 | pass |
| dsl_maj3_x1 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 26.75 fF | 26.74 fF | 1.000 | pass |
| dsl_maj3_x1 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.841 fF | 1.84 fF | 1.000 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.1537 ns, 1.50 fF, B0C1 | 0.1961 ns | 0.1944 ns | 1.009 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.2091 ns, 6.00 fF, B0C1 | 0.2263 ns | 0.2336 ns | 0.969 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.1537 ns, 1.50 fF, B0C1 | 0.1961 ns | 0.1944 ns | 1.009 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.2091 ns, 6.00 fF, B0C1 | 0.2263 ns | 0.2336 ns | 0.969 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.1530 ns, 1.50 fF, B1C0 | 0.1903 ns | 0.1888 ns | 1.008 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.2078 ns, 6.00 fF, B1C0 | 0.2211 ns | 0.229 ns | 0.965 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.1496 ns, 1.50 fF, B1C0 | 0.2074 ns | 0.2085 ns | 0.995 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.2271 ns, 6.00 fF, B1C0 | 0.2546 ns | 0.27 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.1495 ns, 1.50 fF, B0C1 | 0.195 ns | 0.1954 ns | 0.998 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.2270 ns, 6.00 fF, B0C1 | 0.2423 ns | 0.2577 ns | 0.940 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.1496 ns, 1.50 fF, B1C0 | 0.2074 ns | 0.2085 ns | 0.995 | pass |
| dsl_maj3_x1 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.2271 ns, 6.00 fF, B1C0 | 0.2546 ns | 0.27 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.1530 ns, 1.50 fF, B1C0 | 0.5657 ns | 0.5729 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.2078 ns, 6.00 fF, B1C0 | 0.7511 ns | 0.7855 ns | 0.956 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.1537 ns, 1.50 fF, B0C1 | 0.5506 ns | 0.5576 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.2091 ns, 6.00 fF, B0C1 | 0.7235 ns | 0.7494 ns | 0.965 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.1530 ns, 1.50 fF, B1C0 | 0.5657 ns | 0.5729 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.2078 ns, 6.00 fF, B1C0 | 0.7511 ns | 0.7855 ns | 0.956 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.1495 ns, 1.50 fF, B0C1 | 0.3144 ns | 0.3143 ns | 1.000 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.2270 ns, 6.00 fF, B0C1 | 0.4182 ns | 0.4434 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.1495 ns, 1.50 fF, B0C1 | 0.3144 ns | 0.3143 ns | 1.000 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.2270 ns, 6.00 fF, B0C1 | 0.4182 ns | 0.4434 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.1496 ns, 1.50 fF, B1C0 | 0.2926 ns | 0.2908 ns | 1.006 | pass |
| dsl_maj3_x1 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.2271 ns, 6.00 fF, B1C0 | 0.4013 ns | 0.428 ns | 0.938 | pass |
| dsl_maj3_x1 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1530 ns, 1.50 fF, B1C0 | 29.4 fJ | 29.13 fJ | 1.009 | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2078 ns, 6.00 fF, B1C0 | 36.39 fJ | 36.67 fJ | 0.992 | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1495 ns, 1.50 fF, B0C1 | 37.46 fJ | 37.6 fJ | 0.996 | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2270 ns, 6.00 fF, B0C1 | 45.99 fJ | 45.81 fJ | 1.004 | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 66.86 fJ | 66.74 fJ | 1.002 | pass |
| dsl_maj3_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 82.37 fJ | 82.48 fJ | 0.999 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.1496 ns, 1.50 fF, B1C0 | 0.2074 ns | 0.2085 ns | 0.995 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2271 ns, 6.00 fF, B1C0 | 0.2546 ns | 0.27 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.1495 ns, 1.50 fF, B0C1 | 0.195 ns | 0.1954 ns | 0.998 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.2270 ns, 6.00 fF, B0C1 | 0.2423 ns | 0.2577 ns | 0.940 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.1496 ns, 1.50 fF, B1C0 | 0.2074 ns | 0.2085 ns | 0.995 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.2271 ns, 6.00 fF, B1C0 | 0.2546 ns | 0.27 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.1537 ns, 1.50 fF, B0C1 | 0.1961 ns | 0.1944 ns | 1.009 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2091 ns, 6.00 fF, B0C1 | 0.2263 ns | 0.2336 ns | 0.969 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.1537 ns, 1.50 fF, B0C1 | 0.1961 ns | 0.1944 ns | 1.009 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.2091 ns, 6.00 fF, B0C1 | 0.2263 ns | 0.2336 ns | 0.969 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.1530 ns, 1.50 fF, B1C0 | 0.1903 ns | 0.1888 ns | 1.008 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.2078 ns, 6.00 fF, B1C0 | 0.2211 ns | 0.229 ns | 0.965 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.1495 ns, 1.50 fF, B0C1 | 0.3144 ns | 0.3143 ns | 1.001 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2270 ns, 6.00 fF, B0C1 | 0.4182 ns | 0.4434 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.1495 ns, 1.50 fF, B0C1 | 0.3144 ns | 0.3143 ns | 1.001 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.2270 ns, 6.00 fF, B0C1 | 0.4182 ns | 0.4434 ns | 0.943 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.1496 ns, 1.50 fF, B1C0 | 0.2926 ns | 0.2908 ns | 1.006 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.2271 ns, 6.00 fF, B1C0 | 0.4013 ns | 0.428 ns | 0.938 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.1530 ns, 1.50 fF, B1C0 | 0.5657 ns | 0.5729 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2078 ns, 6.00 fF, B1C0 | 0.7511 ns | 0.7855 ns | 0.956 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.1537 ns, 1.50 fF, B0C1 | 0.5506 ns | 0.5576 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.2091 ns, 6.00 fF, B0C1 | 0.7235 ns | 0.7494 ns | 0.965 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.1530 ns, 1.50 fF, B1C0 | 0.5657 ns | 0.5729 ns | 0.987 | pass |
| dsl_maj3_x1 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.2078 ns, 6.00 fF, B1C0 | 0.7511 ns | 0.7855 ns | 0.956 | pass |
| dsl_maj3_x1 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A_N | capacitance |  | larger of rise and fall | 22.07 fF | 22.06 fF | 1.000 | pass |
| dsl_maj3_x1 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 22.07 fF | 22.06 fF | 1.000 | pass |
| dsl_maj3_x1 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.182 fF | 2.185 fF | 0.999 | pass |
| dsl_maj3_x1 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B | capacitance |  | larger of rise and fall | 38.09 fF | 38.1 fF | 1.000 | pass |
| dsl_maj3_x1 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 38.09 fF | 38.1 fF | 1.000 | pass |
| dsl_maj3_x1 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.836 fF | 1.836 fF | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.3383 ns, 1.50 fF, A0C1 | 0.2865 ns | 0.2852 ns | 1.005 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.3733 ns, 6.00 fF, A0C1 | 0.3182 ns | 0.3299 ns | 0.965 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.3383 ns, 1.50 fF, A0C1 | 0.2865 ns | 0.2852 ns | 1.005 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.3733 ns, 6.00 fF, A0C1 | 0.3182 ns | 0.3299 ns | 0.965 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.3284 ns, 1.50 fF, A1C0 | 0.2097 ns | 0.2096 ns | 1.001 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.3647 ns, 6.00 fF, A1C0 | 0.2378 ns | 0.2451 ns | 0.970 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.2000 ns, 1.50 fF, A1C0 | 0.3123 ns | 0.3129 ns | 0.998 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.2709 ns, 6.00 fF, A1C0 | 0.3655 ns | 0.3836 ns | 0.953 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.1969 ns, 1.50 fF, A0C1 | 0.2562 ns | 0.257 ns | 0.997 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.2679 ns, 6.00 fF, A0C1 | 0.3009 ns | 0.3176 ns | 0.947 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.2000 ns, 1.50 fF, A1C0 | 0.3123 ns | 0.3129 ns | 0.998 | pass |
| dsl_maj3_x1 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.2709 ns, 6.00 fF, A1C0 | 0.3655 ns | 0.3836 ns | 0.953 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.3284 ns, 1.50 fF, A1C0 | 0.8393 ns | 0.8487 ns | 0.989 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.3647 ns, 6.00 fF, A1C0 | 0.9965 ns | 1.012 ns | 0.984 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.3383 ns, 1.50 fF, A0C1 | 0.7152 ns | 0.7219 ns | 0.991 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.3733 ns, 6.00 fF, A0C1 | 0.866 ns | 0.8742 ns | 0.991 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.3284 ns, 1.50 fF, A1C0 | 0.8393 ns | 0.8487 ns | 0.989 | pass |
| dsl_maj3_x1 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.3647 ns, 6.00 fF, A1C0 | 0.9965 ns | 1.012 ns | 0.984 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.1969 ns, 1.50 fF, A0C1 | 0.4529 ns | 0.453 ns | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.2679 ns, 6.00 fF, A0C1 | 0.5507 ns | 0.5683 ns | 0.969 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.1969 ns, 1.50 fF, A0C1 | 0.4529 ns | 0.453 ns | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.2679 ns, 6.00 fF, A0C1 | 0.5507 ns | 0.5683 ns | 0.969 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.2000 ns, 1.50 fF, A1C0 | 0.2834 ns | 0.2824 ns | 1.004 | pass |
| dsl_maj3_x1 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.2709 ns, 6.00 fF, A1C0 | 0.4033 ns | 0.429 ns | 0.940 | pass |
| dsl_maj3_x1 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.3284 ns, 1.50 fF, A1C0 | 40.06 fJ | 39.88 fJ | 1.004 | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.3647 ns, 6.00 fF, A1C0 | 46.72 fJ | 46.9 fJ | 0.996 | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2000 ns, 1.50 fF, A1C0 | 42.82 fJ | 42.92 fJ | 0.998 | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2709 ns, 6.00 fF, A1C0 | 51.15 fJ | 50.96 fJ | 1.004 | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 82.88 fJ | 82.81 fJ | 1.001 | pass |
| dsl_maj3_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 97.88 fJ | 97.86 fJ | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.2000 ns, 1.50 fF, A1C0 | 0.3123 ns | 0.3129 ns | 0.998 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2709 ns, 6.00 fF, A1C0 | 0.3655 ns | 0.3836 ns | 0.953 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.1969 ns, 1.50 fF, A0C1 | 0.2562 ns | 0.257 ns | 0.997 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.2679 ns, 6.00 fF, A0C1 | 0.3009 ns | 0.3176 ns | 0.947 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.2000 ns, 1.50 fF, A1C0 | 0.3123 ns | 0.3129 ns | 0.998 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.2709 ns, 6.00 fF, A1C0 | 0.3655 ns | 0.3836 ns | 0.953 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.3383 ns, 1.50 fF, A0C1 | 0.2865 ns | 0.2852 ns | 1.005 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.3733 ns, 6.00 fF, A0C1 | 0.3182 ns | 0.3299 ns | 0.965 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.3383 ns, 1.50 fF, A0C1 | 0.2865 ns | 0.2852 ns | 1.005 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.3733 ns, 6.00 fF, A0C1 | 0.3182 ns | 0.3299 ns | 0.965 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.3284 ns, 1.50 fF, A1C0 | 0.2097 ns | 0.2096 ns | 1.001 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.3647 ns, 6.00 fF, A1C0 | 0.2378 ns | 0.2451 ns | 0.970 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.1969 ns, 1.50 fF, A0C1 | 0.4529 ns | 0.453 ns | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2679 ns, 6.00 fF, A0C1 | 0.5507 ns | 0.5683 ns | 0.969 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.1969 ns, 1.50 fF, A0C1 | 0.4529 ns | 0.453 ns | 1.000 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.2679 ns, 6.00 fF, A0C1 | 0.5507 ns | 0.5683 ns | 0.969 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.2000 ns, 1.50 fF, A1C0 | 0.2834 ns | 0.2824 ns | 1.004 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.2709 ns, 6.00 fF, A1C0 | 0.4033 ns | 0.429 ns | 0.940 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.3284 ns, 1.50 fF, A1C0 | 0.8393 ns | 0.8487 ns | 0.989 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.3647 ns, 6.00 fF, A1C0 | 0.9965 ns | 1.012 ns | 0.984 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.3383 ns, 1.50 fF, A0C1 | 0.7152 ns | 0.7219 ns | 0.991 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.3733 ns, 6.00 fF, A0C1 | 0.866 ns | 0.8742 ns | 0.991 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.3284 ns, 1.50 fF, A1C0 | 0.8393 ns | 0.8487 ns | 0.989 | pass |
| dsl_maj3_x1 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.3647 ns, 6.00 fF, A1C0 | 0.9965 ns | 1.012 ns | 0.984 | pass |
| dsl_maj3_x1 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B_N | capacitance |  | larger of rise and fall | 26.03 fF | 26.03 fF | 1.000 | pass |
| dsl_maj3_x1 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 26.03 fF | 26.03 fF | 1.000 | pass |
| dsl_maj3_x1 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 3.573 fF | 3.581 fF | 0.998 | pass |
| dsl_maj3_x1 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C | capacitance |  | larger of rise and fall | 25.57 fF | 25.56 fF | 1.000 | pass |
| dsl_maj3_x1 | C | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 25.57 fF | 25.56 fF | 1.000 | pass |
| dsl_maj3_x1 | C | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.965 fF | 1.965 fF | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | default | worst; S: 0.2426 ns, 1.50 fF, A0B1 | 0.1966 ns | 0.1942 ns | 1.012 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | default | worst; W: 0.2976 ns, 6.00 fF, A0B1 | 0.2327 ns | 0.2494 ns | 0.933 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.2426 ns, 1.50 fF, A0B1 | 0.1966 ns | 0.1942 ns | 1.012 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.2976 ns, 6.00 fF, A0B1 | 0.2327 ns | 0.2494 ns | 0.933 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.2442 ns, 1.50 fF, A1B0 | 0.1546 ns | 0.1529 ns | 1.011 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.2982 ns, 6.00 fF, A1B0 | 0.1828 ns | 0.1954 ns | 0.935 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | default | worst; S: 0.1157 ns, 1.50 fF, A1B0 | 0.2223 ns | 0.2224 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | default | worst; W: 0.2004 ns, 6.00 fF, A1B0 | 0.2842 ns | 0.3066 ns | 0.927 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.1157 ns, 1.50 fF, A0B1 | 0.1813 ns | 0.1813 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.2002 ns, 6.00 fF, A0B1 | 0.2273 ns | 0.2484 ns | 0.915 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.1157 ns, 1.50 fF, A1B0 | 0.2223 ns | 0.2224 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.2004 ns, 6.00 fF, A1B0 | 0.2842 ns | 0.3066 ns | 0.927 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | default | worst; S: 0.2442 ns, 1.50 fF, A1B0 | 0.6583 ns | 0.665 ns | 0.990 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | default | worst; W: 0.2982 ns, 6.00 fF, A1B0 | 0.8311 ns | 0.8582 ns | 0.968 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.2426 ns, 1.50 fF, A0B1 | 0.6182 ns | 0.6236 ns | 0.991 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.2976 ns, 6.00 fF, A0B1 | 0.8016 ns | 0.8319 ns | 0.964 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.2442 ns, 1.50 fF, A1B0 | 0.6583 ns | 0.665 ns | 0.990 | pass |
| dsl_maj3_x1 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.2982 ns, 6.00 fF, A1B0 | 0.8305 ns | 0.8582 ns | 0.968 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | default | worst; S: 0.1157 ns, 1.50 fF, A0B1 | 0.325 ns | 0.3242 ns | 1.002 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | default | worst; W: 0.2002 ns, 6.00 fF, A0B1 | 0.445 ns | 0.4731 ns | 0.941 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.1157 ns, 1.50 fF, A0B1 | 0.325 ns | 0.3242 ns | 1.002 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.2002 ns, 6.00 fF, A0B1 | 0.4447 ns | 0.4731 ns | 0.940 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.1157 ns, 1.50 fF, A1B0 | 0.2845 ns | 0.2838 ns | 1.003 | pass |
| dsl_maj3_x1 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.2004 ns, 6.00 fF, A1B0 | 0.417 ns | 0.4538 ns | 0.919 | pass |
| dsl_maj3_x1 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.2426 ns, 1.50 fF, A0B1 | 28.88 fJ | 28.61 fJ | 1.009 | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2976 ns, 6.00 fF, A0B1 | 35.67 fJ | 35.49 fJ | 1.005 | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1157 ns, 1.50 fF, A1B0 | 34.49 fJ | 34.59 fJ | 0.997 | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2004 ns, 6.00 fF, A1B0 | 44.26 fJ | 43.93 fJ | 1.007 | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 63.36 fJ | 63.2 fJ | 1.003 | pass |
| dsl_maj3_x1 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 79.93 fJ | 79.43 fJ | 1.006 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | default | worst; S: 0.1157 ns, 1.50 fF, A1B0 | 0.2223 ns | 0.2224 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | default | worst; W: 0.2004 ns, 6.00 fF, A1B0 | 0.2842 ns | 0.3066 ns | 0.927 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.1157 ns, 1.50 fF, A0B1 | 0.1813 ns | 0.1813 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.2002 ns, 6.00 fF, A0B1 | 0.2273 ns | 0.2484 ns | 0.915 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.1157 ns, 1.50 fF, A1B0 | 0.2223 ns | 0.2224 ns | 1.000 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.2004 ns, 6.00 fF, A1B0 | 0.2842 ns | 0.3066 ns | 0.927 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | default | worst; S: 0.2426 ns, 1.50 fF, A0B1 | 0.1966 ns | 0.1942 ns | 1.012 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | default | worst; W: 0.2976 ns, 6.00 fF, A0B1 | 0.2327 ns | 0.2494 ns | 0.933 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.2426 ns, 1.50 fF, A0B1 | 0.1966 ns | 0.1942 ns | 1.012 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.2976 ns, 6.00 fF, A0B1 | 0.2327 ns | 0.2494 ns | 0.933 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.2442 ns, 1.50 fF, A1B0 | 0.1546 ns | 0.1529 ns | 1.011 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.2982 ns, 6.00 fF, A1B0 | 0.1828 ns | 0.1954 ns | 0.935 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | default | worst; S: 0.1157 ns, 1.50 fF, A0B1 | 0.325 ns | 0.3242 ns | 1.002 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | default | worst; W: 0.2002 ns, 6.00 fF, A0B1 | 0.445 ns | 0.4731 ns | 0.941 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.1157 ns, 1.50 fF, A0B1 | 0.325 ns | 0.3242 ns | 1.002 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.2002 ns, 6.00 fF, A0B1 | 0.4447 ns | 0.4731 ns | 0.940 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.1157 ns, 1.50 fF, A1B0 | 0.2845 ns | 0.2838 ns | 1.003 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.2004 ns, 6.00 fF, A1B0 | 0.417 ns | 0.4538 ns | 0.919 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | default | worst; S: 0.2442 ns, 1.50 fF, A1B0 | 0.6583 ns | 0.665 ns | 0.990 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | default | worst; W: 0.2982 ns, 6.00 fF, A1B0 | 0.8311 ns | 0.8582 ns | 0.968 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.2426 ns, 1.50 fF, A0B1 | 0.6182 ns | 0.6236 ns | 0.991 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.2976 ns, 6.00 fF, A0B1 | 0.8016 ns | 0.8319 ns | 0.964 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.2442 ns, 1.50 fF, A1B0 | 0.6583 ns | 0.665 ns | 0.990 | pass |
| dsl_maj3_x1 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.2982 ns, 6.00 fF, A1B0 | 0.8305 ns | 0.8582 ns | 0.968 | pass |
| dsl_maj3_x1 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C_N | capacitance |  | larger of rise and fall | 17.84 fF | 17.85 fF | 1.000 | pass |
| dsl_maj3_x1 | C_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 17.84 fF | 17.85 fF | 1.000 | pass |
| dsl_maj3_x1 | C_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.289 fF | 2.293 fF | 0.998 | pass |
| dsl_maj3_x1 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dsl_maj3_x1 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dsl_maj3_x1 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_maj3_x1 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 4142 nW | 4136 nW | 1.002 | pass |
| dsl_nand2_x1 | A | capacitance |  | larger of rise and fall | 26.02 fF | 26.03 fF | 1.000 | pass |
| dsl_nand2_x1 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 26.02 fF | 26.03 fF | 1.000 | pass |
| dsl_nand2_x1 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.891 fF | 1.891 fF | 1.000 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.1477 ns, 1.50 fF, B1 | 0.1382 ns | 0.1378 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.2244 ns, 6.00 fF, B1 | 0.1781 ns | 0.1926 ns | 0.925 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.1477 ns, 1.50 fF, B1 | 0.1382 ns | 0.1378 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2244 ns, 6.00 fF, B1 | 0.1781 ns | 0.1926 ns | 0.925 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.2479 ns, 1.50 fF, B1 | 0.1333 ns | 0.1314 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.2917 ns, 6.00 fF, B1 | 0.1591 ns | 0.1697 ns | 0.938 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.2479 ns, 1.50 fF, B1 | 0.1333 ns | 0.1314 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.2917 ns, 6.00 fF, B1 | 0.1591 ns | 0.1697 ns | 0.938 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.1477 ns, 1.50 fF, B1 | 0.2832 ns | 0.2827 ns | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.2244 ns, 6.00 fF, B1 | 0.3795 ns | 0.3919 ns | 0.968 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.1477 ns, 1.50 fF, B1 | 0.2832 ns | 0.2827 ns | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2244 ns, 6.00 fF, B1 | 0.3795 ns | 0.3919 ns | 0.968 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.2479 ns, 1.50 fF, B1 | 0.442 ns | 0.4452 ns | 0.993 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.2917 ns, 6.00 fF, B1 | 0.578 ns | 0.6276 ns | 0.921 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.2479 ns, 1.50 fF, B1 | 0.442 ns | 0.4452 ns | 0.993 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.2917 ns, 6.00 fF, B1 | 0.578 ns | 0.6276 ns | 0.921 | pass |
| dsl_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1477 ns, 1.50 fF, B1 | 31.59 fJ | 31.72 fJ | 0.996 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2244 ns, 6.00 fF, B1 | 40.48 fJ | 40.23 fJ | 1.006 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2479 ns, 1.50 fF, B1 | 29.62 fJ | 29.38 fJ | 1.008 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2917 ns, 6.00 fF, B1 | 36.28 fJ | 36.21 fJ | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 61.21 fJ | 61.1 fJ | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 76.76 fJ | 76.43 fJ | 1.004 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.2479 ns, 1.50 fF, B1 | 0.1333 ns | 0.1314 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2917 ns, 6.00 fF, B1 | 0.1591 ns | 0.1697 ns | 0.938 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.2479 ns, 1.50 fF, B1 | 0.1333 ns | 0.1314 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.2917 ns, 6.00 fF, B1 | 0.1591 ns | 0.1697 ns | 0.938 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.1477 ns, 1.50 fF, B1 | 0.1382 ns | 0.1378 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2244 ns, 6.00 fF, B1 | 0.1781 ns | 0.1926 ns | 0.925 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.1477 ns, 1.50 fF, B1 | 0.1382 ns | 0.1378 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2244 ns, 6.00 fF, B1 | 0.1781 ns | 0.1926 ns | 0.925 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.2479 ns, 1.50 fF, B1 | 0.442 ns | 0.4452 ns | 0.993 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2917 ns, 6.00 fF, B1 | 0.578 ns | 0.6276 ns | 0.921 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.2479 ns, 1.50 fF, B1 | 0.442 ns | 0.4452 ns | 0.993 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.2917 ns, 6.00 fF, B1 | 0.578 ns | 0.6276 ns | 0.921 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.1477 ns, 1.50 fF, B1 | 0.2832 ns | 0.2827 ns | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2244 ns, 6.00 fF, B1 | 0.3795 ns | 0.3919 ns | 0.968 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.1477 ns, 1.50 fF, B1 | 0.2832 ns | 0.2827 ns | 1.002 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2244 ns, 6.00 fF, B1 | 0.3795 ns | 0.3919 ns | 0.968 | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 19.17 fF | 19.17 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 19.17 fF | 19.17 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.875 fF | 2.881 fF | 0.998 | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B | capacitance |  | larger of rise and fall | 28.83 fF | 28.84 fF | 1.000 | pass |
| dsl_nand2_x1 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 28.83 fF | 28.84 fF | 1.000 | pass |
| dsl_nand2_x1 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.967 fF | 1.967 fF | 1.000 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.1707 ns, 1.50 fF, A1 | 0.1946 ns | 0.1942 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.2447 ns, 6.00 fF, A1 | 0.2434 ns | 0.2663 ns | 0.914 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.1707 ns, 1.50 fF, A1 | 0.1946 ns | 0.1942 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2447 ns, 6.00 fF, A1 | 0.2434 ns | 0.2663 ns | 0.914 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.2457 ns, 1.50 fF, A1 | 0.1497 ns | 0.1494 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.2891 ns, 6.00 fF, A1 | 0.1719 ns | 0.1798 ns | 0.956 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.2457 ns, 1.50 fF, A1 | 0.1497 ns | 0.1494 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.2891 ns, 6.00 fF, A1 | 0.1719 ns | 0.1798 ns | 0.956 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.1707 ns, 1.50 fF, A1 | 0.3639 ns | 0.3626 ns | 1.004 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.2447 ns, 6.00 fF, A1 | 0.47 ns | 0.4743 ns | 0.991 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.1707 ns, 1.50 fF, A1 | 0.3639 ns | 0.3626 ns | 1.004 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2447 ns, 6.00 fF, A1 | 0.47 ns | 0.4743 ns | 0.991 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.2457 ns, 1.50 fF, A1 | 0.4389 ns | 0.4421 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.2891 ns, 6.00 fF, A1 | 0.5572 ns | 0.5985 ns | 0.931 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.2457 ns, 1.50 fF, A1 | 0.4389 ns | 0.4421 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.2891 ns, 6.00 fF, A1 | 0.5572 ns | 0.5985 ns | 0.931 | pass |
| dsl_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1707 ns, 1.50 fF, A1 | 37.67 fJ | 37.81 fJ | 0.996 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2447 ns, 6.00 fF, A1 | 46.15 fJ | 46.2 fJ | 0.999 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2457 ns, 1.50 fF, A1 | 30.03 fJ | 29.77 fJ | 1.009 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2891 ns, 6.00 fF, A1 | 36.54 fJ | 36.58 fJ | 0.999 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 67.69 fJ | 67.58 fJ | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 82.69 fJ | 82.78 fJ | 0.999 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.2457 ns, 1.50 fF, A1 | 0.1497 ns | 0.1494 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2891 ns, 6.00 fF, A1 | 0.1719 ns | 0.1798 ns | 0.956 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.2457 ns, 1.50 fF, A1 | 0.1497 ns | 0.1494 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.2891 ns, 6.00 fF, A1 | 0.1719 ns | 0.1798 ns | 0.956 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1707 ns, 1.50 fF, A1 | 0.1946 ns | 0.1942 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2447 ns, 6.00 fF, A1 | 0.2434 ns | 0.2663 ns | 0.914 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.1707 ns, 1.50 fF, A1 | 0.1946 ns | 0.1942 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2447 ns, 6.00 fF, A1 | 0.2434 ns | 0.2663 ns | 0.914 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.2457 ns, 1.50 fF, A1 | 0.4389 ns | 0.4421 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2891 ns, 6.00 fF, A1 | 0.5572 ns | 0.5985 ns | 0.931 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.2457 ns, 1.50 fF, A1 | 0.4389 ns | 0.4421 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.2891 ns, 6.00 fF, A1 | 0.5572 ns | 0.5985 ns | 0.931 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.1707 ns, 1.50 fF, A1 | 0.3639 ns | 0.3626 ns | 1.004 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2447 ns, 6.00 fF, A1 | 0.47 ns | 0.4743 ns | 0.991 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.1707 ns, 1.50 fF, A1 | 0.3639 ns | 0.3626 ns | 1.004 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2447 ns, 6.00 fF, A1 | 0.47 ns | 0.4743 ns | 0.991 | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 21.42 fF | 21.43 fF | 1.000 | pass |
| dsl_nand2_x1 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 21.42 fF | 21.43 fF | 1.000 | pass |
| dsl_nand2_x1 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.839 fF | 2.844 fF | 0.998 | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_nand2_x2 | A | capacitance |  | larger of rise and fall | 28.45 fF | 28.47 fF | 1.000 | pass |
| dsl_nand2_x2 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 28.45 fF | 28.47 fF | 1.000 | pass |
| dsl_nand2_x2 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.093 fF | 2.093 fF | 1.000 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.1461 ns, 1.50 fF, B1 | 0.1416 ns | 0.1424 ns | 0.995 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.2215 ns, 6.00 fF, B1 | 0.1751 ns | 0.1827 ns | 0.958 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_fall | B&!B_N | S: 0.1461 ns, 1.50 fF, B1 | 0.1416 ns | 0.1424 ns | 0.995 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2215 ns, 6.00 fF, B1 | 0.1751 ns | 0.1827 ns | 0.958 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.2422 ns, 1.50 fF, B1 | 0.1636 ns | 0.1626 ns | 1.006 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.2764 ns, 6.00 fF, B1 | 0.187 ns | 0.1939 ns | 0.964 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_rise | B&!B_N | S: 0.2422 ns, 1.50 fF, B1 | 0.1636 ns | 0.1626 ns | 1.006 | pass |
| dsl_nand2_x2 | A, A_N->Y | cell_rise | B&!B_N | W: 0.2764 ns, 6.00 fF, B1 | 0.187 ns | 0.1939 ns | 0.964 | pass |
| dsl_nand2_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.1461 ns, 1.50 fF, B1 | 0.229 ns | 0.2296 ns | 0.997 | pass |
| dsl_nand2_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.2215 ns, 6.00 fF, B1 | 0.2931 ns | 0.3179 ns | 0.922 | pass |
| dsl_nand2_x2 | A, A_N->Y | fall_transition | B&!B_N | S: 0.1461 ns, 1.50 fF, B1 | 0.229 ns | 0.2296 ns | 0.997 | pass |
| dsl_nand2_x2 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2215 ns, 6.00 fF, B1 | 0.2931 ns | 0.3179 ns | 0.922 | pass |
| dsl_nand2_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.2422 ns, 1.50 fF, B1 | 0.2772 ns | 0.2799 ns | 0.991 | pass |
| dsl_nand2_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.2764 ns, 6.00 fF, B1 | 0.394 ns | 0.4615 ns | 0.854 | pass |
| dsl_nand2_x2 | A, A_N->Y | rise_transition | B&!B_N | S: 0.2422 ns, 1.50 fF, B1 | 0.2772 ns | 0.2799 ns | 0.991 | pass |
| dsl_nand2_x2 | A, A_N->Y | rise_transition | B&!B_N | W: 0.2764 ns, 6.00 fF, B1 | 0.394 ns | 0.4615 ns | 0.854 | pass |
| dsl_nand2_x2 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1461 ns, 1.50 fF, B1 | 32.47 fJ | 32.62 fJ | 0.996 | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2215 ns, 6.00 fF, B1 | 41.06 fJ | 40.65 fJ | 1.010 | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2422 ns, 1.50 fF, B1 | 32.2 fJ | 31.95 fJ | 1.008 | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2764 ns, 6.00 fF, B1 | 38.59 fJ | 38.18 fJ | 1.011 | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 64.67 fJ | 64.57 fJ | 1.002 | pass |
| dsl_nand2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 79.65 fJ | 78.83 fJ | 1.010 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.2422 ns, 1.50 fF, B1 | 0.1636 ns | 0.1626 ns | 1.006 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2764 ns, 6.00 fF, B1 | 0.187 ns | 0.1939 ns | 0.964 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.2422 ns, 1.50 fF, B1 | 0.1636 ns | 0.1626 ns | 1.006 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.2764 ns, 6.00 fF, B1 | 0.187 ns | 0.1939 ns | 0.964 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.1461 ns, 1.50 fF, B1 | 0.1416 ns | 0.1424 ns | 0.995 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2215 ns, 6.00 fF, B1 | 0.1751 ns | 0.1827 ns | 0.958 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.1461 ns, 1.50 fF, B1 | 0.1416 ns | 0.1424 ns | 0.995 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2215 ns, 6.00 fF, B1 | 0.1751 ns | 0.1827 ns | 0.958 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.2422 ns, 1.50 fF, B1 | 0.2772 ns | 0.2799 ns | 0.991 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2764 ns, 6.00 fF, B1 | 0.394 ns | 0.4615 ns | 0.854 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.2422 ns, 1.50 fF, B1 | 0.2772 ns | 0.2799 ns | 0.991 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.2764 ns, 6.00 fF, B1 | 0.394 ns | 0.4615 ns | 0.854 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.1461 ns, 1.50 fF, B1 | 0.229 ns | 0.2296 ns | 0.997 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2215 ns, 6.00 fF, B1 | 0.2931 ns | 0.3179 ns | 0.922 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.1461 ns, 1.50 fF, B1 | 0.229 ns | 0.2296 ns | 0.997 | pass |
| dsl_nand2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2215 ns, 6.00 fF, B1 | 0.2931 ns | 0.3179 ns | 0.922 | pass |
| dsl_nand2_x2 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | A_N | capacitance |  | larger of rise and fall | 23.67 fF | 23.67 fF | 1.000 | pass |
| dsl_nand2_x2 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 23.67 fF | 23.67 fF | 1.000 | pass |
| dsl_nand2_x2 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.859 fF | 1.863 fF | 0.998 | pass |
| dsl_nand2_x2 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | B | capacitance |  | larger of rise and fall | 32.1 fF | 32.11 fF | 1.000 | pass |
| dsl_nand2_x2 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 32.1 fF | 32.11 fF | 1.000 | pass |
| dsl_nand2_x2 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.095 fF | 2.095 fF | 1.000 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.1798 ns, 1.50 fF, A1 | 0.1719 ns | 0.173 ns | 0.993 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.2289 ns, 6.00 fF, A1 | 0.2044 ns | 0.2174 ns | 0.940 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_fall | A&!A_N | S: 0.1798 ns, 1.50 fF, A1 | 0.1719 ns | 0.173 ns | 0.993 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2289 ns, 6.00 fF, A1 | 0.2044 ns | 0.2174 ns | 0.940 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.2772 ns, 1.50 fF, A1 | 0.1338 ns | 0.1335 ns | 1.002 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.3065 ns, 6.00 fF, A1 | 0.1495 ns | 0.1557 ns | 0.960 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_rise | A&!A_N | S: 0.2772 ns, 1.50 fF, A1 | 0.1338 ns | 0.1335 ns | 1.002 | pass |
| dsl_nand2_x2 | B, B_N->Y | cell_rise | A&!A_N | W: 0.3065 ns, 6.00 fF, A1 | 0.1495 ns | 0.1557 ns | 0.960 | pass |
| dsl_nand2_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.1798 ns, 1.50 fF, A1 | 0.2145 ns | 0.2152 ns | 0.997 | pass |
| dsl_nand2_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.2289 ns, 6.00 fF, A1 | 0.2905 ns | 0.3204 ns | 0.907 | pass |
| dsl_nand2_x2 | B, B_N->Y | fall_transition | A&!A_N | S: 0.1798 ns, 1.50 fF, A1 | 0.2145 ns | 0.2152 ns | 0.997 | pass |
| dsl_nand2_x2 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2289 ns, 6.00 fF, A1 | 0.2905 ns | 0.3204 ns | 0.907 | pass |
| dsl_nand2_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.2772 ns, 1.50 fF, A1 | 0.3412 ns | 0.3453 ns | 0.988 | pass |
| dsl_nand2_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.3065 ns, 6.00 fF, A1 | 0.4409 ns | 0.4961 ns | 0.889 | pass |
| dsl_nand2_x2 | B, B_N->Y | rise_transition | A&!A_N | S: 0.2772 ns, 1.50 fF, A1 | 0.3412 ns | 0.3453 ns | 0.988 | pass |
| dsl_nand2_x2 | B, B_N->Y | rise_transition | A&!A_N | W: 0.3065 ns, 6.00 fF, A1 | 0.4409 ns | 0.4961 ns | 0.889 | pass |
| dsl_nand2_x2 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1798 ns, 1.50 fF, A1 | 36.93 fJ | 37.02 fJ | 0.998 | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2289 ns, 6.00 fF, A1 | 44.99 fJ | 44.62 fJ | 1.008 | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2772 ns, 1.50 fF, A1 | 30.96 fJ | 30.77 fJ | 1.006 | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.3065 ns, 6.00 fF, A1 | 37.39 fJ | 37.28 fJ | 1.003 | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 67.89 fJ | 67.78 fJ | 1.002 | pass |
| dsl_nand2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 82.38 fJ | 81.9 fJ | 1.006 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.2772 ns, 1.50 fF, A1 | 0.1338 ns | 0.1335 ns | 1.002 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.3065 ns, 6.00 fF, A1 | 0.1495 ns | 0.1557 ns | 0.960 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.2772 ns, 1.50 fF, A1 | 0.1338 ns | 0.1335 ns | 1.002 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.3065 ns, 6.00 fF, A1 | 0.1495 ns | 0.1557 ns | 0.960 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1798 ns, 1.50 fF, A1 | 0.1719 ns | 0.173 ns | 0.993 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2289 ns, 6.00 fF, A1 | 0.2044 ns | 0.2174 ns | 0.940 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.1798 ns, 1.50 fF, A1 | 0.1719 ns | 0.173 ns | 0.993 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2289 ns, 6.00 fF, A1 | 0.2044 ns | 0.2174 ns | 0.940 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.2772 ns, 1.50 fF, A1 | 0.3412 ns | 0.3453 ns | 0.988 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.3065 ns, 6.00 fF, A1 | 0.4409 ns | 0.4961 ns | 0.889 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.2772 ns, 1.50 fF, A1 | 0.3412 ns | 0.3453 ns | 0.988 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.3065 ns, 6.00 fF, A1 | 0.4409 ns | 0.4961 ns | 0.889 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.1798 ns, 1.50 fF, A1 | 0.2145 ns | 0.2152 ns | 0.997 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2289 ns, 6.00 fF, A1 | 0.2905 ns | 0.3204 ns | 0.907 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.1798 ns, 1.50 fF, A1 | 0.2145 ns | 0.2152 ns | 0.997 | pass |
| dsl_nand2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2289 ns, 6.00 fF, A1 | 0.2905 ns | 0.3204 ns | 0.907 | pass |
| dsl_nand2_x2 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | B_N | capacitance |  | larger of rise and fall | 22.41 fF | 22.4 fF | 1.000 | pass |
| dsl_nand2_x2 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 22.41 fF | 22.4 fF | 1.000 | pass |
| dsl_nand2_x2 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.366 fF | 2.371 fF | 0.998 | pass |
| dsl_nand2_x2 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x2 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x2 | state !A&A_N&!B&B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_nand2_x2 | state !A&A_N&B&!B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_nand2_x2 | state A&!A_N&!B&B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_nand2_x2 | state A&!A_N&B&!B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_xor2_x1 | A | capacitance |  | larger of rise and fall | 31.94 fF | 31.93 fF | 1.000 | pass |
| dsl_xor2_x1 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 31.94 fF | 31.93 fF | 1.000 | pass |
| dsl_xor2_x1 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.896 fF | 1.896 fF | 1.000 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.1713 ns, 1.50 fF, B1 | 0.1785 ns | 0.1783 ns | 1.001 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.2445 ns, 6.00 fF, B1 | 0.2135 ns | 0.2253 ns | 0.947 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | !B&B_N | S: 0.2455 ns, 1.50 fF, B0 | 0.1794 ns | 0.1783 ns | 1.006 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | !B&B_N | W: 0.3013 ns, 6.00 fF, B0 | 0.2019 ns | 0.2079 ns | 0.971 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.1713 ns, 1.50 fF, B1 | 0.1771 ns | 0.1783 ns | 0.993 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2445 ns, 6.00 fF, B1 | 0.2135 ns | 0.2253 ns | 0.947 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.2478 ns, 1.50 fF, B1 | 0.1797 ns | 0.1784 ns | 1.007 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.2443 ns, 6.00 fF, B0 | 0.2073 ns | 0.2197 ns | 0.944 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | !B&B_N | S: 0.1690 ns, 1.50 fF, B0 | 0.1723 ns | 0.1732 ns | 0.995 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | !B&B_N | W: 0.2443 ns, 6.00 fF, B0 | 0.2073 ns | 0.2197 ns | 0.944 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.2478 ns, 1.50 fF, B1 | 0.1792 ns | 0.1784 ns | 1.004 | pass |
| dsl_xor2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.3019 ns, 6.00 fF, B1 | 0.2025 ns | 0.2102 ns | 0.964 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.2455 ns, 1.50 fF, B0 | 0.665 ns | 0.6714 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.3013 ns, 6.00 fF, B0 | 0.8052 ns | 0.8173 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | !B&B_N | S: 0.2455 ns, 1.50 fF, B0 | 0.665 ns | 0.6714 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | !B&B_N | W: 0.3013 ns, 6.00 fF, B0 | 0.8052 ns | 0.8173 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.1713 ns, 1.50 fF, B1 | 0.4408 ns | 0.4416 ns | 0.998 | pass |
| dsl_xor2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2445 ns, 6.00 fF, B1 | 0.5383 ns | 0.5467 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.2478 ns, 1.50 fF, B1 | 0.6405 ns | 0.6468 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.3019 ns, 6.00 fF, B1 | 0.7765 ns | 0.8135 ns | 0.954 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | !B&B_N | S: 0.1690 ns, 1.50 fF, B0 | 0.4079 ns | 0.4089 ns | 0.998 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | !B&B_N | W: 0.2443 ns, 6.00 fF, B0 | 0.5019 ns | 0.5132 ns | 0.978 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.2478 ns, 1.50 fF, B1 | 0.6405 ns | 0.6468 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.3019 ns, 6.00 fF, B1 | 0.7765 ns | 0.8135 ns | 0.954 | pass |
| dsl_xor2_x1 | A, A_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x1 | A->Y | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1713 ns, 1.50 fF, B1 | 38.08 fJ | 38.2 fJ | 0.997 | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2445 ns, 6.00 fF, B1 | 46.35 fJ | 46.11 fJ | 1.005 | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1690 ns, 1.50 fF, B0 | 37.43 fJ | 37.54 fJ | 0.997 | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2443 ns, 6.00 fF, B0 | 45.67 fJ | 45.4 fJ | 1.006 | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 75.51 fJ | 75.74 fJ | 0.997 | pass |
| dsl_xor2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 92.02 fJ | 91.51 fJ | 1.006 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.2478 ns, 1.50 fF, B1 | 0.1797 ns | 0.1784 ns | 1.007 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2443 ns, 6.00 fF, B0 | 0.2073 ns | 0.2197 ns | 0.944 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | !B&B_N | S: 0.1690 ns, 1.50 fF, B0 | 0.1723 ns | 0.1732 ns | 0.995 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | !B&B_N | W: 0.2443 ns, 6.00 fF, B0 | 0.2073 ns | 0.2197 ns | 0.944 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.2478 ns, 1.50 fF, B1 | 0.1792 ns | 0.1784 ns | 1.004 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.3019 ns, 6.00 fF, B1 | 0.2025 ns | 0.2102 ns | 0.964 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.1713 ns, 1.50 fF, B1 | 0.1785 ns | 0.1783 ns | 1.001 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2445 ns, 6.00 fF, B1 | 0.2135 ns | 0.2253 ns | 0.947 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | !B&B_N | S: 0.2455 ns, 1.50 fF, B0 | 0.1794 ns | 0.1783 ns | 1.006 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | !B&B_N | W: 0.3013 ns, 6.00 fF, B0 | 0.2019 ns | 0.2079 ns | 0.971 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.1713 ns, 1.50 fF, B1 | 0.177 ns | 0.1783 ns | 0.993 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2445 ns, 6.00 fF, B1 | 0.2135 ns | 0.2253 ns | 0.947 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.2478 ns, 1.50 fF, B1 | 0.6405 ns | 0.6468 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.3019 ns, 6.00 fF, B1 | 0.7765 ns | 0.8135 ns | 0.954 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | !B&B_N | S: 0.1690 ns, 1.50 fF, B0 | 0.4079 ns | 0.4089 ns | 0.998 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | !B&B_N | W: 0.2443 ns, 6.00 fF, B0 | 0.5019 ns | 0.5132 ns | 0.978 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.2478 ns, 1.50 fF, B1 | 0.6405 ns | 0.6468 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.3019 ns, 6.00 fF, B1 | 0.7765 ns | 0.8135 ns | 0.954 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.2455 ns, 1.50 fF, B0 | 0.665 ns | 0.6714 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.3013 ns, 6.00 fF, B0 | 0.8052 ns | 0.8173 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | !B&B_N | S: 0.2455 ns, 1.50 fF, B0 | 0.665 ns | 0.6714 ns | 0.990 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | !B&B_N | W: 0.3013 ns, 6.00 fF, B0 | 0.8052 ns | 0.8173 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.1713 ns, 1.50 fF, B1 | 0.4408 ns | 0.4416 ns | 0.998 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2445 ns, 6.00 fF, B1 | 0.5383 ns | 0.5467 ns | 0.985 | pass |
| dsl_xor2_x1 | A, A_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x1 | A->Y_N | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | A_N | capacitance |  | larger of rise and fall | 23.3 fF | 23.3 fF | 1.000 | pass |
| dsl_xor2_x1 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 23.3 fF | 23.3 fF | 1.000 | pass |
| dsl_xor2_x1 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.664 fF | 2.669 fF | 0.998 | pass |
| dsl_xor2_x1 | A_N->Y | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | A_N->Y_N | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | B | capacitance |  | larger of rise and fall | 28.79 fF | 28.78 fF | 1.000 | pass |
| dsl_xor2_x1 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 28.79 fF | 28.78 fF | 1.000 | pass |
| dsl_xor2_x1 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.039 fF | 2.039 fF | 1.000 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.1261 ns, 1.50 fF, A1 | 0.1958 ns | 0.1961 ns | 0.998 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.2017 ns, 6.00 fF, A1 | 0.2439 ns | 0.2671 ns | 0.913 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | !A&A_N | S: 0.2191 ns, 1.50 fF, A0 | 0.1775 ns | 0.1745 ns | 1.018 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | !A&A_N | W: 0.2710 ns, 6.00 fF, A0 | 0.2075 ns | 0.2209 ns | 0.939 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.1261 ns, 1.50 fF, A1 | 0.1958 ns | 0.1961 ns | 0.998 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2017 ns, 6.00 fF, A1 | 0.2439 ns | 0.2671 ns | 0.913 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.1270 ns, 1.50 fF, A0 | 0.1943 ns | 0.1948 ns | 0.997 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.2025 ns, 6.00 fF, A0 | 0.2419 ns | 0.2648 ns | 0.914 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | !A&A_N | S: 0.1270 ns, 1.50 fF, A0 | 0.1943 ns | 0.1948 ns | 0.997 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | !A&A_N | W: 0.2025 ns, 6.00 fF, A0 | 0.2419 ns | 0.2648 ns | 0.914 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.2188 ns, 1.50 fF, A1 | 0.1706 ns | 0.1684 ns | 1.013 | pass |
| dsl_xor2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.2709 ns, 6.00 fF, A1 | 0.2007 ns | 0.2149 ns | 0.934 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.2191 ns, 1.50 fF, A0 | 0.5732 ns | 0.5784 ns | 0.991 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.2710 ns, 6.00 fF, A0 | 0.7315 ns | 0.7509 ns | 0.974 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | !A&A_N | S: 0.2191 ns, 1.50 fF, A0 | 0.5732 ns | 0.5784 ns | 0.991 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | !A&A_N | W: 0.2710 ns, 6.00 fF, A0 | 0.7315 ns | 0.7509 ns | 0.974 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.1261 ns, 1.50 fF, A1 | 0.3418 ns | 0.3413 ns | 1.002 | pass |
| dsl_xor2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2017 ns, 6.00 fF, A1 | 0.4578 ns | 0.4734 ns | 0.967 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.2188 ns, 1.50 fF, A1 | 0.5527 ns | 0.5574 ns | 0.992 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.2709 ns, 6.00 fF, A1 | 0.7078 ns | 0.7508 ns | 0.943 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | !A&A_N | S: 0.1270 ns, 1.50 fF, A0 | 0.3341 ns | 0.3332 ns | 1.003 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | !A&A_N | W: 0.2025 ns, 6.00 fF, A0 | 0.4515 ns | 0.473 ns | 0.955 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.2188 ns, 1.50 fF, A1 | 0.5527 ns | 0.5574 ns | 0.992 | pass |
| dsl_xor2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.2709 ns, 6.00 fF, A1 | 0.7078 ns | 0.7508 ns | 0.943 | pass |
| dsl_xor2_x1 | B, B_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x1 | B->Y | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1261 ns, 1.50 fF, A1 | 37.19 fJ | 37.35 fJ | 0.996 | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2017 ns, 6.00 fF, A1 | 46.16 fJ | 46.36 fJ | 0.996 | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1270 ns, 1.50 fF, A0 | 36.04 fJ | 36.2 fJ | 0.996 | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2025 ns, 6.00 fF, A0 | 44.94 fJ | 45.14 fJ | 0.995 | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 73.23 fJ | 73.54 fJ | 0.996 | pass |
| dsl_xor2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 91.1 fJ | 91.5 fJ | 0.996 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.1270 ns, 1.50 fF, A0 | 0.1943 ns | 0.1948 ns | 0.997 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2025 ns, 6.00 fF, A0 | 0.2419 ns | 0.2648 ns | 0.914 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | !A&A_N | S: 0.1270 ns, 1.50 fF, A0 | 0.1943 ns | 0.1948 ns | 0.997 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | !A&A_N | W: 0.2025 ns, 6.00 fF, A0 | 0.2419 ns | 0.2648 ns | 0.914 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.2188 ns, 1.50 fF, A1 | 0.1706 ns | 0.1684 ns | 1.013 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.2709 ns, 6.00 fF, A1 | 0.2007 ns | 0.2149 ns | 0.934 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1261 ns, 1.50 fF, A1 | 0.1958 ns | 0.1961 ns | 0.998 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2017 ns, 6.00 fF, A1 | 0.2439 ns | 0.2671 ns | 0.913 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | !A&A_N | S: 0.2191 ns, 1.50 fF, A0 | 0.1775 ns | 0.1745 ns | 1.018 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | !A&A_N | W: 0.2710 ns, 6.00 fF, A0 | 0.2075 ns | 0.2209 ns | 0.939 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.1261 ns, 1.50 fF, A1 | 0.1958 ns | 0.1961 ns | 0.998 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2017 ns, 6.00 fF, A1 | 0.2439 ns | 0.2671 ns | 0.913 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.2188 ns, 1.50 fF, A1 | 0.5527 ns | 0.5574 ns | 0.992 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2709 ns, 6.00 fF, A1 | 0.7078 ns | 0.7508 ns | 0.943 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | !A&A_N | S: 0.1270 ns, 1.50 fF, A0 | 0.3341 ns | 0.3332 ns | 1.003 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | !A&A_N | W: 0.2025 ns, 6.00 fF, A0 | 0.4515 ns | 0.473 ns | 0.954 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.2188 ns, 1.50 fF, A1 | 0.5527 ns | 0.5574 ns | 0.992 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.2709 ns, 6.00 fF, A1 | 0.7078 ns | 0.7508 ns | 0.943 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.2191 ns, 1.50 fF, A0 | 0.5732 ns | 0.5784 ns | 0.991 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2710 ns, 6.00 fF, A0 | 0.7315 ns | 0.7509 ns | 0.974 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | !A&A_N | S: 0.2191 ns, 1.50 fF, A0 | 0.5732 ns | 0.5784 ns | 0.991 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | !A&A_N | W: 0.2710 ns, 6.00 fF, A0 | 0.7315 ns | 0.7509 ns | 0.974 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.1261 ns, 1.50 fF, A1 | 0.3418 ns | 0.3413 ns | 1.002 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2017 ns, 6.00 fF, A1 | 0.4578 ns | 0.4734 ns | 0.967 | pass |
| dsl_xor2_x1 | B, B_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x1 | B->Y_N | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | B_N | capacitance |  | larger of rise and fall | 19.49 fF | 19.5 fF | 1.000 | pass |
| dsl_xor2_x1 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 19.49 fF | 19.5 fF | 1.000 | pass |
| dsl_xor2_x1 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.689 fF | 2.693 fF | 0.999 | pass |
| dsl_xor2_x1 | B_N->Y | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | B_N->Y_N | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_xor2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_xor2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_xor2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 2762 nW | 2757 nW | 1.002 | pass |
| dsl_xor2_x2 | A | capacitance |  | larger of rise and fall | 44.48 fF | 44.48 fF | 1.000 | pass |
| dsl_xor2_x2 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 44.48 fF | 44.48 fF | 1.000 | pass |
| dsl_xor2_x2 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.05 fF | 2.05 fF | 1.000 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.2526 ns, 1.50 fF, B1 | 0.2056 ns | 0.2065 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.2999 ns, 6.00 fF, B1 | 0.2371 ns | 0.2466 ns | 0.962 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | !B&B_N | S: 0.3795 ns, 1.50 fF, B0 | 0.204 ns | 0.2047 ns | 0.997 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | !B&B_N | W: 0.4085 ns, 6.00 fF, B0 | 0.2272 ns | 0.2308 ns | 0.985 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | B&!B_N | S: 0.2526 ns, 1.50 fF, B1 | 0.2056 ns | 0.2065 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2999 ns, 6.00 fF, B1 | 0.2371 ns | 0.2466 ns | 0.962 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.2440 ns, 1.50 fF, B0 | 0.2004 ns | 0.202 ns | 0.992 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.2912 ns, 6.00 fF, B0 | 0.2349 ns | 0.2476 ns | 0.949 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | !B&B_N | S: 0.2440 ns, 1.50 fF, B0 | 0.2004 ns | 0.202 ns | 0.992 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | !B&B_N | W: 0.2912 ns, 6.00 fF, B0 | 0.2349 ns | 0.2476 ns | 0.949 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | B&!B_N | S: 0.4170 ns, 1.50 fF, B1 | 0.201 ns | 0.2019 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y | cell_rise | B&!B_N | W: 0.4409 ns, 6.00 fF, B1 | 0.2224 ns | 0.2247 ns | 0.990 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.3795 ns, 1.50 fF, B0 | 0.3678 ns | 0.3784 ns | 0.972 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.4085 ns, 6.00 fF, B0 | 0.486 ns | 0.5283 ns | 0.920 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | !B&B_N | S: 0.3795 ns, 1.50 fF, B0 | 0.3678 ns | 0.3784 ns | 0.972 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | !B&B_N | W: 0.4085 ns, 6.00 fF, B0 | 0.486 ns | 0.5283 ns | 0.920 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | B&!B_N | S: 0.2526 ns, 1.50 fF, B1 | 0.1014 ns | 0.09825 ns | 1.032 | pass |
| dsl_xor2_x2 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2999 ns, 6.00 fF, B1 | 0.1871 ns | 0.2795 ns | 0.669 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.4170 ns, 1.50 fF, B1 | 0.2979 ns | 0.3207 ns | 0.929 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.4409 ns, 6.00 fF, B1 | 0.4377 ns | 0.5449 ns | 0.803 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | !B&B_N | S: 0.2440 ns, 1.50 fF, B0 | 0.1338 ns | 0.1329 ns | 1.007 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | !B&B_N | W: 0.2912 ns, 6.00 fF, B0 | 0.2362 ns | 0.3358 ns | 0.703 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | B&!B_N | S: 0.4170 ns, 1.50 fF, B1 | 0.2979 ns | 0.3207 ns | 0.929 | pass |
| dsl_xor2_x2 | A, A_N->Y | rise_transition | B&!B_N | W: 0.4409 ns, 6.00 fF, B1 | 0.4377 ns | 0.5449 ns | 0.803 | pass |
| dsl_xor2_x2 | A, A_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x2 | A->Y | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.2526 ns, 1.50 fF, B1 | 45.31 fJ | 45.36 fJ | 0.999 | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2999 ns, 6.00 fF, B1 | 52.71 fJ | 52.26 fJ | 1.009 | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.2440 ns, 1.50 fF, B0 | 44.13 fJ | 44.19 fJ | 0.999 | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2912 ns, 6.00 fF, B0 | 51.59 fJ | 51.23 fJ | 1.007 | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 89.44 fJ | 89.55 fJ | 0.999 | pass |
| dsl_xor2_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 104.3 fJ | 103.5 fJ | 1.008 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.2440 ns, 1.50 fF, B0 | 0.2004 ns | 0.202 ns | 0.992 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2912 ns, 6.00 fF, B0 | 0.2349 ns | 0.2476 ns | 0.949 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | !B&B_N | S: 0.2440 ns, 1.50 fF, B0 | 0.2004 ns | 0.202 ns | 0.992 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | !B&B_N | W: 0.2912 ns, 6.00 fF, B0 | 0.2349 ns | 0.2476 ns | 0.949 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.4170 ns, 1.50 fF, B1 | 0.201 ns | 0.2019 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.4409 ns, 6.00 fF, B1 | 0.2224 ns | 0.2247 ns | 0.990 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.2526 ns, 1.50 fF, B1 | 0.2056 ns | 0.2065 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2999 ns, 6.00 fF, B1 | 0.2371 ns | 0.2466 ns | 0.962 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | !B&B_N | S: 0.3795 ns, 1.50 fF, B0 | 0.204 ns | 0.2047 ns | 0.997 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | !B&B_N | W: 0.4085 ns, 6.00 fF, B0 | 0.2272 ns | 0.2308 ns | 0.985 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.2526 ns, 1.50 fF, B1 | 0.2056 ns | 0.2065 ns | 0.996 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2999 ns, 6.00 fF, B1 | 0.2371 ns | 0.2466 ns | 0.962 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.4170 ns, 1.50 fF, B1 | 0.2979 ns | 0.3207 ns | 0.929 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.4409 ns, 6.00 fF, B1 | 0.4377 ns | 0.5449 ns | 0.803 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | !B&B_N | S: 0.2440 ns, 1.50 fF, B0 | 0.1339 ns | 0.1329 ns | 1.007 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | !B&B_N | W: 0.2912 ns, 6.00 fF, B0 | 0.2362 ns | 0.3358 ns | 0.703 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.4170 ns, 1.50 fF, B1 | 0.2979 ns | 0.3207 ns | 0.929 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.4409 ns, 6.00 fF, B1 | 0.4377 ns | 0.5449 ns | 0.803 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.3795 ns, 1.50 fF, B0 | 0.3679 ns | 0.3784 ns | 0.972 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.4085 ns, 6.00 fF, B0 | 0.486 ns | 0.5283 ns | 0.920 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | !B&B_N | S: 0.3795 ns, 1.50 fF, B0 | 0.3679 ns | 0.3784 ns | 0.972 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | !B&B_N | W: 0.4085 ns, 6.00 fF, B0 | 0.486 ns | 0.5283 ns | 0.920 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.2526 ns, 1.50 fF, B1 | 0.1014 ns | 0.09825 ns | 1.032 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2999 ns, 6.00 fF, B1 | 0.1871 ns | 0.2795 ns | 0.669 | pass |
| dsl_xor2_x2 | A, A_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x2 | A->Y_N | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | A_N | capacitance |  | larger of rise and fall | 31.33 fF | 31.34 fF | 1.000 | pass |
| dsl_xor2_x2 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 31.33 fF | 31.34 fF | 1.000 | pass |
| dsl_xor2_x2 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.717 fF | 2.721 fF | 0.999 | pass |
| dsl_xor2_x2 | A_N->Y | timing_sense | !B&B_N | vector B0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | A_N->Y_N | timing_sense | !B&B_N | vector B0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | B | capacitance |  | larger of rise and fall | 36.25 fF | 36.26 fF | 1.000 | pass |
| dsl_xor2_x2 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 36.25 fF | 36.26 fF | 1.000 | pass |
| dsl_xor2_x2 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.04 fF | 2.039 fF | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.1747 ns, 1.50 fF, A1 | 0.2445 ns | 0.2446 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.2349 ns, 6.00 fF, A1 | 0.2764 ns | 0.2897 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | !A&A_N | S: 0.3050 ns, 1.50 fF, A0 | 0.1918 ns | 0.1889 ns | 1.016 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | !A&A_N | W: 0.3384 ns, 6.00 fF, A0 | 0.2127 ns | 0.2193 ns | 0.970 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | A&!A_N | S: 0.1747 ns, 1.50 fF, A1 | 0.2445 ns | 0.2446 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2349 ns, 6.00 fF, A1 | 0.2764 ns | 0.2897 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.1746 ns, 1.50 fF, A0 | 0.2467 ns | 0.2466 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.2351 ns, 6.00 fF, A0 | 0.2784 ns | 0.2902 ns | 0.959 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | !A&A_N | S: 0.1746 ns, 1.50 fF, A0 | 0.2467 ns | 0.2466 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | !A&A_N | W: 0.2351 ns, 6.00 fF, A0 | 0.2784 ns | 0.2902 ns | 0.959 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | A&!A_N | S: 0.3052 ns, 1.50 fF, A1 | 0.1881 ns | 0.1858 ns | 1.012 | pass |
| dsl_xor2_x2 | B, B_N->Y | cell_rise | A&!A_N | W: 0.3384 ns, 6.00 fF, A1 | 0.2088 ns | 0.2148 ns | 0.972 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.3050 ns, 1.50 fF, A0 | 0.4845 ns | 0.4899 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.3384 ns, 6.00 fF, A0 | 0.5996 ns | 0.6285 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | !A&A_N | S: 0.3050 ns, 1.50 fF, A0 | 0.4845 ns | 0.4899 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | !A&A_N | W: 0.3384 ns, 6.00 fF, A0 | 0.5996 ns | 0.6285 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | A&!A_N | S: 0.1747 ns, 1.50 fF, A1 | 0.3103 ns | 0.3103 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2349 ns, 6.00 fF, A1 | 0.3892 ns | 0.4198 ns | 0.927 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.3052 ns, 1.50 fF, A1 | 0.4537 ns | 0.4587 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.3384 ns, 6.00 fF, A1 | 0.5689 ns | 0.6301 ns | 0.903 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | !A&A_N | S: 0.1746 ns, 1.50 fF, A0 | 0.2976 ns | 0.2973 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | !A&A_N | W: 0.2351 ns, 6.00 fF, A0 | 0.3769 ns | 0.4189 ns | 0.900 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | A&!A_N | S: 0.3052 ns, 1.50 fF, A1 | 0.4537 ns | 0.4587 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y | rise_transition | A&!A_N | W: 0.3384 ns, 6.00 fF, A1 | 0.5689 ns | 0.6301 ns | 0.903 | pass |
| dsl_xor2_x2 | B, B_N->Y | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x2 | B->Y | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1747 ns, 1.50 fF, A1 | 37.26 fJ | 37.35 fJ | 0.998 | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2349 ns, 6.00 fF, A1 | 45.74 fJ | 45.71 fJ | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1746 ns, 1.50 fF, A0 | 37.23 fJ | 37.31 fJ | 0.998 | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2351 ns, 6.00 fF, A0 | 45.83 fJ | 45.81 fJ | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 74.48 fJ | 74.66 fJ | 0.998 | pass |
| dsl_xor2_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 91.58 fJ | 91.52 fJ | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.1746 ns, 1.50 fF, A0 | 0.2467 ns | 0.2466 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2351 ns, 6.00 fF, A0 | 0.2784 ns | 0.2902 ns | 0.959 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | !A&A_N | S: 0.1746 ns, 1.50 fF, A0 | 0.2467 ns | 0.2466 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | !A&A_N | W: 0.2351 ns, 6.00 fF, A0 | 0.2784 ns | 0.2902 ns | 0.959 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.3052 ns, 1.50 fF, A1 | 0.1881 ns | 0.1858 ns | 1.012 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.3384 ns, 6.00 fF, A1 | 0.2088 ns | 0.2148 ns | 0.972 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1747 ns, 1.50 fF, A1 | 0.2445 ns | 0.2446 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2349 ns, 6.00 fF, A1 | 0.2764 ns | 0.2897 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | !A&A_N | S: 0.3050 ns, 1.50 fF, A0 | 0.1918 ns | 0.1889 ns | 1.016 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | !A&A_N | W: 0.3384 ns, 6.00 fF, A0 | 0.2127 ns | 0.2193 ns | 0.970 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.1747 ns, 1.50 fF, A1 | 0.2445 ns | 0.2446 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2349 ns, 6.00 fF, A1 | 0.2764 ns | 0.2897 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.3052 ns, 1.50 fF, A1 | 0.4537 ns | 0.4587 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.3384 ns, 6.00 fF, A1 | 0.5689 ns | 0.6301 ns | 0.903 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | !A&A_N | S: 0.1746 ns, 1.50 fF, A0 | 0.2976 ns | 0.2973 ns | 1.001 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | !A&A_N | W: 0.2351 ns, 6.00 fF, A0 | 0.3769 ns | 0.4189 ns | 0.900 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.3052 ns, 1.50 fF, A1 | 0.4537 ns | 0.4587 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.3384 ns, 6.00 fF, A1 | 0.5689 ns | 0.6301 ns | 0.903 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.3050 ns, 1.50 fF, A0 | 0.4845 ns | 0.4899 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.3384 ns, 6.00 fF, A0 | 0.5996 ns | 0.6285 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | !A&A_N | S: 0.3050 ns, 1.50 fF, A0 | 0.4845 ns | 0.4899 ns | 0.989 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | !A&A_N | W: 0.3384 ns, 6.00 fF, A0 | 0.5996 ns | 0.6285 ns | 0.954 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.1747 ns, 1.50 fF, A1 | 0.3103 ns | 0.3103 ns | 1.000 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2349 ns, 6.00 fF, A1 | 0.3892 ns | 0.4198 ns | 0.927 | pass |
| dsl_xor2_x2 | B, B_N->Y_N | timing_sense | default | every vector | non_unate | non_unate | - | pass |
| dsl_xor2_x2 | B->Y_N | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | B_N | capacitance |  | larger of rise and fall | 22.47 fF | 22.47 fF | 1.000 | pass |
| dsl_xor2_x2 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 22.47 fF | 22.47 fF | 1.000 | pass |
| dsl_xor2_x2 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.699 fF | 1.703 fF | 0.998 | pass |
| dsl_xor2_x2 | B_N->Y | timing_sense | !A&A_N | vector A0 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | B_N->Y_N | timing_sense | !A&A_N | vector A0 | positive_unate | positive_unate | - | pass |
| dsl_xor2_x2 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_xor2_x2 | state !A&A_N&!B&B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_xor2_x2 | state !A&A_N&B&!B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_xor2_x2 | state A&!A_N&!B&B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| dsl_xor2_x2 | state A&!A_N&B&!B_N | leakage_power |  | DC | 2030 nW | 2028 nW | 1.001 | pass |
| library | VREF | voltage_map |  | vref_bias DC operating point | 0.814 V | 0.814 V | 1.000 | pass |
| vref_bias | - | cell_leakage_power |  | DC, VREF unloaded | 107.1 nW | 107.1 nW | 1.000 | pass |
| vref_trim | T0 | fall_capacitance |  | largest over the other bits' states, VREF 20 fF | 2.036 fF | 2.039 fF | 0.999 | pass |
| vref_trim | T0 | rise_capacitance |  | largest over the other bits' states, VREF 20 fF | 2.062 fF | 2.061 fF | 1.000 | pass |
| vref_trim | T1 | fall_capacitance |  | largest over the other bits' states, VREF 20 fF | 5.882 fF | 5.88 fF | 1.000 | pass |
| vref_trim | T1 | rise_capacitance |  | largest over the other bits' states, VREF 20 fF | 6.008 fF | 5.999 fF | 1.001 | pass |
| vref_trim | T2 | fall_capacitance |  | largest over the other bits' states, VREF 20 fF | 12.66 fF | 12.66 fF | 1.000 | pass |
| vref_trim | T2 | rise_capacitance |  | largest over the other bits' states, VREF 20 fF | 12.92 fF | 12.92 fF | 0.999 | pass |

## slow: 994 of 994 entries pass, 0 fail (44 benches; 561 rows below)

| kind | entries | fail | worst ratio |
|---|---|---|---|
| capacitance | 42 | 0 | 1.031 |
| delay | 376 | 0 | 0.817 |
| energy_cycle | 38 | 0 | 0.870 |
| energy_event | 76 | 0 | 0.868 |
| leakage | 16 | 0 | 1.001 |
| sense | 68 | 0 | - |
| standing | 1 | 0 | 1.000 |
| transition | 376 | 0 | 1.227 |
| vref | 1 | 0 | 1.000 |

| cell | arc / pin / state | entry | when | point | Liberty | independent | ratio | verdict |
|---|---|---|---|---|---|---|---|---|
| dcvs_maj3_x2 | A | capacitance |  | larger of rise and fall | 5.204 fF | 5.205 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | fall_capacitance |  | largest over every state and point | 5.202 fF | 5.201 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | rise_capacitance |  | largest over every state and point | 5.204 fF | 5.205 fF | 1.000 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.5384 ns, 42.01 fF, B0C1 | 0.4413 ns | 0.4949 ns | 0.892 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0718 ns, 3.00 fF, B0C1 | 0.076 ns | 0.09165 ns | 0.829 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.2313 ns, 13.01 fF, B0C1 | 0.1916 ns | 0.2104 ns | 0.911 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | H: 0.5384 ns, 42.01 fF, B0C1 | 0.4413 ns | 0.4949 ns | 0.892 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.0718 ns, 3.00 fF, B0C1 | 0.076 ns | 0.09165 ns | 0.829 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.2313 ns, 13.01 fF, B0C1 | 0.1916 ns | 0.2104 ns | 0.911 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | H: 0.5384 ns, 42.01 fF, B1C0 | 0.4371 ns | 0.4892 ns | 0.893 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.0719 ns, 3.00 fF, B1C0 | 0.07335 ns | 0.08558 ns | 0.857 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.2316 ns, 13.01 fF, B1C0 | 0.1885 ns | 0.2022 ns | 0.932 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.5504 ns, 42.01 fF, B0C1 | 1.213 ns | 1.26 ns | 0.962 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0719 ns, 3.00 fF, B0C1 | 0.3433 ns | 0.3565 ns | 0.963 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.2335 ns, 13.01 fF, B0C1 | 0.5842 ns | 0.5695 ns | 1.026 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | H: 0.5504 ns, 42.01 fF, B0C1 | 1.213 ns | 1.26 ns | 0.962 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.0719 ns, 3.00 fF, B0C1 | 0.3433 ns | 0.3565 ns | 0.963 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.2335 ns, 13.01 fF, B0C1 | 0.5842 ns | 0.5695 ns | 1.026 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | H: 0.5504 ns, 42.01 fF, B1C0 | 1.186 ns | 1.241 ns | 0.956 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.0718 ns, 3.00 fF, B1C0 | 0.3241 ns | 0.3428 ns | 0.946 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.2331 ns, 13.01 fF, B1C0 | 0.5595 ns | 0.5566 ns | 1.005 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.5384 ns, 42.01 fF, B0C1 | 0.4975 ns | 0.5463 ns | 0.911 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0718 ns, 3.00 fF, B0C1 | 0.1763 ns | 0.1875 ns | 0.941 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.2313 ns, 13.01 fF, B0C1 | 0.2604 ns | 0.2836 ns | 0.918 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | H: 0.5384 ns, 42.01 fF, B0C1 | 0.4975 ns | 0.5463 ns | 0.911 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.0718 ns, 3.00 fF, B0C1 | 0.1763 ns | 0.1875 ns | 0.941 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.2313 ns, 13.01 fF, B0C1 | 0.2604 ns | 0.2836 ns | 0.918 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | H: 0.5384 ns, 42.01 fF, B1C0 | 0.4371 ns | 0.4892 ns | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.0719 ns, 3.00 fF, B1C0 | 0.0994 ns | 0.1155 ns | 0.861 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.2316 ns, 13.01 fF, B1C0 | 0.1949 ns | 0.2146 ns | 0.908 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.5504 ns, 42.01 fF, B0C1 | 0.6657 ns | 0.6328 ns | 1.052 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0719 ns, 3.00 fF, B0C1 | 0.1837 ns | 0.174 ns | 1.056 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.2335 ns, 13.01 fF, B0C1 | 0.3082 ns | 0.2721 ns | 1.133 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | H: 0.5504 ns, 42.01 fF, B0C1 | 0.6657 ns | 0.6328 ns | 1.052 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.0719 ns, 3.00 fF, B0C1 | 0.1837 ns | 0.174 ns | 1.056 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.2335 ns, 13.01 fF, B0C1 | 0.3082 ns | 0.2721 ns | 1.133 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | H: 0.5504 ns, 42.01 fF, B1C0 | 0.6159 ns | 0.5822 ns | 1.058 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.0718 ns, 3.00 fF, B1C0 | 0.1395 ns | 0.1298 ns | 1.075 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.2331 ns, 13.01 fF, B1C0 | 0.2614 ns | 0.225 ns | 1.162 | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.5384 ns, 42.01 fF, B1C0 | 63.38 fJ | 71.2 fJ | 0.890 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0719 ns, 3.00 fF, B1C0 | 31.12 fJ | 35.08 fJ | 0.887 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2316 ns, 13.01 fF, B1C0 | 39.03 fJ | 44.06 fJ | 0.886 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.5504 ns, 42.01 fF, B0C1 | 63.84 fJ | 73.08 fJ | 0.874 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0719 ns, 3.00 fF, B0C1 | 31.59 fJ | 36.24 fJ | 0.872 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2335 ns, 13.01 fF, B0C1 | 39.33 fJ | 45.28 fJ | 0.869 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 127.2 fJ | 144.3 fJ | 0.882 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 62.71 fJ | 71.32 fJ | 0.879 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 78.36 fJ | 89.34 fJ | 0.877 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.5504 ns, 40.61 fF, B1C0 | 0.4374 ns | 0.4976 ns | 0.879 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0718 ns, 2.65 fF, B1C0 | 0.07149 ns | 0.08753 ns | 0.817 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2331 ns, 11.61 fF, B1C0 | 0.1834 ns | 0.2051 ns | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | H: 0.5504 ns, 40.61 fF, B0C1 | 0.433 ns | 0.4905 ns | 0.883 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.0719 ns, 2.65 fF, B0C1 | 0.0692 ns | 0.08158 ns | 0.848 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.2335 ns, 11.61 fF, B0C1 | 0.1801 ns | 0.1965 ns | 0.917 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | H: 0.5504 ns, 40.61 fF, B1C0 | 0.4374 ns | 0.4976 ns | 0.879 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.0718 ns, 2.65 fF, B1C0 | 0.07149 ns | 0.08753 ns | 0.817 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.2331 ns, 11.61 fF, B1C0 | 0.1834 ns | 0.2051 ns | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.5384 ns, 40.62 fF, B1C0 | 1.181 ns | 1.243 ns | 0.950 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0719 ns, 2.65 fF, B1C0 | 0.3338 ns | 0.3526 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2316 ns, 11.62 fF, B1C0 | 0.5562 ns | 0.5635 ns | 0.987 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | H: 0.5384 ns, 40.61 fF, B0C1 | 1.153 ns | 1.212 ns | 0.951 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.0718 ns, 2.65 fF, B0C1 | 0.3128 ns | 0.326 ns | 0.960 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.2313 ns, 11.61 fF, B0C1 | 0.5303 ns | 0.5394 ns | 0.983 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | H: 0.5384 ns, 40.62 fF, B1C0 | 1.181 ns | 1.243 ns | 0.950 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.0719 ns, 2.65 fF, B1C0 | 0.3338 ns | 0.3526 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.2316 ns, 11.62 fF, B1C0 | 0.5562 ns | 0.5635 ns | 0.987 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.5504 ns, 40.61 fF, B1C0 | 0.4918 ns | 0.5661 ns | 0.869 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0718 ns, 2.65 fF, B1C0 | 0.1734 ns | 0.1994 ns | 0.870 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2331 ns, 11.61 fF, B1C0 | 0.253 ns | 0.2922 ns | 0.866 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | H: 0.5504 ns, 40.61 fF, B0C1 | 0.43 ns | 0.4942 ns | 0.870 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.0719 ns, 2.65 fF, B0C1 | 0.09365 ns | 0.111 ns | 0.843 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.2335 ns, 11.61 fF, B0C1 | 0.1852 ns | 0.2097 ns | 0.883 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | H: 0.5504 ns, 40.61 fF, B1C0 | 0.4918 ns | 0.5661 ns | 0.869 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.0718 ns, 2.65 fF, B1C0 | 0.1734 ns | 0.1994 ns | 0.870 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.2331 ns, 11.61 fF, B1C0 | 0.253 ns | 0.2922 ns | 0.866 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.5384 ns, 40.62 fF, B1C0 | 0.6418 ns | 0.6128 ns | 1.047 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0719 ns, 2.65 fF, B1C0 | 0.172 ns | 0.1635 ns | 1.052 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2316 ns, 11.62 fF, B1C0 | 0.2839 ns | 0.2516 ns | 1.128 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | H: 0.5384 ns, 40.61 fF, B0C1 | 0.5927 ns | 0.5629 ns | 1.053 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.0718 ns, 2.65 fF, B0C1 | 0.1293 ns | 0.1202 ns | 1.075 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.2313 ns, 11.61 fF, B0C1 | 0.2385 ns | 0.2058 ns | 1.159 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | H: 0.5384 ns, 40.62 fF, B1C0 | 0.6418 ns | 0.6128 ns | 1.047 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.0719 ns, 2.65 fF, B1C0 | 0.172 ns | 0.1635 ns | 1.052 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.2316 ns, 11.62 fF, B1C0 | 0.2839 ns | 0.2516 ns | 1.128 | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N | capacitance |  | larger of rise and fall | 5.441 fF | 5.44 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | fall_capacitance |  | largest over every state and point | 5.44 fF | 5.44 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | rise_capacitance |  | largest over every state and point | 5.441 fF | 5.44 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B | capacitance |  | larger of rise and fall | 11.25 fF | 11.25 fF | 1.000 | pass |
| dcvs_maj3_x2 | B | fall_capacitance |  | largest over every state and point | 10.88 fF | 10.83 fF | 1.005 | pass |
| dcvs_maj3_x2 | B | rise_capacitance |  | largest over every state and point | 11.25 fF | 11.25 fF | 1.000 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; H: 0.5815 ns, 42.01 fF, A0C1 | 0.4715 ns | 0.5095 ns | 0.925 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.0906 ns, 3.00 fF, A0C1 | 0.1153 ns | 0.1241 ns | 0.930 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.2735 ns, 13.01 fF, A0C1 | 0.2314 ns | 0.2422 ns | 0.956 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | H: 0.5815 ns, 42.01 fF, A0C1 | 0.4715 ns | 0.5095 ns | 0.925 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.0906 ns, 3.00 fF, A0C1 | 0.1153 ns | 0.1241 ns | 0.930 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.2735 ns, 13.01 fF, A0C1 | 0.2314 ns | 0.2422 ns | 0.956 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | H: 0.5859 ns, 42.01 fF, A1C0 | 0.3707 ns | 0.412 ns | 0.900 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.0954 ns, 3.00 fF, A1C0 | 0.07052 ns | 0.07902 ns | 0.892 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.2803 ns, 13.01 fF, A1C0 | 0.1757 ns | 0.1805 ns | 0.973 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; H: 0.6090 ns, 42.01 fF, A1C0 | 1.213 ns | 1.23 ns | 0.986 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.1018 ns, 3.00 fF, A0C1 | 0.3545 ns | 0.3466 ns | 1.023 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.2919 ns, 13.01 fF, A1C0 | 0.5935 ns | 0.5648 ns | 1.051 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | H: 0.6113 ns, 42.01 fF, A0C1 | 1.116 ns | 1.133 ns | 0.985 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.1018 ns, 3.00 fF, A0C1 | 0.3545 ns | 0.3466 ns | 1.023 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.2959 ns, 13.01 fF, A0C1 | 0.5802 ns | 0.5409 ns | 1.073 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | H: 0.6090 ns, 42.01 fF, A1C0 | 1.213 ns | 1.23 ns | 0.986 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.0975 ns, 3.00 fF, A1C0 | 0.347 ns | 0.3443 ns | 1.008 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.2919 ns, 13.01 fF, A1C0 | 0.5915 ns | 0.5648 ns | 1.047 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; H: 0.5815 ns, 42.01 fF, A0C1 | 0.4881 ns | 0.5152 ns | 0.948 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.0906 ns, 3.00 fF, A0C1 | 0.1793 ns | 0.1835 ns | 0.977 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.2735 ns, 13.01 fF, A0C1 | 0.2535 ns | 0.2738 ns | 0.926 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | H: 0.5815 ns, 42.01 fF, A0C1 | 0.4881 ns | 0.5152 ns | 0.948 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.0906 ns, 3.00 fF, A0C1 | 0.1793 ns | 0.1835 ns | 0.977 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.2735 ns, 13.01 fF, A0C1 | 0.2535 ns | 0.2738 ns | 0.926 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | H: 0.5859 ns, 42.01 fF, A1C0 | 0.3091 ns | 0.3511 ns | 0.881 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.0954 ns, 3.00 fF, A1C0 | 0.0595 ns | 0.07078 ns | 0.841 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.2803 ns, 13.01 fF, A1C0 | 0.1403 ns | 0.1533 ns | 0.916 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; H: 0.6113 ns, 42.01 fF, A0C1 | 0.6981 ns | 0.6641 ns | 1.051 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.1018 ns, 3.00 fF, A0C1 | 0.2254 ns | 0.2162 ns | 1.042 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.2959 ns, 13.01 fF, A0C1 | 0.3491 ns | 0.3123 ns | 1.118 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | H: 0.6113 ns, 42.01 fF, A0C1 | 0.6981 ns | 0.6641 ns | 1.051 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.1018 ns, 3.00 fF, A0C1 | 0.2254 ns | 0.2162 ns | 1.042 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.2959 ns, 13.01 fF, A0C1 | 0.3491 ns | 0.3123 ns | 1.118 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | H: 0.6090 ns, 42.01 fF, A1C0 | 0.6174 ns | 0.5854 ns | 1.055 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.0975 ns, 3.00 fF, A1C0 | 0.1403 ns | 0.1328 ns | 1.056 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.2919 ns, 13.01 fF, A1C0 | 0.2621 ns | 0.2292 ns | 1.143 | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.5859 ns, 42.01 fF, A1C0 | 65.83 fJ | 70.13 fJ | 0.939 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0954 ns, 3.00 fF, A1C0 | 35.88 fJ | 38.38 fJ | 0.935 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2803 ns, 13.01 fF, A1C0 | 44.07 fJ | 46.71 fJ | 0.943 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.6113 ns, 42.01 fF, A0C1 | 64.44 fJ | 68.86 fJ | 0.936 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1018 ns, 3.00 fF, A0C1 | 34.23 fJ | 36.8 fJ | 0.930 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2959 ns, 13.01 fF, A0C1 | 42.64 fJ | 45.25 fJ | 0.942 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 130.3 fJ | 139 fJ | 0.937 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 70.11 fJ | 75.18 fJ | 0.933 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 86.71 fJ | 91.96 fJ | 0.943 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; H: 0.6090 ns, 40.61 fF, A1C0 | 0.4736 ns | 0.5162 ns | 0.918 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0975 ns, 2.65 fF, A1C0 | 0.1135 ns | 0.1245 ns | 0.911 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2919 ns, 11.61 fF, A1C0 | 0.2302 ns | 0.2421 ns | 0.951 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | H: 0.6113 ns, 40.61 fF, A0C1 | 0.3745 ns | 0.4173 ns | 0.898 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.1018 ns, 2.65 fF, A0C1 | 0.07162 ns | 0.07883 ns | 0.909 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.2959 ns, 11.61 fF, A0C1 | 0.1761 ns | 0.1806 ns | 0.975 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | H: 0.6090 ns, 40.61 fF, A1C0 | 0.4736 ns | 0.5162 ns | 0.918 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.0975 ns, 2.65 fF, A1C0 | 0.1135 ns | 0.1245 ns | 0.911 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.2919 ns, 11.61 fF, A1C0 | 0.2302 ns | 0.2421 ns | 0.951 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; H: 0.5815 ns, 40.61 fF, A0C1 | 1.187 ns | 1.219 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0906 ns, 2.65 fF, A0C1 | 0.3528 ns | 0.3529 ns | 1.000 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2735 ns, 11.61 fF, A0C1 | 0.572 ns | 0.566 ns | 1.011 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | H: 0.5815 ns, 40.61 fF, A0C1 | 1.187 ns | 1.219 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.0906 ns, 2.65 fF, A0C1 | 0.352 ns | 0.3529 ns | 0.998 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.2735 ns, 11.61 fF, A0C1 | 0.5711 ns | 0.566 ns | 1.009 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | H: 0.5859 ns, 40.62 fF, A1C0 | 1.091 ns | 1.125 ns | 0.969 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.0954 ns, 2.65 fF, A1C0 | 0.3518 ns | 0.3507 ns | 1.003 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.2803 ns, 11.62 fF, A1C0 | 0.5577 ns | 0.54 ns | 1.033 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; H: 0.6090 ns, 40.61 fF, A1C0 | 0.4747 ns | 0.5187 ns | 0.915 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0975 ns, 2.65 fF, A1C0 | 0.1607 ns | 0.171 ns | 0.940 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2919 ns, 11.61 fF, A1C0 | 0.2354 ns | 0.2664 ns | 0.883 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | H: 0.6113 ns, 40.61 fF, A0C1 | 0.3079 ns | 0.3551 ns | 0.867 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.1018 ns, 2.65 fF, A0C1 | 0.05687 ns | 0.06904 ns | 0.824 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.2959 ns, 11.61 fF, A0C1 | 0.1374 ns | 0.1529 ns | 0.898 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | H: 0.6090 ns, 40.61 fF, A1C0 | 0.4747 ns | 0.5187 ns | 0.915 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.0975 ns, 2.65 fF, A1C0 | 0.1607 ns | 0.171 ns | 0.940 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.2919 ns, 11.61 fF, A1C0 | 0.2354 ns | 0.2664 ns | 0.883 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; H: 0.5859 ns, 40.62 fF, A1C0 | 0.6744 ns | 0.6443 ns | 1.047 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0954 ns, 2.65 fF, A1C0 | 0.2134 ns | 0.2052 ns | 1.040 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2803 ns, 11.62 fF, A1C0 | 0.3247 ns | 0.2918 ns | 1.113 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | H: 0.5815 ns, 40.61 fF, A0C1 | 0.5935 ns | 0.5643 ns | 1.052 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.0906 ns, 2.65 fF, A0C1 | 0.1291 ns | 0.121 ns | 1.068 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.2735 ns, 11.61 fF, A0C1 | 0.2383 ns | 0.2081 ns | 1.145 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | H: 0.5859 ns, 40.62 fF, A1C0 | 0.6744 ns | 0.6443 ns | 1.047 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.0954 ns, 2.65 fF, A1C0 | 0.2134 ns | 0.2052 ns | 1.040 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.2803 ns, 11.62 fF, A1C0 | 0.3247 ns | 0.2918 ns | 1.113 | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N | capacitance |  | larger of rise and fall | 11 fF | 10.67 fF | 1.031 | pass |
| dcvs_maj3_x2 | B_N | fall_capacitance |  | largest over every state and point | 10.61 fF | 10.54 fF | 1.006 | pass |
| dcvs_maj3_x2 | B_N | rise_capacitance |  | largest over every state and point | 11 fF | 10.67 fF | 1.031 | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C | capacitance |  | larger of rise and fall | 4.87 fF | 4.873 fF | 1.000 | pass |
| dcvs_maj3_x2 | C | fall_capacitance |  | largest over every state and point | 4.711 fF | 4.687 fF | 1.005 | pass |
| dcvs_maj3_x2 | C | rise_capacitance |  | largest over every state and point | 4.87 fF | 4.873 fF | 1.000 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; H: 0.5481 ns, 42.01 fF, A0B1 | 0.4552 ns | 0.4671 ns | 0.975 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; S: 0.0756 ns, 3.00 fF, A0B1 | 0.125 ns | 0.1195 ns | 1.046 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; W: 0.2402 ns, 13.01 fF, A0B1 | 0.2291 ns | 0.2214 ns | 1.035 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | H: 0.5481 ns, 42.01 fF, A0B1 | 0.4552 ns | 0.4671 ns | 0.975 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.0756 ns, 3.00 fF, A0B1 | 0.125 ns | 0.1195 ns | 1.046 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.2402 ns, 13.01 fF, A0B1 | 0.2291 ns | 0.2214 ns | 1.035 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | H: 0.5469 ns, 42.01 fF, A1B0 | 0.3586 ns | 0.3829 ns | 0.937 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.0759 ns, 3.00 fF, A1B0 | 0.07993 ns | 0.08182 ns | 0.977 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.2392 ns, 13.01 fF, A1B0 | 0.1701 ns | 0.1709 ns | 0.995 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; H: 0.5646 ns, 42.01 fF, A1B0 | 1.244 ns | 1.23 ns | 1.011 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; S: 0.0779 ns, 3.00 fF, A1B0 | 0.4 ns | 0.3966 ns | 1.009 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; W: 0.2469 ns, 13.01 fF, A1B0 | 0.6337 ns | 0.5925 ns | 1.070 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | H: 0.5628 ns, 42.01 fF, A0B1 | 1.115 ns | 1.118 ns | 0.997 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.0780 ns, 3.00 fF, A0B1 | 0.3756 ns | 0.3736 ns | 1.005 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.2454 ns, 13.01 fF, A0B1 | 0.5865 ns | 0.5541 ns | 1.058 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | H: 0.5646 ns, 42.01 fF, A1B0 | 1.244 ns | 1.23 ns | 1.011 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.0779 ns, 3.00 fF, A1B0 | 0.4 ns | 0.3966 ns | 1.009 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.2469 ns, 13.01 fF, A1B0 | 0.6337 ns | 0.5925 ns | 1.070 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; H: 0.5481 ns, 42.01 fF, A0B1 | 0.412 ns | 0.4171 ns | 0.988 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; S: 0.0756 ns, 3.00 fF, A0B1 | 0.1049 ns | 0.1042 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; W: 0.2402 ns, 13.01 fF, A0B1 | 0.1805 ns | 0.176 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | H: 0.5481 ns, 42.01 fF, A0B1 | 0.412 ns | 0.4171 ns | 0.988 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.0756 ns, 3.00 fF, A0B1 | 0.1049 ns | 0.1042 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.2402 ns, 13.01 fF, A0B1 | 0.1805 ns | 0.176 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | H: 0.5469 ns, 42.01 fF, A1B0 | 0.2721 ns | 0.2904 ns | 0.937 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.0759 ns, 3.00 fF, A1B0 | 0.04928 ns | 0.0545 ns | 0.904 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.2392 ns, 13.01 fF, A1B0 | 0.113 ns | 0.1147 ns | 0.985 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; H: 0.5628 ns, 42.01 fF, A0B1 | 0.6983 ns | 0.667 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; S: 0.0780 ns, 3.00 fF, A0B1 | 0.2254 ns | 0.2159 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; W: 0.2454 ns, 13.01 fF, A0B1 | 0.3491 ns | 0.3141 ns | 1.111 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | H: 0.5628 ns, 42.01 fF, A0B1 | 0.6983 ns | 0.667 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.0780 ns, 3.00 fF, A0B1 | 0.2254 ns | 0.2159 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.2454 ns, 13.01 fF, A0B1 | 0.3491 ns | 0.3141 ns | 1.111 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | H: 0.5646 ns, 42.01 fF, A1B0 | 0.6655 ns | 0.6321 ns | 1.053 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.0779 ns, 3.00 fF, A1B0 | 0.1837 ns | 0.1738 ns | 1.057 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.2469 ns, 13.01 fF, A1B0 | 0.3081 ns | 0.2714 ns | 1.135 | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.5469 ns, 42.01 fF, A1B0 | 69.2 fJ | 67.51 fJ | 1.025 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0759 ns, 3.00 fF, A1B0 | 38.35 fJ | 38.91 fJ | 0.986 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2392 ns, 13.01 fF, A1B0 | 45.63 fJ | 46.06 fJ | 0.991 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.5628 ns, 42.01 fF, A0B1 | 69.01 fJ | 68.58 fJ | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0780 ns, 3.00 fF, A0B1 | 37.88 fJ | 39.78 fJ | 0.952 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2454 ns, 13.01 fF, A0B1 | 45.25 fJ | 46.85 fJ | 0.966 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 138.2 fJ | 136.1 fJ | 1.016 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 76.23 fJ | 78.7 fJ | 0.969 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 90.88 fJ | 92.91 fJ | 0.978 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; H: 0.5646 ns, 40.61 fF, A1B0 | 0.4514 ns | 0.4779 ns | 0.945 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; S: 0.0779 ns, 2.65 fF, A1B0 | 0.1218 ns | 0.1284 ns | 0.948 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; W: 0.2469 ns, 11.61 fF, A1B0 | 0.2225 ns | 0.2292 ns | 0.971 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | H: 0.5628 ns, 40.61 fF, A0B1 | 0.3576 ns | 0.3884 ns | 0.921 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.0780 ns, 2.65 fF, A0B1 | 0.07834 ns | 0.08426 ns | 0.930 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.2454 ns, 11.61 fF, A0B1 | 0.166 ns | 0.1728 ns | 0.961 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | H: 0.5646 ns, 40.61 fF, A1B0 | 0.4514 ns | 0.4779 ns | 0.945 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.0779 ns, 2.65 fF, A1B0 | 0.1218 ns | 0.1284 ns | 0.948 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.2469 ns, 11.61 fF, A1B0 | 0.2225 ns | 0.2292 ns | 0.971 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; H: 0.5481 ns, 40.62 fF, A0B1 | 1.213 ns | 1.206 ns | 1.005 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; S: 0.0756 ns, 2.65 fF, A0B1 | 0.392 ns | 0.3803 ns | 1.031 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; W: 0.2402 ns, 11.62 fF, A0B1 | 0.6061 ns | 0.5743 ns | 1.055 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | H: 0.5481 ns, 40.62 fF, A0B1 | 1.213 ns | 1.206 ns | 1.005 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.0756 ns, 2.65 fF, A0B1 | 0.392 ns | 0.3803 ns | 1.031 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.2402 ns, 11.62 fF, A0B1 | 0.6061 ns | 0.5743 ns | 1.055 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | H: 0.5469 ns, 40.62 fF, A1B0 | 1.086 ns | 1.099 ns | 0.988 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.0759 ns, 2.65 fF, A1B0 | 0.3665 ns | 0.3641 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.2392 ns, 11.62 fF, A1B0 | 0.5609 ns | 0.5411 ns | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; H: 0.5646 ns, 40.61 fF, A1B0 | 0.4023 ns | 0.4124 ns | 0.976 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; S: 0.0779 ns, 2.65 fF, A1B0 | 0.0976 ns | 0.0984 ns | 0.992 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; W: 0.2469 ns, 11.61 fF, A1B0 | 0.168 ns | 0.1664 ns | 1.009 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | H: 0.5628 ns, 40.61 fF, A0B1 | 0.2687 ns | 0.2899 ns | 0.927 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.0780 ns, 2.65 fF, A0B1 | 0.04546 ns | 0.05116 ns | 0.889 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.2454 ns, 11.61 fF, A0B1 | 0.1072 ns | 0.1102 ns | 0.973 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | H: 0.5646 ns, 40.61 fF, A1B0 | 0.4023 ns | 0.4124 ns | 0.976 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.0779 ns, 2.65 fF, A1B0 | 0.0976 ns | 0.0984 ns | 0.992 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.2469 ns, 11.61 fF, A1B0 | 0.168 ns | 0.1664 ns | 1.009 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; H: 0.5469 ns, 40.62 fF, A1B0 | 0.6745 ns | 0.6459 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; S: 0.0759 ns, 2.65 fF, A1B0 | 0.2134 ns | 0.2049 ns | 1.041 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; W: 0.2392 ns, 11.62 fF, A1B0 | 0.3247 ns | 0.293 ns | 1.108 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | H: 0.5481 ns, 40.62 fF, A0B1 | 0.6415 ns | 0.6119 ns | 1.048 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.0756 ns, 2.65 fF, A0B1 | 0.172 ns | 0.1633 ns | 1.053 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.2402 ns, 11.62 fF, A0B1 | 0.2838 ns | 0.251 ns | 1.131 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | H: 0.5469 ns, 40.62 fF, A1B0 | 0.6745 ns | 0.6459 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.0759 ns, 2.65 fF, A1B0 | 0.2134 ns | 0.2049 ns | 1.041 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.2392 ns, 11.62 fF, A1B0 | 0.3247 ns | 0.293 ns | 1.108 | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N | capacitance |  | larger of rise and fall | 4.912 fF | 4.779 fF | 1.028 | pass |
| dcvs_maj3_x2 | C_N | fall_capacitance |  | largest over every state and point | 4.751 fF | 4.722 fF | 1.006 | pass |
| dcvs_maj3_x2 | C_N | rise_capacitance |  | largest over every state and point | 4.912 fF | 4.779 fF | 1.028 | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 1.271 nW | 1.271 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 1.271 nW | 1.271 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 1.625 nW | 1.625 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 1.54 nW | 1.54 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 1.54 nW | 1.54 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 1.625 nW | 1.625 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 1.271 nW | 1.271 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 1.271 nW | 1.271 nW | 1.000 | pass |
| dcvs_nand2_x1 | A | capacitance |  | larger of rise and fall | 3.002 fF | 3.002 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | fall_capacitance |  | largest over every state and point | 3.002 fF | 3.002 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | rise_capacitance |  | largest over every state and point | 3.002 fF | 3.002 fF | 1.000 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; H: 0.5282 ns, 42.01 fF, B1 | 0.8214 ns | 0.9451 ns | 0.869 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.0615 ns, 3.00 fF, B1 | 0.1282 ns | 0.1531 ns | 0.837 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.2108 ns, 13.01 fF, B1 | 0.319 ns | 0.3521 ns | 0.906 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | H: 0.5282 ns, 42.01 fF, B1 | 0.8214 ns | 0.9451 ns | 0.869 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0615 ns, 3.00 fF, B1 | 0.1282 ns | 0.1531 ns | 0.837 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2108 ns, 13.01 fF, B1 | 0.319 ns | 0.3521 ns | 0.906 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; H: 0.5123 ns, 42.01 fF, B1 | 2.062 ns | 2.1 ns | 0.982 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.0597 ns, 3.00 fF, B1 | 0.4667 ns | 0.5017 ns | 0.930 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.2050 ns, 13.01 fF, B1 | 0.8511 ns | 0.8084 ns | 1.053 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | H: 0.5123 ns, 42.01 fF, B1 | 2.062 ns | 2.1 ns | 0.982 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0597 ns, 3.00 fF, B1 | 0.4667 ns | 0.5017 ns | 0.930 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.2050 ns, 13.01 fF, B1 | 0.8511 ns | 0.8084 ns | 1.053 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; H: 0.5282 ns, 42.01 fF, B1 | 1.062 ns | 1.131 ns | 0.939 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.0615 ns, 3.00 fF, B1 | 0.2513 ns | 0.2899 ns | 0.867 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.2108 ns, 13.01 fF, B1 | 0.4397 ns | 0.4556 ns | 0.965 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | H: 0.5282 ns, 42.01 fF, B1 | 1.062 ns | 1.131 ns | 0.939 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0615 ns, 3.00 fF, B1 | 0.2513 ns | 0.2899 ns | 0.867 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2108 ns, 13.01 fF, B1 | 0.4397 ns | 0.4556 ns | 0.965 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; H: 0.5123 ns, 42.01 fF, B1 | 0.8871 ns | 0.8305 ns | 1.068 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.0597 ns, 3.00 fF, B1 | 0.126 ns | 0.1102 ns | 1.143 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.2050 ns, 13.01 fF, B1 | 0.3207 ns | 0.2614 ns | 1.227 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | H: 0.5123 ns, 42.01 fF, B1 | 0.8871 ns | 0.8305 ns | 1.068 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0597 ns, 3.00 fF, B1 | 0.126 ns | 0.1102 ns | 1.143 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.2050 ns, 13.01 fF, B1 | 0.3207 ns | 0.2614 ns | 1.227 | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.5282 ns, 42.01 fF, B1 | 63.35 fJ | 67.94 fJ | 0.932 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0615 ns, 3.00 fF, B1 | 21.82 fJ | 25.01 fJ | 0.872 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2108 ns, 13.01 fF, B1 | 30.88 fJ | 33.47 fJ | 0.923 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.5123 ns, 42.01 fF, B1 | 63.37 fJ | 67.37 fJ | 0.941 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0597 ns, 3.00 fF, B1 | 25.44 fJ | 29.29 fJ | 0.868 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2050 ns, 13.01 fF, B1 | 31.66 fJ | 34.23 fJ | 0.925 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 126.7 fJ | 135.3 fJ | 0.936 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 47.26 fJ | 54.3 fJ | 0.870 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 62.54 fJ | 67.69 fJ | 0.924 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; H: 0.5123 ns, 40.61 fF, B1 | 0.8127 ns | 0.925 ns | 0.879 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0597 ns, 2.65 fF, B1 | 0.168 ns | 0.2031 ns | 0.827 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.2050 ns, 11.61 fF, B1 | 0.3202 ns | 0.3622 ns | 0.884 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.5123 ns, 40.61 fF, B1 | 0.8127 ns | 0.925 ns | 0.879 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0597 ns, 2.65 fF, B1 | 0.168 ns | 0.2031 ns | 0.827 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.2050 ns, 11.61 fF, B1 | 0.3202 ns | 0.3622 ns | 0.884 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; H: 0.5282 ns, 40.61 fF, B1 | 2.005 ns | 2.109 ns | 0.951 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0615 ns, 2.65 fF, B1 | 0.4019 ns | 0.4377 ns | 0.918 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2108 ns, 11.61 fF, B1 | 0.7829 ns | 0.7897 ns | 0.991 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.5282 ns, 40.61 fF, B1 | 2.005 ns | 2.109 ns | 0.951 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0615 ns, 2.65 fF, B1 | 0.4019 ns | 0.4377 ns | 0.918 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2108 ns, 11.61 fF, B1 | 0.7829 ns | 0.7897 ns | 0.991 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; H: 0.5123 ns, 40.61 fF, B1 | 1.06 ns | 1.138 ns | 0.931 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0597 ns, 2.65 fF, B1 | 0.3234 ns | 0.3704 ns | 0.873 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.2050 ns, 11.61 fF, B1 | 0.4506 ns | 0.485 ns | 0.929 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.5123 ns, 40.61 fF, B1 | 1.06 ns | 1.138 ns | 0.931 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0597 ns, 2.65 fF, B1 | 0.3234 ns | 0.3704 ns | 0.873 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.2050 ns, 11.61 fF, B1 | 0.4506 ns | 0.485 ns | 0.929 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; H: 0.5282 ns, 40.61 fF, B1 | 0.8772 ns | 0.8279 ns | 1.060 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0615 ns, 2.65 fF, B1 | 0.1367 ns | 0.1233 ns | 1.109 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2108 ns, 11.61 fF, B1 | 0.311 ns | 0.2594 ns | 1.199 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.5282 ns, 40.61 fF, B1 | 0.8772 ns | 0.8279 ns | 1.060 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0615 ns, 2.65 fF, B1 | 0.1367 ns | 0.1233 ns | 1.109 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2108 ns, 11.61 fF, B1 | 0.311 ns | 0.2594 ns | 1.199 | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 2.654 fF | 2.654 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N | fall_capacitance |  | largest over every state and point | 2.654 fF | 2.654 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N | rise_capacitance |  | largest over every state and point | 2.654 fF | 2.654 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B | capacitance |  | larger of rise and fall | 2.745 fF | 2.745 fF | 1.000 | pass |
| dcvs_nand2_x1 | B | fall_capacitance |  | largest over every state and point | 2.618 fF | 2.596 fF | 1.008 | pass |
| dcvs_nand2_x1 | B | rise_capacitance |  | largest over every state and point | 2.745 fF | 2.745 fF | 1.000 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; H: 0.5374 ns, 42.01 fF, A1 | 0.8387 ns | 0.9119 ns | 0.920 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.0630 ns, 3.00 fF, A1 | 0.156 ns | 0.1709 ns | 0.913 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.2201 ns, 13.01 fF, A1 | 0.3445 ns | 0.3584 ns | 0.961 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | H: 0.5374 ns, 42.01 fF, A1 | 0.8387 ns | 0.9119 ns | 0.920 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0630 ns, 3.00 fF, A1 | 0.156 ns | 0.1709 ns | 0.913 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2201 ns, 13.01 fF, A1 | 0.3445 ns | 0.3584 ns | 0.961 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; H: 0.5139 ns, 42.01 fF, A1 | 1.399 ns | 1.436 ns | 0.975 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.0603 ns, 3.00 fF, A1 | 0.2788 ns | 0.273 ns | 1.021 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.2068 ns, 13.01 fF, A1 | 0.5837 ns | 0.5427 ns | 1.075 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | H: 0.5139 ns, 42.01 fF, A1 | 1.399 ns | 1.436 ns | 0.975 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0603 ns, 3.00 fF, A1 | 0.2788 ns | 0.273 ns | 1.021 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.2068 ns, 13.01 fF, A1 | 0.5837 ns | 0.5427 ns | 1.075 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; H: 0.5374 ns, 42.01 fF, A1 | 1.065 ns | 1.074 ns | 0.992 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.0630 ns, 3.00 fF, A1 | 0.2591 ns | 0.2753 ns | 0.941 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.2201 ns, 13.01 fF, A1 | 0.4427 ns | 0.4273 ns | 1.036 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | H: 0.5374 ns, 42.01 fF, A1 | 1.065 ns | 1.074 ns | 0.992 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0630 ns, 3.00 fF, A1 | 0.2591 ns | 0.2753 ns | 0.941 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2201 ns, 13.01 fF, A1 | 0.4427 ns | 0.4273 ns | 1.036 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; H: 0.5139 ns, 42.01 fF, A1 | 0.8393 ns | 0.7918 ns | 1.060 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.0603 ns, 3.00 fF, A1 | 0.1416 ns | 0.1272 ns | 1.113 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.2068 ns, 13.01 fF, A1 | 0.3217 ns | 0.2692 ns | 1.195 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | H: 0.5139 ns, 42.01 fF, A1 | 0.8393 ns | 0.7918 ns | 1.060 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0603 ns, 3.00 fF, A1 | 0.1416 ns | 0.1272 ns | 1.113 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.2068 ns, 13.01 fF, A1 | 0.3217 ns | 0.2692 ns | 1.195 | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.5374 ns, 42.01 fF, A1 | 65.01 fJ | 64.81 fJ | 1.003 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0630 ns, 3.00 fF, A1 | 24.3 fJ | 24.36 fJ | 0.997 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2201 ns, 13.01 fF, A1 | 32.78 fJ | 31.94 fJ | 1.026 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.5139 ns, 42.01 fF, A1 | 42.94 fJ | 47.04 fJ | 0.913 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0603 ns, 3.00 fF, A1 | 15.68 fJ | 17.72 fJ | 0.885 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.2068 ns, 13.01 fF, A1 | 22.63 fJ | 24.95 fJ | 0.907 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 107.9 fJ | 111.9 fJ | 0.965 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 39.98 fJ | 42.08 fJ | 0.950 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 55.41 fJ | 56.89 fJ | 0.974 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; H: 0.5139 ns, 40.61 fF, A1 | 0.4857 ns | 0.5598 ns | 0.868 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0603 ns, 2.65 fF, A1 | 0.0688 ns | 0.07758 ns | 0.887 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.2068 ns, 11.61 fF, A1 | 0.1896 ns | 0.2081 ns | 0.911 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.5139 ns, 40.61 fF, A1 | 0.4857 ns | 0.5598 ns | 0.868 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0603 ns, 2.65 fF, A1 | 0.0688 ns | 0.07758 ns | 0.887 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.2068 ns, 11.61 fF, A1 | 0.1896 ns | 0.2081 ns | 0.911 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; H: 0.5374 ns, 40.61 fF, A1 | 2.03 ns | 2.067 ns | 0.982 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0630 ns, 2.65 fF, A1 | 0.4354 ns | 0.4509 ns | 0.966 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2201 ns, 11.61 fF, A1 | 0.8138 ns | 0.7904 ns | 1.030 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.5374 ns, 40.61 fF, A1 | 2.03 ns | 2.067 ns | 0.982 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0630 ns, 2.65 fF, A1 | 0.4354 ns | 0.4509 ns | 0.966 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2201 ns, 11.61 fF, A1 | 0.8138 ns | 0.7904 ns | 1.030 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; H: 0.5139 ns, 40.61 fF, A1 | 0.4119 ns | 0.4804 ns | 0.857 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0603 ns, 2.65 fF, A1 | 0.06732 ns | 0.07808 ns | 0.862 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.2068 ns, 11.61 fF, A1 | 0.1559 ns | 0.1779 ns | 0.876 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.5139 ns, 40.61 fF, A1 | 0.4119 ns | 0.4804 ns | 0.857 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0603 ns, 2.65 fF, A1 | 0.06732 ns | 0.07808 ns | 0.862 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.2068 ns, 11.61 fF, A1 | 0.1559 ns | 0.1779 ns | 0.876 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; H: 0.5374 ns, 40.61 fF, A1 | 0.877 ns | 0.8272 ns | 1.060 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0630 ns, 2.65 fF, A1 | 0.1367 ns | 0.1231 ns | 1.111 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2201 ns, 11.61 fF, A1 | 0.311 ns | 0.2589 ns | 1.201 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.5374 ns, 40.61 fF, A1 | 0.877 ns | 0.8272 ns | 1.060 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0630 ns, 2.65 fF, A1 | 0.1367 ns | 0.1231 ns | 1.111 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2201 ns, 11.61 fF, A1 | 0.311 ns | 0.2589 ns | 1.201 | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 2.525 fF | 2.53 fF | 0.998 | pass |
| dcvs_nand2_x1 | B_N | fall_capacitance |  | largest over every state and point | 2.512 fF | 2.512 fF | 1.000 | pass |
| dcvs_nand2_x1 | B_N | rise_capacitance |  | largest over every state and point | 2.525 fF | 2.53 fF | 0.998 | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.2629 nW | 0.2629 nW | 1.000 | pass |
| dcvs_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.2629 nW | 0.2629 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.3371 nW | 0.3371 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.361 nW | 0.361 nW | 1.000 | pass |
| dsl_nand2_x1 | A | capacitance |  | larger of rise and fall | 21.45 fF | 21.44 fF | 1.000 | pass |
| dsl_nand2_x1 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 21.45 fF | 21.44 fF | 1.000 | pass |
| dsl_nand2_x1 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.009 fF | 2.009 fF | 1.000 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.2447 ns, 1.50 fF, B1 | 0.2275 ns | 0.2276 ns | 0.999 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.2437 ns, 6.00 fF, B1 | 0.2852 ns | 0.3061 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.2447 ns, 1.50 fF, B1 | 0.2275 ns | 0.2276 ns | 0.999 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.2437 ns, 6.00 fF, B1 | 0.2852 ns | 0.3061 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.4092 ns, 1.50 fF, B1 | 0.2213 ns | 0.2199 ns | 1.007 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.3989 ns, 6.00 fF, B1 | 0.261 ns | 0.2762 ns | 0.945 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.4092 ns, 1.50 fF, B1 | 0.2213 ns | 0.2199 ns | 1.007 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.3989 ns, 6.00 fF, B1 | 0.261 ns | 0.2762 ns | 0.945 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.2447 ns, 1.50 fF, B1 | 0.4658 ns | 0.4644 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.2437 ns, 6.00 fF, B1 | 0.5411 ns | 0.5712 ns | 0.947 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.2447 ns, 1.50 fF, B1 | 0.4658 ns | 0.4644 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.2437 ns, 6.00 fF, B1 | 0.5411 ns | 0.5712 ns | 0.947 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.4092 ns, 1.50 fF, B1 | 0.7358 ns | 0.7403 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.3989 ns, 6.00 fF, B1 | 0.9112 ns | 0.9771 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.4092 ns, 1.50 fF, B1 | 0.7358 ns | 0.7403 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.3989 ns, 6.00 fF, B1 | 0.9112 ns | 0.9771 ns | 0.932 | pass |
| dsl_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.2447 ns, 1.50 fF, B1 | 21.29 fJ | 21.33 fJ | 0.998 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2437 ns, 6.00 fF, B1 | 25.08 fJ | 25.44 fJ | 0.986 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.4092 ns, 1.50 fF, B1 | 19.99 fJ | 19.72 fJ | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.3989 ns, 6.00 fF, B1 | 23.7 fJ | 23.5 fJ | 1.009 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 41.28 fJ | 41.04 fJ | 1.006 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 48.78 fJ | 48.94 fJ | 0.997 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.4092 ns, 1.50 fF, B1 | 0.2213 ns | 0.2199 ns | 1.007 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.3989 ns, 6.00 fF, B1 | 0.261 ns | 0.2762 ns | 0.945 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.4092 ns, 1.50 fF, B1 | 0.2213 ns | 0.2199 ns | 1.007 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.3989 ns, 6.00 fF, B1 | 0.261 ns | 0.2762 ns | 0.945 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.2447 ns, 1.50 fF, B1 | 0.2275 ns | 0.2276 ns | 0.999 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.2437 ns, 6.00 fF, B1 | 0.2852 ns | 0.3061 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.2447 ns, 1.50 fF, B1 | 0.2275 ns | 0.2276 ns | 0.999 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.2437 ns, 6.00 fF, B1 | 0.2852 ns | 0.3061 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.4092 ns, 1.50 fF, B1 | 0.7358 ns | 0.7403 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.3989 ns, 6.00 fF, B1 | 0.9112 ns | 0.9771 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.4092 ns, 1.50 fF, B1 | 0.7358 ns | 0.7403 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.3989 ns, 6.00 fF, B1 | 0.9112 ns | 0.9771 ns | 0.932 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.2447 ns, 1.50 fF, B1 | 0.4658 ns | 0.4644 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.2437 ns, 6.00 fF, B1 | 0.5411 ns | 0.5712 ns | 0.947 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.2447 ns, 1.50 fF, B1 | 0.4658 ns | 0.4644 ns | 1.003 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.2437 ns, 6.00 fF, B1 | 0.5411 ns | 0.5712 ns | 0.947 | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 15.77 fF | 15.77 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 15.77 fF | 15.77 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.72 fF | 2.727 fF | 0.997 | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B | capacitance |  | larger of rise and fall | 24.54 fF | 24.54 fF | 1.000 | pass |
| dsl_nand2_x1 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 24.54 fF | 24.54 fF | 1.000 | pass |
| dsl_nand2_x1 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.072 fF | 2.072 fF | 1.000 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.2680 ns, 1.50 fF, A1 | 0.3205 ns | 0.3203 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.2674 ns, 6.00 fF, A1 | 0.3822 ns | 0.4126 ns | 0.926 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.2680 ns, 1.50 fF, A1 | 0.3205 ns | 0.3203 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.2674 ns, 6.00 fF, A1 | 0.3822 ns | 0.4126 ns | 0.926 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.4125 ns, 1.50 fF, A1 | 0.2491 ns | 0.2485 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.4013 ns, 6.00 fF, A1 | 0.2831 ns | 0.2971 ns | 0.953 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.4125 ns, 1.50 fF, A1 | 0.2491 ns | 0.2485 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.4013 ns, 6.00 fF, A1 | 0.2831 ns | 0.2971 ns | 0.953 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.2680 ns, 1.50 fF, A1 | 0.6027 ns | 0.6008 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.2674 ns, 6.00 fF, A1 | 0.6827 ns | 0.6991 ns | 0.977 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.2680 ns, 1.50 fF, A1 | 0.6027 ns | 0.6008 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.2674 ns, 6.00 fF, A1 | 0.6827 ns | 0.6991 ns | 0.977 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.4125 ns, 1.50 fF, A1 | 0.7191 ns | 0.7244 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.4013 ns, 6.00 fF, A1 | 0.8775 ns | 0.9317 ns | 0.942 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.4125 ns, 1.50 fF, A1 | 0.7191 ns | 0.7244 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.4013 ns, 6.00 fF, A1 | 0.8775 ns | 0.9317 ns | 0.942 | pass |
| dsl_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.2680 ns, 1.50 fF, A1 | 25.76 fJ | 25.79 fJ | 0.999 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.2674 ns, 6.00 fF, A1 | 29.95 fJ | 30.34 fJ | 0.987 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.4125 ns, 1.50 fF, A1 | 20.51 fJ | 20.21 fJ | 1.015 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.4013 ns, 6.00 fF, A1 | 24.15 fJ | 23.96 fJ | 1.008 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 46.27 fJ | 46 fJ | 1.006 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 54.1 fJ | 54.3 fJ | 0.996 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.4125 ns, 1.50 fF, A1 | 0.2491 ns | 0.2485 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.4013 ns, 6.00 fF, A1 | 0.2831 ns | 0.2971 ns | 0.953 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.4125 ns, 1.50 fF, A1 | 0.2491 ns | 0.2485 ns | 1.002 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.4013 ns, 6.00 fF, A1 | 0.2831 ns | 0.2971 ns | 0.953 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.2680 ns, 1.50 fF, A1 | 0.3205 ns | 0.3203 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.2674 ns, 6.00 fF, A1 | 0.3822 ns | 0.4126 ns | 0.926 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.2680 ns, 1.50 fF, A1 | 0.3205 ns | 0.3203 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.2674 ns, 6.00 fF, A1 | 0.3822 ns | 0.4126 ns | 0.926 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.4125 ns, 1.50 fF, A1 | 0.7191 ns | 0.7244 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.4013 ns, 6.00 fF, A1 | 0.8775 ns | 0.9317 ns | 0.942 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.4125 ns, 1.50 fF, A1 | 0.7191 ns | 0.7244 ns | 0.993 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.4013 ns, 6.00 fF, A1 | 0.8775 ns | 0.9317 ns | 0.942 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.2680 ns, 1.50 fF, A1 | 0.6027 ns | 0.6008 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.2674 ns, 6.00 fF, A1 | 0.6827 ns | 0.6991 ns | 0.977 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.2680 ns, 1.50 fF, A1 | 0.6027 ns | 0.6008 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.2674 ns, 6.00 fF, A1 | 0.6827 ns | 0.6991 ns | 0.977 | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 15.24 fF | 15.23 fF | 1.001 | pass |
| dsl_nand2_x1 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 15.24 fF | 15.23 fF | 1.001 | pass |
| dsl_nand2_x1 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.828 fF | 2.834 fF | 0.998 | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 1054 nW | 1053 nW | 1.001 | pass |
| dsl_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 1054 nW | 1053 nW | 1.001 | pass |
| dsl_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 1054 nW | 1053 nW | 1.001 | pass |
| dsl_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 1054 nW | 1053 nW | 1.001 | pass |
| library | VREF | voltage_map |  | vref_bias DC operating point | 0.7381 V | 0.7381 V | 1.000 | pass |
| vref_bias | - | cell_leakage_power |  | DC, VREF unloaded | 48.76 nW | 48.76 nW | 1.000 | pass |

## fast: 994 of 994 entries pass, 0 fail (44 benches; 561 rows below)

| kind | entries | fail | worst ratio |
|---|---|---|---|
| capacitance | 42 | 0 | 1.031 |
| delay | 376 | 0 | 0.795 |
| energy_cycle | 38 | 0 | 0.868 |
| energy_event | 76 | 0 | 0.860 |
| leakage | 16 | 0 | 1.003 |
| sense | 68 | 0 | - |
| standing | 1 | 0 | 1.000 |
| transition | 376 | 0 | 1.199 |
| vref | 1 | 0 | 1.000 |

| cell | arc / pin / state | entry | when | point | Liberty | independent | ratio | verdict |
|---|---|---|---|---|---|---|---|---|
| dcvs_maj3_x2 | A | capacitance |  | larger of rise and fall | 5.684 fF | 5.683 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | fall_capacitance |  | largest over every state and point | 5.681 fF | 5.682 fF | 1.000 | pass |
| dcvs_maj3_x2 | A | rise_capacitance |  | largest over every state and point | 5.684 fF | 5.683 fF | 1.000 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; H: 0.2297 ns, 42.75 fF, B0C1 | 0.187 ns | 0.209 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; S: 0.0311 ns, 3.19 fF, B0C1 | 0.03242 ns | 0.03998 ns | 0.811 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | default | worst; W: 0.0986 ns, 13.75 fF, B0C1 | 0.07977 ns | 0.08914 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | H: 0.2297 ns, 42.75 fF, B0C1 | 0.187 ns | 0.209 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | S: 0.0311 ns, 3.19 fF, B0C1 | 0.03242 ns | 0.03998 ns | 0.811 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | !B&B_N&C&!C_N | W: 0.0986 ns, 13.75 fF, B0C1 | 0.07977 ns | 0.08914 ns | 0.895 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | H: 0.2297 ns, 42.75 fF, B1C0 | 0.1833 ns | 0.204 ns | 0.898 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | S: 0.0315 ns, 3.19 fF, B1C0 | 0.03077 ns | 0.03616 ns | 0.851 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_fall | B&!B_N&!C&C_N | W: 0.0988 ns, 13.75 fF, B1C0 | 0.07753 ns | 0.08425 ns | 0.920 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; H: 0.2352 ns, 42.75 fF, B0C1 | 0.4999 ns | 0.5213 ns | 0.959 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; S: 0.0315 ns, 3.19 fF, B0C1 | 0.1439 ns | 0.1486 ns | 0.968 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | default | worst; W: 0.0995 ns, 13.75 fF, B0C1 | 0.2428 ns | 0.2354 ns | 1.031 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | H: 0.2352 ns, 42.75 fF, B0C1 | 0.4999 ns | 0.5213 ns | 0.959 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | S: 0.0315 ns, 3.19 fF, B0C1 | 0.1439 ns | 0.1486 ns | 0.968 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | !B&B_N&C&!C_N | W: 0.0995 ns, 13.75 fF, B0C1 | 0.2428 ns | 0.2354 ns | 1.031 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | H: 0.2352 ns, 42.75 fF, B1C0 | 0.4882 ns | 0.5124 ns | 0.953 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | S: 0.0313 ns, 3.19 fF, B1C0 | 0.1328 ns | 0.1384 ns | 0.959 | pass |
| dcvs_maj3_x2 | A, A_N->Y | cell_rise | B&!B_N&!C&C_N | W: 0.0993 ns, 13.75 fF, B1C0 | 0.2306 ns | 0.2269 ns | 1.017 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; H: 0.2297 ns, 42.75 fF, B0C1 | 0.2351 ns | 0.2583 ns | 0.910 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; S: 0.0311 ns, 3.19 fF, B0C1 | 0.08327 ns | 0.0854 ns | 0.975 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | default | worst; W: 0.0986 ns, 13.75 fF, B0C1 | 0.1224 ns | 0.1297 ns | 0.944 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | H: 0.2297 ns, 42.75 fF, B0C1 | 0.2351 ns | 0.2583 ns | 0.910 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | S: 0.0311 ns, 3.19 fF, B0C1 | 0.08327 ns | 0.0854 ns | 0.975 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | !B&B_N&C&!C_N | W: 0.0986 ns, 13.75 fF, B0C1 | 0.1224 ns | 0.1297 ns | 0.944 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | H: 0.2297 ns, 42.75 fF, B1C0 | 0.21 ns | 0.2349 ns | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | S: 0.0315 ns, 3.19 fF, B1C0 | 0.05343 ns | 0.05961 ns | 0.896 | pass |
| dcvs_maj3_x2 | A, A_N->Y | fall_transition | B&!B_N&!C&C_N | W: 0.0988 ns, 13.75 fF, B1C0 | 0.09584 ns | 0.1044 ns | 0.918 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; H: 0.2352 ns, 42.75 fF, B0C1 | 0.2878 ns | 0.2752 ns | 1.046 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; S: 0.0315 ns, 3.19 fF, B0C1 | 0.08054 ns | 0.07689 ns | 1.047 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | default | worst; W: 0.0995 ns, 13.75 fF, B0C1 | 0.1363 ns | 0.1221 ns | 1.116 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | H: 0.2352 ns, 42.75 fF, B0C1 | 0.2878 ns | 0.2752 ns | 1.046 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | S: 0.0315 ns, 3.19 fF, B0C1 | 0.08054 ns | 0.07689 ns | 1.047 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | !B&B_N&C&!C_N | W: 0.0995 ns, 13.75 fF, B0C1 | 0.1363 ns | 0.1221 ns | 1.116 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | H: 0.2352 ns, 42.75 fF, B1C0 | 0.266 ns | 0.253 ns | 1.051 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | S: 0.0313 ns, 3.19 fF, B1C0 | 0.0602 ns | 0.05672 ns | 1.061 | pass |
| dcvs_maj3_x2 | A, A_N->Y | rise_transition | B&!B_N&!C&C_N | W: 0.0993 ns, 13.75 fF, B1C0 | 0.1154 ns | 0.101 ns | 1.142 | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.2297 ns, 42.75 fF, B1C0 | 96.56 fJ | 109.5 fJ | 0.882 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0315 ns, 3.19 fF, B1C0 | 46.94 fJ | 53.58 fJ | 0.876 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.0988 ns, 13.75 fF, B1C0 | 58.96 fJ | 66.36 fJ | 0.889 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2352 ns, 42.75 fF, B0C1 | 97.12 fJ | 112.3 fJ | 0.864 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0315 ns, 3.19 fF, B0C1 | 47.54 fJ | 55.29 fJ | 0.860 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.0995 ns, 13.75 fF, B0C1 | 59.37 fJ | 68.16 fJ | 0.871 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 193.7 fJ | 221.9 fJ | 0.873 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 94.48 fJ | 108.9 fJ | 0.868 | pass |
| dcvs_maj3_x2 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 118.3 fJ | 134.5 fJ | 0.880 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; H: 0.2352 ns, 41.36 fF, B1C0 | 0.1851 ns | 0.2105 ns | 0.879 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0313 ns, 2.84 fF, B1C0 | 0.03022 ns | 0.038 ns | 0.795 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | default | worst; W: 0.0993 ns, 12.36 fF, B1C0 | 0.07618 ns | 0.08699 ns | 0.876 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | H: 0.2352 ns, 41.36 fF, B0C1 | 0.1813 ns | 0.2044 ns | 0.887 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | S: 0.0315 ns, 2.84 fF, B0C1 | 0.02871 ns | 0.0344 ns | 0.835 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | !B&B_N&C&!C_N | W: 0.0995 ns, 12.36 fF, B0C1 | 0.07391 ns | 0.08152 ns | 0.907 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | H: 0.2352 ns, 41.36 fF, B1C0 | 0.1851 ns | 0.2105 ns | 0.879 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | S: 0.0313 ns, 2.84 fF, B1C0 | 0.03022 ns | 0.038 ns | 0.795 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_fall | B&!B_N&!C&C_N | W: 0.0993 ns, 12.36 fF, B1C0 | 0.07618 ns | 0.08699 ns | 0.876 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; H: 0.2297 ns, 41.36 fF, B1C0 | 0.487 ns | 0.5143 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0315 ns, 2.84 fF, B1C0 | 0.14 ns | 0.1471 ns | 0.952 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | default | worst; W: 0.0988 ns, 12.36 fF, B1C0 | 0.2313 ns | 0.2331 ns | 0.992 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | H: 0.2297 ns, 41.36 fF, B0C1 | 0.4747 ns | 0.5003 ns | 0.949 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | S: 0.0311 ns, 2.84 fF, B0C1 | 0.128 ns | 0.1317 ns | 0.971 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | !B&B_N&C&!C_N | W: 0.0986 ns, 12.36 fF, B0C1 | 0.2185 ns | 0.2196 ns | 0.995 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | H: 0.2297 ns, 41.36 fF, B1C0 | 0.487 ns | 0.5143 ns | 0.947 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | S: 0.0315 ns, 2.84 fF, B1C0 | 0.14 ns | 0.1471 ns | 0.952 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | cell_rise | B&!B_N&!C&C_N | W: 0.0988 ns, 12.36 fF, B1C0 | 0.2313 ns | 0.2331 ns | 0.992 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; H: 0.2352 ns, 41.36 fF, B1C0 | 0.2322 ns | 0.2662 ns | 0.872 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0313 ns, 2.84 fF, B1C0 | 0.08196 ns | 0.09007 ns | 0.910 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | default | worst; W: 0.0993 ns, 12.36 fF, B1C0 | 0.1188 ns | 0.1335 ns | 0.890 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | H: 0.2352 ns, 41.36 fF, B0C1 | 0.2066 ns | 0.2374 ns | 0.870 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | S: 0.0315 ns, 2.84 fF, B0C1 | 0.05091 ns | 0.05774 ns | 0.882 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | !B&B_N&C&!C_N | W: 0.0995 ns, 12.36 fF, B0C1 | 0.09134 ns | 0.1022 ns | 0.894 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | H: 0.2352 ns, 41.36 fF, B1C0 | 0.2322 ns | 0.2662 ns | 0.872 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | S: 0.0313 ns, 2.84 fF, B1C0 | 0.08196 ns | 0.09007 ns | 0.910 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | fall_transition | B&!B_N&!C&C_N | W: 0.0993 ns, 12.36 fF, B1C0 | 0.1188 ns | 0.1335 ns | 0.890 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; H: 0.2297 ns, 41.36 fF, B1C0 | 0.2778 ns | 0.2661 ns | 1.044 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0315 ns, 2.84 fF, B1C0 | 0.07574 ns | 0.0727 ns | 1.042 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | default | worst; W: 0.0988 ns, 12.36 fF, B1C0 | 0.1262 ns | 0.1129 ns | 1.117 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | H: 0.2297 ns, 41.36 fF, B0C1 | 0.2563 ns | 0.2442 ns | 1.050 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | S: 0.0311 ns, 2.84 fF, B0C1 | 0.05589 ns | 0.05237 ns | 1.067 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | !B&B_N&C&!C_N | W: 0.0986 ns, 12.36 fF, B0C1 | 0.1058 ns | 0.09233 ns | 1.145 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | H: 0.2297 ns, 41.36 fF, B1C0 | 0.2778 ns | 0.2661 ns | 1.044 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | S: 0.0315 ns, 2.84 fF, B1C0 | 0.07574 ns | 0.0727 ns | 1.042 | pass |
| dcvs_maj3_x2 | A, A_N->Y_N | rise_transition | B&!B_N&!C&C_N | W: 0.0988 ns, 12.36 fF, B1C0 | 0.1262 ns | 0.1129 ns | 1.117 | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N | capacitance |  | larger of rise and fall | 5.92 fF | 5.921 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | fall_capacitance |  | largest over every state and point | 5.919 fF | 5.921 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N | rise_capacitance |  | largest over every state and point | 5.92 fF | 5.919 fF | 1.000 | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | !B&B_N&C&!C_N | vector B0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y | timing_sense | B&!B_N&!C&C_N | vector B1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | !B&B_N&C&!C_N | vector B0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | A_N->Y_N | timing_sense | B&!B_N&!C&C_N | vector B1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B | capacitance |  | larger of rise and fall | 12.32 fF | 12.32 fF | 1.000 | pass |
| dcvs_maj3_x2 | B | fall_capacitance |  | largest over every state and point | 11.98 fF | 11.9 fF | 1.006 | pass |
| dcvs_maj3_x2 | B | rise_capacitance |  | largest over every state and point | 12.32 fF | 12.32 fF | 1.000 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; H: 0.2494 ns, 42.75 fF, A0C1 | 0.1924 ns | 0.2028 ns | 0.949 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; S: 0.0402 ns, 3.19 fF, A0C1 | 0.04908 ns | 0.05226 ns | 0.939 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | default | worst; W: 0.1179 ns, 13.75 fF, A0C1 | 0.09376 ns | 0.0971 ns | 0.966 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | H: 0.2494 ns, 42.75 fF, A0C1 | 0.1924 ns | 0.2028 ns | 0.949 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | S: 0.0402 ns, 3.19 fF, A0C1 | 0.04908 ns | 0.05226 ns | 0.939 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | !A&A_N&C&!C_N | W: 0.1179 ns, 13.75 fF, A0C1 | 0.09376 ns | 0.0971 ns | 0.966 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | H: 0.2528 ns, 42.75 fF, A1C0 | 0.1532 ns | 0.1652 ns | 0.928 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | S: 0.0425 ns, 3.19 fF, A1C0 | 0.02891 ns | 0.03251 ns | 0.889 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_fall | A&!A_N&!C&C_N | W: 0.1223 ns, 13.75 fF, A1C0 | 0.06995 ns | 0.07241 ns | 0.966 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; H: 0.2614 ns, 42.75 fF, A1C0 | 0.4942 ns | 0.4976 ns | 0.993 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; S: 0.0454 ns, 3.19 fF, A0C1 | 0.148 ns | 0.141 ns | 1.050 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | default | worst; W: 0.1256 ns, 13.75 fF, A1C0 | 0.2447 ns | 0.2283 ns | 1.072 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | H: 0.2639 ns, 42.75 fF, A0C1 | 0.4571 ns | 0.4562 ns | 1.002 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | S: 0.0454 ns, 3.19 fF, A0C1 | 0.148 ns | 0.141 ns | 1.050 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | !A&A_N&C&!C_N | W: 0.1287 ns, 13.75 fF, A0C1 | 0.2387 ns | 0.2172 ns | 1.099 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | H: 0.2614 ns, 42.75 fF, A1C0 | 0.4942 ns | 0.4976 ns | 0.993 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | S: 0.0430 ns, 3.19 fF, A1C0 | 0.144 ns | 0.1403 ns | 1.027 | pass |
| dcvs_maj3_x2 | B, B_N->Y | cell_rise | A&!A_N&!C&C_N | W: 0.1256 ns, 13.75 fF, A1C0 | 0.2438 ns | 0.2283 ns | 1.068 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; H: 0.2494 ns, 42.75 fF, A0C1 | 0.2308 ns | 0.2433 ns | 0.948 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; S: 0.0402 ns, 3.19 fF, A0C1 | 0.08516 ns | 0.0846 ns | 1.007 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | default | worst; W: 0.1179 ns, 13.75 fF, A0C1 | 0.1236 ns | 0.127 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | H: 0.2494 ns, 42.75 fF, A0C1 | 0.2308 ns | 0.2433 ns | 0.948 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | S: 0.0402 ns, 3.19 fF, A0C1 | 0.08516 ns | 0.0846 ns | 1.007 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | !A&A_N&C&!C_N | W: 0.1179 ns, 13.75 fF, A0C1 | 0.1236 ns | 0.127 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | H: 0.2528 ns, 42.75 fF, A1C0 | 0.1437 ns | 0.1586 ns | 0.906 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | S: 0.0425 ns, 3.19 fF, A1C0 | 0.0303 ns | 0.03412 ns | 0.888 | pass |
| dcvs_maj3_x2 | B, B_N->Y | fall_transition | A&!A_N&!C&C_N | W: 0.1223 ns, 13.75 fF, A1C0 | 0.06624 ns | 0.0706 ns | 0.938 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; H: 0.2639 ns, 42.75 fF, A0C1 | 0.2991 ns | 0.2861 ns | 1.045 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; S: 0.0454 ns, 3.19 fF, A0C1 | 0.09912 ns | 0.09563 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | default | worst; W: 0.1287 ns, 13.75 fF, A0C1 | 0.1537 ns | 0.139 ns | 1.106 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | H: 0.2639 ns, 42.75 fF, A0C1 | 0.2991 ns | 0.2861 ns | 1.045 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | S: 0.0454 ns, 3.19 fF, A0C1 | 0.09912 ns | 0.09563 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | !A&A_N&C&!C_N | W: 0.1287 ns, 13.75 fF, A0C1 | 0.1537 ns | 0.139 ns | 1.106 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | H: 0.2614 ns, 42.75 fF, A1C0 | 0.2669 ns | 0.255 ns | 1.047 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | S: 0.0430 ns, 3.19 fF, A1C0 | 0.06056 ns | 0.05859 ns | 1.034 | pass |
| dcvs_maj3_x2 | B, B_N->Y | rise_transition | A&!A_N&!C&C_N | W: 0.1256 ns, 13.75 fF, A1C0 | 0.1164 ns | 0.1037 ns | 1.123 | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.2528 ns, 42.75 fF, A1C0 | 101.1 fJ | 106.4 fJ | 0.951 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0425 ns, 3.19 fF, A1C0 | 56.22 fJ | 58.44 fJ | 0.962 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1223 ns, 13.75 fF, A1C0 | 68.31 fJ | 69.7 fJ | 0.980 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2639 ns, 42.75 fF, A0C1 | 99.36 fJ | 104.6 fJ | 0.950 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0454 ns, 3.19 fF, A0C1 | 53.89 fJ | 56.12 fJ | 0.960 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1287 ns, 13.75 fF, A0C1 | 66.52 fJ | 67.6 fJ | 0.984 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 200.5 fJ | 211 fJ | 0.950 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 110.1 fJ | 114.6 fJ | 0.961 | pass |
| dcvs_maj3_x2 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 134.8 fJ | 137.3 fJ | 0.982 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; H: 0.2614 ns, 41.36 fF, A1C0 | 0.1929 ns | 0.205 ns | 0.941 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0430 ns, 2.84 fF, A1C0 | 0.04829 ns | 0.0523 ns | 0.923 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1256 ns, 12.36 fF, A1C0 | 0.09251 ns | 0.09686 ns | 0.955 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | H: 0.2639 ns, 41.36 fF, A0C1 | 0.1548 ns | 0.1669 ns | 0.927 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | S: 0.0454 ns, 2.84 fF, A0C1 | 0.0294 ns | 0.03224 ns | 0.912 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | !A&A_N&C&!C_N | W: 0.1287 ns, 12.36 fF, A0C1 | 0.06934 ns | 0.07205 ns | 0.962 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | H: 0.2614 ns, 41.36 fF, A1C0 | 0.1929 ns | 0.205 ns | 0.941 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | S: 0.0430 ns, 2.84 fF, A1C0 | 0.04829 ns | 0.0523 ns | 0.923 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_fall | A&!A_N&!C&C_N | W: 0.1256 ns, 12.36 fF, A1C0 | 0.09251 ns | 0.09686 ns | 0.955 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; H: 0.2494 ns, 41.36 fF, A0C1 | 0.4833 ns | 0.493 ns | 0.980 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0425 ns, 2.84 fF, A1C0 | 0.1474 ns | 0.143 ns | 1.031 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1179 ns, 12.36 fF, A0C1 | 0.2353 ns | 0.2278 ns | 1.033 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | H: 0.2494 ns, 41.36 fF, A0C1 | 0.4833 ns | 0.493 ns | 0.980 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | S: 0.0402 ns, 2.84 fF, A0C1 | 0.1449 ns | 0.1426 ns | 1.016 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | !A&A_N&C&!C_N | W: 0.1179 ns, 12.36 fF, A0C1 | 0.2341 ns | 0.2278 ns | 1.027 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | H: 0.2528 ns, 41.36 fF, A1C0 | 0.4465 ns | 0.4537 ns | 0.984 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | S: 0.0425 ns, 2.84 fF, A1C0 | 0.1468 ns | 0.143 ns | 1.027 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | cell_rise | A&!A_N&!C&C_N | W: 0.1223 ns, 12.36 fF, A1C0 | 0.2295 ns | 0.2173 ns | 1.056 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; H: 0.2614 ns, 41.36 fF, A1C0 | 0.2248 ns | 0.2454 ns | 0.916 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0430 ns, 2.84 fF, A1C0 | 0.07798 ns | 0.08004 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1256 ns, 12.36 fF, A1C0 | 0.1168 ns | 0.1242 ns | 0.941 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | H: 0.2639 ns, 41.36 fF, A0C1 | 0.143 ns | 0.16 ns | 0.894 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | S: 0.0454 ns, 2.84 fF, A0C1 | 0.02905 ns | 0.03334 ns | 0.871 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | !A&A_N&C&!C_N | W: 0.1287 ns, 12.36 fF, A0C1 | 0.0647 ns | 0.07001 ns | 0.924 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | H: 0.2614 ns, 41.36 fF, A1C0 | 0.2248 ns | 0.2454 ns | 0.916 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | S: 0.0430 ns, 2.84 fF, A1C0 | 0.07798 ns | 0.08004 ns | 0.974 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | fall_transition | A&!A_N&!C&C_N | W: 0.1256 ns, 12.36 fF, A1C0 | 0.1168 ns | 0.1242 ns | 0.941 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; H: 0.2528 ns, 41.36 fF, A1C0 | 0.2893 ns | 0.2773 ns | 1.043 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0425 ns, 2.84 fF, A1C0 | 0.09418 ns | 0.09089 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1223 ns, 12.36 fF, A1C0 | 0.1435 ns | 0.1298 ns | 1.106 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | H: 0.2494 ns, 41.36 fF, A0C1 | 0.2567 ns | 0.2453 ns | 1.046 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | S: 0.0402 ns, 2.84 fF, A0C1 | 0.05583 ns | 0.05298 ns | 1.054 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | !A&A_N&C&!C_N | W: 0.1179 ns, 12.36 fF, A0C1 | 0.1063 ns | 0.09368 ns | 1.135 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | H: 0.2528 ns, 41.36 fF, A1C0 | 0.2893 ns | 0.2773 ns | 1.043 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | S: 0.0425 ns, 2.84 fF, A1C0 | 0.09418 ns | 0.09089 ns | 1.036 | pass |
| dcvs_maj3_x2 | B, B_N->Y_N | rise_transition | A&!A_N&!C&C_N | W: 0.1223 ns, 12.36 fF, A1C0 | 0.1435 ns | 0.1298 ns | 1.106 | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N | capacitance |  | larger of rise and fall | 12.07 fF | 11.71 fF | 1.031 | pass |
| dcvs_maj3_x2 | B_N | fall_capacitance |  | largest over every state and point | 11.7 fF | 11.62 fF | 1.007 | pass |
| dcvs_maj3_x2 | B_N | rise_capacitance |  | largest over every state and point | 12.07 fF | 11.71 fF | 1.031 | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | !A&A_N&C&!C_N | vector A0C1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y | timing_sense | A&!A_N&!C&C_N | vector A1C0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | !A&A_N&C&!C_N | vector A0C1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | B_N->Y_N | timing_sense | A&!A_N&!C&C_N | vector A1C0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C | capacitance |  | larger of rise and fall | 5.377 fF | 5.378 fF | 1.000 | pass |
| dcvs_maj3_x2 | C | fall_capacitance |  | largest over every state and point | 5.219 fF | 5.189 fF | 1.006 | pass |
| dcvs_maj3_x2 | C | rise_capacitance |  | largest over every state and point | 5.377 fF | 5.378 fF | 1.000 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; H: 0.2350 ns, 42.75 fF, A0B1 | 0.1814 ns | 0.1808 ns | 1.004 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; S: 0.0338 ns, 3.19 fF, A0B1 | 0.05224 ns | 0.04948 ns | 1.056 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | default | worst; W: 0.1036 ns, 13.75 fF, A0B1 | 0.09239 ns | 0.0876 ns | 1.055 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | H: 0.2350 ns, 42.75 fF, A0B1 | 0.1814 ns | 0.1808 ns | 1.004 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | S: 0.0338 ns, 3.19 fF, A0B1 | 0.05224 ns | 0.04948 ns | 1.056 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | !A&A_N&B&!B_N | W: 0.1036 ns, 13.75 fF, A0B1 | 0.09239 ns | 0.0876 ns | 1.055 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | H: 0.2343 ns, 42.75 fF, A1B0 | 0.1395 ns | 0.1436 ns | 0.972 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | S: 0.0338 ns, 3.19 fF, A1B0 | 0.03235 ns | 0.0328 ns | 0.986 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_fall | A&!A_N&!B&B_N | W: 0.1028 ns, 13.75 fF, A1B0 | 0.06647 ns | 0.06515 ns | 1.020 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; H: 0.2425 ns, 42.75 fF, A1B0 | 0.5074 ns | 0.4947 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; S: 0.0348 ns, 3.19 fF, A1B0 | 0.1677 ns | 0.1641 ns | 1.022 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | default | worst; W: 0.1066 ns, 13.75 fF, A1B0 | 0.2632 ns | 0.2421 ns | 1.087 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | H: 0.2417 ns, 42.75 fF, A0B1 | 0.4517 ns | 0.445 ns | 1.015 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | S: 0.0348 ns, 3.19 fF, A0B1 | 0.1565 ns | 0.1541 ns | 1.015 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | !A&A_N&B&!B_N | W: 0.1055 ns, 13.75 fF, A0B1 | 0.2408 ns | 0.2245 ns | 1.073 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | H: 0.2425 ns, 42.75 fF, A1B0 | 0.5074 ns | 0.4947 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | S: 0.0348 ns, 3.19 fF, A1B0 | 0.1677 ns | 0.1641 ns | 1.022 | pass |
| dcvs_maj3_x2 | C, C_N->Y | cell_rise | A&!A_N&!B&B_N | W: 0.1066 ns, 13.75 fF, A1B0 | 0.2632 ns | 0.2421 ns | 1.087 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; H: 0.2350 ns, 42.75 fF, A0B1 | 0.1988 ns | 0.1995 ns | 0.996 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; S: 0.0338 ns, 3.19 fF, A0B1 | 0.05567 ns | 0.05423 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | default | worst; W: 0.1036 ns, 13.75 fF, A0B1 | 0.09241 ns | 0.08826 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | H: 0.2350 ns, 42.75 fF, A0B1 | 0.1988 ns | 0.1995 ns | 0.996 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | S: 0.0338 ns, 3.19 fF, A0B1 | 0.05567 ns | 0.05423 ns | 1.026 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | !A&A_N&B&!B_N | W: 0.1036 ns, 13.75 fF, A0B1 | 0.09241 ns | 0.08826 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | H: 0.2343 ns, 42.75 fF, A1B0 | 0.1271 ns | 0.1316 ns | 0.966 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | S: 0.0338 ns, 3.19 fF, A1B0 | 0.02532 ns | 0.02708 ns | 0.935 | pass |
| dcvs_maj3_x2 | C, C_N->Y | fall_transition | A&!A_N&!B&B_N | W: 0.1028 ns, 13.75 fF, A1B0 | 0.05344 ns | 0.05455 ns | 0.980 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; H: 0.2417 ns, 42.75 fF, A0B1 | 0.2992 ns | 0.2877 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; S: 0.0348 ns, 3.19 fF, A0B1 | 0.09912 ns | 0.0956 ns | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | default | worst; W: 0.1055 ns, 13.75 fF, A0B1 | 0.1537 ns | 0.1404 ns | 1.095 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | H: 0.2417 ns, 42.75 fF, A0B1 | 0.2992 ns | 0.2877 ns | 1.040 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | S: 0.0348 ns, 3.19 fF, A0B1 | 0.09912 ns | 0.0956 ns | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | !A&A_N&B&!B_N | W: 0.1055 ns, 13.75 fF, A0B1 | 0.1537 ns | 0.1404 ns | 1.095 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | H: 0.2425 ns, 42.75 fF, A1B0 | 0.2875 ns | 0.2747 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | S: 0.0348 ns, 3.19 fF, A1B0 | 0.08053 ns | 0.07691 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y | rise_transition | A&!A_N&!B&B_N | W: 0.1066 ns, 13.75 fF, A1B0 | 0.1363 ns | 0.1218 ns | 1.119 | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.2343 ns, 42.75 fF, A1B0 | 108.3 fJ | 104.4 fJ | 1.037 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0338 ns, 3.19 fF, A1B0 | 60.18 fJ | 60.56 fJ | 0.994 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1028 ns, 13.75 fF, A1B0 | 71.64 fJ | 70.99 fJ | 1.009 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2417 ns, 42.75 fF, A0B1 | 107.9 fJ | 106 fJ | 1.018 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0348 ns, 3.19 fF, A0B1 | 59.61 fJ | 61.88 fJ | 0.963 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1055 ns, 13.75 fF, A0B1 | 71.2 fJ | 72.25 fJ | 0.986 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 216.2 fJ | 210.4 fJ | 1.028 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 119.8 fJ | 122.4 fJ | 0.978 | pass |
| dcvs_maj3_x2 | C, C_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 142.8 fJ | 143.2 fJ | 0.997 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; H: 0.2425 ns, 41.36 fF, A1B0 | 0.1793 ns | 0.185 ns | 0.969 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; S: 0.0348 ns, 2.84 fF, A1B0 | 0.05067 ns | 0.05283 ns | 0.959 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | default | worst; W: 0.1066 ns, 12.36 fF, A1B0 | 0.08915 ns | 0.09074 ns | 0.982 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | H: 0.2417 ns, 41.36 fF, A0B1 | 0.1388 ns | 0.1455 ns | 0.954 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | S: 0.0348 ns, 2.84 fF, A0B1 | 0.03146 ns | 0.03393 ns | 0.927 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | !A&A_N&B&!B_N | W: 0.1055 ns, 12.36 fF, A0B1 | 0.06434 ns | 0.06606 ns | 0.974 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | H: 0.2425 ns, 41.36 fF, A1B0 | 0.1793 ns | 0.185 ns | 0.969 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | S: 0.0348 ns, 2.84 fF, A1B0 | 0.05067 ns | 0.05283 ns | 0.959 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_fall | A&!A_N&!B&B_N | W: 0.1066 ns, 12.36 fF, A1B0 | 0.08915 ns | 0.09074 ns | 0.982 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; H: 0.2350 ns, 41.36 fF, A0B1 | 0.4949 ns | 0.4852 ns | 1.020 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; S: 0.0338 ns, 2.84 fF, A0B1 | 0.1644 ns | 0.1575 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | default | worst; W: 0.1036 ns, 12.36 fF, A0B1 | 0.2518 ns | 0.2342 ns | 1.075 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | H: 0.2350 ns, 41.36 fF, A0B1 | 0.4949 ns | 0.4852 ns | 1.020 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | S: 0.0338 ns, 2.84 fF, A0B1 | 0.1644 ns | 0.1575 ns | 1.044 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | !A&A_N&B&!B_N | W: 0.1036 ns, 12.36 fF, A0B1 | 0.2518 ns | 0.2342 ns | 1.075 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | H: 0.2343 ns, 41.36 fF, A1B0 | 0.4403 ns | 0.4378 ns | 1.006 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | S: 0.0338 ns, 2.84 fF, A1B0 | 0.1528 ns | 0.1501 ns | 1.018 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | cell_rise | A&!A_N&!B&B_N | W: 0.1028 ns, 12.36 fF, A1B0 | 0.2306 ns | 0.2189 ns | 1.053 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; H: 0.2425 ns, 41.36 fF, A1B0 | 0.194 ns | 0.1976 ns | 0.982 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; S: 0.0348 ns, 2.84 fF, A1B0 | 0.05254 ns | 0.05183 ns | 1.014 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | default | worst; W: 0.1066 ns, 12.36 fF, A1B0 | 0.08681 ns | 0.08398 ns | 1.034 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | H: 0.2417 ns, 41.36 fF, A0B1 | 0.1254 ns | 0.1312 ns | 0.956 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | S: 0.0348 ns, 2.84 fF, A0B1 | 0.02368 ns | 0.02473 ns | 0.958 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | !A&A_N&B&!B_N | W: 0.1055 ns, 12.36 fF, A0B1 | 0.0509 ns | 0.05228 ns | 0.974 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | H: 0.2425 ns, 41.36 fF, A1B0 | 0.194 ns | 0.1976 ns | 0.982 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | S: 0.0348 ns, 2.84 fF, A1B0 | 0.05254 ns | 0.05183 ns | 1.014 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | fall_transition | A&!A_N&!B&B_N | W: 0.1066 ns, 12.36 fF, A1B0 | 0.08681 ns | 0.08398 ns | 1.034 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; H: 0.2343 ns, 41.36 fF, A1B0 | 0.2894 ns | 0.2784 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; S: 0.0338 ns, 2.84 fF, A1B0 | 0.09418 ns | 0.09101 ns | 1.035 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | default | worst; W: 0.1028 ns, 12.36 fF, A1B0 | 0.1436 ns | 0.131 ns | 1.096 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | H: 0.2350 ns, 41.36 fF, A0B1 | 0.2775 ns | 0.2656 ns | 1.045 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | S: 0.0338 ns, 2.84 fF, A0B1 | 0.07571 ns | 0.07231 ns | 1.047 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | !A&A_N&B&!B_N | W: 0.1036 ns, 12.36 fF, A0B1 | 0.1261 ns | 0.1126 ns | 1.120 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | H: 0.2343 ns, 41.36 fF, A1B0 | 0.2894 ns | 0.2784 ns | 1.039 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | S: 0.0338 ns, 2.84 fF, A1B0 | 0.09418 ns | 0.09101 ns | 1.035 | pass |
| dcvs_maj3_x2 | C, C_N->Y_N | rise_transition | A&!A_N&!B&B_N | W: 0.1028 ns, 12.36 fF, A1B0 | 0.1436 ns | 0.131 ns | 1.096 | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N | capacitance |  | larger of rise and fall | 5.421 fF | 5.262 fF | 1.030 | pass |
| dcvs_maj3_x2 | C_N | fall_capacitance |  | largest over every state and point | 5.261 fF | 5.226 fF | 1.007 | pass |
| dcvs_maj3_x2 | C_N | rise_capacitance |  | largest over every state and point | 5.421 fF | 5.262 fF | 1.030 | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | !A&A_N&B&!B_N | vector A0B1 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y | timing_sense | A&!A_N&!B&B_N | vector A1B0 | negative_unate | negative_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | !A&A_N&B&!B_N | vector A0B1 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | C_N->Y_N | timing_sense | A&!A_N&!B&B_N | vector A1B0 | positive_unate | positive_unate | - | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 1.706 nW | 1.706 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 1.706 nW | 1.706 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 1.319 nW | 1.319 nW | 1.000 | pass |
| dcvs_maj3_x2 | state !A&A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 0.9234 nW | 0.9234 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&!C&C_N | leakage_power |  | DC | 0.9234 nW | 0.9234 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&!B&B_N&C&!C_N | leakage_power |  | DC | 1.319 nW | 1.319 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&!C&C_N | leakage_power |  | DC | 1.706 nW | 1.706 nW | 1.000 | pass |
| dcvs_maj3_x2 | state A&!A_N&B&!B_N&C&!C_N | leakage_power |  | DC | 1.706 nW | 1.706 nW | 1.000 | pass |
| dcvs_nand2_x1 | A | capacitance |  | larger of rise and fall | 3.188 fF | 3.189 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | fall_capacitance |  | largest over every state and point | 3.188 fF | 3.189 fF | 1.000 | pass |
| dcvs_nand2_x1 | A | rise_capacitance |  | largest over every state and point | 3.188 fF | 3.188 fF | 1.000 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; H: 0.2251 ns, 42.75 fF, B1 | 0.317 ns | 0.3643 ns | 0.870 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.0267 ns, 3.19 fF, B1 | 0.04761 ns | 0.0538 ns | 0.885 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.0892 ns, 13.75 fF, B1 | 0.1229 ns | 0.133 ns | 0.924 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | H: 0.2251 ns, 42.75 fF, B1 | 0.317 ns | 0.3643 ns | 0.870 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.0267 ns, 3.19 fF, B1 | 0.04761 ns | 0.0538 ns | 0.885 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.0892 ns, 13.75 fF, B1 | 0.1229 ns | 0.133 ns | 0.924 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; H: 0.2179 ns, 42.75 fF, B1 | 0.7818 ns | 0.795 ns | 0.983 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.0259 ns, 3.19 fF, B1 | 0.1563 ns | 0.1552 ns | 1.007 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.0867 ns, 13.75 fF, B1 | 0.3202 ns | 0.2942 ns | 1.088 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | H: 0.2179 ns, 42.75 fF, B1 | 0.7818 ns | 0.795 ns | 0.983 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.0259 ns, 3.19 fF, B1 | 0.1563 ns | 0.1552 ns | 1.007 | pass |
| dcvs_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.0867 ns, 13.75 fF, B1 | 0.3202 ns | 0.2942 ns | 1.088 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; H: 0.2251 ns, 42.75 fF, B1 | 0.432 ns | 0.4596 ns | 0.940 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.0267 ns, 3.19 fF, B1 | 0.09348 ns | 0.09791 ns | 0.955 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.0892 ns, 13.75 fF, B1 | 0.1776 ns | 0.176 ns | 1.009 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | H: 0.2251 ns, 42.75 fF, B1 | 0.432 ns | 0.4596 ns | 0.940 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.0267 ns, 3.19 fF, B1 | 0.09348 ns | 0.09791 ns | 0.955 | pass |
| dcvs_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.0892 ns, 13.75 fF, B1 | 0.1776 ns | 0.176 ns | 1.009 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; H: 0.2179 ns, 42.75 fF, B1 | 0.3768 ns | 0.3551 ns | 1.061 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.0259 ns, 3.19 fF, B1 | 0.05418 ns | 0.04865 ns | 1.114 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.0867 ns, 13.75 fF, B1 | 0.1401 ns | 0.1168 ns | 1.199 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | H: 0.2179 ns, 42.75 fF, B1 | 0.3768 ns | 0.3551 ns | 1.061 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.0259 ns, 3.19 fF, B1 | 0.05418 ns | 0.04865 ns | 1.114 | pass |
| dcvs_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.0867 ns, 13.75 fF, B1 | 0.1401 ns | 0.1168 ns | 1.199 | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.2251 ns, 42.75 fF, B1 | 90.79 fJ | 96.55 fJ | 0.940 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0267 ns, 3.19 fF, B1 | 28.85 fJ | 30.65 fJ | 0.941 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.0892 ns, 13.75 fF, B1 | 43.53 fJ | 44.69 fJ | 0.974 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2179 ns, 42.75 fF, B1 | 90.21 fJ | 95.26 fJ | 0.947 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0259 ns, 3.19 fF, B1 | 29.96 fJ | 31.6 fJ | 0.948 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.0867 ns, 13.75 fF, B1 | 43.26 fJ | 44.33 fJ | 0.976 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 181 fJ | 191.8 fJ | 0.944 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 58.82 fJ | 62.25 fJ | 0.945 | pass |
| dcvs_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 86.79 fJ | 89.01 fJ | 0.975 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; H: 0.2179 ns, 41.36 fF, B1 | 0.3126 ns | 0.3585 ns | 0.872 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.0259 ns, 2.84 fF, B1 | 0.05395 ns | 0.06176 ns | 0.874 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.0867 ns, 12.36 fF, B1 | 0.1212 ns | 0.1346 ns | 0.900 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | H: 0.2179 ns, 41.36 fF, B1 | 0.3126 ns | 0.3585 ns | 0.872 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.0259 ns, 2.84 fF, B1 | 0.05395 ns | 0.06176 ns | 0.874 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.0867 ns, 12.36 fF, B1 | 0.1212 ns | 0.1346 ns | 0.900 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; H: 0.2251 ns, 41.36 fF, B1 | 0.7633 ns | 0.7998 ns | 0.954 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.0267 ns, 2.84 fF, B1 | 0.1447 ns | 0.1489 ns | 0.972 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.0892 ns, 12.36 fF, B1 | 0.2989 ns | 0.2921 ns | 1.023 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | H: 0.2251 ns, 41.36 fF, B1 | 0.7633 ns | 0.7998 ns | 0.954 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.0267 ns, 2.84 fF, B1 | 0.1447 ns | 0.1489 ns | 0.972 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.0892 ns, 12.36 fF, B1 | 0.2989 ns | 0.2921 ns | 1.023 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; H: 0.2179 ns, 41.36 fF, B1 | 0.4283 ns | 0.46 ns | 0.931 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.0259 ns, 2.84 fF, B1 | 0.1047 ns | 0.1101 ns | 0.951 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.0867 ns, 12.36 fF, B1 | 0.1753 ns | 0.1816 ns | 0.965 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | H: 0.2179 ns, 41.36 fF, B1 | 0.4283 ns | 0.46 ns | 0.931 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.0259 ns, 2.84 fF, B1 | 0.1047 ns | 0.1101 ns | 0.951 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.0867 ns, 12.36 fF, B1 | 0.1753 ns | 0.1816 ns | 0.965 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; H: 0.2251 ns, 41.36 fF, B1 | 0.3721 ns | 0.3524 ns | 1.056 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.0267 ns, 2.84 fF, B1 | 0.05809 ns | 0.05284 ns | 1.099 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.0892 ns, 12.36 fF, B1 | 0.1355 ns | 0.1144 ns | 1.184 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | H: 0.2251 ns, 41.36 fF, B1 | 0.3721 ns | 0.3524 ns | 1.056 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.0267 ns, 2.84 fF, B1 | 0.05809 ns | 0.05284 ns | 1.099 | pass |
| dcvs_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.0892 ns, 12.36 fF, B1 | 0.1355 ns | 0.1144 ns | 1.184 | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 2.84 fF | 2.841 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N | fall_capacitance |  | largest over every state and point | 2.84 fF | 2.841 fF | 0.999 | pass |
| dcvs_nand2_x1 | A_N | rise_capacitance |  | largest over every state and point | 2.84 fF | 2.84 fF | 1.000 | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B | capacitance |  | larger of rise and fall | 2.952 fF | 2.951 fF | 1.000 | pass |
| dcvs_nand2_x1 | B | fall_capacitance |  | largest over every state and point | 2.84 fF | 2.815 fF | 1.009 | pass |
| dcvs_nand2_x1 | B | rise_capacitance |  | largest over every state and point | 2.952 fF | 2.951 fF | 1.000 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; H: 0.2292 ns, 42.75 fF, A1 | 0.3173 ns | 0.3383 ns | 0.938 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.0277 ns, 3.19 fF, A1 | 0.05768 ns | 0.06032 ns | 0.956 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.0932 ns, 13.75 fF, A1 | 0.1313 ns | 0.132 ns | 0.994 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | H: 0.2292 ns, 42.75 fF, A1 | 0.3173 ns | 0.3383 ns | 0.938 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.0277 ns, 3.19 fF, A1 | 0.05768 ns | 0.06032 ns | 0.956 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.0932 ns, 13.75 fF, A1 | 0.1313 ns | 0.132 ns | 0.994 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; H: 0.2191 ns, 42.75 fF, A1 | 0.5471 ns | 0.554 ns | 0.988 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.0264 ns, 3.19 fF, A1 | 0.1106 ns | 0.1061 ns | 1.043 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.0880 ns, 13.75 fF, A1 | 0.2319 ns | 0.2103 ns | 1.103 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | H: 0.2191 ns, 42.75 fF, A1 | 0.5471 ns | 0.554 ns | 0.988 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.0264 ns, 3.19 fF, A1 | 0.1106 ns | 0.1061 ns | 1.043 | pass |
| dcvs_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.0880 ns, 13.75 fF, A1 | 0.2319 ns | 0.2103 ns | 1.103 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; H: 0.2292 ns, 42.75 fF, A1 | 0.4349 ns | 0.4328 ns | 1.005 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.0277 ns, 3.19 fF, A1 | 0.09522 ns | 0.09254 ns | 1.029 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.0932 ns, 13.75 fF, A1 | 0.1801 ns | 0.165 ns | 1.092 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | H: 0.2292 ns, 42.75 fF, A1 | 0.4349 ns | 0.4328 ns | 1.005 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.0277 ns, 3.19 fF, A1 | 0.09522 ns | 0.09254 ns | 1.029 | pass |
| dcvs_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.0932 ns, 13.75 fF, A1 | 0.1801 ns | 0.165 ns | 1.092 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; H: 0.2191 ns, 42.75 fF, A1 | 0.35 ns | 0.3329 ns | 1.051 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.0264 ns, 3.19 fF, A1 | 0.06132 ns | 0.05598 ns | 1.095 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.0880 ns, 13.75 fF, A1 | 0.1389 ns | 0.1193 ns | 1.164 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | H: 0.2191 ns, 42.75 fF, A1 | 0.35 ns | 0.3329 ns | 1.051 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.0264 ns, 3.19 fF, A1 | 0.06132 ns | 0.05598 ns | 1.095 | pass |
| dcvs_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.0880 ns, 13.75 fF, A1 | 0.1389 ns | 0.1193 ns | 1.164 | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; H: 0.2292 ns, 42.75 fF, A1 | 94.32 fJ | 91.56 fJ | 1.030 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.0277 ns, 3.19 fF, A1 | 32.5 fJ | 29.84 fJ | 1.089 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.0932 ns, 13.75 fF, A1 | 46.98 fJ | 42.7 fJ | 1.100 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; H: 0.2191 ns, 42.75 fF, A1 | 66.37 fJ | 71.3 fJ | 0.931 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.0264 ns, 3.19 fF, A1 | 23.57 fJ | 26.23 fJ | 0.899 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.0880 ns, 13.75 fF, A1 | 34.53 fJ | 36.95 fJ | 0.934 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | H, worst vectors | 160.7 fJ | 162.9 fJ | 0.987 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 56.07 fJ | 56.07 fJ | 1.000 | pass |
| dcvs_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 81.51 fJ | 79.65 fJ | 1.023 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; H: 0.2191 ns, 41.36 fF, A1 | 0.1861 ns | 0.2091 ns | 0.890 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.0264 ns, 2.84 fF, A1 | 0.02685 ns | 0.02968 ns | 0.905 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.0880 ns, 12.36 fF, A1 | 0.07319 ns | 0.07763 ns | 0.943 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | H: 0.2191 ns, 41.36 fF, A1 | 0.1861 ns | 0.2091 ns | 0.890 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.0264 ns, 2.84 fF, A1 | 0.02685 ns | 0.02968 ns | 0.905 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.0880 ns, 12.36 fF, A1 | 0.07319 ns | 0.07763 ns | 0.943 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; H: 0.2292 ns, 41.36 fF, A1 | 0.7693 ns | 0.7715 ns | 0.997 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.0277 ns, 2.84 fF, A1 | 0.1564 ns | 0.1539 ns | 1.017 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.0932 ns, 12.36 fF, A1 | 0.3102 ns | 0.2899 ns | 1.070 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | H: 0.2292 ns, 41.36 fF, A1 | 0.7693 ns | 0.7715 ns | 0.997 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.0277 ns, 2.84 fF, A1 | 0.1564 ns | 0.1539 ns | 1.017 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.0932 ns, 12.36 fF, A1 | 0.3102 ns | 0.2899 ns | 1.070 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; H: 0.2191 ns, 41.36 fF, A1 | 0.1759 ns | 0.206 ns | 0.854 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.0264 ns, 2.84 fF, A1 | 0.02837 ns | 0.0327 ns | 0.868 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.0880 ns, 12.36 fF, A1 | 0.06597 ns | 0.07552 ns | 0.874 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | H: 0.2191 ns, 41.36 fF, A1 | 0.1759 ns | 0.206 ns | 0.854 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.0264 ns, 2.84 fF, A1 | 0.02837 ns | 0.0327 ns | 0.868 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.0880 ns, 12.36 fF, A1 | 0.06597 ns | 0.07552 ns | 0.874 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; H: 0.2292 ns, 41.36 fF, A1 | 0.3718 ns | 0.352 ns | 1.056 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.0277 ns, 2.84 fF, A1 | 0.05809 ns | 0.05305 ns | 1.095 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.0932 ns, 12.36 fF, A1 | 0.1354 ns | 0.1142 ns | 1.186 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | H: 0.2292 ns, 41.36 fF, A1 | 0.3718 ns | 0.352 ns | 1.056 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.0277 ns, 2.84 fF, A1 | 0.05809 ns | 0.05305 ns | 1.095 | pass |
| dcvs_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.0932 ns, 12.36 fF, A1 | 0.1354 ns | 0.1142 ns | 1.186 | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 2.708 fF | 2.71 fF | 0.999 | pass |
| dcvs_nand2_x1 | B_N | fall_capacitance |  | largest over every state and point | 2.696 fF | 2.698 fF | 0.999 | pass |
| dcvs_nand2_x1 | B_N | rise_capacitance |  | largest over every state and point | 2.708 fF | 2.71 fF | 0.999 | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dcvs_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 0.2164 nW | 0.2164 nW | 1.000 | pass |
| dcvs_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 0.2164 nW | 0.2164 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 0.1344 nW | 0.1344 nW | 1.000 | pass |
| dcvs_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 0.2239 nW | 0.2239 nW | 1.000 | pass |
| dsl_nand2_x1 | A | capacitance |  | larger of rise and fall | 29.62 fF | 29.62 fF | 1.000 | pass |
| dsl_nand2_x1 | A | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 29.62 fF | 29.62 fF | 1.000 | pass |
| dsl_nand2_x1 | A | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.587 fF | 1.587 fF | 1.000 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; S: 0.1009 ns, 1.50 fF, B1 | 0.08872 ns | 0.08776 ns | 1.011 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | default | worst; W: 0.1559 ns, 6.00 fF, B1 | 0.1151 ns | 0.1248 ns | 0.922 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | S: 0.1009 ns, 1.50 fF, B1 | 0.08872 ns | 0.08776 ns | 1.011 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_fall | B&!B_N | W: 0.1559 ns, 6.00 fF, B1 | 0.1151 ns | 0.1248 ns | 0.922 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; S: 0.1601 ns, 1.50 fF, B1 | 0.08492 ns | 0.08375 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | default | worst; W: 0.1909 ns, 6.00 fF, B1 | 0.1028 ns | 0.1085 ns | 0.948 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | S: 0.1601 ns, 1.50 fF, B1 | 0.08492 ns | 0.08375 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y | cell_rise | B&!B_N | W: 0.1909 ns, 6.00 fF, B1 | 0.1028 ns | 0.1085 ns | 0.948 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; S: 0.1009 ns, 1.50 fF, B1 | 0.2004 ns | 0.1995 ns | 1.005 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | default | worst; W: 0.1559 ns, 6.00 fF, B1 | 0.2689 ns | 0.2795 ns | 0.962 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | S: 0.1009 ns, 1.50 fF, B1 | 0.2004 ns | 0.1995 ns | 1.005 | pass |
| dsl_nand2_x1 | A, A_N->Y | fall_transition | B&!B_N | W: 0.1559 ns, 6.00 fF, B1 | 0.2689 ns | 0.2795 ns | 0.962 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; S: 0.1601 ns, 1.50 fF, B1 | 0.2878 ns | 0.2894 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | default | worst; W: 0.1909 ns, 6.00 fF, B1 | 0.3857 ns | 0.4259 ns | 0.906 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | S: 0.1601 ns, 1.50 fF, B1 | 0.2878 ns | 0.2894 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y | rise_transition | B&!B_N | W: 0.1909 ns, 6.00 fF, B1 | 0.3857 ns | 0.4259 ns | 0.906 | pass |
| dsl_nand2_x1 | A->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A->Y | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1009 ns, 1.50 fF, B1 | 44.61 fJ | 44.74 fJ | 0.997 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1559 ns, 6.00 fF, B1 | 58.34 fJ | 57.77 fJ | 1.010 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1601 ns, 1.50 fF, B1 | 42.22 fJ | 42.05 fJ | 1.004 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1909 ns, 6.00 fF, B1 | 52.46 fJ | 52.54 fJ | 0.999 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 86.82 fJ | 86.79 fJ | 1.000 | pass |
| dsl_nand2_x1 | A, A_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 110.8 fJ | 110.3 fJ | 1.004 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; S: 0.1601 ns, 1.50 fF, B1 | 0.08492 ns | 0.08375 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | default | worst; W: 0.1909 ns, 6.00 fF, B1 | 0.1028 ns | 0.1085 ns | 0.948 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | S: 0.1601 ns, 1.50 fF, B1 | 0.08492 ns | 0.08375 ns | 1.014 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_fall | B&!B_N | W: 0.1909 ns, 6.00 fF, B1 | 0.1028 ns | 0.1085 ns | 0.948 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; S: 0.1009 ns, 1.50 fF, B1 | 0.08871 ns | 0.08776 ns | 1.011 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | default | worst; W: 0.1559 ns, 6.00 fF, B1 | 0.1151 ns | 0.1248 ns | 0.922 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | S: 0.1009 ns, 1.50 fF, B1 | 0.08871 ns | 0.08776 ns | 1.011 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | cell_rise | B&!B_N | W: 0.1559 ns, 6.00 fF, B1 | 0.1151 ns | 0.1248 ns | 0.922 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; S: 0.1601 ns, 1.50 fF, B1 | 0.2878 ns | 0.2894 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | default | worst; W: 0.1909 ns, 6.00 fF, B1 | 0.3857 ns | 0.4259 ns | 0.906 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | S: 0.1601 ns, 1.50 fF, B1 | 0.2878 ns | 0.2894 ns | 0.994 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | fall_transition | B&!B_N | W: 0.1909 ns, 6.00 fF, B1 | 0.3857 ns | 0.4259 ns | 0.906 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; S: 0.1009 ns, 1.50 fF, B1 | 0.2004 ns | 0.1995 ns | 1.004 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | default | worst; W: 0.1559 ns, 6.00 fF, B1 | 0.2689 ns | 0.2795 ns | 0.962 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | S: 0.1009 ns, 1.50 fF, B1 | 0.2004 ns | 0.1995 ns | 1.004 | pass |
| dsl_nand2_x1 | A, A_N->Y_N | rise_transition | B&!B_N | W: 0.1559 ns, 6.00 fF, B1 | 0.2689 ns | 0.2795 ns | 0.962 | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A->Y_N | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N | capacitance |  | larger of rise and fall | 22.59 fF | 22.59 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 22.59 fF | 22.59 fF | 1.000 | pass |
| dsl_nand2_x1 | A_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.738 fF | 2.743 fF | 0.998 | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y | timing_sense | B&!B_N | vector B1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | A_N->Y_N | timing_sense | B&!B_N | vector B1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B | capacitance |  | larger of rise and fall | 31.88 fF | 31.87 fF | 1.000 | pass |
| dsl_nand2_x1 | B | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 31.88 fF | 31.87 fF | 1.000 | pass |
| dsl_nand2_x1 | B | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 1.661 fF | 1.66 fF | 1.000 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; S: 0.1188 ns, 1.50 fF, A1 | 0.1276 ns | 0.1272 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | default | worst; W: 0.1736 ns, 6.00 fF, A1 | 0.1599 ns | 0.1746 ns | 0.916 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | S: 0.1188 ns, 1.50 fF, A1 | 0.1276 ns | 0.1272 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_fall | A&!A_N | W: 0.1736 ns, 6.00 fF, A1 | 0.1599 ns | 0.1746 ns | 0.916 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; S: 0.1552 ns, 1.50 fF, A1 | 0.09341 ns | 0.09466 ns | 0.987 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | default | worst; W: 0.1863 ns, 6.00 fF, A1 | 0.1089 ns | 0.114 ns | 0.955 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | S: 0.1552 ns, 1.50 fF, A1 | 0.09341 ns | 0.09466 ns | 0.987 | pass |
| dsl_nand2_x1 | B, B_N->Y | cell_rise | A&!A_N | W: 0.1863 ns, 6.00 fF, A1 | 0.1089 ns | 0.114 ns | 0.955 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; S: 0.1188 ns, 1.50 fF, A1 | 0.2544 ns | 0.2541 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | default | worst; W: 0.1736 ns, 6.00 fF, A1 | 0.3297 ns | 0.3338 ns | 0.988 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | S: 0.1188 ns, 1.50 fF, A1 | 0.2544 ns | 0.2541 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y | fall_transition | A&!A_N | W: 0.1736 ns, 6.00 fF, A1 | 0.3297 ns | 0.3338 ns | 0.988 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; S: 0.1552 ns, 1.50 fF, A1 | 0.2865 ns | 0.2881 ns | 0.995 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | default | worst; W: 0.1863 ns, 6.00 fF, A1 | 0.3644 ns | 0.4 ns | 0.911 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | S: 0.1552 ns, 1.50 fF, A1 | 0.2865 ns | 0.2881 ns | 0.995 | pass |
| dsl_nand2_x1 | B, B_N->Y | rise_transition | A&!A_N | W: 0.1863 ns, 6.00 fF, A1 | 0.3644 ns | 0.4 ns | 0.911 | pass |
| dsl_nand2_x1 | B->Y | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B->Y | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; S: 0.1188 ns, 1.50 fF, A1 | 52.18 fJ | 52.33 fJ | 0.997 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y falls | default | worst; W: 0.1736 ns, 6.00 fF, A1 | 65.46 fJ | 65.13 fJ | 1.005 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; S: 0.1552 ns, 1.50 fF, A1 | 41.94 fJ | 41.74 fJ | 1.005 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, Y rises | default | worst; W: 0.1863 ns, 6.00 fF, A1 | 51.92 fJ | 52.17 fJ | 0.995 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | S, worst vectors | 94.12 fJ | 94.07 fJ | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y+Y_N | internal energy, cycle | default | W, worst vectors | 117.4 fJ | 117.3 fJ | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; S: 0.1552 ns, 1.50 fF, A1 | 0.09341 ns | 0.09466 ns | 0.987 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | default | worst; W: 0.1863 ns, 6.00 fF, A1 | 0.1089 ns | 0.114 ns | 0.955 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | S: 0.1552 ns, 1.50 fF, A1 | 0.09341 ns | 0.09466 ns | 0.987 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_fall | A&!A_N | W: 0.1863 ns, 6.00 fF, A1 | 0.1089 ns | 0.114 ns | 0.955 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; S: 0.1188 ns, 1.50 fF, A1 | 0.1275 ns | 0.1272 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | default | worst; W: 0.1736 ns, 6.00 fF, A1 | 0.1599 ns | 0.1746 ns | 0.916 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | S: 0.1188 ns, 1.50 fF, A1 | 0.1275 ns | 0.1272 ns | 1.003 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | cell_rise | A&!A_N | W: 0.1736 ns, 6.00 fF, A1 | 0.1599 ns | 0.1746 ns | 0.916 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; S: 0.1552 ns, 1.50 fF, A1 | 0.2865 ns | 0.2881 ns | 0.995 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | default | worst; W: 0.1863 ns, 6.00 fF, A1 | 0.3643 ns | 0.4 ns | 0.911 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | S: 0.1552 ns, 1.50 fF, A1 | 0.2865 ns | 0.2881 ns | 0.995 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | fall_transition | A&!A_N | W: 0.1863 ns, 6.00 fF, A1 | 0.3643 ns | 0.4 ns | 0.911 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; S: 0.1188 ns, 1.50 fF, A1 | 0.2544 ns | 0.2541 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | default | worst; W: 0.1736 ns, 6.00 fF, A1 | 0.3297 ns | 0.3338 ns | 0.988 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | S: 0.1188 ns, 1.50 fF, A1 | 0.2544 ns | 0.2541 ns | 1.001 | pass |
| dsl_nand2_x1 | B, B_N->Y_N | rise_transition | A&!A_N | W: 0.1736 ns, 6.00 fF, A1 | 0.3297 ns | 0.3338 ns | 0.988 | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B->Y_N | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N | capacitance |  | larger of rise and fall | 25.89 fF | 25.89 fF | 1.000 | pass |
| dsl_nand2_x1 | B_N | fall_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 25.89 fF | 25.89 fF | 1.000 | pass |
| dsl_nand2_x1 | B_N | rise_capacitance |  | cmos2diff (20 ps in), X up from rest, down 6.5 ns later, outputs 16 fF, largest over every state | 2.655 fF | 2.659 fF | 0.998 | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | default | every vector | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y | timing_sense | A&!A_N | vector A1 | positive_unate | positive_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | default | every vector | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | B_N->Y_N | timing_sense | A&!A_N | vector A1 | negative_unate | negative_unate | - | pass |
| dsl_nand2_x1 | state !A&A_N&!B&B_N | leakage_power |  | DC | 9579 nW | 9551 nW | 1.003 | pass |
| dsl_nand2_x1 | state !A&A_N&B&!B_N | leakage_power |  | DC | 9579 nW | 9551 nW | 1.003 | pass |
| dsl_nand2_x1 | state A&!A_N&!B&B_N | leakage_power |  | DC | 9579 nW | 9551 nW | 1.003 | pass |
| dsl_nand2_x1 | state A&!A_N&B&!B_N | leakage_power |  | DC | 9579 nW | 9551 nW | 1.003 | pass |
| library | VREF | voltage_map |  | vref_bias DC operating point | 0.8936 V | 0.8936 V | 1.000 | pass |
| vref_bias | - | cell_leakage_power |  | DC, VREF unloaded | 545.5 nW | 545.5 nW | 1.000 | pass |


## Exact layer (signoff/liberty_exact.py)

Every point of every cell_rise / cell_fall / rise_transition / fall_transition and rise_power / fall_power table of the full-swing cells (DCVS, dcvs_buf, cmos2dcvs, diff2cmos; default and conditional groups) against an ideal-ramp bench at the table's own index points: the cell alone (Magic C), each edge from rest (its DC state), an ideal linear ramp of the index_1 20-80 % time, the other inputs at their vector's rails, a lumped index_2 capacitor on each output, ngspice step at most 2 ps; a default group against the largest value over every sensitising vector. What each layer proves, and what this one does not cover: the docstring of signoff/liberty_exact.py. Made by `make liberty-check` at commit 52bfbb2.

Step: halving the largest step (2 -> 1 ps) on dcvs_nand2_x1 at typ, 256 values (every point, vector, edge and output): largest change 0.097 % (B A1 index (0.08 ns, 1 fF) edge f Y_N tran).

| exact corner | cells | entries | fail | delay ratio | transition ratio | energy ratio | simulated | from cache |
|---|---|---|---|---|---|---|---|---|
| typ | 13 | 18432 | 0 | 0.9986-1.0006 | 0.9955-1.0011 | 0.9995-1.0177 | 0 | 640 |
| slow | 13 | 18432 | 0 | 0.9996-1.0006 | 0.9988-1.0006 | 0.9947-1.0070 | 0 | 640 |
| fast | 13 | 18432 | 0 | 0.9982-1.0011 | 0.9927-1.0017 | 0.9994-1.0168 | 0 | 640 |

Ratio = Liberty / exact bench, lowest-highest over every entry of the corner.

| kind | tolerance | measured spread (every corner) | margin |
|---|---|---|---|
| delay | 1 % | 0.9982-1.0011 (23040 entries) | 5.4x the largest deviation |
| transition | 1.5 % | 0.9927-1.0017 (23040 entries) | 2.1x the largest deviation |
| energy | 4 % | 0.9947-1.0177 (9216 entries) | 2.3x the largest deviation |

### Calibration on kit cells

`make liberty-check` (or `python -m signoff.liberty_exact_kit --write-cache`; signoff/liberty_exact_kit.py) at commit 52bfbb2. Four kit cells (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_xor2_1, sg13g2_a21oi_1), each extracted alone from the kit's GDS by Magic, C only (magic C only [Magic 8.3.629]), through this bench at the kit Liberty's typ corner (mos_tt, 25 C, 1.2 V; thresholds from its header: delay 50 % -> 50 %, transition 20-80 %), 7 points of each 7x7 table (the four corners, the centre, (1,1), (5,5)) of every timing group (15 groups, 420 entries; 84 bench points: 0 simulated, 84 from the cache, 2 s).

Kit side: sg13g2_stdcell_typ_1p20V_25C.lib rev 0.1.4, made by the kit's own (commercial) characteriser with its own input driver and RC extraction. Bench side: this bench on the Magic-C cell alone: an ideal linear ramp, a lumped load, the other inputs at rails. A conditional (`when`) group is held to its own vector; a default group to the largest value over the sensitising vectors. Ratio = kit / bench.

| table | entries | min | 5 % | median | 95 % | max | defaults at the repeated vector | of which 1 fF (median) | 23.4-300 fF (median) |
|---|---|---|---|---|---|---|---|---|---|
| cell_rise | 105 | 0.419 | 0.849 | 1.006 | 1.084 | 1.090 | 0.812-1.090 | 0.812-0.977 (0.911) | 0.965-1.090 (1.035) |
| cell_fall | 105 | 0.402 | 0.841 | 1.021 | 1.117 | 1.124 | 0.833-1.124 | 0.833-1.025 (0.883) | 0.926-1.124 (1.069) |
| rise_transition | 105 | 0.713 | 0.884 | 1.004 | 1.144 | 1.154 | 0.855-1.154 | 0.855-1.001 (0.903) | 0.982-1.154 (1.018) |
| fall_transition | 105 | 0.832 | 0.867 | 1.012 | 1.226 | 1.233 | 0.832-1.233 | 0.832-1.105 (0.901) | 0.967-1.233 (1.079) |

Min to max hold each default group to the bench's largest vector (the rule); the last three columns to the vector of the conditional group the kit's default repeats (below), which takes the kit's choice of vector out of the comparison.

Magic's C on the output node (every C card touching it, fF): inv_1 0.47, nand2_1 0.80, xor2_1 0.64, a21oi_1 0.64. At the kit's 1 fF index that self-load is most of the load, and the kit's characteriser has its own extraction of it, so the 1 fF column compares self-loads as much as the cell: median kit / bench 0.88-0.91 there against 1.02-1.08 from 23.4 fF up, where the self-load is a few per cent of the load.

Default groups over several sensitising vectors: the kit writes each as an exact copy of one of its conditional groups (xor2_1 A: when B; xor2_1 B: when A; a21oi_1 B1: when (A1 * !A2)), not always the bench's largest. Kit / bench against the largest, the smallest and the repeated vector:

| table | entries | kit / largest | kit / smallest | kit / repeated vector |
|---|---|---|---|---|
| cell_rise | 21 | 0.419-1.083 | 0.870-1.446 | 0.870-1.083 |
| cell_fall | 21 | 0.402-1.121 | 0.872-2.264 | 0.867-1.121 |
| rise_transition | 21 | 0.713-1.086 | 0.855-2.923 | 0.855-1.086 |
| fall_transition | 21 | 0.866-1.230 | 1.017-3.073 | 0.866-1.230 |

Rise/fall-ratio swap check: per point, d = |ln(kit rise / kit fall) - ln(bench rise / bench fall)| as the kit stands (unswapped) and with its two tables exchanged (swapped); limit = the largest unswapped d over every point of every group; a group is flagged when its largest swapped d exceeds the limit, and resolvable (a swap always flagged) when its kit tables differ by more than the limit somewhere.

| kind | defaults held to | groups | limit: largest unswapped d | smallest swapped d (largest per group) | flagged if swapped | resolvable | mean swapped d > mean unswapped d |
|---|---|---|---|---|---|---|---|
| delay | largest vector | 15 | 0.523 (x1.687) | 0.592 (x1.808) | 15 of 15 | 7 of 15 | 15 of 15 |
| transition | largest vector | 15 | 0.201 (x1.223) | 0.592 (x1.807) | 15 of 15 | 15 of 15 | 15 of 15 |
| delay | repeated vector | 15 | 0.098 (x1.103) | 0.592 (x1.808) | 15 of 15 | 15 of 15 | 15 of 15 |
| transition | repeated vector | 15 | 0.161 (x1.175) | 0.592 (x1.807) | 15 of 15 | 15 of 15 | 15 of 15 |

Below resolution, defaults held to the largest vector (kit rise/fall closer than the limit everywhere; flagged or not depends on the bench's side): delay inv_1 A->Y default (kit |ln r/f| <= 0.296, flagged); delay nand2_1 B->Y default (kit |ln r/f| <= 0.384, flagged); delay xor2_1 A->X default (kit |ln r/f| <= 0.345, flagged); delay xor2_1 A->X when B (kit |ln r/f| <= 0.345, flagged); delay xor2_1 B->X default (kit |ln r/f| <= 0.426, flagged); delay xor2_1 B->X when A (kit |ln r/f| <= 0.426, flagged); delay a21oi_1 A1->Y default (kit |ln r/f| <= 0.428, flagged); delay a21oi_1 A2->Y default (kit |ln r/f| <= 0.342, flagged)

Odd: no bench errors, no delay <= 0 (the largest input slew included), every point settled in its first window.


### Arcs below resolution

A damage that exchanges two values is caught wherever they differ by more than twice the tolerance (ratio > 1.02 for delays, > 1.03 for transitions); these groups are closer than that at every point, so such a damage there is below what this bench resolves (largest ratio over the points, exact values):

- typ: best for worst: 108 resolvable, 12 below; rise/fall swap: 121 resolvable, 0 below; transition swap: 121 resolvable, 0 below

| typ: cell | arc | group | damage | largest ratio |
|---|---|---|---|---|
| dcvs_xor2_x1 | B->Y | default | best for worst (cell_fall) | 1.0096 |
| dcvs_xor2_x1 | B->Y | default | best for worst (rise_transition) | 1.0197 |
| dcvs_xor2_x1 | A->Y_N | default | best for worst (cell_fall) | 1.0098 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (cell_fall) | 1.0054 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (rise_transition) | 1.0088 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (fall_transition) | 1.0275 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (cell_fall) | 1.0141 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (rise_transition) | 1.0099 |
| dcvs_xor2_x4 | A->Y | default | best for worst (fall_transition) | 1.0151 |
| dcvs_xor2_x4 | B->Y | default | best for worst (cell_rise) | 1.0199 |
| dcvs_xor2_x4 | B->Y | default | best for worst (cell_fall) | 1.0034 |
| dcvs_xor2_x4 | B->Y | default | best for worst (rise_transition) | 1.0037 |

- slow: best for worst: 109 resolvable, 11 below; rise/fall swap: 121 resolvable, 0 below; transition swap: 121 resolvable, 0 below

| slow: cell | arc | group | damage | largest ratio |
|---|---|---|---|---|
| dcvs_xor2_x1 | B->Y | default | best for worst (cell_fall) | 1.0103 |
| dcvs_xor2_x1 | B->Y | default | best for worst (rise_transition) | 1.0197 |
| dcvs_xor2_x1 | A->Y_N | default | best for worst (cell_fall) | 1.0140 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (cell_fall) | 1.0078 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (rise_transition) | 1.0083 |
| dcvs_xor2_x2 | A->Y_N | default | best for worst (fall_transition) | 1.0300 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (cell_fall) | 1.0137 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (rise_transition) | 1.0070 |
| dcvs_xor2_x4 | A->Y | default | best for worst (fall_transition) | 1.0139 |
| dcvs_xor2_x4 | B->Y | default | best for worst (cell_fall) | 1.0060 |
| dcvs_xor2_x4 | B->Y | default | best for worst (rise_transition) | 1.0020 |

- fast: best for worst: 106 resolvable, 14 below; rise/fall swap: 121 resolvable, 0 below; transition swap: 121 resolvable, 0 below

| fast: cell | arc | group | damage | largest ratio |
|---|---|---|---|---|
| dcvs_xor2_x1 | B->Y | default | best for worst (cell_fall) | 1.0096 |
| dcvs_xor2_x1 | B->Y | default | best for worst (rise_transition) | 1.0195 |
| dcvs_xor2_x1 | A->Y_N | default | best for worst (cell_fall) | 1.0103 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (cell_fall) | 1.0056 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (rise_transition) | 1.0107 |
| dcvs_xor2_x1 | B->Y_N | default | best for worst (fall_transition) | 1.0269 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (cell_fall) | 1.0135 |
| dcvs_xor2_x2 | B->Y_N | default | best for worst (rise_transition) | 1.0126 |
| dcvs_xor2_x4 | A->Y | default | best for worst (fall_transition) | 1.0103 |
| dcvs_xor2_x4 | B->Y | default | best for worst (cell_fall) | 1.0022 |
| dcvs_xor2_x4 | B->Y | default | best for worst (rise_transition) | 1.0079 |
| dcvs_xor2_x4 | A->Y_N | default | best for worst (cell_rise) | 1.0173 |
| dcvs_xor2_x4 | A->Y_N | default | best for worst (cell_fall) | 1.0198 |
| dcvs_xor2_x4 | B->Y_N | default | best for worst (cell_fall) | 1.0183 |

