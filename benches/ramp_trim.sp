ramp_trim: ramp slope at trim codes 0, 32 and 63
* ==============================================================================
* ramp_trim.sp
* Ramp slope at the trim extremes
* ==============================================================================

.include benches/models/ramp_load.spice

* trim code bits, least significant first
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=1

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

V_bias      vsup_bias  0          {vdd}
R_bias      vsup_bias  vdd_bias   1
V_ramp      vsup_ramp  0          {vdd}
R_ramp      vsup_ramp  vdd_ramp   1
V_logic     vsup_logic 0          {vdd}
R_logic     vsup_logic vdd_logic  1

I_ref       vdd_bias   iref       1u

* ------------------------------------------------------------------------------
* Blocks and load
* ------------------------------------------------------------------------------

Xbias       iref  vbn  vbc  iramp  vdd_bias  0  bias
Xramp       iramp  trim0 trim1 trim2 trim3 trim4 trim5  rst  run  ramp  vdd_ramp  0
+           ramp_generator

* 320 columns with the auto-zero switches open
Xload       ramp  ramp_far  col  az  vaz  0  ramp_load  copies=320
V_col       col_src    0          0.8
R_col       col_src    col        30
V_az        az_src     0          0
R_az        az_src     az         1k
V_vaz       vaz        0          0.6

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* reset until 2 us, then a 14 us run
V_rst       rst_src    0          pulse({vdd} 0 2u 100p 100p 20u 40u 1)
X_rst_buf   rst_src  0  0  vdd_logic  vdd_logic  rst  sky130_fd_sc_hd__buf_2
V_run       run_src    0          pulse(0 {vdd} 2u 100p 100p 14u 40u)
X_run_buf   run_src  0  0  vdd_logic  vdd_logic  run  sky130_fd_sc_hd__buf_2

V_trim0     trim0_src  0          {b0*vdd}
R_trim0     trim0_src  trim0      1k
V_trim1     trim1_src  0          {b1*vdd}
R_trim1     trim1_src  trim1      1k
V_trim2     trim2_src  0          {b2*vdd}
R_trim2     trim2_src  trim2      1k
V_trim3     trim3_src  0          {b3*vdd}
R_trim3     trim3_src  trim3      1k
V_trim4     trim4_src  0          {b4*vdd}
R_trim4     trim4_src  trim4      1k
V_trim5     trim5_src  0          {b5*vdd}
R_trim5     trim5_src  trim5      1k

.control
save v(ramp)

* ------------------------------------------------------------------------------
* Slope by least-squares fit between 0.1 and 0.5 V
* ------------------------------------------------------------------------------

* Results pass between runs as variables, because vectors stay in their plots.
set failed = 0

foreach code 0 32 63
  if $code = 0
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
    alterparam b5=0
  end
  if $code = 32
    alterparam b0=0
    alterparam b1=0
    alterparam b2=0
    alterparam b3=0
    alterparam b4=0
    alterparam b5=1
  end
  if $code = 63
    alterparam b0=1
    alterparam b1=1
    alterparam b2=1
    alterparam b3=1
    alterparam b4=1
    alterparam b5=1
  end
  reset
  tran 10n 16.5u
  linearize v(ramp)

  let run_time = time - 2u
  let ramp_v   = v(ramp)
  let inside   = (ramp_v gt 0.1) and (ramp_v lt 0.5) and (run_time gt 0)
  let points   = mean(inside) * length(inside)

  * the ramp must start from vss and pass the whole span
  let start_v  = vecmax((run_time gt -0.5u) * (run_time lt 0) * ramp_v)
  let peak_v   = vecmax(ramp_v)
  if (points > 400) and (start_v < 0.005) and (peak_v > 0.5)
    let sum_t  = mean(inside * run_time) * length(inside)
    let sum_v  = mean(inside * ramp_v) * length(inside)
    let sum_tt = mean(inside * run_time * run_time) * length(inside)
    let sum_tv = mean(inside * run_time * ramp_v) * length(inside)
    let slope  = (points * sum_tv - sum_t * sum_v) / (points * sum_tt - sum_t * sum_t) / 1000
    set slope_$code = "$&slope"
  else
    echo "check failed at code $code: $&points points, start $&start_v V, peak $&peak_v V"
    set failed = 1
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if $failed = 0
  let slope_code0    = $slope_0
  let slope_code32   = $slope_32
  let slope_code63   = $slope_63
  let range_up_pct   = 100 * (slope_code63 / slope_code32 - 1)
  let range_down_pct = 100 * (1 - slope_code0 / slope_code32)
  echo "slope_code0_v_per_ms = $&slope_code0"
  echo "slope_code32_v_per_ms = $&slope_code32"
  echo "slope_code63_v_per_ms = $&slope_code63"
  echo "range_up_pct = $&range_up_pct"
  echo "range_down_pct = $&range_down_pct"
else
  echo "no trim figures, a ramp check failed"
end
.endc

.end
