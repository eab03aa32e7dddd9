import json
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from netlists import from_model
from uctox.cell import corners, logic, model, template
from uctox.cell.functions import FUNCTIONS, Function
from uctox.timing import agreement, char, liberty, spice, stimulus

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


A21OI = FUNCTIONS["a21oi"]
CORNER = corners.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
SLOW_CORNER = corners.Corner("ss_100C_3v00", "ss", 3.0, 100.0)
TEMPLATE = template.load()


def stand_in(function, drive=1):
    """A model of the function table's networks, kept apart from the sizing records."""
    return SimpleNamespace(name=f"uctox_hv__{function.name}_{drive}", function=function, ports=function.ports,
                           template=TEMPLATE, drive=drive)


# charge of each supply in every window
CHARGES = {"vpb": -1e-15, "vpwr": -1e-15}


def printed(made, rise_delays, fall_delays, charges=CHARGES):
    """Figures of split copies. Both copies of the nth (arc, side state) take
    the nth delay of their output edge, and twice that as their transition."""
    pairs = list(dict.fromkeys((copy.arc, copy.state) for copy in made))
    values = {}
    for copy in made:
        index = pairs.index((copy.arc, copy.state))
        for input_edge, output_edge in copy.edges:
            delay = (rise_delays if output_edge == "rise" else fall_delays)[index]
            values[f"d_{output_edge}_{copy.tag}"] = delay
            values[f"t_{output_edge}_{copy.tag}"] = 2 * delay
            for port, charge in charges.items():
                values[f"q_in_{input_edge}_v{copy.tag}_{port}"] = charge
    return values


def table_rule(cell_model, slew=0.4, load=0.016):
    return char.rules(cell_model, CORNER)["char"](slew, load)


def test_split_copies_take_one_edge_each():
    made = stimulus.copies(stand_in(A21OI), split=True)
    assert [copy.arc.pin for copy in made] == ["A1", "A1", "A2", "A2"] + ["B1"] * 6
    assert [copy.edges for copy in made] == [(("rise", "fall"),), (("fall", "rise"),)] * 5
    assert len({copy.tag for copy in made}) == 10


@pytest.mark.parametrize("order", [(1e-10, 3e-10, 2e-10), (3e-10, 1e-10, 2e-10)])
def test_arc_takes_its_slowest_side_state_for_each_edge(order):
    gate = stand_in(A21OI)
    made = stimulus.copies(gate, split=True)
    rise = (5e-11, 5e-11) + order
    fall = (5e-11, 5e-11) + tuple(reversed(order))
    leak = {vector: 0.0 for vector in logic.input_vectors(A21OI)}
    found = char.table_point(printed(made, rise, fall), made, gate, CORNER, table_rule(gate), 0.016, leak)
    b1 = next(arc for arc in logic.arcs(A21OI) if arc.pin == "B1")
    assert found[(b1, "rise")][:2] == (3e-10, 6e-10)
    assert found[(b1, "fall")][:2] == (3e-10, 6e-10)


def test_energy_by_hand():
    gate = stand_in(A21OI)
    made = stimulus.copies(gate, split=True)
    # A1 with A2 high and B1 low: A1 rising pulls Y down into 7 nW, falling lets it up into 3 nW
    leak = dict.fromkeys(logic.input_vectors(A21OI), 0.5)
    leak[(("A1", 1), ("A2", 1), ("B1", 0))] = 7.0
    leak[(("A1", 0), ("A2", 1), ("B1", 0))] = 3.0
    values = printed(made, (1e-10,) * 5, (1e-10,) * 5, {"vpb": -0.25e-15, "vpwr": -1e-15})
    timing = table_rule(gate)
    found = char.table_point(values, made, gate, CORNER, timing, 0.016, leak)

    # 1.25 fC from the supplies at 3.3 V, leakage over the window, 16 fF charged on the rise
    assert timing["ramp"] == pytest.approx(0.4 / 0.6)
    seconds = (timing["ramp"] + timing["hold"]) * 1e-9
    drawn = 3.3 * 1.25e-15
    after_rise = 7e-9 * seconds
    after_fall = 3e-9 * seconds
    a1 = logic.arcs(A21OI)[0]
    assert found[(a1, "fall")][2] == pytest.approx((drawn - after_rise) * 1e12)
    assert found[(a1, "rise")][2] == pytest.approx((drawn - after_fall - 16e-15 * 3.3 ** 2) * 1e12)


