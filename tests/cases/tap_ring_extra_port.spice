* tap ring with a second port
.subckt tap_ring_4x4 sub vdd
.ends
