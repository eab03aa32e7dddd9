import copy
import json
import math
from pathlib import Path

import pytest

from uctox.__main__ import main
from uctox.timing import agreement

CASES = Path(__file__).resolve().parent / "cases" / "char"


def results(timing=0.3, energy=0.3, capacitance=0.004, leakage=0.02):
    """One arc, one pin and two states; the first point of each figure takes the value given."""
    def table(value):
        return [[value, 0.2], [0.3, 0.4]]

    arc = {"pin": "A", "output": "Y"}
    arc.update({key: table(timing) for key in agreement.TIMING})
    arc.update({key: table(energy) for key in agreement.ENERGY})
    return {"arcs": [arc], "capacitance_pf": {"A": {"rise": capacitance, "fall": 0.004}},
            "leakage_nw": [{"when": "!A", "value": leakage}, {"when": "A", "value": 0.01}]}


# a value, one step inside and one step past its relative bound, then its absolute bound
LIMITS = {
    "timing": [(1.0, 1.00099, 1.00101), (0.05, 0.05009, 0.05011)],
    "energy": [(1.0, 1.00099, 1.00101), (0.05, 0.05009, 0.05011)],
    "capacitance": [(0.02, 0.020019, 0.020021), (0.004, 0.004009, 0.004011)],
    "leakage": [(0.02, 0.020019, 0.020021), (0.0005, 0.0005009, 0.0005011)],
}
STEPS = [(kind, *pair, agrees) for kind, rows in LIMITS.items() for value, inside, past in rows
         for agrees, other in ((True, inside), (False, past)) for pair in ((value, other), (other, value))]


@pytest.mark.parametrize("kind,old,new,agrees", STEPS)
def test_a_figure_agrees_within_a_tenth_of_a_percent_or_its_floor(kind, old, new, agrees):
    disagree, largest = agreement.compare(results(**{kind: old}), results(**{kind: new}))
    assert (not disagree) == agrees
    assert all(point.kind == kind and (point.old, point.new) == (old, new) for point in disagree)
    assert largest == {other: pytest.approx(abs(new - old)) if other == kind else 0.0 for other in agreement.KINDS}


def test_a_disagreeing_point_is_named_with_its_unit():
    disagree, _ = agreement.compare(results(), results(energy=0.31, capacitance=0.005, leakage=0.03))
    assert [(point.place, point.unit) for point in disagree] == [
        ("A to Y rise_power[0][0]", "pJ"), ("A to Y fall_power[0][0]", "pJ"),
        ("pin A rise capacitance", "pF"), ("leakage when !A", "nW")]


def test_a_missing_or_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"arcs": [')
    with pytest.raises(agreement.AgreementError, match="is not JSON"):
        agreement.load(garbled)
    with pytest.raises(agreement.AgreementError, match="cannot be read"):
        agreement.load(tmp_path / "missing.json")


def test_a_file_without_arcs_or_leakage_fails(tmp_path):
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"arcs": [], "capacitance_pf": {}, "leakage_nw": []}))
    with pytest.raises(agreement.AgreementError, match="holds neither arcs nor leakage"):
        agreement.load(empty)


@pytest.mark.parametrize("change,message", [
    (lambda run: run.pop("capacitance_pf"), "new lacks capacitance_pf"),
    (lambda run: run["arcs"][0].pop("output"), "an arc lacks output"),
    (lambda run: run["arcs"][0].pop("rise_power"), "A to Y lacks rise_power"),
    (lambda run: run["capacitance_pf"]["A"].pop("fall"), "pin A lacks fall"),
    (lambda run: run["leakage_nw"][1].pop("value"), "leakage 'A' lacks value"),
    (lambda run: run.update(arcs={}), "arcs is not a list"),
    (lambda run: run["arcs"][0]["cell_fall"][1].pop(), "cell_fall is not a table of equal rows"),
    (lambda run: run["arcs"][0]["cell_rise"][0].__setitem__(1, "x"), r"cell_rise\[0\]\[1\] is not a number"),
    (lambda run: run["arcs"][0]["fall_power"][1].__setitem__(0, math.nan), r"fall_power\[1\]\[0\] is not a number"),
    (lambda run: run["capacitance_pf"]["A"].update(rise=True), "pin A rise is not a number"),
    (lambda run: run["leakage_nw"][0].update(value=None), "leakage '!A' is not a number"),
    (lambda run: run["leakage_nw"].append({"when": "A", "value": 0.0}), "leakage_nw names one of .* twice"),
])
def test_a_malformed_run_fails(change, message):
    new = results()
    change(new)
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.compare(results(), new)


@pytest.mark.parametrize("change,message", [
    (lambda run: run["arcs"][0].update(pin="B"), "the arcs differ"),
    (lambda run: run["capacitance_pf"].update(B={"rise": 0.004, "fall": 0.004}), "the pins differ"),
    (lambda run: run["leakage_nw"].pop(), "the leakage states differ"),
    (lambda run: run["arcs"][0]["rise_transition"].append([0.5, 0.6]), "rise_transition: the tables differ in size"),
    (lambda run: [row.pop() for row in run["arcs"][0]["rise_power"]], "rise_power: the tables differ in size"),
])
def test_runs_of_another_shape_fail(change, message):
    new = results()
    change(new)
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.compare(results(), new)
    with pytest.raises(agreement.AgreementError, match=message):
        agreement.compare(new, results())


@pytest.mark.parametrize("name", ["inv_1_tt_025C_3v30", "conb_1_tt_025C_3v30"])
def test_a_committed_run_agrees_with_itself(name):
    run = agreement.load(CASES / f"{name}.json")
    assert agreement.compare(run, run) == ([], dict.fromkeys(agreement.KINDS, 0.0))


def test_a_moved_energy_of_a_committed_run_disagrees():
    old = agreement.load(CASES / "inv_1_tt_025C_3v30.json")
    new = copy.deepcopy(old)
    energy = old["arcs"][0]["rise_power"][3][4]
    moved = energy + 2 * agreement.ABSOLUTE_PJ
    new["arcs"][0]["rise_power"][3][4] = moved
    disagree, largest = agreement.compare(old, new)
    assert disagree == [agreement.Point("energy", "A to Y rise_power[3][4]", energy, moved, "pJ")]
    assert largest["energy"] == pytest.approx(2 * agreement.ABSOLUTE_PJ)


def test_the_tie_cell_is_compared_by_its_leakage():
    old = agreement.load(CASES / "conb_1_tt_025C_3v30.json")
    new = copy.deepcopy(old)
    new["leakage_nw"][0]["value"] = 2 * agreement.ABSOLUTE_NW
    disagree, _ = agreement.compare(old, new)
    assert [(point.place, point.old, point.new) for point in disagree] == [("leakage", 0.0, 2e-6)]


def test_the_command_names_each_disagreeing_point(tmp_path, capsys):
    old, new = tmp_path / "old.json", tmp_path / "new.json"
    old.write_text(json.dumps(results()))
    new.write_text(json.dumps(results()))
    assert main(["char-agree", str(old), str(new)]) == 0
    assert "every figure agrees: delays and transitions within 0 ps, energies within 0 fJ" in capsys.readouterr().out
    new.write_text(json.dumps(results(timing=0.31, leakage=0.03)))
    assert main(["char-agree", str(old), str(new)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert "uctox char-agree: A to Y cell_rise[0][0]: 0.3 ns against 0.31 ns" in lines
    assert "uctox char-agree: leakage when !A: 0.02 nW against 0.03 nW" in lines
    assert main(["char-agree", str(old), str(tmp_path / "missing.json")]) == 1
    assert "cannot be read" in capsys.readouterr().err
