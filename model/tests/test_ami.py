#!/usr/bin/env python3
# ============================================================================
# test_ami.py                 AMI model through pyibisami on the host channel
# ============================================================================

import argparse
import ctypes
import pathlib
import re
import subprocess
import sys

import numpy as np
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "benches"))
import check_channel  # noqa: E402
import lane  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
UI             = 625e-12
SAMPLES_PER_UI = 32
SAMPLE         = UI / SAMPLES_PER_UI
ROW_SIZE       = 1024           # 20 ns of channel response
SWING          = 0.6            # differential, peak to peak at a matched channel input
RAMP           = 100e-12        # 0-100 %, as in the channel check
BITS           = 24000
BITS_PER_CALL  = 125            # not a whole number of words, so calls split frames
EYE_BITS       = 8000           # the last bits, after Ignore_Bits
CORNERS        = ("tt", "ss", "ff")

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
PERIOD_ERROR_MAX_PS = 0.1       # mean clock period over the eye bits against 625 ps
HEIGHT_ERROR_MAX    = 0.02      # eye height against the pulse model, fraction
WIDTH_ERROR_MAX_UI  = 0.02
DECISION_MAX_UI     = 0.1       # decision phase from the eye centre


class TestError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stimulus and channel
# ----------------------------------------------------------------------------

def transmit(bits):
    """NRZ of SWING peak to peak about 0 with linear ramps, on the sample grid."""
    time = np.arange(len(bits) * SAMPLES_PER_UI) * SAMPLE
    levels = (np.asarray(bits) - 0.5) * SWING
    wave = np.repeat(levels, SAMPLES_PER_UI)

    # ramps about each edge, which lie far apart
    reach = int(np.ceil(RAMP / 2 / SAMPLE)) + 1
    for index in np.flatnonzero(np.diff(levels)) + 1:
        centre = index * SAMPLES_PER_UI
        span = slice(centre - reach, min(centre + reach, len(wave)))
        ramp = np.clip((time[span] - index * UI + RAMP / 2) / RAMP, 0.0, 1.0)
        wave[span] = levels[index - 1] + (levels[index] - levels[index - 1]) * ramp
    return wave


def channel_impulse(folder):
    """Channel impulse response on the sample grid, as AMI_Init takes it (V/V a sample)."""
    frequency, sdd21 = check_channel.simulate_sdd21(folder)
    count = 2 * ROW_SIZE
    _, response = check_channel.sdd21_on_grid(frequency, sdd21, count, SAMPLE)
    impulse = np.fft.irfft(response, count)
    if np.max(np.abs(impulse[ROW_SIZE:])) > 1e-3 * np.max(np.abs(impulse)):
        raise TestError("the channel's response has not settled within the row")
    return impulse[:ROW_SIZE]


def convolve(signal, impulse):
    size = len(signal) + len(impulse) - 1
    count = 1 << int(np.ceil(np.log2(size)))
    return np.fft.irfft(np.fft.rfft(signal, count) * np.fft.rfft(impulse, count), count)[:len(signal)]


# ----------------------------------------------------------------------------
# Eye through sescan_measure
# ----------------------------------------------------------------------------
def write_wave(path, wave, first):
    time = (first + np.arange(len(wave))) * SAMPLE
    np.savetxt(path, np.column_stack((time, wave)), fmt="%.9e")


