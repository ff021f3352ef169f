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


def search_control(target, low_level, high_level, stop, node="ramp", step="2n"):
    """.control lines of a binary search for the code nearest the target slope.

    The deck drives trim pin k from .param trim_bitk. The slope rises with the
    code, so each trial halves the range; the last two codes are measured too,
    and every trial is printed for the choice outside ngspice.
    """
    lines = [
        "let low  = 0",
        f"let high = {TRIM_CODES - 1}",
        "let trials = 0",
        f"while low < high",
        "  let mid = floor((low + high) / 2)",
        "  let code = mid",
        *_apply_code(),
        f"  tran {step} {stop}",
        *_measure(node, low_level, high_level),
        "  echo trim_trial $&code $&slope",
        f"  if slope < {target!r}",
        "    let low = mid + 1",
        "  else",
        "    let high = mid",
        "  end",
        "  let trials = trials + 1",
        "end",
        "let code = low",
        *_apply_code(),
        f"tran {step} {stop}",
        *_measure(node, low_level, high_level),
        "echo trim_trial $&code $&slope",
        "if low > 0",
        "  let code = low - 1",
        *_apply_code(),
        f"  tran {step} {stop}",
        *_measure(node, low_level, high_level),
        "  echo trim_trial $&code $&slope",
        "end",
    ]
    return "\n".join(lines)


def _apply_code():
    lines = []
    for bit in range(TRIM_BITS):
        lines.append(f"  let b{bit} = floor(code / {1 << bit}) - 2 * floor(code / {2 << bit})")
        lines.append(f"  alterparam trim_bit{bit} = $&b{bit}")
    lines.append("  reset")
    return lines


def _measure(node, low_level, high_level):
    return [
        "  unlet t_low t_high slope",
        f"  meas tran t_low  when v({node}) = {low_level!r} rise=1",
        f"  meas tran t_high when v({node}) = {high_level!r} rise=1",
        f"  let slope = {high_level - low_level!r} / (t_high - t_low)",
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
