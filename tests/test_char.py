import json
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from netlists import from_model
from uctox.cell import corners, logic, model, template
from uctox.cell.functions import FUNCTIONS, Function
from uctox.timing import char, liberty, spice, stimulus

LOADS = [0.001, 0.002, 0.004]


@pytest.mark.parametrize("rise,fall", [([1, 2, 4], [0.5, 1, 2]), ([0.5, 1, 2], [1, 2, 4])])
def test_max_capacitance_follows_the_slower_edge(rise, fall):
    assert char.max_capacitance(LOADS, rise, fall, 3.0) == pytest.approx(0.003)


def test_max_capacitance_just_past_the_limit_lies_just_under_that_load():
    assert char.max_capacitance(LOADS, [1, 3.001, 4], [1, 1, 1], 3.0) == pytest.approx(0.0019995)
    assert char.max_capacitance(LOADS, [1, 3.0, 4], [1, 1, 1], 3.0) == 0.002


def test_max_capacitance_ends_of_the_table():
    assert char.max_capacitance(LOADS, [1, 2, 2.9], [1, 1, 1], 3.0) == 0.004
    assert char.max_capacitance(LOADS, [3.2, 4, 5], [1, 1, 1], 3.0) == 0.001


def test_max_capacitance_of_uneven_rows_fails():
    with pytest.raises(char.CharError):
        char.max_capacitance(LOADS, [1, 2], [1, 2, 3], 3.0)


def test_missing_or_foreign_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(char, "BUILD", tmp_path)
    with pytest.raises(char.CharError, match="no extracted netlist"):
        char.extracted("uctox_hv__inv_1")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "uctox_hv__inv_1.spice").write_text(".subckt uctox_hv__inv_4 A VGND Y\n.ends\n")
    with pytest.raises(char.CharError, match="holds no subcircuit"):
        char.extracted("uctox_hv__inv_1")


A21OI = Function(name="a21oi", inputs=("A1", "A2", "B1"), outputs=("Y",), expression={"Y": "!((A1&A2)|B1)"},
                 pull_up=None, pull_down=None, lef_class="CORE")
CORNER = corners.Corner("tt_025C_3v30", "tt", 3.3, 25.0)


def probe_model():
    return SimpleNamespace(name="uctox_hv__probe_1", function=A21OI, ports=A21OI.ports, template=template.load(),
                           drive=1)


def printed(made, rise_delays, fall_delays):
    values = {}
    for copy, rise, fall in zip(made, rise_delays, fall_delays):
        values[f"d_rise_{copy.tag}"], values[f"d_fall_{copy.tag}"] = rise, fall
        values[f"t_rise_{copy.tag}"], values[f"t_fall_{copy.tag}"] = 2 * rise, 2 * fall
        for window in ("in_rise", "in_fall"):
            for port in ("vpb", "vpwr"):
                values[f"q_{window}_v{copy.tag}_{port}"] = -1e-15
    return values


@pytest.mark.parametrize("order", [(1e-10, 3e-10, 2e-10), (3e-10, 1e-10, 2e-10)])
def test_arc_takes_its_slowest_side_state_for_each_edge(order):
    model = probe_model()
    made = stimulus.copies(model)
    assert [copy.arc.pin for copy in made] == ["A1", "A2", "B1", "B1", "B1"]
    rise = (5e-11, 5e-11) + order
    fall = (5e-11, 5e-11) + tuple(reversed(order))
    leak = {vector: 0.0 for vector in logic.input_vectors(A21OI)}
    found = char.table_point(printed(made, rise, fall), made, model, CORNER, 0.4, 0.016, leak)
    b1 = next(arc for arc in logic.arcs(A21OI) if arc.pin == "B1")
    assert found[(b1, "rise")][:2] == (3e-10, 6e-10)
    assert found[(b1, "fall")][:2] == (3e-10, 6e-10)


