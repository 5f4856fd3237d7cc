* ==============================================================================
* bias_b.spice    ideal bias voltages
* ==============================================================================

.subckt bias_b vdd vss pd nb pb vpre
vnb nb vss 0.8
vpb pb vdd -0.8
vpr vpre vss 0.85
.ends bias_b
