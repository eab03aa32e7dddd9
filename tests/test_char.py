from pathlib import Path
from types import SimpleNamespace

import pytest

from uctox import char, corners, logic, spice, stimulus, template
from uctox.functions import Function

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
    text, made, leak_names = char.deck(model, CORNER, netlist)
    found = char.results(model, CORNER, spice.run(text, tmp_path), made, leak_names)
    assert [(arc["pin"], arc["sense"]) for arc in found["arcs"]] == [("A", "negative_unate"), ("B", "negative_unate")]
    assert all(arc["cell_fall"][3][3] > 0 and arc["cell_rise"][3][3] > 0 for arc in found["arcs"])
    assert len(found["leakage_nw"]) == 4
