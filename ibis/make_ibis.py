#!/usr/bin/env python3
# ============================================================================
# make_ibis.py                Write sescan_rx.ibs from the pad sweeps
# ============================================================================
"""Reads the ibis bench's runs at tt, ss and ff and writes the IBIS file.

usage: make_ibis.py RUNS OUTPUT

RUNS is the bench's folder of a `signoff sim sweeps/ibis.toml ibis --corner
tt,ss,ff --out OUT` run (OUT/spec/ibis), with one folder for each corner."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# typ, min and max columns
CORNERS = ("tt", "ss", "ff")

# Both tables run from -1.8 to 3.6 V on their own axis in 60 mV steps, 91
# rows, under the 100 that IBIS allows.
TABLE_LOW  = -1.8
TABLE_STEP = 0.06
TABLE_ROWS = 91

# C_comp band: a decade below the 800 MHz Nyquist frequency up to it
BAND_LOW  = 80e6
BAND_HIGH = 800e6

# vcm may not move more than this in the mirrored sweep
VCM_DRIFT_MAX = 5e-3

MODEL     = "sescan_rx_in"
COMPONENT = "sescan_rx"
VDIFF     = 0.020


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
def read_table(path, columns):
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise RunError(f"{path} holds no data")
    names = lines[0].split()
    if names != columns:
        raise RunError(f"{path} has columns {names}, expected {columns}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise RunError(f"{path} does not hold {len(columns)} finite columns on every row")
    return data


def read_figures(log):
    if not log.is_file():
        raise RunError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def read_conditions(deck):
    """Corner, supply, temperature and passives from the deck's title line."""
    if not deck.is_file():
        raise RunError(f"{deck} is missing")
    title = deck.read_text().splitlines()[0]
    match = re.match(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(?:, res (\w+), cap (\w+))?$", title)
    if not match:
        raise RunError(f"{deck}: title line '{title}' does not name the corner")
    return {
        "corner": match.group(1),
        "vdd": float(match.group(2)),
        "temp": float(match.group(3)),
        "res": match.group(4) or "typical",
        "cap": match.group(5) or "typical",
    }


def on_grid(sweep, offset, label):
    """Rows of a sweep at the table's voltages, offset + TABLE_LOW + k TABLE_STEP."""
    index = np.rint((sweep[:, 0] - offset - TABLE_LOW) / TABLE_STEP).astype(int)
    if not np.allclose(sweep[:, 0], offset + TABLE_LOW + TABLE_STEP * index, atol=1e-6):
        raise RunError(f"{label}: sweep points are off the {TABLE_STEP * 1000:.0f} mV grid")
    if sorted(index) != list(range(TABLE_ROWS)):
        raise RunError(f"{label}: sweep has {len(index)} points, expected {TABLE_ROWS} from {TABLE_LOW} V")
    return sweep[np.argsort(index)]


def read_run(folder):
    """Clamp currents, C_comp and rest figures of one corner's run."""
    folder = Path(folder)
    conditions = read_conditions(folder / "run.sp")
    figures = read_figures(folder / "run.log")
    for name in ("vcm_rest_v", "leg_ohm"):
        if name not in figures:
            raise RunError(f"{folder / 'run.log'} does not print {name}")
    vcm = figures["vcm_rest_v"]
    vdd = conditions["vdd"]
    columns = ["v-sweep", "i_pad", "i_supply", "v_cm"]
    gnd_sweep = on_grid(read_table(folder / "pad_iv_gnd.txt", columns), 0.0, folder / "pad_iv_gnd.txt")
    power_sweep = on_grid(read_table(folder / "pad_iv_power.txt", columns), vdd - 3.6 - TABLE_LOW,
                          folder / "pad_iv_power.txt")

    drift = max(np.max(np.abs(gnd_sweep[:, 3] - vcm)), np.max(np.abs(power_sweep[:, 3] - vcm)))
    if drift > VCM_DRIFT_MAX:
        raise RunError(f"{folder}: vcm moved {drift * 1000:.1f} mV in the mirrored sweep")

    # Above vcm the current into vdd_term is pad_p's own, because pad_n sits
    # below vcm with its upper diodes reverse biased. Below vcm it is pad_n's,
    # and pad_p's own leakage to vdd is left in the GND clamp.
    def to_power(sweep):
        return np.where(sweep[:, 0] >= vcm, sweep[:, 2], 0.0)

    gnd_clamp = gnd_sweep[:, 1] - to_power(gnd_sweep)
    power_axis = vdd - power_sweep[:, 0]
    order = np.argsort(power_axis)
    power_clamp = to_power(power_sweep)[order]

    admittance = read_table(folder / "pad_admittance.txt", ["frequency", "g_pad", "b_pad"])
    frequency, susceptance = admittance[:, 0], admittance[:, 2]
    band = (frequency >= BAND_LOW * 0.999) & (frequency <= BAND_HIGH * 1.001)
    if np.count_nonzero(band) < 5:
        raise RunError(f"{folder / 'pad_admittance.txt'} has under 5 points from 80 to 800 MHz")
    omega = 2 * np.pi * frequency[band]
    c_comp = np.sum(susceptance[band] * omega) / np.sum(omega ** 2)
    c_each = susceptance[band] / omega

    return {
        "conditions": conditions,
        "vcm": vcm,
        "leg_ohm": figures["leg_ohm"],
        "vcm_drift": drift,
        "axis": TABLE_LOW + TABLE_STEP * np.arange(TABLE_ROWS),
        "gnd_clamp": gnd_clamp,
        "power_clamp": power_clamp,
        "c_comp": c_comp,
        "c_spread": (np.min(c_each), np.max(c_each)),
    }


def read_runs(runs):
    runs = Path(runs)
    result = {}
    for corner in CORNERS:
        run = read_run(runs / corner)
        if run["conditions"]["corner"] != corner:
            raise RunError(f"{runs / corner} holds a run at {run['conditions']['corner']}")
        result[corner] = run
    return result


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------
def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches/ibis.sp",
                                  "sweeps/ibis.toml", "signoff", "ibis/make_ibis.py"],
                                 cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head + (" with local changes" if changes else "")


