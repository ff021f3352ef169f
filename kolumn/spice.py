# ==============================================================================
# spice.py
# Deck assembly and ngspice runs for command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

# twelve digits, so that wrdata gives every time step its own time
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n"
FIGURE    = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


class Environment:
    """What signoff hands a command bench, read from the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header  = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder  = Path(environ["SIGNOFF_DIR"])
        self.corner  = environ["SIGNOFF_CORNER"]
        self.process = environ["SIGNOFF_PROCESS"]
        self.vdd     = float(environ["SIGNOFF_VDD"])
        self.temp    = float(environ["SIGNOFF_TEMP"])
        self.root    = Path.cwd()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def header_at(header_text, temp=None, vdd=None):
    """The corner header with its temperature and supply replaced."""
    text = header_text
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
        if count != 1:
            raise SimulationError("header: expected one .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise SimulationError("header: expected one .param vdd line")
    return text


def write_spiceinit(folder):
    """The folder's .spiceinit, written once and swapped in whole.

    Runs started together in one folder read it as they start. Rewriting it
    in place left one of them reading it half written, and that run went on
    without ngbehavior=hsa and gave another circuit.
    """
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    staged = folder / f".spiceinit.{os.getpid()}"
    staged.write_text(SPICEINIT)
    os.replace(staged, path)


def run(deck_text, folder, name):
    """Write a deck into folder and run ngspice on it in batch mode; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log  = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    check_log(text, f"{folder / name}.log", result.returncode)
    return text


def start(deck_text, folder, name):
    """Like run, but returns the running process; finish() collects it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck_text)
    handle = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return process, handle, folder / f"{name}.log"


def finish(started):
    process, handle, log = started
    code = process.wait()
    handle.close()
    text = log.read_text(errors="replace")
    check_log(text, str(log), code)
    return text


def check_log(text, where, code):
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}; see {where}")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "simulation(s) aborted" in lower or "fatal" in lower:
            raise SimulationError(f"ngspice: {line.strip()}; see {where}")
        if "timestep too small" in lower or "singular matrix" in lower and "error" in lower:
            raise SimulationError(f"ngspice: {line.strip()}; see {where}")


def values(text, prefix):
    """Numbers echoed as 'prefix name value' lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == prefix:
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise SimulationError(f"unparsed value line: {line.strip()}") from None
    return found


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no value for " + ", ".join(missing))
    return [found[name] for name in names]


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file (one real plot) by name."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count  = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise SimulationError(f"{path}: no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise SimulationError(f"{path}: complex plots are not read")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise SimulationError(f"{path}: unparsed variable line: {line.strip()}")
        names.append(words[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SimulationError(f"{path}: no values section")
    numbers = []
    for line in lines[index + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise SimulationError(f"{path}: unparsed value line: {line.strip()}") from None
    if len(names) != count or len(numbers) != count * points:
        raise SimulationError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    return {name: numbers[offset::count] for offset, name in enumerate(names)}


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
