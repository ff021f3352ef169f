# ==============================================================================
# noisy_dark.py
# Dark conversions under the column's own noise
# ==============================================================================

"""A dark row converts back to back on mismatch samples, without noise to
find the samples whose comparator falls back latest after the ramp reset
before the signal window, then with the column's input-referred noise in
series with the comparator input. A conversion whose signal window opens
with the comparator still high reads count 0 with its early flag.

The noise source follows the decision spectrum of the noise bench, fitted
as white plus flicker and referred to the pixel output. The bench draws its
own mismatch samples from the corner's header, because it chooses among
them.
"""

import copy
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np

import benchlib
import conversion
from benchlib import measure, spice
from kolumn import noise

ROOT            = Path(__file__).resolve().parent.parent
SAMPLES         = 32
SEEDS           = range(1, SAMPLES + 1)
CHOSEN          = 2                 # samples with the least fall back
SCREEN_CYCLES   = 3                 # the fall back is steady from the third cycle
WARM_UP         = 2
JUDGED          = 8
RUNS_EACH       = 8                 # JUDGED x RUNS_EACH noisy conversions a sample
NOISE_STEP      = 5e-9              # source points, 100 MHz bandwidth
PARALLEL        = 8
NOISE_SEED_BASE = 7919
NEVER_BACK      = -(conversion.LEAD_IN + conversion.TIMING["SIGNAL_SHORT"]) + 0.5


def load_noise_bench():
    """The noise bench's decks and fit, loaded under a name of its own."""
    spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Noise source
# ------------------------------------------------------------------------------

def input_noise(env):
    """White density (V2/Hz) and flicker corner (Hz) at the pixel output."""
    bench = load_noise_bench()
    folder = env.folder / "spectrum"
    log = spice.run(bench.decision_deck(env), folder, "t2")
    benchlib.check_array(log, "decision spectrum", benchlib.mismatch_on(env))
    freq, out = noise.read_spectrum(folder / "t2.txt")
    ac = measure.read_wrdata(folder / "ac.txt", columns=4)
    gain = np.interp(np.log(freq), np.log(ac[:, 0]), ac[:, 1])
    fit = noise.fit_open_loop(freq, out ** 2, gain, low_hz=bench.FIT_FROM_HZ, mid_hz=bench.MID_HZ,
                              span=bench.GAIN_SPAN)
    atten = bench.at_frequency(ac, 3, bench.MID_HZ)
    if not 0.1 < atten < 1.0:
        raise spice.SimulationError(f"noisy_dark: column to input attenuation of {atten:.3g}")
    return fit.en2 / atten ** 2, fit.f_cn


def noise_wave(en2, f_cn, duration, seed):
    """Gaussian noise with density en2 (1 + f_cn / f), one point every NOISE_STEP."""
    count = int(math.ceil(duration / NOISE_STEP)) + 2
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(count))
    freq = np.fft.rfftfreq(count, NOISE_STEP)
    shape = np.zeros_like(freq)
    shape[1:] = np.sqrt(en2 * (1.0 + f_cn / freq[1:]) / (2.0 * NOISE_STEP))
    return np.fft.irfft(spectrum * shape, count)


def write_noise(path, wave):
    time = NOISE_STEP * np.arange(wave.size)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([time, wave]), fmt="%.6e")


def noisy_column(noise_file):
    """The column model with a noise source between its line and the comparator."""
    text = (ROOT / "benches" / "models" / "column.spice").read_text()
    text, renamed = re.subn(r"(?m)^\.subckt column\b", ".subckt column_noisy", text)
    text, moved = re.subn(r"(?m)^X_cmp     col  ", "X_cmp     col_cmp  ", text)
    text, ended = re.subn(r"(?m)^\.ends column\b", ".ends column_noisy", text)
    if (renamed, moved, ended) != (1, 1, 1):
        raise spice.SimulationError("noisy_dark: the column model has changed shape")
    source = ("* column noise in series with the comparator input\n"
              "A_noise   %vd([col_cmp col])  column_noise\n")
    text = text.replace(".ends column_noisy", source + ".ends column_noisy")
    model = (f'.model column_noise filesource (file="{noise_file}" amploffset=[0] amplscale=[1]'
             " timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")
    return text + model


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sample_env(env, seed):
    """The corner's header with mismatch on and its own seed."""
    text = env.header.read_text()
    text, switched = re.subn(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text)
    if (switched, seeded) != (1, 1):
        raise spice.SimulationError("noisy_dark: the header has no nominal mismatch switch and seed")
    sample = copy.copy(env)
    sample.header = env.folder / "headers" / f"sample_{seed}.spice"
    sample.header.parent.mkdir(parents=True, exist_ok=True)
    sample.header.write_text(text)
    return sample


