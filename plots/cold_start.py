#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_model  # noqa: E402

N_DIV = 8
STOP = 30e-6
STATES = ["off", "bias", "reset", "band search", "fine search", "acquire", "middle", "track",
          "recount", "fail"]


def main(table, output, folder=ROOT / "build" / "cold_start"):
    model = json.loads(Path(table).read_text())
    ring = loop_model.check_ring(model["ring"])
    run = loop_model.run(folder, ring, loop_model.cold_start(N_DIV), STOP, vdd=ring["vdd"],
                         temp=ring["temp"], timing=model.get("timing"))
    enable = run.enable_time()
    lock = run.lock_time()
    print(f"cold start at N = {N_DIV}: " + (f"locked {lock * 1e6:.2f} us after enable"
                                             if lock is not None else "no lock")
          + f", cpu {run.cpu:.1f} s")

    # Codes are read once a reference cycle, after the falling edge that registers them
    ref = run.ref_edges()
    samples = ref + loop_model.REF_PERIOD * 0.75
    ref_times, errors = run.phase_errors()
    time = (samples - enable) * 1e6

    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(6.5, 7.5), dpi=110)
    axes[0].step(time, run.at("state", samples), where="post")
    axes[0].set_yticks(range(len(STATES)))
    axes[0].set_yticklabels(STATES, fontsize=6)
    axes[0].set_ylabel("state")
    axes[1].step(time, run.at("band", samples), where="post")
    axes[1].set_ylabel("band")
    axes[2].step(time, run.at("fine", samples), where="post")
    axes[2].set_ylabel("fine")
    axes[3].plot((ref_times - enable) * 1e6, np.clip(errors * 1e12, -1000, 1000), ".", markersize=2)
    axes[3].set_ylabel("phase error (ps)")
    axes[3].set_ylim(-1100, 1100)
    axes[4].step(time, run.at("locked", samples), where="post")
    axes[4].set_yticks([0, 1])
    axes[4].set_ylabel("locked")
    axes[4].set_xlabel("time from ctrl.enable (µs)")
    axes[0].set_title(f"Cold start on the model at N = {N_DIV}, {ring['temp']:g} °C, {ring['vdd']:g} V, no ring noise\n"
                      f"ring table: {model.get('run', Path(table).name)}", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
