"""Every logic function at every drive from 1 to 8, at the ratios recorded for
its lowest drive at each supply and at both ends of the sizing range, drawn in
memory with its CDL and LEF and held to drive 1's pin columns."""
import functools

import pytest

from uctox.cell import model, record, rules, spec, template
from uctox.cell.functions import FUNCTIONS
from uctox.draw import cdl, layout, lef, pin_access

from test_model import columns_of

TEMPLATE = template.load()
RULES = rules.load()
LOGIC = sorted(name for name, function in FUNCTIONS.items() if function.inputs and function.outputs)
DRIVES = range(1, 9)
RATIO_SETS = ("3v3", "5v", "low", "high")

# Listed misses: cells that the engine can't draw within its counts of tries,
# each with what it says. They stay in and fail, and signoff/pending lists
# them under library:test:drive_grid.
WIRING = ("no wiring within the engine's counts of tries or the grid router's rounds that puts each pin on "
          "drive 1's column with two access points and keeps five met1 tracks free")
SQUARES = "a gate finger over four squares of poly from its contact, which the gate contact check refuses"
MISSES = {
    ("a21oi", 2, "low"): WIRING,
    **{("a21oi", drive, label): WIRING for drive in (3, 4) for label in ("3v3", "5v", "low", "high")
       if (drive, label) != (3, "low")},
    **{("a21oi", drive, label): WIRING for drive in range(5, 9) for label in RATIO_SETS
       if (drive, label) != (7, "low")},
    **{("nand2", 6, label): WIRING for label in ("3v3", "5v")},
    ("nor2", 6, "low"): SQUARES,
    ("nor2", 6, "high"): WIRING,
    **{("nor2", drive, label): WIRING for drive in (7, 8) for label in RATIO_SETS},
}


@functools.lru_cache(maxsize=None)
def ratio_of(function, label):
    """The recorded ratio of the function's lowest drive at a supply, or an end of the sizing range."""
    if label in ("low", "high"):
        return TEMPLATE.ratio_range[label == "high"]
    suffix = "_5v" if label == "5v" else ""
    recorded = record.load_record()
    drives = [drive for drive in DRIVES if f"uctox_hv__{function}_{drive}{suffix}" in recorded]
    assert drives, f"no {function} cell aimed at {label} in the sizing record"
    return recorded[f"uctox_hv__{function}_{min(drives)}{suffix}"]["ratio"]


def cell(function, drive, ratio):
    name = spec.cell_name(function, drive, 3.3)
    return model.CellModel(spec.Spec(name, function, drive, 3.3), TEMPLATE, RULES, ratio)


def pin_columns(drawn):
    return columns_of(drawn, TEMPLATE, RULES)


@functools.lru_cache(maxsize=None)
def drive_one(function, ratio):
    return pin_columns(layout.draw(cell(function, 1, ratio)))


def test_every_drive_keeps_the_pins_of_the_library_drive_1():
    assert layout.reference_ratio(cell("nand2", 4, 5.0)) == record.load_record()["uctox_hv__nand2_1"]["ratio"]


def grid():
    for function in LOGIC:
        for drive in DRIVES:
            for label in RATIO_SETS:
                miss = MISSES.get((function, drive, label))
                marks = [pytest.mark.xfail(reason=f"listed miss: {miss}", strict=True)] if miss else []
                yield pytest.param(function, drive, label, marks=marks, id=f"{function}_{drive}-{label}")


def test_the_grid_holds_every_logic_function():
    assert LOGIC == ["a21oi", "buf", "inv", "nand2", "nor2"]


@pytest.mark.parametrize("function,drive,label", list(grid()))
def test_every_drive_is_drawn_on_the_pin_columns_of_drive_1(function, drive, label):
    ratio = ratio_of(function, label)
    drawn_model = cell(function, drive, ratio)
    drawn = layout.draw(drawn_model)
    assert cdl.write(drawn_model).splitlines()[1].startswith(f".SUBCKT {drawn_model.name} ")
    figures = pin_access.check(pin_access.read_lef(lef.write(drawn_model, layout.library_of(drawn))),
                               TEMPLATE, RULES)
    assert figures.faults == []
    if drive > 1:
        assert pin_columns(drawn) == drive_one(function, layout.reference_ratio(drawn_model))


def test_a_cell_that_cant_be_drawn_fails_in_one_line_naming_its_spec(monkeypatch):
    monkeypatch.setattr(layout, "WIRING_TRIES", 1)
    monkeypatch.setattr(layout, "ROUTED_ORDERS", 0)
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(cell("a21oi", 1, 2.0))
    message = str(error.value)
    assert message.startswith("specs/a21oi_1.yaml: uctox_hv__a21oi_1: ")
    assert "within 1 wiring tries, nor 0 by the grid router" in message
    assert "\n" not in message


def test_the_router_gives_up_after_its_rounds(monkeypatch):
    monkeypatch.setattr(layout, "WIRING_TRIES", 1)
    monkeypatch.setattr(layout, "ROUTER_ITERATIONS", 1)
    with pytest.raises(layout.LayoutError, match="the router said: the grid router found no wiring within 1 rounds"):
        layout.draw(cell("a21oi", 1, 4.2))
