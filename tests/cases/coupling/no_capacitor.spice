* cds_pixel without a node capacitor; the pfet's drain is not on vdd
.subckt cds_pixel in col1 out r2 vdd vss
X0 casc1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5
Cw0 casc1 gate1 0.7f
Cw1 casc2 gate2 1.0f
Cw2 in vss 30f
Cw3 col1 r2 40a
.ends cds_pixel
