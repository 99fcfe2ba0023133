* engine_v2_msreg3: three clocked DCVS master-slave latch pairs (a 3-bit register) and one clock
* inverter, 44 devices. Written for tests/test_engine2.py: engine v2 must place and route it clean.
* Each latch: data pair over a clocked foot, cross-coupled nMOS keepers, cross-coupled pMOS latch.
.SUBCKT engine_v2_msreg3 CK D0 D0_N D1 D1_N D2 D2_N Q0 Q0_N Q1 Q1_N Q2 Q2_N VDD VSS
*.PININFO CK:I D0:I D0_N:I D1:I D1_N:I D2:I D2_N:I Q0:O Q0_N:O Q1:O Q1_N:O Q2:O Q2_N:O VDD:B VSS:B
MDm0 n_m0_N D0 n_xm0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNm0 n_m0 D0_N n_xm0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFm0 n_xm0 CK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAm0 n_m0_N n_m0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBm0 n_m0 n_m0_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAm0 n_m0_N n_m0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBm0 n_m0 n_m0_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDs0 Q0_N n_m0 n_xs0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNs0 Q0 n_m0_N n_xs0 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFs0 n_xs0 n_ckn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAs0 Q0_N Q0 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBs0 Q0 Q0_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAs0 Q0_N Q0 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBs0 Q0 Q0_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDm1 n_m1_N D1 n_xm1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNm1 n_m1 D1_N n_xm1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFm1 n_xm1 CK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAm1 n_m1_N n_m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBm1 n_m1 n_m1_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAm1 n_m1_N n_m1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBm1 n_m1 n_m1_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDs1 Q1_N n_m1 n_xs1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNs1 Q1 n_m1_N n_xs1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFs1 n_xs1 n_ckn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAs1 Q1_N Q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBs1 Q1 Q1_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAs1 Q1_N Q1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBs1 Q1 Q1_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDm2 n_m2_N D2 n_xm2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNm2 n_m2 D2_N n_xm2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFm2 n_xm2 CK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAm2 n_m2_N n_m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBm2 n_m2 n_m2_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAm2 n_m2_N n_m2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBm2 n_m2 n_m2_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MDs2 Q2_N n_m2 n_xs2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MDNs2 Q2 n_m2_N n_xs2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MFs2 n_xs2 n_ckn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKAs2 Q2_N Q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MKBs2 Q2 Q2_N VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPAs2 Q2_N Q2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPBs2 Q2 Q2_N VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC n_ckn CK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MNC n_ckn CK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
.ENDS