def test_energy_by_hand():
    model = probe_model()
    made = stimulus.copies(model)
    leak = {vector: 2.0 for vector in logic.input_vectors(A21OI)}
    values = printed(made, (1e-10,) * 5, (1e-10,) * 5)
    found = char.table_point(values, made, model, CORNER, 0.4, 0.016, leak)
    window = stimulus.timing(model.template, 0.4, 0.016, 1)
    seconds = (window["ramp"] + window["hold"]) * 1e-9
    # two supplies of -1 fC each at 3.3 V, 2 nW of leakage over the window, 16 fF charged on the rise
    supplied = 3.3 * 2e-15 - 2e-9 * seconds
    a1 = logic.arcs(A21OI)[0]
    assert found[(a1, "fall")][2] == pytest.approx(supplied * 1e12)
    assert found[(a1, "rise")][2] == pytest.approx((supplied - 16e-15 * 3.3 ** 2) * 1e12)


def test_missing_measure_fails():
    model = probe_model()
    made = stimulus.copies(model)
    values = printed(made, (1e-10,) * 5, (1e-10,) * 5)
    del values[f"t_fall_{made[3].tag}"]
    leak = {vector: 0.0 for vector in logic.input_vectors(A21OI)}
    with pytest.raises(spice.SpiceError, match=f"printed no t_fall_{made[3].tag}"):
        char.table_point(values, made, model, CORNER, 0.4, 0.016, leak)


def test_printout_with_a_failed_measure_fails():
    printout = "uctox point 0_0\nd_rise_inv_1_0 = 2.1e-10 targ= 1e-9 trig= 8e-10\nd_fall_inv_1_0 = failed\n"
    with pytest.raises(spice.SpiceError, match="d_fall_inv_1_0 failed at point 0_0"):
        spice.figures(printout)


def test_printout_is_read_point_by_point():
    printout = ("noise = 1\nuctox point 0_0\nd_rise_inv_1_0 = 2.1e-10 targ= 1e-9 trig= 8e-10\n"
                "uctox point leakage\nvleak0_vpwr#branch = -6.7e-12\n")
    assert spice.figures(printout) == {"0_0": {"d_rise_inv_1_0": 2.1e-10}, "leakage": {"vleak0_vpwr#branch": -6.7e-12}}


NAND2 = Function(name="nand2", inputs=("A", "B"), outputs=("Y",), expression={"Y": "!(A&B)"},
                 pull_up=None, pull_down=None, lef_class="CORE")


def test_cell_with_a_side_input_runs_every_table_point(tmp_path):
    # Point 1.5 ns by 50 fF once stopped on "timestep too small" at the stop time.
    netlist = Path(__file__).parent / "cases" / "char" / "nand2_1.spice"
    model = SimpleNamespace(name="uctox_hv__nand2_1", function=NAND2, ports=NAND2.ports, template=template.load(),
                            drive=1)
    leak_text, leak_names = char.leakage_deck(model, CORNER, netlist)
    text, made = char.deck(model, CORNER, netlist)
    printout = spice.run(leak_text, tmp_path, "leakage") + spice.run(text, tmp_path)
    found = char.results(model, CORNER, printout, made, leak_names)
    assert [(arc["pin"], arc["sense"]) for arc in found["arcs"]] == [("A", "negative_unate"), ("B", "negative_unate")]
    assert all(arc["cell_fall"][3][3] > 0 and arc["cell_rise"][3][3] > 0 for arc in found["arcs"])
    assert len(found["leakage_nw"]) == 4


def leakage_of(current, vdd=1.0):
    return char.leakage({"leakage": {"v#branch": current}}, [((), "v#branch")], vdd)[()]


@pytest.mark.parametrize("power_nw,written", [(0.99e-6, 0.0), (-0.99e-6, 0.0), (1.01e-6, 1.01e-6), (0.0113, 0.0113)])
def test_leakage_within_the_resolution_is_written_as_zero(power_nw, written):
    assert leakage_of(-power_nw * 1e-9) == pytest.approx(written, abs=1e-12)


def test_supplies_taking_in_power_fail():
    with pytest.raises(char.CharError, match="leakage at the one state: the supplies take in 1.01e-06 nW"):
        leakage_of(1.01e-15)


