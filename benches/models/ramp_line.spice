* ==============================================================================
* ramp_line.spice
* Ramp distribution line across the column array
* ==============================================================================

* Bench model, not part of the IP: 400 ohm and 0.6 pF of wire from the ramp
* generator to the far end of the array, where every column takes the ramp.

.subckt ramp_line ramp_near ramp_far vss
R_line_a  ramp_near  ramp_mid   200
C_line    ramp_mid   vss        0.6p
R_line_b  ramp_mid   ramp_far   200
.ends ramp_line
