#!/usr/bin/env python3
# ============================================================================
# check_netlists.py            Ideal elements in the product netlists
# ============================================================================
"""usage: check_netlists.py NETLIST [NETLIST ...]

Reads each SPICE netlist and every file that it includes, and lists every
element that is not a device or an estimated wire load: independent,
controlled and behavioural sources, switches, XSPICE and OSDI devices,
transmission lines, resistors, capacitors and inductors whose value reads a
node voltage or branch current, and cards that only a testbench should hold.
Exit 0 when none is found, 1 when some are, and 2 when a file cannot be read
or a line cannot be parsed, which is never a pass."""

import os
import re
import sys
from pathlib import Path

# elements by first letter
IDEAL = {
    "v": "independent voltage source",
    "i": "independent current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "s": "voltage-controlled switch",
    "w": "current-controlled switch",
    "a": "XSPICE code model",
    "n": "OSDI device",
    "t": "lossless transmission line (ideal delay)",
    "o": "lossy transmission line",
    "u": "uniform RC line",
    "y": "transmission line",
    "p": "coupled transmission lines",
}
PASSIVE = {"r": "resistor", "c": "capacitor", "l": "inductor"}
DEVICES = set("dqmjzkx")

# structural cards; any other card is a testbench's
CARDS = {"param", "subckt", "ends", "include", "inc", "lib", "endl", "model",
         "global", "option", "options", "func", "end", "title"}

# a value that reads the circuit, v(a,b) or i(vsrc), makes a passive behavioural
READS_CIRCUIT = re.compile(r"(?<![\w.])[vi]\s*\(", re.I)


class NetlistError(RuntimeError):
    pass


def logical_lines(path):
    """(line number, text) of each element or card, continuations joined and
    comments removed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text")
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r";|\s\$\s|\s\$$", stripped, maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        elif stripped:
            lines.append((number, stripped))
    return lines


def include_path(card, words, path, number):
    if len(words) < 2:
        raise NetlistError(f"{path}:{number}: {card} names no file")
    name = words[1].strip("'\"")
    expanded = os.path.expandvars(name)
    if "$" in expanded:
        raise NetlistError(f"{path}:{number}: {card} {name}: a variable in the path is not set")
    target = Path(expanded)
    if not target.is_absolute():
        target = path.parent / target
    if not target.is_file():
        raise NetlistError(f"{path}:{number}: {card} {name}: no such file ({target})")
    return target.resolve()


def library_section(lines, section, path):
    """The lines of one .lib section of a library file."""
    inside, kept = False, []
    for number, text in lines:
        words = text.lower().split()
        if words[0] == ".lib" and len(words) == 2:
            inside = words[1] == section.lower()
        elif words[0] == ".endl":
            inside = False
        elif inside:
            kept.append((number, text))
    if not kept:
        raise NetlistError(f"{path} has no .lib section {section}")
    return kept


def check_file(path, section, findings, read, chain):
    key = (path, section)
    if key in chain:
        raise NetlistError(f"{path} includes itself through " + " -> ".join(str(p) for p, _ in chain))
    if key in read:
        return
    read.add(key)
    lines = logical_lines(path)
    if section is not None:
        lines = library_section(lines, section, path)

    control = False
    for number, text in lines:
        words = text.split()
        first = words[0].lower()

        # analysis commands, never elements
        if first == ".control":
            control = True
            findings.append((path, number, ".control", "testbench command block"))
            continue
        if first == ".endc":
            control = False
            continue
        if control:
            continue

        # cards and the files they read
        if first.startswith("."):
            card = first[1:]
            if card in ("include", "inc"):
                check_file(include_path(first, words, path, number), None, findings, read, chain + [key])
            elif card == "lib":
                # A section's own .lib line never reaches here, so a .lib
                # without a section would leave its file unread.
                if len(words) < 3:
                    raise NetlistError(f"{path}:{number}: {text}: names no section")
                target = include_path(first, words, path, number)
                check_file(target, words[2], findings, read, chain + [key])
            elif card not in CARDS:
                findings.append((path, number, first, "testbench card"))
            continue

        # elements
        letter = first[0]
        if letter in IDEAL:
            findings.append((path, number, words[0], IDEAL[letter]))
        elif letter in PASSIVE:
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: {words[0]} has no value: {text}")
            if READS_CIRCUIT.search(" ".join(words[3:])):
                findings.append((path, number, words[0], f"behavioural {PASSIVE[letter]}"))
        elif letter not in DEVICES:
            raise NetlistError(f"{path}:{number}: cannot read this line: {text}")


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    findings, read = [], set()
    try:
        for name in sys.argv[1:]:
            path = Path(name)
            if not path.is_file():
                raise NetlistError(f"{name}: no such file")
            check_file(path.resolve(), None, findings, read, [])
    except NetlistError as error:
        print(f"check_netlists: {error}", file=sys.stderr)
        print("check_netlists: not checked", file=sys.stderr)
        return 2

    root = Path.cwd().resolve()
    show = lambda path: str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
    for path, number, name, kind in findings:
        print(f"{show(path)}:{number}: {name}: {kind}")
    print(f"netlist_files = {len(read)}")
    print(f"netlist_findings = {len(findings)}")
    return int(bool(findings))


if __name__ == "__main__":
    sys.exit(main())
