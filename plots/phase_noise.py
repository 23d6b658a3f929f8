#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise_budget  # noqa: E402


def main(result_path, output="plots/phase_noise.png"):
    result = noise_budget.load(result_path)
    frequency = np.asarray(result["frequency_hz"])
    corner = result.get("corner", "tt")

    figure, (spectrum, isf) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=100,
                                           gridspec_kw={"width_ratios": [2.2, 1]})
    groups = sorted(result["groups_ssb"].items(), key=lambda item: -np.interp(1e6, frequency, item[1]))
    for group, values in groups:
        values = np.asarray(values)
        if np.max(10 * np.log10(values)) < -200:
            continue
        spectrum.semilogx(frequency, 10 * np.log10(values), linewidth=1.2, label=group)
    spectrum.semilogx(frequency, 10 * np.log10(result["total_ssb"]), color="black", linewidth=2.2, label="total")
    spectrum.axvspan(noise_budget.JITTER_START, noise_budget.JITTER_STOP, color="grey", alpha=0.08)
    spectrum.plot([1e6], [-108], marker="v", color="tab:red", linestyle="none", label="-108 dBc/Hz target")
    spectrum.set_xlabel("offset frequency (Hz)")
    spectrum.set_ylabel("L(f) (dBc/Hz)")
    spectrum.set_ylim(-170, -30)
    spectrum.grid(alpha=0.3, which="both")
    spectrum.legend(fontsize=6.5, loc="upper right", ncol=2)
    spectrum.set_title(f"Free-running ring by source, {result['f0_hz'] / 1e6:.1f} MHz", fontsize=9)

    phase = np.asarray(result["kick_phase"])
    sensitivity = np.asarray(result["sensitivity_rad_per_c"])
    isf.plot(phase, sensitivity / 1e12, marker="o", markersize=3, linewidth=1)
    isf.axhline(0, color="grey", linewidth=0.6)
    isf.set_xlabel("kick phase after d0 rising (cycles)")
    isf.set_ylabel("Gamma / q_max (rad/pC)")
    isf.set_title(f"Impulse sensitivity of a1, {len(phase)} kicks", fontsize=9)
    isf.grid(alpha=0.3)

    if result.get("loop_tones"):
        loop = "through the jitter transfer measured on the model loop"
    else:
        order = {1: "first", 2: "second"}.get(result.get("order"), str(result.get("order")))
        loop = f"through a {order}-order loop of {result['bandwidth_hz'] / 1e6:g} MHz"
    figure.text(0.01, 0.01,
                f"Model estimate from the schematic, {corner}, band {result['band']}, fine {result['fine']}: "
                f"L(1 MHz) {result['l_1mhz_dbc']:.1f} dBc/Hz, 1/f^3 corner {result['corner_hz'] / 1e6:.2f} MHz, "
                f"rj {result['rj_200_ps']:.1f} ps {loop}.\n"
                f"Run: {result.get('run', 'not recorded')}", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(output)

    # A 256-colour palette keeps the committed PNG small
    image = Image.open(output)
    image.convert("RGB").quantize(colors=256, method=Image.Quantize.MAXCOVERAGE).save(output, optimize=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
