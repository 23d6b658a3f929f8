import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_bench  # noqa: E402


def test_bandwidth_of_a_first_order_low_pass():
    corner = 1.3e6
    gains = {f: 1 / np.sqrt(1 + (f / corner) ** 2) for f in (0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6)}
    # log interpolation between 1 and 2 MHz lands within a few percent of the corner
    assert model_bench.bandwidth(gains) == pytest.approx(corner, rel=0.05)


def test_bandwidth_with_peaking_takes_the_last_fall():
    gains = {0.25e6: 1.0, 0.5e6: 1.3, 1e6: 0.9, 2e6: 0.5, 4e6: 0.2}
    expected = np.exp(np.log(1e6) + (0.9 - 2 ** -0.5) / 0.4 * np.log(2))
    assert model_bench.bandwidth(gains) == pytest.approx(expected)


def test_bandwidth_not_bracketed_gives_none():
    assert model_bench.bandwidth({1e6: 0.5, 2e6: 0.3}) is None
    assert model_bench.bandwidth({1e6: 1.0, 2e6: 0.9}) is None


def test_lock_in_known_answer():
    times = np.arange(2000) * 40e-9
    values = 3e-12 * np.sin(2 * np.pi * 1e6 * times + 0.4) + 5e-12 + 1e-7 * times
    amplitude = model_bench.lock_in(times, values, 1e6)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-6)
    reference = model_bench.lock_in(times, np.sin(2 * np.pi * 1e6 * times), 1e6)
    assert np.angle(amplitude / reference) == pytest.approx(0.4, abs=1e-6)


def test_lock_codes_land_on_the_target():
    import loop_model
    ring = loop_model.check_ring({"f_band": [100e6 + 5e6 * b for b in range(32)],
                                  "kfine": [1.5e-5] * 32})
    band, fine = model_bench.lock_codes(ring, 200e6, 27.0, 1.2)
    assert band == 20
    assert loop_model.frequency(ring, band, fine) == pytest.approx(200e6, rel=1e-5)


def test_lock_codes_fail_out_of_reach():
    import loop_model
    ring = loop_model.check_ring({"f_band": [100e6] * 32, "kfine": [1e-6] * 32})
    with pytest.raises(model_bench.BenchError):
        model_bench.lock_codes(ring, 200e6, 27.0, 1.2)


def test_guess_frequency_scales_then_follows_the_line():
    assert model_bench.guess_frequency({}, 0) == pytest.approx(0.8 * 80e6)
    assert model_bench.guess_frequency({16: 2 * 209.6e6}, 0) == pytest.approx(0.8 * 160e6)
    measured = {0: 100e6, 16: 260e6}
    assert model_bench.guess_frequency(measured, 8) == pytest.approx(0.8 * 180e6)
    assert model_bench.guess_frequency(measured, 31) == pytest.approx(0.8 * 410e6)


def test_noise_drift_finds_the_steepest_stretch_in_either_order():
    cycles = np.arange(200)
    times = cycles * 40e-9
    flat = np.zeros(100)
    steep = -5e-12 * np.arange(100)
    for errors in (np.concatenate([flat, steep]), np.concatenate([steep[::-1], flat])):
        assert model_bench.noise_drift(times, errors) == pytest.approx(5e-12)
    assert model_bench.noise_drift(times, 2e-12 * cycles) == pytest.approx(2e-12)


def test_noise_drift_of_a_short_record():
    times = np.arange(4) * 40e-9
    assert model_bench.noise_drift(times, np.array([0.0, 3e-12, 1e-12, 2e-12])) == pytest.approx(3e-12)
    assert model_bench.noise_drift(times[:1], np.array([1e-12])) is None


def test_fine_needed_after_a_warming_ramp():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [2e-5] * 32,
                                  "tc": [1e-3, 0.0], "temp": 27.0, "vdd": 1.2})
    # 100 K warmer the ring runs 10 % faster, so fine falls by (1 / 1.1 - 1) / 2e-5
    needed = model_bench.fine_needed(ring, 5, 8192, 27.0, 127.0, 1.2, 1.2)
    assert needed == pytest.approx(8192 + (1 / 1.1 - 1) / 2e-5)
    assert model_bench.fine_needed(ring, 5, 9000, 27.0, 27.0, 1.2, 1.2) == pytest.approx(9000)


def test_fine_needed_after_a_supply_step():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [2e-5] * 32,
                                  "kv": [0.5, 0.0], "temp": 27.0, "vdd": 1.2})
    needed = model_bench.fine_needed(ring, 0, 8192, 27.0, 27.0, 1.2, 1.14)
    assert needed == pytest.approx(8192 + (1 / 0.97 - 1) / 2e-5)


def test_jitter_floor_takes_the_least_over_allowed_bandwidths():
    frequency = np.geomspace(1e3, 100e6, 400)
    # 1/f^2 phase noise falls with bandwidth, so the least is at the limit
    budget = {"frequency_hz": frequency, "total_ssb": 1e-9 * (1e6 / frequency) ** 2, "f0_hz": 200e6}
    least, width = model_bench.jitter_floor(budget)
    assert width == pytest.approx(model_bench.TRACK_BW_LIMIT)
    assert least == pytest.approx(1e-12 * model_bench.random_jitter(budget, model_bench.TRACK_BW_LIMIT))
    louder = {**budget, "total_ssb": 4 * budget["total_ssb"]}
    assert model_bench.jitter_floor(louder)[0] == pytest.approx(2 * least, rel=1e-6)


def test_jitter_floor_rejects_a_garbled_spectrum():
    budget = {"frequency_hz": np.geomspace(1e3, 100e6, 10), "total_ssb": np.full(10, np.nan),
              "f0_hz": 200e6}
    with pytest.raises(model_bench.BenchError):
        model_bench.jitter_floor(budget)
