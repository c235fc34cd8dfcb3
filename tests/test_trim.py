# ==============================================================================
# test_trim.py: the trim bench's log reading and deck building
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

LOG = """
No. of Data Rows : 62769
t_done              =  2.476528e-05
iref_max            =  1.329331e+00 at=  1.396542e-05
idd_amp             =  -5.903136e-03 from=  3.800000e-05 to=  4.000000e-05
Error: measure  t_high  when(WHEN) : out of interval
 meas tran t_high when v(xtop.ramp)=1.3 rise=1 failed!
"""


def test_measured_reads_the_value():
    assert trim.measured(LOG, "t_done") == pytest.approx(2.476528e-05)
    assert trim.measured(LOG, "idd_amp") == pytest.approx(-5.903136e-03)
    assert trim.measured(LOG, "iref_max") == pytest.approx(1.329331)


def test_measured_refuses_a_failed_or_missing_measure():
    with pytest.raises(MeasureError):
        trim.measured(LOG, "t_high")
    with pytest.raises(MeasureError):
        trim.measured(LOG, "t_low")
    stale = LOG + "t_high = 3.0e-06\n"
    with pytest.raises(MeasureError):
        trim.measured(stale, "t_high")


ENV = {"corner": "tt", "header": Path("/h.spice"), "netlist": Path("/n.spice"), "dir": Path("/d"), "vdd": 1.8}


def test_static_controls_set_the_code_lsb_first():
    text = trim.static_controls(ENV, 0b10011)
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines() if line.startswith("V") and "in " in line}
    assert [levels[f"Vb{bit}in"] for bit in range(5)] == [1.8, 1.8, 0.0, 0.0, 1.8]
    assert levels["Vamp_enin"] == 1.8 and levels["Vcmpenin"] == 0.0


def test_sweep_visits_every_code_once():
    deck = trim.sweep_deck(ENV, Path("/out"))
    assert deck.count("ac lin") == 32
    assert all(f"/out/code{code:02d}.txt" in deck for code in range(32))
    last = deck.rindex("code31.txt")
    assert deck.rindex("alter vb4in dc = 1.8", 0, last) > deck.rindex("alter vb4in dc = 0", 0, last)


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim.BenchError):
        trim.environment()


# ---- the loop's end ----------------------------------------------------------------

def loop_log(done, err, bits=(0, 0, 0, 0, 1)):
    lines = [f"done_end = {done}", f"err_end = {err}", "idd_amp = -5.9e-03", "iref_max = 1.32",
             "t_done = 2.5e-05", "mim_low = 1.000e-05", "mim_high = 1.410e-05",
             "mos_low = 2.000e-05", "mos_high = 2.408e-05"]
    lines += [f"b{bit}_end = {1.8 * level}" for bit, level in enumerate(bits)]
    return "\n".join(lines) + "\n"


def test_loop_that_ends_in_err_fails():
    with pytest.raises(trim.BenchError):
        trim.loop_figures(loop_log(1.8, 1.8), 1.8)


def test_loop_without_done_fails():
    with pytest.raises(trim.BenchError):
        trim.loop_figures(loop_log(0.0, 0.0), 1.8)


def test_loop_figures_of_a_finished_calibration():
    figures = trim.loop_figures(loop_log(1.8, 0.0, bits=(1, 0, 0, 0, 1)), 1.8)
    assert figures["code"] == 17 and figures["cal_done"] == 1
    assert figures["n_mim"] == pytest.approx(410.0)
    assert figures["n_mos"] == pytest.approx(408.0)
    assert figures["idd_amp_ma"] == pytest.approx(5.9)


def test_loop_with_a_lost_crossing_fails():
    text = loop_log(1.8, 0.0).replace("mos_high = 2.408e-05\n", "")
    with pytest.raises(MeasureError):
        trim.loop_figures(text, 1.8)


# ---- the code before rounding ---------------------------------------------------------

# typical block runs: a 38.42, b 1.113, mu 1.097, k0 14.83, Nmim0 410.508
CONSTANTS = {"A32": 1230, "B32": 36, "K32": 714415, "MU256": 281, "STEP0": -10263}


def left_holds(code, count_mim, count_mos, constants):
    step = constants["MU256"] * count_mim + constants["STEP0"]
    right = 256 * (constants["K32"] - constants["A32"] * count_mim - constants["B32"] * count_mos)
    return (32 * code - 16) * step <= right


def test_code_before_rounding_known_answers():
    # 8 (714415 - 1230 x 410 - 36 x 408) / (281 x 410 - 10263) = 8 x 195427 / 104947
    assert trim.code_before_rounding(410, 408, CONSTANTS) == pytest.approx(14.89720, abs=1e-4)
    # 8 x 281527 / 85277; the step taken as 1 + m would give 25.876
    assert trim.code_before_rounding(340, 408, CONSTANTS) == pytest.approx(26.41059, abs=1e-4)
    # 8 x 81847 / 125807; 5.295 with the step as 1 + m
    assert trim.code_before_rounding(500, 408, CONSTANTS) == pytest.approx(5.20448, abs=1e-4)


def test_code_before_rounding_moves_the_right_way():
    typical = trim.code_before_rounding(410, 408, CONSTANTS)
    # more MIM needs fewer bank units; more MOS too
    assert trim.code_before_rounding(451, 408, CONSTANTS) < typical - 3
    assert trim.code_before_rounding(410, 449, CONSTANTS) < typical
    assert trim.code_before_rounding(369, 408, CONSTANTS) > typical + 3


def test_code_before_rounding_agrees_with_the_search():
    # the logic's search keeps the largest k whose condition holds
    for count_mim, count_mos in ((410, 408), (360, 430), (470, 390), (256, 640), (640, 256),
                                 (330, 300), (520, 520)):
        k = trim.code_before_rounding(count_mim, count_mos, CONSTANTS)
        kept = max((code for code in range(32) if left_holds(code, count_mim, count_mos, CONSTANTS)),
                   default=0)
        assert kept == min(31, max(0, int(np.floor(k + 0.5))))


def test_code_before_rounding_refuses_bad_counts():
    with pytest.raises(trim.BenchError):
        trim.code_before_rounding(0, 408, CONSTANTS)
    with pytest.raises(trim.BenchError):
        trim.code_before_rounding(410, -1, CONSTANTS)
    # a step weight that is not positive
    with pytest.raises(trim.BenchError):
        trim.code_before_rounding(30, 408, CONSTANTS)


PACKAGE_TEXT = """  localparam int A32          = 1230;
  localparam int B32          = 36;
  localparam int K32          = 714415;
  localparam int MU256        = 281;
  localparam int STEP0        = -10263;
"""


def test_package_constants_read_and_refuse(tmp_path):
    assert set(trim.package_constants()) == {"A32", "B32", "K32", "MU256", "STEP0"}
    package = tmp_path / "pkg.sv"
    package.write_text(PACKAGE_TEXT)
    assert trim.package_constants(package) == CONSTANTS
    for garbled in (PACKAGE_TEXT.replace("  localparam int MU256        = 281;\n", ""),
                    PACKAGE_TEXT.replace("-10263", "- 10263"),
                    PACKAGE_TEXT.replace("= 36;", "= 3x6;"),
                    "localparam int A32 = 1176;\nlocalparam int K32 = 7;\n"):
        package.write_text(garbled)
        with pytest.raises(trim.BenchError):
            trim.package_constants(package)
