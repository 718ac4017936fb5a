#!/usr/bin/env python3
# ============================================================================
# supply_split.py              Mission-mode supply current of each lane block
# ============================================================================
"""Splits the lane's mission-mode supply current by block.

usage: python3 benches/supply_split.py LANE_RUN_FOLDER [BITS]

LANE_RUN_FOLDER is the corner folder of a lane bench run, for example
build/signoff/lane/spec/lane/tt, which holds the corner's header.spice and
cells.spice and the bench's command.log with the CDR code and trims that the
logic found. The lane deck is the lane bench's own (benches/lane.py) with
scan_en low from 2 ns, BITS PRBS7 bits (default 100), and every block's
supply pin on a supply of its own. The interpolator slices and the bias are
probed inside as well. Results go to LANE_RUN_FOLDER/supply_split/:
supply_split.txt with the average current of each probe over the last
MISSION_PERIODS clock periods, and the deck and its log."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402

MISSION_PERIODS = 32     # averaging window in 1.25 ns clock periods, 8 deser words

# the scan path on from the operating point and off before the first bit,
# as the lane bench turns it off before its mission window
SCAN_OFF_PS = 2000.0

# Every probe is a supply of its own at vdd. Zero-volt sources in series
# with the common supply made KLU's transient about ten times slower.

# groups inside a cell, by device name; a device on vdd that no pattern
# names stops the run
INNER_GROUPS = {
    "pi_slice": [(r"xr_load_", "core"), (r"xm_(h|a|s)_", "converter"), (r"xm_(c|d)_", "driver"),
                 (r"xm_(en|si|sq|gi[sx]|gq[sx]|w\d+|p[iq])_", "control")],
    "bias": [(r"xm_sc_", "scan_leg"), (r"xr_set_", "set_point"), (r"xr_sense_", "sense"),
             (r"xm_load_", "amplifier")],
}


class SplitError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Probed netlists
# ----------------------------------------------------------------------------
def device_lines(text):
    """Joins continuation lines, so that each element is one line."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_cell(name):
    """A copy of one cell, NAME_split, with its vdd devices on probed groups."""
    groups = INNER_GROUPS[name]
    lines, used = [], []
    for line in device_lines((lane.ROOT / "cells" / f"{name}.sp").read_text()):
        tokens = line.split()
        if tokens and tokens[0] == ".subckt":
            line = line.replace(f".subckt {name} ", f".subckt {name}_split ", 1)
        elif tokens and tokens[0] == f".ends":
            lines += [f"v_{group} vdd_{group} 0 {{vdd}}" for group in used]
            line = f".ends {name}_split"
        elif tokens and tokens[0][0] in "xmrc" and "vdd" in tokens[1:]:
            group = next((group for pattern, group in groups if re.match(pattern, tokens[0])), None)
            if group is None:
                raise SplitError(f"{name}: no probe group for {tokens[0]}")
            if group not in used:
                used.append(group)
            line = " ".join(f"vdd_{group}" if token == "vdd" else token for token in tokens)
        lines.append(line)
    return "\n".join(lines) + "\n", used


def probed_top(path, probes, front=None):
    """A copy of a top-level file with each instance's supply pin probed.

    The supply pin is the one before vss, the last two pins of every cell."""
    lines = []
    for line in device_lines(path.read_text()):
        tokens = line.split()
        if tokens and tokens[0].startswith(".include"):
            # The copy lives in the run folder, so every other include is
            # written with the path it had beside the original.
            included = (path.parent / tokens[1]).resolve()
            line = f".include {front if front and included.name == 'rx_front.sp' else included}"
        elif tokens and tokens[0].startswith("x"):
            if tokens[-2] != "vss" or tokens[-3] != "vdd":
                raise SplitError(f"{path.name}: {tokens[0]} has no vdd vss pins before its cell name")
            instance, cell = tokens[0], tokens[-1]
            if cell in INNER_GROUPS:
                tokens[-1] = f"{cell}_split"
            tokens[-3] = f"vdd_{instance}"
            lines.append(f"vp_{instance} vdd_{instance} 0 {{vdd}}")
            probes.append((instance, cell))
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_netlists(folder):
    probes = []
    front = folder / "rx_front_probed.sp"
    front.write_text(probed_top(lane.ROOT / "cells" / "rx_front.sp", probes))
    top = folder / "rx_lane_probed.sp"
    top.write_text(probed_top(lane.offset_top(folder), probes, front))
    inner = {}
    for cell in INNER_GROUPS:
        text, used = split_cell(cell)
        (folder / f"{cell}_split.sp").write_text(text)
        inner[cell] = used
    return [top, *(folder / f"{cell}_split.sp" for cell in INNER_GROUPS)], probes, inner


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def run_codes(run):
    log = run / "command.log"
    if not log.is_file():
        raise SplitError(f"{log} is missing; give a lane bench's corner folder")
    found = lane.figures(log.read_text(errors="replace"))
    codes = {"cdr": int(lane.figure(found, "cdr_code", log.name)), "scan_offset": 0, "dac": 64,
             "trim": {name: int(lane.figure(found, f"trim_{name}", log.name))
                      for name in ("d0", "d1", "e0", "e1", "s")}}
    return codes


