#!/usr/bin/env python3
# ==============================================================================
# datasheet.py: datasheet tables and plots from a sign-off run
# ==============================================================================
"""Usage: datasheet.py [BUILD] --run "NAME OF THE RUN"

BUILD is the sign-off build folder (default build/signoff). The run's name is
printed at the head of every generated part and under every plot."""

import argparse
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402

CONFIGS = {"toplark": "signoff/toplark.toml", "core": "signoff/core.toml", "timer": "signoff/timer.toml",
           "comparator": "signoff/comparator.toml", "biasmirror": "signoff/biasmirror.toml"}
DRAWN = ("core", "timer", "comparator", "biasmirror")
VALUES_HEADER = crossings_table.VALUES_HEADER
TYPICAL = "tt"
CENTRE_HZ = 4.0e9
BAND = 0.03
GAIN_CODES = (0, 16, 31)
LEVELS_V = (0.9, 1.3)
LOGIC_VDD = 1.8

# where each bench's figures come from
SOURCES = {
    "trim": "extracted blocks", "stab": "extracted blocks", "iip3": "extracted blocks",
    "timer": "extracted blocks", "comparator": "extracted blocks",
    "step": "extracted core", "wiring": "extracted core",
    "rf": "schematic lna and bank",
    "model": "model", "logic": "logic bench", "flow": "flow",
}

# figures read from run folders beside the rows
MODEL_UNTRACKED = ("untracked_ff", "junction_ff")
FLOW_POWER = "calibrate_power_uw"
AMPLIFY_POWER = "amplify_power_uw"

PLOT_INCHES = (6.4, 4.0)
PLOT_DPI = 100
CORNER_COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
                  "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


class DatasheetError(Exception):
    pass


# ---- configuration rows ------------------------------------------------------------

@dataclass
class Row:
    config: str
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    locked: bool


def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(config, path, root=ROOT):
    """Rows and corners (by name) of a configuration and its included
    limits, in the limits file's order first."""
    own = read_toml(path)
    included = own.get("include", [])
    parts = [(read_toml(root / name), True) for name in ([included] if isinstance(included, str) else included)]
    parts.append((own, False))

    rows, corners = [], {}
    for data, locked in parts:
        corners |= {corner["name"]: corner for corner in data.get("corner", [])}
        for spec in data.get("spec", []):
            try:
                name, figure, unit, about = spec["name"], spec["figure"], spec["unit"], spec["about"]
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[spec]] row lacks {error.args[0]}") from None
            if "." not in figure:
                raise DatasheetError(f"{path}: row {name}: figure {figure!r} is not BENCH.NAME")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {name} has no limit")
            bench, figure = figure.split(".", 1)
            if config == "toplark" and bench not in SOURCES:
                raise DatasheetError(f"{path}: row {name}: no source is known for bench {bench}")
            rows.append(Row(config, name, bench, figure, spec.get("min"), spec.get("max"), unit, about,
                            bool(spec.get("stretch", False)), locked))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return rows, corners


# ---- values.csv ------------------------------------------------------------------------

@dataclass
class Value:
    where: str
    value: float
    unit: str


def read_values(path):
    """Every value of signoff's spec/values.csv, by row, in the file's order."""
    try:
        lines = crossings_table.values_lines(path)
    except crossings_table.CrossingsError as error:
        raise DatasheetError(str(error)) from None
    values = {}
    for number, line in enumerate(lines, start=2):
        if len(line) != len(VALUES_HEADER) or not all(field.strip() for field in line[:4]):
            raise DatasheetError(f"{path}:{number}: unreadable line {','.join(line)!r}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text!r} is not a finite number")
        values.setdefault(name, []).append(Value(where, value, unit))
    return values


def margin(row, value):
    """Distance from the nearer limit, negative outside."""
    room = []
    if row.low is not None:
        room.append(value - row.low)
    if row.high is not None:
        room.append(row.high - value)
    return min(room)


def worst(row, values):
    """The value nearest its limit (or furthest past it) and where it was
    taken; on a tie the first in the file. `every` is true when all tie."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value")
    found = min(values, key=lambda item: margin(row, item.value))
    every = len(values) > 1 and all(item.value == found.value for item in values)
    return found.value, found.where, every


# ---- report.json ---------------------------------------------------------------------------

def read_report(path):
    """Items of the spec check by row, the stretch rows' verdicts from its
    notes, and the report's figures."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        figures = report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec check in the report ({error!r})") from None
    stretch = {}
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if found:
            stretch[found[1]] = found[2]
    return {"items": items, "stretch": stretch, "figures": figures, "checks": report["checks"]}


