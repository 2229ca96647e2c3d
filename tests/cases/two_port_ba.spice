.subckt two_port b a
.ends
