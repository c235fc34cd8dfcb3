# ==============================================================================
# test_logic_bench.py: logic bench figures and the model sweep's record
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import logic  # noqa: E402
import model_sweep_plot  # noqa: E402
from logic import BenchError  # noqa: E402
from model_sweep_plot import SweepError  # noqa: E402

LOOP_TEXT = """ok   typical   m  +0.0% s  +0.0%  counts 447 412  code 12  best 12
FAIL stuck_low err: ERR 0, expected 1
152 passed, 1 failed
failures = 1
"""
RESET_TEXT = "ok   in reset, inputs X, no clock  unknown outputs 0\nreset_unknown = 0\n"


# ---- figures ------------------------------------------------------------------

def test_figure_read():
    assert logic.figure(LOOP_TEXT, "failures") == 1
    assert logic.figure(RESET_TEXT, "reset_unknown") == 0
    assert logic.figure("failures = 37\n", "failures") == 37


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no 'failures"):
        logic.figure("152 passed, 0 failed\n", "failures")
    with pytest.raises(BenchError):
        logic.figure("", "reset_unknown")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = x",
    "failures = 1.5",
    "failures = -1",
    "failures = 3 of 4",
    "failures = 0x1",
    "failures=0",
])
def test_garbled_figure_fails(line):
    with pytest.raises(BenchError):
        logic.figure(f"ok typical\n{line}\n", "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="2 times"):
        logic.figure("failures = 0\nfailures = 0\n", "failures")


def test_run_time_error_is_not_read():
    error = "ERROR: benches/logic_tb.sv:400: array index out of range"
    text = LOOP_TEXT.replace("152 passed", error + "\n152 passed")
    with pytest.raises(BenchError, match="array index"):
        logic.check_clean(text, "logic_tb")
    assert logic.check_clean(LOOP_TEXT, "logic_tb") == LOOP_TEXT


def test_failure_lines_kept():
    assert logic.failure_lines(LOOP_TEXT) == ["FAIL stuck_low err: ERR 0, expected 1"]


# ---- runs ---------------------------------------------------------------------

def test_failed_command_is_an_error():
    with pytest.raises(BenchError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"])


def test_missing_tool_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="cannot run"):
        logic.run([str(tmp_path / "no_such_tool"), "image.vvp"])


def test_missing_source_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic.compile_bench("logic_tb", [tmp_path / "absent.sv"], tmp_path / "image.vvp")


def run_main(monkeypatch, capsys, loop_text, reset_text):
    monkeypatch.setattr(logic, "workspace", lambda: Path("."))
    monkeypatch.setattr(logic, "loop_bench", lambda folder, plusargs: loop_text)
    monkeypatch.setattr(logic, "reset_bench", lambda folder: reset_text)
    status = logic.main([])
    return status, capsys.readouterr()


def test_main_prints_both_figures(monkeypatch, capsys):
    status, output = run_main(monkeypatch, capsys, LOOP_TEXT, RESET_TEXT)
    assert status == 0
    assert output.out.splitlines() == ["failures = 1", "reset_unknown = 0"]
    assert "FAIL stuck_low" in output.err


@pytest.mark.parametrize("loop_text, reset_text", [
    ("152 passed, 0 failed\n", RESET_TEXT),
    (LOOP_TEXT, "reset_unknown = ?\n"),
    (LOOP_TEXT.replace("failures = 1", "failures = one"), RESET_TEXT),
])
def test_main_prints_no_figure_when_one_is_unread(monkeypatch, capsys, loop_text, reset_text):
    status, output = run_main(monkeypatch, capsys, loop_text, reset_text)
    assert status != 0
    assert output.out == ""
    assert output.err.startswith("logic:")


# ---- sweep record ---------------------------------------------------------------

HEADER = ",".join(logic.SWEEP_COLUMNS)


def write_record(path, rows, comment="# model_sweep.csv: written by benches/logic_tb.sv",
                 header=HEADER):
    path.write_text("\n".join([comment, header, *rows]) + "\n")
    return path


GOOD_ROWS = [
    "-12.00,-10.00,394,371,0,19,20,19.550,-1,0.370,0,",
    "-12.00,10.00,394,454,0,19,19,19.290,0,0.190,0,",
    "12.00,-10.00,500,371,0,7,7,6.800,0,-0.500,0,",
    "12.00,10.00,500,454,0,7,7,6.600,0,-0.400,0,",
]


def test_sweep_record_read(tmp_path):
    path = write_record(tmp_path / "sweep.csv", GOOD_ROWS)
    assert logic.check_sweep(path, 4) == 4
    table, mim, mos = model_sweep_plot.read_sweep(path)
    assert list(mim) == [-12.0, 12.0] and list(mos) == [-10.0, 10.0]
    assert list(table["code_error_lsb"]) == [-1, 0, 0, 0]
    grid = model_sweep_plot.grid(table, "code", mim, mos)
    assert grid[0, 0] == 19 and grid[1, 1] == 7 and grid[0, 1] == 7 and grid[1, 0] == 19


@pytest.mark.parametrize("rows, comment, header, problem", [
    (GOOD_ROWS[:3], None, HEADER, "grid"),
    (GOOD_ROWS + [GOOD_ROWS[0]], None, HEADER, "grid"),
    ([GOOD_ROWS[0].replace(",19,20,", ",19,x,")] + GOOD_ROWS[1:], None, HEADER, "not a number"),
    ([GOOD_ROWS[0] + ",7"] + GOOD_ROWS[1:], None, HEADER, "fields"),
    ([GOOD_ROWS[0][:-2] + "1,"] + GOOD_ROWS[1:], None, HEADER, "disagree"),
    ([GOOD_ROWS[0] + "code_best"] + GOOD_ROWS[1:], None, HEADER, "disagree"),
    ([GOOD_ROWS[0].replace("0.370", "nan")] + GOOD_ROWS[1:], None, HEADER, "nan"),
    (GOOD_ROWS, "mim_spread_pct,oops", HEADER, "comment"),
    (GOOD_ROWS, None, HEADER.replace("best_code,", ""), "header"),
    ([], None, HEADER, "no points"),
])
def test_bad_sweep_record_fails(tmp_path, rows, comment, header, problem):
    path = write_record(tmp_path / "sweep.csv", rows, header=header,
                        **({} if comment is None else {"comment": comment}))
    with pytest.raises(SweepError, match=problem):
        model_sweep_plot.read_sweep(path)


def test_missing_sweep_record_fails(tmp_path):
    with pytest.raises(SweepError, match="no record"):
        model_sweep_plot.read_sweep(tmp_path / "absent.csv")
    with pytest.raises(BenchError, match="no sweep record"):
        logic.check_sweep(tmp_path / "absent.csv", 4)


def test_sweep_row_count_checked(tmp_path):
    path = write_record(tmp_path / "sweep.csv", GOOD_ROWS)
    with pytest.raises(BenchError, match="4 rows for 6 points"):
        logic.check_sweep(path, 6)


def test_plot_written_and_failed_point_reported(tmp_path, capsys):
    rows = GOOD_ROWS[:3] + ["12.00,10.00,500,454,0,9,7,6.600,2,-1.900,2,code_best centre"]
    path = write_record(tmp_path / "sweep.csv", rows)
    png = tmp_path / "sweep.png"
    assert model_sweep_plot.main(["model_sweep_plot.py", str(path), str(png)]) == 1
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    output = capsys.readouterr()
    assert "failed_points = 1" in output.out
    assert "code_error_max_lsb = 2" in output.out
    assert "1 points with failed checks" in output.err


def test_plot_of_clean_record_passes(tmp_path, capsys):
    path = write_record(tmp_path / "sweep.csv", GOOD_ROWS)
    assert model_sweep_plot.main(["model_sweep_plot.py", str(path), str(tmp_path / "a.png")]) == 0
    assert "failed_points = 0" in capsys.readouterr().out
