#!/usr/bin/env python3
# ============================================================================
# lane.py                      PRBS7 through the transistor lane
# ============================================================================
"""Measures the blocks at the corner, builds the first-cut model, picks the
codes at the model's eye centre, then runs the whole transistor lane.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_CORNER set), or by hand with the same variables."""

import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# trim drivers in the lane and the slicer bench's drivers and clock buffers
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOOL = ROOT / "build" / "model" / "sescan_measure"
# fixed input offsets of the five slicers, a stand-in mismatch sample that
# only the decks carry
OFFSETS = "benches/slicer_offsets.sp"
SLICERS = ("d0", "d1", "e0", "e1", "s")

UI_PS = 625.0
CLOCK_PS = 2 * UI_PS
CODES = 64

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
SOURCE_SWING = 0.6       # V pp differential into a matched load
SOURCE_RAMP_PS = 100.0   # 0-100 % of a linear edge, 60 ps 20-80 %
DATA_START_PS = 3000.0   # first bit edge, after the clocks start
RUN_BITS = 290           # one transient, less the deser's latency and its edges
SCAN_BITS = 180          # scan path on for these, then mission mode
MISSION_SETTLE_PS = 20000.0  # after scan_en falls, before the mission current
SETTLE_BITS = 12         # channel and CTLE settling after the source leaves rest
CLOCK_SWING = 0.4        # V pp per side, 0.8 V pp differential
CLOCK_RAMP_PS = 100.0
CLOCK_START_PS = 500.0   # ck_i differential rising crossing
BIAS_CURRENT = 100e-6
CONTROL_OHMS = 1000.0
TRIM_ROUTE_OHMS = 300.0  # logic output to a slicer's enable line, estimated
TRIM_ROUTE_FARADS = 20e-15
MAX_STEP_PS = 20         # the lane's edges set finer steps themselves
PI_CODE_STEP = 4         # the lane's coarse interpolator table
PI_COLUMNS = ("d_ck", "d_ckb", "e_ck", "e_ckb", "s_ck", "s_ckb", "sq_ck", "sq_ckb")
SLICER_NOISE_MV = 1.0    # StrongARM's own input noise, assumed; .noise cannot see a clocked latch
NOISE_BAND_HZ = (1e6, 10e9)
FRONT_CLOCK_RAMP_PS = 60 # slicer clocks of the front-end pulse deck, 0-100 %
FRONT_CLOCK_OHMS = 100   # and their source impedance


class LaneError(RuntimeError):
    pass


def fail(message):
    raise LaneError(message)


# ----------------------------------------------------------------------------
# Environment and ngspice
# ----------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[name]).is_file():
            fail(f"{name} names no file: {env[name]}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        fail(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']}")
    return env


def spice_init(folder, settings=()):
    # sky130's models need HSPICE compatibility, and every run takes one thread.
    # A bench deck's own options (such as pi_code_step) are set here too.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", *settings]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|no such command|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)


