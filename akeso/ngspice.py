# -----------------------------------------------------------------------------
# ngspice.py  Batch ngspice runs for the command benches
# -----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import numpy as np


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable output."""


# ---------------------------------------------------------------------------
# Corner and cells from signoff
# ---------------------------------------------------------------------------

def project_root():
    return pathlib.Path(__file__).resolve().parent.parent


def signoff_file(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set; run the bench through signoff")
    path = pathlib.Path(value)
    if not path.is_file():
        raise SimulationError(f"{variable} names {path}, which does not exist")
    return path


def run_folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    path = pathlib.Path(value)
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply_volts():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SimulationError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(value)


def preamble(temperature=None):
    """Corner header, an optional temperature override, the cells and the top level.

    The last .temp line wins, so a trim at 27 C inside a hot or cold corner
    writes its own after the header.
    """
    lines = [f".include {signoff_file('SIGNOFF_HEADER')}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    lines.append(f".include {signoff_file('SIGNOFF_NETLIST')}")
    lines.append(f".include {project_root() / 'spice' / 'akeso.spice'}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

FAILURES = re.compile(r"^(Error|ERROR)\b|\bfailed\b|singular matrix|[Tt]imestep too small|"
                      r"could not find a valid modelname|no such vector", re.MULTILINE)
GMIN_STEPS = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\s*$", re.MULTILINE)


def failure(log, failures=FAILURES):
    """The first sign of a failed run in a log, or None."""
    # ngspice tries dynamic gmin, true gmin and source stepping in turn for the
    # operating point. A gmin method that fails before a later one completes
    # leaves a sound solution; a failed source stepping still counts.
    if "stepping completed" in log:
        log = GMIN_STEPS.sub("", log)
    match = failures.search(log)
    return match.group(0) if match else None


def run(deck, folder, name, failures=FAILURES):
    """Runs a deck in batch and returns its log; raises on any line that failures matches."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    log += result.stdout
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}; see {log_path}")
    reported = failure(log, failures)
    if reported:
        raise SimulationError(f"ngspice reported '{reported}' on {deck_path}; see {log_path}")
    return log


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds {len(lines)} lines")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {len(header)} names against rows of another width")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path} has no column {name}; it has {', '.join(header)}")
        columns[name] = data[:, header.index(name)]
    return columns