def test_missing_measure_fails():
    gate = stand_in(A21OI)
    made = stimulus.copies(gate, split=True)
    values = printed(made, (1e-10,) * 5, (1e-10,) * 5)
    falling = next(copy for copy in made if copy.arc.pin == "B1" and copy.edges[0][1] == "fall")
    del values[f"t_fall_{falling.tag}"]
    leak = {vector: 0.0 for vector in logic.input_vectors(A21OI)}
    with pytest.raises(spice.SpiceError, match=f"printed no t_fall_{falling.tag}"):
        char.table_point(values, made, gate, CORNER, table_rule(gate), 0.016, leak)


# parameters for reading PWL points, none of them round
PWL_VALUES = {"t0": 0.2e-9, "ramp": 0.7e-9, "hold": 1.3e-9, "vdd": 3.3}


def pwl_points(text):
    """(time, volts) of each PWL point, with the deck's parameters filled in."""
    words = [eval(word.strip("{}"), {"__builtins__": {}}, PWL_VALUES) for word in text.split()]
    return list(zip(words[::2], words[1::2]))


def flat(points):
    return [value for point in points for value in point]


def ideal_corners(inputs):
    """The corners of the straight input: the DC level, then each ramp from t0, one hold apart."""
    t0, ramp, hold, vdd = (PWL_VALUES[name] for name in ("t0", "ramp", "hold", "vdd"))
    levels = {"rise": (0.0, vdd), "fall": (vdd, 0.0)}
    found = [(0.0, levels[inputs[0]][0])]
    start = t0
    for edge in inputs:
        before, after = levels[edge]
        found += [(start, before), (start + ramp, after)]
        start += ramp + hold
    return found


