import json
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_table

from uctox import liberty, model, template, verilog

CASE = Path(__file__).parent / "cases" / "char" / "inv_1_tt_025C_3v30.json"
PATH = re.compile(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);")


@pytest.fixture
def inverter():
    return model.load("uctox_hv__inv_1")


@pytest.fixture
def lib_path(inverter, tmp_path):
    path = tmp_path / "uctox_hv__inv_1.lib"
    path.write_text(liberty.write(inverter, json.loads(CASE.read_text()), template.load()))
    return path


def printed_middle(lib_path, pin, output, name, middle, cell="uctox_hv__inv_1"):
    table = select_timing_table(select_pin(select_cell(parse_liberty(lib_path.read_text()), cell), output), pin, name)
    row = list(table.get_array("index_1")[0]).index(middle[0])
    column = list(table.get_array("index_2")[0]).index(middle[1])
    return table["values"][row].value.split(",")[column].strip()


def test_specify_delays_are_the_middle_cell_rise_and_fall(inverter, lib_path):
    paths = PATH.findall(verilog.write(inverter, lib_path))
    assert [(pin, output) for pin, output, _, _ in paths] == [("A", "Y")]
    middle = template.load().middle(inverter.drive)
    for pin, output, rise, fall in paths:
        assert rise == printed_middle(lib_path, pin, output, "cell_rise", middle)
        assert fall == printed_middle(lib_path, pin, output, "cell_fall", middle)
        assert rise != fall


def test_middle_slew_missing_from_the_index_fails(inverter, lib_path):
    lib_path.write_text(lib_path.read_text().replace('index_1 ("0.05000, 0.10000, 0.20000, 0.40000,',
                                                     'index_1 ("0.05000, 0.10000, 0.20000, 0.41000,'))
    with pytest.raises(verilog.VerilogError, match="index_1 of cell_rise of A -> Y .* has no 0.4"):
        verilog.write(inverter, lib_path)


def test_missing_liberty_fails(inverter, tmp_path):
    with pytest.raises(verilog.VerilogError, match="no Liberty file"):
        verilog.write(inverter, tmp_path / "absent.lib")
