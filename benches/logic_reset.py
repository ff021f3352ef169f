# ==============================================================================
# logic_reset.py
# Unknown outputs of adc_logic after reset, in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

from logic_bench import SOURCES, BenchError, run_icarus

TOP   = "adc_logic_reset"
BENCH = "benches/logic/adc_logic_reset.sv"

FIGURE  = re.compile(r"^unknown_outputs = (\d+)$")
UNKNOWN = re.compile(r"^unknown: \S.*$")


def parse_output(text):
    """The figure and the unknown bits; any other line is an error."""
    figures, unknown = [], []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure:
            figures.append(int(figure.group(1)))
        elif UNKNOWN.match(line):
            unknown.append(line)
        else:
            raise BenchError(f"unexpected bench line: {line!r}")
    if len(figures) != 1:
        raise BenchError("the bench did not print unknown_outputs once")
    if figures[0] != len(unknown):
        raise BenchError(f"{figures[0]} unknown outputs counted, {len(unknown)} printed")
    return figures[0], unknown


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    count, unknown = parse_output(run_icarus(folder, TOP, SOURCES + [BENCH]))
    for line in unknown:
        print(line)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        sys.exit(1)
