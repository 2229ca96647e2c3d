* another cell only
.subckt tap_ring_8x8 sub
.ends
