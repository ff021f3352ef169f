* ==============================================================================
* az_loop.sp
* Comparator auto-zero loop margin and switch resistance
* ==============================================================================

.include benches/models/ramp_load.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

V_supply  vdd_src   0        {vdd}
R_supply  vdd_src   vdd      1
V_ground  vss       0        0

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

* sink unit diode at 0.5 uA
I_bn      vdd       vbn      0.5u
XM_bn     vbn  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=2
+         ad=0.29  as=0.29  pd=2.58  ps=2.58

* Cascode gate one unit V_GS above 200 mV, so the sink keeps about 0.2 V
I_bc      vdd       vbc      0.5u
XM_bc     vbc  vbc  bc_low  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5
+         ad=0.29  as=0.29  pd=2.58  ps=2.58
R_bc      bc_low    vss      400k

* ------------------------------------------------------------------------------
* Column and ramp
* ------------------------------------------------------------------------------

* pixel follower at its reset level
V_pixel   pixel     vss      {vdd-0.95}
R_pixel   pixel     col      10k

* other columns' pixels, in parallel
V_others  others    vss      {vdd-0.95}
R_others  others    col_far  31

* Ramp held 32 counts above reset. The generator is a current source, so the
* ramp floats on its own MIM; the resistor only sets the DC level.
V_ramp    ramp_hold vss      18.75m
R_ramp    ramp_hold ramp_src 1meg
C_ramp    ramp_src  vss      2.5p
XRL       ramp_src  ramp     col_far  az  vaz  vss  ramp_load  copies=319

* other columns' auto-zero level
V_vaz     vaz       vss      {vdd-1.08}

* ------------------------------------------------------------------------------
* Auto-zero drive
* ------------------------------------------------------------------------------

V_az_in   az_in     vss      {vdd}
XB_az     az_in  vss  vss  vdd  vdd  az  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT      col  ramp  az  vbn  vbc  out  vdd  vss  comparator
C_out     out       vss      5f

* test currents into the first-stage nodes
I_vin     vss       xdut.vin  dc 0  ac 0
I_x       vss       xdut.x    dc 0  ac 0

.control

* switch resistance from a 10 nA step into vin
op
set unloaded = $curplot
let drop = v(xdut.vin) - v(xdut.x)
let level = v(xdut.vin)
alter I_vin dc = 10n
op
let ron_kohm = (v(xdut.vin) - v(xdut.x) - {$unloaded}.drop) / 10n / 1k
let level = {$unloaded}.level
set ron_kohm = $&ron_kohm
set level = $&level
alter I_vin dc = 0

* two-port impedances of the first stage
alter I_vin ac = 1
ac dec 40 1k 100g
set vin_drive = $curplot
let z_xv = v(xdut.x)
let z_vv = v(xdut.vin)
alter I_vin ac = 0
alter I_x ac = 1
ac dec 40 1k 100g
let z_xx = v(xdut.x)
let z_vx = v(xdut.vin)
let z_xv = {$vin_drive}.z_xv
let z_vv = {$vin_drive}.z_vv

* Return ratio of the input transconductance. The passive part of the
* two-port (switch, capacitors) is reciprocal, so the non-reciprocal part of
* the admittance matrix is the controlled source, and removing it gives the
* reference determinant. The determinant normalised to the node admittances
* is not used because it stays below unity when R_on is under 2/gm.
let det_z = z_xx * z_vv - z_xv * z_vx
let y_xx = z_vv / det_z
let y_vv = z_xx / det_z
let y_xv = -z_xv / det_z
let y_vx = -z_vx / det_z
let det_passive = y_xx * y_vv - y_vx * y_vx
let loop = -(y_xv - y_vx) * y_vx / det_passive
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)

* single falling unity crossing, interpolated on log frequency
let count = length(loop_mag)
let index = 1
let falls = 0
let rises = 0
let crossing = 0
while index < count
  if loop_mag[index - 1] >= 1
    if loop_mag[index] < 1
      let falls = falls + 1
      let crossing = index
    end
  end
  if loop_mag[index - 1] < 1
    if loop_mag[index] >= 1
      let rises = rises + 1
    end
  end
  let index = index + 1
end

if falls = 1
  if rises = 0
    let upper = crossing
    let lower = crossing - 1
    let m0 = log10(loop_mag[lower])
    let m1 = log10(loop_mag[upper])
    let share = m0 / (m0 - m1)
    let f0 = log10(real(frequency[lower]))
    let f1 = log10(real(frequency[upper]))
    let unity_mhz = 10^(f0 + share * (f1 - f0)) / 1e6
    let phase_unity = loop_phase[lower] + share * (loop_phase[upper] - loop_phase[lower])
    let pm = 180 + phase_unity
    let dc_gain_db = 20 * log10(loop_mag[0])
    echo "phase_margin_deg = $&pm"
    echo "loop_unity_mhz = $&unity_mhz"
    echo "loop_dc_gain_db = $&dc_gain_db"
  end
end
if falls + rises <> 1
  echo "loop gain crosses unity more than once or never, no margin printed"
end

echo "switch_ron_kohm = $ron_kohm"
echo "az_level_v = $level"
.endc

.end
