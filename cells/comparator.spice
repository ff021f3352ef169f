* ==============================================================================
* comparator.spice
* Auto-zeroed clamped single-ended column comparator
* ==============================================================================

.subckt comparator col ramp az bs vbn vbc out vdd vss

* ------------------------------------------------------------------------------
* Input network
* ------------------------------------------------------------------------------

* C_C is two units of C_R, so the gain of 2 holds at every MIM corner
XC_C1     vin   col   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m=1
XC_C2     vin   col   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m=1
XC_R      vin   ramp  sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m=1

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* 4/1 at 2 uA, the density of a 2/1 unit at 1 uA, with its area for flicker,
* drawn as two 2/1 fingers
XM_in1    xi1   vin   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=1    m=1
+         ad=1.0     as=0.58    pd=5.0    ps=4.58
XM_in2    xi2   vin   vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=1    m=1
+         ad=1.0     as=0.58    pd=5.0    ps=4.58

* Cascode on each input finger's drain, low-threshold, gated by clamp_gate
* so that xi sits about 0.4 V above it. x's swing at each decision then
* stays off vin: through the input device's gate-drain charge and the drain
* strap it held the shared ramp back by up to half an LSB as the array
* decided. Each finger and its cascode share an uncontacted diffusion.
XM_casc1  x     clamp_gate xi1 vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  m=1
+         ad=0.3     as=1.0     pd=2.3    ps=5.0
XM_casc2  x     clamp_gate xi2 vdd sky130_fd_pr__pfet_01v8_lvt w=2   l=0.5  m=1
+         ad=0.3     as=1.0     pd=2.3    ps=5.0

* four load units on the held bias, 0.5 uA each
XM_casc   x     vbc_h sink  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.5   m=4  mult=4
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_sink   sink  vbn_h vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=2     m=4  mult=4
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* The wiring on x, 10.8 fF in the extraction, limits the noise bandwidth in
* place of C_bw. Drawn as one 8 fF MIM unit with its own wire, C_bw gave x
* 22.7 fF against the 10 fF (8 fF and 2 fF of wire) of the design.

* ------------------------------------------------------------------------------
* Held load bias
* ------------------------------------------------------------------------------

* bs falls before az, so the auto-zero loop takes up the switches' charge.
* That charge leaves the held nodes a few mV below the lines, and the open
* switches draw them back slowly (6 to 9 mV over 13.4 us at ff_hot).
XM_bs_n   vbn   bs    vbn_h vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_bs_c   vbc   bs    vbc_h vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* one input MIM unit each
XC_hold_n vbn_h vss   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m=1
XC_hold_c vbc_h vss   sky130_fd_pr__cap_mim_m3_1  w=5.5  l=5.5  m=1

* ------------------------------------------------------------------------------
* Clamps on the first-stage output
* ------------------------------------------------------------------------------

* Reference branch at about 0.125 uA. The 4/2 diode runs at an eighth of the
* input density, so clamp_ref sits about 0.14 V above the auto-zero level at
* every corner. The wide low-threshold diode drops it to the upper clamp's gate.
XM_ref    clamp_ref clamp_ref vdd vdd sky130_fd_pr__pfet_01v8  w=4     l=2  m=1
+         ad=1.16    as=1.16    pd=8.58   ps=8.58
XM_shift  clamp_gate clamp_gate clamp_ref vdd sky130_fd_pr__pfet_01v8_lvt  w=8  l=0.5  m=1
+         ad=2.32    as=2.32    pd=16.58  ps=16.58