def on_line(shape, time):
    for (start, low), (end, high) in zip(shape, shape[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return shape[-1][1]


@pytest.mark.parametrize("inputs", [("rise",), ("fall",), ("rise", "fall")])
@pytest.mark.parametrize("pieces", [1, 3, 7, stimulus.RAMP_PIECES])
def test_ramp_pieces_lie_on_the_straight_ramp(inputs, pieces):
    points = pwl_points(stimulus.ramp_points("ramp", "hold", pieces, inputs))
    ideal = ideal_corners(inputs)
    assert points[0] == ideal[0]
    assert len(points) == 1 + len(inputs) * (pieces + 1)
    assert all(later > earlier for (earlier, _), (later, _) in zip(points, points[1:]))
    for time, volts in points:
        assert volts == pytest.approx(on_line(ideal, time), abs=1e-6 * PWL_VALUES["vdd"])
    if pieces == 1:
        assert flat(points) == pytest.approx(flat(ideal), rel=1e-12)


def test_one_piece_keeps_the_old_input_of_two_edges():
    t0, ramp, hold, vdd = (PWL_VALUES[name] for name in ("t0", "ramp", "hold", "vdd"))
    old = [(0, 0), (t0, 0), (t0 + ramp, vdd), (t0 + ramp + hold, vdd), (t0 + 2 * ramp + hold, 0)]
    assert flat(pwl_points(stimulus.ramp_points("ramp", "hold", 1))) == pytest.approx(flat(old), rel=1e-12)


def test_split_copies_start_from_the_level_before_their_edge():
    inverter = stand_in(FUNCTIONS["inv"])
    made = stimulus.copies(inverter, own_supplies=True, pieces=4, split=True)
    assert [copy.edges for copy in made] == [(("rise", "fall"),), (("fall", "rise"),)]
    for copy in made:
        (source,) = [line for line in copy.lines if line.startswith(f"v{copy.tag}_a ")]
        inputs = (copy.edges[0][0],)
        assert source.endswith(f"PWL({stimulus.ramp_points('ramp', 'hold', 4, inputs)})")
        points = pwl_points(source[source.index("PWL(") + 4:-1])
        assert points[0] == ideal_corners(inputs)[0] and points[-1] == pytest.approx(ideal_corners(inputs)[-1])


@pytest.mark.parametrize("name,deepest", [("inv", 1), ("buf", 1), ("nand2", 2), ("nor2", 2), ("a21oi", 2)])
def test_depth_is_that_of_the_deepest_output_stage(name, deepest):
    assert stimulus.depth(stand_in(FUNCTIONS[name])) == deepest


def test_depth_of_a_cell_with_no_network_fails():
    bare = Function(name="bare", inputs=("A",), outputs=("Y",), expression={"Y": "!A"}, pull_up=None,
                    pull_down=None, lef_class="CORE")
    with pytest.raises(Exception):
        stimulus.depth(stand_in(bare))


def test_every_corner_has_a_unit_transition():
    assert {corner.name for corner in corners.load()} <= set(TEMPLATE.unit_transition_ps_per_ff)


def test_table_rule_of_a_corner_without_a_unit_transition_fails_by_name():
    unknown = corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    with pytest.raises(stimulus.StimulusError, match="tt_025C_1v80"):
        stimulus.table_timing(TEMPLATE, 0.4, 0.016, 1, 1, unknown)


def table_timing(slew, load, drive=1, depth=1, corner=CORNER):
    return stimulus.table_timing(TEMPLATE, slew, load, drive, depth, corner)


def test_print_step_follows_the_shorter_of_the_ramp_and_the_edge():
    # ramp far shorter than the edge into 0.25 and 0.5 pF
    assert table_timing(0.05, 0.25)["step"] == pytest.approx(table_timing(0.05, 0.5)["step"])
    assert table_timing(0.1, 0.5)["step"] == pytest.approx(2 * table_timing(0.05, 0.5)["step"])

    # edge into 50 fF shorter than a 2.5 or 5 ns ramp
    assert table_timing(1.5, 0.05)["step"] == pytest.approx(table_timing(3.0, 0.05)["step"])
    assert table_timing(3.0, 0.1)["step"] > 1.5 * table_timing(3.0, 0.05)["step"]

    # a slow ramp into a light load: the ramp's share bounds the edge from below
    assert table_timing(3.0, 0.0005)["step"] == pytest.approx(table_timing(3.0, 0.001)["step"])
    assert table_timing(3.0, 0.0005)["step"] == pytest.approx(2 * table_timing(1.5, 0.0005)["step"])

    # the floor under the shortest ramps
    assert table_timing(0.001, 0.0005)["step"] == table_timing(0.002, 0.0005)["step"] > 0


def test_largest_step_follows_the_edge_past_a_short_ramp():
    lighter, heavier = table_timing(0.05, 0.25), table_timing(0.05, 0.5)
    assert heavier["largest"] > lighter["largest"] > lighter["step"]


SLEWS = [0.05, 0.4, 3.0]
LOADS_PF = [0.0005, 0.016, 0.5]
TABLE_CORNERS = [CORNER, SLOW_CORNER]


@pytest.mark.parametrize("corner", TABLE_CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("slew", SLEWS)
def test_table_rule_holds_longer_for_more_to_settle(slew, corner):
    for depth in (1, 2):
        holds = []
        for load in LOADS_PF:
            timing = table_timing(slew, load, 1, depth, corner)
            assert timing["stop"] > stimulus.START_NS + timing["ramp"] + timing["hold"]
            assert timing["ramp"] == pytest.approx(stimulus.ramp_ns(TEMPLATE, slew))
            assert timing["hold"] > timing["ramp"]
            assert timing["largest"] >= timing["step"] > 0
            assert table_timing(slew, load, 1, depth + 1, corner)["hold"] > timing["hold"]
            # the self load and the settling grow with the drive, so only a real load settles sooner
            if load >= 0.016:
                assert table_timing(slew, load, 2, depth, corner)["hold"] < timing["hold"]
            holds.append(timing["hold"])
        assert holds == sorted(holds) and len(set(holds)) == len(holds)
    assert table_timing(slew, 0.016, corner=SLOW_CORNER)["hold"] > table_timing(slew, 0.016)["hold"]


def test_reference_holds_twice_the_longer_of_the_two_holds():
    longer = set()
    for corner in TABLE_CORNERS:
        for depth in (1, 2):
            for slew in SLEWS:
                for load in LOADS_PF:
                    sizing = stimulus.timing(TEMPLATE, slew, load, 1)
                    table = table_timing(slew, load, 1, depth, corner)
                    reference = stimulus.reference(TEMPLATE, slew, load, 1, depth, corner)
                    assert reference["hold"] == pytest.approx(2 * max(sizing["hold"], table["hold"]))
                    assert reference["step"] == reference["largest"] == pytest.approx(sizing["step"] / 4)
                    assert reference["ramp"] == pytest.approx(table["ramp"])
                    assert reference["stop"] > stimulus.START_NS + reference["ramp"] + reference["hold"]
                    longer.add("sizing" if sizing["hold"] > table["hold"] else "table")
    assert longer == {"sizing", "table"}


def test_printout_with_a_failed_measure_fails():
    printout = "uctox point 0_0\nd_rise_inv_1_0 = 2.1e-10 targ= 1e-9 trig= 8e-10\nd_fall_inv_1_0 = failed\n"
    with pytest.raises(spice.SpiceError, match="d_fall_inv_1_0 failed at point 0_0"):
        spice.figures(printout)


def test_printout_is_read_point_by_point():
    printout = ("noise = 1\nuctox point 0_0\nd_rise_inv_1_0 = 2.1e-10 targ= 1e-9 trig= 8e-10\n"
                "uctox point leakage\nvleak0_vpwr#branch = -6.7e-12\n")
    assert spice.figures(printout) == {"0_0": {"d_rise_inv_1_0": 2.1e-10}, "leakage": {"vleak0_vpwr#branch": -6.7e-12}}


def test_cell_with_a_side_input_runs_every_table_point(tmp_path):
    # Point 1.5 ns by 50 fF once stopped on "timestep too small" at the stop time.
    netlist = Path(__file__).parent / "cases" / "char" / "nand2_1.spice"
    gate = stand_in(FUNCTIONS["nand2"])
    leak_text, leak_names = char.leakage_deck(gate, CORNER, netlist)
    text, made = char.deck(gate, CORNER, netlist)
    printout = spice.run(leak_text, tmp_path, "leakage") + spice.run(text, tmp_path)
    found = char.results(gate, CORNER, printout, made, leak_names)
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
                                 template=TEMPLATE, drive=1)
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
    sides = [("A1", "A2&!B1"), ("A2", "A1&!B1"), ("B1", "!A1&!A2"), ("B1", "!A1&A2"), ("B1", "A1&!A2")]
    assert [(copy.arc.pin, logic.when(copy.state)) for copy in made] == [side for side in sides for _ in range(2)]
    assert [copy.edges for copy in made] == [(("rise", "fall"),), (("fall", "rise"),)] * 5
    loads = gate.template.loads_pf(gate.drive)
    pin = select_pin(select_cell(parse_liberty(library), gate.name), "Y")
    for arc in found["arcs"]:
        timing = next(group for group in pin.get_groups("timing") if group["related_pin"].value == arc["pin"])
        assert "when" not in timing
        for edge in ("rise", "fall"):
            tags = [copy.tag for copy in made if copy.arc.pin == arc["pin"] and copy.edges[0][1] == edge]
            for column in range(len(loads)):
                figures = points[f"0_{column}"]
                delays = [figures[f"d_{edge}_{tag}"] for tag in tags]
                slowest = tags[delays.index(max(delays))]
                assert arc[f"cell_{edge}"][0][column] == pytest.approx(max(delays) * 1e9)
                assert arc[f"{edge}_transition"][0][column] == pytest.approx(figures[f"t_{edge}_{slowest}"] * 1e9)
                printed = timing.get_group(f"cell_{edge}").get_array("values")[0][column]
                assert printed == float(liberty.TIME.format(max(delays) * 1e9))
    # the side states of B1 must differ, or any of them would pass as the slowest
    b1_falls = [points["0_0"][f"d_fall_{copy.tag}"] for copy in made
                if copy.arc.pin == "B1" and copy.edges[0][1] == "fall"]
    assert len(b1_falls) == 3 and max(b1_falls) > 1.001 * min(b1_falls)
    assert len(found["leakage_nw"]) == 8


def integrated(circuit, folder):
    """Charges read by the integrators and measures of an inverter copy tagged
    probe, whose sources circuit drives, over windows from 1 to 6 ns and 6 to 11 ns."""
    inverter = stand_in(FUNCTIONS["inv"])
    arc = logic.arcs(inverter.function)[0]
    probe = stimulus.Copy("probe", arc, (), (), (), (("rise", "fall"), ("fall", "rise")))
    sources = stimulus.charged(inverter, probe.tag, arc)
    assert sources == ["vprobe_vpb", "vprobe_vpwr", "vprobe_a"]
    lines = ["* charge integrators", ".param t0=1n ramp=1n hold=4n"] + circuit
    lines += stimulus.integrators(probe.tag, sources) + list(stimulus.charge_measures(probe, inverter))
    lines += [".control", "echo uctox point charge", "tran 10p 12n", "quit", ".endc", ".end"]
    return spice.figures(spice.run("\n".join(lines) + "\n", folder))["charge"]


def test_integrated_charge_of_pulses_against_a_hand_calculation(tmp_path):
    found = integrated([
        # 3.3 V from 3 to 8 ns with 1 ns edges, across the cut at 6 ns
        "vprobe_vpwr pwr 0 PWL(0 0 2n 0 3n 3.3 8n 3.3 9n 0)", "rpwr pwr 0 1k",
        # 4 V ns, then 1 V ns
        "vprobe_vpb pb 0 PWL(0 0 2n 0 3n 2 4n 2 5n 0 7n 0 8n 1 9n 0)", "rpb pb 0 1k",
        # 2 pC, then 1.5 pC pushed into the input source
        "vprobe_a a 0 0", "iprobe 0 a PWL(0 0 2n 0 3n 2m 4n 0 7n 0 9n 1m 10n 0)",
    ], tmp_path)

    # A source that gives charge out has a negative current into its positive
    # node; the input source takes iprobe's charge in.
    by_hand = {
        "q_in_rise_vprobe_vpwr": -(0.5 * 3.3 + 3 * 3.3) * 1e-9 / 1e3,
        "q_in_fall_vprobe_vpwr": -(2 * 3.3 + 0.5 * 3.3) * 1e-9 / 1e3,
        "q_in_rise_vprobe_vpb": -(1 + 2 + 1) * 1e-9 / 1e3, "q_in_fall_vprobe_vpb": -1e-9 / 1e3,
        "q_in_rise_vprobe_a": 0.5 * 2e-9 * 2e-3, "q_in_fall_vprobe_a": 0.5 * 3e-9 * 1e-3,
    }
    for name, charge in by_hand.items():
        assert found[name] == pytest.approx(charge, rel=1e-3, abs=0), name


def test_integrated_charge_of_a_steady_current_against_a_hand_calculation(tmp_path):
    found = integrated(["vprobe_vpwr pwr 0 3.3", "rpwr pwr 0 1meg", "vprobe_vpb pb 0 0", "vprobe_a a 0 0"], tmp_path)
    for edge in ("rise", "fall"):
        assert found[f"q_in_{edge}_vprobe_vpwr"] == pytest.approx(-3.3 / 1e6 * 5e-9, rel=1e-3, abs=0)


# the fastest and the slowest point of inv_1's table
END_POINTS = {"characterisation": {"slews_ns": [0.05, 3.0], "load_points": 2}}


def test_each_point_runs_with_the_steps_of_its_rule():
    inverter = model.load("uctox_hv__inv_1", template_override=END_POINTS)
    netlist = Path("inv_1.spice")
    assert char.deck(inverter, CORNER, netlist)[0] == char.deck(inverter, CORNER, netlist,
                                                                char.rules(inverter, CORNER)["char"])[0]
    for rule in char.rules(inverter, CORNER).values():
        text, _ = char.deck(inverter, CORNER, netlist, rule)
        runs = [line.split() for line in text.splitlines() if line.startswith("tran ")]
        points = [rule(slew, load) for slew in END_POINTS["characterisation"]["slews_ns"]
                  for load in inverter.template.loads_pf(1)]
        assert len(runs) == len(points) == 4
        for (_, step, stop, start, largest), timing in zip(runs, points):
            assert start == "0"
            assert float(step) == pytest.approx(timing["step"] * 1e-9, rel=1e-3)
            assert float(stop) == pytest.approx(timing["stop"] * 1e-9, rel=1e-8)
            assert float(largest) == pytest.approx(timing["largest"] * 1e-9, rel=1e-3)


def test_table_rule_agrees_with_the_reference_at_the_ends_of_the_table(tmp_path, monkeypatch):
    inverter = model.load("uctox_hv__inv_1", template_override=END_POINTS)
    assert inverter.template.loads_pf(1) == [0.0005, 0.5]
    monkeypatch.setattr(char, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{inverter.name}.spice").write_text(from_model(inverter))

    table = char.characterise(inverter, CORNER)
    reference = char.characterise(inverter, CORNER, "char-reference")
    assert json.loads((tmp_path / "char-reference" / CORNER.name / inverter.name / "results.json").read_text()) \
        == reference
    disagree, largest = agreement.compare(reference, table)
    assert disagree == [], largest


# the quickest table point alone, where the creep of the stack's inner node counts most
QUICKEST_POINT = {"characterisation": {"slews_ns": [0.05], "load_points": 2, "load_min_pf": 0.0005,
                                       "load_max_per_drive_pf": 0.0016}}


@pytest.mark.xfail(strict=True, reason="listed miss library:study:stack_creep: the energy that nand2_1 draws "
                   "after its B to Y rise grows with the log of the window, so a window twice as long adds "
                   "more than the 0.1 fJ floor")
def test_stacked_cell_energy_agrees_with_the_reference_at_the_quickest_point(tmp_path, monkeypatch):
    gate = model.load("uctox_hv__nand2_1", template_override=QUICKEST_POINT)
    monkeypatch.setattr(char, "BUILD", tmp_path)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{gate.name}.spice").write_text(from_model(gate))

    table = char.characterise(gate, CORNER)
    reference = char.characterise(gate, CORNER, "char-reference")
    disagree, _ = agreement.compare(reference, table)
    assert [point for point in disagree if point.kind == "timing"] == []
    assert disagree == []


@pytest.mark.parametrize("corner", corners.load(), ids=lambda corner: corner.name)
def test_unit_transition_of_the_template_is_inv_1s_own(corner):
    # the slower transition's slope between the two largest loads at the middle slew
    path = Path(__file__).resolve().parents[1] / "views" / "lib" / corner.name / "uctox_hv__inv_1.lib"
    cell = select_cell(parse_liberty(path.read_text()), "uctox_hv__inv_1")
    timing = select_pin(cell, "Y").get_groups("timing")[0]
    inverter = model.load("uctox_hv__inv_1")
    loads = inverter.template.loads_pf(1)
    row = inverter.template.slews_ns.index(inverter.template.middle(1)[0])
    slopes = []
    for table in ("rise_transition", "fall_transition"):
        values = timing.get_group(table).get_array("values")[row]
        slopes.append((values[-1] - values[-2]) / (loads[-1] - loads[-2]))
    assert inverter.template.unit_transition_ps_per_ff[corner.name] == pytest.approx(max(slopes), rel=0.02)
