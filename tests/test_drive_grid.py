"""Every logic function at every drive from 1 to 8, at both ends of the sizing
range, drawn in memory with its CDL and LEF and held to drive 1's pin columns."""
import functools

import pytest

from uctox.cell import model, rules, spec, template
from uctox.cell.functions import FUNCTIONS
from uctox.draw import cdl, layout, lef, pin_access

from test_model import columns_of

TEMPLATE = template.load()
RULES = rules.load()
LOGIC = sorted(name for name, function in FUNCTIONS.items() if function.inputs and function.outputs)
DRIVES = range(1, 9)
RATIOS = (2.0, 5.0)

# Listed misses: cells that the engine can't draw within its counts of tries,
# each with what it says. They stay in and fail, and signoff/pending lists
# them under library:test:drive_grid.
WIRING = ("no wiring within the engine's counts of tries that puts each pin on drive 1's column with two "
          "access points and keeps five met1 tracks free")
DRIVE_ONE = "its drive 1 at ratio 5.0 can't be drawn, so its pin columns are unknown"
MISSES = {
    ("a21oi", 1, 5.0): WIRING,
    **{("a21oi", drive, 2.0): WIRING for drive in range(2, 9)},
    **{("a21oi", drive, 5.0): DRIVE_ONE for drive in range(2, 9)},
    ("inv", 7, 5.0): WIRING,
    ("inv", 8, 5.0): WIRING,
    **{("nand2", drive, 5.0): WIRING for drive in range(2, 9)},
    ("nand2", 3, 2.0): WIRING,
    ("nand2", 4, 2.0): WIRING,
    ("buf", 6, 2.0): WIRING,
    **{("nor2", drive, ratio): WIRING for drive, ratio in ((5, 5.0), (6, 2.0), (6, 5.0), (7, 2.0), (7, 5.0),
                                                            (8, 2.0), (8, 5.0))},
}


def cell(function, drive, ratio):
    name = spec.cell_name(function, drive, 3.3)
    return model.CellModel(spec.Spec(name, function, drive, 3.3), TEMPLATE, RULES, ratio)


def pin_columns(drawn):
    return columns_of(drawn, TEMPLATE, RULES)


@functools.lru_cache(maxsize=None)
def drive_one(function, ratio):
    return pin_columns(layout.draw(cell(function, 1, ratio)))


def grid():
    for function in LOGIC:
        for drive in DRIVES:
            for ratio in RATIOS:
                miss = MISSES.get((function, drive, ratio))
                marks = [pytest.mark.xfail(reason=f"listed miss: {miss}", strict=True)] if miss else []
                yield pytest.param(function, drive, ratio, marks=marks, id=f"{function}_{drive}-{ratio}")


def test_the_grid_holds_every_logic_function():
    assert LOGIC == ["a21oi", "buf", "inv", "nand2", "nor2"]


@pytest.mark.parametrize("function,drive,ratio", list(grid()))
def test_every_drive_is_drawn_on_the_pin_columns_of_drive_1(function, drive, ratio):
    drawn_model = cell(function, drive, ratio)
    drawn = layout.draw(drawn_model)
    assert cdl.write(drawn_model).splitlines()[1].startswith(f".SUBCKT {drawn_model.name} ")
    figures = pin_access.check(pin_access.read_lef(lef.write(drawn_model, layout.library_of(drawn))),
                               TEMPLATE, RULES)
    assert figures.faults == []
    assert pin_columns(drawn) == drive_one(function, ratio)


def test_a_cell_that_cant_be_drawn_fails_in_one_line_naming_its_spec(monkeypatch):
    monkeypatch.setattr(layout, "WIRING_TRIES", 1)
    with pytest.raises(layout.LayoutError) as error:
        layout.draw(cell("a21oi", 1, 2.0))
    message = str(error.value)
    assert message.startswith("specs/a21oi_1.yaml: uctox_hv__a21oi_1: ") and "within 1 wiring tries" in message
    assert "\n" not in message
