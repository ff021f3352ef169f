# ==============================================================================
# benchlib.py
# Array fixture and deck pieces shared by the command benches
# ==============================================================================

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kolumn import measure, spice, trim  # noqa: E402

IREF_A      = 1.0e-6
COPIES      = 319
CONTROLS    = ("px_rst", "sel", "az", "bs")
SEARCH_LOW  = 0.05
SEARCH_HIGH = 0.55

# Ramp benches run the array through one auto-zero before the ramp starts,
# at 100 ns, with the phase lengths read from the timing generator.
TIMING = {name: int(value) for name, value in re.findall(
    r"parameter\s+int\s+(\w+)\s*=\s*(\d+)",
    (Path(__file__).resolve().parent.parent / "rtl" / "timing_generator.sv").read_text())}
COUNT        = measure.COUNT_S
PIXEL_RESET  = TIMING["PIXEL_RESET"]
RAMP_PRERUN  = TIMING["RAMP_PRERUN"]
LEAD_IN      = TIMING["LEAD_IN"]
AZ_SETTLE    = TIMING["AZ_SETTLE"]
AZ_RELEASE   = TIMING["AZ_RELEASE"]
BS_LEAD      = TIMING["BS_LEAD"]
RAMP_RESET   = TIMING["RAMP_RESET"]
_PRERUN_AT   = 100e-9 + PIXEL_RESET * COUNT
_SETTLE_AT   = _PRERUN_AT + RAMP_PRERUN * COUNT
AZ_OFF      = _SETTLE_AT + (AZ_SETTLE - AZ_RELEASE) * COUNT
_RESET_AT    = _SETTLE_AT + AZ_SETTLE * COUNT
RAMP_START   = _RESET_AT + RAMP_RESET * COUNT
PROLOGUE = {
    "px_rst": (0, [(100e-9, 1), (_PRERUN_AT, 0)]),
    "sel":    (1, []),
    "az":     (0, [(100e-9, 1), (AZ_OFF, 0)]),
    "bs":     (1, [(AZ_OFF - BS_LEAD * COUNT, 0)]),
    "rst":    (1, [(_PRERUN_AT, 0), (_RESET_AT, 1), (RAMP_START, 0)]),
    "run":    (0, [(_PRERUN_AT, 1), (_SETTLE_AT, 0), (RAMP_START, 1)]),
}
IDLE_WINDOW = (RAMP_START - 150e-9, RAMP_START - 20e-9)    # ramp reset, every column alike
# long enough for code 31 at the slowest process before trim
SEARCH_STOP = RAMP_START + (SEARCH_HIGH + 0.05) / (0.7 * measure.SLOPE_TARGET)

# Once the ramp runs, nothing but the ramp moves in the ramp benches, and
# the ramp is straight, so they let the step grow to 50 ns: a trim trial's
# slope moved by less than 1e-5 of itself at 100 ns against 20 ns steps. At
# 50 ns the array check's idle window (130 ns) still holds two time points.
RAMP_PRINT    = "20n"
RAMP_MAX_STEP = "50n"
RAMP_STOP     = SEARCH_HIGH + 0.01      # a ramp run ends past the fitted span

# Trapezoidal integration rings on the ramp node after the array's decisions
# and reads as a few tenths of an LSB of INL, so the ramp benches use gear.
INTEGRATION = ".options method=gear\n"

# The comparator's input and its held bias are floating nodes, whose Newton
# error at the default reltol of 1e-3 (0.5 mV at the input, more than an LSB)
# stays behind as charge. Two conversions that differed only in the rest of
# the row read 0.93 LSB apart at 1e-3, and 0.49 and 0.45 LSB apart at 1e-4
# and 1e-5, so every bench that converts runs at 1e-4.
PRECISION = ".options reltol=1e-4\n"

# In a mismatch sample the column under test and the copy are two different
# draws, whose supply currents differ by a few percent, so the check there
# only guards the multiplication itself.
ARRAY_TOLERANCE          = 0.01
ARRAY_MISMATCH_TOLERANCE = 0.10
ARRAY_FLOOR_A            = 1e-9
ARRAY_MISMATCH_FLOOR_A   = 30e-9    # leakage of the logic inputs at ff_hot


# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

