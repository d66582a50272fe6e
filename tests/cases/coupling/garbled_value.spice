* cds_cell with a capacitance that is no number
.subckt cds_cell in col1 out vdd vss
Cw0 casc1 gate1 0.7fF
Cw1 casc2 gate2 1.0f
.ends cds_cell
