# ==============================================================================
# test_crossings_table.py: the crossings table on a run of known figures
# ==============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/crossings"
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_table  # noqa: E402
from crossings_table import CrossingsError  # noqa: E402


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "run", folder)
    return folder


def table(run, *extra):
    out = run / "table.md"
    status = crossings_table.main([str(run), "--config", str(CASES / "config.toml"),
                                   "--crossings", str(CASES / "crossings.toml"), "--root", str(CASES),
                                   "--benches", "blk", "--out", str(out), *extra])
    return status, out.read_text() if out.is_file() else ""


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row} "))
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_known_pass_and_miss(run):
    status, text = table(run)
    assert status == 0
    # c1 meets every row; at c2 the gain misses its min, and of the two
    # printed currents the larger one misses the max
    assert cells(text, "gain")[4:] == ["9.5", "**7.5 MISS**"]
    assert cells(text, "current")[4:] == ["4.5", "**6 MISS**"]
    # kept to the locked MIM-high corner: judged at c2 alone, from the log
    # past "and 2 more"
    assert cells(text, "top (MIM high)")[4:] == ["", "4.21"]
    # a stretch row's miss is no miss
    assert cells(text, "nf_stretch (stretch)")[4:] == ["1.5", "**2.5 stretch miss**"]
    assert "Misses: 2." in text
    assert "- current_spread (blk.i_ua): 20 mismatch samples" in text
    assert "- noise (logic.failures): bench logic has no crossing run" in text


def test_judge_takes_the_value_nearest_or_furthest_past_a_limit():
    row = crossings_table.Row("r", "b", "f", 1.0, 3.0, "", None, 0, False)
    assert crossings_table.judge(row, [2.0, 2.9, 1.2]) == (2.9, "met")
    assert crossings_table.judge(row, [2.0, 3.5, 0.8]) == (3.5, "MISS")
    high = crossings_table.Row("r", "b", "f", None, -7.0, "", None, 0, False)
    assert crossings_table.judge(high, [-11.0, -14.0]) == (-11.0, "met")
    assert crossings_table.judge(high, [-6.0]) == (-6.0, "MISS")


def test_garbled_line_fails(run):
    log = run / "figures.log"
    log.write_text(log.read_text().replace("i_ua=4.5", "i_ua=4.5V"))
    with pytest.raises(CrossingsError, match="cannot read"):
        crossings_table.read_run(run)
    assert table(run)[0] == 1


def test_voided_run_fails(run):
    log = run / "figures.log"
    log.write_text(log.read_text().replace("gain_db=9.5, i_ua=4.5, f_top_ghz=4.0, nf_db=1.5",
                                           "ngspice: ERROR: fatal error in ngspice, exit(1)"))
    with pytest.raises(CrossingsError):
        crossings_table.read_run(run)


def test_missing_figure_fails(run):
    log = run / "figures.log"
    log.write_text(log.read_text().replace(", nf_db=1.5", ""))
    assert table(run)[0] == 1


def test_missing_corner_fails(run):
    log = run / "figures.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("blk c2")))
    assert table(run)[0] == 1


def test_missing_or_garbled_files_fail(run):
    (run / "spec/values.csv").write_text("row;where;value\n")
    assert table(run)[0] == 1
    (run / "spec/values.csv").unlink()
    assert table(run)[0] == 1


def test_truncated_line_needs_its_log(run):
    (run / "spec/blk/c2/run.log").unlink()
    with pytest.raises(CrossingsError, match="no run log"):
        crossings_table.read_run(run)


def test_log_must_agree_with_the_printed_line(run):
    log = run / "spec/blk/c2/run.log"
    log.write_text(log.read_text().replace("gain_db = 7.5", "gain_db = 8.5"))
    with pytest.raises(CrossingsError, match="differs from its log"):
        crossings_table.read_run(run)
