# ==============================================================================
# test_noisy_dark.py
# Known answers for the noisy dark bench's source and samples
# ==============================================================================

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noisy_dark  # noqa: E402
from benchlib import spice  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1
.temp 27
.param vdd=1.8
"""


def band_density(wave, low, high):
    """Mean one-sided density of a wave between two frequencies."""
    spectrum = np.fft.rfft(wave)
    freq = np.fft.rfftfreq(wave.size, noisy_dark.NOISE_STEP)
    psd = 2.0 * noisy_dark.NOISE_STEP * np.abs(spectrum) ** 2 / wave.size
    band = (freq >= low) & (freq <= high)
    return float(psd[band].mean())


# white noise of 100 nV/rtHz reads that density in any band
def test_white_density():
    wave = noisy_dark.noise_wave((100e-9) ** 2, 0.0, 400e-6, seed=3)
    assert math.sqrt(band_density(wave, 1e6, 10e6)) == pytest.approx(100e-9, rel=0.05)
    assert math.sqrt(band_density(wave, 20e6, 90e6)) == pytest.approx(100e-9, rel=0.05)
    assert wave.std() == pytest.approx(100e-9 * math.sqrt(0.5 / noisy_dark.NOISE_STEP), rel=0.05)


# at the flicker corner the density is twice the white floor, ten times a decade under it
def test_flicker_corner():
    wave = noisy_dark.noise_wave(1e-14, 1e6, 400e-6, seed=5)
    assert band_density(wave, 0.9e6, 1.1e6) / 1e-14 == pytest.approx(2.0, rel=0.15)
    assert band_density(wave, 90e3, 110e3) / 1e-14 == pytest.approx(11.0, rel=0.2)
    assert band_density(wave, 30e6, 40e6) / 1e-14 == pytest.approx(1.0, rel=0.1)


# a seed gives its own wave, every time
def test_seeded():
    first = noisy_dark.noise_wave(1e-14, 1e5, 20e-6, seed=11)
    assert np.array_equal(first, noisy_dark.noise_wave(1e-14, 1e5, 20e-6, seed=11))
    assert not np.array_equal(first, noisy_dark.noise_wave(1e-14, 1e5, 20e-6, seed=12))


# a sample header switches mismatch on with its own seed
def test_sample_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    env = SimpleNamespace(header=header, folder=tmp_path)
    sample = noisy_dark.sample_env(env, 17)
    text = sample.header.read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=17" in text and "seed=1\n" not in text
    assert env.header == header


# a header already sampled, or one without a seed, fails
@pytest.mark.parametrize("text", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                  HEADER.replace(".option seed=1\n", ""), ""])
def test_sample_header_garbled(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(spice.SimulationError):
        noisy_dark.sample_env(SimpleNamespace(header=header, folder=tmp_path), 2)


# the noisy column puts the source between the line and the comparator only
def test_noisy_column():
    text = noisy_dark.noisy_column("noise.txt")
    assert ".subckt column_noisy " in text and ".ends column_noisy" in text
    assert "X_cmp     col_cmp  ramp" in text
    assert "A_noise   %vd([col_cmp col])  column_noise" in text
    assert 'file="noise.txt"' in text
    assert text.count("col_cmp") == 2
