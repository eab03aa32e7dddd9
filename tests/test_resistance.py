"""The resistance study's reading of Magic's netlists and of ngspice's printout."""
from dataclasses import replace
from pathlib import Path

import pytest

from uctox.cell import corners, model
from uctox.views import resistance

PORTS = "A VGND VNB VPB VPWR Y"
DEVICES = """X0 VPWR A.t1 Y VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2394 pd=1.99 as=0.2394 ps=1.99 w=1.71 l=0.5
X1 VGND A.t0 Y VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.077 pd=0.83 as=0.077 ps=0.83 w=0.55 l=0.5
"""
RESISTORS = """R0 A A.n0 164.424
R1 A.n0 A.t1 148.457
R2 A.n0 A.t0 53.0205
R3 Y Y.n0 117.082
"""
CAPACITORS = """C0 A Y 1.00203f
C1 A VNB 0.95352f $ **FLOATING
"""


def netlist(body=DEVICES + RESISTORS + CAPACITORS, name="uctox_hv__inv_1"):
    return f"* NGSPICE file created from {name}.ext\n\n.subckt {name} {PORTS}\n{body}.ends\n"


def lumped(body=CAPACITORS):
    devices = DEVICES.replace("A.t1", "A").replace("A.t0", "A")
    return resistance.parse(netlist(devices + body), "lumped")


def test_netlist_is_read_with_units_and_continuations():
    text = netlist(DEVICES.replace(" w=1.71", "\n+ w=1.71") + RESISTORS + CAPACITORS)
    found = resistance.parse(text, "test")
    assert found.name == "uctox_hv__inv_1" and " ".join(found.ports) == PORTS
    assert [device.nodes for device in found.devices][0] == ("VPWR", "A.t1", "Y", "VPB")
    assert "w=1.71" in found.devices[0].parameters
    assert [element.value for element in found.resistors][:2] == [164.424, 148.457]
    assert found.capacitors[0].value == pytest.approx(1.00203e-15)
    assert resistance.number("2.5k", "test") == 2500 and resistance.number("3MEG", "test") == 3e6


