"""ngspice runs inside command benches."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w]*)\s*=\s*({NUMBER})\s*$")
FAILURES = ("error", "fatal", "aborted", "timestep too small", "singular matrix",
            "doanalyses", "no such vector", "failed")


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist, folder):
        if not path.exists():
            raise SimulationError("missing %s" % path)
    return header, netlist, folder


def corner_param(name):
    """A corner parameter such as vdd, vddd or ibias, as a float."""
    key = "SIGNOFF_" + name.upper()
    if key not in os.environ:
        raise SimulationError("%s unset" % key)
    return float(os.environ[key])


def run(name, body, root=None):
    """Run one ngspice deck in the bench folder and return its log text.

    The deck gets the corner header and the cells first. Its .control block must
    write what the caller reads, in files under the run folder.
    """
    header, netlist, folder = environment()
    project = Path(root or os.getcwd()).resolve()
    text = "* %s\n.include %s\n.include %s\n%s\n.end\n" % (
        name, header, netlist, body.replace("$ROOT", str(project)))
    deck = folder / ("%s.sp" % name)
    deck.write_text(text)
    log = folder / ("%s.log" % name)
    notes = folder / ("%s.err" % name)
    with open(log, "w") as out, open(notes, "w") as err:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder,
                               stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    check_log(text + "\n" + notes.read_text(errors="replace"), code, name)
    return text


def check_log(text, code, name="deck"):
    """Raise when ngspice failed, however it said so."""
    if code != 0:
        raise SimulationError("%s: ngspice exited %d" % (name, code))
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("warning") or "warning:" in low:
            continue
        if any(word in low for word in FAILURES):
            raise SimulationError("%s: %s" % (name, line.strip()))


def measures(text):
    """All 'name = number' lines of a log, last value of each name."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def measure(text, name):
    found = measures(text)
    if name.lower() not in found:
        raise SimulationError("measure %s missing" % name)
    return found[name.lower()]


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Lines that start with # are notes. A
    missing, empty or garbled file raises, so a failed run never reads as data.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError("missing %s" % path)
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise SimulationError("no data in %s" % path)
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError("garbled %s: %s" % (path, error)) from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise SimulationError("garbled %s: %d names, rows of %s" %
                              (path, len(names), rows.shape))
    if not np.all(np.isfinite(rows)):
        raise SimulationError("non-finite values in %s" % path)
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def write_table(path, names, rows):
    """Write rows under a line of column names, in the form read_table reads."""
    lines = [" ".join(names)]
    lines += [" ".join("%.9g" % value for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


WRDATA = "set wr_singlescale\nset wr_vecnames\nset numdgt=12\n"
