# ==============================================================================
# trim.py
# Ramp slope trim search in one ngspice run
# ==============================================================================

import re

TRIM_BITS  = 6
TRIM_CODES = 1 << TRIM_BITS
MID_CODE   = TRIM_CODES // 2

TRIAL = re.compile(r"^trim_trial\s+(\d+)\s+(\S+)\s*$")


class TrimError(ValueError):
    pass


def bit_params(code):
    """.param values of the trim pins for a code, trim0 the least weight."""
    if not 0 <= code < TRIM_CODES:
        raise TrimError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)}


def search_control(target, low_level, high_level, stop, node="ramp", step="2n", start=0.0,
                   max_step=None, stop_level=None):
    """.control lines of a search for the code nearest the target slope.

    The slope is B + code units of current into a fixed load, so it is linear
    in the code. Codes 16 and 48 give the line, the code it predicts is
    measured, and then its neighbours one at a time toward the target until
    the target lies between two measured codes. Every trial is printed for
    the choice outside ngspice. A run given stop_level ends once the node
    passes it. State passes between the runs as variables,
    because vectors stay in their own plots. Crossings are taken from start
    on, so a kick before the ramp runs is not measured.
    """
    quarter, three_quarters = TRIM_CODES // 4, 3 * TRIM_CODES // 4

    def trial(indent=""):
        tran = [f"tran {step} {stop}" + (f" 0 {max_step}" if max_step else "")]
        if stop_level is not None:
            tran = [f"stop when v({node}) > {stop_level!r}", *tran, "delete all"]
        lines = [*_apply_code(), *tran, *_measure(node, low_level, high_level, start),
                 "echo trim_trial $code $&slope", 'set slope = "$&slope"']
        return [indent + line for line in lines]

    lines = [
        f"set code = {quarter}", *trial(), "set slope_low = $slope",
        f"set code = {three_quarters}", *trial(), "set slope_high = $slope",
        f"let estimate = {quarter} + ({target!r} - $slope_low) * {three_quarters - quarter}"
        " / ($slope_high - $slope_low)",
        f"let guess = min(max(floor(estimate + 0.5), 0), {TRIM_CODES - 1})",
        'set code = "$&guess"',
        *trial(),
        "let direction = -1",
        f"if $slope < {target!r}",
        "  let direction = 1",
        "end",
        'set direction = "$&direction"',
        "set searching = 1",
    ]
    for _ in range(TRIM_BITS):
        lines += [
            "if $searching = 1",
            "  let next = $code + $direction",
            f"  if next < 0 or next > {TRIM_CODES - 1}",
            "    set searching = 0",
            "  else",
            '    set code = "$&next"',
            *trial("    "),
            f"    let beyond = $direction * ($slope - {target!r})",
            "    if beyond >= 0",
            "      set searching = 0",
            "    end",
            "  end",
            "end",
        ]
    return "\n".join(lines)


def _apply_code():
    lines = []
    for bit in range(TRIM_BITS):
        lines.append(f"let b{bit} = floor($code / {1 << bit}) - 2 * floor($code / {2 << bit})")
        lines.append(f"alterparam trim_bit{bit} = $&b{bit}")
    lines.append("reset")
    return lines


def _measure(node, low_level, high_level, start):
    return [
        "unlet t_low t_high slope",
        f"meas tran t_low  when v({node}) = {low_level!r} rise=1 from={start!r}",
        f"meas tran t_high when v({node}) = {high_level!r} rise=1 from={start!r}",
        f"let slope = {high_level - low_level!r} / (t_high - t_low)",
    ]


def parse_trials(text):
    """Codes and slopes of the trials printed by a search run."""
    trials = {}
    for line in text.splitlines():
        match = TRIAL.match(line.strip())
        if not match:
            continue
        code = int(match.group(1))
        try:
            slope = float(match.group(2))
        except ValueError:
            raise TrimError(f"trim trial {code}: slope {match.group(2)!r} is not a number") from None
        if not (0 <= code < TRIM_CODES) or not slope > 0:
            raise TrimError(f"trim trial {code}: slope {slope} is not usable")
        trials[code] = slope
    if not trials:
        raise TrimError("the search printed no trial")
    return trials


def choose_code(trials, target):
    """The code whose slope lies nearest the target; the lower code on a tie."""
    if not trials:
        raise TrimError("no trials to choose from")
    if not target > 0:
        raise TrimError("the target slope must be positive")
    return min(sorted(trials), key=lambda code: abs(trials[code] - target))


def check_bracketed(trials, code, target):
    """The chosen code must have a measured neighbour on the target's far side, or be an end code."""
    slope = trials[code]
    neighbour = code + 1 if slope < target else code - 1
    if neighbour < 0 or neighbour >= TRIM_CODES:
        return
    if neighbour not in trials:
        raise TrimError(f"trim code {code}: its neighbour {neighbour} toward the target was not measured")
    if (trials[neighbour] - target) * (slope - target) > 0:
        raise TrimError(f"trim codes {code} and {neighbour} lie on the same side of the target")
