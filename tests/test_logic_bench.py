import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import logic  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "ring_tables"
BAD = ROOT / "tests" / "cases" / "ring_tables_bad"


def test_table_from_tuning_rows():
    ring = logic.load_table(TABLES / "tt.csv")
    assert len(ring["f_band"]) == 32 and len(ring["kfine"]) == 32
    assert ring["f_band"][0] == pytest.approx((82.371627 + 118.910375) / 2 * 1e6)
    assert ring["kfine"][0] == pytest.approx((118.910375 - 82.371627) / 16383 / ((82.371627 + 118.910375) / 2))
    assert ring["f_band"][31] > ring["f_band"][0]


@pytest.mark.parametrize("name", ["missing_run.csv", "garbled.csv", "short.csv"])
def test_bad_tables_fail(name):
    with pytest.raises(logic.BenchError):
        logic.load_table(BAD / name)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        logic.load_table(tmp_path / "none.csv")


def test_lock_codes_reach_the_target():
    ring = logic.load_table(TABLES / "tt.csv")
    for n_div in (6, 7, 8):
        band, fine = logic.lock_codes(ring, n_div)
        frequency = logic.loop_model.frequency(ring, band, fine)
        assert frequency == pytest.approx(n_div * 25e6, rel=2e-5)
