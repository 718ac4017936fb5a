#!/usr/bin/env python3
# ============================================================================
# deser_check.py              Words, scan samples and margins of the deser bench
# ============================================================================
"""Reads deser_waves.txt from the bench's run folder and prints its figures.

With --sweep it also writes deser_scan.txt, one row for each scan offset."""

import os
import re
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

import numpy as np

PERIOD = 1.25e-9
CODE = PERIOD / 64
START = 8e-9            # divider and shift registers settled
SCAN_SETTLE = 6e-9      # scan margins skipped after an offset or sel change
SAMPLE_SETTLE = 1.5e-9  # scan samples skipped after a change, for the phase move
LOAD_BEFORE_READ = 1.5e-9  # every hold load ends at least this long before a read

# ----------------------------------------------------------------------------
# Setup and hold times of the cells
# ----------------------------------------------------------------------------
# From benches/deser_cells.sp at each corner, in ps: the larger of rising and
# falling data. The enable flops' faster TSPC core is given the shift
# stage's times.
TIMES = {
    "tt": {"tspc": (94.1, 21.1), "flop": (180.1, -88.3), "latch": (109.8, -66.8), "gate": (76.6, -16.0)},
    "ss": {"tspc": (109.8, 27.0), "flop": (219.1, -109.8), "latch": (137.1, -84.4), "gate": (90.2, -18.0)},
    "ff": {"tspc": (82.4, 17.2), "flop": (148.8, -74.6), "latch": (90.2, -55.1), "gate": (66.8, -16.0)},
    # crossed corners of sweeps/crossed.toml, outside CI
    "ss_cold":    {"tspc": (144.9, 28.9), "flop": (238.7, -121.5), "latch": (141.0, -84.4), "gate": (100.0, -18.0)},
    "ff_hot_low": {"tspc": (74.6, 21.1), "flop": (162.5, -80.5), "latch": (103.9, -59.0), "gate": (68.8, -12.1)},
    "ss_rc_low":  {"tspc": (109.8, 27.0), "flop": (219.1, -109.8), "latch": (137.1, -84.4), "gate": (90.2, -18.0)},
    "ff_rc_high": {"tspc": (82.4, 17.2), "flop": (148.8, -74.6), "latch": (90.2, -55.1), "gate": (66.8, -16.0)},
    "sf":         {"tspc": (111.7, 23.0), "flop": (197.7, -92.2), "latch": (107.8, -64.8), "gate": (76.6, -14.1)},
    "fs":         {"tspc": (82.4, 17.2), "flop": (166.4, -92.2), "latch": (111.7, -68.8), "gate": (74.6, -18.0)},
}

STREAMS = ("d0", "d1", "e0", "e1", "s")
SLICER_CLOCK = {"d0": "ck_d", "d1": "ckb_d", "e0": "ck_e", "e1": "ckb_e", "s": "ck_s"}
GATE_CLOCK = {"d0": "ckb_e", "e0": "ck_d", "d1": "ck_e", "e1": "ckb_d", "s": "ckr_s"}


