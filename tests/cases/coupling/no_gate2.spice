* cds_cell whose memory 2 gate has no net of its own
.subckt cds_cell in col1 out vdd vss
X0 vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5
Cw0 casc1 gate1 0.7f
Cw1 casc2 vss 1.0f
Cw2 in vss 5.5f
.ends cds_cell
