.subckt block VSS A OUT
.ends
