* ==============================================================================
* comparator.spice
* Auto-zeroed band-limited single-ended comparator
* ==============================================================================

.subckt comparator col ramp az vbn vbc out vdd vss

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------

* C_C is two units of C_R so the ratio holds at every MIM corner
XC_C1     vin   col   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5
XC_C2     vin   col   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5
XC_R      vin   ramp  sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* Input device at 2 uA. W/L 4/1 keeps the current density, and so the
* auto-zero level, of a 2/1 device at 1 uA, with twice the area for flicker
* noise and twice the gm for delay.
XM_in     x     vin   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4     l=1
+         ad=1.16    as=1.16    pd=8.58   ps=8.58

* cascoded load, four sink units of the bias lines
XM_casc   x     vbc   sink  vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5   m=4
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_sink   sink  vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=2     m=4
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* noise bandwidth limit, 8 fF keeps the delay within 24 counts
XC_bw     x     vss   sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* ------------------------------------------------------------------------------
* Auto-zero switch
* ------------------------------------------------------------------------------

* L of 0.5 um for low injection, about 10 kohm on at the auto-zero level
XM_az     x     az    vin   vss   sky130_fd_pr__nfet_01v8  w=0.84  l=0.5
+         ad=0.2436  as=0.2436  pd=2.42   ps=2.42

* Half-size dummy on the high-impedance side, switched on just after the
* switch opens so it takes up the channel charge released into vin.
XM_dummy  vin   az_n  vin   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* local inverter for the dummy, minimum size
XM_azn_p  az_n  az    vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_azn_n  az_n  az    vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* The trip device runs at the input device's current density, so the trip
* point follows the auto-zero level across corners. The sink unit bounds the
* stage current at any level of x.
XM_trip_p y     x     vdd   vdd   sky130_fd_pr__pfet_01v8  w=1     l=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_trip_n y     x     limit vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_limit  limit vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1     l=2
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* edge restoring, minimum size with a 2x pull-up at the output
XM_inv1_p y_n   y     vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_inv1_n y_n   y     vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_inv2_p out   y_n   vdd   vdd   sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+         ad=0.2436  as=0.2436  pd=2.42   ps=2.42
XM_inv2_n out   y_n   vss   vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

C_w_vin   vin   vss   1f
C_w_x     x     vss   2f
C_w_az_n  az_n  vss   0.5f
C_w_y     y     vss   1f
C_w_y_n   y_n   vss   0.5f
C_w_out   out   vss   2f

.ends comparator
