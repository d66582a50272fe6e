* cds_cell without its .ends line
.subckt cds_cell in col1 out vdd vss
Cw0 casc1 gate1 0.7f
Cw1 casc2 gate2 1.0f
