# ==============================================================================
# startup.py
# Bias lines and ramp current settling after power-up
# ==============================================================================

"""The supplies and the reference current rise from zero in 10 us with the
array's load on every line, the logic idle (bs high, pixel in reset, ramp in
reset). Each bias line and the ramp reference current must reach the
operating point that an operating-point analysis of the same circuit gives.
"""

import numpy as np

import benchlib
from benchlib import measure, spice

RISE      = 10e-6
STOP      = 200e-6
LINES     = ("vbn_px", "vbc_px", "vbn_cmp", "vbc_cmp")
VOLTS_TOL = 1e-3
CURRENT_TOL = 0.01


def startup_deck(env):
    tied = {"px_rst": "vdd_logic", "sel": "vdd_logic", "az": "0", "bs": "vdd_logic",
            "rst": "vdd_logic", "run": "0"}
    controls = "".join(f"V_{name}_in  {name}_in  {node}  0\n" for name, node in tied.items())
    deck_supplies = benchlib.supplies(["bias", "ramp", "column", "logic"]).replace(
        "V_supply  supply  0  {vdd}", f"V_supply  supply  0  DC {{vdd}} PWL(0 0 {RISE:.6g} {{vdd}})")
    shared = benchlib.shared_blocks().replace(
        f"I_ref     vdd_bias  iref  {benchlib.IREF_A}",
        f"I_ref     vdd_bias  iref  DC {benchlib.IREF_A} PWL(0 0 {RISE:.6g} {benchlib.IREF_A})")
    shared = shared.replace("X_ramp    iramp ", "V_meter_ramp  iramp  iramp_in  0\nX_ramp    iramp_in ")
    saves = " ".join(f"v({line})" for line in LINES)
    return f"""power-up, {env.corner}
{env.header.read_text()}
{benchlib.models(env)}
{benchlib.trim_pins()}
{deck_supplies}
{shared}
* idle controls, tied to the rising supply
{controls}{benchlib.control_drivers()}
V_tx_dut    tx_dut    0  0
V_tx_array  tx_array  0  0
{benchlib.array()}
.save {saves} i(V_meter_ramp) {benchlib.ARRAY_SAVES}
.control
op
{chr(10).join(f"let op_{line} = v({line})" for line in LINES)}
let op_iramp = i(V_meter_ramp)
{chr(10).join(f"echo value op_{line} $&op_{line}" for line in LINES)}
echo value op_iramp $&op_iramp
tran 50n {STOP:.6g}
wrdata startup.txt {saves} i(V_meter_ramp)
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
    log = spice.run(startup_deck(env), env.folder, "startup")
    benchlib.check_array(log, "startup", benchlib.mismatch_on(env))
    found = spice.values(log, "value")
    targets = spice.require(found, [f"op_{line}" for line in LINES] + ["op_iramp"], "startup")
    rows = measure.read_wrdata(env.folder / "startup.txt", columns=2 * (len(LINES) + 1))
    time = rows[:, 0]
    times = {}
    for index, name in enumerate(LINES + ("iramp",)):
        wave = rows[:, 2 * index + 1]
        target = targets[index]
        tolerance = VOLTS_TOL if name != "iramp" else CURRENT_TOL * abs(target)
        try:
            times[name] = settle_time(time, wave, target, tolerance)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"startup: {name} {error}") from None
    for name, value in times.items():
        spice.print_figure(f"settle_{name}_us", 1e6 * value)
    spice.print_figure("settle_us", 1e6 * max(times.values()))
    spice.print_figure("iramp_ua", -1e6 * targets[-1])


if __name__ == "__main__":
    benchlib.run_bench("startup", main)
