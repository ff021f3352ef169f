offset: column offset after auto-zero, from the reset conversion
* ==============================================================================
* offset.sp
* Column offset after auto-zero, reset conversion
* ==============================================================================

.include benches/models/ramp_load.spice
.include benches/models/pixel_fd.spice
.include benches/models/column_line.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

V_supply   supply      0           {vdd}
R_bias     supply      vdd_bias    1
R_ramp     supply      vdd_ramp    1
R_column   supply      vdd_column  1
R_logic    supply      vdd_logic   1
I_ref      vdd_bias    iref        1u

* ------------------------------------------------------------------------------
* Shared blocks, untrimmed
* ------------------------------------------------------------------------------

X_bias     iref  vbn  vbc  iramp  vdd_bias  0  bias
X_ramp     iramp  0  0  0  0  0  vdd_logic  rst  run  ramp  vdd_ramp  0  ramp_generator
X_load     ramp  ramp_far  columns  az  az_level  0  ramp_load  copies=319
V_columns  columns     0           1.0
V_az_level az_level    0           0.7

* ------------------------------------------------------------------------------
* Column
* ------------------------------------------------------------------------------

X_fd       fd  px_rst  tx_step  vdd_column  0  pixel_fd
V_tx       tx_step     0           0
X_sf       fd  sel  col  vdd_column  0  pixel_sf
X_pb       col  vbn  vbc  0  pixel_bias
X_line     col  0  column_line
X_cmp      col  ramp_far  az  vbn  vbc  cmp  vdd_column  0  comparator
X_next     cmp  0  0  vdd_logic  vdd_logic  cmp_buf  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Sequence, in counts of 10 ns from 100 ns
* ------------------------------------------------------------------------------

* pixel reset to 50, ramp pre-run to 82, az low at 98, ramp reset 102 to 132,
* lead-in to 148, reset conversion 148 to 212
V_sel_in   sel_in      0  {vdd}
V_px_in    px_in       0  PWL(0 0 100n 0 100.1n {vdd} 600n {vdd} 600.1n 0)
V_az_in    az_in       0  PWL(0 0 100n 0 100.1n {vdd} 1080n {vdd} 1080.1n 0)
V_rst_in   rst_in      0  PWL(0 {vdd} 600n {vdd} 600.1n 0 1120n 0 1120.1n {vdd} 1420n {vdd} 1420.1n 0)
V_run_in   run_in      0  PWL(0 0 600n 0 600.1n {vdd} 920n {vdd} 920.1n 0 1420n 0 1420.1n {vdd})
X_b_sel    sel_in  0  0  vdd_logic  vdd_logic  sel     sky130_fd_sc_hd__buf_2
X_b_px     px_in   0  0  vdd_logic  vdd_logic  px_rst  sky130_fd_sc_hd__buf_2
X_b_az     az_in   0  0  vdd_logic  vdd_logic  az      sky130_fd_sc_hd__buf_2
X_b_rst    rst_in  0  0  vdd_logic  vdd_logic  rst     sky130_fd_sc_hd__buf_2
X_b_run    run_in  0  0  vdd_logic  vdd_logic  run     sky130_fd_sc_hd__buf_2

.save v(ramp_far) v(cmp_buf)

.control
tran 0.5n 2.3u

* ramp at auto-zero and at the reset decision
meas tran ramp_az    find v(ramp_far) at=1075n
meas tran t_trip     when v(cmp_buf) = 0.9 rise=1 from=1420n
meas tran ramp_trip  find v(ramp_far) at=t_trip

* referred to the pixel output through C_R/C_C = 1/2
let offset = 500 * (ramp_trip - ramp_az)
let crossing = (t_trip - 1580n) / 10n
echo "pixel_offset_mv = $&offset"
echo "reset_crossing_counts = $&crossing"
.endc

.end
