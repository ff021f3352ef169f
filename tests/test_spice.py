# ==============================================================================
# test_spice.py
# Known answers for the ngspice file readers
# ==============================================================================

import pytest

from kolumn import spice

RAW = """Title: two vectors
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+01
\t2.0e-08
 1\t1.0e+02
\t3.0e-08
 2\t1.0e+03
\t4.0e-08
"""


def test_raw_known_vectors(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text(RAW)
    vectors = spice.read_ascii_raw(path)
    assert vectors["frequency"] == [10.0, 100.0, 1000.0]
    assert vectors["onoise_spectrum"] == pytest.approx([2e-8, 3e-8, 4e-8])


def test_raw_short_or_garbled_raises(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text(RAW.replace("\t4.0e-08\n", ""))
    with pytest.raises(spice.SimulationError, match="values"):
        spice.read_ascii_raw(path)
    path.write_text(RAW.replace("3.0e-08", "oops"))
    with pytest.raises(spice.SimulationError, match="unparsed"):
        spice.read_ascii_raw(path)
    with pytest.raises(spice.SimulationError):
        spice.read_ascii_raw(tmp_path / "missing.raw")
