import math

import numpy as np
import pytest

from measure import (
    correction_sign,
    MeasureError,
    cycles_per_reference,
    edge_delay,
    edge_times,
    lock_test,
    phase_error,
    power_mw,
    read_table,
    settling_time,
    spur_dbc,
    tie_peak_to_peak,
    tie_split,
    worst,
)

PS = 1e-12
NS = 1e-9
REF_PERIOD = 40 * NS


# HELPERS

def write_wrdata(path, names, rows):
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clock(rising, falling, ramp=100 * PS, vdd=1.2):
    # Piecewise-linear clock sampled at its corners, so every crossing is exact
    corners = []
    for time, low, high in sorted([(t, 0.0, vdd) for t in rising] + [(t, vdd, 0.0) for t in falling]):
        corners += [(time - ramp / 2, low), (time + ramp / 2, high)]
    time = np.array([c[0] for c in corners])
    voltage = np.array([c[1] for c in corners])
    return time, voltage


def loop_edges(cycles=40, n=8, lag=20 * PS):
    ref = 1e-6 + np.arange(cycles + 1) * REF_PERIOD
    div = ref + lag
    ring = ref[0] + 1 * NS + np.arange(cycles * n) * REF_PERIOD / n
    early = np.arange(cycles + 1) % 2
    return ref, div, ring, early


# TABLES

def test_read_table_round_trip(tmp_path):
    path = tmp_path / "loop.txt"
    rows = [(0.0, 0.0, -0.3), (1e-10, 0.6, 0.25), (2.5e-10, 1.2, 1.19999)]
    write_wrdata(path, ["time", "v(ref)", "v(div)"], rows)

    assert path.read_text().splitlines()[1] == " 0.0000000000e+00  0.0000000000e+00 -3.0000000000e-01 "
    table = read_table(path, ["time", "v(div)"])
    assert set(table) == {"time", "v(div)"}
    assert np.array_equal(table["time"], [0.0, 1e-10, 2.5e-10])
    assert np.array_equal(table["v(div)"], [-0.3, 0.25, 1.19999])


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["time"])


def test_read_table_missing_column(tmp_path):
    path = tmp_path / "loop.txt"
    write_wrdata(path, ["time", "v(ref)"], [(0.0, 0.0), (1e-9, 1.2)])
    with pytest.raises(MeasureError, match="v\\(div\\)"):
        read_table(path, ["time", "v(div)"])


@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    (" time v(ref)\n", "0 rows"),
    (" time v(ref)\n 0.0 0.0\n", "1 rows"),
    (" time v(ref)\n 0.0 0.0\n 1e-9 high\n", "not a number"),
    (" time v(ref)\n 0.0 0.0\n 1e-9 nan\n", "NaN"),
    (" time v(ref)\n 0.0 0.0\n 1e-9\n", "fields"),
    (" time v(ref)\n 0.0 0.0\n 2e-9 1.2\n 1e-9 0.0\n", "not increasing"),
    (" time v(ref)\n 0.0 0.0\n 0.0 1.2\n", "not increasing"),
])
def test_read_table_garbled(tmp_path, body, message):
    path = tmp_path / "loop.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message):
        read_table(path, ["time", "v(ref)"])


# EDGES

