# ==============================================================================
# test_conversion.py
# Known answers for the conversion bench's clock
# ==============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import conversion  # noqa: E402

PERIOD = 10e-9


# phase for a first rising edge, both halves of the period
def test_clock_phase_known_answers():
    assert conversion.clock_phase(5.05e-9, PERIOD) == pytest.approx(358.2)
    assert conversion.clock_phase(2e-9, PERIOD) == pytest.approx(108.0)
    assert conversion.clock_phase(8e-9, PERIOD) == pytest.approx(252.0)


# an edge a whole period later needs the same phase
def test_clock_phase_repeats_each_period():
    assert conversion.clock_phase(15.05e-9, PERIOD) == pytest.approx(conversion.clock_phase(5.05e-9, PERIOD))


# ngspice's d_osc rises where the phase says, read from its events
def test_clock_edges_in_ngspice(tmp_path):
    deck = f"""clock phase
V_ctl  ctl  0  1
A_clk  ctl  d_clk  clock
{conversion.clock_model(5.05e-9, PERIOD)}
A_out  [d_clk]  [a_clk]  out
.model out dac_bridge (out_low=0 out_high=1 t_rise=1p t_fall=1p)
R_load  a_clk  0  1k
.control
tran 1n 40n 0 3n
eprint d_clk
.endc
.end
"""
    (tmp_path / "clock.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    events = [(float(time), level) for time, level in
              re.findall(r"^\s*(\d\.\d+e[-+]\d+)\s+([01])s\s*$", result.stdout, re.MULTILINE)]
    rises = [time for time, level in events if level == "1"]
    falls = [time for time, level in events if level == "0" and time > 0]
    assert rises[:3] == pytest.approx([5.05e-9, 15.05e-9, 25.05e-9], abs=5e-12)
    assert falls[:3] == pytest.approx([10.05e-9, 20.05e-9, 30.05e-9], abs=5e-12)
