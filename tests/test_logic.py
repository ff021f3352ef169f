# ==============================================================================
# test_logic.py
# Logic bench, reset test and vector parsing
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def run_bench(script, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    result = subprocess.run([sys.executable, script], cwd=ROOT, capture_output=True, text=True,
                            timeout=900, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: int(value) for name, value in FIGURE.findall(result.stdout)}


def test_logic_bench(tmp_path):
    figures = run_bench("benches/logic_bench.py", tmp_path)
    assert figures["mismatches"] == 0
    assert figures["conversions_checked"] >= logic_bench.MINIMUM


def test_logic_reset(tmp_path):
    figures = run_bench("benches/logic_reset.py", tmp_path)
    assert figures["unknown_outputs"] == 0


# a code written as 2.5 is refused by the reader and by the Icarus bench
def test_garbled_vector_line_fails(tmp_path):
    lines = logic_bench.FALLBACK.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("column 3 "))
    lines[row] = re.sub(r" code (-?\d+) ", r" code \1.5 ", lines[row])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")

    assert len(logic_bench.read_vectors(logic_bench.FALLBACK)) >= logic_bench.MINIMUM
    with pytest.raises(logic_bench.BenchError, match="unreadable line"):
        logic_bench.read_vectors(garbled)
    output = logic_bench.run_icarus(tmp_path, logic_bench.TOP,
                                    logic_bench.SOURCES + [logic_bench.BENCH], f"+vectors={garbled}")
    assert "vector error" in output
    with pytest.raises(logic_bench.BenchError, match="unexpected bench line"):
        logic_bench.parse_output(output)
