# ==============================================================================
# plot_curves.py
# Datasheet curves from a sign-off run's bench outputs
# ==============================================================================

"""Writes the datasheet's curves into doc/plots/ from the run folders of
`signoff run signoff/adc.toml` (build/signoff/adc/spec by default): the ramp
INL along the 1024-count window at each corner, the model's full-range
transfer deviation, and the trim law from the model bench's slope tables.
The PNG files are generated; this script is their generator.
"""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import benchlib  # noqa: E402
from kolumn import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE    = (5.0, 3.0)
DPI     = 100


def ramp_deviation(path):
    """Ramp less its best-fit line at each count of the window, in LSB."""
    rows = measure.read_wrdata(path)
    start = benchlib.RAMP_START + benchlib.LEAD_IN * measure.COUNT_S
    levels = measure.sample_counts(rows[:, 0], rows[:, 1], start, measure.FULL_COUNTS)
    index = np.arange(levels.size)
    step, offset = np.polyfit(index, levels, 1)
    return index, (levels - (offset + step * index)) / step


def ramp_inl(runs, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        index, deviation = ramp_deviation(runs / "ramp_inl" / corner / "ramp.txt")
        axes.plot(index, deviation, linewidth=0.8, label=corner)
    axes.set_xlabel("count in the 1024-count window")
    axes.set_ylabel("ramp less best-fit line (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def transfer(runs, target, corner="tt"):
    with open(runs / "model" / corner / "model_transfer.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit("plot: the model transfer is empty")
    codes = [int(row["code"]) for row in rows]
    deviation = [float(row["deviation_lsb"]) for row in rows]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(codes, deviation, linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("transfer less best-fit line (LSB)")
    axes.set_title(f"model, 1024-count window, {corner}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def trim_law(runs, target):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        parameters = json.loads((runs / "model" / corner / "model_parameters.json").read_text())
        slopes = parameters["slope_table_v_per_ms"]
        axes.plot(range(len(slopes)), slopes, linewidth=0.8, label=corner)
    axes.axhline(measure.SLOPE_TARGET * 1e-3, color="black", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("ramp slope (V/ms)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "adc" / "spec"
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    ramp_inl(runs, out / "ramp_inl.png")
    transfer(runs, out / "model_transfer.png")
    trim_law(runs, out / "trim_law.png")


if __name__ == "__main__":
    main()
