* ports split over continuation lines
.subckt two_port a
+ b
.ends
