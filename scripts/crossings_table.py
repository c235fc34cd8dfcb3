#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py: the specification's rows at every range crossing
# ==============================================================================
"""Reads a finished `signoff sim` run of the crossing configuration (its
folder, with the printed figures saved as figures.log) and writes a markdown
table of every figure that a row of signoff/toplark.toml judges, at every
crossing, each marked against the row's limits.

signoff prints one line a run, `BENCH CORNER: name=value, ...`, and ends a
long list with `and N more`: those figures are read from that run's own log.
A line that is not a figure line, a run voided by an error, a missing file,
or a figure that a row needs and no run gives is an error. Rows that no
crossing run gives a figure for (mismatch samples, benches outside the
crossing configuration) are listed as not judged here."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RUN_LOGS = ("run.log", "post.log", "command.log")
TRAILER = re.compile(r"^Not a sign-off\. ")
RUN_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
MORE = re.compile(r"^(.*) and (\d+) more$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER}))?$")
LOGGED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class CrossingsError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: list | None
    samples: int
    stretch: bool


@dataclass
class Run:
    bench: str
    corner: str
    figures: dict = field(default_factory=dict)   # name: [values]


# ---- configurations ----------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None


def load_rows(path, root=ROOT):
    """Rows of a configuration and its included limits (the limits' first),
    and the corners that the limits lock, by name."""
    own = read_toml(path)
    included = own.get("include", [])
    parts = [read_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
    parts.append(own)
    rows, corners = [], {}
    for data in parts:
        corners |= {corner["name"]: corner for corner in data.get("corner", [])}
        for spec in data.get("spec", []):
            try:
                name, figure = spec["name"], spec["figure"]
            except KeyError as error:
                raise CrossingsError(f"{path}: a [[spec]] row lacks {error.args[0]}") from None
            if "." not in figure or ("min" not in spec and "max" not in spec):
                raise CrossingsError(f"{path}: row {name} needs a BENCH.NAME figure and a limit")
            bench, figure = figure.split(".", 1)
            rows.append(Row(name, bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("corners"), int(spec.get("samples", 0)), bool(spec.get("stretch", False))))
    if not rows:
        raise CrossingsError(f"{path}: no [[spec]] row")
    return rows, corners


def load_crossings(path):
    data = read_toml(path)
    corners = {corner["name"]: corner for corner in data.get("corner", [])}
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not corners or not benches:
        raise CrossingsError(f"{path}: no [[corner]] or no [[bench]]")
    return corners, benches


# ---- the run -------------------------------------------------------------------------

def values_lines(path):
    """The lines of signoff's spec/values.csv below its header; signoff writes
    the file when the run has finished."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path}: missing (the run did not finish)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    return lines[1:]


def logged_figures(folder):
    """`name = number` lines of one run's logs."""
    logs = [folder / name for name in RUN_LOGS if (folder / name).is_file()]
    if not logs:
        raise CrossingsError(f"{folder}: no run log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LOGGED.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def read_run(folder):
    """Every run's figures, by bench and corner, from figures.log."""
    folder = Path(folder)
    values_lines(folder / "spec" / "values.csv")
    log = folder / "figures.log"
    if not log.is_file():
        raise CrossingsError(f"{log}: missing")
    runs = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or TRAILER.match(line):
            continue
        match = RUN_LINE.match(line)
        if not match:
            raise CrossingsError(f"{log}:{number}: not a figure line: {line[:80]!r}")
        run = Run(match.group(1), match.group(2))
        text, more = match.group(3), 0
        tail = MORE.match(text)
        if tail:
            text, more = tail.group(1), int(tail.group(2))
        for item in text.split(", "):
            printed = PRINTED.match(item)
            if not printed:
                raise CrossingsError(f"{log}:{number}: {run.bench} {run.corner}: cannot read {item[:80]!r}")
            values = [float(group) for group in printed.group(2, 3) if group is not None]
            run.figures.setdefault(printed.group(1), []).extend(values)
        if more:
            logged = logged_figures(folder / "spec" / run.bench / run.corner)
            for name, values in run.figures.items():
                if name in logged and not all(any(math.isclose(value, other, rel_tol=1e-3, abs_tol=1e-12)
                                                  for other in logged[name]) for value in values):
                    raise CrossingsError(f"{log}:{number}: {run.bench} {run.corner}: {name} differs from its log")
            for name, values in logged.items():
                run.figures.setdefault(name, values)
        if (run.bench, run.corner) in runs:
            raise CrossingsError(f"{log}:{number}: {run.bench} {run.corner} is there twice")
        runs[run.bench, run.corner] = run
    if not runs:
        raise CrossingsError(f"{log}: no figure line")
    return runs


# ---- judging ---------------------------------------------------------------------------

def judged_corners(row, crossings, locked):
    """Crossings at which a row is judged, or a reason why none. A row kept to
    some locked corners is judged at those of them that are crossings too, or
    else, when they share one MIM corner, at the crossings with that MIM corner."""
    if row.samples:
        return [], f"{row.samples} mismatch samples"
    if not row.corners:
        return list(crossings), ""
    named = [corner for corner in row.corners if corner in crossings]
    if named:
        return named, ""
    caps = {locked.get(corner, {}).get("cap") for corner in row.corners}
    if len(caps) == 1 and None not in caps:
        cap = caps.pop()
        return [name for name, corner in crossings.items() if corner.get("cap") == cap], f"MIM {cap}"
    return [], f"its corners ({', '.join(row.corners)}) are no crossings"


def judge(row, values):
    """(worst value, mark): the value furthest past, or nearest to, a limit."""
    if not values or not all(math.isfinite(value) for value in values):
        raise CrossingsError(f"row {row.name}: {row.bench}.{row.figure} is not a finite number")
    margins = []
    for value in values:
        margin = math.inf
        if row.low is not None:
            margin = min(margin, value - row.low)
        if row.high is not None:
            margin = min(margin, row.high - value)
        margins.append((margin, value))
    margin, worst = min(margins)
    if margin >= 0:
        return worst, "met"
    return worst, "stretch miss" if row.stretch else "MISS"


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    return f"at most {row.high:g}"


def build_table(rows, locked, crossings, benches, runs, configured=()):
    """Markdown lines and the number of misses. Benches of the crossing
    configuration that this run left out are named as such."""
    for bench in benches:
        for corner in crossings:
            if (bench, corner) not in runs:
                raise CrossingsError(f"no figure line for {bench} at {corner}")
    names = list(crossings)
    lines = ["# The specification's rows at the range crossings", "",
             f"Benches {', '.join(benches)} at {len(names)} crossings; a blank cell is a crossing "
             "that the row does not judge.", "",
             "| row | figure | limit | unit | " + " | ".join(names) + " |",
             "|---|---|---|---|" + "---|" * len(names)]
    skipped, misses = [], 0
    for row in rows:
        if row.bench not in benches:
            why = "was not run" if row.bench in configured else "has no crossing run"
            skipped.append(f"- {row.name} ({row.bench}.{row.figure}): bench {row.bench} {why}")
            continue
        where, why = judged_corners(row, crossings, locked)
        if not where:
            skipped.append(f"- {row.name} ({row.bench}.{row.figure}): {why}")
            continue
        cells = []
        for corner in names:
            if corner not in where:
                cells.append("")
                continue
            values = runs[row.bench, corner].figures.get(row.figure)
            if values is None:
                raise CrossingsError(f"row {row.name} needs {row.bench}.{row.figure} at {corner}; no line gives it")
            worst, mark = judge(row, values)
            misses += mark == "MISS"
            cells.append(f"{worst:.4g}" if mark == "met" else f"**{worst:.4g} {mark}**")
        label = row.name + (" (stretch)" if row.stretch else "") + (f" ({why})" if why else "")
        lines.append(f"| {label} | {row.bench}.{row.figure} | {limit_text(row)} | {row.unit} | "
                     + " | ".join(cells) + " |")
    lines += ["", f"Misses: {misses}.", ""]
    if skipped:
        lines += ["Not judged here:", ""] + skipped + [""]
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="folder of the signoff sim run, with figures.log")
    parser.add_argument("--config", default=str(ROOT / "signoff/toplark.toml"))
    parser.add_argument("--crossings", default=str(ROOT / "signoff/crossings/crossings.toml"))
    parser.add_argument("--benches", help="benches of the run, with commas; default every bench of --crossings")
    parser.add_argument("--corners", help="crossings of the run, with commas; default every corner of --crossings")
    parser.add_argument("--out", help="markdown file; default RUN/table.md")
    parser.add_argument("--root", default=str(ROOT), help="folder that --config's include is relative to")
    args = parser.parse_args(argv)
    try:
        rows, locked = load_rows(Path(args.config), Path(args.root))
        crossings, benches = load_crossings(Path(args.crossings))
        configured = list(benches)
        if args.benches:
            wanted = args.benches.split(",")
            unknown = [bench for bench in wanted if bench not in benches]
            if unknown:
                raise CrossingsError(f"benches {unknown} are not in {args.crossings}")
            benches = wanted
        if args.corners:
            unknown = [corner for corner in args.corners.split(",") if corner not in crossings]
            if unknown:
                raise CrossingsError(f"corners {unknown} are not in {args.crossings}")
            crossings = {name: crossings[name] for name in args.corners.split(",")}
        runs = read_run(args.run)
        lines, misses = build_table(rows, locked, crossings, benches, runs, configured)
    except CrossingsError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) if args.out else Path(args.run) / "table.md"
    out.write_text("\n".join(lines))
    print(f"crossings_table: {len(crossings)} crossings, {len(benches)} benches, {misses} misses; wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
