# ==============================================================================
# test_trim.py: the trim bench's log reading and deck building
# ==============================================================================
import sys
from pathlib import Path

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
