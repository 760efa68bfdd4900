# ==============================================================================
# ngspice.py : batch ngspice runs for the command benches
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*?)\s*$")

# Lines that void a run. ngspice prints "Error" for syntax and solver faults and
# still exits 0 in batch mode, so the log is read as well as the exit code.
FATAL = re.compile(r"^(Error|ERROR)\b|timestep too small|singular matrix|"
                   r"could not find a valid modelname|no such vector", re.M)

# A direct Newton step of an operating point or a DC sweep point can meet a
# singular matrix, after which ngspice solves that point by gmin or source
# stepping. Such a warning is recovered when the next stepping note after it
# says completed; one followed by a failed stepping, or by none, voids the
# run.
SINGULAR = re.compile(r"singular matrix", re.I)
STEPPING = re.compile(r"stepping (completed|failed)", re.I)


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment from signoff
# ------------------------------------------------------------------------------

def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def header_and_netlist():
    """The corner header and the cell netlist that signoff wrote for this run."""
    header = Path(signoff_env("SIGNOFF_HEADER"))
    netlist = Path(signoff_env("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return header.read_text(), netlist.read_text()


def run_dir():
    path = Path(signoff_env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# One batch run
# ------------------------------------------------------------------------------

def fatal_line(text, pattern=FATAL, allowed=()):
    """The first line of TEXT that voids a run, or None. A singular-matrix
    warning that a completed gmin or source stepping follows is not one."""
    for match in pattern.finditer(text):
        end = text.find("\n", match.start())
        line = text[match.start():end if end >= 0 else len(text)]
        if any(re.search(expression, line) for expression in allowed):
            continue
        if SINGULAR.search(line):
            after = STEPPING.search(text, match.end())
            if after and after.group(1).lower() == "completed":
                continue
        return line.strip()
    return None


def run(deck, name, workdir=None, timeout=1800, allowed=()):
    """Write DECK as NAME.sp, run ngspice in batch mode and return its log.

    Raises SimulationError on a non-zero exit, a time-out or a fatal line in
    the log. ALLOWED lists regular expressions of log lines that a search
    expects (a measure that finds nothing, for example)."""
    workdir = Path(workdir) if workdir else run_dir()
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    line = fatal_line(log, allowed=allowed)
    if line is not None:
        raise SimulationError(f"{name}: '{line}' in {log_path}")
    return log


def number(name, text):
    """TEXT as a finite number, or SimulationError naming NAME."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {text}")
    return value


def figures(log, names):
    """{name: value} of the 'name = value' lines that ngspice printed for
    NAMES. Every name must appear exactly once with a finite number."""
    wanted = set(names)
    found = {}
    for line in log.splitlines():
        match = ASSIGNMENT.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        found[name] = number(name, text)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"log has no value for {', '.join(missing)}")
    return {name: found[name] for name in names}
