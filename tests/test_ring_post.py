import re
from pathlib import Path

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

UP_AT, BACK_AT = 40e-9, 55e-9


def ring_edges(period, count, shift=None, phases=8):
    edges = [np.arange(count) * period + 1e-9 + phase * period / phases for phase in range(phases)]
    return edges if shift is None else [row + shift(row) for row in edges]


def ramp(period, change):
    def shift(t):
        cycles = np.clip((t - UP_AT) / period, 0, (BACK_AT - UP_AT) / period)
        return -change * cycles
    return shift


def test_step_ideal_ramp_has_no_glitch():
    period, change = 5e-9, 2e-13
    held = ring_edges(period, 16)
    moved = ring_edges(period, 16, ramp(period, change))
    settle, glitch, noise, slope = ring_post.step(held, moved, UP_AT, BACK_AT)
    assert noise == 0
    assert glitch < 0.2e-12
    assert slope == pytest.approx(-change / period, rel=0.05)


def test_step_sees_a_phase_kick():
    period, change, kick = 5e-9, 2e-13, 5e-12
    held = ring_edges(period, 16)
    step = ramp(period, change)
    moved = ring_edges(period, 16, lambda t: step(t) + kick * (t > UP_AT))
    _, glitch, _, _ = ring_post.step(held, moved, UP_AT, BACK_AT)
    assert glitch == pytest.approx(kick, rel=0.1)


def test_step_ignores_an_earlier_offset():
    # A phase left over from an earlier step is taken off before the step
    period, change = 5e-9, 2e-13
    held = ring_edges(period, 16)
    step = ramp(period, change)
    moved = ring_edges(period, 16, lambda t: step(t) + 30e-12)
    _, glitch, noise, _ = ring_post.step(held, moved, UP_AT, BACK_AT)
    assert glitch < 0.2e-12
    assert noise == pytest.approx(0, abs=1e-15)


def test_step_settling_time():
    # A phase kick that lasts 4 ns after the step, seen until the last period that spans it
    # has ended
    period, change = 5e-9, 2e-13
    held = ring_edges(period, 16)
    step = ramp(period, change)
    moved = ring_edges(period, 16, lambda t: step(t) + 3e-12 * ((t > UP_AT) & (t < UP_AT + 4e-9)))
    settle, _, _, _ = ring_post.step(held, moved, UP_AT, BACK_AT)
    assert 4e-9 < settle <= 4e-9 + period


def test_step_fails_while_still_moving():
    period = 5e-9
    held = ring_edges(period, 16)
    moved = ring_edges(period, 16, lambda t: 1e-12 * np.clip(t - UP_AT, 0, None) / period)
    with pytest.raises(measure.MeasureError):
        ring_post.step(held, moved, UP_AT, BACK_AT)


def test_step_fails_on_a_short_record():
    held = ring_edges(5e-9, 4)
    with pytest.raises(measure.MeasureError):
        ring_post.step(held, held, UP_AT, BACK_AT)


def test_deck_steps_match_the_post_script():
    # Every step's code pair in the deck's parameters, at the times the post script reads
    deck = (Path(__file__).resolve().parent.parent / "benches" / "ring.sp").read_text()
    params = re.findall(r"^\.param code(\d+)=(.*)$", deck, re.MULTILINE)
    stepped = [int(index) for index, rest in params if "moved" in rest]
    assert len(stepped) == len(ring_post.STEPS)
    times = re.findall(r"(\d+)\.1n \{line_\w+\(code(\d+),", deck)
    start_of = {int(index): float(t) * 1e-9 for t, index in times}
    for (name, up_at, back_at), index in zip(ring_post.STEPS, stepped):
        assert start_of[index] == pytest.approx(up_at), name
        assert start_of[index + 1] == pytest.approx(back_at), name


# BAND ENDS

def record_length(period, guess=None):
    # As the deck sizes each band end's run from the period it expects
    guess = period if guess is None else guess
    return max(14.3e-9 + 3 * guess, 0.3e-9 + 5.2 * guess)


def phase_edges(period, scatter=0.0, drift=0.0, seed=1, length=None):
    # Eight phases from the release, every period lengthened by drift a cycle, white scatter
    # on the edges
    random = np.random.default_rng(seed)
    length = record_length(period) if length is None else length
    cycles = np.arange(int(length / period) + 3)
    ideal = period * cycles + drift * period * cycles * (cycles - 1) / 2
    edges = [ring_post.RELEASE_AT + (phase + 0.5) * period / 8 + ideal
             + scatter * period * random.standard_normal(cycles.size) for phase in range(8)]
    return [row[row <= length] for row in edges]


@pytest.mark.parametrize("period", [2e-9, 5e-9, 12e-9])
def test_settled_noisy_record_passes(period):
    # Edge scatter of 0.02 % of a period, near what 100 steps a period leave on single edges
    for seed in range(20):
        edges = phase_edges(period, scatter=2e-4, seed=seed)
        found, change = ring_post.settled_period(edges)
        assert found == pytest.approx(period, rel=5e-4)
        assert abs(change) < ring_post.SETTLE_TOLERANCE


@pytest.mark.parametrize("period", [2e-9, 5e-9, 12e-9])
def test_drifting_record_fails(period):
    # 0.15 % longer every cycle, at least 0.3 % across the judged periods
    edges = phase_edges(period, scatter=2e-4, drift=1.5e-3)
    _, change = ring_post.settled_period(edges)
    assert change > ring_post.SETTLE_TOLERANCE


