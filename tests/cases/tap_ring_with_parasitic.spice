* tap ring with a parasitic capacitance to substrate
.subckt tap_ring_4x4 sub
C0 sub VSUBS 1.52f
.ends