# ---- the rows as printed ---------------------------------------------------------------------

@dataclass
class Entry:
    row: Row
    typical: float | None
    worst: float | None
    where: str
    status: str
    pending: str


def entry(row, values, report):
    """One row of the table, its status as signoff judged it."""
    measured = values.get(row.name, [])
    for item in measured:
        if item.unit != row.unit:
            raise DatasheetError(f"row {row.name}: values.csv gives {item.unit!r}, the configuration {row.unit!r}")

    if row.stretch:
        verdict = report["stretch"].get(row.name)
        if verdict is None or not measured:
            raise DatasheetError(f"stretch row {row.name}: not measured or not judged in this run")
        status, pending = f"stretch, {'met' if verdict == 'met' else 'unmet'}", ""
    else:
        item = report["items"].get(row.name)
        if item is None:
            raise DatasheetError(f"row {row.name}: signoff's report does not judge it")
        pending = item.get("pending", "")
        if item["status"] == "pass" and measured:
            status = "met"
        elif item["status"] == "fail" and pending:
            status = "unmet, pending" if measured else "not measured, pending"
        elif item["status"] == "fail" and measured:
            status = "unmet"
        else:
            raise DatasheetError(f"row {row.name}: no value in values.csv, and signoff reports "
                                 f"{item['status']}: {item.get('text', '')}")

    if not measured:
        return Entry(row, None, None, "", status, pending)
    value, where, every = worst(row, measured)
    figures = report["figures"]
    judged = figures.get(f"spec.{row.name}", figures.get(f"spec.{row.name}.schematic"))
    if judged is None:
        raise DatasheetError(f"row {row.name}: report.json has no figure for it")
    if not math.isclose(judged, value, rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"row {row.name}: worst {value} from values.csv, {judged} in report.json")
    if every:
        where = "every sample" if all(" sample " in item.where for item in measured) else "every corner"
    typical = [item.value for item in measured if item.where == TYPICAL]
    return Entry(row, typical[0] if typical else None, value, where, status, pending)


def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g}"
    if row.low is not None:
        return f"at least {row.low:g}"
    return f"at most {row.high:g}"


def text(words):
    """Plain words as reStructuredText, markup characters escaped. A lone
    run of punctuation (a unit of %) would read as a section adornment."""
    escaped = re.sub(r"([\\`*|_])", r"\\\1", words)
    return "\\" + escaped if escaped == words and re.fullmatch(r"[^\w\s]+", words) else escaped


def named(run):
    return f"\u201c{text(run)}\u201d"


def source(row):
    if row.config != "toplark":
        return f"extracted {row.config} alone ({row.bench})"
    return f"{SOURCES[row.bench]} ({row.bench})"


# ---- generated reStructuredText -------------------------------------------------------------

def head(run=None):
    """The run is named by what it was (commit and configurations), never by
    the folder it was read from, which is a temporary clone in CI."""
    paths = list(CONFIGS.values())
    configs = ", ".join(paths[:-1]) + " and " + paths[-1]
    named_run = f" of the run \"{run}\"" if run else ""
    return f".. Generated by scripts/datasheet.py from signoff's results of {configs}{named_run}; do not edit.\n\n"


def list_table(widths, header, lines):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        for index, cell in enumerate(cells):
            out.append(f"   {'*' if index == 0 else ' '} - {cell}" if str(cell) else
                       f"   {'*' if index == 0 else ' '} -")
    return "\n".join(out) + "\n"


def rows_table(entries):
    lines = []
    for item in entries:
        lines.append([f"``{item.row.name}``", text(item.row.about), limit(item.row), text(item.row.unit),
                      number(item.typical), number(item.worst), item.where, source(item.row), item.status])
    return list_table((11, 32, 10, 5, 7, 7, 9, 10, 9),
                      ["row", "parameter", "limit", "unit", "typical", "worst", "at", "source", "status"], lines)