@pytest.mark.parametrize("text, message", [
    ("", "no whole subcircuit"),
    (netlist().replace(".ends\n", ""), "no whole subcircuit"),
    (netlist(RESISTORS), "holds no device"),
    (netlist(DEVICES + "R9 A A.n0\n"), "unparsed line"),
    (netlist(DEVICES + "R9 A A.n0 12x\n"), "is not a value"),
    (netlist(DEVICES + ".option scale=1e-6\n"), "unparsed line"),
    (netlist(DEVICES + "X9 A Y sky130_fd_pr__nfet_g5v0d10v5 w=1\n"), "unparsed device line"),
    (netlist() + "R9 A Y 1\n", "outside the subcircuit"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(resistance.ResistanceError, match=message):
        resistance.parse(text, "test")


def test_gate_network_counts_and_follows_the_resistors():
    found = resistance.gate_network(resistance.parse(netlist(), "test"), {"A"})
    assert found["A"]["count"] == 3
    assert found["A"]["total_ohm"] == pytest.approx(164.424 + 148.457 + 53.0205)
    assert found["A"]["farthest_ohm"] == pytest.approx(164.424 + 148.457)
    assert found["A"]["gates"] == 2


def test_netlist_without_gate_resistors_fails():
    text = netlist(DEVICES.replace("A.t1", "A").replace("A.t0", "A") + "R3 Y Y.n0 117.082\n" + CAPACITORS)
    with pytest.raises(resistance.ResistanceError, match="no resistor on input A"):
        resistance.gate_network(resistance.parse(text, "test"), {"A"})
    with pytest.raises(resistance.ResistanceError, match="not reached from pin A"):
        resistance.gate_network(resistance.parse(netlist(DEVICES + "R0 A A.n0 10\n"), "test"), {"A"})
    with pytest.raises(resistance.ResistanceError, match="no gate on input A is behind"):
        resistance.gate_network(lumped(CAPACITORS + "R0 A A.n0 10\n"), {"A"})


def test_stand_in_takes_the_capacitors_of_the_lumped_run():
    resistive = resistance.parse(netlist(DEVICES + RESISTORS + "C7 A.t1 VNB 2f\n" + CAPACITORS), "magic")
    made = resistance.stand_in(resistive, lumped(), lumped())
    assert [(element.name, element.nodes) for element in made.capacitors] == [("C0", ("A", "VNB")), ("C1", ("A", "Y"))]
    assert made.resistors == resistive.resistors

    with pytest.raises(resistance.ResistanceError, match="C-only run, .* in build/extracted"):
        resistance.stand_in(resistive, lumped(), lumped(CAPACITORS.replace("1.00203f", "1.1f")))
    with pytest.raises(resistance.ResistanceError, match="other devices"):
        resistance.stand_in(resistive, lumped(), replace(lumped(), devices=()))
    with pytest.raises(resistance.ResistanceError, match="has ports"):
        resistance.stand_in(replace(resistive, ports=("A", "Y")), lumped(), lumped())
    stray = lumped(CAPACITORS + "C2 A n_floating 1f\n")
    with pytest.raises(resistance.ResistanceError, match="no node n_floating"):
        resistance.stand_in(resistive, stray, stray)


def test_gate_only_shorts_every_other_net():
    found = resistance.gate_only(resistance.parse(netlist(), "test"), {"A"})
    assert [element.name for element in found.resistors] == ["R0", "R1", "R2"]
    assert resistance.text_of(found, "test").count("Y.n0") == 0


def test_magic_version_and_its_absence():
    assert resistance.version("\nMagic 8.3 revision 629 - Compiled on ...\n") == "8.3.629"
    with pytest.raises(resistance.ResistanceError, match="no version"):
        resistance.version("Starting magic under Tcl interpreter\n")


@pytest.fixture(scope="module")
def one_point():
    cell_model = model.load("uctox_hv__inv_1")
    corner = corners.by_name("tt_025C_3v30")
    netlists = [(name, Path(f"/nowhere/{name}.spice")) for name in ("uctox_hv__inv_1", "uctox_hv__inv_1_rc")]
    return corner, resistance.bench(cell_model, corner, netlists)


def test_bench_holds_one_point_and_each_netlist_once(one_point):
    _, (text, variants, _, load) = one_point
    lines = text.splitlines()
    assert lines[0].startswith("* gate resistance study of uctox_hv__inv_1")
    assert [line for line in lines if line.startswith(".include") and "nowhere" in line] == [
        '.include "/nowhere/uctox_hv__inv_1.spice"', '.include "/nowhere/uctox_hv__inv_1_rc.spice"']
    assert len([line for line in lines if "models_fet.spice" in line]) == 1
    assert [line for line in lines if line.startswith("echo uctox point")] == ["echo uctox point 0_0"]
    assert f"alterparam load={load * 1e-12:.6g}" in lines and load == 0.016
    assert [variant.name for variant, _ in variants] == ["uctox_hv__inv_1", "uctox_hv__inv_1_rc"]


def printout(variants, skip=None):
    lines = ["uctox point 0_0"]
    for _, made in variants:
        for copy in made:
            for input_edge, edge in copy.edges:
                names = [f"d_{edge}_{copy.tag}", f"t_{edge}_{copy.tag}"]
                names += [f"q_in_{input_edge}_v{copy.tag}_{port}" for port in ("vpb", "vpwr", copy.arc.pin.lower())]
                lines += [f"{name} = 1.5e-10" for name in names if name != skip]
    return "\n".join(lines) + "\n"


def test_delays_are_read_for_each_netlist(one_point):
    corner, (_, variants, timing, load) = one_point
    found = resistance.delays(printout(variants), variants, corner, timing, load)
    assert found["uctox_hv__inv_1_rc"] == {("A", "Y", "cell_rise"): 0.15, ("A", "Y", "cell_fall"): 0.15}


def test_missing_or_garbled_printout_fails(one_point):
    corner, (_, variants, timing, load) = one_point
    with pytest.raises(resistance.ResistanceError, match="printed nothing"):
        resistance.delays("", variants, corner, timing, load)
    tag = variants[1][1][0].tag
    with pytest.raises(resistance.ResistanceError, match=f"printed no d_fall_{tag}"):
        resistance.delays(printout(variants, skip=f"d_fall_{tag}"), variants, corner, timing, load)
    garbled = printout(variants).replace(f"d_fall_{tag} = 1.5e-10", f"d_fall_{tag} = failed")
    with pytest.raises(resistance.ResistanceError, match="failed"):
        resistance.delays(garbled, variants, corner, timing, load)


def test_bench_must_agree_with_the_liberty():
    liberty = {("A", "Y", "cell_rise"): 0.15498, ("A", "Y", "cell_fall"): 0.1552}
    resistance.agree({("A", "Y", "cell_rise"): 0.1549787, ("A", "Y", "cell_fall"): 0.1552032}, liberty, "lib")
    with pytest.raises(resistance.ResistanceError, match="cell_fall: 0.1556 ns on the bench"):
        resistance.agree({("A", "Y", "cell_rise"): 0.15498, ("A", "Y", "cell_fall"): 0.1556}, liberty, "lib")
    with pytest.raises(resistance.ResistanceError, match="the bench times"):
        resistance.agree({("A", "Y", "cell_rise"): 0.15498}, liberty, "lib")


def test_magic_resolves_the_gate_of_the_built_inv_8(tmp_path):
    """Magic's own run on the built layout, under a second."""
    cell = "uctox_hv__inv_8"
    lumped_text, magic_text, version = resistance.extract(cell, tmp_path)
    reference = resistance.parse((resistance.BUILD / "extracted" / f"{cell}.spice").read_text(), "extracted")
    made = resistance.stand_in(resistance.parse(magic_text, "magic"), resistance.parse(lumped_text, "lumped"),
                               reference)
    found = resistance.gate_network(made, {"A"})
    assert found["A"]["count"] > 0 and found["A"]["gates"] == 16
    assert version.startswith("8.")
