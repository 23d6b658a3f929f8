import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# Carrier and spur lobes must not overlap after the window, so the record
# must hold this many offset periods.
MIN_OFFSET_PERIODS = 8
TONE_HALF_WIDTH = 3  # bins summed each side of a tone
MAX_SPECTRUM_POINTS = 2**22


def _finite_array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a one-dimensional array")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains NaN or infinity")
    return array


def _waveform(time, voltage):
    time = _finite_array(time, "time", 2)
    voltage = _finite_array(voltage, "voltage", 2)
    if time.size != voltage.size:
        raise MeasureError(f"time has {time.size} points, voltage {voltage.size}")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return time, voltage


# TABLES

def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {' '.join(header)})")
        columns[name] = header.index(name.lower())

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: NaN or infinity")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 2 needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {header[0]} is not increasing")
    return {name: data[:, column].copy() for name, column in columns.items()}


# EDGES

def edge_times(time, voltage, threshold, rising=True):
    time, voltage = _waveform(time, voltage)
    before, after = voltage[:-1], voltage[1:]
    if rising:
        index = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        index = np.nonzero((before > threshold) & (after <= threshold))[0]
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {threshold} V")

    fraction = (threshold - before[index]) / (after[index] - before[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_error(ref_edges, div_edges):
    ref = _finite_array(ref_edges, "ref_edges", 2)
    div = _finite_array(div_edges, "div_edges", 1)
    div = np.sort(div)
    period = np.median(np.diff(ref))

    # A reference edge more than half a period outside the divided-clock
    # record has lost its partner, and the nearest edge would be a cycle off.
    keep = (ref >= div[0] - period / 2) & (ref <= div[-1] + period / 2)
    ref = ref[keep]
    if ref.size == 0:
        raise MeasureError("no reference edge lies within the divided-clock record")

    after = np.searchsorted(div, ref)
    late = div[np.minimum(after, div.size - 1)] - ref
    early = div[np.maximum(after - 1, 0)] - ref
    error = np.where(np.abs(early) < np.abs(late), early, late)
    return ref, error


def cycles_per_reference(ref_edges, ring_edges):
    ref = _finite_array(ref_edges, "ref_edges", 2)
    ring = np.sort(_finite_array(ring_edges, "ring_edges", 1))
    return np.diff(np.searchsorted(ring, ref, side="left"))


def _detrend(index, values):
    slope, offset = np.polyfit(index, values, 1)
    return values - (offset + slope * index)


def _peak_to_peak(values):
    return float(values.max() - values.min())


def tie_peak_to_peak(edges):
    edges = _finite_array(edges, "edges", 3)
    return _peak_to_peak(_detrend(np.arange(edges.size), edges))


@dataclass
class TieSplit:
    total: float
    trend: float         # fitted quadratic
    steps: float         # jumps at the code changes
    pattern: float       # what remains
    step_sizes: np.ndarray  # later edges move this much at each change, in change order


def tie_split(edges, change_times, min_edges=8):
    """Peak-to-peak TIE of the edges and of its three parts: a quadratic trend, a step
    at each code change and the remaining edge pattern. The parts are each taken
    against their own straight line, so they add up to the TIE edge by edge."""
    edges = _finite_array(edges, "edges", min_edges)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not increasing")
    changes = np.asarray(change_times, dtype=float).reshape(-1)
    if not np.all(np.isfinite(changes)):
        raise MeasureError("change_times: contains NaN or infinity")
    changes = np.sort(changes)

    # A change with no edge on one side of it moves nothing that a line does not
    index = np.arange(edges.size, dtype=float)
    scaled = 2 * index / index[-1] - 1
    columns = [np.ones_like(scaled), scaled, scaled ** 2]
    steps = [(edges > change).astype(float) for change in changes]
    active = [k for k, column in enumerate(steps) if 0 < column.sum() < edges.size]
    columns += [steps[k] for k in active]
    design = np.stack(columns, axis=1)
    if design.shape[1] >= edges.size:
        raise MeasureError(f"{edges.size} edges cannot fit {design.shape[1]} terms")

    # Seconds are rescaled to ps so that the solver's cut-off sees ordinary numbers
    coefficients, *_ = np.linalg.lstsq(design, (edges - edges[0]) / 1e-12, rcond=None)
    coefficients *= 1e-12
    trend = _detrend(index, coefficients[2] * scaled ** 2)
    step_part = design[:, 3:] @ coefficients[3:] if active else np.zeros_like(index)
    step_part = _detrend(index, step_part)
    total = _detrend(index, edges)
    pattern = total - trend - step_part

    sizes = np.zeros(changes.size)
    sizes[active] = coefficients[3:]
    return TieSplit(_peak_to_peak(total), _peak_to_peak(trend), _peak_to_peak(step_part),
                    _peak_to_peak(pattern), sizes)


def edge_delay(from_edges, to_edges):
    """(to-edge times, delay of each from the latest from-edge at or before it).
    To-edges ahead of every from-edge are left out."""
    start = np.sort(_finite_array(from_edges, "from_edges", 1))
    stop = np.sort(_finite_array(to_edges, "to_edges", 1))
    index = np.searchsorted(start, stop, side="right") - 1
    keep = index >= 0
    if not np.any(keep):
        raise MeasureError("no to-edge follows a from-edge")
    return stop[keep], stop[keep] - start[index[keep]]


# SPECTRUM

def _blackman_harris(count):
    phase = 2 * np.pi * np.arange(count) / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def spur_dbc(time, voltage, carrier_hz, offset_hz):
    time, voltage = _waveform(time, voltage)
    periods = math.floor((time[-1] - time[0]) * offset_hz * (1 + 1e-9))
    if periods < MIN_OFFSET_PERIODS:
        raise MeasureError(f"record holds {periods} periods of {offset_hz:g} Hz, "
                           f"at least {MIN_OFFSET_PERIODS} needed")

    # Keep the last whole number of offset periods, so a locked carrier and
    # its reference sidebands fall exactly on bins and do not leak.
    span = periods / offset_hz
    step = min(np.median(np.diff(time)), 1 / (64 * carrier_hz))
    count = min(math.ceil(span / step), MAX_SPECTRUM_POINTS)
    uniform = time[-1] - span + np.arange(count) * (span / count)
    samples = np.interp(uniform, time, voltage)
    samples = samples - samples.mean()
    power = np.abs(np.fft.rfft(samples * _blackman_harris(count))) ** 2

    # Carrier check
    bin_hz = 1 / span
    low = max(int(0.5 * carrier_hz / bin_hz), 1)
    high = min(int(1.5 * carrier_hz / bin_hz), power.size - 1)
    peak = low + int(np.argmax(power[low:high + 1]))
    if abs(peak * bin_hz - carrier_hz) > TONE_HALF_WIDTH * bin_hz:
        raise MeasureError(f"largest tone near {carrier_hz:g} Hz is at {peak * bin_hz:g} Hz")

    def tone(center):
        if center - TONE_HALF_WIDTH < 1 or center + TONE_HALF_WIDTH >= power.size:
            raise MeasureError("sideband lies outside the spectrum")
        return power[center - TONE_HALF_WIDTH:center + TONE_HALF_WIDTH + 1].sum()

    carrier = tone(peak)
    sidebands = [tone(peak - periods), tone(peak + periods)]
    return float(10 * np.log10(worst(sidebands, key=float) / carrier))


# SETTLING AND LOCK

def settling_time(time, error, tolerance):
    time, error = _waveform(time, error)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError(f"error still outside {tolerance:g} at the end of the record")

    # Interpolate to where the error enters the band on the side it left from.
    bound = math.copysign(tolerance, error[last])
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


@dataclass
class LockResult:
    locked: bool
    count_ok: bool  # ring made exactly n cycles in every reference cycle
    early_ok: bool  # early decisions between 1/4 and 3/4 of the cycles
    phase_ok: bool  # every phase error within the window
    early_count: int
    worst_phase_error: float


def lock_test(ref_edges, div_edges, ring_edges, early_bits, n, cycles=32, window=100e-12):
    counts = cycles_per_reference(ref_edges, ring_edges)
    _, errors = phase_error(ref_edges, div_edges)
    early = _finite_array(early_bits, "early_bits", 1)
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early_bits must be 0 or 1")
    for name, values in (("reference periods", counts), ("phase errors", errors),
                         ("early decisions", early)):
        if values.size < cycles:
            raise MeasureError(f"{values.size} {name}, {cycles} needed")

    counts, errors, early = counts[-cycles:], errors[-cycles:], early[-cycles:]
    count_ok = bool(np.all(counts == n))
    early_count = int(early.sum())
    early_ok = cycles / 4 <= early_count <= 3 * cycles / 4
    worst_error = float(worst(errors))
    phase_ok = abs(worst_error) <= window
    return LockResult(count_ok and early_ok and phase_ok, count_ok, early_ok, phase_ok,
                      early_count, worst_error)


def correction_sign(errors, early_bits, fine_before, fine_after):
    """(right, offset): right is True when the record holds decisions of both
    kinds, one threshold splits them by phase error, and fine never moves against
    a decision and moves with it wherever the decision changes. offset is the
    middle of the gap between the largest early error and the smallest late one."""
    errors = _finite_array(errors, "errors", 1)
    early = _finite_array(early_bits, "early_bits", 1)
    before = _finite_array(fine_before, "fine_before", 1)
    after = _finite_array(fine_after, "fine_after", 1)
    if not errors.size == early.size == before.size == after.size:
        raise MeasureError("errors, decisions and fine codes differ in length")
    if not np.all((early == 0) | (early == 1)):
        raise MeasureError("early_bits must be 0 or 1")

    # Decisions of one kind alone cannot tell a working loop from a stuck detector
    late_errors, early_errors = errors[early == 0], errors[early == 1]
    if not (late_errors.size and early_errors.size):
        return False, math.nan
    offset = float((early_errors.max() + late_errors.min()) / 2)
    if early_errors.max() >= late_errors.min():
        return False, offset

    # The proportional step changes sign with the decision, so fine must move
    # then, and a repeated decision may leave it where it is. The decision before
    # the record is unknown.
    decision = np.where(early == 1, -1.0, 1.0)
    moves = np.sign(after - before)
    changed = np.concatenate(([False], decision[1:] != decision[:-1]))
    right = not np.any(moves * decision < 0) and np.all(moves[changed] == decision[changed])
    return bool(right), offset


# POWER AND SUMMARIES

def power_mw(time, source_current, vdd, start, stop):
    # The ngspice branch current of a source is negative while it delivers
    # power, so the sign is turned here to give the power drawn.
    time, current = _waveform(time, source_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(-vdd * charge / (stop - start) * 1e3)


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values, key=key)
