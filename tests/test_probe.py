import re
import shutil
from pathlib import Path

import pytest

from uctox.cell import corners, model
from uctox.cell.functions import FUNCTIONS, Device, Parallel, Series
from uctox.timing import probe, sizing, spice, stimulus

CASES = Path(__file__).parent / "cases" / "probe"
WIDTH = re.compile(r"\bw=([0-9.]+)")


def drawn(function, ratio, model_class=model.CellModel, table=None):
    return model_class(model.spec_loader.Spec(f"{function}_1", function, 1, 3.3), model.template_loader.load(),
                       model.rule_tables.load(), ratio, table or FUNCTIONS[function])


# choosing a point

@pytest.mark.parametrize("points,ratio", [
    ({1.8: 0.5, 2.0: -0.2}, 2.0),
    ({1.8: -0.2, 2.0: 0.5}, 1.8),
    ({1.8: 0.3, 2.0: -0.3}, 1.8),
    ({2.0: -0.3, 1.8: 0.3}, 1.8),
])
def test_best_point_is_the_least_skew_then_the_lower_ratio(points, ratio):
    assert probe.best_point({key: {"skew_pct": skew} for key, skew in points.items()}) == ratio


def test_best_point_of_no_points_fails():
    with pytest.raises(probe.ProbeError, match="no probe point"):
        probe.best_point({})


# figures of one point

def nand2_values(larger, smaller):
    """Measures of nand2_1 with the larger delays and charges on pin larger."""
    values = {"skew_uctox_hv__nand2_1_pct": -3.5}
    for pin, (rise, fall) in ((larger, (131e-12, 101e-12)), (smaller, (120e-12, 95e-12))):
        values[f"d_rise_nand2_1_{pin}_y"] = rise
        values[f"d_fall_nand2_1_{pin}_y"] = fall
    tags = {"a": "nand2_1_0", "b": "nand2_1_1"}
    # 2.0 fF rising and 2.2 fF falling on one pin, 1.8 fF both ways on the other
    values[f"q_rise_{tags[larger]}"] = -2.0e-15 * 3.3
    values[f"q_fall_{tags[larger]}"] = 2.2e-15 * 3.3
    values[f"q_rise_{tags[smaller]}"] = -1.8e-15 * 3.3
    values[f"q_fall_{tags[smaller]}"] = 1.8e-15 * 3.3
    return values


@pytest.mark.parametrize("larger,smaller", [("a", "b"), ("b", "a")])
def test_point_figures_against_a_hand_calculation(larger, smaller):
    nand2 = drawn("nand2", 3.0)
    made = stimulus.copies(nand2)
    assert [copy.tag for copy in made] == ["nand2_1_0", "nand2_1_1"]
    figures = probe.point_figures(nand2_values(larger, smaller), nand2, made, 3.3, "hand")
    # (6.6 fC + 7.26 fC) / 2 / 3.3 V = 2.1 fF, and the slowest edge is 131 ps
    assert figures == {"skew_pct": -3.5, "delay_ps": pytest.approx(131.0, rel=1e-9),
                       "capacitance_ff": pytest.approx(2.1, rel=1e-9)}


@pytest.mark.parametrize("missing", ["skew_uctox_hv__nand2_1_pct", "d_fall_nand2_1_b_y", "q_fall_nand2_1_1"])
def test_point_figures_without_a_measure_fail(missing):
    nand2 = drawn("nand2", 3.0)
    values = nand2_values("a", "b")
    del values[missing]
    with pytest.raises(spice.SpiceError, match=f"ratio 3: ngspice printed no {missing}"):
        probe.point_figures(values, nand2, stimulus.copies(nand2), 3.3, "ratio 3")


@pytest.mark.parametrize("rise,fall", [(0.0, 0.0), (1e-15, 1e-15), (1e-15, -1e-15)])
def test_point_figures_with_a_capacitance_not_positive_fail(rise, fall):
    nand2 = drawn("nand2", 3.0)
    values = dict(nand2_values("a", "b"), q_rise_nand2_1_1=rise, q_fall_nand2_1_1=fall)
    with pytest.raises(probe.ProbeError, match="not positive"):
        probe.point_figures(values, nand2, stimulus.copies(nand2), 3.3, "ratio 3")


def test_point_figures_keep_a_small_positive_capacitance():
    nand2 = drawn("nand2", 3.0)
    values = dict(nand2_values("a", "b"), q_rise_nand2_1_1=-3.3e-18, q_fall_nand2_1_1=3.3e-18)
    assert probe.point_figures(values, nand2, stimulus.copies(nand2), 3.3, "ratio 3")["capacitance_ff"] == \
        pytest.approx(2.1)


