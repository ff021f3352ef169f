# ==============================================================================
# startup.py
# Bias lines and ramp reference settling after power-up
# ==============================================================================

"""The supplies and the reference current rise from zero in 10 us with the
array's load on every line, the logic idle (bs high, pixel in reset, ramp in
reset) and the corner's trim code. Each bias line must reach the operating
point that an operating-point analysis of the same circuit gives, and so
must the ramp generator's own reference, the gate of its mirror units at its
iref pin, within the move that shifts the slope by 0.1 %. An operating point
with the reference current 0.1 % up gives that move at the corner.
"""

import numpy as np

import benchlib
from benchlib import measure, spice

RISE        = 10e-6
STOP        = 300e-6
LINES       = ("vbn_px", "vbc_px", "vbn_cmp", "vbc_cmp")
VOLTS_TOL   = 1e-3
SLOPE_TOL   = 1e-3


def startup_deck(env, code):
    tied = {"px_rst": "vdd_logic", "sel": "vdd_logic", "az": "0", "bs": "vdd_logic",
            "rst": "vdd_logic", "run": "0"}
    controls = "".join(f"V_{name}_in  {name}_in  {node}  0\n" for name, node in tied.items())
    deck_supplies = benchlib.supplies(["bias", "ramp", "column", "logic"]).replace(
        "V_supply  supply  0  {vdd}", f"V_supply  supply  0  DC {{vdd}} PWL(0 0 {RISE:.6g} {{vdd}})")
    shared = benchlib.shared_blocks().replace(
        f"I_ref     vdd_bias  iref  {benchlib.IREF_A}",
        f"I_ref     vdd_bias  iref  DC {benchlib.IREF_A} PWL(0 0 {RISE:.6g} {benchlib.IREF_A})")
    saves = " ".join(f"v({line})" for line in LINES) + " v(vdd_ramp) v(iramp)"
    iref_up = benchlib.IREF_A * (1 + SLOPE_TOL)
    return f"""power-up, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins(code)}
{deck_supplies}
{shared}
* idle controls, tied to the rising supply
{controls}{benchlib.control_drivers()}
V_tx_dut    tx_dut    0  0
V_tx_array  tx_array  0  0
{benchlib.array()}
.save {saves} {benchlib.ARRAY_SAVES}
.control
op
{chr(10).join(f"let op_{line} = v({line})" for line in LINES)}
let op_vref = v(vdd_ramp) - v(iramp)
{chr(10).join(f"echo value op_{line} $&op_{line}" for line in LINES)}
echo value op_vref $&op_vref
alter I_ref dc = {iref_up!r}
op
let up_vref = v(vdd_ramp) - v(iramp)
echo value up_vref $&up_vref
alter I_ref dc = {benchlib.IREF_A!r}
tran 50n {STOP:.6g}
wrdata startup.txt {saves}
{benchlib.array_check_tran(STOP - 10e-6, STOP)}
.endc
.end
"""


def settle_time(time, wave, target, tolerance):
    """Last time the waveform lies outside target -/+ tolerance; it must end inside."""
    outside = np.abs(wave - target) > tolerance
    if outside[-1]:
        raise spice.SimulationError(f"ends at {wave[-1]:.5g}, not within {tolerance:.3g} of {target:.5g}")
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    log = spice.run(startup_deck(env, code), env.folder, "startup")
    benchlib.check_array(log, "startup", benchlib.mismatch_on(env))
    found = spice.values(log, "value")
    names = [f"op_{line}" for line in LINES] + ["op_vref", "up_vref"]
    targets = dict(zip(names, spice.require(found, names, "startup")))
    vref_tol = abs(targets["up_vref"] - targets["op_vref"])
    if not 1e-6 < vref_tol < 1e-3:
        raise spice.SimulationError(f"startup: 0.1 % more reference current moves the ramp "
                                    f"reference by {1e3 * vref_tol:.4g} mV")
    rows = measure.read_wrdata(env.folder / "startup.txt", columns=2 * (len(LINES) + 2))
    time = rows[:, 0]
    waves = {line: rows[:, 2 * index + 1] for index, line in enumerate(LINES)}
    waves["vref"] = rows[:, 2 * len(LINES) + 1] - rows[:, 2 * len(LINES) + 3]
    times = {}
    for name, wave in waves.items():
        tolerance = VOLTS_TOL if name != "vref" else vref_tol
        try:
            times[name] = settle_time(time, wave, targets[f"op_{name}"], tolerance)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"startup: {name} {error}") from None
    for name, value in times.items():
        spice.print_figure(f"settle_{name}_us", 1e6 * value)
    spice.print_figure("settle_bias_us", 1e6 * max(times[line] for line in LINES))
    spice.print_figure("settle_ramp_us", 1e6 * times["vref"])
    spice.print_figure("settle_us", 1e6 * max(times.values()))
    spice.print_figure("trim_code", code)
    spice.print_figure("vref_tol_mv", 1e3 * vref_tol)


if __name__ == "__main__":
    benchlib.run_bench("startup", main)
