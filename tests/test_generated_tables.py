import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "rtl"), str(ROOT / "model")]

import circuit_digest  # noqa: E402
import fine_gain_table  # noqa: E402
import loop_model  # noqa: E402

TUNING = ROOT / "rtl" / "ring_tuning_tt.csv"
GAIN_TABLE = ROOT / "rtl" / "cayfab_band_gain.sv"
MODEL_CASE = ROOT / "tests" / "cases" / "model_tt.json"


def tuning_digest(path):
    first = Path(path).read_text().splitlines()[0]
    match = re.search(r"circuits sha256 ([0-9a-f]{64})\b", first)
    assert match, f"{path}: the run line names no circuits digest"
    return match.group(1)


def test_ring_tuning_file_comes_from_todays_circuits():
    assert tuning_digest(TUNING) == circuit_digest.digest()


def test_fine_gain_table_is_generated_from_the_tuning_file():
    assert GAIN_TABLE.read_text() == fine_gain_table.package(TUNING, TUNING.relative_to(ROOT))


def test_model_case_comes_from_todays_circuits():
    case = json.loads(MODEL_CASE.read_text())
    assert case["circuits_sha256"] == circuit_digest.digest()
    assert "commit" in case["run"]
    loop_model.check_ring(case["ring"])


def test_digest_follows_every_oscillator_circuit(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    base = circuit_digest.digest(tmp_path)
    assert base == circuit_digest.digest()
    for name in ("dac_fine", "flop"):
        path = tmp_path / "circuits" / f"{name}.sp"
        original = path.read_text()
        path.write_text(original.replace("l=2u", "l=2.1u", 1) if "l=2u" in original else original + "\n")
        assert circuit_digest.digest(tmp_path) != base
        path.write_text(original)
    assert circuit_digest.digest(tmp_path) == base


def test_digest_of_a_missing_circuit_fails(tmp_path):
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits")
    (tmp_path / "circuits" / "ring.sp").unlink()
    with pytest.raises(OSError):
        circuit_digest.digest(tmp_path)


def test_run_line_without_a_digest_fails(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("# run: somewhere\nband,f_fine0_mhz,f_fine16383_mhz\n")
    with pytest.raises(AssertionError):
        tuning_digest(path)
