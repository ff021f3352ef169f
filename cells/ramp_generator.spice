* ==============================================================================
* ramp_generator.spice
* Trimmed cascoded current-source ramp generator
* ==============================================================================

.subckt ramp_generator iref trim0 trim1 trim2 trim3 trim4 trim5 rst run ramp vdd vss

* ------------------------------------------------------------------------------
* Reference branch
* ------------------------------------------------------------------------------

* Every mirror device is one unit, W 1 um and L 16 um, at about 5.9 nA. The
* long unit runs in moderate inversion (gm/Id near 17 /V) with 2720 um2 of
* gate in the reference, so the mirror adds about 0.25 % sigma to the slope.
* The reference holds 170 units at 1 uA. The output side takes six units
* for each trim step, so code 32 (966 units) gives 5.68 uA.
XM_ref      ref_mid   iref      vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=170  mult=170
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ref_cas  iref      pcas      ref_mid   vdd   sky130_fd_pr__pfet_01v8  w=1  l=1   m=8    mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* 43 units give 0.25 uA to an NMOS mirror that loads the cascode gate diode
XM_cb_src   cb_n      iref      vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=43   mult=43
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_cb_diode cb_n      cb_n      vss       vss   sky130_fd_pr__nfet_01v8  w=1  l=2  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_cb_sink  pcas      cb_n      vss       vss   sky130_fd_pr__nfet_01v8  w=1  l=2  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* Narrow long diode holds the mirror drains about 0.45 V below vdd. It is a
* stack of five L = 4 devices, because the single L = 20 device falls in a
* model bin whose Pclm turns negative at ss and 0 C, which stops .noise.
XM_pcas1    pcas      pcas      pcas_1    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=4  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pcas2    pcas_1    pcas      pcas_2    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=4  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pcas3    pcas_2    pcas      pcas_3    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=4  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pcas4    pcas_3    pcas      pcas_4    vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=4  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pcas5    pcas_4    pcas      vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=4  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Output mirror and trim
* ------------------------------------------------------------------------------

* The base of 129 steps (774 units) sets the trim step to 0.5 to 0.8 % and
* the range to +19 % and -20 % about code 32, which covers the corners and
* three sigmas of mismatch with room to spare at both ends.
XM_main     out_mid   iref      vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=774  mult=774
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* Trim units are switched at their gates, so no switch carries output current.
* An off unit has its gate pulled to vdd.
XM_trim0    out_mid   gate0     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=6    mult=6
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_trim1    out_mid   gate1     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=12   mult=12
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_trim2    out_mid   gate2     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=24   mult=24
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_trim3    out_mid   gate3     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=48   mult=48
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_trim4    out_mid   gate4     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=96   mult=96
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_trim5    out_mid   gate5     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1  l=16  m=192  mult=192
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* gate switches
XM_pass0    iref      trim0     gate0     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pass1    iref      trim1     gate1     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pass2    iref      trim2     gate2     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pass3    iref      trim3     gate3     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pass4    iref      trim4     gate4     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_pass5    iref      trim5     gate5     vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Pull-ups are 1 um long, because at the fast hot corner the leakage of short
* ones flows into iref through the closed gate switches and starves the mirror.
XM_off0     gate0     trim0     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_off1     gate1     trim1     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_off2     gate2     trim2     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_off3     gate3     trim3     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_off4     gate4     trim4     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_off5     gate5     trim5     vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=1  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* output cascode, same density as the reference cascode
XM_out_cas  sum       pcas      out_mid   vdd   sky130_fd_pr__pfet_01v8  w=1  l=1   m=48   mult=48
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Steering pair
* ------------------------------------------------------------------------------

* NMOS switches, because the ramp stays low and a PMOS would need sum a threshold
* above it. The dump goes to vss, where sum already sits when each ramp starts.
XM_run      sum       run       ramp      vss   sky130_fd_pr__nfet_01v8  w=1     l=0.15  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_dump     sum       run_b     vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.5  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* run inverter
XM_inv_p    run_b     run       vdd       vdd   sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XM_inv_n    run_b     run       vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Integrating capacitor and reset
* ------------------------------------------------------------------------------

* About 81 pF, four fifths of the ramp's load. The array's decisions move
* its own 15 pF share by a few percent, and the larger integrating capacitor
* keeps that from the ramp's slope: with 1.85 pF the ramp INL in the array
* was 1.84 LSB at tt, with 81 pF 0.33 LSB.
XC_int      ramp      vss       sky130_fd_pr__cap_mim_m3_1  w=25    l=25    m=64  mult=64

* Five 4/0.3 units discharge the 97 pF ramp node to within a microvolt in the
* 30-count ramp reset. L of 0.3 um keeps their leakage out of the ramp at
* the fast hot corner.
XM_rst      ramp      rst       vss       vss   sky130_fd_pr__nfet_01v8  w=4     l=0.3  m=5  mult=5
+           ad=1.16   as=1.16   pd=8.58   ps=8.58

* wire estimates
C_w_ref     ref_mid   vss       2f
C_w_iref    iref      vss       10f
C_w_pcas    pcas      vss       3f
C_w_cb      cb_n      vss       1f
C_w_mid     out_mid   vss       8f
C_w_sum     sum       vss       3f
C_w_runb    run_b     vss       1f
C_w_ramp    ramp      vss       20f

.ends ramp_generator
