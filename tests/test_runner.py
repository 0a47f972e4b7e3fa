import shutil
from pathlib import Path

import pytest

from upvt import ngspice, pads, sample

CASES = Path(__file__).parent / "cases"
PAD = "sky130_fd_io__top_gpiov2"

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")


def points(description):
    arc_class = description["arc_class"][0]
    mode = pads.parse_mode(arc_class["modes"][0])
    good = sample.table_point(arc_class, mode, (1.8, 3.3, 25.0), 0.05, 1.0)
    failed_op = dict(good, vddio=-1e4)
    rejected_tran = dict(good, cload=2e-12, tstop=-1e-9)
    return mode, [good, failed_op, rejected_tran]


@needs_ngspice
def test_failed_operating_point_and_rejected_tran_fail(tmp_path):
    description = pads.load(PAD)
    mode, batch = points(description)
    cache = ngspice.Cache(tmp_path / "cache")
    records = ngspice.run_points("output", description, mode, batch,
                                 CASES / "stub_gpiov2.sp", 1, tmp_path / "runs", cache)
    assert records[0]["status"] == "ok", records[0].get("message")
    assert records[0]["measures"]["d_rise"] > 0
    assert records[1]["status"] == "failed"
    assert records[2]["status"] == "failed"
    cached = list((tmp_path / "cache").rglob("*.json"))
    assert len(cached) == 1

    again = ngspice.run_points("output", description, mode, batch,
                               CASES / "stub_gpiov2.sp", 1, tmp_path / "runs", cache)
    assert again[0].get("cached") is True
    assert again[1]["status"] == "failed" and not again[1].get("cached")
