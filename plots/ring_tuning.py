#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(table, output, corner="tt"):
    data = np.genfromtxt(table, delimiter=",", names=True)
    band = data["band"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=110)
    for index in range(band.size):
        axes.plot([band[index]] * 2, [data["f_fine0_mhz"][index], data["f_fine16383_mhz"][index]],
                  color="tab:blue", linewidth=3, solid_capstyle="butt")
    axes.axhspan(140, 215, color="tab:green", alpha=0.12, label="140 to 215 MHz")
    axes.set_xlabel("band")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Ring tuning, fine 0 to 16383 in each band, schematic, {corner}")
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:])
