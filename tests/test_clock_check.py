# ==============================================================================
# test_clock_check.py: the event clock's comparison with the analog clock
# ==============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import clock_check  # noqa: E402

ANALOG = {"code": "12", "n_mim": "446.86", "n_mos": "412.62", "n_mim_logic": "446", "n_mos_logic": "412",
          "t_done_us": "26.0853", "idd_amp_ma": "5.7608", "iref_max_v": "1.31834", "f_peak_ghz": "4.003"}
STATISTICS = "Total elapsed time (seconds) = 357.2\nTransient timepoints = {points}\n" \
             "Transient analysis time = {seconds}\n"


def write_run(folder, figures, points=49098, seconds=353.9):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    (folder / "loop.log").write_text("t_done = 2.6e-05\n" + STATISTICS.format(points=points, seconds=seconds))
    return folder


def runs(tmp_path, **event_changes):
    event = ANALOG | {"t_done_us": "26.0893", "idd_amp_ma": "5.76081"} | event_changes
    analog = write_run(tmp_path / "analog" / "tt", ANALOG)
    event = write_run(tmp_path / "event" / "tt", event, points=21325, seconds=151.6)
    return analog.parent, event.parent


def test_equal_runs_pass_with_their_table(tmp_path, capsys):
    analog, event = runs(tmp_path)
    assert clock_check.main([str(analog), str(event), "--corners", "tt"]) == 0
    out = capsys.readouterr().out
    assert "CLOCK CHECK PASS" in out
    # 4 ns later, by the output delays, and the supply 0.00017% higher
    assert "+4.0 ns |" in out and "+0.0002%" in out
    assert "| tt | event less analog | +0 |" in out
    assert "0.434 x" in out          # 21325 / 49098 time points


def test_done_one_clock_later_passes_and_says_so(tmp_path, capsys):
    analog, event = runs(tmp_path, t_done_us="26.1093")
    assert clock_check.main([str(analog), str(event), "--corners", "tt"]) == 0
    assert "+24.0 ns (1 clock)" in capsys.readouterr().out


def test_shift_is_the_output_delays_difference():
    assert clock_check.delay_shift_ns({"event": "10.01n", "analog": "10p"}) == pytest.approx(10.0)
    assert clock_check.delay_shift_ns({"event": "10p", "analog": "10p"}) == 0
    with pytest.raises(clock_check.CheckError):
        clock_check.delay_shift_ns({"event": "10 ns", "analog": "10p"})


@pytest.mark.parametrize("changes", [
    {"code": "13"},                        # another code
    {"n_mim": "448.0"},                    # more than one count
    {"n_mos_logic": "410"},
    {"t_done_us": "26.0853"},              # DONE not moved by the output delay
    {"t_done_us": "26.0973"},              # half a clock further
    {"t_done_us": "26.0673"},              # a clock earlier
    {"t_done_us": "26.1473"},              # three clocks later, more than the two ramps
    {"idd_amp_ma": "5.7700"},              # 0.16% more supply
])
def test_a_figure_out_of_its_bound_fails(tmp_path, changes, capsys):
    analog, event = runs(tmp_path, **changes)
    assert clock_check.main([str(analog), str(event), "--corners", "tt"]) == 1
    assert "CLOCK CHECK FAIL" in capsys.readouterr().out


def test_a_missing_or_garbled_figure_or_run_fails(tmp_path):
    analog, event = runs(tmp_path)
    with pytest.raises(clock_check.CheckError):
        clock_check.main([str(analog), str(event), "--corners", "tt,ss_cold"])
    log = event / "tt" / "command.log"
    log.write_text(log.read_text().replace("n_mos_logic = 412", "n_mos_logic = x"))
    with pytest.raises(clock_check.CheckError):
        clock_check.main([str(analog), str(event), "--corners", "tt"])
    analog2, event2 = runs(tmp_path / "again")
    (event2 / "tt" / "loop.log").write_text("t_done = 2.6e-05\n")
    with pytest.raises(clock_check.CheckError):
        clock_check.main([str(analog2), str(event2), "--corners", "tt"])
