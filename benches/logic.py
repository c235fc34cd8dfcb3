#!/usr/bin/env python3
# ==============================================================================
# logic.py: calibration logic benches in Icarus, with their figures
# ==============================================================================
"""Command bench of the calibration logic: the closed loop around the model
and the reset test, in Icarus. A compile or run that fails, or a figure that
is missing or unreadable, is an error, never a zero."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

LOOP_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"

SWEEP_COLUMNS = ["mim_spread_pct", "mos_spread_pct", "count_mim", "count_mos", "err", "code",
                 "best_code", "best_code_continuous", "code_error_lsb", "centre_error_pct",
                 "failures", "failed_checks"]


class BenchError(Exception):
    pass


# ---- sources ------------------------------------------------------------------

def sources(folder, package):
    """The package first, then the folder's other files in name order (as the Makefile)."""
    first = ROOT / folder / package
    if not first.is_file():
        raise BenchError(f"missing {first.relative_to(ROOT)}")
    rest = sorted(path for path in (ROOT / folder).glob("*.sv") if path.name != package)
    return [first] + rest


def rtl_sources():
    return sources("rtl", "calib_constants_pkg.sv")


def model_sources():
    return sources("model", "model_params_pkg.sv")


# ---- compile and run ----------------------------------------------------------

def run(command, log=None):
    """Output and errors of a command, also written to log. Non-zero exit is an error."""
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from error
    if log is not None:
        Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-20:])
        raise BenchError(f"{Path(str(command[0])).name} {Path(str(command[-1])).name} "
                         f"exited with {result.returncode}\n{tail}")
    return result.stdout + result.stderr


def compile_bench(top, files, image):
    for path in files:
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    run([IVERILOG, "-g2012", "-s", top, "-o", image, *files])


# ---- figures ------------------------------------------------------------------

def figure(text, name):
    """The whole number printed once as `name = N`."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name + " ")
             or line.strip().startswith(name + "=")]
    if not lines:
        raise BenchError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(re.escape(name) + r" = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable line '{lines[0]}'")
    return int(match.group(1))


def check_clean(text, bench):
    """Icarus reports a run-time error and carries on: such a run is not read."""
    errors = [line for line in text.splitlines() if re.match(r"(ERROR|FATAL|VVP error)", line)]
    if errors:
        raise BenchError(f"{bench}: {errors[0]}")
    return text


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


def check_sweep(path, points):
    """The sweep's record: a comment naming its generator, the header, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise BenchError(f"{path}: first line is not the generator's comment")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != SWEEP_COLUMNS:
        raise BenchError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")
    if len(rows) - 1 != points:
        raise BenchError(f"{path}: {len(rows) - 1} rows for {points} points")
    return len(rows) - 1


# ---- benches ------------------------------------------------------------------

def workspace():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def loop_bench(folder, plusargs):
    image = folder / "logic_tb.vvp"
    compile_bench("logic_tb", [*rtl_sources(), *model_sources(), LOOP_BENCH], image)
    return check_clean(run([VVP, "-n", image, *plusargs], log=folder / "logic_tb.log"),
                       "logic_tb")


def reset_bench(folder):
    image = folder / "logic_reset_tb.vvp"
    compile_bench("logic_reset_tb", [*rtl_sources(), RESET_BENCH], image)
    return check_clean(run([VVP, "-n", image], log=folder / "logic_reset_tb.log"),
                       "logic_reset_tb")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sweep", metavar="CSV", help="finer grid, loop alone, written to CSV")
    parser.add_argument("--mim-points", type=int, default=49, help="sweep: MIM spread points")
    parser.add_argument("--mos-points", type=int, default=41, help="sweep: MOS spread points")
    options = parser.parse_args(argv)

    try:
        folder = workspace()
        if options.sweep:
            folder = folder / "sweep"
            folder.mkdir(exist_ok=True)
            record = Path(options.sweep).resolve()
            record.parent.mkdir(parents=True, exist_ok=True)
            if record.exists():
                record.unlink()
            text = loop_bench(folder, ["+grid_only", f"+csv={record}",
                                       f"+mim_points={options.mim_points}",
                                       f"+mos_points={options.mos_points}"])
            failures = figure(text, "failures")
            check_sweep(record, options.mim_points * options.mos_points)
            for line in failure_lines(text):
                print(line, file=sys.stderr)
            print(f"failures = {failures}")
            return 0

        loop_text = loop_bench(folder, [])
        reset_text = reset_bench(folder)
        failures = figure(loop_text, "failures")
        reset_unknown = figure(reset_text, "reset_unknown")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failure_lines(loop_text) + failure_lines(reset_text):
        print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
