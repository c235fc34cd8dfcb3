# ==============================================================================
# test_rfmeas.py: measurements against an RLC tank of known answers
# ==============================================================================
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

# tank of tests/cases/rlc_tank.sp
L, C, R = 2e-9, 0.7916e-12, 221.0
F0 = 1 / (2 * math.pi * math.sqrt(L * C))
Q = R / (2 * math.pi * F0 * L)
LOW_EDGE = F0 * (math.sqrt(1 + 1 / (4 * Q * Q)) - 1 / (2 * Q))
HIGH_EDGE = F0 * (math.sqrt(1 + 1 / (4 * Q * Q)) + 1 / (2 * Q))


def tank(freq, f0=F0, q=Q, r=R):
    ratio = freq / f0
    return r / (1 + 1j * q * (ratio - 1 / ratio))


# ---- ngspice run of the case deck ----------------------------------------------

@pytest.fixture(scope="module", params=[-40, 85])
def spice_run(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = tmp_path_factory.mktemp(f"rlc{request.param}")
    deck = (ROOT / "tests/cases/rlc_tank.sp").read_text()
    deck = deck.replace("@OUT@", str(out)).replace("@TEMP@", str(request.param))
    (out / "rlc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(out / "rlc.sp")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "Error" not in done.stdout, done.stdout[-2000:]
    return out


def test_spice_tank_peak_and_band(spice_run):
    table = rfmeas.read_table(spice_run / "rlc_ac.txt")
    freq, level = table["frequency"], rfmeas.db20(table["v(tank)"])
    f_peak, top = rfmeas.peak(freq, level)
    assert f_peak == pytest.approx(F0, rel=2e-4)
    assert top == pytest.approx(20 * math.log10(R), abs=0.01)
    low, high = rfmeas.band_3db(freq, level)
    assert low == pytest.approx(LOW_EDGE, rel=5e-4)
    assert high == pytest.approx(HIGH_EDGE, rel=5e-4)
    assert high - low == pytest.approx(F0 / Q, rel=3e-3)


def test_spice_port_reflection(spice_run):
    table = rfmeas.read_table(spice_run / "rlc_ac.txt")
    freq = table["frequency"]
    gamma = rfmeas.s11(rfmeas.value_at(freq, table["v(port)"], 4e9), rfmeas.value_at(freq, table["v(emf)"], 4e9))
    assert gamma == pytest.approx(1 / 3, abs=1e-6)
    assert rfmeas.db20(gamma) == pytest.approx(-9.542, abs=0.01)


def test_spice_noise_figure_at_290k(spice_run):
    clean = rfmeas.read_table(spice_run / "rlc_noise_clean.txt")["inoise_spectrum"]
    hot = rfmeas.read_table(spice_run / "rlc_noise_hot.txt")["inoise_spectrum"]
    assert rfmeas.noise_figure_db(clean, 50) == pytest.approx(0, abs=1e-3)
    assert rfmeas.noise_figure_db(hot, 50) == pytest.approx(10 * math.log10(2), abs=1e-3)


# ---- analytic curves ----------------------------------------------------------------

def test_peak_follows_the_tank():
    freq = np.linspace(3e9, 5e9, 201)
    for f0 in (3.6e9, 4.0e9, 4.4e9):
        f_peak, _ = rfmeas.peak(freq, rfmeas.db20(tank(freq, f0=f0)))
        assert f_peak == pytest.approx(f0, rel=1e-3)


def test_band_is_f0_over_q():
    freq = np.linspace(2e9, 6e9, 4001)
    for q in (2.0, 4.4, 8.8):
        low, high = rfmeas.band_3db(freq, rfmeas.db20(tank(freq, q=q)))
        assert high - low == pytest.approx(F0 / q, rel=2e-3)
        assert low < F0 < high


def test_value_at_interpolates_complex():
    freq = np.array([1.0, 2.0, 3.0])
    assert rfmeas.value_at(freq, np.array([0, 2j, 4]), 1.5) == pytest.approx(1j)
    with pytest.raises(MeasureError):
        rfmeas.value_at(freq, np.array([1.0, 2.0, 3.0]), 3.5)


def test_reflection_sign():
    assert rfmeas.s11(np.array([0.25]), np.array([1.0]))[0] == pytest.approx(-0.5)
    assert rfmeas.s11(np.array([0.75]), np.array([1.0]))[0] == pytest.approx(0.5)
    assert rfmeas.s11(np.array([0.5]), np.array([1.0]))[0] == pytest.approx(0.0)


def test_noise_figure_doubles():
    source = math.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    assert rfmeas.noise_figure_db(np.array([source * math.sqrt(2)]), 50)[0] == pytest.approx(3.0103, abs=1e-4)
    assert rfmeas.noise_figure_db(np.array([source * 2]), 50)[0] == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        rfmeas.noise_figure_db(np.array([source / 2]), 50)


# ---- trim ----------------------------------------------------------------------------

def test_best_code_in_both_orders():
    assert rfmeas.best_code({3: 4.05e9, 4: 3.98e9}, 4e9) == 4
    assert rfmeas.best_code({3: 4.01e9, 4: 3.97e9}, 4e9) == 3
    assert rfmeas.best_code({4: 3.98e9, 3: 4.05e9}, 4e9) == 4
    with pytest.raises(MeasureError):
        rfmeas.best_code({}, 4e9)


def test_step_is_the_fall_to_the_next_code():
    peaks = {code: 4.4e9 - code * 0.03e9 for code in range(32)}
    assert rfmeas.step_pct(peaks, 10, 4e9) == pytest.approx(0.75)
    assert rfmeas.step_pct(peaks, 31, 4e9) == pytest.approx(0.75)
    uneven = peaks | {11: peaks[10] - 0.06e9}
    assert rfmeas.step_pct(uneven, 10, 4e9) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        rfmeas.step_pct({code: 3.6e9 + code * 0.03e9 for code in range(32)}, 10, 4e9)


def test_code_from_bits():
    assert rfmeas.code_from_bits([1.8, 0, 0, 0, 1.8], 1.8) == 17
    assert rfmeas.code_from_bits([0, 1.8, 1.8, 0, 0], 1.8) == 6
    with pytest.raises(MeasureError):
        rfmeas.code_from_bits([0, 0.9, 0, 0, 0], 1.8)


# ---- bad input -------------------------------------------------------------------------

def test_missing_and_garbled_tables(tmp_path):
    with pytest.raises(MeasureError):
        rfmeas.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(out)\n 1.0e9 abc\n")
    with pytest.raises(MeasureError):
        rfmeas.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" frequency v(out) v(out)\n 1.0e9 0.5\n")
    with pytest.raises(MeasureError):
        rfmeas.read_table(short)
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency v(out)\n")
    with pytest.raises(MeasureError):
        rfmeas.read_table(empty)


def test_no_peak_or_band_where_there_is_none():
    freq = np.linspace(3e9, 5e9, 101)
    with pytest.raises(MeasureError):
        rfmeas.peak(freq, np.linspace(0, 10, 101))
    narrow = np.linspace(3.9e9, 4.1e9, 41)
    with pytest.raises(MeasureError):
        rfmeas.band_3db(narrow, rfmeas.db20(tank(narrow)))
    with pytest.raises(MeasureError):
        rfmeas.peak(freq[::-1], rfmeas.db20(tank(freq)))


# ---- bank steps ------------------------------------------------------------------------

# a bank of 32 codes on the tank above: C(k) = C0 + (k - K0) dC, so the peak
# crosses F0 at K0 and every referred step is dC / (2 C0)
K0, DC = 13.3, 0.0122e-12


def bank_peaks(k0=K0, dc=DC):
    return {code: 1 / (2 * math.pi * math.sqrt(L * (C + (code - k0) * dc))) for code in range(32)}


def test_referred_step_is_the_capacitance_step():
    steps = rfmeas.referred_steps(bank_peaks(), F0)
    assert len(steps) == 31
    for step in steps:
        assert step == pytest.approx(100 * DC / (2 * C), rel=2e-4)
    assert rfmeas.referred_step_pct(4.04e9, 4.0e9, 4.0e9) == pytest.approx(100 * 0.04 / 4.02 * (4 / 4.02) ** 2)


def test_referred_step_wants_a_falling_peak():
    with pytest.raises(MeasureError):
        rfmeas.referred_step_pct(4.0e9, 4.04e9, 4.0e9)
    with pytest.raises(MeasureError):
        rfmeas.referred_step_pct(4.0e9, float("nan"), 4.0e9)
    peaks = bank_peaks()
    peaks[20], peaks[21] = peaks[21], peaks[20]
    with pytest.raises(MeasureError):
        rfmeas.referred_steps(peaks, F0)
    del peaks[5]
    with pytest.raises(MeasureError):
        rfmeas.referred_steps(peaks, F0)


def test_continuous_code_is_linear_in_capacitance():
    assert rfmeas.continuous_code(bank_peaks(), F0) == pytest.approx(K0, abs=1e-9)
    assert rfmeas.continuous_code(bank_peaks(k0=27.8), F0) == pytest.approx(27.8, abs=1e-9)
    assert rfmeas.continuous_code(bank_peaks(k0=0), F0) == pytest.approx(0, abs=1e-9)
    assert rfmeas.continuous_code(bank_peaks(k0=31), F0) == pytest.approx(31, abs=1e-9)


def test_continuous_code_outside_the_range_or_unordered():
    with pytest.raises(MeasureError):
        rfmeas.continuous_code(bank_peaks(k0=-0.5), F0)
    with pytest.raises(MeasureError):
        rfmeas.continuous_code(bank_peaks(k0=31.5), F0)
    peaks = bank_peaks()
    peaks[3] = peaks[2] * 1.001
    with pytest.raises(MeasureError):
        rfmeas.continuous_code(peaks, F0)


# ---- tank at a node ------------------------------------------------------------------------

def test_tank_capacitance_takes_the_coil_out():
    freq = np.array([3.9e9, 4.0e9])
    omega = 2 * np.pi * freq
    loss = 2 * np.pi * 4e9 * L / 10
    v_node = 1 / (1j * omega * C + 1 / R + 1 / (loss + 1j * omega * L))
    assert rfmeas.tank_capacitance(freq, v_node, L, loss) / C == pytest.approx([1, 1], rel=1e-9)
    assert rfmeas.tank_capacitance(freq, v_node, 2 * L, loss)[1] / C < 0.6
    with pytest.raises(MeasureError):
        rfmeas.tank_capacitance(freq, np.array([0, 1]), L, loss)


def test_node_capacitance_from_the_divider():
    c_series, c_node = 14.6e-15, 1.7e-15
    v_top = 1.0 + 0.2j
    v_node = v_top * c_series / (c_series + c_node)
    assert rfmeas.node_capacitance(4e9, c_series, v_top, v_node) / c_node == pytest.approx(1, rel=1e-9)
    with pytest.raises(MeasureError):
        rfmeas.node_capacitance(4e9, c_series, v_top, 0)


def test_series_junction_is_what_it_adds():
    c_series, c_node, c_junction = 14.4, 2.5, 1.0
    with_it = c_series * c_node / (c_series + c_node)
    without = c_series * 1.5 / (c_series + 1.5)
    assert rfmeas.series_junction(c_series, c_node, c_junction) == pytest.approx(with_it - without)
    assert rfmeas.series_junction(c_series, c_node, c_junction) == pytest.approx(0.771687, rel=1e-5)
    assert rfmeas.series_junction(c_series, c_node, 0) == 0
    for bad in ((c_series, 1.0, 1.0), (0, c_node, c_junction), (c_series, c_node, -0.1)):
        with pytest.raises(MeasureError):
            rfmeas.series_junction(*bad)


def test_mu_of_known_two_ports():
    zero = np.zeros(1)
    assert rfmeas.edwards_sinsky_mu(zero, zero, np.array([3.0]), np.array([0.5]))[0] == pytest.approx(2.0)
    assert rfmeas.edwards_sinsky_mu(zero, np.array([1.0]), np.array([2.0]), zero)[0] == pytest.approx(0.5)
    # a 3 dB matched attenuator: mu = (1 - 0) / (0 + 1/2)
    half = np.array([1 / math.sqrt(2)])
    assert rfmeas.edwards_sinsky_mu(zero, half, half, zero)[0] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        rfmeas.edwards_sinsky_mu(zero, zero, zero, zero)


def test_least_in_both_orders_and_under_a_mask():
    freq = np.array([1.0, 2.0, 3.0, 4.0])
    assert rfmeas.least(freq, np.array([1.2, 1.1, 1.5, 0.9])) == (0.9, 4.0)
    assert rfmeas.least(freq, np.array([0.9, 1.5, 1.1, 1.2])) == (0.9, 1.0)
    assert rfmeas.least(freq, np.array([0.9, 1.5, 1.1, 1.2]), np.array([0, 1, 1, 0])) == (1.1, 3.0)
    with pytest.raises(MeasureError):
        rfmeas.least(freq, np.array([0.9, 1.5, 1.1, 1.2]), np.zeros(4))


def ringing(growth_ns, start=2e-9, freq=4e9, end=10e-9):
    time = np.arange(0, end, 1e-12)
    after = np.clip(time - start, 0, None)
    values = 1.8 + np.where(time > start, 0.05 * np.exp(after / (growth_ns * 1e-9)) * np.sin(2 * np.pi * freq * after), 0)
    return time, values


def test_kick_decay_reads_the_envelope():
    time, values = ringing(-0.5)
    assert rfmeas.kick_decay(time, values, 1e-9) == pytest.approx(math.exp(-2), rel=2e-3)
    time, values = ringing(-2.0)
    assert rfmeas.kick_decay(time, values, 1e-9) == pytest.approx(math.exp(-0.5), rel=2e-3)
    time, values = ringing(2.0)
    assert rfmeas.kick_decay(time, values, 1e-9) == pytest.approx(math.exp(0.5), rel=2e-3)


def test_kick_decay_needs_a_kick_and_a_long_record():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        rfmeas.kick_decay(time, np.full(time.size, 1.8), 1e-9)
    time, values = ringing(-0.5, start=9e-9)
    with pytest.raises(MeasureError):
        rfmeas.kick_decay(time, values, 1e-9)
    with pytest.raises(MeasureError):
        rfmeas.kick_decay(time[::-1], values, 1e-9)
