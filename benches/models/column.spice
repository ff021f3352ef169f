* ==============================================================================
* column.spice
* One column of the array, pixel to logic input
* ==============================================================================

* Bench model, not part of the IP. The benches place it once as the column
* under test and once with m = 319 as the rest of the array. Every kit device
* and nested instance below carries an m of its own, because ngspice
* multiplies only those inside an m copy.

.subckt column ramp px_rst tx_step sel az bs vbn_px vbc_px vbn_cmp vbc_cmp out
+ vdd vdd_logic vss

* pixel and column line
X_fd      fd   px_rst  tx_step  vdd  vss  pixel_fd                    m=1
X_sf      fd   sel  col  vdd  vss  pixel_sf                           m=1
X_pb      col  vbn_px  vbc_px  vss  pixel_bias                        m=1
X_line    col  vss  column_line                                       m=1

* comparator and the logic input it drives
X_cmp     col  ramp  az  bs  vbn_cmp  vbc_cmp  cmp  vdd  vss  comparator  m=1
X_next    cmp  out  vdd_logic  vss  next_stage                        m=1

.ends column
