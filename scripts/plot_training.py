#!/usr/bin/env python3
# ============================================================================
# plot_training.py             Training trace of the logic on the model
# ============================================================================
"""usage: plot_training.py TRACE [--output doc/plots/training_tt.png] [--title TEXT]

TRACE is the file that `sescan_model train --trace` writes, for example the
lane bench's training.txt: time_ns phase cdr_code trim_d0 trim_d1 trim_e0
trim_e1 trim_s on each row."""

import argparse
import sys
from pathlib import Path

PHASES = {1: "calibration", 2: "lock", 4: "run", 5: "fail"}
SLICERS = ("d0", "d1", "e0", "e1", "s")


def read_trace(path):
    if not path.is_file():
        sys.exit(f"plot_training: {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(part) for part in line.split()]
        except ValueError:
            sys.exit(f"plot_training: {path}:{number} is not numeric")
        if len(values) != 8:
            sys.exit(f"plot_training: {path}:{number} has {len(values)} columns, not 8")
        rows.append(values)
    if len(rows) < 10:
        sys.exit(f"plot_training: {path} holds only {len(rows)} rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", type=Path)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/training_tt.png"))
    parser.add_argument("--title", default="Training on the link model")
    arguments = parser.parse_args()
    rows = read_trace(arguments.trace)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [row[0] / 1e3 for row in rows]
    figure, (codes, trims) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))

    # phases as shaded spans
    start = 0
    for index in range(1, len(rows) + 1):
        if index == len(rows) or rows[index][1] != rows[start][1]:
            name = PHASES.get(int(rows[start][1]), str(int(rows[start][1])))
            for axes in (codes, trims):
                axes.axvspan(time_us[start], time_us[index - 1], alpha=0.08,
                             color="C0" if name == "calibration" else "C1" if name == "lock" else "C2")
            codes.text(time_us[start], 66, name, fontsize=8, va="bottom")
            start = index

    codes.plot(time_us, [row[2] for row in rows], lw=1, color="k")
    codes.set_ylabel("CDR code")
    codes.set_ylim(0, 72)
    for column, slicer in enumerate(SLICERS):
        trims.plot(time_us, [row[3 + column] for row in rows], lw=1, label=slicer)
    trims.set_ylabel("trim code")
    trims.set_xlabel("time (us)")
    trims.legend(ncol=5, fontsize=8)
    codes.set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
