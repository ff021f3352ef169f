# ==============================================================================
# test_noise.py
# Known answers for the noise estimator
# ==============================================================================

import math

import numpy as np
import pytest

from kolumn import noise

EN2  = 4.0e-14
F_CN = 50.0e3
F_CO = 2.0e6


def synthetic():
    freq = np.logspace(1, 9, 161)
    return freq, noise.model_psd(freq, EN2, F_CN, F_CO)


# fit of a known spectrum
def test_fit_recovers_parameters():
    fit = noise.fit_spectrum(*synthetic())
    assert fit.en2  == pytest.approx(EN2,  rel=0.02)
    assert fit.f_cn == pytest.approx(F_CN, rel=0.02)
    assert fit.f_co == pytest.approx(F_CO, rel=0.02)


def test_fit_follows_a_doubled_floor():
    freq, psd = synthetic()
    fit = noise.fit_spectrum(freq, 2.0 * psd)
    assert fit.en2 == pytest.approx(2.0 * EN2, rel=0.02)
    assert fit.f_cn == pytest.approx(F_CN, rel=0.02)


# open-loop stage: single pole, flicker corner at its cut-off
def single_pole_stage(gain_dc=120.0, pole=F_CN):
    freq = np.logspace(0, 10, 201)
    gain = gain_dc / np.sqrt(1.0 + (freq / pole) ** 2)
    out_psd = noise.model_psd(freq, EN2, F_CN, 1e15) * gain ** 2
    return freq, out_psd, gain


def test_cutoff_of_a_single_pole():
    freq, _, gain = single_pole_stage(pole=300e3)
    assert noise.cutoff(freq, gain, 10e3) == pytest.approx(300e3, rel=0.02)


def test_open_loop_fit_recovers_floor_corner_and_cutoff():
    freq, out_psd, gain = single_pole_stage()
    fit = noise.fit_open_loop(freq, out_psd, gain, low_hz=2e3, mid_hz=1e3, span=10)
    assert fit.en2  == pytest.approx(EN2,  rel=0.02)
    assert fit.f_cn == pytest.approx(F_CN, rel=0.02)
    assert fit.f_co == pytest.approx(F_CN, rel=0.02)


def test_open_loop_fit_needs_a_cutoff():
    freq, out_psd, _ = single_pole_stage()
    flat = np.full(freq.size, 120.0)
    with pytest.raises(noise.SpectrumError):
        noise.fit_open_loop(freq, out_psd, flat, low_hz=2e3, mid_hz=1e3, span=10)


def test_sample_noise_by_hand():
    fit = noise.SpectrumFit(EN2, F_CN, F_CO, 0.0)
    f_sp = 500.0e3
    thermal = EN2 * F_CO * math.pi / 2
    flicker = EN2 * F_CN * (math.log(F_CO / f_sp) + 2.5)
    assert noise.sample_noise2(fit, f_sp) == pytest.approx(thermal + flicker, rel=1e-9)
    widened = EN2 * 1.5 * F_CO * math.pi / 2 + EN2 * F_CN * (math.log(1.5 * F_CO / f_sp) + 2.5)
    assert noise.sample_noise2(fit, f_sp, k_bw=1.5) == pytest.approx(widened, rel=1e-9)


# equations (17) and (18), worked by hand by bisection on paper
def test_delay_ratio_by_hand():
    assert noise.delay_ratio(1.0) == pytest.approx(0.8414, abs=5e-4)
    assert noise.delay_ratio(2.0) == pytest.approx(0.9475, abs=5e-4)
    small = 1e-4
    assert noise.delay_ratio(small) == pytest.approx(math.sqrt(2 * small), rel=0.02)


def test_bandwidth_factor_by_hand():
    k_bw, td = noise.bandwidth_factor(1.0e-6, 1.0e-6)
    assert td == pytest.approx(0.8414e-6, rel=1e-3)
    assert k_bw == pytest.approx(1.3770, rel=1e-3)
    k_bw, _ = noise.bandwidth_factor(2.0e-6, 1.0e-6)
    assert k_bw == pytest.approx(1.1108, rel=1e-3)


