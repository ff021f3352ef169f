# ==============================================================================
# logic_vectors.py
# Writes the logic bench's conversion vectors
# ==============================================================================

import random
import sys
from pathlib import Path

# Phase lengths of the timing generator, in counts of 10 ns
LEAD_IN       = 32
RESET_WINDOW  = 64
SIGNAL_WINDOW = (128, 1024)
COUNT_NS      = 10.0

COLUMNS     = 8
CONVERSIONS = 120
SEED        = 8

CASES   = ("normal", "normal", "normal", "dark", "first_last", "reset_early",
           "signal_early", "reset_none", "signal_none", "reset_late", "signal_late",
           "both_none", "reset_none_signal_early")
DEFAULT = Path(__file__).resolve().parent / "logic_vectors.txt"


# ------------------------------------------------------------------------------
# Expected capture
# ------------------------------------------------------------------------------

def capture(time_ns, length):
    """Count, overflow and early of one window for a comparator edge."""
    if time_ns is None or time_ns >= (LEAD_IN + length) * COUNT_NS:
        return length - 1, 1, 0
    if time_ns < LEAD_IN * COUNT_NS:
        return 0, 0, 1
    return int((time_ns - LEAD_IN * COUNT_NS) // COUNT_NS), 0, 0


def expected(reset_ns, signal_ns, window):
    reset, reset_overflow, reset_early = capture(reset_ns, RESET_WINDOW)
    signal, signal_overflow, signal_early = capture(signal_ns, SIGNAL_WINDOW[window])
    code = 1023 if reset_overflow else signal - reset
    return code, reset_overflow | signal_overflow, reset_early | signal_early


# ------------------------------------------------------------------------------
# Comparator edges
# ------------------------------------------------------------------------------

# Every edge sits at least 0.5 ns from a clock edge, because an edge on the
# clock may be taken in either count.
def at_count(rng, count):
    return round((LEAD_IN + count + rng.uniform(0.05, 0.95)) * COUNT_NS, 2)


def in_lead_in(rng):
    return at_count(rng, -rng.randrange(1, LEAD_IN + 1))


def edges(rng, case, window):
    length = SIGNAL_WINDOW[window]
    reset = rng.randrange(4, RESET_WINDOW - 4)
    reset_ns = at_count(rng, reset)
    signal_ns = at_count(rng, rng.randrange(reset, length))

    if case == "dark":
        signal_ns = at_count(rng, max(0, reset + rng.randrange(-4, 5)))
    elif case == "first_last":
        reset_ns = at_count(rng, rng.choice((0, RESET_WINDOW - 1)))
        signal_ns = at_count(rng, rng.choice((0, length - 1)))
    elif case == "reset_early":
        reset_ns = in_lead_in(rng)
    elif case == "signal_early":
        signal_ns = in_lead_in(rng)
    elif case == "reset_none":
        reset_ns = None
    elif case == "signal_none":
        signal_ns = None
    elif case == "reset_late":
        reset_ns = at_count(rng, RESET_WINDOW + rng.randrange(0, 40))
    elif case == "signal_late":
        signal_ns = at_count(rng, length + rng.randrange(0, 8))
    elif case == "both_none":
        reset_ns, signal_ns = None, None
    elif case == "reset_none_signal_early":
        reset_ns, signal_ns = None, in_lead_in(rng)
    return reset_ns, signal_ns


# ------------------------------------------------------------------------------
# Vector file
# ------------------------------------------------------------------------------

def text_of(time_ns):
    return "none" if time_ns is None else f"{time_ns:.2f}"


def write(path, columns=COLUMNS, conversions=CONVERSIONS, seed=SEED):
    rng = random.Random(seed)
    lines = [f"# written by tests/cases/logic_vectors.py, seed {seed}",
             "# edge times in ns after the rising ramp_run of each lead-in"]
    for index in range(conversions):
        window = index % 2 if index < 4 else int(rng.random() < 0.3)
        trim = rng.randrange(64)
        lines.append(f"conversion {index} window {window} trim {trim}")
        for column in range(columns):
            # the first conversions walk through every case in order
            serial = index * columns + column
            case = CASES[serial] if serial < len(CASES) else rng.choice(CASES)
            reset_ns, signal_ns = edges(rng, case, window)
            code, overflow, early = expected(reset_ns, signal_ns, window)
            lines.append(f"column {column} reset_ns {text_of(reset_ns)} "
                         f"signal_ns {text_of(signal_ns)} code {code} "
                         f"overflow {overflow} early {early}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else DEFAULT)
