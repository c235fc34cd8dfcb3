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


# ---- the logic's clock ------------------------------------------------------------------

def clock_lines(deck):
    """Lines of a deck that name the node CLK."""
    return [line for line in deck.splitlines() if "clk" in line.lower().split()
            or "[clk]" in line.lower()]


def test_event_clock_has_no_analog_source():
    deck = trim.loop_deck(ENV)
    assert "pulse(" not in deck.lower()
    phase = float(deck.split("init_phase=")[1].split(")")[0])
    # first rising edge at the analog clock's mid-level crossing, 5.1 ns
    assert (0.5 - phase / 360) / 50e6 == pytest.approx(5.1e-9, abs=1e-12)
    assert "freq_array=[50meg 50meg]" in deck
    # the d_osc's buffer and the logic are all that touch CLK
    users = [line.split()[0] for line in clock_lines(deck)]
    assert users == ["Aclk", "Xlogic"]


def test_analog_clock_reaches_the_logic_through_its_bridge():
    deck = trim.loop_deck(ENV, "analog")
    assert "Vclk   clka   0      pulse(0 1.8 5n 200p 200p 9.8n 20n)" in deck
    assert "d_osc" not in deck
    users = [line.split()[0] for line in clock_lines(deck)]
    assert users == ["Aclk", "Xlogic"]
    assert "in_low=0.9 in_high=0.9" in deck


def test_unknown_clock_fails():
    with pytest.raises(trim.BenchError):
        trim.loop_deck(ENV, "pulse")


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim.BenchError):
        trim.environment()


# ---- the loop's end ----------------------------------------------------------------

LOGIC_LINE = "calib_counts count_mim=410 count_mos=408\n"


def loop_log(done, err, bits=(0, 0, 0, 0, 1)):
    lines = [f"done_end = {done}", f"err_end = {err}", "idd_amp = -5.9e-03", "iref_max = 1.32",
             "t_done = 2.5e-05", "mim_low = 1.000e-05", "mim_high = 1.410e-05",
             "mos_low = 2.000e-05", "mos_high = 2.408e-05", LOGIC_LINE.strip()]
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


def test_loop_figures_give_the_logic_counts_and_their_code(monkeypatch):
    monkeypatch.setattr(trim, "package_constants", lambda: CONSTANTS)
    figures = trim.loop_figures(loop_log(1.8, 0.0), 1.8)
    assert (figures["n_mim_logic"], figures["n_mos_logic"]) == (410, 408)
    # 8 x 195427 / 104947, as below
    assert figures["k_logic"] == pytest.approx(14.89720, abs=1e-4)
    # the ramps' own crossings, 410 and 408 counts apart, give the same here
    assert figures["k_counts"] == pytest.approx(14.89720, abs=1e-4)


def test_code_margin_known_answers():
    assert trim.code_margin(12.23, 12.10) == pytest.approx(0.87)
    assert trim.code_margin(11.90, 12.25) == pytest.approx(0.65)
    # past one LSB the margin is negative
    assert trim.code_margin(13.4, 12.1) == pytest.approx(-0.3)


def test_loop_without_the_logic_counts_fails():
    with pytest.raises(MeasureError):
        trim.loop_figures(loop_log(1.8, 0.0).replace(LOGIC_LINE, ""), 1.8)


def test_loop_with_a_lost_crossing_fails():
    text = loop_log(1.8, 0.0).replace("mos_high = 2.408e-05\n", "")
    with pytest.raises(MeasureError):
        trim.loop_figures(text, 1.8)


# ---- the logic's own counts ------------------------------------------------------------

def test_logic_counts_known_answer():
    assert trim.logic_counts("t_done = 2.5e-05\n" + LOGIC_LINE + "b0_end = 0\n") == (410, 408)
    # Icarus's line may follow ngspice's output on the same line
    assert trim.logic_counts("Reference value :  2.74903e-05calib_counts count_mim=446 count_mos=413\n") == (446, 413)


@pytest.mark.parametrize("line", [
    "calib_counts count_mim=x count_mos=408\n",          # unknown bits from Icarus
    "calib_counts count_mim=410\n",                      # cut short
    "calib_counts count_mim=410 count_mos=408 extra\n",
    "calib_counts count_mos=408 count_mim=410\n",        # swapped
    "calib_counts count_mim=-410 count_mos=408\n",
])
def test_logic_counts_refuse_a_garbled_line(line):
    with pytest.raises(MeasureError):
        trim.logic_counts("t_done = 2.5e-05\n" + line)


def test_logic_counts_refuse_a_missing_or_repeated_line():
    with pytest.raises(MeasureError):
        trim.logic_counts("t_done = 2.5e-05\ncount_mim = 410\n")
    with pytest.raises(MeasureError):
        trim.logic_counts(LOGIC_LINE + LOGIC_LINE)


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
