#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

HOLD = 60e-9
HOLDS = 510
FIRST_CODE, LAST_CODE = 63, 16320
CODES = 64 * (np.arange(HOLDS) // 2 + 1) - 1 + np.arange(HOLDS) % 2   # 63, 64, 127, 128 ...
SETTLE_CHECK = 8e-9           # a hold's current must not move over its last 8 ns
SETTLE_SHARE = 0.25           # of the step it bounds
SETTLE_LIMIT = 1.0            # LSB
SEGMENT = 256                 # codes a middle part covers
SEGMENTS = 64
TOP = 2048                    # codes a top element covers
LOW_BITS = 8
PROP_BITS = 8
ANCHOR = 8192                 # T(8192) = 8192
POINT_LIMIT = 1.0             # LSB between the operating point at 8192 and its hold
POINTS = ["base"] + [f"low{bit}" for bit in range(LOW_BITS)] + [f"prop{bit}" for bit in range(PROP_BITS)]


class DacError(Exception):
    pass


# RECORDS

def hold_currents(folder):
    """(current at the end of each hold, its change over the hold's last SETTLE_CHECK), A,
    one a code of CODES"""
    path = Path(folder) / "dac.txt"
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DacError(f"{path}: {error}") from None
    if table.shape[1] < 2 or table.shape[0] < 2:
        raise DacError(f"{path}: no current record")
    time, current = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table[:, :2])) and np.all(np.diff(time) > 0)):
        raise DacError(f"{path}: times out of order or values not finite")
    if time[-1] < HOLDS * HOLD * 0.999:
        raise DacError(f"{path}: record ends at {time[-1] * 1e9:.0f} ns")
    ends = HOLD * np.arange(1, HOLDS + 1) - 0.5e-9
    final = np.interp(ends, time, current)
    return final, final - np.interp(ends - SETTLE_CHECK, time, current)


def mean_lsb(final):
    """Mean LSB in A, the fine range over the codes it spans"""
    lsb = (final[-1] - final[0]) / (LAST_CODE - FIRST_CODE)
    if not lsb > 0:
        raise DacError("no fine range")
    return float(lsb)


