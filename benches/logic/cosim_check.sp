* Conversion logic in Icarus under ngspice d_cosim
* ==============================================================================
* cosim_check.sp
* Conversion logic run through d_cosim
* ==============================================================================
* Run from the folder holding conversion_logic.vvp, compiled by
*   iverilog -g2012 -s conversion_logic -o conversion_logic.vvp
*     benches/logic/conversion_logic.sv rtl/timing_generator.sv rtl/column_capture.sv
* ngspice lowers the case of sim_args, so the image name is lower case.

.param vdd = 1.8

* ==============================================================================
* Stimulus
* ==============================================================================

vclk     clk_a     0  pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst     rst_a     0  pwl(0 0  40n 0  40.1n {vdd})
vstart   start_a   0  pwl(0 0  62n 0  62.1n {vdd}  72n {vdd}  72.1n 0)
vwindow  window_a  0  0

* cmp rises at reset count 20.3 and signal count 100.7, so the code is 80
vcmp     cmp_a     0  pwl(0 0  1748n 0  1748.1n {vdd}  2300n {vdd}  2300.1n 0
+                            4152n 0  4152.1n {vdd}  4600n {vdd}  4600.1n 0)

* ==============================================================================
* Logic
* ==============================================================================

ain   [clk_a rst_a start_a window_a cmp_a] [clk rst_n start window cmp]  in_bridge
.model in_bridge adc_bridge (in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 10p fall_delay = 10p)

* Output delay near a kit flop clock-to-output, in place of the 1 ns default
alogic [clk rst_n start window cmp]
+      [px_rst px_tx az ramp_rst ramp_run convert_reset convert_signal done
+       code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+       overflow valid early]  logic_model
.model logic_model d_cosim (simulation = "ivlng" sim_args = ["conversion_logic.vvp"] delay = 300p)

aout  [px_rst px_tx az ramp_rst ramp_run convert_reset convert_signal done
+      code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+      overflow valid early]
+     [v_px_rst v_px_tx v_az v_ramp_rst v_ramp_run v_convert_reset v_convert_signal v_done
+      v_code10 v_code9 v_code8 v_code7 v_code6 v_code5 v_code4 v_code3 v_code2 v_code1 v_code0
+      v_overflow v_valid v_early]  out_bridge
.model out_bridge dac_bridge (out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+                             t_rise = 100p t_fall = 100p)

* ==============================================================================
* Run
* ==============================================================================

.tran 0.1n 5u

.control
run
meas tran px_rst_rise    when v(v_px_rst)=0.9         rise=1
meas tran px_rst_fall    when v(v_px_rst)=0.9         fall=1
meas tran az_fall        when v(v_az)=0.9             fall=1
meas tran reset_open     when v(v_convert_reset)=0.9  rise=1
meas tran reset_close    when v(v_convert_reset)=0.9  fall=1
meas tran signal_open    when v(v_convert_signal)=0.9 rise=1
meas tran signal_close   when v(v_convert_signal)=0.9 fall=1
meas tran valid_rise     when v(v_valid)=0.9          rise=1
meas tran done_rise      when v(v_done)=0.9           rise=1
meas tran edge_rise_time trig v(v_convert_reset) val=0.18 rise=1 targ v(v_convert_reset) val=1.62 rise=1
let code_value = 0
let weight = 1
foreach bit v_code0 v_code1 v_code2 v_code3 v_code4 v_code5 v_code6 v_code7 v_code8 v_code9
  let code_value = code_value + weight * (v($bit)[length(time) - 1] gt 0.9)
  let weight = weight * 2
end
let code_value = code_value - 1024 * (v(v_code10)[length(time) - 1] gt 0.9)
let overflow_value = v(v_overflow)[length(time) - 1] gt 0.9
let early_value    = v(v_early)[length(time) - 1] gt 0.9
let valid_value    = v(v_valid)[length(time) - 1] gt 0.9
let reset_window_ns  = (reset_close - reset_open) * 1e9
let signal_window_ns = (signal_close - signal_open) * 1e9
echo "cosim_code = $&code_value"
echo "cosim_overflow = $&overflow_value"
echo "cosim_early = $&early_value"
echo "cosim_valid = $&valid_value"
echo "reset_window_ns = $&reset_window_ns"
echo "signal_window_ns = $&signal_window_ns"
.endc

.end