def test_edge_times_asymmetric_wave():
    # 200 ps rise from 1 ns, 1 ns fall from 3 ns, twice
    time = np.array([0, 1, 1.2, 3, 4, 6, 6.2, 8, 9, 10]) * NS
    voltage = np.array([0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    rising = edge_times(time, voltage, 0.3, rising=True)
    falling = edge_times(time, voltage, 0.3, rising=False)
    assert rising == pytest.approx([1.05 * NS, 6.05 * NS], abs=1e-16)
    assert falling == pytest.approx([3.75 * NS, 8.75 * NS], abs=1e-16)


def test_edge_times_none_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no rising crossing"):
        edge_times(time, np.full(11, 0.2), 0.6)
    with pytest.raises(MeasureError, match="NaN"):
        edge_times(time, np.where(time > 5e-10, np.nan, 0.0), 0.6)


def test_phase_error_lagging_clock_from_waveforms():
    ref_rising = 5 * NS + np.arange(6) * REF_PERIOD
    ref = clock(ref_rising, ref_rising + REF_PERIOD / 2)
    div_rising = ref_rising + 37 * PS
    div = clock(div_rising, div_rising + REF_PERIOD / 2)

    times, errors = phase_error(edge_times(*ref, 0.6), edge_times(*div, 0.6))
    assert times == pytest.approx(ref_rising, abs=1e-16)
    assert errors == pytest.approx(np.full(6, 37 * PS), abs=1e-16)


def test_phase_error_leading_clock():
    ref = np.arange(10) * REF_PERIOD
    _, errors = phase_error(ref, ref - 37 * PS)
    assert errors == pytest.approx(np.full(10, -37 * PS), abs=1e-16)


@pytest.mark.parametrize("lag", [37 * PS, -37 * PS, 15 * NS, -15 * NS])
@pytest.mark.parametrize("ref_slice, div_slice", [
    (slice(None), slice(1, None)),  # first divided edge missing
    (slice(None), slice(None, -1)),  # last divided edge missing
    (slice(1, None), slice(None)),  # first reference edge missing
    (slice(None, -2), slice(2, None)),  # both ends missing
])
def test_phase_error_missing_end_edges(lag, ref_slice, div_slice):
    ref = 1e-6 + np.arange(12) * REF_PERIOD
    times, errors = phase_error(ref[ref_slice], (ref + lag)[div_slice])
    assert errors == pytest.approx(np.full(errors.size, lag), abs=1e-16)
    assert times.size >= 8


def test_cycles_per_reference():
    ref = np.arange(5) * REF_PERIOD
    ring = 1 * NS + np.arange(32) * REF_PERIOD / 8
    ring = np.delete(ring, 13)  # second period loses one cycle
    assert list(cycles_per_reference(ref, ring)) == [8, 7, 8, 8]


def test_cycles_per_reference_boundaries():
    # An edge on a reference edge belongs to the period that it starts
    ref = np.array([0, 40, 80]) * NS
    ring = np.array([0, 39.99, 40.01, 79.99, 80]) * NS
    assert list(cycles_per_reference(ref, ring)) == [2, 2]


def test_tie_peak_to_peak():
    index = np.arange(64)
    pattern = np.tile([15, -15, -15, 15], 16) * PS  # zero mean and no trend
    edges = 3 * NS + index * 5.01 * NS + pattern
    assert tie_peak_to_peak(edges) == pytest.approx(30 * PS, abs=1e-15)

    # Zero least-squares slope, yet most steps are one unit long
    skewed = 3 * NS + np.arange(8) * 5 * NS + np.array([0, 1, 2, 3, 4, 5, 6, -5]) * 3 * PS
    assert tie_peak_to_peak(skewed) == pytest.approx(33 * PS, abs=1e-15)

    ideal = 3 * NS + index * 4.99 * NS
    assert tie_peak_to_peak(ideal) == pytest.approx(0, abs=1e-16)

    # Even about the middle edge, so the fit takes no slope from it
    index = np.arange(65)
    wander = 3 * NS + index * 4.99 * NS + 12 * PS * np.cos(2 * np.pi * (index - 32) / 8)
    assert tie_peak_to_peak(wander) == pytest.approx(24 * PS, abs=1e-15)


# SPECTRUM

def uneven_time(stop, step=10 * PS, seed=1):
    steps = step * np.random.default_rng(seed).uniform(0.7, 1.3, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def split_case(sign=1.0):
    # 600 MHz edges over eight reference cycles with a known part of each kind
    period = 1 / 600e6
    index = np.arange(192)
    scaled = 2 * index / index[-1] - 1
    trend = 12 * PS * scaled ** 2
    pattern = np.tile([2.0, -1.0, -1.0], 64) * PS
    changes = np.array([50.5, 130.5]) * period + 1 * NS
    steps = sign * (8 * PS * (index > 50) - 5 * PS * (index > 130))
    edges = 1 * NS + index * period + trend + pattern + steps
    return edges, changes, trend, pattern, steps


def detrended_range(values):
    index = np.arange(values.size)
    values = values - np.polyval(np.polyfit(index, values, 1), index)
    return values.max() - values.min()


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tie_split_known_parts(sign):
    edges, changes, trend, pattern, steps = split_case(sign)
    split = tie_split(edges, changes)

    assert split.total == pytest.approx(tie_peak_to_peak(edges), abs=1e-15)
    assert split.trend == pytest.approx(detrended_range(trend), abs=0.3 * PS)
    assert split.steps == pytest.approx(detrended_range(steps), abs=0.3 * PS)
    assert split.pattern == pytest.approx(3 * PS, abs=0.3 * PS)
    assert split.step_sizes == pytest.approx(sign * np.array([8, -5]) * PS, abs=0.3 * PS)


def test_tie_split_change_outside_record():
    edges, changes, *_ = split_case()
    outside = np.concatenate([changes, [edges[0] - 1 * NS, edges[-1] + 1 * NS]])
    split = tie_split(edges, outside[::-1])

    assert split.step_sizes[1:3] == pytest.approx(np.array([8, -5]) * PS, abs=0.3 * PS)
    assert split.step_sizes[0] == 0 and split.step_sizes[3] == 0


def test_tie_split_clean_clock():
    edges = 1 * NS + np.arange(60) / 600e6
    split = tie_split(edges, [edges[20] + 0.1 * NS])

    assert max(split.total, split.trend, split.steps, split.pattern) < 1e-3 * PS


@pytest.mark.parametrize("edges, changes", [
    (np.arange(5) * NS, []),
    (np.concatenate([np.arange(20) * NS, [np.nan]]), []),
    (np.arange(20)[::-1] * NS, []),
    (np.arange(20) * NS, [np.inf]),
    (np.arange(10) * NS, np.arange(1, 9) * NS - 0.5 * NS),
])
def test_tie_split_garbled(edges, changes):
    with pytest.raises(MeasureError):
        tie_split(edges, changes)


def test_edge_delay():
    start = np.arange(10) * 5 * NS
    stop = np.concatenate([[-1 * NS], start[2:] + 1.4 * NS + np.arange(8) * 10 * PS])
    times, delays = edge_delay(start, stop)

    assert times.size == 8
    assert delays == pytest.approx(1.4 * NS + np.arange(8) * 10 * PS, abs=1e-16)


def test_edge_delay_none_follows():
    with pytest.raises(MeasureError):
        edge_delay([5 * NS], [1 * NS, 2 * NS])


@pytest.mark.parametrize("shape", ["sine", "square"])
@pytest.mark.parametrize("beta", [0.04, 0.01])
def test_spur_phase_modulation(shape, beta):
    time = uneven_time(12 * REF_PERIOD)
    phase = 2 * np.pi * 200e6 * time + beta * np.sin(2 * np.pi * 25e6 * time)
    voltage = np.sin(phase) if shape == "sine" else 0.6 + 0.6 * np.tanh(6 * np.sin(phase))
    assert spur_dbc(time, voltage, 200e6, 25e6) == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


@pytest.mark.parametrize("upper, lower", [(0.03, 0.01), (0.01, 0.03)])
def test_spur_takes_larger_sideband(upper, lower):
    # Record of 10.37 offset periods and a carrier off the bin grid
    time = uneven_time(10.37 * REF_PERIOD, seed=2)
    carrier = 200.7e6
    voltage = (np.cos(2 * np.pi * carrier * time)
               + upper * np.cos(2 * np.pi * (carrier + 25e6) * time)
               + lower * np.cos(2 * np.pi * (carrier - 25e6) * time + 1.0))
    assert spur_dbc(time, voltage, 200e6, 25e6) == pytest.approx(20 * math.log10(0.03), abs=0.5)


def test_spur_short_record_raises():
    time = uneven_time(5 * REF_PERIOD)
    with pytest.raises(MeasureError, match="periods"):
        spur_dbc(time, np.sin(2 * np.pi * 200e6 * time), 200e6, 25e6)


def test_spur_wrong_carrier_raises():
    time = uneven_time(12 * REF_PERIOD)
    voltage = np.sin(2 * np.pi * 175e6 * time) + 0.01 * np.sin(2 * np.pi * 200e6 * time)
    with pytest.raises(MeasureError, match="largest tone"):
        spur_dbc(time, voltage, 200e6, 25e6)


# SETTLING

def test_settling_exponential():
    time = np.arange(0, 10e-6, 1 * NS)
    error = -200 * PS * np.exp(-time / 1e-6)
    assert settling_time(time, error, 10 * PS) == pytest.approx(1e-6 * math.log(20), abs=1 * NS)


def test_settling_ringing():
    time = np.arange(7) * REF_PERIOD
    error = np.array([100, -60, 30, -12, 5, -2, 1]) * PS
    # Enters the band at -10 ps between the fourth and fifth sample
    expected = 3 * REF_PERIOD + 2 / 17 * REF_PERIOD
    assert settling_time(time, error, 10 * PS) == pytest.approx(expected, abs=1e-15)


def test_settling_edge_cases():
    time = np.arange(5) * REF_PERIOD
    assert settling_time(time + 1e-6, np.full(5, 3 * PS), 10 * PS) == 1e-6
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(time, np.array([50, 20, 5, 2, -11]) * PS, 10 * PS)


# LOCK

def test_lock_test_locked():
    ref, div, ring, early = loop_edges()
    result = lock_test(ref, div, ring, early, 8)
    assert result.locked and result.count_ok and result.early_ok and result.phase_ok
    assert result.early_count == 16
    assert result.worst_phase_error == pytest.approx(20 * PS, abs=1e-16)


def test_lock_test_ring_count():
    ref, div, ring, early = loop_edges()
    assert not lock_test(ref, div, np.delete(ring, 300), early, 8).count_ok
    assert not lock_test(ref, div, ring, early, 7).count_ok

    # A slip before the last 32 cycles does not count
    result = lock_test(ref, div, np.delete(ring, 20), early, 8)
    assert result.locked


@pytest.mark.parametrize("ones, cycles, expected", [
    (8, 32, True), (7, 32, False), (24, 32, True), (25, 32, False),
    (4, 16, True), (3, 16, False), (12, 16, True), (13, 16, False),
])
def test_lock_test_early_bounds(ones, cycles, expected):
    ref, div, ring, _ = loop_edges()
    early = np.zeros(ref.size)
    early[-cycles:][:ones] = 1
    early[:-cycles] = 1  # outside the window
    result = lock_test(ref, div, ring, early, 8, cycles=cycles)
    assert result.early_count == ones
    assert result.early_ok is expected
    assert result.locked is expected


@pytest.mark.parametrize("offset", [150 * PS, -150 * PS])
def test_lock_test_phase_window(offset):
    ref, div, ring, early = loop_edges()
    div[-5] = ref[-5] + offset
    result = lock_test(ref, div, ring, early, 8)
    assert not result.phase_ok and not result.locked
    assert result.worst_phase_error == pytest.approx(offset, abs=1e-16)


def test_lock_test_too_short():
    ref, div, ring, early = loop_edges(cycles=20)
    with pytest.raises(MeasureError, match="32 needed"):
        lock_test(ref, div, ring, early, 8)
    with pytest.raises(MeasureError, match="0 or 1"):
        lock_test(*loop_edges()[:3], np.full(41, 2), 8)


# POWER

def test_power_non_uniform_steps():
    time = np.array([0, 1, 2, 2.5, 3, 7, 10]) * NS
    current = np.array([-1, -1, -1, -2, -3, -3, -3]) * 1e-3
    assert power_mw(time, current, 1.2, 0, 10 * NS) == pytest.approx(3.0, rel=1e-12)
    assert power_mw(time, current, 1.2, 1.5 * NS, 5 * NS) == pytest.approx(1.2 * 8.5 / 3.5, rel=1e-12)
    with pytest.raises(MeasureError, match="window"):
        power_mw(time, current, 1.2, 5 * NS, 12 * NS)


# SUMMARIES

def test_worst_both_orders():
    assert worst([-40 * PS, 30 * PS]) == -40 * PS
    assert worst([30 * PS, -40 * PS]) == -40 * PS
    assert worst([-42.0, -37.0], key=float) == -37.0
    assert worst([-37.0, -42.0], key=float) == -37.0
    with pytest.raises(MeasureError):
        worst([])


# CORRECTION SIGN

def test_correction_sign_offset_detector():
    # Detector decides at -26 ps: late below it reads late, early reads early
    errors = np.array([-47, -40, -12, -6, 12, 34]) * PS
    early = np.array([1, 1, 0, 0, 0, 0])
    before = np.array([665, 661, 661, 665, 665, 665])
    after = np.array([661, 661, 665, 665, 665, 665])
    right, offset = correction_sign(errors, early, before, after)
    assert right
    assert offset == pytest.approx(-26 * PS)


def test_correction_sign_swapped_decision():
    errors = np.array([-30, -10, 10, 30]) * PS
    before = np.array([100, 96, 96, 100])
    # early on the late side
    right, _ = correction_sign(errors, np.array([0, 0, 1, 1]), before, np.array([104, 104, 100, 96]))
    assert not right


def test_correction_sign_move_against_decision():
    errors = np.array([-30, 30]) * PS
    early = np.array([1, 0])
    right, _ = correction_sign(errors, early, np.array([100, 96]), np.array([96, 92]))
    assert not right
    right, _ = correction_sign(errors, early, np.array([100, 96]), np.array([96, 100]))
    assert right


def test_correction_sign_no_step_on_change():
    errors = np.array([30, 20, -30]) * PS
    early = np.array([0, 0, 1])
    right, _ = correction_sign(errors, early, np.array([100, 104, 104]), np.array([104, 104, 104]))
    assert not right
    right, _ = correction_sign(errors, early, np.array([100, 104, 104]), np.array([104, 104, 100]))
    assert right


def test_correction_sign_overlap_both_orders():
    # An early decision at a larger error than a late one is never right
    before, after = np.array([100, 104]), np.array([104, 100])
    right, _ = correction_sign(np.array([5, 8]) * PS, np.array([0, 1]), before, after)
    assert not right
    right, _ = correction_sign(np.array([8, 5]) * PS, np.array([1, 0]), np.array([104, 100]), np.array([100, 104]))
    assert not right


def test_correction_sign_one_kind_is_not_shown():
    right, offset = correction_sign(np.array([40, 60]) * PS, np.array([0, 0]),
                                    np.array([100, 104]), np.array([104, 104]))
    assert not right
    assert np.isnan(offset)


@pytest.mark.parametrize("errors, early, before, after", [
    ([1e-12, 2e-12], [0], [1, 2], [1, 2]),
    ([1e-12, np.nan], [0, 0], [1, 2], [1, 2]),
    ([1e-12, 2e-12], [0, 2], [1, 2], [1, 2]),
    ([], [], [], []),
])
def test_correction_sign_garbled(errors, early, before, after):
    with pytest.raises(MeasureError):
        correction_sign(errors, early, before, after)
