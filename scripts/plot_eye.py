#!/usr/bin/env python3
# ============================================================================
# plot_eye.py                  Transistor and model eyes at the slicers
# ============================================================================
"""Draws the differential eye at the slicer inputs from a lane run's folder.

usage: plot_eye.py RUN_FOLDER [--output doc/plots/eye_tt.png] [--title TEXT]

RUN_FOLDER is a lane bench's run folder at one corner, for example
build/signoff/lane.sim.lane/spec/lane/tt. Its lane/eye.txt is the transistor
waveform and lane_model.txt the model's."""

import argparse
import sys
from pathlib import Path

UI_PS = 625.0
DATA_START_PS = 3000.0
SKIP_BITS = 12


def read_wave(path):
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        try:
            times.append(float(parts[0]) * 1e12)
            values.append(float(parts[1]) * 1e3)
        except (ValueError, IndexError):
            sys.exit(f"plot_eye: {path}:{number} is not two numbers")
    if len(times) < 100:
        sys.exit(f"plot_eye: {path} holds only {len(times)} rows")
    return times, values


def traces(times, values, stop_ps):
    """Splits a waveform into 2 UI traces, phase 0 at a bit edge of the source."""
    start = DATA_START_PS + SKIP_BITS * UI_PS
    pieces, current, index = [], ([], []), None
    for time, value in zip(times, values):
        if time < start or time > stop_ps:
            continue
        trace = int((time - DATA_START_PS) // (2 * UI_PS))
        if trace != index:
            if current[0]:
                pieces.append(current)
            current, index = ([], []), trace
        current[0].append((time - DATA_START_PS) % (2 * UI_PS))
        current[1].append(value)
    if current[0]:
        pieces.append(current)
    return pieces


def main():
    parser = argparse.ArgumentParser(description="eye at the slicer inputs")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--output", type=Path, default=Path("doc/plots/eye_tt.png"))
    parser.add_argument("--title", default="Eye at the slicer inputs, typical corner")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    transistor = arguments.folder / "lane" / "eye.txt"
    model = arguments.folder / "lane_model.txt"
    for path in (transistor, model):
        if not path.is_file():
            sys.exit(f"plot_eye: {path} is missing; run the lane bench first")
    times, values = read_wave(transistor)
    stop = times[-1] - 4 * UI_PS

    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), dpi=72, sharey=True)
    for axis, path, label in ((axes[0], transistor, "transistor lane"), (axes[1], model, "pulse-response model")):
        times, values = read_wave(path)
        for phase, trace in traces(times, values, stop):
            axis.plot(phase, trace, color="tab:blue", linewidth=0.4)
        axis.set_title(label)
        axis.set_xlabel("time within 2 UI (ps)")
        axis.set_xlim(0, 2 * UI_PS)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("v(sl_p) - v(sl_n) (mV)")
    figure.suptitle(arguments.title)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
