* cds_cell, a made-up extraction for the report tests
.subckt cds_cell in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b
+ vcasc vdd vss
X0 casc1 w1 in vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X1 casc1 w1_b in vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.62 ps=4.62 w=2 l=0.15
X2 vdd in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4275 pd=3.57 as=0.855 ps=7.14 w=1.5 l=1.5
X3 vss gate1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=4
X4 casc1 vcasc drain1 vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.5
X5 vss gate2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.42 pd=3.28 as=0.42 ps=3.28 w=3 l=4
X6 casc2 vcasc drain2 vss sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.5
X7 casc1 r1 col1 vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X8 casc2 r2 out vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
Cw0 casc1 gate1 0.7f
Cw1 gate1 casc1 4.0e-16
Cw2 casc2 gate2 0.001p
Cw3 gate2 casc2 0.2f
Cw4 in vss 5.5F
Cw5 casc1 in 6e-15
Cw6 in w1 0.0000015n
Cw7 load in 2000a
Cw8 in vdd 1.5e-12m
Cw9 col1 r2 42.13e-18
Cw10 col1 vss 0.000000001u
Cw11 casc2 out 0.8f
.ends cds_cell
