* ==============================================================================
* pixel_fd.spice
* Floating diffusion, hard reset and charge transfer
* ==============================================================================

* Bench model, not part of the IP. px_rst high resets fd to vdd through the
* PMOS (a hard reset, as a boosted reset gate gives); tx_step moves down by the
* transfer step and couples its charge into fd through the kit capacitor.

.subckt pixel_fd fd px_rst tx_step vdd vss

* reset gate drive, the devices of a kit inv_1
XM_rst_n   rst_gate  px_rst  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  m=1
+          ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XM_rst_p   rst_gate  px_rst  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  m=1
+          ad=0.29    as=0.29    pd=2.58  ps=2.58

* reset transistor, long to hold its leakage off fd at ff_hot
XM_rst     fd  rst_gate  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.5  m=1
+          ad=0.2436  as=0.2436  pd=2.42  ps=2.42

* Half-size dummy, driven in the opposite phase just after the reset gate.
* Without it the gate edge lifts fd some 30 mV above vdd, where the reset
* drain junction conducts and fd droops by several mV per us at ff_hot.
XM_dummy_n dummy_gate  rst_gate  vss  vss  sky130_fd_pr__nfet_01v8      w=0.65  l=0.15  m=1
+          ad=0.1885  as=0.1885  pd=1.88  ps=1.88
XM_dummy_p dummy_gate  rst_gate  vdd  vdd  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15  m=1
+          ad=0.29    as=0.29    pd=2.58  ps=2.58
XM_dummy   fd  dummy_gate  fd   vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5  m=1
+          ad=0.1218  as=0.1218  pd=1.42  ps=1.42

* floating diffusion junction
XD_fd      vss  fd  sky130_fd_pr__diode_pw2nd_05v5  area=1.5e-12  perim=5e-6  m=1

* transfer coupling
XC_tx      fd  tx_step  sky130_fd_pr__cap_mim_m3_1  w=2  l=2  m=1

.ends pixel_fd
