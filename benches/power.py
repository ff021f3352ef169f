# ==============================================================================
# power.py
# Supply power by block over one conversion cycle
# ==============================================================================

import benchlib
import conversion
from benchlib import measure, spice

COLUMNS = 320
CYCLE   = conversion.CYCLE_COUNTS[0] * measure.COUNT_S
FEEDS   = ("ramp", "bias", "logic")

# The column feed also carries the array, so the column's own draw is read
# on its meters and the logic feed is net of both columns' logic inputs.
DRAWS = {
    "column":       "i(V_meter_dut) * v(vdd_dut)",
    "column_logic": "i(V_meter_dutl) * v(vdd_dut_logic)",
    "array_logic":  "i(V_meter_arrayl) * v(vdd_array_logic)",
    "ramp":         "(v(supply) - v(vdd_ramp)) * v(vdd_ramp)",
    "bias":         "(v(supply) - v(vdd_bias)) * v(vdd_bias)",
    "logic":        "(v(supply) - v(vdd_logic)) * v(vdd_logic)",
}


def power_control():
    start = conversion.CYCLE_ORIGIN
    stop = start + CYCLE
    saves = ("v(supply) v(vdd_dut) v(vdd_dut_logic) v(vdd_array_logic) "
             + " ".join(f"v(vdd_{feed})" for feed in FEEDS))
    lines = [f".save {saves} {benchlib.ARRAY_SAVES}", ".control",
             f"tran {conversion.PRINT_STEP:.3g} {stop + 20e-9:.6g} 0 {conversion.MAX_STEP:.3g}",
             benchlib.array_check_tran(*conversion.QUIET)]
    for name, draw in DRAWS.items():
        lines.append(f"let draw_{name} = {draw}")
        lines.append(f"meas tran p_{name} avg draw_{name} from={start:.6g} to={stop:.6g}")
        lines.append(f"echo power {name} $&p_{name}")
    lines.append(".endc")
    return "\n".join(lines)


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    conversion.compile_logic(env)

    deck = conversion.column_deck(env, code, (0,), (0,), (0,), control=power_control())
    log = spice.run(deck, env.folder / "cycle", "column")
    benchlib.check_array(log, "power", benchlib.mismatch_on(env))
    found = spice.values(log, "power")
    column, column_logic, array_logic, ramp, bias, logic = spice.require(found, list(DRAWS), "power")
    own = column + column_logic
    for name, value in (("column", own), ("ramp", ramp), ("bias", bias)):
        if not value > 0:
            raise spice.SimulationError(f"power: the {name} draws {value:.3g} W")

    spice.print_figure("column_uw", 1e6 * (own + bias / COLUMNS))
    spice.print_figure("ramp_uw", 1e6 * ramp)
    spice.print_figure("bias_uw", 1e6 * bias)
    spice.print_figure("column_own_uw", 1e6 * own)
    spice.print_figure("logic_buffers_uw", 1e6 * (logic - column_logic - array_logic))


if __name__ == "__main__":
    benchlib.run_bench("power", main)