def dark_deck(env, code, cycles, noise_file=None):
    windows = (0,) * cycles
    deck = conversion.column_deck(env, code, (0,) * cycles, (0,) * cycles, windows)
    if noise_file is None:
        return deck
    deck, swapped = re.subn(r"(?m)^(\+\s+cmp\s+vdd_dut\s+vdd_dut_logic\s+0\s+)column$", r"\1column_noisy", deck)
    if swapped != 1:
        raise spice.SimulationError("noisy_dark: no column under test in the deck")
    return deck.replace("\n.end\n", "\n" + noisy_column(noise_file) + ".end\n")


def analyse(env, folder, log, cycles, first):
    benchlib.check_array(log, folder.name, mismatch=True)
    return conversion.analyse(folder, log, (0,) * cycles, env.vdd, first=first)


def screen(env, code, samples):
    """Noise-free fall back of every sample; returns (seed, margin) from the least."""
    decks = {f"screen_{seed}": dark_deck(sample, code, SCREEN_CYCLES) for seed, sample in samples.items()}
    logs = conversion.run_all(decks, env.folder, PARALLEL)
    margins = {}
    for seed in samples:
        name = f"screen_{seed}"
        cycles = analyse(samples[seed], env.folder / name, logs[name], SCREEN_CYCLES, SCREEN_CYCLES - 1)
        margins[seed] = cycles[-1]["return_margin"]
    return sorted(margins.items(), key=lambda item: item[1])


def noisy_runs(env, code, samples, en2, f_cn):
    """Noisy dark conversions of each sample given; returns their cycles by sample."""
    cycles = WARM_UP + JUDGED
    duration = conversion.stop_time((0,) * cycles) + 100e-9
    decks, plans = {}, {}
    for seed, sample in samples.items():
        for run in range(RUNS_EACH):
            name = f"noisy_{seed}_{run}"
            # relative to the deck's own folder, where ngspice runs
            write_noise(env.folder / name / "noise.txt",
                        noise_wave(en2, f_cn, duration, NOISE_SEED_BASE * seed + run))
            decks[name] = dark_deck(sample, code, cycles, "noise.txt")
            plans[name] = (seed, sample)
    logs = conversion.run_all(decks, env.folder, PARALLEL)
    results = {seed: [] for seed in samples}
    for name, (seed, sample) in plans.items():
        results[seed] += analyse(sample, env.folder / name, logs[name], cycles, WARM_UP)
    return results


def main():
    env = spice.Environment()
    code, _ = benchlib.trim_search(env, env.folder)
    conversion.compile_logic(env)
    en2, f_cn = input_noise(env)
    samples = {seed: sample_env(env, seed) for seed in SEEDS}
    ranked = screen(env, code, samples)
    chosen = [seed for seed, _ in ranked[:CHOSEN]]
    results = noisy_runs(env, code, {seed: samples[seed] for seed in chosen}, en2, f_cn)

    spice.print_figure("trim_code", code)
    spice.print_figure("noise_white_nv", 1e9 * math.sqrt(en2))
    spice.print_figure("noise_flicker_corner_hz", f_cn)
    margins = np.array([margin for _, margin in ranked])
    spice.print_figure("screen_margin_mean_counts", float(margins.mean()))
    spice.print_figure("screen_margin_sigma_counts", float(margins.std(ddof=1)))
    spice.print_figure("screen_margin_least_counts", float(margins.min()))

    early = 0
    for seed in chosen:
        cycles = results[seed]
        read_early = [cycle for cycle in cycles if cycle["early"]]
        early += len(read_early)
        # a comparator that never fell back in the cycle has no fall back to count
        back = np.array([cycle["return_margin"] for cycle in cycles
                         if cycle["return_margin"] > NEVER_BACK])
        spice.print_figure("sample_seed", seed)
        spice.print_figure("sample_screen_margin_counts", dict(ranked)[seed])
        spice.print_figure("sample_conversions", len(cycles))
        spice.print_figure("sample_early", len(read_early))
        spice.print_figure("fall_back_mean_counts", float(back.mean()))
        spice.print_figure("fall_back_sigma_counts", float(back.std(ddof=1)))
        spice.print_figure("fall_back_least_counts", float(back.min()))
        for cycle in cycles:
            spice.print_figure("noisy_code", cycle["code"])
    spice.print_figure("early_count", early)


if __name__ == "__main__":
    benchlib.run_bench("noisy_dark", main)
