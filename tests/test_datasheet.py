# ==============================================================================
# test_datasheet.py: datasheet rows from a values table of known answers
# ==============================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture(scope="module")
def rows():
    found, corners = datasheet.load_config("toplark", CASES / "datasheet_config.toml")
    assert list(corners) == ["tt", "ss_hot", "ff_cold"]
    return {row.name: row for row in found}


@pytest.fixture(scope="module")
def report():
    return datasheet.read_report(CASES / "datasheet_report.json")


@pytest.fixture
def values():
    return datasheet.read_values(CASES / "datasheet_values.csv")


def entry(rows, values, report, name):
    return datasheet.entry(rows[name], values, report)


# ---- worst and its corner, both orders ------------------------------------------

@pytest.mark.parametrize("name, value, where", [
    ("peak", 4.101, "ff_cold"),             # 0.019 from the top, not 0.098 from the bottom
    ("peak_reversed", 4.101, "ff_cold"),
    ("peak_low", 3.900, "ss_hot"),           # 0.02 from the bottom, not 0.03 from the top
    ("gain", 22.41, "ss_hot"),
    ("gain_reversed", 22.41, "ss_hot"),
    ("noise", 2.75, "ss_hot"),
    ("noise_reversed", 2.75, "ss_hot"),
])
def test_worst_and_corner(rows, values, report, name, value, where):
    found = entry(rows, values, report, name)
    assert (found.worst, found.where, found.status) == (value, where, "met")
    assert found.typical == {"peak": 4.003, "gain": 24.11, "noise": 2.15}[name.split("_")[0]]


def test_equal_samples_read_every_sample(rows, values, report):
    found = entry(rows, values, report, "mismatch")
    assert (found.worst, found.where, found.typical) == (0.0, "every sample", None)


def test_status_of_pending_and_stretch_rows(rows, values, report):
    assert entry(rows, values, report, "junction_share").status == "unmet, pending"
    assert entry(rows, values, report, "model_fc").status == "not measured, pending"
    assert entry(rows, values, report, "noise_stretch").status == "stretch, unmet"
    assert not rows["junction_share"].locked and rows["peak"].locked


# ---- inputs that must fail -------------------------------------------------------

def test_missing_row_fails(rows, values, report):
    del values["gain"]
    with pytest.raises(DatasheetError, match="gain"):
        entry(rows, values, report, "gain")


def test_missing_stretch_row_fails(rows, values, report):
    del values["noise_stretch"]
    with pytest.raises(DatasheetError, match="noise_stretch"):
        entry(rows, values, report, "noise_stretch")


@pytest.mark.parametrize("line", [
    "gain,tt,24.1x,dB,schematic",
    "gain,tt,24.1,dB",
    "gain,tt,nan,dB,schematic",
    "gain,,24.1,dB,schematic",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=":32:"):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value,unit\n" + "gain,tt,24.1,dB\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_unit_and_report_disagreement_fail(rows, values, report):
    values["gain"][0].unit = "V"
    with pytest.raises(DatasheetError, match="dB"):
        entry(rows, values, report, "gain")
    changed = json.loads(json.dumps(report))
    changed["figures"]["spec.noise"] = 2.15
    with pytest.raises(DatasheetError, match="report.json"):
        entry(rows, values, changed, "noise")


# ---- calibration plot ----------------------------------------------------------------

def loop_table(path):
    time = np.linspace(0, 30e-6, 301)
    ramp = np.clip(np.mod(time, 15e-6) / 10e-6, 0, 1.4)
    done = np.where(time > 26e-6, 1.8, 0.0)
    bits = [np.where(time > 26e-6, 1.8 * ((12 >> bit) & 1), 0.0) for bit in range(5)]
    header = ["time", "v(xtop.ramp)", "v(done)", *[f"v(b{bit})" for bit in range(5)]]
    rows = np.column_stack([time, ramp, done, *bits])
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_calibration_plot_or_its_note(tmp_path):
    build = tmp_path / "signoff"
    folder = build / "toplark/spec/trim/tt"
    folder.mkdir(parents=True)
    note = datasheet.plot_loop(build, "test run", 1.8, tmp_path / "loop.png")
    assert "loop.txt" in note and not (tmp_path / "loop.png").exists()

    loop_table(folder / "loop.txt")
    assert datasheet.plot_loop(build, "test run", 1.8, tmp_path / "loop.png") is None
    assert 0 < (tmp_path / "loop.png").stat().st_size < 100_000


def test_missing_trim_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.plot_loop(tmp_path, "test run", 1.8, tmp_path / "loop.png")


def test_text_escapes_markup():
    assert datasheet.text("least mu where |S21| > 1") == r"least mu where \|S21\| > 1"
    assert datasheet.text("%") == r"\%"
    assert datasheet.text("f_peak") == r"f\_peak"


# ---- the code's margin at the corners ---------------------------------------------

MARGIN_LOG = """code = 21
code_best = 20
k_true = 20.62
k_logic = 21.05
code_margin_lsb = 0.57
step_pct = 0.613
"""


def test_margin_table_reads_each_corner(tmp_path):
    for corner, text in (("tt", MARGIN_LOG.replace("0.57", "0.91")), ("ss_hot", MARGIN_LOG)):
        folder = tmp_path / "toplark/spec/trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    part = datasheet.margin_part(tmp_path, "test run", ["tt", "ss_hot"])
    assert "   * - ss_hot\n     - 21\n     - 20\n     - 20.62\n     - 21.05\n     - 0.57\n     - 0.613" in part
    assert "     - 0.91" in part and "were not part of this run" in part


def test_margin_table_missing_figure_fails(tmp_path):
    folder = tmp_path / "toplark/spec/trim/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(MARGIN_LOG.replace("code_margin_lsb = 0.57\n", ""))
    with pytest.raises(DatasheetError, match="code_margin_lsb"):
        datasheet.margin_part(tmp_path, "test run", ["tt"])
