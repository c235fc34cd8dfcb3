# ==============================================================================
# model.py: real-number model against the transistors at one corner
# ==============================================================================
"""Run by signoff as the command of bench `model`, once a corner, in
$SIGNOFF_DIR. Block runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
core extracted): AC at codes 0, 8, 16, 24 and 31, and the ramps on both
references. The model's parameters are fitted to codes 0 and 31 and the
counts; the model then runs in Icarus, and its gain peaks at codes 8, 16
and 24 are compared with the transistors'."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "scripts")]
import block_runs  # noqa: E402
import model_fit  # noqa: E402
import out_wiring  # noqa: E402
import rfmeas  # noqa: E402
import trim  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

COMPARED   = (8, 16, 24)
CODES      = (0, *COMPARED, 31)
POINTS     = 701                    # 5 MHz over 2.5 to 6 GHz
MODEL_SV   = ["model/model_params_pkg.sv", "model/tank_model.sv", "benches/model_tb.sv"]
PACKAGE    = ROOT / "rtl/calib_constants_pkg.sv"
PARAMETERS = {"LD_H": "LD", "STEP_F": "STEP", "FIXED_MIM_F": "FIXED_MIM", "GATE_F": "GATE",
              "UNTRACKED_F": "UNTRACKED", "STEP_MU": "STEP_SHARE", "LOSS_FLAT_S": "LOSS_FLAT",
              "LOSS_COIL_S": "LOSS_COIL", "GM_S": "GM", "INPUT_HZ": "INPUT_F", "INPUT_QUALITY": "INPUT_Q",
              "mim_spread": "MIM_SPREAD", "mos_spread": "MOS_SPREAD"}


def typical_constants(path=PACKAGE):
    """NMIM0, NMOS0, A, B and MU, the typical figures behind the logic's
    constants."""
    text = Path(path).read_text()
    found = {}
    for name in ("NMIM0", "NMOS0", "A", "B", "MU"):
        match = re.search(rf"localparam\s+real\s+{name}\s*=\s*({trim.NUMBER})\s*;", text)
        if not match:
            raise trim.BenchError(f"{name} is not in {path}")
        found[name] = float(match[1])
    return found


def wiring_capacitance(netlist):
    """OUT's wiring: the extracted core's and the estimate outside it."""
    extracted = out_wiring.figures(Path(netlist).read_text())["out_wiring_ff"] * 1e-15
    estimate = re.search(r"(?im)^Cout\s+OUT\s+VSS\s+(\S+)", (ROOT / "circuit/wires.spice").read_text())
    if not estimate:
        raise MeasureError("no Cout on OUT in circuit/wires.spice")
    return extracted + out_wiring.number(estimate[1])


def run_model(parameters, folder):
    """Gain peaks of the model at every code of CODES, from Icarus."""
    image = folder / "model_tb.vvp"
    overrides = [f"-Pmodel_tb.{PARAMETERS[name]}={parameters[name]:.12g}" for name in PARAMETERS]
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(image), *overrides,
               *[str(ROOT / path) for path in MODEL_SV]]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "model_compile.log").write_text(" ".join(command) + "\n" + compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise trim.BenchError(f"iverilog failed: {compiled.stderr.strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise trim.BenchError(f"vvp failed ({ran.returncode})")
    return model_peaks(ran.stdout)


def model_peaks(text):
    peaks = {}
    for code in CODES:
        found = re.findall(rf"(?m)^model_c{code:02d} peak_hz = ({trim.NUMBER}) peak_db = ({trim.NUMBER}) "
                           rf"gain_4g_db = ({trim.NUMBER})", text)
        if len(found) != 1:
            raise MeasureError(f"the model printed {len(found)} lines for code {code}")
        peaks[code] = tuple(float(value) for value in found[0])
    return peaks


def centre_errors(transistor, model):
    """Signed error of the model's gain peak, in % of the transistors'."""
    return {code: (model[code] / transistor[code] - 1) * 100 for code in COMPARED}


def centring_code(peaks):
    """The code nearest 4.0 GHz, from a line through 1/f^2 of the measured
    codes (the tank is linear in the code)."""
    codes = sorted(peaks)
    slope, intercept = np.polyfit(codes, [peaks[code] ** -2 for code in codes], 1)
    if slope <= 0:
        raise MeasureError("the gain peak does not fall with the code")
    return int(min(max(round((model_fit.REFERENCE_HZ ** -2 - intercept) / slope), 0), 31))


def main():
    env = trim.environment()
    folder = env["dir"]
    out = folder / "sweep"
    out.mkdir(exist_ok=True)
    trim.ngspice(trim.sweep_deck(env, out, CODES, POINTS), folder, "sweep")
    curves = {code: model_fit.gain_curve(out / f"code{code:02d}.txt") for code in CODES}
    peaks = {code: rfmeas.peak(curves[code][0], rfmeas.db20(curves[code][1]))[0] for code in CODES}
    counts = {"mim": block_runs.ramp_count(env, folder, "STM", 0),
              "mos": block_runs.ramp_count(env, folder, "STS", 1)}

    coil = model_fit.coil((ROOT / "circuit/toplark.spice").read_text())
    parameters = model_fit.fit({code: curves[code] for code in model_fit.FIT_CODES}, coil, counts,
                               typical_constants())
    model = run_model(parameters, folder)
    errors = centre_errors(peaks, {code: model[code][0] for code in CODES})

    # tank shares at the code nearest 4.0 GHz on the transistors
    best = centring_code(peaks)
    shares = model_fit.shares(parameters, best)
    wiring = wiring_capacitance(env["netlist"])
    figures = {
        "fc_err_pct": max(abs(error) for error in errors.values()),
        **{f"fc_err_c{code:02d}_pct": errors[code] for code in COMPARED},
        **{f"gain_err_c{code:02d}_db": model[code][1] - rfmeas.peak(curves[code][0], rfmeas.db20(curves[code][1]))[1]
           for code in COMPARED},
        "n_mim": counts["mim"], "n_mos": counts["mos"],
        "mim_spread_pct": parameters["mim_spread"] * 100, "mos_spread_pct": parameters["mos_spread"] * 100,
        "step_ff": parameters["STEP_F"] * 1e15, "fixed_mim_ff": parameters["FIXED_MIM_F"] * 1e15,
        "gate_ff": parameters["GATE_F"] * 1e15, "untracked_ff": parameters["UNTRACKED_F"] * 1e15,
        "wiring_ff": wiring * 1e15, "junction_ff": (parameters["UNTRACKED_F"] - wiring) * 1e15,
        "gm_ms": parameters["GM_S"] * 1e3, "loss_flat_us": parameters["LOSS_FLAT_S"] * 1e6,
        "loss_coil_us": parameters["LOSS_COIL_S"] * 1e6, "input_ghz": parameters["INPUT_HZ"] / 1e9,
        "input_q": parameters["INPUT_QUALITY"], "input_misfit_pct": parameters["input_misfit"] * 100,
        "share_code": best, "share_mim_pct": shares["mim"] * 100, "share_mos_pct": shares["mos"] * 100,
        # the untracked part less the wiring: drain junctions on OUT and behind
        # the off slices' MIM, and the cascode's output
        "share_junction_pct": (parameters["UNTRACKED_F"] - wiring) / shares["total_f"] * 100,
        "share_wiring_pct": wiring / shares["total_f"] * 100,
    }
    rfmeas.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, MeasureError, out_wiring.NetlistError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
