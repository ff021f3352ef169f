# ==============================================================================
# power.py
# Supply power by block over one conversion cycle
# ==============================================================================

"""The whole column of the conversion bench through one dark conversion
cycle, with each block's supply read through its 1 ohm feed. The bias block
is shared by 320 columns, so its share is added to the column.
"""

import benchlib
import conversion
from benchlib import measure, spice

COLUMNS = 320
CYCLE   = 446 * measure.COUNT_S
BLOCKS  = ("column", "ramp", "bias", "logic")


def power_control():
    start = conversion.CYCLE_ORIGIN
    stop = start + CYCLE
    lines = [".save v(supply) " + " ".join(f"v(vdd_{block})" for block in BLOCKS),
             ".control", f"tran 0.2n {stop + 20e-9:.6g}"]
    for block in BLOCKS:
        lines.append(f"let draw_{block} = (v(supply) - v(vdd_{block})) * v(vdd_{block})")
        lines.append(f"meas tran p_{block} avg draw_{block} from={start:.6g} to={stop:.6g}")
        lines.append(f"echo value {block} $&p_{block}")
    lines.append(".endc")
    return "\n".join(lines)


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    conversion.compile_logic(env)
    deck = conversion.column_deck(env, code, 0, control=power_control())
    log = spice.run(deck, env.folder / "cycle", "column")
    found = spice.values(log, "value")
    column, ramp, bias, logic = spice.require(found, list(BLOCKS), "power")
    spice.print_figure("column_uw", 1e6 * (column + bias / COLUMNS))
    spice.print_figure("ramp_uw", 1e6 * ramp)
    spice.print_figure("bias_uw", 1e6 * bias)
    spice.print_figure("column_own_uw", 1e6 * column)
    spice.print_figure("logic_buffers_uw", 1e6 * logic)


if __name__ == "__main__":
    benchlib.run_bench("power", main)
