#!/usr/bin/env python3
# ============================================================================
# dac_count.py                 Transistor count of th_dac
# ============================================================================
import os
import re
import sys
from pathlib import Path

netlist = Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
lines = netlist.read_text().splitlines()

# join continuation lines
joined = []
for line in lines:
    if line.startswith("+") and joined:
        joined[-1] += " " + line[1:]
    else:
        joined.append(line)

count = 0
inside = False
for line in joined:
    words = line.lower().split()
    if not words:
        continue
    if words[0] == ".subckt":
        inside = len(words) > 1 and words[1] == "th_dac"
        continue
    if words[0] == ".ends":
        inside = False
        continue
    if inside and words[0].startswith("x") and any(re.search(r"fet", word) for word in words[1:] if "=" not in word):
        multiplier = 1
        for word in words:
            if word.startswith("m="):
                multiplier = int(float(word[2:]))
        count += multiplier

if count == 0:
    sys.exit("th_dac not found in " + str(netlist))
print(f"transistors = {count}")
