* ==============================================================================
* pixel_sf.spice
* 4T pixel source follower with drain-side row select
* ==============================================================================

.subckt pixel_sf fd sel col vdd vss

* row select
* Native device, so that the follower's drain stays within 0.1 V of vdd and the
* follower holds a gain of 0.88 at its reset level; a low-threshold select left
* it in triode at ss_cold (gain 0.59).
XM_sel   drain  sel  vdd   vss  sky130_fd_pr__nfet_03v3_nvt  w=4     l=0.5  m=1
+        ad=1.16   as=1.16   pd=8.58   ps=8.58

* source follower
* Low threshold for swing; W/L 2/0.5 keeps flicker and the gate load modest.
XM_sf    drain  fd   col   vss  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5  m=1
+        ad=0.58   as=0.58   pd=4.58   ps=4.58

* wire estimate
C_drain  drain  vss  1f

.ends pixel_sf
