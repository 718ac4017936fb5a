#!/usr/bin/env python3
# ============================================================================
# crossed_table.py            Table of the crossed-corner figures
# ============================================================================
"""usage: python3 scripts/crossed_table.py RUN_FOLDER[=BENCH,...] ...

Reads the figures that each bench printed ("name = number" in run.log,
post.log or command.log) under RUN_FOLDER/spec/BENCH/CORNER/ of one or more
`signoff sim sweeps/crossed.toml` runs, and prints the table of
doc/crossed.rst in reStructuredText. A list after = takes only those
benches from that run. A bench or corner with no log gives an
empty cell; a log without the figure gives "none"."""

import re
import sys
from pathlib import Path

CORNERS = ("ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high", "sf", "fs")
LOGS = ("run.log", "post.log", "command.log")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# label, bench, figures, limit
ROWS = [
    ("Return loss, 10 MHz to 800 MHz (dB)", "frontend", ["return_loss_db"], "reported"),
    ("CTLE peaking (dB)", "ctle", ["peaking_db"], "at least 12"),
    ("CTLE output common mode (V)", "ctle", ["out_cm_v"], "1.05 to 1.35"),
    ("CTLE tail headroom (V)", "ctle", ["tail_vds_min_v"], "at least 0.2"),
    ("Interpolator INL (deg), backward steps", "pi", ["inl_deg", "backward_steps"], "15, 0"),
    ("Duty cycle (%), quadrature error (deg)", "pi", ["duty_worst_pct", "quad_error_deg"], "45 to 55, 10"),
    ("ck to ckb spacing (ps)", "pi", ["ckb_spacing_ps"], "10"),
    ("CDR edge move: quadrant, scan_en (ps)", "pi", ["cdr_move_quadrant_ps", "cdr_move_scan_en_ps"], "10, 10"),
    ("Trim range, largest step (mV)", "slicer", ["trim_range_mv", "trim_step_mv"], "at least 40, 2"),
    ("Trim drive offset, step (mV)", "slicer", ["drive_offset_mv", "drive_step_mv"], "0.5, 0.5 (stretch)"),
    ("Decision time for 20 mV (ps)", "resolve", ["resolve_ps"], "450 at ss"),
    ("DAC mid level (V), error from the CTLE (mV)", "dac", ["vmid_v", "vmid_error_mv"], "1.05 to 1.35, 25"),
    ("DAC settling (ns), reach (mV), backward steps", "dac", ["settle_ns", "reach_mv", "backward_steps"],
     "40, level, 0"),
    ("Deser word and scan errors, scan bits", "deser", ["word_errors", "scan_errors", "scan_bits"], "0, 0, 16"),
    ("Deser setup and hold margins (ps)", "deser", ["setup_margin_ps", "hold_margin_ps"], "150, 100"),
    ("Jitter tolerance errors in 10^6 bits (model)", "model", ["jtol_errors"], "0"),
    ("Peak CDR phase error (UI, model)", "model", ["jtol_peak_phase_error_ui"], "reported"),
    ("Scan sigma error (%, model)", "model", ["scan_sigma_error_pct"], "20"),
    ("DAC reach margin (mV, model)", "model", ["dac_reach_margin_mv"], "at least 0"),
    ("PRBS7 errors, bits compared (lane)", "lane", ["errors", "bits"], "0, 254"),
    ("Eye height (mV) and width (UI) (lane)", "lane", ["eye_height_mv", "eye_width_ui"], "120, 0.55 at ss"),
    ("Energy per bit, mission mode (pJ, lane)", "lane", ["energy_pj_per_bit"], "10 (stretch)"),
]


def read_figures(folders):
    found = {}
    for argument in folders:
        folder, _, names = argument.partition("=")
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            sys.exit(f"crossed_table: {spec} is not a folder of a signoff sim run")
        benches = [spec / name for name in names.split(",")] if names else list(spec.iterdir())
        for bench in benches:
            if not bench.is_dir():
                sys.exit(f"crossed_table: {bench} holds no run of that bench")
            for corner in CORNERS:
                logs = [bench / corner / name for name in LOGS if (bench / corner / name).is_file()]
                if not logs:
                    continue
                values = found.setdefault((bench.name, corner), {})
                for log in logs:
                    for line in log.read_text(errors="replace").splitlines():
                        match = FIGURE.match(line)
                        if match:
                            values[match.group(1)] = float(match.group(2))
    return found


def cell(values, names):
    if values is None:
        return ""
    return ", ".join(f"{values[name]:.4g}" if name in values else "none" for name in names)


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    found = read_figures(sys.argv[1:])
    header = ["Figure (bench)", "Limit"] + list(CORNERS)
    rows = [[label, limit] + [cell(found.get((bench, corner)), names) for corner in CORNERS]
            for label, bench, names, limit in ROWS]
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for row in [header] + rows:
        print("   * - " + row[0])
        for text in row[1:]:
            print("     - " + text if text else "     -")


if __name__ == "__main__":
    main()
