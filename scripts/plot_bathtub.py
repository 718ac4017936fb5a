#!/usr/bin/env python3
# ============================================================================
# plot_bathtub.py              Bathtub projected from a time scan
# ============================================================================
"""usage: plot_bathtub.py MODEL_SCAN [--run code0] [--output doc/plots/bathtub_tt.png] [--title TEXT]

MODEL_SCAN is the model bench's model_scan.txt, the figures of
`sescan_model scan`. The edge on each side of the eye is taken as a Gaussian
with the scan's robust mean and sigma, the right edge one UI after the left,
and BER(t) = rho (Q((t - mu_left) / sigma) + Q((mu_right - t) / sigma)) with
a transition density rho of one half."""

import argparse
import math
import re
import sys
from pathlib import Path

UI_PS = 625.0
DENSITY = 0.5


def read_figures(path):
    if not path.is_file():
        sys.exit(f"plot_bathtub: {path} does not exist")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            sys.exit(f"plot_bathtub: {path}:{number} is not a figure line")
        found[match.group(1)] = float(match.group(2))
    return found


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("scan", type=Path)
    parser.add_argument("--run", default="code0")
    parser.add_argument("--output", type=Path, default=Path("doc/plots/bathtub_tt.png"))
    parser.add_argument("--title", default="Bathtub projected from a time scan")
    arguments = parser.parse_args()
    found = read_figures(arguments.scan)
    curves = {}
    for source, label in (("", "scan, robust statistics"), ("histogram_", "model's zero crossings")):
        keys = [f"scan_{arguments.run}_{source}mean_ps", f"scan_{arguments.run}_{source}sigma_ps"]
        missing = [key for key in keys if key not in found]
        if missing:
            sys.exit(f"plot_bathtub: {arguments.scan} has no {', '.join(missing)}")
        curves[label] = (found[keys[0]], found[keys[1]])

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    for label, (mean, sigma) in curves.items():
        phases = [mean + UI_PS * step / 400 for step in range(401)]
        ber = [max(DENSITY * (tail((t - mean) / sigma) + tail((mean + UI_PS - t) / sigma)), 1e-30)
               for t in phases]
        axes.semilogy([(t - mean) / UI_PS for t in phases], ber, label=f"{label}, sigma {sigma:.1f} ps")
    axes.axvline(0.5, color="k", lw=0.8, ls=":")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase after the mean edge (UI)")
    axes.set_ylabel("projected BER")
    axes.set_title(arguments.title, fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
