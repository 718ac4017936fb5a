#!/usr/bin/env python3
# ============================================================================
# deser_sweep.py              Scan offsets 0 to 63 through the deser bench
# ============================================================================
"""Runs the deser bench with the scan clock ramped through all 64 offsets.

usage: python3 benches/deser_sweep.py [--cells] [tt] [ss] [ff]

The deck is benches/deser.sp with its scan program, scan input and run time
replaced. Results go to build/deser_sweep/CORNER/: the figures, the CPU time
and deser_scan.txt with one row for each offset. With --cells it runs
benches/deser_cells.sp instead, which gives the cells' setup and hold times
that benches/deser_check.py uses."""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "deser_sweep"
PERIOD = 1.25e-9
CODE = PERIOD / 64
FIRST_EDGE = 1.0e-9      # first rising ck_d crossing of the bench
EDGE = 80e-12

# ----------------------------------------------------------------------------
# Scan program
# ----------------------------------------------------------------------------
# One code every two periods, so every offset gets about two samples and
# none is lost to the words skipped around a sel change. The code
# stops half a code short of each scan_sel boundary, sel changes 1 ns later
# and the ramp goes on 12 ns after that, when the loads under the new sel
# have settled. Offset 0 is held first while the bench starts.
RATE = 0.5 / PERIOD
HOLD = 13e-9
PROGRAM = [(0.0, 25e-9), (12.45, None), (43.45, None), (63.45, None)]
SELECTS = {12.45: (0, 0, 1), 43.45: (1, 0, 0)}   # sel0 sel1 sel2 after each hold


def program():
    """Code breakpoints and sel steps over time."""
    points, sel_steps = [(0.0, 0.0), (PROGRAM[0][1], 0.0)], []
    time, code = PROGRAM[0][1], 0.0
    for target, _ in PROGRAM[1:]:
        time += (target - code) / RATE
        code = target
        points.append((time, code))
        if target in SELECTS:
            sel_steps.append((time + 1e-9, SELECTS[target]))
            time += HOLD
            points.append((time, code))
    return points, sel_steps, time + 10e-9


def code_at(points, time):
    for (t0, c0), (t1, c1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return c0 + (c1 - c0) * (time - t0) / (t1 - t0) if t1 > t0 else c1
    return points[-1][1]


def prbs7(seed, count):
    state, bits = seed & 0x7F or 1, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def wrap(points):
    lines, line = [], "+"
    for text in points:
        if len(line) + len(text) > 76:
            lines.append(line)
            line = "+"
        line += " " + text
    return "\n".join(lines + [line])


def scan_source(points, stop):
    """Scan slicer input, each bit centred on its own sampling instant."""
    count = int(stop / PERIOD) + 2
    bits, large = prbs7(0x5A, count), prbs7(0x35, count)
    level = lambda k: (0.15 if large[k] else 0.01) * (1 if bits[k] else -1)
    pwl = [f"0n {level(0):g}"]
    for k in range(1, count):
        sample = FIRST_EDGE + k * PERIOD
        boundary = sample - PERIOD / 2 + code_at(points, sample) * CODE
        if boundary <= EDGE or boundary >= stop:
            continue
        pwl += [f"{(boundary - EDGE / 2) * 1e9:.4f}n {level(k - 1):g}",
                f"{(boundary + EDGE / 2) * 1e9:.4f}n {level(k):g}"]
    return "v_pat_s  pat_s 0 pwl(\n" + wrap(pwl) + ")"


def deck(stop, points, sel_steps):
    text = (ROOT / "benches" / "deser.sp").read_text()
    sel = {0: ["0 0"], 1: ["0 0"], 2: ["0 0"]}
    for time, levels in sel_steps:
        for bit in range(3):
            before = sel[bit][-1].split()[1]
            now = "{vdd}" if levels[bit] else "0"
            if now != before:
                sel[bit] += [f"{time * 1e9:.4f}n {before}", f"{time * 1e9 + 0.1:.4f}n {now}"]
    code = [f"{t * 1e9:.4f}n {c:g}" for t, c in points]
    program_lines = [f"v_code    scan_code 0  pwl(\n{wrap(code)})"]
    for bit in range(3):
        program_lines.append(f"v_sel{bit}    src_sel{bit}  0  pwl({' '.join(sel[bit])})")
    text = re.sub(r"v_code .*?\nr_sel0", "\n".join(program_lines) + "\nr_sel0", text, flags=re.S)
    text = re.sub(r"v_pat_s .*?\)\n", scan_source(points, stop) + "\n", text, flags=re.S)
    text = re.sub(r"\.tran 10p \S+ 0 20p", f".tran 10p {stop * 1e9:.2f}n 0 20p", text)
    text = re.sub(r"(meas tran supply avg i\(v_des\) from=10n) to=\S+", rf"\1 to={stop * 1e9 - 2:.2f}n", text)
    return text.replace("* deser bench:", "* deser sweep:", 1)


def main():
    cells = "--cells" in sys.argv
    corners = [name for name in sys.argv[1:] if name != "--cells"] or ["tt"]
    bench = "deser_cells" if cells else "deser_sweep"
    points, sel_steps, stop = program()
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "deser_sweep.sp").write_text(deck(stop, points, sel_steps))
    (FOLDER / "sweep.toml").write_text(
        'include = "signoff/lane.toml"\n\n[[bench]]\nname    = "deser_sweep"\n'
        'deck    = "build/deser_sweep/deser_sweep.sp"\npost    = "python3 benches/deser_check.py --sweep"\n'
        'minutes = 120\n\n[[bench]]\nname = "deser_cells"\ndeck = "benches/deser_cells.sp"\n')
    status = 0
    for corner in corners:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["signoff", "sim", str(FOLDER / "sweep.toml"), bench, "--corner", corner],
                                cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        out = FOLDER / (f"cells_{corner}" if cells else corner)
        out.mkdir(exist_ok=True)
        run = next((ROOT / "build" / "signoff").glob(f"sweep.sim.{bench}/spec/{bench}/{corner}"), None)
        if run and (run / "deser_scan.txt").exists():
            shutil.copy(run / "deser_scan.txt", out / "deser_scan.txt")
        if run and (run / "run.log").exists():
            shutil.copy(run / "run.log", out / "run.log")
        (out / "summary.txt").write_text(result.stdout + result.stderr + f"cpu_minutes = {cpu / 60:.1f}\n")
        print(result.stdout + result.stderr, end="")
        print(f"{corner}: cpu_minutes = {cpu / 60:.1f}")
        status |= result.returncode
    return status


if __name__ == "__main__":
    sys.exit(main())
