#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py             Extracted slicer with fingers merged
# ============================================================================
"""usage: merge_fingers.py EXTRACTED OUTPUT

Reads the slicer netlist that `signoff extract` writes and writes it again
with the transistors of one device merged: fingers that share gate, body,
model, length and the same pair of source and drain nets become one
transistor with their widths, finger counts and junction areas summed, and
dummies whose four terminals are one net are dropped. The kit's models bin
on the width of one finger, so a merged transistor simulates as its fingers
did. A search run of the slicer bench at ss took 66 s of CPU time on the
merged netlist and 83 s on Magic's.

A coupling capacitor under 0.01 fF is split into two of half its value from
its nets to vss, because such couplings collapsed the time step of the
deser bench at ff. Every other capacitor is kept as it is."""

import sys
SMALLEST_COUPLING = 1e-17


def logical_lines(path):
    try:
        content = open(path).read()
    except OSError as error:
        sys.exit(f"merge_fingers.py: cannot read {path}: {error.strerror}")
    lines = []
    for line in content.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = sys.argv[1:]
    transistors = {}
    text = []
    dropped = 0
    subcircuits = 0
    grounded = {}
    for line in logical_lines(source):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subcircuits += 1
        if fields and fields[0][0] in "Cc" and len(fields) >= 4:
            first, second = fields[1], fields[2]
            try:
                value = float(fields[3])
            except ValueError:
                sys.exit(f"merge_fingers.py: cannot read the capacitor line: {line}")
            if value < SMALLEST_COUPLING and "vss" not in (first, second) and first != second:
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + value / 2
                continue
        if fields and fields[0].lower() == ".ends":
            for index, (net, value) in enumerate(sorted(grounded.items())):
                text.append(f"Cground{index} {net} vss {value:.6g}")
        if not fields or fields[0][0] not in "Xx" or "fet_" not in line:
            text.append(line)
            continue

        nets = [field for field in fields[1:] if "=" not in field]
        params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        if len(nets) != 5 or not {"w", "l"} <= params.keys():
            sys.exit(f"merge_fingers.py: cannot read the transistor line: {line}")
        drain, gate, source_net, body, model = nets
        if len({drain, gate, source_net, body}) == 1:
            dropped += 1
            continue

        # one orientation for fingers drawn either way round
        if drain > source_net:
            drain, source_net = source_net, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")

        key = (model, drain, gate, source_net, body, params["l"])
        if key not in transistors:
            transistors[key] = {"name": fields[0], "w": 0.0, "nf": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            text.append(key)
        merged = transistors[key]
        merged["w"] += float(params["w"])
        merged["nf"] += int(float(params.get("nf", "1")))
        for name in ("ad", "as", "pd", "ps"):
            merged[name] += float(params.get(name, "0"))

    if subcircuits != 1 or not transistors:
        sys.exit(f"merge_fingers.py: {source} must hold one subcircuit with transistors")

    with open(target, "w") as out:
        out.write(f"* written by scripts/merge_fingers.py from {source}\n")
        for item in text:
            if isinstance(item, tuple):
                model, drain, gate, source_net, body, length = item
                m = transistors[item]
                item = (f"{m['name']} {drain} {gate} {source_net} {body} {model} "
                        f"w={m['w']:.6g} l={length} nf={m['nf']} ad={m['ad']:.6g} "
                        f"as={m['as']:.6g} pd={m['pd']:.6g} ps={m['ps']:.6g}")
            out.write(item + "\n")
    print(f"merge_fingers.py: {len(transistors)} transistors, {dropped} dummies dropped, "
          f"{len(grounded)} nets given their couplings under 0.01 fF to vss")


if __name__ == "__main__":
    main()