def test_leakage_without_its_point_or_a_supply_fails():
    with pytest.raises(char.CharError, match="printed no leakage currents"):
        char.leakage({"0_0": {}}, [((), "v#branch")], 3.3)
    with pytest.raises(spice.SpiceError, match="printed no v#branch"):
        char.leakage({"leakage": {"w#branch": 0.0}}, [((), "v#branch")], 3.3)


def test_constant_outputs_are_those_that_read_no_input():
    assert char.constant_outputs(FUNCTIONS["conb"]) == ["HI", "LO"]
    assert char.constant_outputs(FUNCTIONS["inv"]) == []


def test_output_that_is_neither_constant_nor_reached_by_an_arc_fails():
    stuck = Function(name="stuck", inputs=("A",), outputs=("Y",), expression={"Y": "A&!A"}, pull_up=None,
                     pull_down=None, lef_class="CORE")
    cell_model = SimpleNamespace(name="uctox_hv__stuck_1", function=stuck, ports=stuck.ports,
                                 template=template.load(), drive=1)
    leak_names = [(vector, f"v{index}#branch") for index, vector in enumerate(logic.input_vectors(stuck))]
    printout = "uctox point leakage\nv0#branch = -1e-15\nv1#branch = -1e-15\n"
    with pytest.raises(char.CharError, match="output Y is neither constant nor reached by an arc"):
        char.results(cell_model, CORNER, printout, [], leak_names)


def test_tie_cell_solves_only_the_leakage_point():
    tie = model.load("uctox_hv__conb_1")
    assert char.deck(tie, CORNER, Path("conb_1.spice")) == (None, [])
    text, leak_names = char.leakage_deck(tie, CORNER, Path("conb_1.spice"))
    assert [name for _, name in leak_names] == ["vleak0_vpb#branch", "vleak0_vpwr#branch"]
    assert "\ntran " not in text and ".meas" not in text
    printout = "uctox point leakage\nvleak0_vpb#branch = 0\nvleak0_vpwr#branch = -6.9e-18\n"
    found = char.results(tie, CORNER, printout, [], leak_names)
    assert found["arcs"] == [] and found["capacitance_pf"] == {}
    assert found["leakage_nw"] == [{"when": "", "value": 0.0}]
    assert found["max_capacitance_pf"] == {"HI": 0.5, "LO": 0.5}


def test_leakage_copies_stay_out_of_the_transients():
    a21oi = model.load("uctox_hv__a21oi_1")
    text, made = char.deck(a21oi, CORNER, Path("a21oi_1.spice"))
    leak_text, leak_names = char.leakage_deck(a21oi, CORNER, Path("a21oi_1.spice"))
    assert made and "xleak" not in text and "\nop\n" not in text
    assert leak_text.count("\nxleak") == 8 and "\ntran " not in leak_text and ".meas" not in leak_text


# Leak paths of known resistance, from VPWR to VGND and from VPB to VNB
LEAK_PATHS = {("VPWR", "VGND"): 1.089e9, ("VPB", "VNB"): 2.178e9}


def test_tie_cell_leakage_against_a_hand_calculation(tmp_path, monkeypatch):
    # The tie cell's devices hold no voltage across them, so its own leakage is
    # zero and the known paths give 10 nW and 5 nW. An off unit nfet at this
    # corner leaks 0.011 nW, so the tolerance also catches an op in the wrong state.
    tie = model.load("uctox_hv__conb_1")
    monkeypatch.setattr(char, "BUILD", tmp_path)
    paths = [f"Rleak{index} {high} {low} {ohms:g}" for index, ((high, low), ohms) in enumerate(LEAK_PATHS.items())]
    netlist = from_model(tie).replace(".ENDS", "\n".join(paths) + "\n.ENDS")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "uctox_hv__conb_1.spice").write_text(netlist)
    found = char.characterise(tie, CORNER)
    by_hand = sum(CORNER.vdd ** 2 / ohms * 1e9 for ohms in LEAK_PATHS.values())
    (state,) = found["leakage_nw"]
    assert state["when"] == "" and state["value"] == pytest.approx(by_hand, abs=1e-3)
    written = tmp_path / "char" / CORNER.name / "uctox_hv__conb_1" / "results.json"
    assert json.loads(written.read_text()) == found


