# ==============================================================================
# az_loop.py
# Comparator auto-zero loop margin in the array
# ==============================================================================

"""The auto-zero loop of the column under test, in the array and biased by
the bias block, with the pixel in reset and the ramp held at the level that
the array's pre-run leaves. Two current injections into the first-stage
nodes give the loop's return ratio. With --alone the comparator is judged
by itself: its lines come from a bench model, and the column and the ramp
from held sources through the bench's line models.
"""

import sys

import benchlib
from benchlib import measure, spice

# the array holds the pre-run near 46 counts
HELD_RAMP_V = 46 * measure.SLOPE_TARGET * measure.COUNT_S

# the column level with the pixel in reset, about the same at every corner
HELD_COLUMN_V = 1.07
COLUMN_OHM    = 20e3            # follower output resistance at 2 uA

LOOP_CONTROL = """

* switch resistance from a 10 nA step into vin
op
set unloaded = $curplot
let drop = v(x_dut.x_cmp.vin) - v(x_dut.x_cmp.x)
let level = v(x_dut.x_cmp.vin)
alter I_vin dc = 10n
op
let ron_kohm = (v(x_dut.x_cmp.vin) - v(x_dut.x_cmp.x) - {$unloaded}.drop) / 10n / 1k
let level = {$unloaded}.level
set ron_kohm = $&ron_kohm
set level = $&level
alter I_vin dc = 0

* two-port impedances of the first stage
alter I_vin ac = 1
ac dec 40 1k 100g
set vin_drive = $curplot
let z_xv = v(x_dut.x_cmp.x)
let z_vv = v(x_dut.x_cmp.vin)
alter I_vin ac = 0
alter I_x ac = 1
ac dec 40 1k 100g
let z_xx = v(x_dut.x_cmp.x)
let z_vx = v(x_dut.x_cmp.vin)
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
"""


def loop_deck(env):
    controls = "".join(benchlib.pwl_source(name, level, []) for name, level in
                       (("px_rst", 1), ("sel", 1), ("az", 1), ("bs", 1), ("rst", 0), ("run", 0)))
    return f"""auto-zero loop, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{benchlib.supplies(["bias", "ramp", "column", "logic"])}
{benchlib.shared_blocks()}
* controls held in auto-zero
{controls}{benchlib.control_drivers()}
V_tx_dut    tx_dut    0  0
V_tx_array  tx_array  0  0
{benchlib.array()}
* The generator holds the ramp on its capacitors; this silent path only sets
* the held level for the operating point.
V_held    held  0  {HELD_RAMP_V:.6g}
R_held    held  ramp  1e9  noisy=0

* test currents into the first-stage nodes
I_vin     0  x_dut.x_cmp.vin  dc 0  ac 0
I_x       0  x_dut.x_cmp.x    dc 0  ac 0

.control
op
{benchlib.array_check_op()}
{LOOP_CONTROL}
.endc
.end
"""


def alone_deck(env):
    controls = "".join(benchlib.pwl_source(name, level, []) for name, level in (("az", 1), ("bs", 1)))
    return f"""auto-zero loop of the comparator alone, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
.include {env.root}/benches/models/comparator_lines.spice
{benchlib.supplies(["column", "logic"])}
* controls held in auto-zero
{controls}X_az_buf  az_in  0  0  vdd_logic  vdd_logic  az  sky130_fd_sc_hd__buf_4
X_bs_buf  bs_in  0  0  vdd_logic  vdd_logic  bs  sky130_fd_sc_hd__buf_4
X_lines   vbn_cmp  vbc_cmp  vdd_column  0  comparator_lines

* column and ramp held through their line models
V_col     col_held  0  {HELD_COLUMN_V}
R_col     col_held  col  {COLUMN_OHM:g}
X_line    col  0  column_line
V_held    held  0  {HELD_RAMP_V:.6g}
R_held    held  ramp  1e9  noisy=0
X_rline   ramp  ramp_far  0  ramp_line

* comparator and its next stage
X_dut     col  ramp_far  az  bs  vbn_cmp  vbc_cmp  out  vdd_column  0  comparator
X_next    out  cmp  vdd_logic  0  next_stage

* test currents into the first-stage nodes
I_vin     0  x_dut.vin  dc 0  ac 0
I_x       0  x_dut.x    dc 0  ac 0

.control
{LOOP_CONTROL.replace("x_dut.x_cmp.", "x_dut.")}
.endc
.end
"""


def main():
    env = spice.Environment()
    alone = "--alone" in sys.argv[1:]
    log = spice.run((alone_deck if alone else loop_deck)(env), env.folder, "az_loop")
    if not alone:
        benchlib.check_array(log, "az_loop", benchlib.mismatch_on(env))
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("phase_margin_deg", "loop_unity_mhz", "loop_dc_gain_db",
                                            "switch_ron_kohm", "az_level_v"):
            found[words[0]] = float(words[1])
    margin, ron = spice.require(found, ["phase_margin_deg", "switch_ron_kohm"], "az_loop")
    for name in ("phase_margin_deg", "loop_unity_mhz", "loop_dc_gain_db", "switch_ron_kohm", "az_level_v"):
        if name in found:
            spice.print_figure(name, found[name])


if __name__ == "__main__":
    benchlib.run_bench("az_loop", main)
