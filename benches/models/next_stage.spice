* ==============================================================================
* next_stage.spice
* Logic input that loads each comparator output
* ==============================================================================

* Bench model, not part of the IP: two inverters with the device sizes of a
* kit buf_2. The kit cell itself can't stand here, because its devices carry
* no m and so an m copy of the column would not multiply them.

.subckt next_stage in out vdd vss
XM_in_n   mid  in   vss  vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  m=1
+         ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XM_in_p   mid  in   vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=0.64  l=0.15  m=1
+         ad=0.1856  as=0.1856  pd=1.86  ps=1.86
XM_out_n  out  mid  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  m=2  mult=2
+         ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XM_out_p  out  mid  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  m=2  mult=2
+         ad=0.29    as=0.29    pd=2.58  ps=2.58
.ends next_stage
