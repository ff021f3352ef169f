# ==============================================================================
# benchlib.py
# Deck pieces shared by the command benches
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kolumn import measure, spice, trim  # noqa: E402

IREF_A      = 1.0e-6
COLUMN_V    = 1.0
AZ_LEVEL_V  = 0.7
RAMP_START  = 200e-9
SEARCH_LOW  = 0.05
SEARCH_HIGH = 0.55
# long enough for code 31 at the slowest process before trim
SEARCH_STOP = RAMP_START + (SEARCH_HIGH + 0.05) / (0.7 * measure.SLOPE_TARGET)


def models(env):
    return f"""\
.include {env.netlist}
.include {env.root}/benches/models/ramp_load.spice
"""


def supplies(names):
    lines = ["* supplies through 1 ohm", "V_supply  supply  0  {vdd}"]
    lines += [f"R_{name:<8} supply  vdd_{name}  1" for name in names]
    return "\n".join(lines) + "\n"


def trim_pins(code=None):
    """Trim pins from .param trim_bitk, set to a code or left for a search."""
    bits = trim.bit_params(code if code is not None else trim.MID_CODE)
    lines = ["* trim pins", ".param " + " ".join(f"{k}={v}" for k, v in bits.items())]
    lines += [f"V_trim{bit}  trim{bit}  0  {{trim_bit{bit}*vdd}}" for bit in range(trim.TRIM_BITS)]
    return "\n".join(lines) + "\n"


def logic_drive(name, level_before, level_after, at, supply="vdd_logic"):
    """A control line from a PWL with 100 ps edges through a kit buffer."""
    before = "{vdd}" if level_before else "0"
    after  = "{vdd}" if level_after else "0"
    return (f"V_{name}_in  {name}_in  0  PWL(0 {before} {at:.4g} {before} {at + 100e-12:.4g} {after})\n"
            f"X_{name}_buf  {name}_in  0  0  {supply}  {supply}  {name}  sky130_fd_sc_hd__buf_2\n")


def shared_blocks(copies):
    """Reference current, bias, ramp generator and the lumped array load."""
    return f"""
* reference current
I_ref     vdd_bias  iref  {IREF_A}

* shared blocks
X_bias    iref  vbn  vbc  iramp  vdd_bias  0  bias
X_ramp    iramp  trim0 trim1 trim2 trim3 trim4 trim5  rst  run  ramp  vdd_ramp  0  ramp_generator

* array load
X_load    ramp  ramp_far  columns  az  az_level  0  ramp_load  copies={copies}
V_columns columns   0  {COLUMN_V}
V_az_lvl  az_level  0  {AZ_LEVEL_V}
"""


def ramp_fixture(copies=320):
    """The shared blocks alone, auto-zero open, ramp released at RAMP_START."""
    return (supplies(["bias", "ramp", "logic"]) + shared_blocks(copies)
            + "V_az      az        0  0\n\n* ramp control\n"
            + logic_drive("rst", 1, 0, RAMP_START) + logic_drive("run", 0, 1, RAMP_START))


def search_deck(env, title):
    """The trim search at 27 C and 1.8 V for the corner's process."""
    header = spice.header_at(env.header.read_text(), temp=27, vdd=1.8)
    control = trim.search_control(measure.SLOPE_TARGET, SEARCH_LOW, SEARCH_HIGH,
                                  f"{SEARCH_STOP:.4g}", node="ramp_far", step="5n")
    return f"""{title}
{header}
{models(env)}
{trim_pins()}
{ramp_fixture()}
.save v(ramp_far)
.control
{control}
.endc
.end
"""


def run_bench(name, main):
    """Runs a command bench; any failure is reported and exits non-zero."""
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def trim_search(env, folder):
    """Runs one search; returns the chosen code and every trial."""
    log = spice.run(search_deck(env, f"trim search, {env.process} at 27 C and 1.8 V"),
                    folder, "trim_search")
    trials = trim.parse_trials(log)
    if len(trials) < trim.TRIM_BITS:
        raise spice.SimulationError(f"trim search: {len(trials)} trials, at least {trim.TRIM_BITS} expected")
    return trim.choose_code(trials, measure.SLOPE_TARGET), trials