# One slew and two loads keep each of these ngspice runs near 10 s
SMALL_TABLE = {"characterisation": {"slews_ns": [0.4], "load_points": 2, "load_min_pf": 0.05,
                                    "load_max_per_drive_pf": 0.16}}


def characterised(cell, tmp_path, monkeypatch):
    """Results, per-copy figures and Liberty of a cell on a netlist made from its CDL."""
    cell_model = model.load(cell, template_override=SMALL_TABLE)
    netlist = tmp_path / f"{cell}.spice"
    netlist.write_text(from_model(cell_model))
    leak_text, leak_names = char.leakage_deck(cell_model, CORNER, netlist)
    text, made = char.deck(cell_model, CORNER, netlist)
    printout = spice.run(leak_text, tmp_path, "leakage") + spice.run(text, tmp_path)
    found = char.results(cell_model, CORNER, printout, made, leak_names)
    # a stand-in width keeps this test apart from the drawing, which is still changing
    monkeypatch.setattr(liberty.layout, "draw", lambda drawn: SimpleNamespace(width=4800))
    library = liberty.write(cell_model, found, cell_model.template)
    return cell_model, made, spice.figures(printout), found, library


def test_buffer_keeps_its_inner_node_out_of_the_liberty(tmp_path, monkeypatch):
    buffer, _, _, found, library = characterised("uctox_hv__buf_2", tmp_path, monkeypatch)
    assert [(arc["pin"], arc["output"], arc["sense"]) for arc in found["arcs"]] == [("A", "X", "positive_unate")]
    assert list(found["capacitance_pf"]) == ["A"] and list(found["max_capacitance_pf"]) == ["X"]
    assert all(value > 0 for arc in found["arcs"] for name in ("cell_rise", "cell_fall") for row in arc[name]
               for value in row)
    cell = select_cell(parse_liberty(library), buffer.name)
    assert sorted(group.args[0].value for group in cell.get_groups("pin")) == ["A", "X"]
    assert "A_N" not in library


def test_a21oi_arcs_take_the_slowest_side_state_of_each_edge(tmp_path, monkeypatch):
    gate, made, points, found, library = characterised("uctox_hv__a21oi_1", tmp_path, monkeypatch)
    assert [(copy.arc.pin, logic.when(copy.state)) for copy in made] == [
        ("A1", "A2&!B1"), ("A2", "A1&!B1"), ("B1", "!A1&!A2"), ("B1", "!A1&A2"), ("B1", "A1&!A2")]
    loads = gate.template.loads_pf(gate.drive)
    pin = select_pin(select_cell(parse_liberty(library), gate.name), "Y")
    for arc in found["arcs"]:
        timing = next(group for group in pin.get_groups("timing") if group["related_pin"].value == arc["pin"])
        assert "when" not in timing
        tags = [copy.tag for copy in made if copy.arc.pin == arc["pin"]]
        for edge in ("rise", "fall"):
            for column in range(len(loads)):
                figures = points[f"0_{column}"]
                delays = [figures[f"d_{edge}_{tag}"] for tag in tags]
                slowest = tags[delays.index(max(delays))]
                assert arc[f"cell_{edge}"][0][column] == pytest.approx(max(delays) * 1e9)
                assert arc[f"{edge}_transition"][0][column] == pytest.approx(figures[f"t_{edge}_{slowest}"] * 1e9)
                printed = timing.get_group(f"cell_{edge}").get_array("values")[0][column]
                assert printed == float(liberty.TIME.format(max(delays) * 1e9))
    # the side states of B1 must differ, or any of them would pass as the slowest
    b1_falls = [points["0_0"][f"d_fall_{copy.tag}"] for copy in made if copy.arc.pin == "B1"]
    assert max(b1_falls) > 1.001 * min(b1_falls)
    assert len(found["leakage_nw"]) == 8