def fail(message):
    print(f"deser_check: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    lines = path.read_text().splitlines()
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in lines[0].split()]
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        fail(f"{path} does not hold {len(names)} columns")
    return {name.replace("xdut.", ""): data[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, direction=0):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    w0, w1 = wave[index], wave[index + 1]
    return time[index] + (level - w0) / (w1 - w0) * (time[index + 1] - time[index])


def value_at(time, wave, at):
    return np.interp(at, time, wave)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
def margins(data_times, edges, setup, hold, keep):
    """Worst setup and hold of data crossings against a train of sampling edges.

    A crossing belongs to the hold of the last edge at least a hold time
    before it and to the setup of the next, so a violation shows as a
    negative setup margin."""
    worst_setup, worst_hold = np.inf, np.inf
    for crossing in data_times:
        if not keep(crossing):
            continue
        split = crossing - hold
        after = bisect_right(edges, split)
        if after > 0:
            worst_hold = min(worst_hold, split - edges[after - 1])
        if after < len(edges):
            worst_setup = min(worst_setup, edges[after] - crossing - setup)
    return worst_setup, worst_hold


def main():
    sweep = "--sweep" in sys.argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in TIMES:
        fail(f"no cell times for corner {corner}")
    waves = load(folder / "deser_waves.txt")
    time = waves["time"]
    vdd = float(np.max(waves["ck_d"]))
    half = vdd / 2
    stop = time[-1]

    # Scan offset changes: sel steps, and in the bench also the code moves.
    # The sweep's code ramps slowly and is binned instead.
    code = waves["scan_code"]
    changes = []
    if not sweep:
        moving = np.abs(np.gradient(code, time)) > 0.1 / PERIOD
        changes += list(time[1:][moving[1:] & ~moving[:-1]])
    for select in ("sel0", "sel2"):
        changes += list(crossings(time, waves[select], half))
    changes = sorted(changes)

    def since_change(moment):
        index = bisect_right(changes, moment)
        return moment - changes[index - 1] if index else np.inf

    def quiet(crossing):
        """Clear of start-up and of the load cycle around an offset change."""
        if crossing < START:
            return False
        later = bisect_right(changes, crossing)
        return since_change(crossing) > SCAN_SETTLE and (later == len(changes) or changes[later] - crossing > 0.5e-9)

    settled = lambda crossing: crossing > START

    edge = {}
    for name in ("ck_d", "ckb_d", "ck_e", "ckb_e", "ckb_sq", "ck_s", "clk200", "ckr_s"):
        edge[name] = crossings(time, waves[name], half, 1)
    for stream in STREAMS:
        edge["ckp_" + stream if stream != "s" else "ckp_s"] = crossings(time, waves["ckp_" + stream], half, 1)
        edge["g_" + stream] = crossings(time, waves["g_" + stream], half, -1)
    cross = {name: crossings(time, wave, half) for name, wave in waves.items() if name != "time"}

    # every storage element: group, data node, edge train, cell, scan domain
    checks = []
    for stream in STREAMS:
        cell = "flop" if stream == "s" else "tspc"
        checks.append(("retime", stream, "ckp_" + stream, cell, stream == "s"))
        # the TSPC stages take their input through a delay inverter
        for stage in (("r", "s1", "s2") if stream == "s" else ("rd", "s1d", "s2d")):
            checks.append(("shift", f"{stage}_{stream}", "ckp_" + stream, cell, stream == "s"))
        for stage in ("r", "s1", "s2", "s3"):
            checks.append(("hold", f"{stage}_{stream}", "g_" + stream, "latch", stream == "s"))
        checks.append(("gate", "en_" + stream, GATE_CLOCK[stream], "gate", stream == "s"))
    checks += [("control", "dec3", "ckp_e0", "tspc", False), ("control", "dec3", "ckp_d0", "tspc", False),
               ("control", "en_d0", "ckp_e1", "tspc", False), ("control", "dec2", "ckp_d0", "tspc", False),
               ("control", "pre_a", "ckp_e1", "tspc", False), ("control", "pre_b", "ckp_d1", "tspc", False),
               ("control", "dec0", "ckp_e0", "tspc", False), ("control", "div_bb", "ckp_e0", "flop", False),
               ("control", "div_a", "ckp_e0", "flop", False)]

    times = TIMES[corner]
    groups = {}
    worst = {}
    for group, node, clock, cell, scan in checks:
        setup, hold = (value * 1e-12 for value in times[cell])
        s, h = margins(cross[node], edge[clock], setup, hold, quiet if scan else settled)
        old = groups.get(group, (np.inf, np.inf))
        groups[group] = (min(old[0], s), min(old[1], h))
        if s < worst.get("setup", (np.inf,))[0]:
            worst["setup"] = (s, node, clock)
        if h < worst.get("hold", (np.inf,))[0]:
            worst["hold"] = (h, node, clock)

    # ------------------------------------------------------------------------
    # Words
    # ------------------------------------------------------------------------
    # Each word is read at a rising clk200 crossing. Every expected bit is
    # the sign of its slicer's input at that slicer's clock edge.
    reads = [t for t in edge["clk200"] if t > START + 2e-9 and t < stop - 0.5e-9]
    words = np.array([[value_at(time, waves[f"word{bit}"], t) > half for bit in range(20)] for t in reads])
    expected = {}
    for stream in STREAMS:
        edges = edge[SLICER_CLOCK[stream]]
        expected[stream] = (edges, value_at(time, waves["pat_" + stream], edges) > 0)

    def stream_bits(stream, lag, read):
        edges, bits = expected[stream]
        last = bisect_left(edges, read) - 1 - lag
        if last - 3 < 0:
            return None
        return bits[last - 3:last + 1]

    word_errors, latency = 0, {}
    for index, stream in enumerate(STREAMS[:4]):
        best = None
        for lag in range(0, 16):
            wrong, count = 0, 0
            for read, word in zip(reads, words):
                want = stream_bits(stream, lag, read)
                if want is None:
                    continue
                wrong += int(np.sum(word[4 * index:4 * index + 4] != want))
                count += 4
            if count and (best is None or wrong < best[0]):
                best = (wrong, lag, count)
        if best is None:
            fail(f"stream {stream} has no word to check")
        word_errors += best[0]
        latency[stream] = best[1]
        print(f"stream {stream}: {best[2]} bits checked, {best[0]} wrong, read {best[1]} clock edges after the newest sample")

    # Scan bit j is sampled by the ck_s edge nearest to d0 bit j's ck_d edge
    # plus the commanded offset. A fixed window after the ck_d edge would
    # hand the samples of offsets 57 to 63, which land within an eighth of a
    # period before the next ck_d edge, to the next bit.
    d0_edges = expected["d0"][0]
    s_edges, s_bits = expected["s"]

    def scan_pick(d0_edge):
        target = d0_edge + value_at(time, code, d0_edge) * CODE
        index = bisect_left(s_edges, target)
        if index >= len(s_edges):
            return index
        return index - 1 if index and target - s_edges[index - 1] < s_edges[index] - target else index

    scan_checked, scan_errors, per_offset = 0, 0, {}
    for read, word in zip(reads, words):
        last = bisect_left(d0_edges, read) - 1 - latency["d0"]
        if last - 3 < 0:
            continue
        picks = [scan_pick(d0_edges[last - 3 + age]) for age in range(4)]
        if picks[-1] >= len(s_edges):
            continue
        samples = [s_edges[pick] for pick in picks]
        # one setting from the first sample to the last load before the read
        first = bisect_right(changes, samples[0] - SAMPLE_SETTLE)
        if first < len(changes) and changes[first] < read - LOAD_BEFORE_READ:
            continue
        for age, pick in enumerate(picks):
            offset = value_at(time, code, samples[age])
            nearest = int(round(offset))
            wrong = int(word[16 + age] != s_bits[pick])
            scan_checked += 1
            scan_errors += wrong
            seen, bad = per_offset.get(nearest, (0, 0))
            per_offset[nearest] = (seen + 1, bad + wrong)

    # ------------------------------------------------------------------------
    # Word launch after the rising clk200 edge
    # ------------------------------------------------------------------------
    launches = []
    for bit in range(20):
        for crossing in cross[f"word{bit}"]:
            if crossing < START or (bit >= 16 and not quiet(crossing)):
                continue
            index = bisect_right(edge["clk200"], crossing) - 1
            if index >= 0:
                launches.append(crossing - edge["clk200"][index])
    if not launches:
        fail("no word bit changed")

    # ------------------------------------------------------------------------
    # Transistors of the deserialiser
    # ------------------------------------------------------------------------
    count = transistors(folder / "cells.spice", "deser")

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------
    ps = lambda value: round(value * 1e12, 1)
    figures = [("word_errors", word_errors), ("scan_errors", scan_errors), ("scan_bits", scan_checked),
               ("setup_margin_ps", ps(worst["setup"][0])), ("hold_margin_ps", ps(worst["hold"][0]))]
    for group in ("retime", "shift", "hold", "gate", "control"):
        figures += [(f"{group}_setup_ps", ps(groups[group][0])), (f"{group}_hold_ps", ps(groups[group][1]))]
    figures += [("word_launch_min_ps", ps(min(launches))), ("word_launch_max_ps", ps(max(launches))),
                ("transistors", count)]
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"worst setup at {worst['setup'][1]} on {worst['setup'][2]}, worst hold at {worst['hold'][1]} on {worst['hold'][2]}")
    for offset in sorted(per_offset):
        seen, bad = per_offset[offset]
        print(f"scan offset {offset}: {bad} of {seen} samples wrong")

    if sweep:
        write_sweep(folder, time, code, waves, edge, cross, times, per_offset)


