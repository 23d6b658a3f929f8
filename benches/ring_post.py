#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FINE_CODES = 16383
FINE_ENDS = (0, FINE_CODES)
BANDS = 32
PHASES = 8
RELEASE_AT = 0.25e-9
SETTLE_AFTER = 14e-9         # the bias recovers from the release with 3 to 7 ns
SKIP_PERIODS = 2.2           # and takes longer at the lowest bands
JUDGED_PERIODS = 2.5         # at the end of the record
MIN_PERIODS = 2
SETTLE_TOLERANCE = 2e-3
BAND_COUNT_SHARE = 0.021     # one count of the 8-cycle band window at N = 6
# Drift at fixed codes from the drift bench on the present bias (schematic, commit a317d12):
# the ring's whole range over -40 to 125 C and 1.14 to 1.26 V, worst at band 0 of the slow
# corner in mismatch sample 5 of 10 (27.36 %, 24.38 % without mismatch). The band stays fixed
# in service and the loop may lock at either end of the range, so each side allows the whole
# range rather than the deviation from 27 C. A ring that drifts fast needs reach down, and one
# that drifts slow needs reach up.
DRIFT_FAST = 0.274
DRIFT_SLOW = 0.274
# Fine steps at band 16: name, time of the step and of the return, in both step runs. The
# moved run steps the integral code or the proportional code, the held run keeps the base.
STEPS = (
    ("top2", 10e-9, 25e-9),      # 8191 to 8193, across the top boundary
    ("prop1", 40e-9, 55e-9),     # proportional cell 1, two LSB
    ("kp6", 70e-9, 85e-9),       # prop codes of the three gears' Kp
    ("kp48", 100e-9, 115e-9),
    ("kp192", 130e-9, 145e-9),
    ("b8192", 160e-9, 175e-9),   # one LSB across each top boundary
    ("inner2", 200e-9, 215e-9),  # 8000 to 8002, inside a middle part
    ("b2048", 240e-9, 255e-9),
    ("b4096", 280e-9, 295e-9),
    ("b6144", 320e-9, 335e-9),
    ("b10240", 360e-9, 375e-9),
    ("b12288", 400e-9, 415e-9),
    ("b14336", 440e-9, 455e-9),
)
SPEC_STEPS = ("prop1", "top2", "inner2")   # the two-LSB steps
STEP_LENGTH = 15e-9          # up for 15 ns, then back for 15 ns before the next event
SETTLED_AFTER = 10e-9        # edges this long after a step set its final slope
BEFORE = 5e-9                # edges this long before a step set its starting phase
HELD_BASE_END = 190e-9       # the held run stays at 8191 until here
THRESHOLD = 0.6


# BAND ENDS

def settled_period(edges_by_phase, release=RELEASE_AT):
    # Single edges scatter with the time step, so the cycle count of every phase is fitted
    # together against time over the last periods, with an offset a phase, a frequency and
    # a frequency slope. The slope across them must stay within the tolerance.
    rough = np.median(np.concatenate([np.diff(edges) for edges in edges_by_phase]))
    end = max(np.max(edges) for edges in edges_by_phase)
    begin = max(release + SETTLE_AFTER, release + SKIP_PERIODS * rough,
                end - JUDGED_PERIODS * rough)
    rows, cycles = [], []
    for phase, edges in enumerate(edges_by_phase):
        edges = np.asarray(edges, dtype=float)
        edges = edges[edges >= begin]
        if edges.size < 2:
            raise measure.MeasureError(f"phase {phase} has {edges.size} edges after "
                                       f"{begin * 1e9:.1f} ns")
        rows.append(np.column_stack([np.full(edges.size, phase), edges]))
        cycles.append(np.arange(edges.size, dtype=float))
    rows, cycles = np.concatenate(rows), np.concatenate(cycles)
    width = rows[:, 1].max() - rows[:, 1].min()
    if width < MIN_PERIODS * rough:
        raise measure.MeasureError(f"{width / rough:.2f} settled periods in the record, "
                                   f"{MIN_PERIODS} needed")

    middle = rows[:, 1].min() + width / 2
    time = (rows[:, 1] - middle) / width
    offsets = (rows[:, :1] == np.arange(len(edges_by_phase))).astype(float)
    design = np.column_stack([offsets, time, time**2])
    solution = np.linalg.lstsq(design, cycles, rcond=None)[0]
    frequency, bend = solution[-2] / width, solution[-1] / width
    return 1 / frequency, -2 * bend / frequency


