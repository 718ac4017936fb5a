#!/usr/bin/env python3
# ============================================================================
# check_channel.py            Channel loss and pulse response check
# ============================================================================

import argparse
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

CHANNEL = pathlib.Path(__file__).resolve().parent / "host_channel.sp"

# ----------------------------------------------------------------------------
# Stimulus and limits
# ----------------------------------------------------------------------------
UI           = 625e-12
RAMP         = 100e-12      # 0-100 %, so 60 ps from 20 to 80 %
PULSE_START  = 100e-12
PULSE_HEIGHT = 0.6          # differential, at a matched channel input
STOP_TIME    = 20e-9
TIME_STEP    = 1e-12

AC_START     = 1e6
AC_STOP      = 20e9
AC_PER_DEC   = 200

LOSS_MIN_DB  = 13.5
LOSS_MAX_DB  = 14.5

# The two pulse responses share one netlist and differ only by numerics (the
# trapezoidal rule at 1 ps, and S21 interpolated between log-spaced points),
# which stay near 0.1 % of the peak. A limit of 1 % still catches a timing slip
# of about 5 ps on the steepest edge, well under one interpolator step.
ERROR_MAX_PCT = 1.0


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _source(kind):
    # Each leg has a 50 ohm source, so the differential source is 100 ohm.
    if kind == "ac":
        return ("vsp  sp  0  dc 0 ac 0.5\n"
                "vsn  sn  0  dc 0 ac -0.5\n")
    rise = PULSE_START + RAMP
    fall = PULSE_START + UI
    end = fall + RAMP
    level = PULSE_HEIGHT     # open circuit per leg, half reaches the input
    points = f"0 0 {PULSE_START:.4e} 0 {rise:.4e} {{s}} {fall:.4e} {{s}} {end:.4e} 0"
    return (f"vsp  sp  0  pwl({points.format(s=level)})\n"
            f"vsn  sn  0  pwl({points.format(s=-level)})\n")


def write_deck(folder, kind):
    if kind == "ac":
        analysis = (f"ac dec {AC_PER_DEC} {AC_START:g} {AC_STOP:g}\n"
                    "let sdd21 = 2*(v(out_p)-v(out_n))\n"
                    "wrdata sdd21.txt sdd21\n")
    else:
        analysis = (f"tran {TIME_STEP:g} {STOP_TIME:g} 0 {TIME_STEP:g}\n"
                    "let vout = v(out_p)-v(out_n)\n"
                    "wrdata pulse_tran.txt vout\n")
    deck = (f"* host_channel {kind} run\n"
            f".include {CHANNEL}\n\n"
            + _source(kind) +
            "rsp  sp  in_p  50\n"
            "rsn  sn  in_n  50\n"
            "xch  in_p in_n out_p out_n host_channel\n"
            "rlp  out_p 0  50\n"
            "rln  out_n 0  50\n\n"
            ".options noinit\n\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            + analysis +
            ".endc\n"
            ".end\n")
    path = folder / f"channel_{kind}.sp"
    path.write_text(deck)
    return path


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def run_ngspice(deck, output):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice not found on PATH")

    log = deck.with_suffix(".log")
    (deck.parent / output).unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice timed out on {deck}")
    log.write_text(result.stdout + result.stderr)

    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    for line in log.read_text().splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise CheckError(f"ngspice reported '{line.strip()}' on {deck}")