# A stand-in cell with linear input capacitors of 2 and 1.5 fF runs in the
# probe's own deck, so the charge measures and their signs are held to C = Q / V.
def test_probe_deck_measures_a_known_capacitance(tmp_path):
    nand2 = drawn("nand2", 3.0)
    corner = corners.typical(3.3)
    shutil.copy(CASES / "nand2_capacitors.spice", tmp_path / "sweep.spice")
    text, made = probe.deck(nand2, corner, (3.0,))
    values = spice.figures(spice.run(text, tmp_path, "probe"))["3.0"]
    assert values["q_rise_nand2_1_0"] < 0 < values["q_fall_nand2_1_0"]
    figures = probe.point_figures(values, nand2, made, corner.vdd, "stand-in")
    assert figures["capacitance_ff"] == pytest.approx(2.0, rel=0.01)
    # The middle point ramps over 667 ps into 10k and 16 fF (tau 160 ps), and
    # the output lags by d = tau (1 - exp(-(333 ps + d) / tau)), 152.3 ps.
    assert figures["delay_ps"] == pytest.approx(152.3, rel=0.01)


# schematic

def test_a21oi_schematic_has_the_fingers_of_the_model():
    cell = drawn("a21oi", 3.0)
    text = probe.schematic(cell)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert [round(float(WIDTH.search(line).group(1)) * 1000) for line in lines] == \
        [device.width for device in cell.transistors]
    # pull-down as in the a21oi devices test, and every pull-up path two deep
    # at the unit pfet, 550 x 3.0 = 1650 nm in one finger
    nfets = sorted(float(WIDTH.search(line).group(1)) for line in lines if "nfet" in line)
    pfets = sorted(float(WIDTH.search(line).group(1)) for line in lines if "pfet" in line)
    assert nfets == [0.42, 0.42, 0.52, 0.52, 0.52] and pfets == [1.65, 1.65, 1.65]
    assert "ad=0.33 pd=3.7 as=0.33 ps=3.7 w=1.65 l=0.5" in lines[-1]
    assert "ad=0.084 pd=1.24 as=0.084 ps=1.24 w=0.42 l=0.5" in lines[1]


def test_sweep_netlist_scales_the_schematic_pfets():
    cell = drawn("a21oi", 3.0)
    text = probe.schematic(cell)
    swept = sizing.sweep_netlist(text, cell.name).splitlines()
    assert swept[-2].endswith("ad={0.33*pscale} pd={3.7+2*1.65*(pscale-1)} as={0.33*pscale} "
                              "ps={3.7+2*1.65*(pscale-1)} w={1.65*pscale} l=0.5")
    assert sum("pscale" in line for line in swept) == 3
    assert [line for line in swept if "nfet" in line] == [line for line in text.splitlines() if "nfet" in line]


# rules and variants

def test_stack_depth_rule_gives_nand2_nfets_twice_the_unit():
    cell = drawn("nand2", 3.0, probe.StackDepthModel)
    nfets = {gate: (total, fingers) for kind, gate, total, fingers, _ in cell.logical_devices() if kind == "n"}
    # 2 x 550 on A and 0.8 of that on B, drawn as two stacks in the 550 nm band
    assert nfets == {"A": (1100, 2), "B": (880, 2)}


def test_tapered_moves_the_taper_to_one_gate():
    pull_down = FUNCTIONS["a21oi"].pull_down
    assert probe.tapered(pull_down, "A1", 0.9) == Parallel((Series((Device("A1", 0.9), Device("A2"))),
                                                             Device("B1")))
    assert probe.tapered(FUNCTIONS["nor2"].pull_up, "A", 1.0) == Series((Device("A"), Device("B")))


def test_nor2_variants_try_each_taper_under_both_rules():
    found = [(rule, taper, model_class) for rule, taper, model_class, _ in probe.variants("nor2")]
    assert found == [("stack depth", "none", probe.StackDepthModel),
                     ("stack depth", "p A 1.3", probe.StackDepthModel),
                     ("equal pull", "none", model.CellModel),
                     ("equal pull", "p A 1.15", model.CellModel),
                     ("equal pull", "p A 1.3", model.CellModel),
                     ("equal pull", "p A 1.5", model.CellModel)]
    tables = {taper: table for rule, taper, _, table in probe.variants("nor2") if rule == "equal pull"}
    assert tables["p A 1.3"].pull_up == Series((Device("A", 1.3), Device("B")))
    assert tables["none"].pull_down == FUNCTIONS["nor2"].pull_down


def test_nand2_variant_at_0_7_cant_be_drawn():
    table = {taper: table for rule, taper, _, table in probe.variants("nand2") if rule == "equal pull"}["n B 0.7"]
    with pytest.raises(model.ModelError, match="550 nm band"):
        drawn("nand2", 3.0, table=table)


# binned ratios

def test_binned_drops_a_ratio_that_takes_a_pfet_under_the_floor():
    # nand2_1 at 3.0 has pfets of 1650 nm: 418 nm at 0.76 and 423.5 nm at 0.77
    assert probe.binned(drawn("nand2", 3.0), (0.76, 0.77, 1.0)) == [0.77, 1.0]


def test_binned_with_no_ratio_left_fails():
    with pytest.raises(probe.ProbeError, match="no ratio of the sweep"):
        probe.binned(drawn("nand2", 3.0), (0.5, 0.76))
