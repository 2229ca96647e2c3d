* tap ring holding one plain MOS line
.subckt tap_ring_4x4 sub
M1 sub sub sub sub nmos w=2u l=0.15u
.ends
