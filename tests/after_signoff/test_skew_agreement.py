from pathlib import Path

from uctox.cell import corners, model
from uctox.timing import sizing

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "build" / "signoff" / "uctox_hv" / "spec" / "values.csv"


def test_sizing_skew_agrees_with_the_bench_on_signoffs_extraction():
    record = sizing.load_record()
    assert record, "the sizing record holds no cell"
    for cell, entry in record.items():
        cell_model = model.load(cell)
        corner = corners.typical(cell_model.spec.supply).name
        bench = sizing.bench_skew(VALUES, cell, corner)
        sizing.agree(entry["skew_pct"], bench, cell_model.template.agreement_pp)
