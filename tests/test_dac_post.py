import re
import shutil
from pathlib import Path

import numpy as np
import pytest

import dac_post

CASES = Path(__file__).resolve().parent / "cases" / "dac_bad"
UNIT = 1e-9              # A for one unit of the made-up transfer
BASE = 5e-6              # A at code 0 with every offset 0


def true_transfer(offsets, low, gains=None):
    """Transfer in units of the made-up DAC at every held code"""
    codes = dac_post.CODES
    gains = np.ones(64) if gains is None else np.asarray(gains)
    bits = (codes[:, None] >> np.arange(8)) & 1
    return 256 * (codes // 256) + np.asarray(offsets)[codes // 256] + gains[codes // 256] * (bits @ np.asarray(low))


def write_run(folder, offsets, low, prop, settle_tail=0.0, gains=None):
    """dac.txt with each hold flat over its last 59 ns, or moving by settle_tail A over it, and
    dac_points.txt about code 8192, as the deck writes them"""
    values = BASE + UNIT * true_transfer(offsets, low, gains)
    rows = ["time i(vsense)", f"{0.0:.10e} {values[0]:.10e}"]
    for index, value in enumerate(values):
        start = index * dac_post.HOLD
        rows.append(f"{start + 0.9e-9:.10e} {value - settle_tail:.10e}")
        rows.append(f"{start + dac_post.HOLD:.10e} {value:.10e}")
    (folder / "dac.txt").write_text("\n".join(rows) + "\n")

    base = BASE + UNIT * (8192 + offsets[32])
    lines = [f"base = {base:.12e}"]
    here = 1.0 if gains is None else gains[32]
    lines += [f"low{bit} = {base + UNIT * here * low[bit]:.12e}" for bit in range(8)]
    lines += [f"prop{bit} = {base + UNIT * prop[bit]:.12e}" for bit in range(8)]
    (folder / "dac_points.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")


def made_up():
    rng = np.random.default_rng(3)
    offsets = rng.uniform(-40, 40, 64)
    low = 0.85 * 2.0 ** np.arange(8) * rng.uniform(0.98, 1.02, 8)
    prop = 1.01 * 2.0 ** np.arange(8)
    return offsets, low, prop


# TRANSFER

def test_transfer_known_answer(tmp_path):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    found = dac_post.transfer(tmp_path)

    # The mean LSB is the held range over its codes, so every figure comes out in units of it
    true = true_transfer(offsets, low)
    scale = (dac_post.LAST_CODE - dac_post.FIRST_CODE) / (true[-1] - true[0])
    assert found["lsb"] == pytest.approx(UNIT / scale, rel=1e-9)
    assert found["low"] == pytest.approx(scale * low, rel=1e-6)
    assert found["prop"] == pytest.approx(scale * prop, rel=1e-6)
    segments = np.arange(64)
    expected = (scale - 1) * (256 * segments - 8192) + scale * (offsets - offsets[32])
    assert found["offsets"] == pytest.approx(expected, abs=1e-5)
    assert found["offsets"][32] == 0
    assert found["gains"] == pytest.approx(np.ones(64), abs=1e-6)


def test_segment_gains_known_answer(tmp_path):
    # The weights at 8192 are segment 32's, so every gain comes out relative to it
    offsets, low, prop = made_up()
    gains = np.linspace(1.18, 0.86, 64)
    write_run(tmp_path, offsets, low, prop, gains=gains)
    found = dac_post.transfer(tmp_path)
    assert found["gains"] == pytest.approx(gains / gains[32], rel=1e-5)
    assert found["gains"][0] > found["gains"][63]
    final, _ = dac_post.hold_currents(tmp_path)
    measured = 8192 + (final - final[np.searchsorted(dac_post.CODES, 8192)]) / found["lsb"]
    segment = dac_post.CODES // 256
    rebuilt = (256 * segment + np.array(found["offsets"])[segment]
               + np.array(found["gains"])[segment] * dac_post.low_sum(dac_post.CODES, found["low"]))
    assert rebuilt == pytest.approx(measured, abs=1e-5)


def test_transfer_rebuilds_every_held_code(tmp_path):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    found = dac_post.transfer(tmp_path)
    final, _ = dac_post.hold_currents(tmp_path)
    measured = 8192 + (final - final[np.searchsorted(dac_post.CODES, 8192)]) / found["lsb"]
    rebuilt = (256 * (dac_post.CODES // 256) + np.array(found["offsets"])[dac_post.CODES // 256]
               + dac_post.low_sum(dac_post.CODES, found["low"]))
    assert rebuilt == pytest.approx(measured, abs=1e-5)


def test_weights_take_the_base_point_off():
    points = {"base": 3e-6, **{f"low{bit}": 3e-6 + 2e-9 * (bit + 1) for bit in range(8)},
              **{f"prop{bit}": 3e-6 + 0.5e-9 for bit in range(8)}}
    low, prop = dac_post.weights(points, 1e-9)
    assert low == pytest.approx(2.0 * np.arange(1, 9))
    assert prop == pytest.approx(0.5 * np.ones(8))


# BENCH FIGURES

def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert dac_post.main() == 0
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE)}


