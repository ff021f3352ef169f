# ==============================================================================
# logic_flow.py
# Routed adc_logic: violations, slacks and derates
# ==============================================================================

import fcntl
import hashlib
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = ROOT / "build" / "flow"
RESULTS  = WORK / "results" / "sky130hd" / "adc_logic" / "base"
REPORTS  = WORK / "reports" / "sky130hd" / "adc_logic" / "base"
LOGS     = WORK / "logs" / "sky130hd" / "adc_logic" / "base"
MANIFEST = WORK / "inputs.sha256"
LOCK     = ROOT / "build" / "flow.lock"
CORNERS  = ("slow", "fast")
CLOCK    = "clk"

FLOW_TIMEOUT_S = 40 * 60

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

def flow_inputs(root=ROOT):
    """Every file whose change calls for a new flow run, relative to the root."""
    files = sorted((root / "rtl").glob("*.sv")) + sorted((root / "flow").glob("*"))
    return [path.relative_to(root).as_posix() for path in files if path.is_file()]


def digest(root, names):
    lines = []
    for name in names:
        lines.append(f"{hashlib.sha256((root / name).read_bytes()).hexdigest()}  {name}")
    return "\n".join(lines) + "\n"


def is_fresh(root=ROOT, manifest=MANIFEST):
    """True when build/flow holds a finished run of exactly the current inputs."""
    if not manifest.is_file():
        return False
    return manifest.read_text() == digest(root, flow_inputs(root))


