# ==============================================================================
# logic_bench.py
# Self-checking Icarus bench of adc_logic against the model
# ==============================================================================

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT        = Path(__file__).resolve().parent.parent
SOURCES     = ["rtl/timing_generator.sv", "rtl/column_capture.sv", "rtl/clock_gate.sv",
               "rtl/adc_logic.sv"]
BENCH       = "benches/logic/adc_logic_bench.sv"
TOP         = "adc_logic_bench"
FALLBACK    = ROOT / "tests" / "cases" / "logic_vectors.txt"
PARAMETERS  = ROOT / "tests" / "cases" / "model_parameters.json"
COLUMNS     = 8
CONVERSIONS = 120
SEED        = 8
MINIMUM     = 100
TIMEOUT_S   = 600

# Vector file items
NUMBER     = r"(?:\d+(?:\.\d+)?)"
TIME       = rf"(none|{NUMBER})"
CONVERSION = re.compile(r"^conversion (\d+) window ([01]) trim (\d+)$")
COLUMN     = re.compile(rf"^column (\d+) reset_ns {TIME} signal_ns {TIME} "
                        r"code (-?\d+) overflow ([01]) early ([01])$")
EDGE_NS    = 0.1

# Bench output
FIGURE   = re.compile(r"^(mismatches|conversions_checked) = (\d+)$")
MISMATCH = re.compile(r"^mismatch: \S.*$")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

def write_vectors(folder):
    """The model's vectors, or the committed file where there is no model."""
    if not (ROOT / "kolumn" / "model.py").is_file():
        return FALLBACK
    sys.path.insert(0, str(ROOT))
    model = importlib.import_module("kolumn.model")
    if not hasattr(model, "write_logic_vectors"):
        raise BenchError("kolumn.model has no write_logic_vectors")
    path = folder / "logic_vectors.txt"
    model.write_logic_vectors(path, model.load_parameters(PARAMETERS), conversions=CONVERSIONS,
                              columns=COLUMNS, seed=SEED)
    return path


def parse_time(text, where):
    if text == "none":
        return None
    # 0 is cmp high from the lead-in's first count
    value = float(text)
    offset = value % 10.0
    if value > 0.0 and (offset < EDGE_NS or offset > 10.0 - EDGE_NS):
        raise BenchError(f"{where}: time {text} ns on a clock edge")
    return value


def read_vectors(path, columns=COLUMNS):
    """Conversions of a vector file as dictionaries; any bad line is an error."""
    conversions = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip() or line.startswith("#"):
            continue
        header, entry = CONVERSION.match(line), COLUMN.match(line)
        if header:
            index, window, trim = (int(group) for group in header.groups())
            if index != len(conversions) or trim > 63:
                raise BenchError(f"{where}: conversion {index} out of order or trim out of range")
            if conversions and len(conversions[-1]["columns"]) != columns:
                raise BenchError(f"{where}: conversion {index - 1} does not have {columns} columns")
            conversions.append({"window": window, "trim": trim, "columns": []})
        elif entry:
            column = int(entry.group(1))
            if not conversions or column != len(conversions[-1]["columns"]):
                raise BenchError(f"{where}: column {column} out of order")
            code = int(entry.group(4))
            if not -1024 <= code <= 1023:
                raise BenchError(f"{where}: code {code} out of range")
            conversions[-1]["columns"].append({
                "reset_ns":  parse_time(entry.group(2), where),
                "signal_ns": parse_time(entry.group(3), where),
                "code":      code,
                "overflow":  int(entry.group(5)),
                "early":     int(entry.group(6)),
            })
        else:
            raise BenchError(f"{where}: unreadable line: {line!r}")
    if not conversions or len(conversions[-1]["columns"]) != columns:
        raise BenchError(f"{path}: no conversions, or the last one does not have {columns} columns")
    return conversions


def check_coverage(conversions):
    """The vectors hold both windows, early, overflow and a reset overflow.

    A reset overflow pins the code at 1023, so an overflow with any other
    code is the signal window's.
    """
    entries = [entry for conversion in conversions for entry in conversion["columns"]]
    wanted = {
        f"at least {MINIMUM} conversions": len(conversions) >= MINIMUM,
        "the short window":                any(c["window"] == 0 for c in conversions),
        "the long window":                 any(c["window"] == 1 for c in conversions),
        "an early capture":                any(e["early"] for e in entries),
        "a signal overflow":               any(e["overflow"] and e["code"] != 1023 for e in entries),
        "a reset overflow":                any(e["reset_ns"] is None for e in entries),
    }
    missing = [name for name, found in wanted.items() if not found]
    if missing:
        raise BenchError("vectors lack " + ", ".join(missing))


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run_icarus(folder, top, sources, *plusargs):
    """Compiles the sources and runs the top module; its stdout, or an error."""
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources],
                              cwd=ROOT, capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError("iverilog: " + (compiled.stderr.strip() or "no image"))
    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs],
                             cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish in {TIMEOUT_S} s") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise BenchError(f"vvp exited with {run.returncode}: {run.stderr.strip()}")
    return run.stdout


def parse_output(text):
    """Figures and mismatch lines of the bench; any other line is an error."""
    figures, mismatches = {}, []
    for line in text.splitlines():
        figure = FIGURE.match(line)
        if figure and figure.group(1) not in figures:
            figures[figure.group(1)] = int(figure.group(2))
        elif MISMATCH.match(line):
            mismatches.append(line)
        else:
            raise BenchError(f"unexpected bench line: {line!r}")
    if set(figures) != {"mismatches", "conversions_checked"}:
        raise BenchError("the bench did not print both figures")
    if figures["mismatches"] != len(mismatches):
        raise BenchError(f"{figures['mismatches']} mismatches counted, {len(mismatches)} printed")
    return figures, mismatches


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    vectors = write_vectors(folder)
    print(f"logic_bench: vectors from {vectors}", file=sys.stderr)
    check_coverage(read_vectors(vectors))
    figures, mismatches = parse_output(run_icarus(folder, TOP, SOURCES + [BENCH], f"+vectors={vectors}"))

    for line in mismatches:
        print(line)
    print(f"mismatches = {figures['mismatches']}")
    print(f"conversions_checked = {figures['conversions_checked']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
