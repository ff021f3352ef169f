* ==============================================================================
* ramp_load.spice
* Lumped ramp load of the column array
* ==============================================================================

* Bench model, not part of the IP. Each copy is one column's ramp-side
* capacitors as drawn in the comparator, so the load follows the MIM corners.

.subckt ramp_load ramp_near ramp_far col az vaz vss copies=319

* ramp line
R_line_a  ramp_near  ramp_mid   200
C_line    ramp_mid   vss        0.6p
R_line_b  ramp_mid   ramp_far   200

* column capacitors
XC_R      vin        ramp_far   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m={copies}    mult={copies}
XC_C      vin        col        sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m={2*copies}  mult={2*copies}

* auto-zero switch copies
XM_az     vin  az  vaz  vss     sky130_fd_pr__nfet_01v8  w=0.84  l=0.5  m={copies}
+         ad=0.2436  as=0.2436  pd=2.42  ps=2.42

.ends ramp_load