def band_end(folder, band, code):
    table = np.loadtxt(folder / f"end_{band}_{code}.txt", skiprows=1, ndmin=2)
    if table.shape[1] != PHASES + 1:
        raise measure.MeasureError(f"band {band} fine {code}: {table.shape[1] - 1} phases")
    edges = [measure.edge_times(table[:, 0], table[:, 1 + phase], THRESHOLD)
             for phase in range(PHASES)]
    period, change = settled_period(edges)
    if abs(change) > SETTLE_TOLERANCE:
        raise measure.MeasureError(f"band {band} fine {code}: period still moving by "
                                   f"{change * 100:.3f} % across the record")
    return 1 / period


def sweep(folder):
    """Frequency at both fine ends of every band, 0 where a band end failed."""
    frequency = np.zeros((BANDS, 2))
    failures = 0
    for band in range(BANDS):
        for side, code in enumerate(FINE_ENDS):
            try:
                frequency[band, side] = band_end(folder, band, code)
            except (measure.MeasureError, OSError, ValueError) as error:
                print(f"ring_post: {error}", file=sys.stderr)
                failures += 1
    lines = ["band,f_fine0_mhz,f_fine16383_mhz"]
    lines += [f"{band},{low / 1e6:.6f},{high / 1e6:.6f}"
              for band, (low, high) in enumerate(frequency)]
    (folder / "tuning.csv").write_text("\n".join(lines) + "\n")
    return frequency, failures


def tuning(folder):
    rows = np.genfromtxt(folder / "tuning.csv", delimiter=",", names=True)
    if rows.size != 32:
        raise measure.MeasureError(f"tuning.csv has {rows.size} bands, 32 expected")
    low, high = rows["f_fine0_mhz"] * 1e6, rows["f_fine16383_mhz"] * 1e6
    if np.any(low <= 0) or np.any(high <= low):
        raise measure.MeasureError("a band has no fine range")
    return low, high


def reach(low, high, mid_share):
    # Half a band step each side, from the band centres at fine 8192
    mid = low + mid_share * (high - low)
    up = np.diff(mid) / mid[:-1] / 2
    down = np.diff(mid) / mid[1:] / 2
    half_up = np.append(up, down[-1])
    half_down = np.insert(down, 0, up[0])
    margin_up = (high / mid - 1) - (half_up + BAND_COUNT_SHARE + DRIFT_SLOW)
    margin_down = (1 - low / mid) - (half_down + BAND_COUNT_SHARE + DRIFT_FAST)
    return min(margin_up.min(), margin_down.min()) * 100


def phase_edges(folder, name):
    table = np.loadtxt(folder / name, skiprows=1, ndmin=2)
    if table.shape[1] != PHASES + 1:
        raise measure.MeasureError(f"{name}: {table.shape[1] - 1} phases")
    return [measure.edge_times(table[:, 0], table[:, 1 + phase], THRESHOLD)
            for phase in range(PHASES)]