@pytest.mark.parametrize("gap_segment, other_segment", [(9, 41), (41, 9)])
def test_largest_boundary_step_in_either_order(tmp_path, monkeypatch, capsys, gap_segment, other_segment):
    # Ideal but for a middle boundary 30 units high at one segment and 12 units at another,
    # and a top boundary of 0.5 units at 6144
    offsets = np.zeros(64)
    offsets[gap_segment:] += 30
    offsets[other_segment:] += 12
    offsets[24:] += 0.5 - 1
    low = 2.0 ** np.arange(8)
    write_run(tmp_path, offsets, low, 1.2 * low)
    figures = run_main(tmp_path, monkeypatch, capsys)
    true = true_transfer(offsets, low)
    scale = (dac_post.LAST_CODE - dac_post.FIRST_CODE) / (true[-1] - true[0])
    assert figures["max_boundary_step_lsb"] == pytest.approx(31 * scale, abs=1e-3)
    assert figures["max_middle_step_lsb"] == pytest.approx(31 * scale, abs=1e-3)
    assert figures["largest_boundary_code"] == 256 * gap_segment
    assert figures["min_boundary_step_lsb"] == pytest.approx(0.5 * scale, abs=1e-3)
    assert figures["min_top_step_lsb"] == pytest.approx(0.5 * scale, abs=1e-3)
    assert figures["prop_scale_error_pct"] == pytest.approx(20, abs=0.01)
    assert figures["local_lsb"] == pytest.approx(scale, abs=1e-4)
    assert figures["cpu_s"] == 12.5


def test_prop_scale_error_either_side(tmp_path, monkeypatch, capsys):
    low = 0.85 * 2.0 ** np.arange(8)
    for prop, expected in ((1.01 * 2.0 ** np.arange(8), 100 * (1.01 / 0.85 - 1)),
                           (0.80 * 2.0 ** np.arange(8), 100 * (1 - 0.80 / 0.85))):
        write_run(tmp_path, np.zeros(64), low, prop)
        assert run_main(tmp_path, monkeypatch, capsys)["prop_scale_error_pct"] == pytest.approx(expected, abs=0.01)


def test_unsettled_hold_fails(tmp_path, monkeypatch):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop, settle_tail=10e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(dac_post.DacError, match="moved"):
        dac_post.main()


def test_operating_point_off_its_hold_fails(tmp_path, monkeypatch):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    points = tmp_path / "dac_points.txt"
    text = points.read_text().splitlines()
    text[0] = f"base = {BASE + UNIT * (8192 + offsets[32] + 5):.12e}"
    points.write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(dac_post.DacError, match="operating point"):
        dac_post.main()


# BAD RECORDS

@pytest.mark.parametrize("case", ["short", "garbled", "unordered"])
def test_bad_record_fails(tmp_path, case):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    shutil.copy(CASES / f"{case}.txt", tmp_path / "dac.txt")
    with pytest.raises(dac_post.DacError):
        dac_post.transfer(tmp_path)


def test_missing_record_fails(tmp_path):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    (tmp_path / "dac.txt").unlink()
    with pytest.raises(OSError):
        dac_post.transfer(tmp_path)


def test_flat_record_fails(tmp_path):
    write_run(tmp_path, np.zeros(64), np.zeros(8), np.ones(8))
    table = np.loadtxt(tmp_path / "dac.txt", skiprows=1)
    table[:, 1] = BASE
    np.savetxt(tmp_path / "dac.txt", table, header="time i(vsense)", comments="")
    with pytest.raises(dac_post.DacError, match="range"):
        dac_post.transfer(tmp_path)


@pytest.mark.parametrize("case", ["points_missing", "points_garbled"])
def test_bad_operating_points_fail(tmp_path, case):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    shutil.copy(CASES / f"{case}.txt", tmp_path / "dac_points.txt")
    with pytest.raises(dac_post.DacError):
        dac_post.transfer(tmp_path)


def test_no_operating_points_fail(tmp_path):
    offsets, low, prop = made_up()
    write_run(tmp_path, offsets, low, prop)
    (tmp_path / "dac_points.txt").unlink()
    with pytest.raises(dac_post.DacError):
        dac_post.transfer(tmp_path)


def test_operating_point_that_lowers_the_current_fails():
    points = {"base": 3e-6, **{f"low{bit}": 3e-6 + 1e-9 * (1 << bit) for bit in range(8)},
              **{f"prop{bit}": 3e-6 + 1e-9 * (1 << bit) for bit in range(8)}}
    points["low5"] = 1e-6
    with pytest.raises(dac_post.DacError, match="low5"):
        dac_post.weights(points, 1e-9)
    points["low5"], points["prop2"] = 3e-6 + 32e-9, 3e-6
    with pytest.raises(dac_post.DacError, match="prop2"):
        dac_post.weights(points, 1e-9)