def header_vdd(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.M)
    if not match:
        raise SplitError(f"{header} sets no vdd")
    return float(match.group(1))


def main():
    if len(sys.argv) not in (2, 3):
        raise SplitError("usage: supply_split.py LANE_RUN_FOLDER [BITS]")
    run = Path(sys.argv[1]).resolve()
    bits_count = int(sys.argv[2]) if len(sys.argv) == 3 else 100
    header, cells = run / "header.spice", run / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise SplitError(f"{path} is missing")
    vdd = header_vdd(header)
    codes = run_codes(run)
    folder = run / "supply_split"
    folder.mkdir(exist_ok=True)
    includes, probes, inner = write_netlists(folder)

    # the lane bench's stimulus, with the bias reference and the trim
    # drivers on supplies of their own
    bits = [lane.prbs7(127)[index % 127] for index in range(bits_count)]
    stop_ps = lane.DATA_START_PS + (bits_count + 4) * lane.UI_PS
    start_ps = stop_ps - MISSION_PERIODS * lane.CLOCK_PS
    drive = lane.lane_drive(codes, vdd, SCAN_OFF_PS)
    drive = drive.replace("ibias vdd ibias", "ibias vdd_reference ibias")
    if "vdd_reference" not in drive:
        raise SplitError("the lane bench's bias reference line has changed")
    drive = re.sub(r" vss vss vdd vdd b_", " vss vss vdd_trim vdd_trim b_", drive)
    extra = ["vp_reference vdd_reference 0 {vdd}", "vp_trim vdd_trim 0 {vdd}"]

    # every top-level probe, then the rest left on vdd (gates tied high),
    # then the groups inside the split cells
    names = [instance for instance, _ in probes] + ["reference", "trim", "rest"]
    vectors = [f"i(vp_{instance})" for instance, _ in probes] + ["i(vp_reference)", "i(vp_trim)", "i(vdd)"]
    summed = len(names)
    for instance, cell in probes:
        for group in inner.get(cell, []):
            names.append(f"{instance}.{group}")
            vectors.append(f"i(v.{instance}.v_{group})")
    window = f"from={start_ps * 1e-12:.6e} to={stop_ps * 1e-12:.6e}"
    control = [".control", "save " + " ".join(vectors), "run"]
    for index, (name, vector) in enumerate(zip(names, vectors)):
        control += [f"meas tran probe{index} avg {vector} {window}",
                    f"echo \"probe{index} = $&probe{index}\""]
    control.append(".endc")
    body = "\n".join([lane.data_source(bits, True), lane.clock_sources(vdd), drive, *extra,
                      ".option klu", f".tran 5p {stop_ps * 1e-12:.6e} 0 {lane.MAX_STEP_PS}p", *control])

    env = {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_CORNER": run.name}
    _, text = lane.ngspice(env, "supply_split", body, ["channel/host_channel.sp", *includes])
    found = lane.figures(text)
    rows = [f"# mission-mode supply current at {run.name}, {vdd:g} V, CDR code {codes['cdr']}, "
            f"{window.replace('from=', 'from ').replace('to=', 'to ')} s",
            f"{'probe':<28} {'mA':>8} {'pJ/bit':>8}"]
    current = {name: -lane.figure(found, f"probe{index}", "supply split") * 1e3
               for index, name in enumerate(names)}

    # A split cell's devices left its supply pin for their groups' supplies.
    for instance, cell in probes:
        current[instance] += sum(current[f"{instance}.{group}"] for group in inner.get(cell, []))
    current["total"] = sum(current[name] for name in names[:summed])
    for name in [*names[:summed], "total", *names[summed:]]:
        rows.append(f"{name:<28} {current[name]:8.4f} {current[name] * vdd / 1.6:8.4f}")
    (folder / "supply_split.txt").write_text("\n".join(rows) + "\n")
    print("\n".join(rows))


if __name__ == "__main__":
    try:
        main()
    except (SplitError, lane.LaneError) as error:
        print(f"supply_split: {error}", file=sys.stderr)
        sys.exit(1)
