#!/usr/bin/env python3
# ============================================================================
# jtol_sweep.py                Jitter tolerance curve on the link model
# ============================================================================
"""usage: jtol_sweep.py --tool SESCAN_MODEL --run RUN_FOLDER --out FOLDER
                    [--corners tt,ss,ff] [--frequencies 0.1,...] [--jobs 1|2]

RUN_FOLDER holds CORNER/lane.param for each corner. A point passes when
`sescan_model jtol` trains and then counts no error in either run. The
amplitude is raised by half until a point fails, or lowered until one passes,
and the pair is bisected to 0.01 UIpp. Bisection takes errors to rise with
amplitude, so three points above the first failure test that assumption."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

FREQUENCIES_MHZ = [0.1, 0.2, 0.5, 1.0, 3.0, 10.0, 20.0, 50.0]
PARAMETER_FILE = "lane.param"
START_UIPP = 0.4
GROWTH = 1.5
CEILING_UIPP = 8.0
FLOOR_UIPP = 0.05
RESOLUTION_UIPP = 0.01
CHECK_FACTORS = (1.1, 1.25, 1.5)
SEED = 1
FIGURE = re.compile(r"([a-z_0-9]+) = (\S+)$")


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------------
def run_point(tool, parameters, frequency_mhz, amplitude_uipp):
    command = [str(tool), "jtol", str(parameters), "--seed", str(SEED),
               "--sj-mhz", f"{frequency_mhz:g}", "--sj-uipp", f"{amplitude_uipp:.4f}"]
    done = subprocess.run(command, capture_output=True, text=True)
    point = {"frequency_mhz": frequency_mhz, "amplitude_uipp": amplitude_uipp}
    if done.returncode != 0:
        # A lane that does not reach run fails the point, and any other failure stops the sweep
        if "did not reach run" in done.stderr:
            point.update(passed=False, kind="no lock", errors=-1, peak_ui=float("nan"))
            return point
        raise SweepError(f"{' '.join(command)} failed: {done.stderr.strip()}")

    figures = {}
    for number, line in enumerate(done.stdout.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            raise SweepError(f"{' '.join(command)}: output line {number} is not a figure: {line!r}")
        figures[match.group(1)] = float(match.group(2))
    for name in ("jtol_errors", "jtol_bits", "jtol_peak_phase_error_ui"):
        if name not in figures:
            raise SweepError(f"{' '.join(command)}: no {name} in its output")
    if figures["jtol_bits"] < 1e6:
        raise SweepError(f"{' '.join(command)}: only {figures['jtol_bits']:g} bits counted")

    errors = int(figures["jtol_errors"])
    point.update(passed=errors == 0, kind="pass" if errors == 0 else "errors", errors=errors,
                 peak_ui=figures["jtol_peak_phase_error_ui"])
    return point


# ----------------------------------------------------------------------------
# Search at one corner and frequency
# ----------------------------------------------------------------------------
def search(tool, parameters, frequency_mhz):
    points = []

    def test(amplitude):
        point = run_point(tool, parameters, frequency_mhz, round(amplitude, 4))
        points.append(point)
        return point

    # Bracket
    first = test(START_UIPP)
    passed, failed = (first, None) if first["passed"] else (None, first)
    while failed is None and passed["amplitude_uipp"] < CEILING_UIPP:
        point = test(min(passed["amplitude_uipp"] * GROWTH, CEILING_UIPP))
        passed, failed = (point, None) if point["passed"] else (passed, point)
    while passed is None and failed["amplitude_uipp"] > FLOOR_UIPP:
        point = test(max(failed["amplitude_uipp"] / GROWTH, FLOOR_UIPP))
        passed, failed = (point, failed) if point["passed"] else (None, point)

    # Bisection, which takes errors to rise with amplitude
    while passed and failed and failed["amplitude_uipp"] - passed["amplitude_uipp"] > RESOLUTION_UIPP:
        point = test((passed["amplitude_uipp"] + failed["amplitude_uipp"]) / 2)
        if point["passed"]:
            passed = point
        else:
            failed = point

    # Points above the first failure, where a pass would show that bisection did not hold
    above = []
    if passed and failed:
        for factor in CHECK_FACTORS:
            if failed["amplitude_uipp"] * factor <= CEILING_UIPP:
                above.append(test(failed["amplitude_uipp"] * factor))
    return {"frequency_mhz": frequency_mhz, "passed": passed, "failed": failed, "points": points,
            "passes_above": sum(point["passed"] for point in above)}


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write_results(folder, results):
    folder.mkdir(parents=True, exist_ok=True)
    curve = ["# corner freq_mhz tolerance_uipp first_fail_uipp fail_kind peak_ui_at_tolerance points passes_above"]
    log = ["# corner freq_mhz amplitude_uipp result errors peak_phase_error_ui"]
    for (corner, frequency), result in sorted(results.items()):
        passed, failed = result["passed"], result["failed"]
        curve.append(" ".join([
            corner, f"{frequency:g}",
            f"{passed['amplitude_uipp']:.4f}" if passed else "none",
            f"{failed['amplitude_uipp']:.4f}" if failed else "none",
            failed["kind"].replace(" ", "_") if failed else "none",
            f"{passed['peak_ui']:.3f}" if passed else "nan",
            str(len(result["points"])), str(result["passes_above"])]))
        for point in result["points"]:
            log.append(f"{corner} {frequency:g} {point['amplitude_uipp']:.4f} {point['kind'].replace(' ', '_')} "
                       f"{point['errors']} {point['peak_ui']:.3f}")
    (folder / "jtol_curve.txt").write_text("\n".join(curve) + "\n")
    (folder / "jtol_points.txt").write_text("\n".join(log) + "\n")
    return curve


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tool", type=Path, required=True)
    parser.add_argument("--run", type=Path, required=True,
                        help="folder with CORNER/lane.param from the model bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--frequencies", default=",".join(f"{value:g}" for value in FREQUENCIES_MHZ))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    try:
        if arguments.jobs not in (1, 2):
            raise SweepError("--jobs must be 1 or 2")
        if not arguments.tool.is_file():
            raise SweepError(f"{arguments.tool} does not exist (make model)")
        try:
            frequencies = [float(value) for value in arguments.frequencies.split(",")]
        except ValueError:
            raise SweepError(f"--frequencies '{arguments.frequencies}' is not a list of numbers") from None
        if any(not value > 0 for value in frequencies):
            raise SweepError("every frequency must be positive")
        corners = [corner for corner in arguments.corners.split(",") if corner]
        if not corners:
            raise SweepError("no corner given")
        parameters = {}
        for corner in corners:
            path = arguments.run / corner / PARAMETER_FILE
            if not path.is_file():
                raise SweepError(f"{path} does not exist; it is written by "
                                 f"'signoff sim signoff/lane.toml model --corner {corner}'")
            parameters[corner] = path

        results = {}
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs)
        try:
            jobs = {(corner, frequency): pool.submit(search, arguments.tool, parameters[corner], frequency)
                    for corner in corners for frequency in frequencies}
            for key, job in jobs.items():
                results[key] = job.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)
        for line in write_results(arguments.out, results):
            print(line)
    except (SweepError, OSError) as error:
        print(f"error: jtol_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
