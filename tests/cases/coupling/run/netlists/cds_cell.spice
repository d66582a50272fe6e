* cds_cell, a made-up extraction for the coupling tests
.subckt cds_cell in out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vbn vpb vdd vss
X0 casc1 w1 in vss sky130_fd_pr__nfet_01v8 ad=0.31 pd=2.62 as=0.31 ps=2.62 w=1 l=0.15
X1 vss gate1 drain1 vss sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=4
X2 vss gate2 drain2 vss sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.78 as=0.21 ps=1.78 w=1.5 l=4
Cw3 casc1 gate1 1.2193e-15
Cw32 gate2 casc2 1.0661e-15
Cw5 casc1 in 6.74911e-15
Cw121 in load 2.66179e-15
Cw137 in vss 14.83340e-15
Cw140 r2 gate2 25a
Cw141 s1_b gate1 40a
.ends cds_cell