def rows_part(build, run, entries):
    """Section 5: the specification's rows, the design's own rows and the core's."""
    groups = [
        ("The specification's rows, as locked, are given in the following table.",
         [item for item in entries if item.row.config == "toplark" and item.row.locked]),
        ("The design's own rows, which hold the design-review findings, are given in the following table.",
         [item for item in entries if item.row.config == "toplark" and not item.row.locked]),
        ("The drawn blocks' rows, each judged in the block's own configuration, are given in the following "
         "table.",
         [item for item in entries if item.row.config in DRAWN]),
    ]
    out = [head(run), f".. |run| replace:: {text(run)}\n\n",
           "The figures are read from signoff's ``spec/values.csv`` and ``report.json`` of both "
           "configurations, and the status is signoff's. Typical is the value at tt. Worst is the value "
           "nearest its limit, or furthest past it, over every corner or sample of the row.\n\n"]
    for sentence, group in groups:
        out += [sentence + "\n\n", rows_table(group), "\n"]
    waiting = [item for item in entries if item.pending]
    if waiting:
        out.append("The rows on the pending list stand there for the following reasons.\n\n")
        out.append(list_table((14, 86), ["row", "reason on the pending list"],
                              [[f"``{item.row.name}``", text(item.pending)] for item in waiting]))
    return "".join(out)


# ---- run folders ------------------------------------------------------------------------

def printed(path, names):
    """Figures that a bench printed as "name = number", the last of each."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", path.read_text()):
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise DatasheetError(f"{path}: no figure {name}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {found[name]!r} is not a number") from None
    return figures


def bench_folder(build, bench, corner):
    folder = build / "toplark" / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: missing")
    return folder


def timing_part(build, run, corners):
    """Section 4: the counts, the code and the calibration's length."""
    names = ("n_mim", "n_mos", "code", "code_best", "t_done_us", "cal_done")
    lines = []
    for corner in corners:
        figures = printed(bench_folder(build, "trim", corner) / "command.log", names)
        lines.append([corner, f"{figures['n_mim']:.1f}", f"{figures['n_mos']:.1f}", f"{figures['code']:.0f}",
                      f"{figures['code_best']:.0f}", f"{figures['t_done_us']:.1f}",
                      "yes" if figures["cal_done"] == 1 else "no"])
    return (head()
            + f"In the run {named(run)}, the trim bench's closed loop on the extracted blocks gave the counts, "
              "codes and calibration times in the following table. A count is in half clock periods (10 ns), "
              "and the time runs from the start of the transient to DONE.\n\n"
            + list_table((12, 14, 14, 10, 12, 18, 12),
                         ["corner", "MIM count", "MOS count", "code", "best code", "DONE after (us)", "done"],
                         lines))


def floor_part(build, run, corners, model_run):
    """Section 6: the junctions at OUT and the code that neither reference sees."""
    junction = {corner: printed(bench_folder(build, "rf", corner) / "post.log",
                                ("cj_ff", "ctank_ff", "cj_share_pct")) for corner in corners}
    loop = {corner: printed(bench_folder(build, "trim", corner) / "command.log",
                            ("k_true", "k_counts", "untracked_lsb")) for corner in corners}
    if TYPICAL not in junction:
        raise DatasheetError(f"no {TYPICAL} corner to refer the junction spread to")
    model = {}
    if model_run:
        model = {corner: printed(bench_folder(build, "model", corner) / "command.log", MODEL_UNTRACKED)
                 for corner in corners}

    header = ["corner", "junctions at OUT (fF)", "against tt (fF)", "share of the tank (%)",
              "best code k_true", "code of the counts", "counts less best (LSB)"]
    widths = [12, 14, 12, 12, 13, 13, 14]
    if model:
        header += ["untracked, model fit (fF)", "of it, less wiring (fF)"]
        widths += [13, 13]
    lines = []
    for corner in corners:
        cells = [corner, f"{junction[corner]['cj_ff']:.2f}",
                 f"{junction[corner]['cj_ff'] - junction[TYPICAL]['cj_ff']:+.2f}",
                 f"{junction[corner]['cj_share_pct']:.2f}", f"{loop[corner]['k_true']:.2f}",
                 f"{loop[corner]['k_counts']:.2f}", f"{loop[corner]['k_counts'] - loop[corner]['k_true']:+.2f}"]
        if model:
            cells += [f"{model[corner][name]:.2f}" for name in MODEL_UNTRACKED]
        lines.append(cells)

    out = [head(),
           f"The junction capacitance at OUT and the untracked part of the code at each corner of the run "
           f"{named(run)} are given in the following table. The junctions are read from the rf bench (schematic lna and "
           "bank at code 16, whose tank lacks the extracted core's wiring on OUT). The codes are the trim "
           "bench's, on the extracted blocks. k_true is the code, as a real number, at which the gain peak "
           "crosses 4.0 GHz, and the code of the counts is the one that the logic's arithmetic gives "
           "before rounding.\n\n",
           list_table(widths, header, lines)]
    if model:
        out.append("\nThe last two columns are the model bench's fit at each corner. The first is the tank "
                   "capacitance that neither reference follows, and the second is that capacitance less the "
                   "extracted wiring on OUT. It holds more than the junctions of the first column, because "
                   "each off slice adds its MIM unit in series with its drain, about as much as the drain, "
                   "and the cascode's output. It moves mostly with the junctions.\n")
    else:
        out.append("\nThe model bench was not part of this run, so its fit of the untracked capacitance at "
                   "each corner is not given.\n")
    return "".join(out)