def measure_eye(measure, wave_path, bits_path, start, stop, opening_path):
    command = [str(measure), "eye", str(wave_path), "--ui", f"{UI:.6e}", "--t0", "0",
               "--from", f"{start:.6e}", "--to", f"{stop:.6e}", "--bits", str(bits_path),
               "--max-latency-ui", "20", "--opening", str(opening_path)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise TestError(f"sescan_measure eye failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise TestError(f"sescan_measure printed '{line}'")
        figures[match.group(1)] = float(match.group(2))
    for name in ("eye_height_mv", "eye_width_ui", "eye_centre_ps"):
        if name not in figures:
            raise TestError(f"sescan_measure printed no {name}")
    opening = np.loadtxt(opening_path)
    return figures, opening


def opening_at(opening, phase_ps):
    phases = opening[:, 0]
    index = int(np.argmin(np.abs((phases - phase_ps + UI * 1e12 / 2) % (UI * 1e12) - UI * 1e12 / 2)))
    return opening[index, 1]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def check_ami_file(ami_path):
    text = ami_path.read_text()
    errors, warnings, root, *_ = parse_ami_file_contents(text)
    if errors or warnings or root != "sescan_rx":
        raise TestError(f"{ami_path}: errors {errors}, warnings {warnings}, root {root}")
    return AMIParamConfigurator(text).input_ami_params


def bad_parameter_strings(library):
    """AMI_Init on bad strings through ctypes, for the return value."""
    dll = ctypes.CDLL(str(library))
    dll.AMI_Init.restype = ctypes.c_long
    dll.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                             ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                             ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    dll.AMI_Close.argtypes = [ctypes.c_void_p]
    cases = [
        (None, "no parameter string"),
        (b"", "empty"),
        (b"   ", "empty"),
        (b"sescan_rx (corner tt)", "must start with '('"),
        (b"(sescan_rx (corner tt)", "ends before a ')'"),
        (b"(sescan_rx (corner \"tt))", "not closed"),
        (b"(sescan_rx (corner tt)) trailing", "text after"),
        (b"((corner tt))", "model's name"),
        (b"(sescan_rx corner tt)", "not (name value)"),
        (b"(sescan_rx (corner))", "exactly one value"),
        (b"(sescan_rx (corner zz))", "not one of tt, ss and ff"),
        (b"(sescan_rx (corner tt) (corner ss))", "given twice"),
        (b"(sescan_rx (cdr_code_start 64))", "integer from 0 to 63"),
        (b"(sescan_rx (cdr_code_start 1x))", "integer from 0 to 63"),
        (b"(sescan_rx (gain 3))", "unknown parameter 'gain'"),
        (b"(" * 5000, "nests deeper"),
    ]
    failures = []
    impulse = (ctypes.c_double * 64)(*([1.0] + [0.0] * 63))
    for text, expected in cases:
        out = ctypes.c_char_p()
        handle = ctypes.c_void_p()
        message = ctypes.c_char_p()
        result = dll.AMI_Init(impulse, 64, 0, SAMPLE, UI, text, ctypes.byref(out), ctypes.byref(handle),
                              ctypes.byref(message))
        got = (message.value or b"").decode()
        if result != 0 or expected not in got:
            failures.append(f"parameter string {text[:40] if text else text!r}: returned {result}, message '{got}'")
        dll.AMI_Close(handle)
    return len(cases), failures


def bad_values_through_pyibisami(library, params):
    """An unknown parameter and a bad value through AMIModel, for the message."""
    failures = []
    for extra, expected in (({"corner": "xx"}, "not one of tt, ss and ff"),
                            ({"ctle_gain": 2}, "unknown parameter 'ctle_gain'")):
        model = AMIModel(str(library))
        init = AMIModelInitializer({**params, **extra}, sample_interval=ctypes.c_double(SAMPLE), bit_time=ctypes.c_double(UI),
                                   channel_response=(ctypes.c_double * 64)(*([1.0] + [0.0] * 63)), row_size=64)
        model.initialize(init)
        got = (model.msg or b"").decode()
        if expected not in got:
            failures.append(f"{extra}: message '{got}'")

        # GetWave after a failed Init reports it and leaves the wave alone
        _, _, parameters = model.getWave(np.ones(4 * SAMPLES_PER_UI), bits_per_call=4)
        if "no receiver: sescan_rx: AMI_Init failed" not in parameters[-1]:
            failures.append(f"{extra}: AMI_GetWave after a failed AMI_Init gave '{parameters[-1]}'")
    return failures


def link(library, params, impulse, folder, measure):
    folder.mkdir(parents=True, exist_ok=True)
    bits = np.array(lane.prbs7(BITS))
    received = convolve(transmit(bits), impulse)

    model = AMIModel(str(library))
    init = AMIModelInitializer(params, sample_interval=ctypes.c_double(SAMPLE), bit_time=ctypes.c_double(UI),
                               channel_response=(ctypes.c_double * ROW_SIZE)(*impulse), row_size=ROW_SIZE)
    model.initialize(init)
    message = (model.msg or b"").decode()
    if "impulse returned through the CTLE" not in message:
        raise TestError(f"AMI_Init: '{message}'")
    equalised = np.array(model.initOut[:ROW_SIZE])

    # Block by block, with the clock times of each call up to its terminator
    block = BITS_PER_CALL * SAMPLES_PER_UI
    output, clocks, status = [], [], ""
    locked_at = None
    for first in range(0, len(received), block):
        wave, times, parameters = model.getWave(received[first:first + block], bits_per_call=BITS_PER_CALL)
        output.append(wave)
        for time in times:
            if time == -1.0:
                break
            clocks.append(time)
        status = parameters[-1]
        if locked_at is None and "(locked 1)" in status:
            locked_at = (first + block) // SAMPLES_PER_UI
    output = np.concatenate(output)
    clocks = np.array(clocks)

    figures = {"status": status, "locked_at_bit": locked_at, "clock_times": len(clocks)}
    fields = dict(re.findall(r"\((\w+) (\S+?)\)", status))
    figures["phase"] = int(fields.get("phase", -1))
    figures["locked"] = int(fields.get("locked", -1))
    figures["cdr_code"] = int(fields.get("cdr_code", -1))

    # Recovered clock over the eye bits
    late = clocks[-EYE_BITS:]
    periods = np.diff(late) * 1e12
    figures["period_error_ps"] = float(np.mean(periods)) - UI * 1e12
    figures["period_rms_ps"] = float(np.std(periods))

    # AMI eye on its own output, and the decision phase (clock time + UI/2)
    np.savetxt(folder / "sent.txt", bits, fmt="%d")
    start = (BITS - EYE_BITS) * UI
    stop = BITS * UI - 4 * UI
    write_wave(folder / "ami_out.txt", output, 0)
    ami, ami_opening = measure_eye(measure, folder / "ami_out.txt", folder / "sent.txt", start, stop,
                                   folder / "ami_opening.txt")
    decisions = ((late + UI / 2) % UI) * 1e12
    angle = np.angle(np.mean(np.exp(2j * np.pi * decisions / (UI * 1e12))))
    decision_ps = (angle / (2 * np.pi) * UI * 1e12) % (UI * 1e12)
    offset = (decision_ps - ami["eye_centre_ps"] + UI * 1e12 / 2) % (UI * 1e12) - UI * 1e12 / 2
    figures.update({f"ami_{name}": value for name, value in ami.items()})
    figures["decision_phase_ps"] = decision_ps
    figures["decision_offset_ps"] = offset
    figures["ami_decision_height_mv"] = opening_at(ami_opening, decision_ps)

    # Pulse model of the same channel and CTLE: one bit through AMI_Init's output
    one = np.zeros(64 * SAMPLES_PER_UI)
    one[:SAMPLES_PER_UI * 3] = transmit([0, 1, 0]) + SWING / 2
    pulse = convolve(one, np.concatenate((equalised, np.zeros(len(one)))))[:len(one)]
    write_wave(folder / "pulse.txt", pulse, 0)
    rest = -SWING / 2 * float(np.sum(equalised))
    result = subprocess.run([str(measure), "superpose", "--pulse", str(folder / "pulse.txt"),
                             "--bits", str(folder / "sent.txt"), "--ui", f"{UI:.6e}",
                             "--t-start", f"{UI:.6e}", "--t-first", "0", "--v0", f"{rest:.9e}", "--step", f"{SAMPLE:.9e}",
                             "--baseline", "0", "--out", str(folder / "model_out.txt")],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TestError(f"sescan_measure superpose failed: {result.stderr.strip()}")
    reference, reference_opening = measure_eye(measure, folder / "model_out.txt", folder / "sent.txt", start, stop,
                                               folder / "model_opening.txt")
    figures.update({f"model_{name}": value for name, value in reference.items()})
    figures["model_decision_height_mv"] = opening_at(reference_opening, reference["eye_centre_ps"] + offset)
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Run the AMI model through pyibisami on the host channel.")
    parser.add_argument("--library", required=True)
    parser.add_argument("--measure", required=True, help="sescan_measure")
    parser.add_argument("--folder", default="ami_test")
    arguments = parser.parse_args()
    library = pathlib.Path(arguments.library).resolve()
    folder = pathlib.Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = []
    try:
        params = check_ami_file(library.with_suffix(".ami"))
        count, bad = bad_parameter_strings(library)
        failures += bad
        failures += bad_values_through_pyibisami(library, params)
        impulse = channel_impulse(folder / "channel")
        runs = {corner: link(library, {**params, "corner": corner}, impulse, folder / corner, arguments.measure)
                for corner in CORNERS}
    except (TestError, check_channel.CheckError, OSError) as error:
        print(f"test_ami: {error}", file=sys.stderr)
        return 2

    print(f"bad_parameter_strings = {count}")
    for corner, figures in runs.items():
        for name, value in figures.items():
            print(f"{corner}_{name} = {value:.5g}" if isinstance(value, float) else f"{corner}_{name} = {value}")
        failures += [f"{corner}: {failure}" for failure in judge(figures)]
    for failure in failures:
        print(f"test_ami: FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def judge(figures):
    failures = []
    if figures["phase"] != 4 or figures["locked"] != 1:
        failures.append(f"the CDR has not locked: {figures['status']}")
    if figures["locked_at_bit"] is None or figures["locked_at_bit"] > BITS - EYE_BITS:
        failures.append("lock came after the bits that the eye ignores")
    if abs(figures["period_error_ps"]) > PERIOD_ERROR_MAX_PS:
        failures.append(f"mean clock period misses 625 ps by {figures['period_error_ps']:.4f} ps, "
                        f"more than {PERIOD_ERROR_MAX_PS} ps")
    for kind in ("ami", "model"):
        if figures[f"{kind}_eye_height_mv"] <= 0:
            failures.append(f"the {kind} eye is closed")
    height = figures["model_eye_height_mv"]
    if abs(figures["ami_eye_height_mv"] - height) > HEIGHT_ERROR_MAX * height:
        failures.append("eye height differs from the pulse model's by more than "
                        f"{HEIGHT_ERROR_MAX:.0%}")
    if abs(figures["ami_eye_width_ui"] - figures["model_eye_width_ui"]) > WIDTH_ERROR_MAX_UI:
        failures.append(f"eye width differs from the pulse model's by more than {WIDTH_ERROR_MAX_UI} UI")
    height = figures["model_decision_height_mv"]
    if abs(figures["ami_decision_height_mv"] - height) > HEIGHT_ERROR_MAX * height:
        failures.append("height at the decision differs from the pulse model's by more than "
                        f"{HEIGHT_ERROR_MAX:.0%}")
    if abs(figures["decision_offset_ps"]) > DECISION_MAX_UI * UI * 1e12:
        failures.append(f"decision lies more than {DECISION_MAX_UI} UI from the eye centre")
    return failures


if __name__ == "__main__":
    sys.exit(main())
