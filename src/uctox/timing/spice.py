"""One ngspice run in a folder of its own, and the figures that it prints."""
import os
import re
import subprocess
from pathlib import Path

from ..paths import pdk_root

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""
FIGURE = re.compile(r"^\s*([A-Za-z_][\w#.()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
MARK = re.compile(r"^uctox point (\S+)\s*$")
FAILED = re.compile(r"^\s*(\S+)\s*=\s*failed", re.IGNORECASE)
# ngspice goes on after these, so they are caught here
ERRORS = ("error", "could not find a valid modelname", "singular matrix", "timestep too small",
          "no such vector", "unknown parameter", "unknown subckt")


class SpiceError(Exception):
    pass


def models(corner):
    """The kit's continuous models of the corner's process section, and its temperature.

    The section's legacy discrete models (RF devices, vpp capacitors, SONOS and
    SRAM cells) are left out. No cell of ours uses them, and they took six of
    every model load's seconds, which ngspice paid again at each reset."""
    library = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SpiceError(f"{library}: cannot be read ({error.strerror})") from None
    section = re.search(rf"^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl\b", text, re.M | re.S)
    if section is None:
        raise SpiceError(f"{library} has no section {corner.process}")
    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words:
            continue
        included = words[1].strip('"') if len(words) > 1 else ""
        if words[0].lower() == ".param":
            lines.append(line.strip())
        elif words[0].lower() == ".include" and included.startswith("continuous/"):
            lines.append(f'.include "{library.parent / included}"')
    if not any(line.startswith(".include") for line in lines):
        raise SpiceError(f"{library}: section {corner.process} includes no continuous models")
    return lines + [f".temp {corner.temp:g}"]


def run(deck, folder, name="deck"):
    """Write deck into folder, run ngspice there, and return its printout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    printout = result.stdout
    (folder / f"{name}.out").write_text(printout)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {path}")
    for line in printout.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and not lowered.startswith("note:"):
            raise SpiceError(f"{path}: {line.strip()}")
    return printout


def figures(printout):
    """Figures printed after each `uctox point KEY` mark, as {KEY: {name: value}}."""
    points, current = {}, None
    for line in printout.splitlines():
        mark = MARK.match(line)
        if mark:
            current = points.setdefault(mark.group(1), {})
            continue
        if current is None:
            continue
        failed = FAILED.match(line)
        if failed:
            raise SpiceError(f"measure {failed.group(1)} failed at point {next(reversed(points))}")
        found = FIGURE.match(line)
        if found:
            current[found.group(1).lower()] = float(found.group(2))
    return points


def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise SpiceError(f"{where}: ngspice printed no {', '.join(missing)}")
    return [values[name] for name in names]