def run_flow():
    """flow/run.sh in a session of its own, so that a time-out stops all of it."""
    process = subprocess.Popen(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               start_new_session=True)

    def stop(*_):
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()

    previous = signal.signal(signal.SIGTERM, lambda *_: (stop(), sys.exit(1)))
    try:
        _, errors = process.communicate(timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        stop()
        raise FlowError(f"flow/run.sh ran out of {FLOW_TIMEOUT_S} s") from error
    finally:
        signal.signal(signal.SIGTERM, previous)
    if process.returncode != 0:
        raise FlowError(f"flow/run.sh failed ({process.returncode}):\n{errors[-3000:]}")


def ensure_flow():
    """Runs flow/run.sh unless its results are fresh; one run at a time."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if is_fresh():
            print("flow: results in build/flow are fresh, not run again", file=sys.stderr)
            return
        start = time.monotonic()
        run_flow()
        if not is_fresh():
            raise FlowError("flow/run.sh left no manifest of the current inputs")
        print(f"flow: finished in {time.monotonic() - start:.0f} s", file=sys.stderr)


def read_required(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------------------
# Report parsers
# ------------------------------------------------------------------------------

def corner_sections(text):
    """Sections of the corner report, by the title after '=='."""
    sections = {}
    title = None
    for line in text.splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in sections:
                raise FlowError(f"corner report: section '{title}' appears twice")
            sections[title] = []
        elif title is not None:
            sections[title].append(line)
    return sections


def _table_rows(lines, where, header):
    """Rows of one OpenSTA table, every other line being its header or rule."""
    rows = []
    seen_header = False
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if re.fullmatch(header, stripped):
            seen_header = True
            continue
        rows.append(stripped)
    if not seen_header:
        raise FlowError(f"{where}: no table header")
    if not rows:
        raise FlowError(f"{where}: the table is empty")
    return rows


def parse_group_slacks(lines, where):
    """Worst slack of each path group from report_checks -format slack_only."""
    slacks = {}
    for row in _table_rows(lines, where, r"Group\s+Slack"):
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row)
        if not match:
            raise FlowError(f"{where}: unparsed line '{row}'")
        slacks[match.group(1)] = float(match.group(2))
    return slacks


def parse_clock_period(lines, clock=CLOCK):
    """Period of one clock from report_clock_properties."""
    periods = {}
    for row in _table_rows(lines, "clocks", r"Clock\s+Period\s+Waveform"):
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+\(propagated\))?", row)
        if not match:
            raise FlowError(f"clocks: unparsed line '{row}'")
        periods[match.group(1)] = float(match.group(2))
    if clock not in periods:
        raise FlowError(f"clocks: no clock {clock}")
    return periods[clock]


def parse_corner_report(text, corners=CORNERS):
    """Clock period and worst setup and hold slack of each corner."""
    sections = corner_sections(text)
    if "clocks" not in sections:
        raise FlowError("corner report: no clocks section")
    figures = {"clock_period_ns": parse_clock_period(sections["clocks"])}
    for corner in corners:
        for check in ("setup", "hold"):
            title = f"{corner} {check}"
            if title not in sections:
                raise FlowError(f"corner report: no section '{title}'")
            slacks = parse_group_slacks(sections[title], title)
            figures[f"{check}_slack_{corner}_ns"] = min(slacks.values())
    return figures


def parse_derate_pct(sdc_text):
    """Smaller of the early and late derates in percent, from write_sdc output."""
    early, late = [], []
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate((?:\s+-(?:cell_delay|net_delay|cell_check|data|clock|rise|fall))*)"
                             rf"\s+-(early|late)\s+({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"derate: unparsed line '{line.strip()}'")
        (early if match.group(2) == "early" else late).append(float(match.group(3)))
    if not early or not late:
        raise FlowError("derate: the SDC sets no early and late derate")
    return 100.0 * min(min(1.0 - value for value in early), min(value - 1.0 for value in late))


def parse_route_violations(metrics):
    """Detailed-route DRC count plus nets that break the antenna rule."""
    figures = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowError(f"route metrics: no {key}")
        value = metrics[key]
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        figures[key] = value
    return sum(figures.values())


def parse_core_area(metrics):
    key = "finish__design__core__area"
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or not value > 0:
        raise FlowError(f"final metrics: {key} is {value!r}")
    return float(value)


def parse_columns(netlist_text):
    """Width of the cmp port of the routed netlist."""
    found = re.findall(r"^\s*input\s*\[(\d+):(\d+)\]\s*cmp\s*;", netlist_text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"netlist: {len(found)} declarations of a cmp bus")
    high, low = (int(value) for value in found[0])
    if low != 0:
        raise FlowError(f"netlist: cmp[{high}:{low}] does not start at 0")
    return high + 1


def read_metrics(path):
    try:
        return json.loads(read_required(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures():
    corners = parse_corner_report(read_required(REPORTS / "6_corners.rpt"))
    return {
        "route_violations":    parse_route_violations(read_metrics(LOGS / "5_2_route.json")),
        "clock_period_ns":     corners["clock_period_ns"],
        "derate_pct":          parse_derate_pct(read_required(RESULTS / "6_final.sdc")),
        "setup_slack_slow_ns": corners["setup_slack_slow_ns"],
        "hold_slack_slow_ns":  corners["hold_slack_slow_ns"],
        "setup_slack_fast_ns": corners["setup_slack_fast_ns"],
        "hold_slack_fast_ns":  corners["hold_slack_fast_ns"],
        "core_area_um2":       parse_core_area(read_metrics(LOGS / "6_report.json")),
        "columns":             parse_columns(read_required(RESULTS / "6_final.v")),
    }


def keep_reports(folder):
    """Copies the reports the figures came from into the run folder."""
    if not folder:
        return
    target = Path(folder)
    target.mkdir(parents=True, exist_ok=True)
    for path in (REPORTS / "6_corners.rpt", RESULTS / "6_final.sdc", LOGS / "5_2_route.json",
                 LOGS / "6_report.json", WORK / "flow.log"):
        if path.is_file():
            shutil.copy2(path, target / path.name)


def main():
    ensure_flow()
    found = figures()
    keep_reports(os.environ.get("SIGNOFF_DIR"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


def run_bench(name, body):
    try:
        body()
    except (FlowError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench("logic_flow", ensure_flow if sys.argv[1:] == ["--build"] else main)