def settling_edges(period, tau, start_share=0.07):
    # Frequency start_share high at the release, falling with time constant tau, as the
    # bias recovers; eight phases read from one phase integral
    time = ring_post.RELEASE_AT + np.linspace(0, record_length(period) - ring_post.RELEASE_AT,
                                              200000)
    elapsed = time - ring_post.RELEASE_AT
    cycles = (elapsed + start_share * tau * (1 - np.exp(-elapsed / tau))) / period
    edges = []
    for phase in range(8):
        crossings = np.arange(0, cycles[-1]) + (phase + 0.5) / 8
        edges.append(np.interp(crossings[crossings < cycles[-1]], cycles, time))
    return edges


@pytest.mark.parametrize("period", [2.5e-9, 5e-9, 11e-9])
def test_release_transient_is_skipped(period):
    # A time constant near the ring's 2.5 ns
    found, change = ring_post.settled_period(settling_edges(period, 2.5e-9))
    assert found == pytest.approx(period, rel=1e-3)
    assert abs(change) < ring_post.SETTLE_TOLERANCE


def test_slower_release_judged_on_the_last_periods():
    # A time constant of 4 ns, as at the slow corner, leaves 0.2 % at 14 ns
    period = 5e-9
    found, change = ring_post.settled_period(settling_edges(period, 4e-9))
    assert found == pytest.approx(period, rel=5e-4)
    assert abs(change) < ring_post.SETTLE_TOLERANCE


def test_slow_release_transient_fails():
    found, change = ring_post.settled_period(settling_edges(5e-9, 10e-9))
    assert abs(change) > ring_post.SETTLE_TOLERANCE


def test_band_end_needs_enough_periods():
    edges = phase_edges(5e-9, length=20e-9)
    with pytest.raises(measure.MeasureError):
        ring_post.settled_period(edges)


def write_end(folder, band, code, period, drift=0.0):
    # Sine phases from the release whose period grows by drift a cycle, 100 points a period
    length = record_length(period)
    time = np.linspace(0, length, int(length / period * 100))
    cycles = np.clip(time - ring_post.RELEASE_AT, 0, None) / period
    phase = cycles - drift * cycles * (cycles - 1) / 2
    columns = [0.6 + 0.6 * np.sin(2 * np.pi * (phase - k / 8)) for k in range(8)]
    table = np.column_stack([time] + columns)
    np.savetxt(folder / f"end_{band}_{code}.txt", table, header="time " + " ".join(
        f"v(d{45 * k})" for k in range(8)), comments="")


def test_band_end_reads_the_phases(tmp_path):
    write_end(tmp_path, 4, 0, 5e-9)
    assert ring_post.band_end(tmp_path, 4, 0) == pytest.approx(200e6, rel=1e-4)


def test_band_end_fails_while_moving(tmp_path):
    write_end(tmp_path, 4, 16383, 5e-9, drift=2e-3)
    with pytest.raises(measure.MeasureError):
        ring_post.band_end(tmp_path, 4, 16383)


def test_sweep_marks_a_failed_end(tmp_path):
    for band in range(32):
        write_end(tmp_path, band, 0, 10e-9 / 1.05 ** band)
        write_end(tmp_path, band, 16383, 8e-9 / 1.05 ** band, drift=3e-3 if band == 9 else 0)
    frequency, failures = ring_post.sweep(tmp_path)
    assert failures == 1
    assert frequency[9, 1] == 0
    assert frequency[9, 0] == pytest.approx(1.05 ** 9 * 100e6, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        ring_post.tuning(tmp_path)


@pytest.mark.parametrize("period", [2.8e-9, 5e-9, 12e-9])
def test_record_from_a_short_guess_passes(period):
    # The deck expects each period from the bands below, up to 1 % short at tt
    edges = phase_edges(period, scatter=2e-4, length=record_length(period, 0.98 * period))
    found, change = ring_post.settled_period(edges)
    assert found == pytest.approx(period, rel=5e-4)
    assert abs(change) < ring_post.SETTLE_TOLERANCE


@pytest.mark.parametrize("period", [2.8e-9, 12e-9])
def test_record_from_a_wrong_guess_fails(period):
    edges = phase_edges(period, length=record_length(period, 0.6 * period))
    with pytest.raises(measure.MeasureError):
        ring_post.settled_period(edges)


def test_band_end_fails_on_a_missing_phase(tmp_path):
    write_end(tmp_path, 4, 0, 5e-9)
    path = tmp_path / "end_4_0.txt"
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        ring_post.band_end(tmp_path, 4, 0)


def test_sweep_counts_garbled_and_missing_ends(tmp_path):
    for band in range(32):
        write_end(tmp_path, band, 0, 10e-9 / 1.05 ** band)
        if band != 20:
            write_end(tmp_path, band, 16383, 8e-9 / 1.05 ** band)
    path = tmp_path / "end_3_0.txt"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2][:25]
    path.write_text("\n".join(lines) + "\n")
    frequency, failures = ring_post.sweep(tmp_path)
    assert failures == 2
    assert frequency[3, 0] == 0 and frequency[20, 1] == 0
    assert frequency[4, 0] == pytest.approx(1.05 ** 4 * 100e6, rel=1e-4)
