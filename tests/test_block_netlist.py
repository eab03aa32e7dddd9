"""The block's gate-level netlists elaborate in Icarus Verilog against the
library's Verilog models, committed and built."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "uctox_hv_ctl.v"
ROUTED = ROOT / "build" / "block" / "6_final.odb"
DEFINES = [[], ["-DUSE_POWER_PINS"]]


def elaborate(netlist, models, folder, defines=()):
    """iverilog's exit status and output for the netlist's top module, uctox_hv_ctl."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    files = sorted(Path(models).glob("uctox_hv__*.v"))
    assert files, f"no Verilog model in {models}"
    run = subprocess.run([iverilog, *defines, "-s", "uctox_hv_ctl", "-o", str(folder / "ctl.vvp"), str(netlist),
                          *map(str, files)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("defines", DEFINES, ids=["plain", "power_pins"])
def test_block_netlist_elaborates_with_the_committed_models(defines, tmp_path):
    status, output = elaborate(NETLIST, ROOT / "views" / "verilog", tmp_path, defines)
    assert status == 0, output


@pytest.mark.parametrize("defines", DEFINES, ids=["plain", "power_pins"])
def test_block_netlist_elaborates_with_the_built_models(defines, tmp_path):
    status, output = elaborate(NETLIST, ROOT / "build" / "views" / "verilog", tmp_path, defines)
    assert status == 0, output


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
def test_routed_netlist_with_its_physical_cells_elaborates_with_the_built_models(power, tmp_path):
    """The flow's 6_final.v leaves out the tap, fill and decap cells, so the
    netlist is written again from the routed database with them."""
    assert ROUTED.is_file(), f"no routed block {ROUTED}: run make block"
    netlist = tmp_path / "routed.v"
    script = tmp_path / "write.tcl"
    script.write_text(f"read_db {ROUTED}\nwrite_verilog {'-include_pwr_gnd ' if power else ''}{netlist}\n")
    run = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert run.returncode == 0 and netlist.is_file(), run.stdout + run.stderr
    text = netlist.read_text()
    for cell in ("uctox_hv__tapvpwrvgnd_1", "uctox_hv__fill_1", "uctox_hv__decap_12"):
        assert f"{cell} " in text, f"the routed netlist has no {cell}"
    status, output = elaborate(netlist, ROOT / "build" / "views" / "verilog", tmp_path,
                               DEFINES[1] if power else DEFINES[0])
    assert status == 0, output


def test_netlist_of_a_cell_without_a_model_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "views" / "verilog", models)
    (models / "uctox_hv__decap_8.v").unlink()
    status, output = elaborate(NETLIST, models, tmp_path)
    assert status != 0
    assert "Unknown module type: uctox_hv__decap_8" in output


def test_garbled_model_fails(tmp_path):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "views" / "verilog", models)
    path = models / "uctox_hv__decap_4.v"
    path.write_text(path.read_text().replace("endmodule", ""))
    status, _ = elaborate(NETLIST, models, tmp_path)
    assert status != 0
