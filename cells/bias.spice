* ==============================================================================
* bias.spice
* Shared bias lines and ramp reference sink
* ==============================================================================

.subckt bias iref vbn vbc iramp vdd vss

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------

* The diode is cascoded so that its lower device sits at the same drain voltage
* as every sink it feeds, which keeps the iramp ratio flat over supply.
XM_ref      ref_mid   iref      vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2    m=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_ref_cas  iref      vbc       ref_mid   vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* bias line isolation
XM_vbn_pass iref      vdd       vbn       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XC_vbn      vbn       vss       sky130_fd_pr__cap_mim_m3_1  w=10  l=10

* ------------------------------------------------------------------------------
* Cascode gate
* ------------------------------------------------------------------------------

* PMOS load fed by one sink unit
XM_pload_sink pload   vbn       vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_pload    pload     pload     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1     l=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* long diode sets vbc about 0.2 V above the cascode's own gate voltage
XM_vbc_src  vbc       pload     vdd       vdd   sky130_fd_pr__pfet_01v8  w=1     l=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_vbc      vbc       vbc       vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=8
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Ramp reference sink
* ------------------------------------------------------------------------------

XM_iramp      iramp_mid vbn     vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2    m=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_iramp_cas  iramp   vbc       iramp_mid vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=2
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* wire estimates
C_w_iref    iref      vss       2f
C_w_vbc     vbc       vss       5f
C_w_pload   pload     vss       1f
C_w_mid     ref_mid   vss       1f
C_w_imid    iramp_mid vss       1f

.ends bias
