# ==============================================================================
# noise.py
# Random noise estimate from stationary .noise spectra
# ==============================================================================

"""Random noise of the auto-zeroed single-slope conversion.

ngspice's .noise sees a stationary circuit, so it misses CDS and the ramp's
slope. The estimate follows "Improvement in Random Noise for Pixel-Parallel
Single-Slope ADC with Consideration of Flicker Noise Effect", sections 3 and 4:
each input-referred spectrum is reduced to a thermal floor e_n^2, a flicker
corner f_CN and a cut-off f_CO, the decision bandwidth is widened by K_bw from
its equations (17) and (18), and each sample contributes

    V_RN^2 = e_n^2 f_CO pi/2 + e_n^2 f_CN (ln(f_CO/f_SP) + b)
"""

import math
from dataclasses import dataclass

import numpy as np

from kolumn.measure import MeasureError, read_wrdata

CDS_CONSTANT  = 2.5
MIN_POINTS    = 8
MAX_LOG_ERROR = 0.5


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class SpectrumFit:
    en2:  float    # thermal floor, V^2/Hz
    f_cn: float    # flicker corner, Hz
    f_co: float    # cut-off, Hz
    rms_log_error: float


# ------------------------------------------------------------------------------
# Spectrum input
# ------------------------------------------------------------------------------

