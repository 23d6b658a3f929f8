#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REF_PERIOD_NS = 40.0
WINDOW = 32


def main(folder, output):
    summary = json.loads((Path(folder) / "loop_summary.json").read_text())
    settle = summary["settle"]
    errors = np.array(settle["errors_ps"])
    early = np.array(settle["early"])
    fine = np.array(settle["fine"])
    count = min(errors.size, early.size, fine.size)
    time = np.arange(count) * REF_PERIOD_NS / 1e3

    # Lock test over the preceding 32 cycles, as the loop bench applies it at the end
    locked = np.zeros(count)
    for cycle in range(WINDOW - 1, count):
        window = slice(cycle - WINDOW + 1, cycle + 1)
        early_count = early[window].sum()
        locked[cycle] = (WINDOW / 4 <= early_count <= 3 * WINDOW / 4
                         and np.all(np.abs(errors[window]) <= 100))

    figure, axes = plt.subplots(4, 1, figsize=(6, 7.2), dpi=110)
    for axis in axes[1:3]:
        axis.sharex(axes[0])
    axes[0].plot(time, errors[:count], ".-", markersize=3)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].step(time, fine[:count], where="post")
    axes[1].set_ylabel("fine code")
    axes[2].step(time, locked, where="post")
    axes[2].set_ylabel("locked")
    axes[2].set_yticks([0, 1])
    axes[2].set_xlabel("time from the first aligned reference edge (µs)")
    fit = summary["fit"]
    axes[0].set_title(f"Model settling run in the tracking gear, ring fitted at band {fit['band']}", fontsize=9)

    # Ten-cycle transistor run against the decision point found on its divided edge
    transistor = summary["transistor"]
    cycle_errors = np.array(transistor["errors_ps"])
    calls = np.array(transistor.get("early", []))
    cycles = np.arange(cycle_errors.size)
    axes[3].plot(cycles, cycle_errors, "-", color="0.6")
    if calls.size == cycle_errors.size:
        axes[3].plot(cycles[calls == 1], cycle_errors[calls == 1], "v", label="early")
        axes[3].plot(cycles[calls == 0], cycle_errors[calls == 0], "^", label="late")
        axes[3].legend(fontsize=7)
    if "decision_point_ps" in transistor:
        axes[3].axhline(transistor["decision_point_ps"], linestyle="--", color="k", linewidth=0.8)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_xlabel("decision of the ten-cycle transistor run")
    axes[3].set_title("Transistor loop, decision point dashed", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