MARGIN_FIGURES = ("code", "code_best", "k_true", "k_logic", "code_margin_lsb", "step_pct")


def margin_line(name, figures):
    return [name, f"{figures['code']:.0f}", f"{figures['code_best']:.0f}", f"{figures['k_true']:.2f}",
            f"{figures['k_logic']:.2f}", f"{figures['code_margin_lsb']:.2f}", f"{figures['step_pct']:.3f}"]


def crossing_figures(folder, names):
    """The trim bench's figures at every crossing of a make crossings run."""
    try:
        runs = crossings_table.read_run(folder)
        crossings, _ = crossings_table.load_crossings(ROOT / "signoff/crossings/crossings.toml")
    except crossings_table.CrossingsError as error:
        raise DatasheetError(str(error)) from None
    figures = {}
    for crossing in crossings:
        run = runs.get(("trim", crossing))
        if run is None:
            raise DatasheetError(f"{folder}: no trim run at the crossing {crossing}")
        missing = [name for name in names if not run.figures.get(name)]
        if missing:
            raise DatasheetError(f"{folder}: trim at {crossing}: no figure {', '.join(missing)}")
        figures[crossing] = {name: run.figures[name][-1] for name in names}
    return figures


def margin_part(build, run, corners, crossings=None, crossings_run=None):
    """Section 6: the code's margin at every corner and crossing."""
    lines = [margin_line(corner, printed(bench_folder(build, "trim", corner) / "command.log", MARGIN_FIGURES))
             for corner in corners]
    header = ["corner", "code", "best code", "k_true", "code of the logic's counts", "margin (LSB)",
              "step at the code (%)"]
    widths = [22, 8, 9, 10, 16, 11, 12]
    out = [head(),
           "The code's margin is one less the distance between k_true and the code, before rounding, that the "
           "logic's own counts give (read from CMP's edges on the clock, so the comparator and the counts' "
           "quantisation are in it). A margin above zero keeps the code within 1 LSB of the best-centring code. "
           f"The closed loop of the run {named(run)} gave the margins at the locked corners in the following "
           "table.\n\n",
           list_table(widths, header, lines)]
    if crossings:
        found = crossing_figures(Path(crossings), MARGIN_FIGURES)
        out += [f"\nThe closed loop of the run {named(crossings_run)} (make crossings) gave the margins at the "
                "crossings of the specification's ranges in the following table.\n\n",
                list_table(widths, ["crossing", *header[1:]], [margin_line(name, found[name]) for name in found])]
    else:
        out.append("\nThe crossings of the specification's ranges were not part of this run, so their margins "
                   "are not given here.\n")
    return "".join(out)


