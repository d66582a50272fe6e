* cds_cell without a node capacitor; the pfet's drain is not on vdd
.subckt cds_cell in col1 out w1 w1_b s1 s1_b w2 w2_b s2 s2_b park park_b r1 r1_b r2 r2_b vcasc vdd vss
X0 casc1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5
Cw0 casc1 gate1 0.7f
Cw1 casc2 gate2 1.0f
Cw2 in vss 30f
Cw3 col1 r2 40a
.ends cds_cell
