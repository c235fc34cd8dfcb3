#!/usr/bin/env python3
# ==============================================================================
# model_sweep_plot.py: code and centre error over the spread grid
# ==============================================================================
"""Draws the model sweep's record (code error and centre error over the MIM
and MOS-gate spreads) with its failed points marked. A record that is
incomplete or unreadable is an error; failed points make it exit non-zero
once the picture is written."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from logic import SWEEP_COLUMNS  # noqa: E402

WHOLE_COLUMNS = {"count_mim", "count_mos", "err", "code", "best_code", "code_error_lsb", "failures"}
TEXT_COLUMNS = {"failed_checks"}


class SweepError(Exception):
    pass


def read_sweep(path):
    """Columns of the record by name, and the grid's MIM and MOS spreads."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise SweepError(f"{path}: first line is not the generator's comment")
    if len(lines) < 2 or lines[1].split(",") != SWEEP_COLUMNS:
        raise SweepError(f"{path}: header is not {','.join(SWEEP_COLUMNS)}")

    table = {name: [] for name in SWEEP_COLUMNS}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(SWEEP_COLUMNS):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, want {len(SWEEP_COLUMNS)}")
        for name, text in zip(SWEEP_COLUMNS, fields):
            if name in TEXT_COLUMNS:
                table[name].append(text)
                continue
            try:
                value = int(text) if name in WHOLE_COLUMNS else float(text)
            except ValueError:
                raise SweepError(f"{path}:{number}: {name} '{text}' is not a number") from None
            if not math.isfinite(value):
                raise SweepError(f"{path}:{number}: {name} is {text}")
            table[name].append(value)
    if not table["failures"]:
        raise SweepError(f"{path}: no points")

    if any((count > 0) != bool(names) for count, names in zip(table["failures"],
                                                               table["failed_checks"])):
        raise SweepError(f"{path}: failures and failed_checks disagree")
    table = {name: np.array(values) for name, values in table.items()}
    mim = np.unique(table["mim_spread_pct"])
    mos = np.unique(table["mos_spread_pct"])
    pairs = set(zip(table["mim_spread_pct"], table["mos_spread_pct"]))
    if len(pairs) != len(table["failures"]) or len(pairs) != len(mim) * len(mos):
        raise SweepError(f"{path}: {len(table['failures'])} points do not fill a "
                         f"{len(mim)} by {len(mos)} grid once")
    return table, mim, mos


def grid(table, name, mim, mos):
    """One column as a MOS-by-MIM array."""
    values = np.full((len(mos), len(mim)), np.nan)
    for m, s, value in zip(table["mim_spread_pct"], table["mos_spread_pct"], table[name]):
        values[np.searchsorted(mos, s), np.searchsorted(mim, m)] = value
    return values


def draw(table, mim, mos, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    failed = table["failures"] > 0
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), dpi=100, constrained_layout=True)
    panels = [
        ("code_error_lsb", "code error (LSB)", "RdBu_r", 2.5),
        ("centre_error_pct", "centre error at the code picked (% of 4.0 GHz)", "RdBu_r",
         max(3.0, float(np.max(np.abs(table["centre_error_pct"]))))),
    ]
    for axis, (name, title, colours, span) in zip(axes, panels):
        image = axis.pcolormesh(mim, mos, grid(table, name, mim, mos), cmap=colours,
                                vmin=-span, vmax=span, shading="nearest")
        figure.colorbar(image, ax=axis)
        if failed.any():
            axis.plot(table["mim_spread_pct"][failed], table["mos_spread_pct"][failed], "kx",
                      markersize=4, label="failed check")
            axis.legend(loc="upper right", fontsize=7)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("MIM spread (%)")
        axis.set_ylabel("MOS-gate spread (%)")
    figure.suptitle(f"calib_logic around the model, {len(failed)} points, "
                    f"{int(failed.sum())} with a failed check", fontsize=10)
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: model_sweep_plot.py SWEEP.csv PLOT.png", file=sys.stderr)
        return 2
    try:
        table, mim, mos = read_sweep(argv[1])
    except SweepError as error:
        print(f"model_sweep_plot: {error}", file=sys.stderr)
        return 1
    draw(table, mim, mos, argv[2])

    failed = int(np.sum(table["failures"] > 0))
    print(f"points = {len(table['failures'])}")
    print(f"failed_points = {failed}")
    print(f"code_error_max_lsb = {int(np.max(np.abs(table['code_error_lsb'])))}")
    print(f"centre_error_max_pct = {float(np.max(np.abs(table['centre_error_pct']))):.3f}")
    if failed:
        print(f"model_sweep_plot: {failed} points with failed checks, recorded in {argv[1]}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
