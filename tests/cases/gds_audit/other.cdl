.subckt other_cell A VGND
.ends
