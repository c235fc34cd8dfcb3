# ==============================================================================
# block_runs.py: typical block runs behind the calibration constants
# ==============================================================================
"""Writes the JSON that gen_constants.py turns into the logic's package.

All runs are at typical (tt, 25 C, 1.8 V) on the schematic, through the same
decks as the trim bench:
  1. one MIM unit cell at nominal and at the kit's cap-high corner: 1 + m;
  2. the gain peak at every code, nominal and cap high (the mean of the
     kit's two resistor corners paired with it). With y = 1/f_peak^2,
     y(k) = alpha (C_rest + k C_lsb) nominal; cap high adds
     alpha m (C_mim_fixed + k C_lsb), so two straight-line fits give
     k0 (the code for 4.0 GHz), and a = C_mim_fixed / C_lsb;
  3. the ramps on both references, timed between 0.9 V and 1.3 V and counted
     on both edges of 50 MHz: nmim0 and nmos0;
  4. the operating point's MOS gate capacitance on OUT (M2's gate-drain
     capacitance and the mixer's gate through its 0.5 pF coupling
     capacitor): b = C_mos / C_lsb.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeas  # noqa: E402
import trim  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LEAVES = ["lna", "bank", "coils", "refpair", "timer", "comparator", "biasmirror", "wires"]
CLOCK_HZ = 50e6
UNIT_UM = 2.53


def section(path, name):
    """The include lines of one section of the kit's library, written out."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"no section {name} in {path}")
    for line in body[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(folder, cap):
    """cap is nominal, or high_reshigh or high_reslow: the kit pairs a
    capacitor corner with a resistor corner."""
    lines = list(section(KIT / "sky130.lib.spice", "tt"))
    if cap != "nominal":
        res = cap.split("_res")[1]
        lines = [line.replace("cap_nom", "cap_high").replace("res_nom", f"res_{res}")
                 .replace("res_typical__cap_typical", f"res_{res}__cap_high") for line in lines]
        missing = [line for line in lines if line.startswith(".include") and not Path(line.split()[1]).is_file()]
        if missing:
            raise SystemExit(f"the kit has no file for {missing[0]}")
    path = folder / f"header_{cap}.spice"
    path.write_text("\n".join(lines + [".option seed=1", ".temp 25", ".param vdd=1.8"]) + "\n")
    return path


def environment(folder, cap):
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / f"circuit/{cell}.spice").read_text() for cell in LEAVES))
    return {"corner": f"tt cap {cap}", "header": header(folder, cap), "netlist": netlist, "dir": folder, "vdd": 1.8}


# ---- 1: the unit cell ------------------------------------------------------------------

def unit_capacitance(env, folder):
    deck = f"""* unit cell
.include {env['header']}
Xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM} l={UNIT_UM}
Vac top 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 4g 4g
let cap = -imag(i(vac)) / (2 * pi * 4e9)
print cap
.endc
.end
"""
    text = trim.ngspice(deck, folder, "unit")
    return float(re.findall(rf"(?m)^cap\s*=\s*({trim.NUMBER})", text)[-1])


# ---- 2: the tank ---------------------------------------------------------------------------

def line_fit(codes, values):
    slope, intercept = np.polyfit(np.asarray(codes, float), np.asarray(values, float), 1)
    return intercept, slope


# ---- 3: the references ----------------------------------------------------------------------

def ramp_deck(env, steer, select):
    """The caps are held in reset for the first microsecond, then IREF is
    steered onto one of them, as the logic does."""
    vdd = env["vdd"]
    release = f"pwl(0 0 1u 0 1.0002u {vdd})"
    controls = {"STM": "0", "STS": "0", "SELS": str(select * vdd), "REFH": "0", "CMPEN": "0", "AMP_EN": "0",
                "RST": f"pwl(0 {vdd} 1u {vdd} 1.0002u 0)", steer: release}
    drive = trim.static_controls(env, 16).splitlines()
    lines = [line for line in drive if not re.match(r"(?i)^v(amp_en|rst|stm|sts|sels|refh|cmpen)in ", line)]
    lines += [f"V{name.lower()}in {name.lower()}_in 0 {level}" for name, level in controls.items()]
    return trim.common(env) + "\n".join(lines) + """
.control
set num_threads=1
save v(xtop.ramp)
tran 20n 17u 0 20n
meas tran t_low when v(xtop.ramp)=0.9 rise=1
meas tran t_high when v(xtop.ramp)=1.3 rise=1
.endc
.end
"""


