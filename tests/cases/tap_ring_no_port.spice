* tap ring that lost its port
.subckt tap_ring_4x4
.ends
