import os
import subprocess
from pathlib import Path

from ..paths import pdk_root

TCL = Path(__file__).parent / "tcl"
# 2020-01-01, the GDS date, so that a rebuild is byte-equal
TIMESTAMP = 1577836800


class MagicError(Exception):
    pass


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"


def run(script, env, cwd):
    full_env = dict(os.environ, **env)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
        cwd=cwd, env=full_env, capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise MagicError(f"magic {Path(script).name} exited {result.returncode}\n{log[-2000:]}")
    return log


def port_entries(model):
    entries = []
    for name in model.ports:
        if name in model.function.inputs:
            entries.append(f"{name}:input:signal")
        elif name in model.function.outputs:
            entries.append(f"{name}:output:signal")
        else:
            use = "ground" if name in ("VGND", "VNB") else "power"
            entries.append(f"{name}:inout:{use}")
    return " ".join(entries)


def gds_to_mag(model, gds, magdir):
    magdir = Path(magdir)
    magdir.mkdir(parents=True, exist_ok=True)
    target = magdir / f"{model.name}.mag"
    if target.exists():
        target.unlink()
    log = run(TCL / "gds2mag.tcl", {
        "UCTOX_CELL": model.name,
        "UCTOX_GDS": str(Path(gds).resolve()),
        "UCTOX_MAGDIR": str(magdir.resolve()),
        "UCTOX_PORTS": port_entries(model),
        "UCTOX_LEFCLASS": model.function.lef_class,
        "UCTOX_SITE": model.template.site_name,
        "UCTOX_SYMMETRY": model.template.symmetry,
        "UCTOX_TIMESTAMP": str(TIMESTAMP),
    }, cwd=magdir)
    if not target.is_file():
        raise MagicError(f"magic wrote no {target}\n{log[-2000:]}")
    labelled = {line.split()[-1] for line in target.read_text().splitlines() if line.startswith("flabel ")}
    missing = [name for name in model.ports if name not in labelled]
    if missing:
        raise MagicError(f"{target}: no label for port {' '.join(missing)}")
    return target


def mag_to_gds(cell, magdir, gds):
    """The GDS that Magic writes from a .mag, where implants and the marker grow back."""
    gds = Path(gds).resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    log = run(TCL / "mag2gds.tcl", {
        "UCTOX_CELL": cell,
        "UCTOX_MAGDIR": str(Path(magdir).resolve()),
        "UCTOX_GDS": str(gds),
    }, cwd=Path(magdir))
    if not gds.is_file():
        raise MagicError(f"magic wrote no {gds}\n{log[-2000:]}")
    return gds