def ramp_count(env, folder, steer, select):
    text = trim.ngspice(ramp_deck(env, steer, select), folder, f"ramp_{steer.lower()}")
    seconds = trim.measured(text, "t_high") - trim.measured(text, "t_low")
    return 2 * CLOCK_HZ * seconds


# ---- 4: MOS capacitance on OUT ---------------------------------------------------------------

M2_CGD = "@m.xtop.xlna.xm2.msky130_fd_pr__nfet_01v8[cgd]"
MIXER_CGG = "@m.xmix.xmp.msky130_fd_pr__nfet_01v8[cgg]"
COUPLING_F = 0.5e-12


def mos_capacitance(env, folder):
    deck = trim.common(env) + trim.static_controls(env, 16) + f""".control
set num_threads=1
op
print {M2_CGD}
print {MIXER_CGG}
.endc
.end
"""
    text = trim.ngspice(deck, folder, "mos_op")
    values = []
    for name in (M2_CGD, MIXER_CGG):
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({trim.NUMBER})", text)
        if not found:
            raise SystemExit(f"{name} is not in the operating point")
        values.append(abs(float(found[-1])))
    cascode, mixer = values
    # the mixer gate is seen through its coupling capacitor
    return cascode + mixer * COUPLING_F / (mixer + COUPLING_F)


def simulator_settings(work):
    """The same ngspice start-up as the sign-off runs, so that the constants
    come from the simulator settings that the trim bench sees."""
    folder = work / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def main(out):
    work = ROOT / "build/constants/runs"
    simulator_settings(work)
    figures = {}
    peaks, units = {}, {}
    for cap in ("nominal", "high_reshigh", "high_reslow"):
        folder = work / cap
        folder.mkdir(parents=True, exist_ok=True)
        env = environment(folder, cap)
        units[cap] = unit_capacitance(env, folder)
        peaks[cap] = trim.run_sweep(env, folder)
        if cap == "nominal":
            figures["nmim0"] = ramp_count(env, folder, "STM", 0)
            figures["nmos0"] = ramp_count(env, folder, "STS", 1)
            mos = mos_capacitance(env, folder)
    codes = sorted(peaks["nominal"])
    nominal = [1 / peaks["nominal"][code] ** 2 for code in codes]
    # the two resistor corners around cap high cancel the de-Q resistor's pull
    shifted = [(1 / peaks["high_reshigh"][code] ** 2 + 1 / peaks["high_reslow"][code] ** 2) / 2 - y
               for code, y in zip(codes, nominal)]
    c0, c1 = line_fit(codes, nominal)
    d0, d1 = line_fit(codes, shifted)
    m = units["high_reshigh"] / units["nominal"] - 1
    where = "block_runs.py, tt 25 C 1.8 V schematic"
    values = {
        "nmim0": (figures["nmim0"], f"{where}: MIM reference ramp 0.9 to 1.3 V, both edges of 50 MHz"),
        "nmos0": (figures["nmos0"], f"{where}: MOS reference ramp 0.9 to 1.3 V, both edges of 50 MHz"),
        "a": (d0 / d1, f"{where}: gain-peak shift at cap high against code, intercept over slope"),
        "b": (mos / units["nominal"], f"{where}: MOS gate capacitance on OUT ({mos * 1e15:.2f} fF) over the unit cell"),
        "k0": ((1 / trim.CENTRE ** 2 - c0) / c1, f"{where}: code of the 4.0 GHz peak, line fit of 1/f^2"),
    }
    figures = {key: {"value": round(value, 6), "source": source} for key, (value, source) in values.items()}
    figures["checks"] = {
        "unit_ff": units["nominal"] * 1e15, "m_cap_high": m,
        "peak_code0_ghz": peaks["nominal"][0] / 1e9, "peak_code31_ghz": peaks["nominal"][31] / 1e9,
        "rest_lsb": c0 / c1, "mim_tracking_share_of_slope": d1 / c1 / m,
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(figures, indent=2) + "\n")
    print(json.dumps(figures, indent=2))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/constants/typical.json")
