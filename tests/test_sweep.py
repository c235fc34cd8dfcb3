# ==============================================================================
# test_sweep.py: post script of the RF benches against known tables
# ==============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
import sweep  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

# bank on a 2 nH tank: C(k) = C0 + (k - K0) DC, so the peak crosses 4 GHz at
# K0 and every referred step is DC / (2 C0)
LD = 2e-9
C0 = 1 / ((2 * math.pi * 4e9) ** 2 * LD)
K0, DC, Q = 13.3, 12.2e-15, 4.4
STEP = 100 * DC / (2 * C0)
FREQ = np.linspace(2.5e9, 6e9, 3501)


def peak_of(code, k0=K0, steps=None):
    added = (code - k0) * DC if steps is None else sum(steps[:code]) - k0 * DC
    return 1 / (2 * math.pi * math.sqrt(LD * (C0 + added)))


def write_table(path, columns):
    """As ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = [" ".join(f"{value: .10e}" for value in row) for row in np.array(data).T]
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_codes(folder, peaks):
    for code, f_peak in peaks.items():
        gate = 0.5 * 10 / (1 + 1j * Q * (FREQ / f_peak - f_peak / FREQ))
        write_table(folder / f"code{code:02d}.txt", {"frequency": FREQ, "v(gate)": gate})


# ---- every code ------------------------------------------------------------------

def test_code_figures_of_an_even_bank(tmp_path):
    peaks = {code: peak_of(code) for code in range(32)}
    write_codes(tmp_path, peaks)
    figures = sweep.code_figures(tmp_path)
    assert figures["code_best"] == 13
    assert figures["k_true"] == pytest.approx(K0, abs=2e-3)
    assert figures["step_pct"] == pytest.approx(STEP, rel=2e-3)
    assert figures["step_min_pct"] == pytest.approx(STEP, rel=2e-3)
    assert figures["step_max_pct"] == pytest.approx(STEP, rel=2e-3)
    assert figures["f_code0_ghz"] == pytest.approx(peaks[0] / 1e9, rel=1e-5)
    assert figures["f_code31_ghz"] == pytest.approx(peaks[31] / 1e9, rel=1e-5)
    assert figures["gain_best_db"] == pytest.approx(20 * math.log10(10) - 0.05, abs=0.1)
    assert figures["bw_best_mhz"] == pytest.approx(peaks[13] / Q / 1e6, rel=0.02)


@pytest.mark.parametrize("small, large", [(5, 25), (25, 5)])
def test_uneven_steps_in_both_orders(tmp_path, small, large):
    steps = [DC] * 31
    steps[small], steps[large] = 0.5 * DC, 2 * DC
    write_codes(tmp_path, {code: peak_of(code, steps=steps) for code in range(32)})
    figures = sweep.code_figures(tmp_path)
    assert figures["step_min_pct"] == pytest.approx(STEP / 2, rel=3e-3)
    assert figures["step_max_pct"] == pytest.approx(2 * STEP, rel=3e-3)


def test_missing_or_garbled_code_tables(tmp_path):
    peaks = {code: peak_of(code) for code in range(32)}
    write_codes(tmp_path, peaks)
    (tmp_path / "code17.txt").unlink()
    with pytest.raises(MeasureError):
        sweep.code_figures(tmp_path)
    write_codes(tmp_path, peaks)
    write_table(tmp_path / "code09.txt", {"frequency": FREQ, "v(gate)": np.abs(FREQ)})
    with pytest.raises(MeasureError):
        sweep.code_figures(tmp_path)
    write_codes(tmp_path, peaks)
    (tmp_path / "code30.txt").write_text(" frequency v(gate) v(gate)\n 1e9 0.1 x\n")
    with pytest.raises(MeasureError):
        sweep.code_figures(tmp_path)


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/sweep.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_post_prints_figures_and_fails_without_tables(tmp_path):
    write_codes(tmp_path, {code: peak_of(code) for code in range(32)})
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "code_best = 13" in done.stdout.splitlines()
    empty = tmp_path / "empty"
    empty.mkdir()
    assert run_post(empty).returncode == 1
    (tmp_path / "code00.txt").unlink()
    assert run_post(tmp_path).returncode == 1


# ---- the rf deck's own tables ------------------------------------------------------

def write_rf(folder, c_tank, c_unit, c_node, c_junction):
    omega = 2 * math.pi * 4e9
    loss = sweep.LOAD_LOSS
    freq = np.linspace(1.5e9, 7e9, 1101)
    f0 = 1 / (2 * math.pi * math.sqrt(LD * C0))
    gate = 0.5 * 10 / (1 + 1j * Q * (freq / f0 - f0 / freq))
    write_table(folder / "ac.txt", {"frequency": freq, "v(gate)": gate,
                                    "v(rfin)": np.full(freq.size, 0.25 + 0j), "v(emf)": np.ones(freq.size, complex)})
    source = math.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    write_table(folder / "noise.txt", {"frequency": np.array([3.99e9, 4e9, 4.01e9]),
                                       "inoise_spectrum": np.full(3, source * math.sqrt(2))})
    v_out = 1 / (1j * omega * c_tank + 1 / 300 + 1 / (loss + 1j * omega * LD))
    write_table(folder / "tank.txt", {
        "frequency": np.array([4e9]), "v(out)": np.array([v_out]),
        "vslice": np.array([v_out * c_unit / (c_unit + c_node)]),
        "i(vunit)": np.array([-1j * omega * c_unit]), "cj_out": np.array([6e-15]),
        "cj_slice": np.array([c_junction]), "cj_pull": np.array([0.4e-15]),
        "n_on": np.array([16.0]), "n_off": np.array([15.0]), "c_fixed": np.array([33 * c_unit])})


def test_rf_figures_of_known_tables(tmp_path):
    c_tank, c_unit, c_node, c_junction = 790e-15, 14.6e-15, 1.7e-15, 0.5e-15
    write_rf(tmp_path, c_tank, c_unit, c_node, c_junction)
    figures = sweep.rf_figures(tmp_path)
    assert figures["gain_4g_db"] == pytest.approx(20, abs=0.05)
    assert figures["s11_4g_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["nf_4g_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["ctank_ff"] == pytest.approx(790, rel=1e-9)
    assert figures["cunit_ff"] == pytest.approx(14.6, rel=1e-9)
    assert figures["cx_ff"] == pytest.approx(790 - 49 * 14.6, rel=1e-9)
    # both drains on D: 0.5 + 0.4 fF of the node's 1.7 fF
    per_slice = c_unit * c_node / (c_unit + c_node) - c_unit * 0.8e-15 / (c_unit + 0.8e-15)
    assert figures["cj_ff"] == pytest.approx((6e-15 + 15 * per_slice) * 1e15, rel=1e-6)
    assert figures["cj_share_pct"] == pytest.approx(100 * (6e-15 + 15 * per_slice) / c_tank, rel=1e-6)


def test_rf_figures_need_every_table(tmp_path):
    write_rf(tmp_path, 790e-15, 14.6e-15, 1.7e-15, 0.5e-15)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError):
        sweep.rf_figures(tmp_path)
    assert run_post(tmp_path).returncode == 1


# ---- the stab deck's tables ------------------------------------------------------

def write_stab(folder, s21_in_band, growth_ns=-0.5):
    freq = np.linspace(0.1e9, 20e9, 200)
    for code in sweep.STAB_CODES:
        s21 = np.where((freq > 3e9) & (freq < 5e9), s21_in_band, 0.5) * np.ones(freq.size)
        s12 = np.full(freq.size, 0.1 + 0j)
        write_table(folder / f"sp{code:02d}.txt", {"frequency": freq, "s_1_1": np.zeros(freq.size, complex),
                                                    "s_1_2": s12, "s_2_1": s21.astype(complex),
                                                    "s_2_2": np.full(freq.size, 0.2 + 0j)})
    time = np.arange(0, 14e-9, 2e-12)
    after = np.clip(time - 2e-9, 0, None)
    out = 1.8 + np.where(time > 2e-9, 0.05 * np.exp(after / (growth_ns * 1e-9)) * np.sin(2 * np.pi * 4e9 * after), 0)
    write_table(folder / "kick.txt", {"time": time, "v(out)": out})


def test_stab_figures_of_known_tables(tmp_path):
    write_stab(tmp_path, 3.0)
    figures = sweep.stab_figures(tmp_path)
    # mu = 1 / (|s22| + |s12 s21|): 1 / 0.5 in band, 1 / 0.25 outside
    assert figures["mu_min"] == pytest.approx(2.0)
    assert 3 < figures["f_mu_min_ghz"] < 5
    assert figures["mu_band_c16"] == pytest.approx(2.0)
    assert figures["kick_decay"] == pytest.approx(math.exp(-2), rel=5e-3)
    write_stab(tmp_path, 9.0, growth_ns=3.0)
    figures = sweep.stab_figures(tmp_path)
    assert figures["mu_min"] == pytest.approx(1 / 1.1)
    assert figures["kick_decay"] > 1


def test_stab_figures_need_a_band_and_every_code(tmp_path):
    write_stab(tmp_path, 0.9)
    with pytest.raises(MeasureError):
        sweep.stab_figures(tmp_path)
    write_stab(tmp_path, 3.0)
    (tmp_path / "sp31.txt").unlink()
    with pytest.raises(MeasureError):
        sweep.stab_figures(tmp_path)
