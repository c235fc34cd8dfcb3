# ==============================================================================
# model_fit.py: real-number model parameters from block runs
# ==============================================================================
"""The tank and input-loop parameters of model/tank_model.sv, fitted to the
gain of two codes (0 and 31), and the spreads from the reference counts.

The gain is taken as G0 Hin(f) / (1 + jQ (f/f0 - f0/f)). Hin is the series
input loop as gm sees it, (fin/f) / (1 + jQin (f/fin - fin/f)); with Hin
divided out, 1/|H|^2 is a line in 1, f^2 and 1/f^2, so each code's f0, Q and
G0 come from a linear fit, and fin and Qin from a search over a grid that
makes both codes fit best."""

import math
import re

import numpy as np

import rfmeas
from rfmeas import MeasureError

REFERENCE_HZ = 4.0e9
FIT_CODES    = (0, 31)
INPUT_GRID   = (np.arange(3.0e9, 8.0e9 + 1, 50e6), np.arange(0.2, 4.0 + 1e-9, 0.05))
INPUT_REFINE = (5e6, 0.005, 10)        # steps and half-width in steps


def input_gain(freq, input_hz, input_q):
    ratio = np.asarray(freq, float) / input_hz
    return (1 / ratio) / np.sqrt(1 + input_q ** 2 * (ratio - 1 / ratio) ** 2)