def step(held, moved, up_at, back_at, length=STEP_LENGTH):
    """Settling, glitch, noise and slope of one step from the edges of every phase"""
    times, shifts, periods, changes, ends = [], [], [], [], []
    for held_phase, moved_phase in zip(held, moved):
        count = min(held_phase.size, moved_phase.size)
        held_phase, moved_phase = held_phase[:count], moved_phase[:count]
        keep = (held_phase > up_at - BEFORE) & (held_phase <= back_at + length)
        held_phase, shift = held_phase[keep], (moved_phase - held_phase)[keep]
        times.append(held_phase)
        shifts.append(shift)
        periods.append(np.diff(held_phase))
        changes.append(np.diff(shift))
        ends.append(held_phase[1:])
    time, shift = np.concatenate(times), np.concatenate(shifts)
    period, change, start = np.concatenate(periods), np.concatenate(changes), np.concatenate(ends)

    before = time < up_at
    up = (time > up_at + SETTLED_AFTER) & (time < back_at)
    after = time > back_at + SETTLED_AFTER
    if before.sum() < 2 or up.sum() < 3 or after.sum() < 3:
        raise measure.MeasureError("too few ring edges around the fine step")
    shift = shift - shift[before].mean()

    # Ideal response: a phase ramp from the step to the return, then flat
    slope, offset = np.polyfit(time[up] - up_at, shift[up], 1)
    ramp_end = offset + slope * (back_at - up_at)
    glitch = max(abs(offset), abs(shift[after].mean() - ramp_end))

    # Settling: each period's change against the final change, within a tenth of the step
    final_up = slope * period
    settle = []
    for begin, end, final in ((up_at, back_at, final_up), (back_at, back_at + length, 0 * final_up)):
        window = (start > begin) & (start <= end)
        outside = window & (np.abs(change - final) > 0.1 * np.abs(final_up))
        if outside.any() and start[outside].max() > end - period.mean() / 2:
            raise measure.MeasureError("ring period still off its final value at the end of a step")
        settle.append(start[outside].max() - begin if outside.any() else 0.0)
    noise = np.abs(shift[before]).max()
    return max(settle), glitch, noise, slope


def overlap(low, high):
    return ((high[:-1] - low[1:]) / (high[:-1] - low[:-1])).min() * 100


def band_figures(folder):
    low, high = tuning(folder)
    lsb = ((high - low) / FINE_CODES / low).max()
    print(f"f_low_mhz = {low.min() / 1e6:.3f}")
    print(f"f_high_mhz = {high.max() / 1e6:.3f}")
    print(f"overlap_pct = {overlap(low, high):.2f}")
    print(f"fine_span_min_pct = {((high / low - 1) * 100).min():.3f}")
    print(f"fine_span_max_pct = {((high / low - 1) * 100).max():.3f}")
    print(f"lsb_ppm = {lsb * 1e6:.2f}")

    # Share of the fine range at mid code, from the held run at band 16
    held = phase_edges(folder, "steps_held.txt")[0]
    held = held[held < HELD_BASE_END]
    held_f = 1 / np.diff(held)[-4:].mean()
    mid_share = (held_f - low[16]) / (high[16] - low[16])
    print(f"fine_mid_share = {mid_share:.4f}")
    print(f"reach_margin_pct = {reach(low, high, mid_share):.3f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # A band end that failed leaves out every band figure, so their rows fail rather than
    # pass on the other 63.
    _, failures = sweep(folder)
    print(f"band_end_failures = {failures}")
    if failures == 0:
        try:
            band_figures(folder)
        except (measure.MeasureError, OSError, ValueError) as error:
            print(f"ring_post: {error}", file=sys.stderr)

    # Fine steps at band 16
    try:
        held = phase_edges(folder, "steps_held.txt")
        moved = phase_edges(folder, "steps_moved.txt")
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"ring_post: steps: {error}", file=sys.stderr)
        return 0
    figures = {}
    for name, up_at, back_at in STEPS:
        try:
            settle, glitch, noise, slope = step(held, moved, up_at, back_at)
        except (measure.MeasureError, ValueError) as error:
            print(f"ring_post: {name}: {error}", file=sys.stderr)
            continue
        print(f"{name}_slope_ppm = {-slope * 1e6:.2f}")
        print(f"{name}_noise_ps = {noise * 1e12:.4f}")
        print(f"{name}_settle_ns = {settle * 1e9:.3f}")
        print(f"{name}_glitch_ps = {glitch * 1e12:.3f}")
        figures[name] = settle, glitch
    # A two-LSB step that could not be measured leaves both step figures out, so their rows
    # fail while the band figures above still count.
    if all(name in figures for name in SPEC_STEPS):
        print(f"step_settle_ns = {max(figures[n][0] for n in SPEC_STEPS) * 1e9:.3f}")
        print(f"glitch_ps = {max(figures[n][1] for n in SPEC_STEPS) * 1e12:.3f}")

    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"ring_post: {error}", file=sys.stderr)
        sys.exit(1)
