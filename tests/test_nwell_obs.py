"""Our LEF writer against Magic's `lef write -hide` on the nwell obstruction."""
import os
import subprocess
from pathlib import Path

import pytest
import yaml

from lefread import obstructions
from uctox.cell import model
from uctox.draw import lef, layout, magic

CASES = Path(__file__).parent / "cases" / "nwell"


def overlaps(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def both_abstracts(case, workdir):
    data = yaml.safe_load((CASES / case).read_text())
    cell = model.load(data["cell"], template_override=data["template"])
    gds = workdir / f"{cell.name}.gds"
    drawn = layout.draw(cell)
    layout.to_gds(drawn, gds)
    ours = lef.write(cell, gds)
    magic.gds_to_mag(cell, gds, workdir)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magic.magicrc()), str(Path(__file__).parent / "magic_lef.tcl")],
        env=dict(os.environ, UCTOX_CELL=cell.name, UCTOX_MAGDIR=str(workdir)),
        capture_output=True, text=True, stdin=subprocess.DEVNULL,
    )
    written = workdir / f"{cell.name}.lef"
    assert result.returncode == 0 and written.is_file(), f"magic wrote no LEF\n{result.stdout[-1500:]}"
    return ours, written.read_text(), drawn.shapes["nwell"]


def magic_nwell(text, drawn_nwell):
    """Magic 8.3.629 writes every unlabelled tile of the well plane under
    LAYER nwell, the pwell it grows around a p-tap too, so only the tiles that
    lie on drawn nwell are nwell obstructions."""
    return [rect for rect in obstructions(text, "nwell") if any(overlaps(rect, well) for well in drawn_nwell)]


@pytest.mark.parametrize("case", ["three_sides.yaml", "just_inside.yaml"])
def test_nwell_obstruction_matches_magic(case, tmp_path):
    ours, theirs, drawn_nwell = both_abstracts(case, tmp_path)
    assert obstructions(ours, "nwell") == magic_nwell(theirs, drawn_nwell), \
        f"nwell OBS differs from Magic's lef write -hide for {case}"


def test_three_sides_case_sticks_out():
    data = yaml.safe_load((CASES / "three_sides.yaml").read_text())
    assert data["template"]["nwell"]["side_overhang"] > 0 and data["template"]["nwell"]["top_overhang"] > 0


def test_three_sides_writes_the_whole_nwell(tmp_path):
    ours, theirs, drawn_nwell = both_abstracts("three_sides.yaml", tmp_path)
    assert obstructions(ours, "nwell") == [(-190, 1515, 1150, 4260)]


def test_just_inside_writes_no_nwell_obstruction(tmp_path):
    ours, theirs, drawn_nwell = both_abstracts("just_inside.yaml", tmp_path)
    assert obstructions(theirs, "nwell") == [] and obstructions(ours, "nwell") == []
