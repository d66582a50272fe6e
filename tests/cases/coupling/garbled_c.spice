* cds_cell with a capacitor line cut short
.subckt cds_cell in col1 out vdd vss
Cw0 casc1 gate1 0.7f
Cw1 casc2 gate2
Cw2 in vss 5.5f
.ends cds_cell