def supply_part(build, run, entries, flow_run):
    """Section 8: amplify-mode current and the logic's estimate."""
    idd = next((item for item in entries if item.row.name == "idd_amp"), None)
    if idd is None or idd.typical is None:
        raise DatasheetError("no idd_amp value at tt")
    lines = [["analog supply VDD, amplify mode", f"{number(idd.typical)} mA",
              "trim bench, extracted blocks, transient after calibration at tt"]]
    out = [head(), f"The supply figures of the run {named(run)} are given in the following table.\n\n"]
    if flow_run:
        logs = sorted((build / "toplark" / "spec" / "flow").glob("*/command.log"))
        if not logs:
            raise DatasheetError(f"{build}/toplark/spec/flow: no command.log")
        power = printed(logs[0], (FLOW_POWER, AMPLIFY_POWER))
        logic_ma = power[AMPLIFY_POWER] / LOGIC_VDD / 1e3
        lines.append(["calibration logic VDDD, calibrating, estimate", f"{number(power[FLOW_POWER])} uW",
                      "the flow's power report at its fast corner (ff, -40 C, 1.95 V) with the routed netlist's "
                      "own activity from the reset's release to DONE (a gate-level run of the typical "
                      "calibration around the model)"])
        lines.append(["calibration logic VDDD, amplify mode, estimate", f"{number(power[AMPLIFY_POWER])} uW",
                      "the same report with the activity of 10 us of amplify mode after DONE, the counters, search "
                      "and state stopped on the clock gate"])
        lines.append(["analog and logic, amplify mode, estimate", f"{number(idd.typical + logic_ma)} mA",
                      f"the logic's amplify-mode power over {LOGIC_VDD:g} V; the fast corner's power makes it an "
                      "upper estimate"])
    out.append(list_table((34, 16, 50), ["supply", "current or power", "source"], lines))
    if not flow_run:
        out.append("\nThe logic's flow was not part of this run, so its power estimate is not given.\n")
    return "".join(out)


def layout_part(build, run):
    """Section 9: area, DRC and LVS of each drawn block."""
    lines = []
    for cell in DRAWN:
        report = read_report(build / cell / "report.json")
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"{build}/{cell}/report.json: no {cell}.area_um2")
        results = []
        for check in ("drc", "lvs"):
            items = report["checks"].get(check, {}).get("items", [])
            if not items:
                raise DatasheetError(f"{build}/{cell}/report.json: no {check} item")
            results.append("; ".join(f"{item['status']}, {text(item.get('text', ''))}" for item in items))
        lines.append([f"``{cell}``", f"{area:.0f} um\\ :sup:`2`", *results])
    return (head() + f"The drawn blocks' sign-off, each in its own configuration, in the run {named(run)} gave the "
            "figures in the following table.\n\n"
            + list_table((14, 14, 30, 42), ["block", "area", "DRC", "LVS"], lines))


# ---- plots ------------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(plt, run):
    fig, axes = plt.subplots(figsize=PLOT_INCHES, dpi=PLOT_DPI)
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    return fig, axes


def save(plt, fig, path):
    fig.savefig(path, dpi=PLOT_DPI)
    plt.close(fig)


def gain_db(table, emf=None):
    voltage = 2 * rfmeas.column(table, "v(mixg)")
    if emf is not None:
        voltage = voltage / rfmeas.column(table, emf)
    return rfmeas.db20(voltage)


def band(axes):
    axes.axvspan(CENTRE_HZ * (1 - BAND) / 1e9, CENTRE_HZ * (1 + BAND) / 1e9, color="0.9", zorder=0)
    axes.axvline(CENTRE_HZ / 1e9, color="0.6", linewidth=0.8, zorder=0)


def plot_codes(build, run, path):
    folder = bench_folder(build, "trim", TYPICAL)
    deck = folder / "sweep.sp"
    if not deck.is_file() or not re.search(r"(?mi)^vemf\s+emf\s+0\s+dc\s+0\s+ac\s+1\s*$", deck.read_text()):
        raise DatasheetError(f"{deck}: missing, or its EMF is not ac 1, so the sweep's gain is unknown")
    plt = pyplot()
    fig, axes = figure(plt, run)
    band(axes)
    for code in GAIN_CODES:
        table = rfmeas.read_table(folder / "sweep" / f"code{code:02d}.txt")
        axes.plot(rfmeas.column(table, "frequency") / 1e9, gain_db(table), label=f"code {code}")
    axes.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title="Gain at codes 0, 16 and 31, tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path)


