#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

HOLD = 60e-9
HOLDS = 510
FIRST_CODE, LAST_CODE = 63, 16320
SETTLE_CHECK = 8e-9           # a hold's current must not move over its last 8 ns
SETTLE_SHARE = 0.25           # of the step it bounds
SETTLE_LIMIT = 1.0            # LSB


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = np.loadtxt(folder / "dac.txt", skiprows=1)
    time, current = table[:, 0], table[:, 1]
    if time[-1] < HOLDS * HOLD * 0.999:
        print(f"dac_post: record ends at {time[-1] * 1e9:.0f} ns", file=sys.stderr)
        return 1

    ends = HOLD * np.arange(1, HOLDS + 1) - 0.5e-9
    final = np.interp(ends, time, current)
    earlier = np.interp(ends - SETTLE_CHECK, time, current)
    lsb = (final[-1] - final[0]) / (LAST_CODE - FIRST_CODE)
    if not lsb > 0:
        print("dac_post: no fine range", file=sys.stderr)
        return 1
    drift = np.abs(final - earlier) / lsb

    # Holds 2m and 2m + 1 sit either side of code 64 (m + 1). Each step must be large against
    # how far its two holds still moved at their ends.
    steps = (final[1::2] - final[0::2]) / lsb
    doubt = np.maximum(drift[0::2], drift[1::2])
    unsettled = np.nonzero((doubt > SETTLE_LIMIT) | (doubt > SETTLE_SHARE * np.abs(steps)))[0]
    if unsettled.size:
        worst = int(unsettled[0])
        print(f"dac_post: boundary {64 * (worst + 1)} moved {doubt[worst]:.3f} LSB in the last "
              f"{SETTLE_CHECK * 1e9:.0f} ns of a hold, against a step of {steps[worst]:.3f} LSB",
              file=sys.stderr)
        return 1
    # Boundary 64 (m + 1) is a top boundary every 2048 and a middle boundary every 256, and
    # a carry of the low splitter otherwise.
    boundary = 64 * np.arange(1, steps.size + 1)
    top = steps[boundary % 2048 == 0]
    middle = steps[(boundary % 256 == 0) & (boundary % 2048 != 0)]
    carry = steps[boundary % 256 != 0]
    print(f"fine_range_ua = {(final[-1] - final[0]) * 1e6:.4f}")
    print(f"min_step_lsb = {steps.min():.3f}")
    print(f"max_step_lsb = {steps.max():.3f}")
    print(f"min_top_step_lsb = {top.min():.3f}")
    print(f"max_top_step_lsb = {top.max():.3f}")
    print(f"min_middle_step_lsb = {middle.min():.3f}")
    print(f"min_carry_step_lsb = {carry.min():.3f}")
    print(f"worst_boundary_code = {64 * (int(steps.argmin()) + 1)}")
    print(f"hold_drift_lsb = {drift.max():.3f}")

    log = (folder / "run.log").read_text(errors="replace")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if cpu:
        print(f"cpu_s = {float(cpu[-1]):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"dac_post: {error}", file=sys.stderr)
        sys.exit(1)