* four sink units in series give a quarter unit
XM_ref_s1 clamp_gate vbn_h ref_1 vss sky130_fd_pr__nfet_01v8  w=1     l=2  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_ref_s2 ref_1  vbn_h ref_2  vss  sky130_fd_pr__nfet_01v8      w=1     l=2  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_ref_s3 ref_2  vbn_h ref_3  vss  sky130_fd_pr__nfet_01v8      w=1     l=2  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_ref_s4 ref_3  vbn_h vss    vss  sky130_fd_pr__nfet_01v8      w=1     l=2  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* Upper clamp, a copy of the shift diode, takes the branch current with x at
* clamp_ref and a few nA at the auto-zero level. Its source sits at the shift
* diode's level, so their body effect cancels. A higher knee left x in the
* clamp's logarithmic region at the crossing and cost 15 counts of delay.
XM_clamp_up x   clamp_gate vss vdd sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5  m=1
+         ad=2.32    as=2.32    pd=16.58  ps=16.58

* Lower clamp, low-threshold, gated by clamp_ref: it holds x about 0.3 V
* under the auto-zero level, a quarter volt under the trip point and above
* the load's saturation edge. A lower knee let x fall 0.4 V after each
* decision, and that swing's Miller charge through the input device held
* the shared ramp back by an LSB as the array decided.
XM_clamp_dn vdd clamp_ref x vss sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  m=1
+         ad=1.16    as=1.16    pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Auto-zero switch
* ------------------------------------------------------------------------------

* L of 0.5 um for low injection, about 10 kohm at the auto-zero level
XM_az     x     az    vin   vss   sky130_fd_pr__nfet_01v8      w=0.84  l=0.5  m=1
+         ad=0.2436  as=0.2436  pd=2.42   ps=2.42

* Half-size dummy on vin, switched on as the switch opens, so it takes up
* the channel charge released into vin.
XM_dummy  vin   az_n  vin   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* dummy drive, minimum size
XM_azn_p  az_n  az    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_azn_n  az_n  az    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

* The trip device runs at the input density under one load unit. At W/L 2/2
* its gate level matches the input device's within 2 mV at every corner, so
* the output trips where x passes the auto-zero level and the first stage
* has its full gain. A 1/1 device tripped 0.05 V above that level, inside
* the upper clamp's soft region, which spread the reset crossing by 4 counts
* sigma and left x at the trip after the ramp reset at ff_hot.
XM_trip   y     x     vdd   vdd   sky130_fd_pr__pfet_01v8      w=2     l=2  m=1
+         ad=0.58    as=0.58    pd=4.58   ps=4.58
XM_tail_c y     vbc_h tail  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.5  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58
XM_tail_s tail  vbn_h vss   vss   sky130_fd_pr__nfet_01v8      w=1     l=2  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* Keeper. It takes the tail unit from vdd whenever the trip device is off,
* so a column draws the same supply current before and after its decision.
* Without it, a row that decided 64 counts ahead of one column lowered the
* column supply by 0.14 mV through the shared feed, and a 64-code column in
* a dark row read 0.49 LSB low at ss_cold (0.31 LSB with it).
XM_keep   vdd   vbn_h tail  vss   sky130_fd_pr__nfet_01v8      w=1     l=0.5  m=1
+         ad=0.29    as=0.29    pd=2.58   ps=2.58

* Edge restoring. The first inverter's pull-up is 1 um long, because y
* slews slowly through its threshold and a minimum one drew a crowbar pulse
* at every decision. In a dark row all 320 pulses land together, and their
* drop across the supply feed reached the ramp through every input device's
* gate (0.3 LSB of ramp INL at ff_hot). Its pull-down is 0.65 um, so y_n
* falls early on y's rise.
XM_inv1_p y_n   y     vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XM_inv1_n y_n   y     vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.65  m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* Output inverter, 0.5 um long with a 2x pull-up. At minimum length the
* array's 320 crowbar pulses as y_n fell dipped the column supply by 10 mV
* and kicked the shared ramp by up to 0.45 LSB at ff_hot.
XM_inv2_p out   y_n   vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84  l=0.5   m=1
+         ad=0.2436  as=0.2436  pd=2.42   ps=2.42
XM_inv2_n out   y_n   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   m=1
+         ad=0.1218  as=0.1218  pd=1.42   ps=1.42

.ends comparator