def plot_corners(build, run, corners, path):
    plt = pyplot()
    fig, axes = figure(plt, run)
    band(axes)
    for corner in corners:
        folder = bench_folder(build, "trim", corner)
        code = printed(folder / "command.log", ("code",))["code"]
        table = rfmeas.read_table(folder / "ac" / "ac.txt")
        freq = rfmeas.column(table, "frequency")
        shown = (freq >= 2.5e9) & (freq <= 6e9)
        axes.plot(freq[shown] / 1e9, gain_db(table, "v(emf)")[shown], color=CORNER_COLOURS.get(corner),
                  label=f"{corner}, code {code:.0f}")
    axes.set(xlabel="frequency (GHz)", ylabel="gain (dB)", title="Gain after trim at each corner")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path)


def plot_noise(run, entries, values, corners, path):
    rows = {item.row.name: item for item in entries}
    if "nf_4g" not in rows:
        raise DatasheetError("no row nf_4g")
    row = rows["nf_4g"].row
    stretch = rows.get("nf_4g_stretch")
    plt = pyplot()
    fig, axes = figure(plt, run)
    levels = []
    for corner in corners:
        found = [item.value for item in values.get("nf_4g", []) if item.where == corner]
        if len(found) != 1:
            raise DatasheetError(f"nf_4g: {len(found)} values at {corner}")
        levels.append(found[0])
    bars = axes.bar(corners, levels, color=[CORNER_COLOURS.get(corner, "0.5") for corner in corners])
    axes.bar_label(bars, fmt="%.2f", fontsize=8)
    axes.axhline(row.high, color="tab:red", linestyle="--", linewidth=1, label=f"limit {row.high:g} dB")
    if stretch is not None:
        axes.axhline(stretch.row.high, color="tab:green", linestyle=":", linewidth=1,
                     label=f"stretch {stretch.row.high:g} dB")
    axes.set(ylabel="noise figure at 4.0 GHz (dB)", title="Noise figure after trim, from .noise",
             ylim=(0, row.high * 1.15))
    axes.legend(fontsize=8, loc="upper left")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path)


def plot_loop(build, run, vdd, path):
    """The calibration transient at tt, or a note when the run wrote none."""
    table_path = bench_folder(build, "trim", TYPICAL) / "loop.txt"
    if not table_path.is_file():
        return f"this run's trim bench wrote no {table_path.relative_to(build)}"
    table = rfmeas.read_table(table_path)
    time = rfmeas.column(table, "time") * 1e6
    plt = pyplot()
    fig, (ramp, bits) = plt.subplots(2, 1, sharex=True, figsize=PLOT_INCHES, dpi=PLOT_DPI,
                                     gridspec_kw={"height_ratios": (3, 2)})
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    voltage = rfmeas.column(table, "v(xtop.ramp)")
    ramp.plot(time, voltage, color="tab:blue", linewidth=0.8)
    ramp.set_ylim(min(0, voltage.min()) - 0.05, max(voltage.max(), *LEVELS_V) + 0.2)
    for level, label in zip(LEVELS_V, ("VL", "VH")):
        ramp.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
        ramp.text(time[-1], level, label, ha="right", va="bottom", fontsize=8, color="0.4")
    ramp.set(ylabel="RAMP (V)", title="Calibration at tt")
    ramp.grid(alpha=0.3)

    # logic levels over the corner's supply, stacked
    names = ["DONE", "B4", "B3", "B2", "B1", "B0"]
    for offset, name in enumerate(names):
        bits.plot(time, offset * 1.5 + rfmeas.column(table, f"v({name.lower()})") / vdd, color="black",
                  linewidth=0.8)
    bits.set_yticks([offset * 1.5 + 0.5 for offset in range(len(names))], names, fontsize=8)
    bits.set(xlabel="time (us)", ylim=(-0.5, len(names) * 1.5))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(plt, fig, path)
    return None


PLOTS = [
    ("datasheet_gain_codes.png", "Gain (the mixer input over half the source EMF) at codes 0, 16 and 31 at tt, "
                                 "from the trim bench's code sweep on the extracted blocks. The shaded band is "
                                 "4.0 GHz within 3%."),
    ("datasheet_gain_corners.png", "Gain after trim at each corner, at the code that the closed loop picked, "
                                   "from the trim bench's AC run on the extracted blocks."),
    ("datasheet_nf.png", "Noise figure at 4.0 GHz after trim at each corner, from the trim bench's .noise run "
                         "on the extracted blocks, against the limit and the stretch row."),
    ("datasheet_calibration.png", "The calibration transient at tt: RAMP against the two levels, then DONE "
                                  "and the code bits, from the trim bench's closed loop on the extracted blocks."),
]