def test_bandwidth_factor_falls_with_slope_factor():
    steep, _ = noise.bandwidth_factor(0.2e-6, 1.0e-6)
    slow, _  = noise.bandwidth_factor(3.0e-6, 1.0e-6)
    assert steep > slow > 1.0


def test_estimate_sums_both_conversions():
    fit = noise.SpectrumFit(EN2, F_CN, F_CO, 0.0)
    tau0 = 1 / (2 * math.pi * F_CO)
    result = noise.estimate(fit, fit, to_pixel=1.5, t_t0_t2=3e-6, t_t1_t2=1.6e-6,
                            v_th=0.9, k_ramp=0.9 / (300 * tau0), gain=300)
    k_bw, _ = noise.bandwidth_factor(tau0, tau0)
    one = noise.sample_noise2(fit, 1 / 1.6e-6, k_bw)
    assert result.k_bw == pytest.approx(k_bw)
    assert result.pixel_uv == pytest.approx(1e6 * 1.5 * math.sqrt(2 * one), rel=1e-9)


# bad input
def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(noise.SpectrumError, match="cannot read"):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_empty_spectrum_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(noise.SpectrumError, match="empty"):
        noise.read_spectrum(path)


def test_garbled_spectrum_raises(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e3 4e-14\n2e3 nan-ish\n")
    with pytest.raises(noise.SpectrumError, match="not numbers"):
        noise.read_spectrum(path)


def test_nonpositive_density_raises():
    freq, psd = synthetic()
    psd[10] = -psd[10]
    with pytest.raises(noise.SpectrumError, match="positive"):
        noise.fit_spectrum(freq, psd)


def test_flat_band_without_cutoff_raises():
    freq = np.logspace(1, 5, 50)
    with pytest.raises(noise.SpectrumError):
        noise.fit_spectrum(freq, noise.model_psd(freq, EN2, F_CN, 1e9))


# shared part of a noise plot
def plot_of_two_devices():
    freq = np.logspace(2, 8, 61)
    bias = np.full(freq.size, 3e-8)
    column = np.full(freq.size, 4e-8)
    return {
        "frequency": freq,
        "onoise_spectrum": np.hypot(bias, column),
        "onoise.m.x_bias.xm_ref.msky130_fd_pr__nfet_01v8": bias,
        "onoise.m.x_bias.xm_ref.msky130_fd_pr__nfet_01v8.id": bias,
        "onoise.m.x_cmp.xm_in.msky130_fd_pr__pfet_01v8": column,
        "onoise.m.x_cmp.xm_in.msky130_fd_pr__pfet_01v8.1overf": 0.5 * column,
    }


def test_shared_fraction_known_split():
    # 3 and 4 in quadrature: the bias holds 9/25 of the power
    assert noise.shared_fraction(plot_of_two_devices(), "x_bias", 1e3) == pytest.approx(0.36, rel=1e-6)
    assert noise.shared_fraction(plot_of_two_devices(), "x_cmp", 1e3) == pytest.approx(0.64, rel=1e-6)


def test_block_fractions_keep_the_column_apart_from_the_array():
    plot = plot_of_two_devices()
    plot["onoise.m.x_array.x_cmp.xm_in.msky130_fd_pr__pfet_01v8"] = np.full(plot["frequency"].size, 0.0)
    shares = noise.block_fractions(plot, ["m.x_cmp", "m.x_bias", "m.x_array"], 1e3)
    assert shares == pytest.approx({"m.x_cmp": 0.64, "m.x_bias": 0.36, "m.x_array": 0.0}, rel=1e-6)
    with pytest.raises(noise.SpectrumError, match="no device under m.x_ramp"):
        noise.block_fractions(plot, ["m.x_ramp"], 1e3)


def test_shared_fraction_missing_instance_raises():
    with pytest.raises(noise.SpectrumError, match="no device"):
        noise.shared_fraction(plot_of_two_devices(), "x_ramp", 1e3)
    plot = plot_of_two_devices()
    del plot["onoise_spectrum"]
    with pytest.raises(noise.SpectrumError):
        noise.shared_fraction(plot, "x_bias", 1e3)
