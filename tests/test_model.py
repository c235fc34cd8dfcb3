# ==============================================================================
# test_model.py: model fit and model bench against known curves
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]
import model  # noqa: E402
import model_fit  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

LD = 2e-9
FREQ = np.linspace(2.5e9, 6e9, 701)
INPUT_HZ, INPUT_Q, GM = 3.8e9, 0.95, 0.074
LOSS_FLAT, LOSS_COIL = 0.9e-3, 3.4e-3
TYPICAL = {"NMIM0": 450.0, "NMOS0": 410.0, "A": 36.0, "B": 1.1, "MU": 1.2}
STEP, UNTRACKED = 12.3e-15, 160e-15


def capacitance(code, mim=0.0, mos=0.0, step=STEP):
    return (TYPICAL["A"] * step * (1 + mim) + TYPICAL["B"] * step * (1 + mos) + UNTRACKED
            + code * step * (1 + TYPICAL["MU"] * mim))


def gain(code, freq=FREQ, **spreads):
    """The model's own equations, as tank_model.sv has them."""
    cap = capacitance(code, **spreads)
    centre = 1 / (2 * math.pi * math.sqrt(LD * cap))
    parallel = 1 / (LOSS_FLAT + LOSS_COIL * (4e9 / centre) ** 2)
    quality = 2 * math.pi * centre * cap * parallel
    return (GM * parallel * model_fit.input_gain(freq, INPUT_HZ, INPUT_Q)
            / np.sqrt(1 + (quality * (freq / centre - centre / freq)) ** 2))


def test_tank_fit_finds_a_known_tank():
    cap = capacitance(16)
    centre = 1 / (2 * math.pi * math.sqrt(LD * cap))
    found = model_fit.tank_fit(FREQ, gain(16), INPUT_HZ, INPUT_Q)
    assert found[0] == pytest.approx(centre, rel=1e-6)
    parallel = 1 / (LOSS_FLAT + LOSS_COIL * (4e9 / centre) ** 2)
    assert found[1] == pytest.approx(2 * math.pi * centre * cap * parallel, rel=1e-5)
    assert found[2] == pytest.approx(GM * parallel, rel=1e-5)
    assert found[3] < 1e-9


def test_fit_returns_the_parameters_and_spreads():
    spreads = {"mim": 0.08, "mos": -0.03}
    curves = {code: (FREQ, gain(code, **spreads)) for code in (0, 31)}
    counts = {"mim": TYPICAL["NMIM0"] * 1.08, "mos": TYPICAL["NMOS0"] * 0.97}
    found = model_fit.fit(curves, LD, counts, TYPICAL)
    assert found["mim_spread"] == pytest.approx(0.08)
    assert found["mos_spread"] == pytest.approx(-0.03)
    assert found["STEP_F"] == pytest.approx(STEP, rel=1e-3)
    assert found["UNTRACKED_F"] == pytest.approx(UNTRACKED, rel=1e-3)
    assert found["GM_S"] == pytest.approx(GM, rel=1e-3)
    assert found["LOSS_FLAT_S"] == pytest.approx(LOSS_FLAT, rel=1e-2)
    assert found["LOSS_COIL_S"] == pytest.approx(LOSS_COIL, rel=1e-2)
    assert found["INPUT_HZ"] == pytest.approx(INPUT_HZ, rel=2e-3)


def test_fit_needs_both_codes_and_positive_counts():
    curves = {0: (FREQ, gain(0))}
    with pytest.raises(MeasureError):
        model_fit.fit(curves, LD, {"mim": 450.0, "mos": 410.0}, TYPICAL)
    curves[31] = (FREQ, gain(31))
    with pytest.raises(MeasureError):
        model_fit.fit(curves, LD, {"mim": 0.0, "mos": 410.0}, TYPICAL)


def test_shares_add_up():
    curves = {code: (FREQ, gain(code)) for code in (0, 31)}
    found = model_fit.fit(curves, LD, {"mim": 450.0, "mos": 410.0}, TYPICAL)
    parts = model_fit.shares(found, 12)
    assert parts["mim"] + parts["mos"] + parts["untracked"] == pytest.approx(1.0)
    assert parts["total_f"] == pytest.approx(capacitance(12), rel=1e-3)


def test_coil_is_read_from_the_top_level():
    assert model_fit.coil("XLd     VDD   OUT   coils  l=2n   $ tank") == pytest.approx(2e-9)
    assert model_fit.coil("XLd VDD OUT coils l=850p") == pytest.approx(0.85e-9)
    with pytest.raises(MeasureError):
        model_fit.coil("XLg RFIN GX coils l=3.7n")


LINES = "\n".join(f"model_c{code:02d} peak_hz = {4.4e9 - code * 3e7:.9e} peak_db = 24.1 gain_4g_db = 23.9 "
                  f"centre_hz = 4.5e9 capacitance_f = 7e-13" for code in model.CODES)


def test_model_peaks_are_read_for_every_code():
    peaks = model.model_peaks(LINES)
    assert peaks[16] == pytest.approx((4.4e9 - 16 * 3e7, 24.1, 23.9))


@pytest.mark.parametrize("text", [
    LINES.replace("model_c16", "model_c17"),
    LINES.replace("peak_hz = 3.92", "peak_hz = 3.9x2"),
    LINES + "\n" + LINES.splitlines()[2],
    "",
])
def test_model_peaks_fail_on_missing_garbled_or_repeated_lines(text):
    with pytest.raises(MeasureError):
        model.model_peaks(text)


def test_centre_errors_keep_their_sign_and_the_worst_is_the_largest():
    transistor = {8: 4.1e9, 16: 3.9e9, 24: 3.7e9}
    errors = model.centre_errors(transistor, {8: 4.1e9 * 1.01, 16: 3.9e9 * 0.98, 24: 3.7e9})
    assert errors[8] == pytest.approx(1.0)
    assert errors[16] == pytest.approx(-2.0)
    assert max(abs(value) for value in errors.values()) == pytest.approx(2.0)
    swapped = model.centre_errors(transistor, {8: 4.1e9 * 0.98, 16: 3.9e9 * 1.01, 24: 3.7e9})
    assert max(abs(value) for value in swapped.values()) == pytest.approx(2.0)


def test_centring_code_from_the_peaks():
    peaks = {code: 1 / (2 * math.pi * math.sqrt(LD * capacitance(code))) for code in model.CODES}
    exact = (1 / ((2 * math.pi * 4e9) ** 2 * LD) - capacitance(0)) / STEP
    assert model.centring_code(peaks) == round(exact)
    with pytest.raises(MeasureError):
        model.centring_code({code: 4e9 + code * 1e7 for code in model.CODES})


def test_icarus_model_peaks_match_the_equations(tmp_path):
    curves = {code: (FREQ, gain(code)) for code in (0, 31)}
    found = model_fit.fit(curves, LD, {"mim": 450.0, "mos": 410.0}, TYPICAL)
    peaks = model.run_model(found, tmp_path)
    fine = np.linspace(2.5e9, 6e9, 35001)
    for code in model.CODES:
        assert peaks[code][0] == pytest.approx(fine[np.argmax(gain(code, fine))], rel=2e-4)