# ----------------------------------------------------------------------------
# IBIS text
# ----------------------------------------------------------------------------
def current(value):
    return f"{value: .4e}"


def capacitance(value):
    return f"{value * 1e15:.1f}fF"


def table(keyword, axis, columns):
    lines = [f"[{keyword}]", "| Voltage     I(typ)        I(min)        I(max)"]
    for row, voltage in enumerate(axis):
        lines.append(f"{round(voltage, 3) + 0.0: 8.3f}  " + "  ".join(current(column[row]) for column in columns))
    return lines


def ibis_text(runs, runs_folder, revision):
    typ, slow, fast = (runs[corner] for corner in CORNERS)
    out = Path(runs_folder).parent.parent
    command = f"signoff sim sweeps/ibis.toml ibis --corner tt,ss,ff -j 2 --out {out}"
    rule = "|" + "=" * 77

    def three(key, form):
        return "  ".join(form(runs[corner][key]) for corner in CORNERS)

    conditions = [runs[corner]["conditions"] for corner in CORNERS]
    legs = [runs[corner]["leg_ohm"] for corner in CORNERS]

    lines = [
        rule,
        "| sescan_rx.ibs               IBIS receiver model of pad_p and pad_n",
        rule,
        "| Generated by ibis/make_ibis.py (make ibis) from the runs of",
        f"|   {command}",
        f"| at commit {revision}, on the schematic. Do not edit by hand.",
        "",
        "[IBIS Ver]      5.0",
        "[File Name]     sescan_rx.ibs",
        "[File Rev]      1.0",
        "[Source]        ngspice DC and AC sweeps of the schematic front end (rx_term",
        "                with the CTLE stages and bias block as the lane connects",
        "                them) at the PDK corners tt, ss and ff of SKY130.",
        "[Notes]         The lane's differential input has an on-die 100 ohm",
        "                termination: two 50 ohm legs from pad_p and pad_n to an",
        "                on-die common-mode node decoupled by about 2 pF. Each",
        "                pin's [GND Clamp] table holds its leg to the common-mode",
        "                node's rest voltage, so the termination is in the model",
        "                and must not be added on the board. See the model's notes.",
        "",
        rule,
        f"[Component]     {COMPONENT}",
        "[Manufacturer]  sescan-rx",
        "[Package]",
        "| The lane is an IP block, so the package model is the user's own.",
        "| variable  typ      min      max",
        "R_pkg       0.0      NA       NA",
        "L_pkg       0.0nH    NA       NA",
        "C_pkg       0.0pF    NA       NA",
        "",
        "[Pin]  signal_name  model_name",
        f"pad_p  pad_p        {MODEL}",
        f"pad_n  pad_n        {MODEL}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"pad_p       pad_n    {VDIFF:.3f}  0.0ns       NA          NA",
        "",
        rule,
        f"[Model]         {MODEL}",
        rule,
        "| Termination. The 100 ohm differential termination is in the clamp",
        "| tables, not in [Rgnd] and [Rpower], because IBIS keeps those keywords",
        "| for Model_type Terminator. Each pin's [GND Clamp] carries its own 50",
        "| ohm leg to the common-mode node at rest, measured with pad_n mirrored",
        "| about that node, where a differential signal holds it. The leg and",
        "| common-mode node by corner are:",
        "|   corner  leg     common mode",
    ]
    for corner, condition, leg in zip(CORNERS, conditions, legs):
        lines.append(f"|   {corner}      {leg:5.1f}   {runs[corner]['vcm']:.3f} V")
    lines += [
        "| Between the two pins this is the lane's differential termination",
        f"| ({2 * legs[0]:.0f}, {2 * legs[1]:.0f} and {2 * legs[2]:.0f} ohm at tt, ss and ff), so a board",
        "| model must not add another. A common-mode signal sees the node's",
        "| 2 pF and 19 kohm divider in place of a fixed voltage, so the model's",
        "| common-mode load is right at signal frequencies and overstated at DC.",
        "|",
        "| Clamps. [POWER Clamp] holds the current that the pin sends to vdd",
        "| above the common-mode node, and [GND Clamp] all the rest. The ESD",
        "| diodes are the kit's ESD devices with 1.1 ohm of spreading",
        "| resistance and no pad metal, so the current rises steeply from about",
        "| 1 V beyond either rail",
        "| (" + f"{-typ['gnd_clamp'][0]:.2f}" + " A at -1.8 V at tt). Where one table's current is large, the",
        "| other's share is below the sweep's resolution.",
        "|",
        "| C_comp is fitted to the susceptance of the pad in the differential",
        f"| mode from {BAND_LOW / 1e6:.0f} to {BAND_HIGH / 1e6:.0f} MHz by least squares. Over that band the",
        f"| susceptance over frequency stays within {typ['c_spread'][0] * 1e15:.0f} to "
        f"{typ['c_spread'][1] * 1e15:.0f} fF at tt. The",
        "| columns follow the corners, so ss, with the high capacitor corner, is",
        "| in the min column.",
        "|",
        "| Corners, as applied by signoff:",
    ]
    for label, condition in zip(("typ", "min", "max"), conditions):
        lines.append(f"|   {label}  {condition['corner']}  {condition['vdd']:.2f} V  {condition['temp']:g} C  "
                     f"res {condition['res']}, cap {condition['cap']}")
    lines += [
        "|",
        f"| vdiff in [Diff Pin] is {VDIFF * 1000:.0f} mV, the input at which the data slicer's",
        "| decision time is specified. The CTLE's gain ahead of the slicer makes",
        "| the threshold at the pins smaller. Equalisation and timing belong to",
        "| the lane's AMI model.",
        "Model_type      Input",
        f"Vinl = {typ['vcm'] - VDIFF / 2:.3f}",
        f"Vinh = {typ['vcm'] + VDIFF / 2:.3f}",
        "| Vinl and Vinh sit at the common mode plus and minus half of vdiff, for",
        "| tools that ignore [Diff Pin].",
        "|               typ      min      max",
        f"C_comp          {three('c_comp', capacitance)}",
        "",
        "[Voltage Range]      " + "  ".join(f"{condition['vdd']:.2f}" for condition in conditions),
        "[Temperature Range]  " + "  ".join(f"{condition['temp']:g}" for condition in conditions),
        "",
    ]
    lines += table("GND Clamp", typ["axis"], [runs[corner]["gnd_clamp"] for corner in CORNERS])
    lines.append("")
    lines += table("POWER Clamp", typ["axis"], [runs[corner]["power_clamp"] for corner in CORNERS])
    lines += [
        "",
        "| The AMI model is built by make ami, which puts sescan_rx.so and",
        "| sescan_rx.ami side by side. Place both beside this file.",
        "[Algorithmic Model]",
        "Executable  Linux_gcc12_64  sescan_rx.so  sescan_rx.ami",
        "[End Algorithmic Model]",
    ]
    lines += ["", "[End]", ""]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        sys.exit(2)
    try:
        runs = read_runs(sys.argv[1])
    except RunError as error:
        print(f"make_ibis: {error}", file=sys.stderr)
        sys.exit(1)
    text = ibis_text(runs, sys.argv[1], commit())
    Path(sys.argv[2]).write_text(text)
    for corner in CORNERS:
        run = runs[corner]
        print(f"{corner}: C_comp {run['c_comp'] * 1e15:.1f} fF, leg {run['leg_ohm']:.2f} ohm, "
              f"vcm {run['vcm']:.3f} V, vcm drift {run['vcm_drift'] * 1e3:.2f} mV")
    print(f"make_ibis: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
