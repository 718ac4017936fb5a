#!/usr/bin/env python3
# ============================================================================
# plot_channel.py             Channel insertion loss plot
# ============================================================================

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
import check_channel

PLOT_STOP = 4e9
MARK      = 800e6


def main():
    parser = argparse.ArgumentParser(description="Plot SDD21 of the host channel.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "channel"),
                        help="ngspice run folder (default build/channel)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "channel_loss.png"))
    arguments = parser.parse_args()

    try:
        frequency, sdd21 = check_channel.simulate_sdd21(arguments.folder)
    except check_channel.CheckError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 2

    # band to plot
    keep = frequency <= PLOT_STOP
    frequency = frequency[keep]
    gain = 20 * np.log10(np.abs(sdd21[keep]))
    mark = -check_channel.loss_db(frequency, sdd21[keep], MARK)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(frequency / 1e9, gain, color="tab:blue", label="SDD21")
    axes.plot(MARK / 1e9, mark, "o", color="tab:red")
    axes.annotate(f"{mark:.1f} dB at 800 MHz", (MARK / 1e9, mark),
                  xytext=(12, 8), textcoords="offset points")
    axes.set_xlim(0, PLOT_STOP / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Host channel insertion loss (100 ohm differential)")
    axes.grid(True, alpha=0.4)
    figure.tight_layout()

    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