def check_spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd  = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or psd.shape != freq.shape:
        raise SpectrumError("spectrum: frequency and density differ in shape")
    if freq.size < MIN_POINTS:
        raise SpectrumError(f"spectrum: {freq.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise SpectrumError("spectrum: a value is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise SpectrumError("spectrum: frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise SpectrumError("spectrum: densities must be positive")
    return freq, psd


def read_spectrum(path, column=1):
    """Frequency and a density column of an ngspice wrdata file."""
    try:
        rows = read_wrdata(path, columns=column + 1)
    except MeasureError as error:
        raise SpectrumError(f"spectrum: {error}") from None
    return check_spectrum(rows[:, 0], rows[:, column])


# ------------------------------------------------------------------------------
# Fit of e_n^2, f_CN and f_CO
# ------------------------------------------------------------------------------

def model_psd(freq, en2, f_cn, f_co):
    freq = np.asarray(freq, dtype=float)
    return en2 * (1.0 + f_cn / freq) / (1.0 + (freq / f_co) ** 2)


def _fit_at_cutoff(freq, psd, f_co):
    # With f_CO fixed, psd * (1 + (f/f_CO)^2) = en2 + (en2 f_CN)/f is linear;
    # rows are scaled to relative error.
    rolloff = 1.0 + (freq / f_co) ** 2
    scale   = 1.0 / (psd * rolloff)
    design  = np.column_stack([scale, scale / freq])
    (en2, flicker), *_ = np.linalg.lstsq(design, np.ones_like(freq), rcond=None)
    en2     = max(en2, 1e-300)
    flicker = max(flicker, 0.0)
    model   = model_psd(freq, en2, flicker / en2, f_co)
    error   = math.sqrt(float(np.mean(np.log(model / psd) ** 2)))
    return en2, flicker / en2, error


def fit_spectrum(freq, psd):
    """Least-squares fit of the three-parameter density, in log error."""
    freq, psd = check_spectrum(freq, psd)

    # coarse grid
    grid   = np.logspace(math.log10(freq[0]), math.log10(freq[-1]) + 1, 121)
    errors = [_fit_at_cutoff(freq, psd, f_co)[2] for f_co in grid]
    best   = int(np.argmin(errors))

    # golden-section refinement on log f_CO
    low  = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left  = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _fit_at_cutoff(freq, psd, math.exp(left))[2] < _fit_at_cutoff(freq, psd, math.exp(right))[2]:
            high = right
        else:
            low = left
    f_co = math.exp(0.5 * (low + high))
    en2, f_cn, error = _fit_at_cutoff(freq, psd, f_co)

    if f_co >= freq[-1]:
        raise SpectrumError("spectrum: no cut-off inside the analysed band")
    check_fit(error)
    return SpectrumFit(en2, f_cn, f_co, error)


def check_fit(error):
    if error > MAX_LOG_ERROR:
        raise SpectrumError(f"spectrum: fit error {error:.2f} in log density is too large")


def cutoff(freq, gain, mid_hz):
    """Frequency above mid_hz where the gain falls 3 dB below its value there."""
    freq, gain = check_spectrum(freq, gain)
    log_freq = np.log(freq)
    level = float(np.interp(math.log(mid_hz), log_freq, gain)) / math.sqrt(2.0)
    above = np.nonzero((freq > mid_hz) & (gain < level))[0]
    if above.size == 0 or above[0] == 0:
        raise SpectrumError("gain: no cut-off inside the analysed band")
    i = above[0]
    share = (gain[i - 1] - level) / (gain[i - 1] - gain[i])
    return float(math.exp(log_freq[i - 1] + share * (log_freq[i] - log_freq[i - 1])))


def fit_open_loop(freq, out_psd, gain, *, low_hz, mid_hz, span):
    """Fit of an open-loop output spectrum, with the stage's own cut-off.

    The output density is referred to the input by the gain at each
    frequency, and e_n^2 and f_CN are fitted where the gain is within span of
    its mid-band value. f_CO is the gain's -3 dB point. Where the flicker
    corner lies near the cut-off, a three-parameter fit of the output density
    cannot tell them apart.
    """
    freq, out_psd = check_spectrum(freq, out_psd)
    gain = np.asarray(gain, dtype=float)
    f_co = cutoff(freq, gain, mid_hz)
    floor = float(np.interp(math.log(mid_hz), np.log(freq), gain)) / span
    start = int(np.searchsorted(freq, low_hz))
    band = np.zeros(freq.size, dtype=bool)
    band[start:] = np.cumprod(gain[start:] >= floor).astype(bool)
    freq_in, psd_in = check_spectrum(freq[band], out_psd[band] / gain[band] ** 2)
    en2, f_cn, error = _fit_at_cutoff(freq_in, psd_in, math.inf)
    check_fit(error)
    return SpectrumFit(en2, f_cn, f_co, error)


# ------------------------------------------------------------------------------
# Non-stationary bandwidth, equations (17) and (18)
# ------------------------------------------------------------------------------

def delay_ratio(slope_factor):
    """td/tau0 from (1 - td/tau0) exp(td/tau0) = exp(-t0/tau0)."""
    if not slope_factor > 0 or not math.isfinite(slope_factor):
        raise ValueError(f"slope factor t0/tau0 must be positive, not {slope_factor}")
    target = math.exp(-slope_factor)
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if (1.0 - middle) * math.exp(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def bandwidth_factor(t0, tau0):
    """K_bw = coth((t0 + td) / (2 tau0)) and td, for t0 and tau0 in seconds."""
    if not tau0 > 0:
        raise ValueError(f"tau0 must be positive, not {tau0}")
    td = delay_ratio(t0 / tau0) * tau0
    return 1.0 / math.tanh((t0 + td) / (2.0 * tau0)), td


def slope_time(v_th, k_ramp, gain):
    """t0 = V_th / (K_ramp G)."""
    if not (v_th > 0 and k_ramp > 0 and gain > 0):
        raise ValueError("V_th, K_ramp and G must all be positive")
    return v_th / (k_ramp * gain)


# ------------------------------------------------------------------------------
# Sample noise and the estimate
# ------------------------------------------------------------------------------

def sample_noise2(fit, f_sp, k_bw=1.0, b=CDS_CONSTANT):
    """V_RN^2 of one sample, with the cut-off widened by K_bw."""
    if not f_sp > 0:
        raise ValueError(f"f_SP must be positive, not {f_sp}")
    f_co = k_bw * fit.f_co
    thermal = fit.en2 * f_co * math.pi / 2.0
    flicker = fit.en2 * fit.f_cn * (math.log(f_co / f_sp) + b)
    return thermal + max(flicker, 0.0)


def device_densities(vectors):
    """Each device's total output density from an ngspice noise plot.

    A device's components (.id, .1overf, _thermal ...) are vectors whose name
    extends the device's own, and are left out.
    """
    names = [name for name in vectors
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(other != name and name.startswith((other + ".", other + "_")) for other in names):
            continue
        totals[name] = np.asarray(vectors[name], dtype=float)
    if not totals:
        raise SpectrumError("noise plot: no device densities")
    return totals


def shared_fraction(vectors, instance, low_hz):
    """Share of the output noise power above low_hz that comes from one instance's devices."""
    try:
        freq  = np.asarray(vectors["frequency"], dtype=float)
        total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    except KeyError as error:
        raise SpectrumError(f"noise plot: no vector {error}") from None
    freq, total = check_spectrum(freq, total)
    marker = f".{instance.lower()}."
    devices = device_densities(vectors)
    chosen = [density for name, density in devices.items() if marker in name.lower()]
    if not chosen:
        raise SpectrumError(f"noise plot: no device of {instance}")
    band = freq >= low_hz
    if np.count_nonzero(band) < 2:
        raise SpectrumError("noise plot: fewer than 2 points in the band")
    shared = sum(density[band] ** 2 for density in chosen)
    return float(np.trapezoid(shared, freq[band]) / np.trapezoid(total[band] ** 2, freq[band]))


def block_fractions(vectors, paths, low_hz):
    """Share of the output noise power above low_hz from each instance path.

    A path such as m.x_cmp holds the devices whose names begin with it, so
    the column's own comparator is kept apart from m.x_array.x_cmp.
    """
    try:
        freq  = np.asarray(vectors["frequency"], dtype=float)
        total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    except KeyError as error:
        raise SpectrumError(f"noise plot: no vector {error}") from None
    freq, total = check_spectrum(freq, total)
    band = freq >= low_hz
    if np.count_nonzero(band) < 2:
        raise SpectrumError("noise plot: fewer than 2 points in the band")
    whole = np.trapezoid(total[band] ** 2, freq[band])
    devices = device_densities(vectors)
    shares = {}
    for path in paths:
        chosen = [density for name, density in devices.items()
                  if name.lower().startswith(f"onoise.{path.lower()}.")]
        if not chosen:
            raise SpectrumError(f"noise plot: no device under {path}")
        shares[path] = float(np.trapezoid(sum(density[band] ** 2 for density in chosen), freq[band]) / whole)
    return shares


def ramp_noise2(freq, current_psd, capacitance, duration):
    """Variance of the ramp voltage after integrating current noise over duration."""
    freq, current_psd = check_spectrum(freq, current_psd)
    if not (capacitance > 0 and duration > 0):
        raise ValueError("capacitance and duration must be positive")
    window = (np.sin(np.pi * freq * duration) / (np.pi * freq)) ** 2
    return float(np.trapezoid(current_psd * window, freq)) / capacitance ** 2


@dataclass(frozen=True)
class NoiseEstimate:
    pixel_uv:        float   # with digital CDS, T1 and T2
    pixel_no_dcds_uv: float  # auto-zero sample T0 with T2
    k_bw:            float
    td_s:            float
    t0_s:            float
    tau0_s:          float


def estimate(fit_t0, fit_t2, *, to_pixel, t_t0_t2, t_t1_t2, v_th, k_ramp, gain,
             ramp_pixel2=0.0, b=CDS_CONSTANT):
    """Pixel-output noise from the auto-zero and decision spectra.

    fit_t0 and fit_t2 are input-referred at the comparator input; to_pixel
    multiplies a voltage there into one at the pixel output. ramp_pixel2 is the
    ramp term, already at the pixel output, for both conversions together.
    """
    if not to_pixel > 0:
        raise ValueError("to_pixel must be positive")
    if not (t_t1_t2 > 0 and t_t0_t2 > t_t1_t2):
        raise ValueError("sample times must satisfy T0 < T1 < T2")
    tau0 = 1.0 / (2.0 * math.pi * fit_t2.f_co)
    t0   = slope_time(v_th, k_ramp, gain)
    k_bw, td = bandwidth_factor(t0, tau0)

    decision   = sample_noise2(fit_t2, 1.0 / t_t1_t2, k_bw, b)
    with_dcds  = 2.0 * decision
    auto_zero  = sample_noise2(fit_t0, 1.0 / t_t0_t2, 1.0, b)
    decision_a = sample_noise2(fit_t2, 1.0 / t_t0_t2, k_bw, b)
    no_dcds    = auto_zero + decision_a

    pixel    = math.sqrt(with_dcds * to_pixel ** 2 + ramp_pixel2)
    pixel_nd = math.sqrt(no_dcds * to_pixel ** 2 + ramp_pixel2 / 2.0)
    return NoiseEstimate(pixel * 1e6, pixel_nd * 1e6, k_bw, td, t0, tau0)
