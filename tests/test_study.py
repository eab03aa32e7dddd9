import json

import pytest

from test_agreement import results
from uctox.timing import agreement, study


def run(seconds=1.5, **figures):
    found = results(**figures)
    found["ngspice_seconds"] = seconds
    return found


def test_worst_point_of_each_kind_in_either_order():
    reference = run()
    for first, second in ((0.3003, 0.3009), (0.3009, 0.3003)):
        table = run(timing=first)
        table["arcs"][0]["cell_fall"][0][0] = second
        share, point = agreement.worst(reference, table)["timing"]
        assert point.place == ("A to Y cell_fall[0][0]" if second > first else "A to Y cell_rise[0][0]")
        assert share == pytest.approx(0.0009 / 0.0003)


def test_entry_counts_the_points_over_the_bar():
    row = study.entry("uctox_hv__inv_1", "tt_025C_3v30", run(energy=0.3002, capacitance=0.0041), run(seconds=9.0))
    assert row["table_seconds"] == 1.5 and row["reference_seconds"] == 9.0
    assert [point.kind for point in row["over"]] == ["capacitance"]
    assert row["worst"]["energy"][0] == pytest.approx(0.0002 / 0.0003)
    text = study.report([row], "a test")
    line = next(line for line in text.splitlines() if line.startswith("| inv_1 |"))
    assert "| 1.5 | 9.0 |" in line and line.endswith("| 1 pin capacitance |")


def test_run_without_its_seconds_fails():
    table = run()
    del table["ngspice_seconds"]
    with pytest.raises(study.StudyError, match="holds no ngspice_seconds"):
        study.entry("uctox_hv__inv_1", "tt_025C_3v30", table, run())


def test_missing_or_garbled_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", tmp_path)
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.run(["uctox_hv__inv_1"], ["tt_025C_3v30"])
    for kind in ("char", "char-reference"):
        path = tmp_path / kind / "tt_025C_3v30" / "uctox_hv__inv_1" / "results.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(run()))
    (tmp_path / "char-reference" / "tt_025C_3v30" / "uctox_hv__inv_1" / "results.json").write_text('{"arcs": [')
    with pytest.raises(study.StudyError, match="is not JSON"):
        study.run(["uctox_hv__inv_1"], ["tt_025C_3v30"])
