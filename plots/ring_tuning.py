#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(output, *tables, title="schematic"):
    corners = [table.split("=", 1) for table in tables]
    figure, axes = plt.subplots(1, len(corners), figsize=(3.4 * len(corners), 3.8), dpi=100,
                                sharey=True, squeeze=False)
    for axis, (corner, path) in zip(axes[0], corners):
        data = np.genfromtxt(path, delimiter=",", names=True)
        low, high = data["f_fine0_mhz"], data["f_fine16383_mhz"]

        # A band end that failed its settling test is written as 0 and left out
        for band in range(data.size):
            if low[band] > 0 and high[band] > 0:
                axis.plot([data["band"][band]] * 2, [low[band], high[band]], color="tab:blue",
                          linewidth=3, solid_capstyle="butt")
            else:
                axis.plot(data["band"][band], max(low[band], high[band]), "x", color="tab:red")
        axis.axhspan(140, 215, color="tab:green", alpha=0.12)
        axis.set_title(corner)
        axis.set_xlabel("band")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (MHz), fine 0 to 16383")
    figure.suptitle(f"Ring tuning, {title}; green 140 to 215 MHz, x a band end not measured", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    titles = [arg.split("=", 1)[1] for arg in sys.argv[2:] if arg.startswith("title=")]
    tables = [arg for arg in sys.argv[2:] if not arg.startswith("title=")]
    main(sys.argv[1], *tables, **({"title": titles[0]} if titles else {}))