def write_sweep(folder, time, code, waves, edge, cross, times, per_offset):
    """Scan gate margins and sample counts binned by the code at each crossing."""
    setup, hold = (value * 1e-12 for value in times["gate"])
    edges = edge["ckr_s"]
    rows = {}
    for crossing in cross["en_s"]:
        if crossing < START:
            continue
        after = bisect_right(edges, crossing - hold)
        if after == 0 or after >= len(edges):
            continue
        offset = int(round(value_at(time, code, edges[after])))
        s = edges[after] - crossing - setup
        h = crossing - hold - edges[after - 1]
        old = rows.get(offset, (np.inf, np.inf))
        rows[offset] = (min(old[0], s), min(old[1], h))
    sel = lambda name, t: int(value_at(time, waves[name], t) > np.max(waves["ck_d"]) / 2)
    lines = ["offset samples wrong gate_setup_ps gate_hold_ps"]
    for offset in range(64):
        seen, bad = per_offset.get(offset, (0, 0))
        s, h = rows.get(offset, (np.inf, np.inf))
        margin = f"{s * 1e12:.1f} {h * 1e12:.1f}" if np.isfinite(s) else "- -"
        lines.append(f"{offset} {seen} {bad} {margin}")
    (folder / "deser_scan.txt").write_text("\n".join(lines) + "\n")
    missing = [offset for offset in range(64) if per_offset.get(offset, (0, 0))[0] == 0]
    failing = [offset for offset in range(64) if per_offset.get(offset, (0, 0))[1] > 0]
    print(f"sweep_offsets_unseen = {len(missing)}")
    print(f"sweep_offsets_wrong = {len(failing)}")
    finite = [value for value in rows.values() if np.isfinite(value[0])]
    print(f"sweep_gate_setup_ps = {min(v[0] for v in finite) * 1e12:.1f}")
    print(f"sweep_gate_hold_ps = {min(v[1] for v in finite) * 1e12:.1f}")


def transistors(path, top):
    """Kit transistors under top, counted through the subcircuit hierarchy."""
    if not path.exists():
        return -1
    body, name = {}, None
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            body[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX":
            model = next((word for word in reversed(words) if "=" not in word), "")
            body[name].append(model)

    def count(cell):
        total = 0
        for model in body.get(cell, []):
            if re.match(r"sky130_fd_pr__[np]fet", model):
                total += 1
            elif model in body:
                total += count(model)
        return total

    return count(top)


if __name__ == "__main__":
    main()
