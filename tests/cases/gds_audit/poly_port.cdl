.subckt audit_cell A VGND P
.ends
