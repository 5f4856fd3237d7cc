#!/usr/bin/env python3
# ==============================================================================
# plot_vco.py    tuning curves of every band, doc/plots/vco_tuning.png
# ==============================================================================
# Generates doc/plots/vco_tuning.png from the figures printed by the vco bench.
# Usage: python3 benches/plot_vco.py RUN_LOG [PNG]

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^(low|centre|high)_mhz_b(\d\d)\s*=\s*([-+0-9.eE]+)\s*$")
VOLTS = {"low": 0.45, "centre": 0.85, "high": 1.25}


def read_curves(path):
    curves = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line.strip())
            if match:
                end, band, mhz = match.groups()
                points = curves.setdefault(int(band), {})
                if end in points:
                    sys.exit(f"{path}: {end} of band {band} printed twice")
                points[end] = float(mhz)
    if sorted(curves) != list(range(16)) or any(len(points) != 3 for points in curves.values()):
        sys.exit(f"{path}: expected low, centre and high for each of 16 bands")
    return {band: sorted((VOLTS[end], mhz) for end, mhz in points.items())
            for band, points in curves.items()}


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_vco.py RUN_LOG [PNG]")
    out = sys.argv[2] if len(sys.argv) == 3 else "doc/plots/vco_tuning.png"
    curves = read_curves(sys.argv[1])

    figure, axes = plt.subplots(figsize=(6, 4.2), dpi=100)
    colours = plt.cm.viridis
    for band, points in curves.items():
        volts = [p[0] for p in points]
        mhz = [p[1] for p in points]
        axes.plot(volts, mhz, marker="o", markersize=3, linewidth=1,
                  color=colours(band / 15), label=str(band))
    axes.axhspan(350, 700, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("VCO tuning by band (schematic, tt)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
