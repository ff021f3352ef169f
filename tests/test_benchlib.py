# ==============================================================================
# test_benchlib.py
# Known answers for the array fixture's netlist handling
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import benchlib  # noqa: E402

EXTRACTED = """.subckt comparator col vdd vss
X0 x vin vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=1
XM_in x vin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 m=1
XM_casc x vbc sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
+ ad=0.29 as=0.29
C0 x vss 1.2f
.ends comparator

* next cell
"""


# every instance gets its own m, once
def test_instances_without_m_get_one():
    lines = benchlib.with_multipliers(EXTRACTED).splitlines()
    assert lines[1].endswith("w=2 l=1 m=1")
    assert lines[3] == "+ ad=1.16 as=1.16 m=1"
    assert lines[5] == "+ ad=0.29 as=0.29 m=1"
    assert lines[6] == "C0 x vss 1.2f"
    assert lines[8] == ""
    assert lines[9] == "* next cell"


def test_multipliers_are_idempotent():
    once = benchlib.with_multipliers(EXTRACTED)
    assert benchlib.with_multipliers(once) == once