def plots_part(build, run, skipped):
    out = [head(), f"The plots below are drawn from the bench folders of the run {named(run)}.\n\n"]
    for name, caption in PLOTS:
        if name in skipped:
            out.append(f"The calibration transient is not plotted, because {text(skipped[name])}.\n\n")
            continue
        out.append(f".. figure:: {name}\n   :width: 640\n\n   {caption} Run {named(run)}.\n\n")
    return "".join(out)


# ---- main --------------------------------------------------------------------------------------

def generate(build, run, doc, root=ROOT, crossings=None, crossings_run=None):
    """Every part into a scratch folder first, so that a failure leaves the
    datasheet's earlier parts as they were."""
    build, doc = Path(build), Path(doc)
    if not build.is_dir():
        raise DatasheetError(f"{build}: no such build folder")
    entries, corners, values = [], None, {}
    for config, path in CONFIGS.items():
        rows, found = load_config(config, root / path, root)
        corners = corners or found
        if TYPICAL not in corners:
            raise DatasheetError(f"{path}: no corner {TYPICAL}")
        values[config] = read_values(build / config / "spec" / "values.csv")
        report = read_report(build / config / "report.json")
        strays = sorted(set(values[config]) - {row.name for row in rows})
        if strays:
            raise DatasheetError(f"{build}/{config}/spec/values.csv: rows {', '.join(strays)} are in no configuration")
        entries += [entry(row, values[config], report) for row in rows]

    measured = {item.row.name for item in entries if item.worst is not None}
    model_run = "model_fc" in measured
    flow_run = {"flow_setup", "flow_hold", "flow_violations"} & measured

    parts = {
        "datasheet_rows.rst": rows_part(build, run, entries),
        "datasheet_timing.rst": timing_part(build, run, list(corners)),
        "datasheet_floor.rst": floor_part(build, run, list(corners), model_run),
        "datasheet_margin.rst": margin_part(build, run, list(corners), crossings, crossings_run),
        "datasheet_supply.rst": supply_part(build, run, entries, bool(flow_run)),
        "datasheet_layout.rst": layout_part(build, run),
    }

    skipped = {}
    with tempfile.TemporaryDirectory(dir=doc) as scratch:
        scratch = Path(scratch)
        plot_codes(build, run, scratch / "datasheet_gain_codes.png")
        plot_corners(build, run, list(corners), scratch / "datasheet_gain_corners.png")
        plot_noise(run, entries, values["toplark"], list(corners), scratch / "datasheet_nf.png")
        note = plot_loop(build, run, float(corners[TYPICAL]["vdd"]), scratch / "datasheet_calibration.png")
        if note:
            skipped["datasheet_calibration.png"] = note
            print(f"note: the calibration transient is not plotted, because {note}")
        parts["datasheet_plots.rst"] = plots_part(build, run, skipped)
        for name, content in parts.items():
            (scratch / name).write_text(content)

        for name in skipped:
            (doc / name).unlink(missing_ok=True)
        for made in scratch.iterdir():
            os.replace(made, doc / made.name)
    return entries, skipped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from a sign-off build folder.")
    parser.add_argument("build", nargs="?", default="build/signoff")
    parser.add_argument("--run", required=True, help="the run's name, printed with every figure")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of the generated parts")
    parser.add_argument("--crossings", help="folder of a make crossings run, for the margins at the crossings")
    parser.add_argument("--crossings-run", help="that run's name")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    if bool(args.crossings) != bool(args.crossings_run and args.crossings_run.strip()):
        parser.error("--crossings and --crossings-run go together")
    try:
        entries, _ = generate(args.build, args.run.strip(), Path(args.doc), crossings=args.crossings,
                              crossings_run=args.crossings_run and args.crossings_run.strip())
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    waiting = sum(1 for item in entries if item.pending)
    print(f"datasheet.py: {len(entries)} rows from {args.build}, {waiting} on the pending list")
    return 0


if __name__ == "__main__":
    sys.exit(main())