def tank_fit(freq, gain, input_hz, input_q):
    """f0, Q, G0 and the relative rms misfit of one code's linear gain, over
    the points within 3 dB of its peak once the input loop is divided out."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    tank = gain / input_gain(freq, input_hz, input_q)
    top = int(np.argmax(tank))
    if top in (0, freq.size - 1):
        raise MeasureError("the tank's peak lies at the sweep's end")
    near = tank > tank[top] / math.sqrt(2)
    if near.sum() < 5:
        raise MeasureError("fewer than five points within 3 dB of the peak")
    ghz = freq[near] / 1e9
    basis = np.vstack([np.ones(ghz.size), ghz ** 2, ghz ** -2]).T
    (flat, rising, falling), *_ = np.linalg.lstsq(basis, tank[near] ** -2, rcond=None)
    if rising <= 0 or falling <= 0 or flat + 2 * math.sqrt(rising * falling) <= 0:
        return None
    centre = (falling / rising) ** 0.25
    peak_sq = 1 / (flat + 2 * math.sqrt(rising * falling))
    quality = math.sqrt(rising * peak_sq) * centre
    fitted = (basis @ np.array([flat, rising, falling])).clip(min=1e-300) ** -0.5
    misfit = float(np.sqrt(np.mean((fitted / tank[near] - 1) ** 2)))
    return centre * 1e9, quality, math.sqrt(peak_sq), misfit


def _total_misfit(curves, input_hz, input_q):
    total = 0.0
    for freq, gain in curves:
        fitted = tank_fit(freq, gain, input_hz, input_q)
        if fitted is None:
            return math.inf
        total += fitted[3] ** 2
    return total


def input_fit(curves):
    """fin and Qin that fit every curve best: a coarse grid, then a fine one
    around its best point."""
    best = (math.inf, None, None)
    for input_hz in INPUT_GRID[0]:
        for input_q in INPUT_GRID[1]:
            best = min(best, (_total_misfit(curves, input_hz, input_q), input_hz, input_q))
    if not math.isfinite(best[0]):
        raise MeasureError("no input loop on the grid fits the curves")
    step_hz, step_q, reach = INPUT_REFINE
    _, centre_hz, centre_q = best
    for input_hz in centre_hz + step_hz * np.arange(-reach, reach + 1):
        for input_q in centre_q + step_q * np.arange(-reach, reach + 1):
            if input_q > 0:
                best = min(best, (_total_misfit(curves, input_hz, input_q), input_hz, input_q))
    return best[1], best[2], math.sqrt(best[0] / len(curves))


def fit(curves, coil, counts, typical):
    """curves: {code: (freq, linear gain)} for codes 0 and 31; coil: Ld in H;
    counts: {"mim": Nmim, "mos": Nmos} at this corner; typical: NMIM0, NMOS0,
    A, B and MU of the logic's package. Returns the model's parameters and
    spreads, named as in model/model_params_pkg.sv."""
    missing = [code for code in FIT_CODES if code not in curves]
    if missing:
        raise MeasureError(f"no gain curve for code {missing[0]}")
    if coil <= 0 or min(counts.values()) <= 0:
        raise MeasureError("the coil and both counts must be positive")
    input_hz, input_q, input_misfit = input_fit([curves[code] for code in FIT_CODES])
    tanks = {code: tank_fit(*curves[code], input_hz, input_q) for code in FIT_CODES}
    low, high = FIT_CODES
    omega = {code: 2 * math.pi * tanks[code][0] for code in FIT_CODES}
    cap = {code: 1 / (omega[code] ** 2 * coil) for code in FIT_CODES}
    parallel = {code: tanks[code][1] / (omega[code] * cap[code]) for code in FIT_CODES}

    # 1/Rp = G + Gs (fref/f0)^2, exact through both codes
    rows = [[1.0, (REFERENCE_HZ / tanks[code][0]) ** 2] for code in FIT_CODES]
    loss_flat, loss_coil = np.linalg.solve(np.array(rows), [1 / parallel[code] for code in FIT_CODES])
    gm = float(np.mean([tanks[code][2] / parallel[code] for code in FIT_CODES]))

    mim = counts["mim"] / typical["NMIM0"] - 1
    mos = counts["mos"] / typical["NMOS0"] - 1
    step = (cap[high] - cap[low]) / (high - low) / (1 + typical["MU"] * mim)
    fixed = typical["A"] * step
    gate = typical["B"] * step
    untracked = cap[low] - low * step * (1 + typical["MU"] * mim) - fixed * (1 + mim) - gate * (1 + mos)
    return {
        "LD_H": coil, "STEP_F": step, "FIXED_MIM_F": fixed, "GATE_F": gate, "UNTRACKED_F": untracked,
        "STEP_MU": typical["MU"], "LOSS_FLAT_S": float(loss_flat), "LOSS_COIL_S": float(loss_coil),
        "GM_S": gm, "INPUT_HZ": float(input_hz), "INPUT_QUALITY": float(input_q),
        "mim_spread": mim, "mos_spread": mos, "input_misfit": input_misfit,
    }


def shares(parameters, code):
    """MIM, MOS-gate and untracked shares of the tank at a code."""
    mim, mos = parameters["mim_spread"], parameters["mos_spread"]
    mim_part = (parameters["FIXED_MIM_F"] * (1 + mim)
                + code * parameters["STEP_F"] * (1 + parameters["STEP_MU"] * mim))
    gate_part = parameters["GATE_F"] * (1 + mos)
    total = mim_part + gate_part + parameters["UNTRACKED_F"]
    return {"mim": mim_part / total, "mos": gate_part / total, "untracked": parameters["UNTRACKED_F"] / total,
            "total_f": total}


def gain_curve(path):
    """Frequency and linear gain (the mixer gate over half the EMF) of one
    code's AC table."""
    table = rfmeas.read_table(path)
    return rfmeas.column(table, "frequency"), 2 * np.abs(rfmeas.column(table, "v(mixg)"))


def coil(text, instance="XLd"):
    """Ld's inductance from the top level's netlist."""
    found = re.search(rf"(?im)^{instance}\s+\S+\s+\S+\s+coils\s+l=([\d.]+)(n|p)?\b", text)
    if not found:
        raise MeasureError(f"no {instance} coil in the netlist")
    return float(found[1]) * {"n": 1e-9, "p": 1e-12, None: 1.0}[found[2]]