def operating_points(folder):
    """{name: current} of the operating points about code 8192, A"""
    path = Path(folder) / "dac_points.txt"
    if not path.is_file():
        raise DacError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in POINTS:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DacError(f"{path}: {line.strip()!r}") from None
    missing = [name for name in POINTS if name not in found]
    if missing:
        raise DacError(f"{path}: no {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise DacError(f"{path}: values not finite")
    return found


# TRANSFER

def weights(points, lsb):
    """(low weights, prop weights) in mean LSB, from the operating points"""
    low = np.array([points[f"low{bit}"] - points["base"] for bit in range(LOW_BITS)]) / lsb
    prop = np.array([points[f"prop{bit}"] - points["base"] for bit in range(PROP_BITS)]) / lsb
    # A bit that lowers the current marks an operating point that ngspice settled wrongly,
    # as its transient fallback does after gmin and source stepping fail
    for name, values in (("low", low), ("prop", prop)):
        wrong = np.nonzero(values <= 0)[0]
        if wrong.size:
            raise DacError(f"the operating point of {name}{wrong[0]} adds {values[wrong[0]]:.3f} LSB, "
                           "not a converged point")
    return low, prop


def prop_scale_error_pct(low, prop):
    """How far the proportional cells' full scale lies from the low bits', %"""
    return 100 * abs(np.sum(prop) / np.sum(low) - 1)


def low_sum(codes, low):
    bits = (np.asarray(codes)[:, None] >> np.arange(LOW_BITS)) & 1
    return bits @ np.asarray(low, dtype=float)


def segment_fit(final, lsb, low):
    """(offsets, gains) of the 64 segments in mean LSB. In segment s a code's transfer is
    256 s + offset[s] + gain[s] times the low weights of its low bits, fitted by least squares
    to the segment's measured codes, with T(8192) = 8192. The gain takes up the output
    mirror's gain, which moves with the output diode's level along the code."""
    measured = ANCHOR + (final - final[np.searchsorted(CODES, ANCHOR)]) / lsb
    low_part = low_sum(CODES, low)
    offsets, gains = np.zeros(SEGMENTS), np.ones(SEGMENTS)
    for segment in range(SEGMENTS):
        inside = CODES // SEGMENT == segment
        basis = np.stack([np.ones(inside.sum()), low_part[inside]], axis=1)
        (offsets[segment], gains[segment]), *_ = np.linalg.lstsq(
            basis, measured[inside] - SEGMENT * segment, rcond=None)
    if not np.all(gains > 0):
        raise DacError(f"segment {int(np.argmin(gains))} has no positive gain")
    return offsets - offsets[ANCHOR // SEGMENT], gains


def transfer(folder):
    """{"lsb": mean LSB in A, "offsets": 64, "gains": 64, "low": 8, "prop": 8} of a dac run
    folder, the offsets and weights in mean LSB"""
    final, _ = hold_currents(folder)
    lsb = mean_lsb(final)
    low, prop = weights(operating_points(folder), lsb)
    offsets, gains = segment_fit(final, lsb, low)
    return {"lsb": lsb, "offsets": offsets.tolist(), "gains": gains.tolist(), "low": low.tolist(),
            "prop": prop.tolist()}


def boundary_steps(final, lsb):
    """(boundary codes, steps in mean LSB) of the hold pairs either side of each multiple
    of 64"""
    return CODES[1::2], (final[1::2] - final[0::2]) / lsb


# BENCH

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    final, change = hold_currents(folder)
    lsb = mean_lsb(final)
    drift = np.abs(change) / lsb

    # Holds 2m and 2m + 1 sit either side of code 64 (m + 1). Each step must be large against
    # how far its two holds still moved at their ends.
    boundary, steps = boundary_steps(final, lsb)
    doubt = np.maximum(drift[0::2], drift[1::2])
    unsettled = np.nonzero((doubt > SETTLE_LIMIT) | (doubt > SETTLE_SHARE * np.abs(steps)))[0]
    if unsettled.size:
        worst = int(unsettled[0])
        raise DacError(f"boundary {boundary[worst]} moved {doubt[worst]:.3f} LSB in the last "
                       f"{SETTLE_CHECK * 1e9:.0f} ns of a hold, against a step of {steps[worst]:.3f} LSB")

    # A multiple of 2048 is a top boundary, another multiple of 256 a middle boundary, and
    # any other multiple of 64 a carry of the low splitter
    segment = boundary % SEGMENT == 0
    top = steps[boundary % TOP == 0]
    middle = steps[segment & (boundary % TOP != 0)]
    carry = steps[~segment]

    points = operating_points(folder)
    hold = final[np.searchsorted(CODES, ANCHOR)]
    if abs(points["base"] - hold) / lsb > POINT_LIMIT:
        raise DacError(f"the operating point at code {ANCHOR} lies {(points['base'] - hold) / lsb:.2f} LSB "
                       f"from its hold, more than {POINT_LIMIT:g}")
    low, prop = weights(points, lsb)
    local = low.sum() / ((1 << LOW_BITS) - 1)

    print(f"fine_range_ua = {(final[-1] - final[0]) * 1e6:.4f}")
    print(f"min_step_lsb = {steps.min():.3f}")
    print(f"max_step_lsb = {steps.max():.3f}")
    print(f"min_top_step_lsb = {top.min():.3f}")
    print(f"max_top_step_lsb = {top.max():.3f}")
    print(f"min_middle_step_lsb = {middle.min():.3f}")
    print(f"max_middle_step_lsb = {middle.max():.3f}")
    print(f"min_boundary_step_lsb = {steps[segment].min():.3f}")
    print(f"max_boundary_step_lsb = {steps[segment].max():.3f}")
    print(f"min_carry_step_lsb = {carry.min():.3f}")
    print(f"worst_boundary_code = {boundary[int(steps.argmin())]}")
    print(f"largest_boundary_code = {boundary[segment][int(steps[segment].argmax())]}")
    print(f"hold_drift_lsb = {drift.max():.3f}")
    print("low weights at 8192 (LSB): " + " ".join(f"{value:.3f}" for value in low))
    print("prop weights at 8192 (LSB): " + " ".join(f"{value:.3f}" for value in prop))
    print(f"local_lsb = {local:.4f}")
    print(f"prop_scale_error_pct = {prop_scale_error_pct(low, prop):.2f}")

    log = (folder / "run.log").read_text(errors="replace")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if cpu:
        print(f"cpu_s = {float(cpu[-1]):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, DacError) as error:
        print(f"dac_post: {error}", file=sys.stderr)
        sys.exit(1)
