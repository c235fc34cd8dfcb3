# ==============================================================================
# out_wiring.py: extracted wiring capacitance on the core's OUT node
# ==============================================================================
"""Reads the extracted core ($SIGNOFF_NETLIST, or the path given) and prints
OUT's capacitance to other nets in fF. Magic extracts a coupling of about
1 fF between each MIM unit's top plate and its own bottom plate. On a slice it
is a capacitor to that slice's drain; on a fixed unit it lands on VSS beside
the wiring, so the fixed units' share is taken at the slices' mean."""

import os
import re
import sys
from pathlib import Path

NODE   = "out"
GROUND = "vss"
CELL   = "core"
MIM    = "sky130_fd_pr__cap_mim_m3_1"
SCALE  = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)[a-z]*", word.lower())
    if match is None:
        raise NetlistError(f"unreadable value {word!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """Lines of the cell, continuations joined, comments dropped, lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line.strip())
    inside, found = None, []
    for card in joined:
        words = card.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = True
        elif words[0] == ".ends" and inside:
            return found
        elif inside:
            found.append(words)
    raise NetlistError(f"no complete .subckt {CELL}")


def figures(text):
    units, caps = [], []
    for words in cards(text):
        if words[0].startswith("x") and MIM in words:
            mult = [number(word[2:]) for word in words if word.startswith("m=")]
            units.append((words[1], words[2], mult[0] if mult else 1.0))
        elif words[0].startswith("c") and len(words) >= 4:
            caps.append((words[1], words[2], number(words[3])))

    on_out = [(bottom, mult) for top, bottom, mult in units if top == NODE]
    drains = {bottom for bottom, _ in on_out if bottom != GROUND}
    fixed = sum(mult for bottom, mult in on_out if bottom == GROUND)
    if not drains:
        raise NetlistError("no MIM unit from OUT to a slice drain")

    total = slices = 0.0
    for first, second, value in caps:
        if NODE in (first, second):
            other = second if first == NODE else first
            total += value
            slices += value if other in drains else 0.0
    if total <= 0:
        raise NetlistError("no extracted capacitor on OUT")

    plate = slices / len(drains)
    return {
        "out_total_ff":  total * 1e15,
        "out_slices_ff": slices * 1e15,
        "out_plate_ff":  plate * 1e15,
        "out_wiring_ff": (total - slices - fixed * plate) * 1e15,
    }


def main(argv):
    path = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    try:
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        found = figures(path.read_text())
    except NetlistError as error:
        print(f"out_wiring.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
