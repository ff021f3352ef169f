* ==============================================================================
* comparator_lines.spice
* Comparator bias lines for the comparator alone
* ==============================================================================

* Bench model, not part of the IP. It stands for the bias block's comparator
* lines where the comparator is judged alone: the pixel lines' two stacks of
* the bias block, fed from the bench's reference at one load unit each.

.subckt comparator_lines vbn vbc vdd vss

* reference currents
I_vbc       vdd       vbc       0.25u
I_vbn       vdd       vbn       0.5u

* cascode gate, a cascode unit on a triode device
XM_vbc_cas  vbc       vbc       vbc_x     vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_vbc_tri  vbc_x     vbc       vss       vss   sky130_fd_pr__nfet_01v8  w=0.42  l=10   m=1
+           ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* one load unit as a cascoded diode
XM_n_diode  n_mid     vbn       vss       vss   sky130_fd_pr__nfet_01v8  w=1     l=2    m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58
XM_n_cas    vbn       vbc       n_mid     vss   sky130_fd_pr__nfet_01v8  w=1     l=0.5  m=1
+           ad=0.29   as=0.29   pd=2.58   ps=2.58

* line decoupling, as on the bias block's lines
XC_vbn      vbn       vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1
XC_vbc      vbc       vss       sky130_fd_pr__cap_mim_m3_1  w=20  l=20  m=1

.ends comparator_lines