def read_table(path, columns):
    if not path.is_file():
        raise CheckError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        if not fields:
            continue
        if number == 0 and not re.match(r"^[-+0-9.]", fields[0]):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}: cannot parse line {number + 1}")
        if len(values) != columns:
            raise CheckError(f"{path}: line {number + 1} has {len(values)} columns, not {columns}")
        rows.append(values)
    table = np.array(rows)
    if len(table) < 10 or not np.all(np.isfinite(table)):
        raise CheckError(f"{path}: too few rows or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CheckError(f"{path}: scale is not increasing")
    return table


def simulate_sdd21(folder):
    """Return frequency (Hz) and complex SDD21 from an AC run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(write_deck(folder, "ac"), "sdd21.txt")
    table = read_table(folder / "sdd21.txt", 3)
    frequency = table[:, 0]
    if frequency[0] > AC_START * 1.01 or frequency[-1] < AC_STOP * 0.99:
        raise CheckError("AC run does not span the requested band")
    return frequency, table[:, 1] + 1j * table[:, 2]


def simulate_pulse(folder):
    """Return time (s) and the differential output (V) for one bit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(write_deck(folder, "tran"), "pulse_tran.txt")
    table = read_table(folder / "pulse_tran.txt", 2)
    if table[-1, 0] < STOP_TIME * 0.999:
        raise CheckError("transient run stopped early")
    return table[:, 0], table[:, 1]


# ----------------------------------------------------------------------------
# Pulse response from S21
# ----------------------------------------------------------------------------
def loss_db(frequency, sdd21, at):
    loss = -20 * np.log10(np.abs(sdd21))
    return float(np.interp(np.log10(at), np.log10(frequency), loss))


def sdd21_on_grid(frequency, sdd21, count, step):
    """SDD21 on the frequency grid of a real FFT of count points, zero above
    the AC run's band."""
    # Take out a bulk delay before interpolating, because the raw phase turns
    # by several radians between log-spaced points above a few GHz.
    omega = 2 * np.pi * frequency
    phase = np.unwrap(np.angle(sdd21))
    middle = np.searchsorted(frequency, 800e6)
    bulk = -(phase[middle + 1] - phase[middle - 1]) / (omega[middle + 1] - omega[middle - 1])
    residual = sdd21 * np.exp(1j * omega * bulk)

    grid = np.fft.rfftfreq(count, step)
    inside = grid <= frequency[-1]
    known_f = np.concatenate(([0.0], frequency))
    known_h = np.concatenate(([abs(residual[0])], residual))
    response = np.zeros(len(grid), dtype=complex)
    response[inside] = (np.interp(grid[inside], known_f, known_h.real)
                        + 1j * np.interp(grid[inside], known_f, known_h.imag))
    response *= np.exp(-2j * np.pi * grid * bulk)
    return grid, response


def pulse_from_sdd21(frequency, sdd21, period=2 * STOP_TIME, step=TIME_STEP):
    """Inverse FFT of SDD21 times the trapezoid pulse spectrum."""
    count = int(round(period / step))
    grid, response = sdd21_on_grid(frequency, sdd21, count, step)

    # trapezoid of 50 % width UI and ramps RAMP, centred on centre
    centre = PULSE_START + RAMP / 2 + UI / 2
    spectrum = (PULSE_HEIGHT * UI * np.sinc(grid * UI) * np.sinc(grid * RAMP)
                * np.exp(-2j * np.pi * grid * centre))

    output = np.fft.irfft(response * spectrum, count) / step
    return np.arange(count) * step, output


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def measure(folder):
    frequency, sdd21 = simulate_sdd21(folder)
    time, transient = simulate_pulse(folder)

    fft_time, fft_pulse = pulse_from_sdd21(frequency, sdd21)
    grid = np.arange(0.0, STOP_TIME, TIME_STEP)
    transient = np.interp(grid, time, transient)
    fft_pulse = np.interp(grid, fft_time, fft_pulse)

    peak_index = int(np.argmax(transient))
    peak = transient[peak_index]
    if peak <= 0:
        raise CheckError("transient pulse response has no positive peak")
    peak_time = grid[peak_index]
    centre = PULSE_START + RAMP / 2 + UI / 2

    def cursor(offset):
        return float(np.interp(peak_time + offset * UI, grid, transient))

    np.savetxt(pathlib.Path(folder) / "pulse.csv",
               np.column_stack((grid * 1e12, transient * 1e3, fft_pulse * 1e3)),
               delimiter=",", fmt="%.6g", header="time_ps,tran_mv,fft_mv", comments="")
    np.savetxt(pathlib.Path(folder) / "sdd21.csv",
               np.column_stack((frequency, sdd21.real, sdd21.imag,
                                -20 * np.log10(np.abs(sdd21)))),
               delimiter=",", fmt="%.8g", header="frequency_hz,sdd21_re,sdd21_im,loss_db",
               comments="")

    return {
        "channel_loss_400mhz_db":   loss_db(frequency, sdd21, 400e6),
        "channel_loss_800mhz_db":   loss_db(frequency, sdd21, 800e6),
        "channel_loss_1600mhz_db":  loss_db(frequency, sdd21, 1600e6),
        "channel_delay_ps":         (peak_time - centre) * 1e12,
        "channel_pulse_peak_mv":    peak * 1e3,
        "channel_precursor_mv":     cursor(-1) * 1e3,
        "channel_postcursor1_mv":   cursor(1) * 1e3,
        "channel_postcursor2_mv":   cursor(2) * 1e3,
        "channel_pulse_error_pct":  float(np.max(np.abs(transient - fft_pulse))) / peak * 100,
    }


def main():
    parser = argparse.ArgumentParser(description="Check the host channel model.")
    parser.add_argument("folder", nargs="?", default="build/channel",
                        help="run folder (default build/channel)")
    arguments = parser.parse_args()

    try:
        figures = measure(pathlib.Path(arguments.folder))
    except CheckError as error:
        print(f"check_channel: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    failures = []
    loss = figures["channel_loss_800mhz_db"]
    if not LOSS_MIN_DB <= loss <= LOSS_MAX_DB:
        failures.append(f"loss at 800 MHz {loss:.2f} dB is outside {LOSS_MIN_DB} to {LOSS_MAX_DB} dB")
    if figures["channel_pulse_error_pct"] > ERROR_MAX_PCT:
        failures.append(f"pulse responses differ by more than {ERROR_MAX_PCT} % of the peak")
    for failure in failures:
        print(f"check_channel: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
