#!/usr/bin/env python3
# ==============================================================================
# gen_constants.py: calibration constants package generator
# ==============================================================================
"""Write rtl/calib_constants_pkg.sv from typical reference counts and tank ratios.

Usage: gen_constants.py IN.json OUT.sv

IN.json holds nmim0, nmos0, a, b, mu and k0, each as {"value": number, "source": text}.
The search keeps the largest code k with
  (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos),   W = MU256 Nmim + STEP0,
that is k - 1/2 <= (k0 - a m - b s) / (1 + mu m) with 1 + m = Nmim/Nmim0 and
1 + s = Nmos/Nmos0: W is the bank step in counts, 256 Nmim0 (1 + mu m).
"""

import json
import math
import sys
from pathlib import Path

KEYS = ("nmim0", "nmos0", "a", "b", "mu", "k0")

COUNT_MIN = 256
COUNT_MAX = 640
CODE_MAX = 31
MU_MIN = 0.5
MU_MAX = 2.0

# register widths in code_search.sv
COEF_WIDTH = 11          # A32, B32, MU256: one bit a clock
TARGET_WIDTH = 23        # K32
ACC_WIDTH = 28           # target, signed
PRODUCT_WIDTH = 25       # 32 W while it is built, then 2k W


class ConstantsError(ValueError):
    pass


def round_half_up(value):
    return int(math.floor(value + 0.5))


def read_inputs(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ConstantsError(f"{path}: cannot read ({error.strerror})") from error
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ConstantsError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    if not isinstance(data, dict):
        raise ConstantsError(f"{path}: expected an object at the top level")

    inputs = {}
    for key in KEYS:
        entry = data.get(key)
        if not isinstance(entry, dict):
            raise ConstantsError(f"{path}: '{key}' missing or not an object with value and source")
        value = entry.get("value")
        source = entry.get("source")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConstantsError(f"{path}: '{key}.value' is not a finite number")
        if not isinstance(source, str) or not source.strip():
            raise ConstantsError(f"{path}: '{key}.source' is missing or empty")
        inputs[key] = (float(value), source.strip())
    return inputs


def register_ranges(c):
    """Least and greatest value of each register of code_search.sv over the
    count window and every code, from the window's corners. While the weights
    are built, the target's partial sums lie between its start less all of
    the A32 and B32 terms and its start plus all of the MU256 term."""
    corners = [(nmim, nmos) for nmim in (COUNT_MIN, COUNT_MAX) for nmos in (COUNT_MIN, COUNT_MAX)]
    start = 16 * c["K32"] + c["STEP0"]
    step = [c["MU256"] * nmim + c["STEP0"] for nmim, _ in corners]
    lowest = [start - 16 * (c["A32"] * nmim + c["B32"] * nmos) for nmim, nmos in corners]
    highest = [start + c["MU256"] * nmim for nmim, _ in corners]
    return {
        "step weight W": (min(step), max(step)),
        "target": (min(lowest), max(highest)),
        "product 2k W": (0, 2 * CODE_MAX * max(step)),
    }


def check_widths(c):
    for name, width in (("A32", COEF_WIDTH), ("B32", COEF_WIDTH), ("MU256", COEF_WIDTH),
                        ("K32", TARGET_WIDTH)):
        if c[name] >= 1 << width:
            raise ConstantsError(f"{name} = {c[name]} does not fit in {width} bits")
    ranges = register_ranges(c)
    low, high = ranges["target"]
    if low < -(1 << (ACC_WIDTH - 1)) or high >= 1 << (ACC_WIDTH - 1):
        raise ConstantsError(f"target spans {low} to {high}: not in {ACC_WIDTH} signed bits")
    # 32 W shares the register; it wraps while STEP0 < 0 is added and ends exact
    high = ranges["product 2k W"][1]
    if high >= 1 << PRODUCT_WIDTH:
        raise ConstantsError(f"product 2k W reaches {high}: not in {PRODUCT_WIDTH} bits")
    # the search needs a step that grows with k at every count
    low = ranges["step weight W"][0]
    if low <= 0:
        raise ConstantsError(f"step weight W = {low} at a count in the window: it must stay positive")


def compute(nmim0, nmos0, a, b, mu, k0):
    if not COUNT_MIN <= nmim0 <= COUNT_MAX or not COUNT_MIN <= nmos0 <= COUNT_MAX:
        raise ConstantsError(f"typical counts must lie in {COUNT_MIN} to {COUNT_MAX}")
    if a < 0 or b < 0:
        raise ConstantsError("a and b must not be negative")
    if not MU_MIN <= mu < MU_MAX:
        raise ConstantsError(f"mu must lie in {MU_MIN} to {MU_MAX}")
    if not 0 <= k0 <= CODE_MAX:
        raise ConstantsError(f"k0 must lie in 0 to {CODE_MAX}")

    a32 = round_half_up(32 * a)
    b32 = round_half_up(32 * b * nmim0 / nmos0)
    mu256 = round_half_up(256 * mu)
    # K32 and STEP0 from the rounded weights, so that the typical counts give
    # k0 and W = 256 Nmim0 exactly and each weight's rounding moves k* only
    # with the count's distance from typical
    constants = {
        "A32": a32,
        "B32": b32,
        "K32": round_half_up(32 * k0 * nmim0 + a32 * nmim0 + b32 * nmos0),
        "MU256": mu256,
        "STEP0": round_half_up((256 - mu256) * nmim0),
    }
    check_widths(constants)
    return constants


def render(inputs, constants, in_path):
    rule = "// " + "=" * 77
    lines = [
        rule,
        "// calib_constants_pkg.sv: calibration constants, generated",
        rule,
        f"// Generated by scripts/gen_constants.py from {in_path}.",
        "// Do not edit. Rerun `make package` (typical block runs, then this file) instead.",
        "//",
    ]
    for key in KEYS:
        value, source = inputs[key]
        lines.append(f"// {key:<6} = {value:<10g} {source}")
    lines += [
        "",
        "`timescale 1ns / 1ps",
        "",
        "package calib_constants_pkg;",
        "",
        "  // search weights, five fractional bits",
        f"  localparam int COEF_WIDTH   = {COEF_WIDTH};",
        f"  localparam int TARGET_WIDTH = {TARGET_WIDTH};",
        f"  localparam int A32          = {constants['A32']};",
        f"  localparam int B32          = {constants['B32']};",
        f"  localparam int K32          = {constants['K32']};",
        "",
        "  // step weight, eight fractional bits",
        f"  localparam int MU256        = {constants['MU256']};",
        f"  localparam int STEP0        = {constants['STEP0']};",
        "",
        "  // inputs, for testbenches",
        f"  localparam real NMIM0 = {inputs['nmim0'][0]!r};",
        f"  localparam real NMOS0 = {inputs['nmos0'][0]!r};",
        f"  localparam real A     = {inputs['a'][0]!r};",
        f"  localparam real B     = {inputs['b'][0]!r};",
        f"  localparam real MU    = {inputs['mu'][0]!r};",
        f"  localparam real K0    = {inputs['k0'][0]!r};",
        "",
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: gen_constants.py IN.json OUT.sv", file=sys.stderr)
        return 2
    in_path, out_path = argv[1], argv[2]
    try:
        inputs = read_inputs(in_path)
        constants = compute(*(inputs[key][0] for key in KEYS))
    except ConstantsError as error:
        print(f"gen_constants: {error}", file=sys.stderr)
        return 1
    Path(out_path).write_text(render(inputs, constants, in_path))
    print(" ".join(f"{name} = {value}" for name, value in constants.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
