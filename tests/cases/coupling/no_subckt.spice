* cds_cell without its .subckt line
Cw0 casc1 gate1 0.7f
Cw1 casc2 gate2 1.0f
.ends cds_cell
