import numpy as np
import pytest

import measure
import ring_post


def write_tuning(folder, low, high):
    lines = ["band,f_fine0_mhz,f_fine16383_mhz"]
    lines += [f"{band},{f0},{f1}" for band, (f0, f1) in enumerate(zip(low, high))]
    (folder / "tuning.csv").write_text("\n".join(lines) + "\n")


# TUNING FILE

def test_tuning_reads_hz(tmp_path):
    low = 100 + 5 * np.arange(32)
    write_tuning(tmp_path, low, low * 1.3)
    f0, f1 = ring_post.tuning(tmp_path)
    assert f0[3] == pytest.approx(115e6)
    assert f1[3] == pytest.approx(149.5e6)


@pytest.mark.parametrize("count", [31, 33])
def test_tuning_needs_every_band(tmp_path, count):
    low = 100 + 5 * np.arange(count)
    write_tuning(tmp_path, low, low * 1.3)
    with pytest.raises(measure.MeasureError):
        ring_post.tuning(tmp_path)


def test_tuning_fails_on_an_unmeasured_end(tmp_path):
    low = 100 + 5 * np.arange(32.0)
    high = low * 1.3
    high[7] = 0
    write_tuning(tmp_path, low, high)
    with pytest.raises(measure.MeasureError):
        ring_post.tuning(tmp_path)


# REACH

def test_reach_by_hand():
    # Bands 10 % apart, fine span +-20 % about mid code. Half a band step is 5 % up and
    # 10/110/2 down, but band 0 has no band below and takes the 5 % step on both sides, so
    # the worst is band 0 going down, with the fast-drift allowance.
    mid = 100e6 * 1.1 ** np.arange(32)
    low, high = mid * 0.8, mid * 1.2
    margin = ring_post.reach(low, high, 0.5)
    up = 0.2 - (0.05 + ring_post.BAND_COUNT_SHARE + ring_post.DRIFT_SLOW)
    down = 0.2 - (0.05 + ring_post.BAND_COUNT_SHARE + ring_post.DRIFT_FAST)
    assert margin == pytest.approx(min(up, down) * 100)


def test_reach_drift_sides_not_swapped():
    # Mid code at 0.8 of the span puts it on mid: 10 % of reach up and 40 % down, so only
    # the up side, with the slow-drift allowance, can set the margin
    mid = 100e6 * 1.1 ** np.arange(32)
    low, high = mid * 0.6, mid * 1.1
    margin = ring_post.reach(low, high, 0.8)
    expected_up = 0.1 - (0.05 + ring_post.BAND_COUNT_SHARE + ring_post.DRIFT_SLOW)
    assert margin == pytest.approx(expected_up * 100)


# FINE STEP

def ring_edges(period, count, shift=None):
    edges = np.arange(count) * period + 1e-9
    return edges if shift is None else edges + shift(edges)


def test_step_ideal_ramp_has_no_glitch():
    period, change = 5e-9, 2e-13
    held = ring_edges(period, 16)

    def ramp(t):
        cycles = np.clip((t - ring_post.STEP_AT) / period, 0, None)
        cycles = np.minimum(cycles, (ring_post.BACK_AT - ring_post.STEP_AT) / period)
        return -change * np.floor(cycles)

    settle, glitch, noise, slope = ring_post.step(held, ring_edges(period, 16, ramp))
    assert noise == 0
    assert glitch < 0.2e-12
    assert slope == pytest.approx(-change / period, rel=0.05)


def test_step_sees_a_phase_kick():
    period, change, kick = 5e-9, 2e-13, 5e-12
    held = ring_edges(period, 16)

    def kicked(t):
        cycles = np.clip((t - ring_post.STEP_AT) / period, 0, None)
        cycles = np.minimum(cycles, (ring_post.BACK_AT - ring_post.STEP_AT) / period)
        return -change * np.floor(cycles) + kick * (t > ring_post.STEP_AT)

    _, glitch, _, _ = ring_post.step(held, ring_edges(period, 16, kicked))
    assert glitch == pytest.approx(kick, rel=0.1)


def test_step_fails_on_a_short_record():
    held = ring_edges(5e-9, 4)
    with pytest.raises(measure.MeasureError):
        ring_post.step(held, held)
