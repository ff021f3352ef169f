# ==============================================================================
# crossings.py
# Shortest benches of each block at the corner crossings
# ==============================================================================

"""Runs outside CI by `make crossings`. The supply and temperature crossings
are signoff sim runs of the locked corners with --at. The passive crossings
keep a locked corner's process, supply and temperature and swap its resistor
and capacitor models in the headers of the runs that signoff sim has just
made, the nominal one or each mismatch sample's, then run the bench's
command on each header. Every run's output is kept in build/crossings/, and
the summary lists each run's figures as printed, with the mean and sigma of
each figure over mismatch samples.
"""

import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
OUT     = ROOT / "build" / "crossings"
CONFIG  = "signoff/adc.toml"
BENCHES = ("ramp_trim", "az_loop", "startup", "offset", "noise", "conversion")
SAMPLE_WORKERS = 6

AT_CROSSINGS = {
    "ss_1v7_70c": ("ss_cold", ("vdd=1.7", "temp=70")),
    "ff_1v7_70c": ("ff_hot", ("vdd=1.7", "temp=70")),
    "ff_1v9_0c":  ("ff_hot", ("vdd=1.9", "temp=0")),
}
PASSIVE_CROSSINGS = {
    "ss_fast_passives": ("ss_cold", "low"),
    "ff_slow_passives": ("ff_hot", "high"),
}
PASSIVE_FILES = re.compile(r"(parameters_(?:res|cap)_|rescap/res_)(high|low|nom|typical)(__cap_)?(high|low|typical)?")


def swap_passives(header, level):
    def repl(match):
        first, _, joiner, _ = match.groups()
        return first + level + (joiner + level if joiner else "")
    text, count = PASSIVE_FILES.subn(repl, header)
    if count < 4:
        raise RuntimeError(f"header: {count} passive model lines found, at least 4 expected")
    return text


def sim(bench, corner, at=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for point in at:
        command += ["--at", point]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def run_folders(bench, corner):
    """The folders of signoff sim's last runs of a bench at a corner: nominal, or every sample."""
    runs = ROOT / "build" / "signoff" / f"adc.sim.{bench}" / "spec" / bench
    nominal = runs / corner
    if nominal.is_dir():
        return [nominal]
    samples = sorted(runs.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return samples


def passive_run(bench, corner, level, name):
    code, text = sim(bench, corner)
    folders = run_folders(bench, corner)
    if not folders:
        return 1, text + f"\nno run of {bench} at {corner} in build/signoff"
    missing = [str(runs) for runs in folders
               if not ((runs / "header.spice").is_file() and (runs / "cells.spice").is_file())]
    if missing:
        return 1, text + "\nno header or netlist in " + ", ".join(missing)
    corner_vdd, corner_temp = {"ss_cold": ("1.7", "0"), "ff_hot": ("1.9", "70")}[corner]

    def one(runs):
        folder = OUT / name / bench / runs.name
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(swap_passives((runs / "header.spice").read_text(), level))
        shutil.copy(runs / "cells.spice", folder / "cells.spice")
        env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                   SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                   SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner[:2], SIGNOFF_VDD=corner_vdd,
                   SIGNOFF_TEMP=corner_temp)
        return subprocess.run([sys.executable, f"benches/{bench}.py"], cwd=ROOT, env=env,
                              capture_output=True, text=True)

    # mismatch samples run side by side, one ngspice thread each
    with ThreadPoolExecutor(max_workers=SAMPLE_WORKERS) as pool:
        results = list(pool.map(one, folders))
    failed = sum(result.returncode != 0 for result in results)
    outputs = [f"# {runs.name}\n" + result.stdout + result.stderr for runs, result in zip(folders, results)]
    if len(folders) > 1:
        outputs += sample_statistics("\n".join(outputs))
    return (1 if failed else 0), "\n".join(outputs)


def sample_statistics(text):
    """Mean and sigma of each figure printed once per mismatch sample."""
    values = {}
    for name, value in re.findall(r"^\s*([a-z_0-9]+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values.setdefault(name, []).append(float(value))
        except ValueError:
            raise ValueError(f"figure {name}: {value!r} is not a number") from None
    lines = []
    for name, found in values.items():
        if len(found) >= 3:
            lines.append(f"over samples: {name}, {len(found)} values, mean {statistics.mean(found):.4g}, "
                         f"sigma {statistics.stdev(found):.4g}, from {min(found):.4g} to {max(found):.4g}")
    return lines


def bench_stream(bench):
    """One bench at every crossing, one after another, since signoff sim reuses its folder."""
    lines = []
    for name, (corner, at) in AT_CROSSINGS.items():
        code, text = sim(bench, corner, at)
        (OUT / f"{name}.{bench}.log").write_text(text)
        lines.append((name, bench, code, text))
    for name, (corner, level) in PASSIVE_CROSSINGS.items():
        code, text = passive_run(bench, corner, level, name)
        (OUT / f"{name}.{bench}.log").write_text(text)
        lines.append((name, bench, code, text))
    return lines


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    benches = sys.argv[1:] or BENCHES
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = [line for stream in pool.map(bench_stream, benches) for line in stream]
    summary = []
    failed = 0
    for name, bench, code, text in results:
        status = "ran" if code == 0 else f"FAILED (exit {code})"
        failed += code != 0
        figures = [line.strip() for line in text.splitlines()
                   if re.match(r"^\s*[a-z_0-9]+ = \S+\s*$", line) or line.startswith(("row ", f"{bench} "))]
        figures += [line for line in text.splitlines() if line.startswith("over samples: ")]
        summary.append(f"## {name} {bench}: {status}\n" + "\n".join(figures) + "\n")
    (OUT / "summary.md").write_text("\n".join(summary))
    print("\n".join(summary))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
