# ==============================================================================
# test_column_capture.py
# Runs the directed capture test in Icarus
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "rtl" / "timing_generator.sv",
    ROOT / "rtl" / "column_capture.sv",
    ROOT / "tests" / "cases" / "column_capture_tb.sv",
]


def test_column_capture(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"

    image = tmp_path / "column_capture_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "column_capture_tb", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300,
    )
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    misses = [line for line in output.splitlines() if line.startswith("MISS")]
    summary = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert summary, output
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert not misses and failed == 0, "\n".join(misses)
    assert passed > 0
