* ==============================================================================
* bias.spice
* Shared bias lines and ramp reference sink
* ==============================================================================

.subckt bias iref vbn_px vbc_px vbn_cmp vbc_cmp iramp vdd vss

* ------------------------------------------------------------------------------
* Reference diode and ramp reference
* ------------------------------------------------------------------------------

* The bench current and the ramp reference flow in a 1:1 pair of identical
* stacks, 32 units of two W/L 1/16 devices in series on each side (1024 um2),
* so the pair adds about 0.25 % sigma to the ramp slope. Identical cascodes
* hold both stacks at the same drain voltage whatever the ramp's diode does.
XM_ref      ref_mid   iref      ref_low   vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=32  mult=32
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ref_low  ref_low   iref      vss       vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=32  mult=32
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ref_cas  iref      vbc_px    ref_mid   vss   sky130_fd_pr__nfet_01v8  w=1  l=0.5  m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

XM_ramp     ramp_mid  iref      ramp_low  vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=32  mult=32
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ramp_low ramp_low  iref      vss       vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=32  mult=32
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ramp_cas iramp     vbc_px    ramp_mid  vss   sky130_fd_pr__nfet_01v8  w=1  l=0.5  m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Line currents
* ------------------------------------------------------------------------------

* The 0.25 uA feed has no cascode, so it conducts as soon as the bench
* current arrives, before vbc_px is up. No state without current exists.
XM_feed     pgate     iref      feed_low  vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_feed_low feed_low  iref      vss       vss   sky130_fd_pr__nfet_01v8  w=1  l=16   m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* PMOS mirror, 0.25 uA a unit, W 2 um for headroom at ss_cold
XM_p_diode  pgate     pgate     vdd       vdd   sky130_fd_pr__pfet_01v8  w=2  l=4  m=1
+           ad=0.58   as=0.58   pd=4.58   ps=4.58
XM_p_vbc    vbc_px    pgate     vdd       vdd   sky130_fd_pr__pfet_01v8  w=2  l=4    m=2   mult=2
+           ad=0.58   as=0.58   pd=4.58   ps=4.58
XM_p_px     vbn_px    pgate     vdd       vdd   sky130_fd_pr__pfet_01v8  w=2  l=4    m=2   mult=2
+           ad=0.58   as=0.58   pd=4.58   ps=4.58
XM_p_ncmp   n_gate    pgate     vdd       vdd   sky130_fd_pr__pfet_01v8  w=2  l=4    m=2   mult=2
+           ad=0.58   as=0.58   pd=4.58   ps=4.58
XM_p_ccmp   c_gate    pgate     vdd       vdd   sky130_fd_pr__pfet_01v8  w=2  l=4    m=2   mult=2
+           ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Pixel lines
* ------------------------------------------------------------------------------

* A cascode unit at the sinks' density stands on a triode device whose gate is
* vbc_px. Every sink then gets the triode device's drop, and the cascode's
* threshold and body effect cancel. W/L 0.42/10 sets the drop to 0.23 to
* 0.24 V at every corner.
XM_vbc_cas  vbc_px    vbc_px    vbc_x     vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_vbc_tri  vbc_x     vbc_px    vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* one sink unit as a cascoded diode
XM_px_diode px_mid    vbn_px    vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_px_cas   vbn_px    vbc_px    px_mid    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Comparator lines
* ------------------------------------------------------------------------------

* Each comparator line is a copy of a reference stack: a follower into the
* diode that sets the level, and an output follower on the same gate into a
* second diode. A line pulled well away gets the follower's or the diode's
* exponential current, so 320 hold capacitors charge within the start-up
* time. The followers are low-threshold W/L 8/4, which keeps their gates
* 0.13 V or more below vdd at ss_cold and the copy within 2 mV of its
* reference although their drains differ by 0.6 V. The output diode's
* cascode takes vbc_cmp, so no comparator line reaches vbc_px through it.
*
* The output branch is eight copies of the reference branch, so a line sits
* at the reference level and draws 4 uA. Each rising bs edge lifts the
* lines and the 320 holds on them together (by about 60 mV on vbc_cmp, most
* of it through the bs rail beside vbc), and only the output diode pulls a
* line down. With a single copy the line was still high when bs fell, and
* the held cascode bias climbed by 0.18 V over 25 back-to-back cycles at
* ff_hot. Eight copies bring the line back within a few mV in the 92 counts
* of bs.
XF_n_ref    n_gate    n_gate    n_ref     vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=4  m=1
+           ad=2.32   as=2.32   pd=16.58  ps=16.58
XM_n_rdiode n_rmid    n_ref     vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_n_rcas   n_ref     vbc_px    n_rmid    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XF_n_out    vdd       n_gate    vbn_cmp   vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=4  m=8   mult=8
+           ad=2.32   as=2.32   pd=16.58  ps=16.58
XM_n_odiode n_omid    vbn_cmp   vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2  m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_n_ocas   vbn_cmp   vbc_cmp   n_omid    vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

XF_c_ref    c_gate    c_gate    c_ref     vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=4  m=1
+           ad=2.32   as=2.32   pd=16.58  ps=16.58
XM_c_rcas   c_ref     c_ref     c_rx      vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_c_rtri   c_rx      c_ref     vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XF_c_out    vdd       c_gate    vbc_cmp   vss   sky130_fd_pr__nfet_01v8_lvt  w=8  l=4  m=8   mult=8
+           ad=2.32   as=2.32   pd=16.58  ps=16.58
XM_c_ocas   vbc_cmp   vbc_cmp   c_ox      vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=8   mult=8
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_c_otri   c_ox      vbc_cmp   vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10  m=8   mult=8
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* The array's gates and hold capacitors carry most of each line's charge. A
* larger MIM here would only slow the start-up.
XC_vbn_px   vbn_px    vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1
XC_vbc_px   vbc_px    vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1
XC_vbn_cmp  vbn_cmp   vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1
XC_vbc_cmp  vbc_cmp   vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

C_w_iref    iref      vss       5f
C_w_ref     ref_mid   vss       2f
C_w_ref_low ref_low   vss       2f
C_w_ramp    ramp_mid  vss       2f
C_w_rlow    ramp_low  vss       2f
C_w_feed    feed_low  vss       1f
C_w_pgate   pgate     vss       3f
C_w_vbc_x   vbc_x     vss       1f
C_w_px_mid  px_mid    vss       1f
C_w_n_gate  n_gate    vss       2f
C_w_n_ref   n_ref     vss       1f
C_w_n_rmid  n_rmid    vss       1f
C_w_n_omid  n_omid    vss       1f
C_w_c_gate  c_gate    vss       2f
C_w_c_ref   c_ref     vss       1f
C_w_c_rx    c_rx      vss       1f
C_w_c_ox    c_ox      vss       1f

.ends bias