def with_multipliers(text):
    """The netlist with m=1 on every instance line that has no m.

    Extracted netlists carry no m. In a small deck an m = 10 copy of a
    subcircuit holding the extracted comparator drew one comparator's
    current, and in the array the copy drew 1.3 % too little.
    """
    lines, out = text.splitlines(), []
    for index, line in enumerate(lines):
        out.append(line)
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            continue
        start = index
        while start > 0 and lines[start].startswith("+"):
            start -= 1
        logical = " ".join(lines[start:index + 1])
        if logical[:1] in ("X", "x") and not re.search(r"\sm\s*=", logical):
            out[-1] = line + " m=1"
    return "\n".join(out) + "\n"


def models(env):
    """Include lines for the cells, each instance with its own m, and the bench models."""
    netlist = env.folder / "cells_m.spice"
    text = with_multipliers(env.netlist.read_text())
    if not (netlist.is_file() and netlist.read_text() == text):
        env.folder.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
    bench_models = ("column", "ramp_line", "pixel_fd", "column_line", "next_stage")
    return (f".include {netlist}\n"
            + "".join(f".include {env.root}/benches/models/{name}.spice\n" for name in bench_models))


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


def pwl_source(name, initial, changes, edge=100e-12):
    """A logic-level PWL source with real edges, from a list of (time, level)."""
    level = "{vdd}" if initial else "0"
    points = [f"0 {level}"]
    for at, value in changes:
        points.append(f"{at:.6g} {level}")
        level = "{vdd}" if value else "0"
        points.append(f"{at + edge:.6g} {level}")
    return f"V_{name}_in  {name}_in  0  PWL({' '.join(points)})\n"


def logic_drive(name, level_before, level_after, at, supply="vdd_logic"):
    """A control line stepped once, through a kit buffer."""
    return (pwl_source(name, level_before, [(at, level_after)])
            + f"X_{name}_buf  {name}_in  0  0  {supply}  {supply}  {name}  sky130_fd_sc_hd__buf_2\n")


def control_drivers(inputs=None):
    """Kit buffers from the logic-level controls to the column lines.

    One buf_4 drives each control line of all 320 columns, so the column
    under test and the array see the same edges and the same charge
    injection.
    """
    inputs = inputs or {}
    lines = ["* control buffers"]
    for name in CONTROLS:
        source = inputs.get(name, f"{name}_in")
        lines.append(f"X_{name}_buf  {source}  0  0  vdd_logic  vdd_logic  {name}  sky130_fd_sc_hd__buf_4")
    for name in ("rst", "run"):
        source = inputs.get(name, f"{name}_in")
        lines.append(f"X_{name}_buf  {source}  0  0  vdd_logic  vdd_logic  {name}  sky130_fd_sc_hd__buf_2")
    return "\n".join(lines) + "\n"


def shared_blocks():
    """Reference current, bias block, ramp generator and ramp line."""
    return f"""
* reference current
I_ref     vdd_bias  iref  {IREF_A}

* shared blocks
X_bias    iref  vbn_px  vbc_px  vbn_cmp  vbc_cmp  iramp  vdd_bias  0  bias
X_ramp    iramp  trim0 trim1 trim2 trim3 trim4 trim5  rst  run  ramp  vdd_ramp  0  ramp_generator
X_rline   ramp  ramp_far  0  ramp_line
"""


def array_copy(tx_array="tx_array"):
    """The other 319 columns as one m copy, fed through its own meters."""
    return f"""
* the other columns
V_meter_array  vdd_column  vdd_array      0
V_meter_arrayl vdd_logic   vdd_array_logic 0
X_array   ramp_far  px_rst  {tx_array}  sel  az  bs  vbn_px  vbc_px  vbn_cmp  vbc_cmp
+         cmp_array  vdd_array  vdd_array_logic  0  column  m={COPIES}
"""


def array(tx_dut="tx_dut", tx_array="tx_array"):
    """The column under test and the other 319 columns.

    Both share the bias lines, the far end of the ramp line and the supply
    feeds. Zero-volt sources in each feed give the currents that the array
    check compares.
    """
    return f"""
* column under test
V_meter_dut    vdd_column  vdd_dut        0
V_meter_dutl   vdd_logic   vdd_dut_logic  0
X_dut     ramp_far  px_rst  {tx_dut}  sel  az  bs  vbn_px  vbc_px  vbn_cmp  vbc_cmp
+         cmp  vdd_dut  vdd_dut_logic  0  column
""" + array_copy(tx_array)


ARRAY_SAVES = "i(V_meter_dut) i(V_meter_array) i(V_meter_dutl) i(V_meter_arrayl)"


