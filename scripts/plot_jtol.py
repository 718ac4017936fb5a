#!/usr/bin/env python3
# ============================================================================
# plot_jtol.py                 Jitter tolerance curve of the link model
# ============================================================================
"""usage: plot_jtol.py JTOL_CURVE [--output doc/plots/jtol.png] [--title TEXT]

JTOL_CURVE is the jtol_curve.txt that jtol_sweep.py writes."""

import argparse
import sys
from pathlib import Path

SPEC_FREQUENCY_MHZ = 1.0
SPEC_UIPP = 0.5


def read_curve(path):
    if not path.is_file():
        raise ValueError(f"{path} does not exist (make jtol writes it)")
    curves = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise ValueError(f"{path}:{number}: needs 8 fields, has {len(fields)}")
        corner, frequency, tolerance, failed, kind = fields[:5]
        try:
            entry = (float(frequency), None if tolerance == "none" else float(tolerance),
                     None if failed == "none" else float(failed), kind)
        except ValueError:
            raise ValueError(f"{path}:{number}: is not a curve line") from None
        curves.setdefault(corner, []).append(entry)
    if not curves:
        raise ValueError(f"{path}: holds no point")
    return curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", type=Path)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/jtol.png"))
    parser.add_argument("--title", default="Jitter tolerance of the link model, zero errors in 10^6 bits")
    arguments = parser.parse_args()

    try:
        curves = read_curve(arguments.curve)
    except ValueError as error:
        print(f"error: plot_jtol: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib
    except ImportError:
        print(f"error: plot_jtol: matplotlib is not installed in {sys.executable}; "
              f"{arguments.output} was not drawn", file=sys.stderr)
        return 1
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6, 3.8))
    markers = {"tt": "o", "ss": "v", "ff": "^"}
    for corner, points in sorted(curves.items()):
        points.sort()
        tolerated = [(frequency, tolerance) for frequency, tolerance, _, _ in points if tolerance is not None]
        line, = axes.plot([point[0] for point in tolerated], [point[1] for point in tolerated],
                          marker=markers.get(corner, "s"), label=corner)

        # Open marker where the first failing point did not lock
        locked_out = [(frequency, tolerance) for frequency, tolerance, _, kind in points
                      if kind == "no_lock" and tolerance is not None]
        if locked_out:
            axes.plot([point[0] for point in locked_out], [point[1] for point in locked_out], linestyle="none",
                      marker="o", markersize=11, markerfacecolor="none", color=line.get_color())
    axes.plot([SPEC_FREQUENCY_MHZ], [SPEC_UIPP], marker="x", color="black", linestyle="none", markersize=9,
              label="specification")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50])
    axes.set_yticks([0.3, 0.4, 0.5, 0.7, 1, 1.5, 2, 3, 4])
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.minorticks_off()
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated amplitude (UIpp)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, title="circled: lock lost above", title_fontsize=7)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=100)
    print(f"plot_jtol: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
