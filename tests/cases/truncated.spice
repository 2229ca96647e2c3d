* netlist cut off before .ends
.subckt tap_ring_4x4 sub