def ngspice(env, name, body, includes=(), settings=()):
    """Runs one deck in its own folder and returns its output."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    init = spice_init(folder, settings)
    deck = folder / "run.sp"
    lines = [f"* {name} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {STANDARD_CELLS}"]
    lines += [f".include {ROOT / path}" for path in includes]
    deck.write_text("\n".join(lines) + "\n" + body + "\n.end\n")
    # bench decks include the front end from $ROOT, as under signoff
    run_env = dict(os.environ, SPICE_USERINIT_DIR=str(init), ROOT=str(ROOT), PWD=str(ROOT))
    log = folder / "run.log"
    with open(log, "w") as output:
        returncode = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=run_env,
                                    stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    bad = NGSPICE_ERROR.search(text)
    if returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {returncode}"
        fail(f"ngspice failed in {name}: {reason}; see {log}")
    return folder, text


def deck_body(path):
    """A bench deck without its title line and .end, so it can run under our header."""
    lines = (ROOT / path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def figure(found, name, source):
    if name not in found or not math.isfinite(found[name]):
        fail(f"{source} printed no {name}")
    return found[name]


def run_tool(tool, *arguments):
    """Runs one of the model's command-line tools and returns its figures."""
    if not tool.is_file():
        fail(f"{tool} is missing; run make first")
    done = subprocess.run([str(tool), *map(str, arguments)], stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    if done.returncode != 0:
        fail(f"{tool.name} {arguments[0]} failed: {done.stderr.strip()}")
    return figures(done.stdout)


def measure_tool(*arguments):
    return run_tool(TOOL, *arguments)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def pi_controls(code):
    """Thermometer word and quadrant signs of an interpolator code."""
    if not 0 <= code < CODES:
        fail(f"interpolator code out of range: {code}")
    quadrant, step = divmod(code, 16)
    on_q = step if quadrant in (0, 2) else 16 - step
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    return [1 if bit < on_q else 0 for bit in range(16)], sign_i, sign_q


def trim_lines(code):
    """Active-low enable lines of a sign-magnitude trim code, tp0..6 then tn0..6.

    Lines 0 to 3 carry the low magnitude bits, lines 4 to 6 a thermometer of
    the upper two; a positive code drives the tp lines."""
    if not -63 <= code <= 63:
        fail(f"trim code out of range: {code}")
    magnitude = abs(code)
    upper = magnitude >> 4
    enabled = [(magnitude >> bit) & 1 for bit in range(4)] + [1 if upper > level else 0 for level in range(3)]
    idle = [0] * 7
    tp, tn = (enabled, idle) if code > 0 else (idle, enabled)
    return [1 - bit for bit in tp + tn]


TRIM_LINES = [f"tp{line}" for line in range(7)] + [f"tn{line}" for line in range(7)]


def dac_bits(code):
    if not 0 <= code < 128:
        fail(f"DAC code out of range: {code}")
    return [(code >> bit) & 1 for bit in range(7)]


def scan_select(offset):
    """Load cycle and launch edge of the scan hold register for a scan offset."""
    # Set from the deserialiser's timing note; offset 0 is the only one used here.
    rule = {0: 0}
    if offset not in rule:
        fail(f"no scan_sel rule for offset {offset}")
    value = rule[offset]
    return [(value >> bit) & 1 for bit in range(3)]


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


# ----------------------------------------------------------------------------
# Bench pieces
# ----------------------------------------------------------------------------
def data_source(bits, balanced, name="vsrc"):
    """Differential NRZ source of 100 ohm, 600 mV pp into a matched load.

    A balanced source rests at zero before its first bit, so the coupling
    capacitors hold no offset for a DC-balanced pattern. Otherwise it rests at
    its first bit's level, which the capacitors then take as zero."""
    open_circuit = SOURCE_SWING  # twice the swing across a matched load
    previous = 0.0 if balanced else (open_circuit / 2 if bits[0] else -open_circuit / 2)
    points_p, points_n = [f"0 {previous:.4f}"], [f"0 {-previous:.4f}"]
    for index, bit in enumerate(bits):
        level = open_circuit / 2 if bit else -open_circuit / 2
        edge = DATA_START_PS + index * UI_PS
        if level != previous:
            for points, sign in ((points_p, 1), (points_n, -1)):
                points.append(f"{(edge - SOURCE_RAMP_PS / 2) * 1e-12:.6e} {sign * previous:.4f}")
                points.append(f"{(edge + SOURCE_RAMP_PS / 2) * 1e-12:.6e} {sign * level:.4f}")
        previous = level
    wrap = lambda points: "\n+ ".join(" ".join(points[i:i + 6]) for i in range(0, len(points), 6))
    return "\n".join([
        "* far-end source, AC-coupled at the pads",
        f"{name}p src_p 0 pwl(\n+ {wrap(points_p)})",
        f"{name}n src_n 0 pwl(\n+ {wrap(points_n)})",
        "rsrc_p src_p tx_p 50",
        "rsrc_n src_n tx_n 50",
        "xchan tx_p tx_n rx_p rx_n host_channel",
        "cac_p rx_p pad_p 100n",
        "cac_n rx_n pad_n 100n",
    ])


def clock_sources(vdd):
    """800 MHz quadrature clocks, 50 ohm a side, rising ck_i crossing at CLOCK_START_PS."""
    low, high = vdd - 0.3 - CLOCK_SWING / 2, vdd - 0.3 + CLOCK_SWING / 2
    ramp = CLOCK_RAMP_PS * 1e-12
    width = CLOCK_PS / 2 * 1e-12 - ramp
    lines = ["* quadrature clocks"]
    for name, delay_ps in (("ck_i", CLOCK_START_PS), ("ck_q", CLOCK_START_PS + CLOCK_PS / 4)):
        start = delay_ps * 1e-12 - ramp / 2
        lines.append(f"v{name}_p s{name}_p 0 pulse({low:.3f} {high:.3f} {start:.6e} {ramp:.3e} {ramp:.3e} "
                     f"{width:.6e} {CLOCK_PS * 1e-12:.6e})")
        lines.append(f"v{name}_n s{name}_n 0 pulse({high:.3f} {low:.3f} {start:.6e} {ramp:.3e} {ramp:.3e} "
                     f"{width:.6e} {CLOCK_PS * 1e-12:.6e})")
        lines.append(f"r{name}_p s{name}_p {name}_p 50")
        lines.append(f"r{name}_n s{name}_n {name}_n 50")
    return "\n".join(lines)


def control(name, level, vdd):
    return f"vc_{name} c_{name} 0 {vdd if level else 0}\nrc_{name} c_{name} {name} {CONTROL_OHMS:g}"


def supplies():
    """Supply, ground and the 100 uA bias reference that the lane sinks."""
    return ["* supply, ground and bias", "vdd vdd 0 {vdd}", "vss vss 0 0",
            f"ibias vdd ibias {BIAS_CURRENT:g}"]


def trim_drive(slicer, code):
    """Trim lines of one slicer through a kit inverter, the strength of a logic
    flop's output, and an estimated route."""
    lines = [f"* trim lines of {slicer}, code {code}"]
    for line, level in zip(TRIM_LINES, trim_lines(code)):
        net = f"trim_{slicer}_{line}"
        lines.append(f"vt_{net} t_{net} 0 {{{0 if level else 'vdd'}}}")
        lines.append(f"xdt_{net} t_{net} vss vss vdd vdd b_{net} sky130_fd_sc_hd__inv_1")
        lines.append(f"rt_{net} b_{net} {net} {TRIM_ROUTE_OHMS:g}")
        lines.append(f"ct_{net} {net} vss {TRIM_ROUTE_FARADS:g}")
    return lines


def lane_drive(codes, vdd, scan_off_ps):
    """Drives the flat lane netlist's control words as DC levels through 1 kohm,
    the trims through kit buffers, and scan_en high until scan_off_ps."""
    lines = ["* control words"]
    for prefix, code in (("pi_cdr", codes["cdr"]), ("pi_scan", (codes["cdr"] + codes["scan_offset"]) % CODES)):
        word, sign_i, sign_q = pi_controls(code)
        for bit, level in enumerate(word):
            lines.append(control(f"{prefix}_w{bit}", level, vdd))
        lines.append(control(f"{prefix}_sgn_i", sign_i, vdd))
        lines.append(control(f"{prefix}_sgn_q", sign_q, vdd))
    for slicer in SLICERS:
        lines += trim_drive(slicer, codes["trim"][slicer])
    for bit, level in enumerate(dac_bits(codes["dac"])):
        lines.append(control(f"dac_code{bit}", level, vdd))
    lines.append(control("ctle_en", 1, vdd))
    for bit, level in enumerate(scan_select(codes["scan_offset"])):
        lines.append(control(f"scan_sel{bit}", level, vdd))
    fall = scan_off_ps * 1e-12
    lines += ["* scan path on, then mission mode",
              f"vc_scan_en c_scan_en 0 pwl(0 {vdd} {fall:.6e} {vdd} {fall + 100e-12:.6e} 0)",
              f"rc_scan_en c_scan_en scan_en {CONTROL_OHMS:g}"]
    lines += ["* word loads, one logic flop input each"]
    lines += [f"cload_w{bit} word{bit} 0 5f" for bit in range(20)]
    lines += ["cload_clk clk200 0 20f", *supplies()]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Block measurements
# ----------------------------------------------------------------------------
def read_table(path, columns, rows, what):
    if not path.is_file():
        fail(f"{what}: {path} was not written")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        try:
            values = [float(part) for part in parts]
        except ValueError:
            fail(f"{what}: {path}:{number} is not numeric: {line.strip()[:60]}")
        if len(values) != columns:
            fail(f"{what}: {path}:{number} has {len(values)} columns, not {columns}")
        table[int(values[0])] = values[1:]
    missing = [row for row in rows if row not in table]
    if missing:
        fail(f"{what}: {path} misses rows {missing[:8]}")
    return table


def measure_pi(env):
    """Both edges of every slice at every code, written as a full table.

    The pi bench's deck sweeps every PI_CODE_STEP-th code here, and the codes
    between are interpolated along each column's unwrapped phase."""
    folder, _ = ngspice(env, "pi", deck_body("benches/pi.sp"),
                        settings=[f"set pi_code_step={PI_CODE_STEP}"])
    measured = range(0, CODES, PI_CODE_STEP)
    table = read_table(folder / "pi_table.txt", 9, measured, "pi bench")
    columns = []
    for column, edge in enumerate(PI_COLUMNS):
        phases = [table[code][column] for code in measured]
        # unwrap, then close the circle at code 64 = code 0 one period later
        unwrapped = [phases[0]]
        for phase in phases[1:] + [phases[0] + CLOCK_PS]:
            move = circular_ps(phase - unwrapped[-1], CLOCK_PS)
            if move <= 0:
                fail(f"pi bench: {edge} steps backward between coarse codes")
            unwrapped.append(unwrapped[-1] + move)
        values = []
        for code in range(CODES):
            index, part = divmod(code, PI_CODE_STEP)
            fraction = part / PI_CODE_STEP
            value = unwrapped[index] + fraction * (unwrapped[index + 1] - unwrapped[index])
            values.append(value % CLOCK_PS)
        columns.append(values)
    path = Path(env["SIGNOFF_DIR"]) / "phase_table.txt"
    rows = ["# code " + " ".join(PI_COLUMNS) + " (ps after the ck_i rising crossing, interpolated)"]
    rows += [f"{code} " + " ".join(f"{values[code]:.2f}" for values in columns) for code in range(CODES)]
    path.write_text("\n".join(rows) + "\n")
    return {code: {edge: values[code] for edge, values in zip(PI_COLUMNS, columns)} for code in range(CODES)}, path


def measure_aperture(env):
    # The aperture is read on a slicer with no offset. It is the sampling
    # instant of a slicer whose threshold the trim has brought to zero, and an
    # offset on the resolve bench's 20 mV step would move the instant by the
    # time the step takes to cross it.
    _, text = ngspice(env, "resolve", deck_body("benches/resolve.sp"))
    return figure(figures(text), "aperture_ps", "resolve bench")


def measure_trims(env):
    """Each slicer's untrimmed threshold and the mean trim step, from the slicer
    bench's search alone."""
    folder, text = ngspice(env, "slicer", deck_body("benches/slicer.sp"),
                           settings=["set slicer_search_only"])
    table = read_table(folder / "trim_codes.txt", 4, range(5), "slicer bench")
    untrimmed = [table[index][0] for index in range(5)]
    return untrimmed, figure(figures(text), "trim_step_mean_mv", "slicer bench")


def measure_residuals(env, trims):
    """Each slicer's threshold on the slicer bench at the trim codes that the
    logic found on the model, index 0 to 4 for d0, d1, e0, e1 and s."""
    settings = [f"set slicer_code_{name} = {trims[name]}" for name in SLICERS]
    path = Path(env["SIGNOFF_DIR"]) / "slicer_codes" / "residual_codes.txt"
    if path.exists():
        path.unlink()
    _, text = ngspice(env, "slicer_codes", deck_body("benches/slicer.sp"), settings=settings)
    what = "slicer bench with the logic's codes"
    table = read_table(path, 3, range(len(SLICERS)), what)
    extra = sorted(set(table) - set(range(len(SLICERS))))
    if extra:
        fail(f"{what}: {path} has rows {extra} past the five slicers")
    residuals = {}
    for index, name in enumerate(SLICERS):
        code, residual = table[index]
        if code != trims[name]:
            fail(f"{what}: {name} was measured at code {code:g}, not the logic's {trims[name]}")
        residuals[name] = residual
    worst = max(abs(value) for value in residuals.values())
    printed = figure(figures(text), "residual_max_mv", what)
    if abs(printed - worst) > 0.01:
        fail(f"{what}: residual_max_mv = {printed:g} but its table's worst is {worst:g}")
    return residuals


def measure_dac(env):
    """Threshold step at the slicer input, from the DAC bench's quick run."""
    _, text = ngspice(env, "dac", deck_body("benches/dac.sp"), settings=["set dac_quick"])
    return figure(figures(text), "mv_per_code", "dac bench")


def slicer_load(vdd):
    """The five slicers on cells/rx_front.sp's outputs, clocked from sources,
    with the front end's enable, supplies and bias.

    The clocks have the interpolator's rail-to-rail edges, so the slicers'
    kickback reaches sl_p and sl_n as in the lane; the rest of the lane does
    not bear on the slicer inputs."""
    lines = ["* slicers at trim 0, the threshold DAC's mid-rail as a source with its decoupling",
             "vmid_src vmid_s 0 {vdd-0.6}", "r_vmid vmid_s vmid 600", "c_vmid vmid vss 2p"]
    lines += ["* fixed offsets, as in the lane deck", *offset_sources()]
    ramp = FRONT_CLOCK_RAMP_PS * 1e-12
    width = CLOCK_PS / 2 * 1e-12 - ramp
    for name, delay_ps in (("ck_d", 0.0), ("ckb_d", CLOCK_PS / 2), ("ck_e", CLOCK_PS / 4),
                           ("ckb_e", 3 * CLOCK_PS / 4), ("ck_s", 0.0)):
        start = (CLOCK_START_PS + delay_ps) * 1e-12 - ramp / 2
        lines.append(f"v{name} s{name} 0 pulse(0 {vdd:.4f} {start:.6e} {ramp:.3e} {ramp:.3e} "
                     f"{width:.6e} {CLOCK_PS * 1e-12:.6e})")
        lines.append(f"r{name} s{name} {name} {FRONT_CLOCK_OHMS:g}")
    for slicer, clock in (("d0", "ck_d"), ("d1", "ckb_d"), ("e0", "ck_e"), ("e1", "ckb_e"), ("s", "ck_s")):
        trims = " ".join("vdd" for _ in TRIM_LINES)
        lines.append(f"xsa_{slicer} sl_p_{slicer} sl_n vmid vmid {clock} {trims} q_{slicer} qb_{slicer} vdd vss strongarm")
        lines.append(f"c_q_{slicer} q_{slicer} vss 15f")
    lines += [control("ctle_en", 1, vdd), *supplies()]
    return "\n".join(lines)


def measure_pulse(env, vdd):
    """Single-bit response from the far-end source to the slicer inputs."""
    bits = [0] * 8 + [1] + [0] * 32
    stop_ps = DATA_START_PS + len(bits) * UI_PS
    body = "\n".join([
        data_source(bits, False), slicer_load(vdd),
        ".option klu",
        f".tran 5p {stop_ps * 1e-12:.6e} 0 {MAX_STEP_PS}p",
        ".control", "save v(sl_p) v(sl_n)", "run",
        "let vdiff = v(sl_p) - v(sl_n)",
        "linearize vdiff",
        "wrdata pulse.txt vdiff",
        ".endc"])
    folder, _ = ngspice(env, "pulse", body, ["channel/host_channel.sp", "cells/rx_front.sp", OFFSETS])
    return folder / "pulse.txt", bits


def measure_noise(env, vdd):
    """Differential noise at the slicer inputs from source, channel and front end.

    No KLU here, because it breaks .noise. The slicers sit in precharge at
    the operating point and load the CTLE as in the lane."""
    body = "\n".join([
        data_source([0, 0], False), slicer_load(vdd),
        f".noise v(sl_p,sl_n) vsrcp dec 20 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
        ".control", "run", "setplot noise2", "echo \"frontend_noise_v = $&onoise_total\"", ".endc"])
    body = body.replace("vsrcp src_p 0 pwl(", "vsrcp src_p 0 ac 0.5 pwl(", 1)
    _, text = ngspice(env, "noise", body, ["channel/host_channel.sp", "cells/rx_front.sp", OFFSETS])
    return 1e3 * figure(figures(text), "frontend_noise_v", "noise deck")


# ----------------------------------------------------------------------------
# Link model
# ----------------------------------------------------------------------------
MODEL = ROOT / "build" / "model" / "sescan_model"


def model_tool(*arguments):
    return run_tool(MODEL, *arguments)


def write_parameters(folder, blocks):
    """The model's parameter file from the block measurements at this corner."""
    five = lambda values: "  ".join(f"{value:.3f}" for value in values)
    lines = [
        f"# lane at {os.environ.get('SIGNOFF_CORNER', '?')}, from the block benches of this run",
        f"ui_ps            = {UI_PS:g}",
        f"pulse_file       = {blocks['pulse_file']}",
        f"pulse_start_ps   = {blocks['pulse_start_ps']:g}",
        f"source_delay_ps  = {DATA_START_PS - CLOCK_START_PS:g}",
        f"phase_table_file = {blocks['phase_table']}",
        f"aperture_ps      = {five([blocks['aperture']] * 5)}",
        f"untrimmed_mv     = {five(blocks['untrimmed'])}",
        f"trim_step_mv     = {blocks['trim_step']:.4f}",
        f"dac_step_mv      = {blocks['dac_step']:.4f}",
        f"noise_mv_rms     = {blocks['noise']:.4f}",
    ]
    path = folder / "lane.param"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------
def offset_sources():
    """Each slicer's positive input behind its fixed offset, sl_p_NAME from sl_p."""
    return [f"v_vos_{slicer} sl_p_{slicer} sl_p {{vos_{slicer}}}" for slicer in SLICERS]


def offset_top(folder):
    """A copy of cells/rx_lane.sp in folder with the fixed offsets before the
    slicers, for the lane deck.

    The top level ties every slicer's positive input to sl_p. The copy moves
    each onto its own net behind its offset source, and puts the sources
    where the slicers start, so that the elements keep their order."""
    top = ROOT / "cells" / "rx_lane.sp"
    instances = {f"xsa_{slicer}": slicer for slicer in SLICERS}
    lines, moved = [], []
    for line in top.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            line = f".include {(top.parent / words[1]).resolve()}"
        elif words and words[0] in instances:
            slicer = instances[words[0]]
            if len(words) < 2 or words[1] != "sl_p" or slicer in moved:
                fail(f"{top}: {words[0]} is not a slicer on sl_p, so its offset has no place")
            if not moved:
                lines += ["* fixed offsets of the lane deck", f".include {ROOT / OFFSETS}", *offset_sources()]
            moved.append(slicer)
            line = line.replace(" sl_p ", f" sl_p_{slicer} ", 1)
        lines.append(line)
    missing = [slicer for slicer in SLICERS if slicer not in moved]
    if missing:
        fail(f"{top} has no slicer " + ", ".join(missing))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rx_lane_offsets.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_lane(env, vdd, codes, bits, name):
    stop_ps = DATA_START_PS + (len(bits) + 4) * UI_PS
    scan_off_ps = DATA_START_PS + SCAN_BITS * UI_PS
    scan_from_ps = DATA_START_PS + SETTLE_BITS * UI_PS
    mission_from_ps = scan_off_ps + MISSION_SETTLE_PS
    words = " ".join(f"v(word{bit})" for bit in range(20))
    window = lambda start, end: f"from={start * 1e-12:.6e} to={end * 1e-12:.6e}"
    body = "\n".join([
        data_source(bits, True), clock_sources(vdd), lane_drive(codes, vdd, scan_off_ps),
        ".option klu",
        f".tran 5p {stop_ps * 1e-12:.6e} 0 {MAX_STEP_PS}p",
        ".control", f"save v(sl_p) v(sl_n) i(vdd) v(clk200) {words}", "run",
        "let vdiff = v(sl_p) - v(sl_n)",
        f"meas tran scan_current avg i(vdd) {window(scan_from_ps, scan_off_ps)}",
        f"meas tran mission_current avg i(vdd) {window(mission_from_ps, stop_ps)}",
        "echo \"lane_scan_current = $&scan_current\"",
        "echo \"lane_mission_current = $&mission_current\"",
        "wrdata eye.txt vdiff",
        f"wrdata words.txt v(clk200) {words}",
        ".endc"])
    top = offset_top(Path(env["SIGNOFF_DIR"]) / name)
    folder, text = ngspice(env, name, body, ["channel/host_channel.sp", top])
    found = figures(text)
    currents = {mode: -figure(found, f"lane_{mode}_current", name) for mode in ("scan", "mission")}
    return folder, currents, scan_off_ps


def read_words(path, vdd, before_ps=None):
    """Samples the 20 word bits at every rising clk200 crossing, up to before_ps."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        try:
            values = [float(part) for part in parts]
        except ValueError:
            fail(f"{path}:{number} is not numeric")
        if len(values) != 42:
            fail(f"{path}:{number} has {len(values)} columns, not 42")
        rows.append(values)
    if len(rows) < 100:
        fail(f"{path} holds only {len(rows)} rows")
    threshold = vdd / 2
    samples = []
    for previous, row in zip(rows, rows[1:]):
        if before_ps is not None and row[0] * 1e12 >= before_ps:
            break
        if previous[1] < threshold <= row[1]:
            samples.append([1 if row[3 + 2 * bit] > threshold else 0 for bit in range(20)])
    return samples


def stream(samples, index):
    return [word[4 * index + age] for word in samples for age in range(4)]


def write_bits(path, bits):
    path.write_text("".join(str(bit) for bit in bits) + "\n")
    return path


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def circular_ps(value, period=UI_PS):
    return (value + period / 2) % period - period / 2


def pick_miss(table, aperture_ps, centre_ps, code):
    """How far a code's d0 and d1 sampling instants sit from an eye centre, worst of the two."""
    return max(abs(circular_ps(CLOCK_START_PS + table[code][edge] + aperture_ps - centre_ps))
               for edge in ("d_ck", "d_ckb"))


def pick_cdr_code(table, aperture_ps, centre_ps):
    """Code whose d0 and d1 sampling instants sit closest to the model's eye centre."""
    best = min((pick_miss(table, aperture_ps, centre_ps, code), code) for code in table)
    return best[1], best[0]


def eye(wave, bits_file, first_ps, count):
    window = ("--from", f"{first_ps + SETTLE_BITS * UI_PS}e-12", "--to", f"{first_ps + (count - 4) * UI_PS}e-12")
    found = measure_tool("eye", wave, "--ui", f"{UI_PS}e-12", "--t0", f"{first_ps}e-12", *window,
                         "--bits", bits_file)
    return [figure(found, name, f"eye of {wave}") for name in ("eye_height_mv", "eye_width_ui", "eye_centre_ps")]


def pulse_levels(pulse_file, pulse_start_ps):
    """Rest level of the single-bit response, and the zeros level of a balanced pattern.

    The pads are AC-coupled, so a balanced pattern's zeros sit half the pulse's
    DC response below the rest level."""
    rows = []
    for number, line in enumerate(pulse_file.read_text().splitlines(), 1):
        try:
            time, value = (float(part) for part in line.split()[:2])
        except ValueError:
            fail(f"{pulse_file}:{number} is not two numbers")
        rows.append((time * 1e12, value))
    if len(rows) < 100:
        fail(f"{pulse_file} holds only {len(rows)} rows")
    before = [value for time, value in rows if time <= pulse_start_ps]
    if not before:
        fail(f"{pulse_file} starts after the pulse")
    rest = before[-1]
    area = sum((next_time - time) * ((value + next_value) / 2 - rest)
               for (time, value), (next_time, next_value) in zip(rows, rows[1:]) if time >= pulse_start_ps)
    return rest, rest - 0.5 * area / UI_PS


def model_eye(folder, pulse_file, pulse_start_ps, bits, name):
    bits_file = write_bits(folder / f"{name}_sent.txt", bits)
    wave = folder / f"{name}_model.txt"
    rest, zeros = pulse_levels(pulse_file, pulse_start_ps)
    measure_tool("superpose", "--pulse", pulse_file, "--bits", bits_file, "--ui", f"{UI_PS}e-12",
                 "--t-start", f"{pulse_start_ps}e-12", "--t-first", f"{DATA_START_PS}e-12",
                 "--baseline", rest, "--v0", zeros, "--out", wave)
    return eye(wave, bits_file, DATA_START_PS, len(bits))


def lane_run(env, vdd, codes, bits, name):
    """One transistor transient: its bits compared stream by stream, and its eye.

    The scan slicer is compared only over the words taken while scan_en was
    high; the data slicers over the whole run."""
    folder = Path(env["SIGNOFF_DIR"])
    lane_folder, currents, scan_off_ps = run_lane(env, vdd, codes, bits, name)
    sent = write_bits(folder / f"{name}_sent.txt", bits)
    samples = read_words(lane_folder / "words.txt", vdd)
    scan_samples = read_words(lane_folder / "words.txt", vdd, before_ps=scan_off_ps)

    # The first bits follow the source's step from rest, a half swing that no
    # pattern has, so the comparison starts where the eye window starts.
    settled = write_bits(folder / f"{name}_settled.txt", bits[SETTLE_BITS:])
    compared = {}
    for slicer, index, taken in (("d0", 0, samples), ("d1", 1, samples), ("s", 4, scan_samples)):
        got = write_bits(folder / f"{name}_got_{slicer}.txt", stream(taken, index))
        found = measure_tool("compare", "--sent", settled, "--got", got, "--stride", 2, "--max-latency", 100)
        compared[slicer] = {key: figure(found, key, f"{name} {slicer} comparison")
                            for key in ("errors", "bits", "latency")}
    return {"compared": compared, "currents": currents,
            "eye": eye(lane_folder / "eye.txt", sent, DATA_START_PS, len(bits))}


def measure_blocks(env, vdd):
    """Every block figure that the model takes, at this corner."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {"pi": pool.submit(measure_pi, env),
                "aperture": pool.submit(measure_aperture, env),
                "trims": pool.submit(measure_trims, env),
                "dac": pool.submit(measure_dac, env),
                "pulse": pool.submit(measure_pulse, env, vdd),
                "noise": pool.submit(measure_noise, env, vdd)}
        results = {name: job.result() for name, job in jobs.items()}
    table, table_file = results["pi"]
    pulse_file, pulse_bits = results["pulse"]
    untrimmed, trim_step = results["trims"]
    frontend_noise = results["noise"]
    blocks = {"table": table, "phase_table": table_file, "aperture": results["aperture"],
              "untrimmed": untrimmed, "trim_step": trim_step, "dac_step": results["dac"],
              "pulse_file": pulse_file, "pulse_bits": pulse_bits,
              "pulse_start_ps": DATA_START_PS + pulse_bits.index(1) * UI_PS,
              "noise": math.hypot(frontend_noise, SLICER_NOISE_MV)}
    print(f"aperture_ps = {blocks['aperture']:.2f}")
    print(f"trim_step_mv = {trim_step:.3f}")
    print(f"dac_step_mv = {blocks['dac_step']:.3f}")
    print(f"frontend_noise_mv = {frontend_noise:.3f}")
    print(f"noise_mv = {blocks['noise']:.3f}")
    blocks["parameters"] = write_parameters(Path(env["SIGNOFF_DIR"]), blocks)
    return blocks


def model_bench(env, blocks):
    """The model's rows at this corner, each command's figures kept in the run folder."""
    parameters = blocks["parameters"]
    for command in ("jtol", "scan", "dac_reach"):
        found = model_tool(command, parameters)
        lines = [f"{name} = {value:g}" for name, value in found.items()]
        (Path(env["SIGNOFF_DIR"]) / f"model_{command}.txt").write_text("\n".join(lines) + "\n")
        print("\n".join(lines))


def lane_bench(env, vdd, blocks):
    folder = Path(env["SIGNOFF_DIR"])
    pattern = prbs7(127)

    # codes that the logic found on the model
    trace = folder / "training.txt"
    trained = model_tool("train", blocks["parameters"], "--trace", trace)
    trims = {name: int(figure(trained, f"trim_{name}", "training")) for name in SLICERS}
    cdr_code = int(figure(trained, "cdr_code", "training"))
    codes = {"cdr": cdr_code, "scan_offset": 0, "trim": trims, "dac": 64}
    for name, code in trims.items():
        print(f"trim_{name} = {code}")
    print(f"cdr_code = {cdr_code}")
    print(f"cdr_code_mean = {figure(trained, 'cdr_code_mean', 'training'):.2f}")

    # the model's own eye centre, for comparison with the logic's code
    _, _, centre = model_eye(folder, blocks["pulse_file"], blocks["pulse_start_ps"], pattern * 2, "pattern")
    best_code, miss_ps = pick_cdr_code(blocks["table"], blocks["aperture"], centre + DATA_START_PS)
    print(f"eye_centre_code = {best_code}")
    print(f"cdr_code_miss_ps = {pick_miss(blocks['table'], blocks['aperture'], centre + DATA_START_PS, cdr_code):.1f}")

    # transistor lane, and the slicer bench at the logic's codes beside it
    bits = [pattern[index % len(pattern)] for index in range(RUN_BITS)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        lane_job = pool.submit(lane_run, env, vdd, codes, bits, "lane")
        residual_job = pool.submit(measure_residuals, env, trims)
        result = lane_job.result()
        residuals = residual_job.result()
    for name, residual in residuals.items():
        print(f"trained_residual_{name}_mv = {residual:.3f}")
    print(f"trained_residual_max_mv = {max(abs(value) for value in residuals.values()):.3f}")
    compared = result["compared"]
    errors = compared["d0"]["errors"] + compared["d1"]["errors"]
    if int(compared["d0"]["latency"] - compared["d1"]["latency"]) % 2 == 0:
        # Both data slicers on the same bit parity means half the bits were never seen.
        errors += compared["d1"]["bits"]
        print("parity_fault = 1")
    print(f"latency_d0 = {int(compared['d0']['latency'])}")
    print(f"latency_d1 = {int(compared['d1']['latency'])}")

    # eyes
    height, width, centre_ps = result["eye"]
    model_height, model_width, model_centre = model_eye(folder, blocks["pulse_file"], blocks["pulse_start_ps"], bits, "lane")
    print(f"model_eye_height_mv = {model_height:.2f}")
    print(f"model_eye_width_ui = {model_width:.4f}")
    print(f"eye_centre_ps = {centre_ps:.1f}")
    print(f"model_eye_centre_ps = {model_centre:.1f}")

    currents = result["currents"]
    print(f"errors = {int(errors)}")
    print(f"bits = {int(compared['d0']['bits'] + compared['d1']['bits'])}")
    print(f"scan_errors = {int(compared['s']['errors'])}")
    print(f"scan_bits = {int(compared['s']['bits'])}")
    print(f"eye_height_mv = {height:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    if height > 0 and width > 0:
        print(f"model_eye_height_error_pct = {100 * abs(model_height - height) / height:.2f}")
        print(f"model_eye_width_error_pct = {100 * abs(model_width - width) / width:.2f}")
        print(f"model_eye_centre_error_ps = {abs(circular_ps(model_centre - centre_ps)):.1f}")
    else:
        # A closed transistor eye has no height, width or centre to agree with.
        print("model_eye_compared = 0")
    print(f"supply_current_ma = {currents['mission'] * 1e3:.3f}")
    print(f"scan_supply_current_ma = {currents['scan'] * 1e3:.3f}")
    print(f"energy_pj_per_bit = {currents['mission'] * vdd / 1.6e9 * 1e12:.3f}")
    print(f"scan_energy_pj_per_bit = {currents['scan'] * vdd / 1.6e9 * 1e12:.3f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        fail("usage: lane.py model|lane")
    env = environment()
    blocks = measure_blocks(env, env["vdd"])
    if sys.argv[1] == "model":
        model_bench(env, blocks)
    else:
        lane_bench(env, env["vdd"], blocks)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except LaneError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
