.subckt two_port a b
.ends
