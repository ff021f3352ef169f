* ==============================================================================
* pixel_bias.spice
* Cascoded NMOS column current sink, 2 uA
* ==============================================================================

.subckt pixel_bias col vbn vbc vss

* cascode
* Four cascode units of the bias convention; keeps the sink's output
* resistance high so the column level does not move the current.
XM_cas   col   vbc  mid  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  m=4  mult=4
+        ad=0.29  as=0.29  pd=2.58  ps=2.58

* sink
* Four 0.5 uA units mirrored from the bias block's diode (2 uA); L = 2 for
* matching and low flicker.
XM_sink  mid   vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=2    m=4  mult=4
+        ad=0.29  as=0.29  pd=2.58  ps=2.58

* wire estimate
C_mid    mid   vss  1f

.ends pixel_bias
