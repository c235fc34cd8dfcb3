# ==============================================================================
# sweep.py: figures of the RF benches from their tables
# ==============================================================================
"""Post script of the rf, stab and step benches. It reads the tables that the
deck wrote into $SIGNOFF_DIR and prints "name = number" for each group of
tables that is there; a group that is there only in part, or no group at all,
is an error."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

CENTRE      = 4.0e9
CODES       = 32
SOURCE_OHMS = 50.0
LOAD_COIL   = 2e-9                                  # Ld
LOAD_LOSS   = 2 * math.pi * CENTRE * LOAD_COIL / 10  # Q of 10 at 4 GHz
STAB_CODES  = (0, 16, 31)
KICK_DELAY  = 1e-9                                  # four cycles at 4 GHz


def gain_db(table, name):
    """The mixer gate over half the EMF (EMF = 1)."""
    return rfmeas.db20(2 * rfmeas.column(table, name))


def only_voltage(table, path):
    names = [name for name in table if name != "frequency"]
    if "frequency" not in table or len(names) != 1 or not np.iscomplexobj(table[names[0]]):
        raise MeasureError(f"{path}: want the frequency and one complex voltage, got {list(table)}")
    return names[0]


# ---- every code ----------------------------------------------------------------

def code_gains(folder):
    gains = {}
    for code in range(CODES):
        path = folder / f"code{code:02d}.txt"
        table = rfmeas.read_table(path)
        gains[code] = table["frequency"], gain_db(table, only_voltage(table, path))
    return gains


def code_figures(folder):
    gains = code_gains(folder)
    peaks = {code: rfmeas.peak(*gains[code])[0] for code in gains}
    steps = rfmeas.referred_steps(peaks, CENTRE)
    best = rfmeas.best_code(peaks, CENTRE)
    trimmed = best if best < CODES - 1 else best - 1
    low, high = rfmeas.band_3db(*gains[best])
    return {
        "code_best":    best,
        "gain_best_db": rfmeas.value_at(*gains[best], CENTRE),
        "bw_best_mhz":  (high - low) / 1e6,
        "k_true":       rfmeas.continuous_code(peaks, CENTRE),
        "step_pct":     steps[trimmed],
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "f_code0_ghz":  peaks[0] / 1e9,
        "f_code31_ghz": peaks[CODES - 1] / 1e9,
    }


# ---- the rf deck: gain, match and noise at one code, and the tank ------------

def rf_figures(folder):
    figures = rfmeas.response_figures(rfmeas.read_table(folder / "ac.txt"), rfmeas.read_table(folder / "noise.txt"),
                                      "v(gate)", CENTRE, SOURCE_OHMS)

    # 1 A into OUT; one off slice of the bank stands for all of them, with
    # its switch's and its pull-up's drains on D
    tank = rfmeas.read_table(folder / "tank.txt")
    f_tank = rfmeas.column(tank, "frequency")
    scalar = {name: float(rfmeas.column(tank, name)[0]) for name in
              ("cj_out", "cj_slice", "cj_pull", "n_on", "n_off", "c_fixed")}
    v_out = rfmeas.column(tank, "v(out)")
    c_tank = float(rfmeas.tank_capacitance(f_tank, v_out, LOAD_COIL, LOAD_LOSS)[0])
    c_unit = float(abs(rfmeas.column(tank, "i(vunit)")[0]) / (2 * math.pi * f_tank[0]))
    c_drain = float(rfmeas.node_capacitance(f_tank, c_unit, v_out, rfmeas.column(tank, "vslice"))[0])
    per_slice = rfmeas.series_junction(c_unit, c_drain, scalar["cj_slice"] + scalar["cj_pull"])
    junction = scalar["cj_out"] + scalar["n_off"] * per_slice

    return figures | {
        "ctank_ff":     c_tank * 1e15,
        "cunit_ff":     c_unit * 1e15,
        "cx_ff":        (c_tank - scalar["c_fixed"] - scalar["n_on"] * c_unit) * 1e15,
        "cj_ff":        junction * 1e15,
        "cj_share_pct": 100 * junction / c_tank,
    }


# ---- the stab deck: two-port at three codes, and a kick ------------------------

def stab_figures(folder):
    figures, worst = {}, []
    for code in STAB_CODES:
        table = rfmeas.read_table(folder / f"sp{code:02d}.txt")
        freq = rfmeas.column(table, "frequency")
        s = {name: rfmeas.column(table, name) for name in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")}
        mu = rfmeas.edwards_sinsky_mu(s["s_1_1"], s["s_1_2"], s["s_2_1"], s["s_2_2"])
        worst.append(rfmeas.least(freq, mu))
        figures[f"mu_band_c{code:02d}"] = rfmeas.least(freq, mu, np.abs(s["s_2_1"]) > 1)[0]
    figures["mu_min"], f_least = min(worst)
    figures["f_mu_min_ghz"] = f_least / 1e9

    kick = rfmeas.read_table(folder / "kick.txt")
    time, out = rfmeas.column(kick, "time"), rfmeas.column(kick, "v(out)")
    figures["kick_decay"] = rfmeas.kick_decay(time, out, KICK_DELAY)
    figures["kick_late"] = rfmeas.kick_decay(time, out, 4 * KICK_DELAY)
    return figures


# each group with the tables that show it is there
GROUPS = [(code_figures, ["code*.txt"]),
          (rf_figures,   ["ac.txt", "noise.txt", "tank.txt"]),
          (stab_figures, ["sp*.txt", "kick.txt"])]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    try:
        for group, patterns in GROUPS:
            if any(any(folder.glob(pattern)) for pattern in patterns):
                figures |= group(folder)
        if not figures:
            raise MeasureError(f"{folder}: no table of the rf, stab or step benches")
    except MeasureError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    rfmeas.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
