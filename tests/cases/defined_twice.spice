.subckt tap_ring_4x4 sub
.ends
.subckt tap_ring_4x4 sub
.ends