def array_check_tran(start=IDLE_WINDOW[0], stop=IDLE_WINDOW[1]):
    """.control lines that print the supply currents over a quiet window."""
    lines = []
    for name in ("dut", "array", "dutl", "arrayl"):
        lines.append(f"meas tran i_{name} avg i(V_meter_{name}) from={start:.6g} to={stop:.6g}")
        lines.append(f"echo array_current {name} $&i_{name}")
    return "\n".join(lines)


def array_check_op():
    """.control lines that print the supply currents of an operating point."""
    lines = []
    for name in ("dut", "array", "dutl", "arrayl"):
        lines.append(f"let i_{name} = i(V_meter_{name})")
        lines.append(f"echo array_current {name} $&i_{name}")
    return "\n".join(lines)


def mismatch_on(env):
    return re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1\b", env.header.read_text()) is not None


def check_array(log, where, mismatch=False):
    """The array must draw 319 times the column's current from both feeds."""
    tolerance = ARRAY_MISMATCH_TOLERANCE if mismatch else ARRAY_TOLERANCE
    floor = ARRAY_MISMATCH_FLOOR_A if mismatch else ARRAY_FLOOR_A
    found = spice.values(log, "array_current")
    dut, copy, dut_logic, copy_logic = spice.require(found, ["dut", "array", "dutl", "arrayl"], where)
    for name, single, many in (("column", dut, copy), ("logic", dut_logic, copy_logic)):
        expected = COPIES * single
        if abs(many - expected) > tolerance * abs(expected) + floor:
            raise spice.SimulationError(
                f"{where}: the array draws {many:.4g} A from the {name} feed, "
                f"not {COPIES} times the column's {single:.4g} A")
    if not abs(dut) > ARRAY_FLOOR_A:
        raise spice.SimulationError(f"{where}: the column draws no current ({dut:.3g} A)")
    return dut, copy


# ------------------------------------------------------------------------------
# Ramp fixture
# ------------------------------------------------------------------------------

def ramp_fixture(tx_step=0.0, tx_at=None, code=None):
    """Shared blocks, the column and the array through one auto-zero, then a free ramp.

    A negative tx_step pulls every pixel down after auto-zero, so that the
    comparators stay undecided while the ramp runs.
    """
    sources = "".join(pwl_source(name, initial, changes) for name, (initial, changes) in PROLOGUE.items())
    tx_at = AZ_OFF + 100e-9 if tx_at is None else tx_at
    step = f"PWL(0 0 {tx_at:.6g} 0 {tx_at + 2e-9:.6g} {tx_step:.6g})"
    tx = f"V_tx_dut    tx_dut    0  {step}\nV_tx_array  tx_array  0  {step}\n"
    return (INTEGRATION + trim_pins(code) + supplies(["bias", "ramp", "column", "logic"]) + shared_blocks()
            + "\n* controls\n" + sources + control_drivers() + "\n* pixel transfer drive\n" + tx + array())


def ramp_tran(stop):
    """The tran lines of a ramp run, which ends once the ramp passes the fitted span."""
    return (f"stop when v(ramp_far) > {RAMP_STOP!r}\n"
            f"tran {RAMP_PRINT} {stop:.4g} 0 {RAMP_MAX_STEP}\n"
            "delete all")


def search_deck(env, title):
    """The trim search at 27 C and 1.8 V for the corner's process."""
    header = spice.header_at(env.header.read_text(), temp=27, vdd=1.8)
    control = trim.search_control(measure.SLOPE_TARGET, SEARCH_LOW, SEARCH_HIGH,
                                  f"{SEARCH_STOP:.4g}", node="ramp_far", step=RAMP_PRINT,
                                  start=RAMP_START, max_step=RAMP_MAX_STEP, stop_level=RAMP_STOP)
    return f"""{title}
{header}
{models(env)}
{ramp_fixture()}
.save v(ramp_far) {ARRAY_SAVES}
.control
{control}
{array_check_tran()}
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
    """Runs one search with the array; returns the chosen code and every trial's slope by code."""
    log = spice.run(search_deck(env, f"trim search, {env.process} at 27 C and 1.8 V"),
                    folder, "trim_search")
    check_array(log, "trim search", mismatch_on(env))
    trials = trim.parse_trials(log)
    code = trim.choose_code(trials, measure.SLOPE_TARGET)
    trim.check_bracketed(trials, code, measure.SLOPE_TARGET)
    return code, trials
