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
