# ==============================================================================
# block_runs.py: typical block runs behind the calibration constants
# ==============================================================================
"""Writes the JSON that gen_constants.py turns into the logic's package.

All runs are at typical process, 25 C and 1.8 V, with the cells as sign-off
simulates them (the drawn core extracted), through the same decks as the
trim bench:
  1. one MIM unit cell at nominal and at the kit's cap-high corner, a check
     on 1 + m, which is taken from the MIM reference's counts (3);
  2. the gain peak at every code, nominal and at both MIM corners (each the
     mean of the kit's two resistor corners paired with it), and at code 16
     with a known capacitor added on OUT. With y = 1/f_peak^2 and the step
     C_lsb (1 + mu m) (its switch and pull-up loss does not follow the MIM),
     y(k) = alpha (C_rest + k C_lsb) nominal, and a MIM corner adds
     alpha m (C_mim_fixed + k mu C_lsb), so line fits give k0 (the code for
     4.0 GHz), a = C_mim_fixed / C_lsb and mu, and the probe gives alpha,
     so C_lsb;
  3. the ramps on both references, timed between 0.9 V and 1.3 V and counted
     on both edges of 50 MHz: nmim0 and nmos0, and the MIM reference's at
     both MIM corners: 1 + m;
  4. the operating point's MOS gate capacitance on OUT (M2's gate-drain
     capacitance and the mixer's gate through its 0.5 pF coupling
     capacitor), on the schematic core: b = C_mos / C_lsb.
"""

import json
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
import rfmeas  # noqa: E402
import trim  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CONFIG = ROOT / "signoff/toplark.toml"
EXTRACTED = ROOT / "build/extracted"
CLOCK_HZ = 50e6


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
    """cap is nominal, or SIDE_resRES (high_reshigh, low_reslow, ...): the
    kit pairs a capacitor corner with a resistor corner."""
    lines = list(section(KIT / "sky130.lib.spice", "tt"))
    if cap != "nominal":
        side, res = cap.split("_res")
        lines = [line.replace("cap_nom", f"cap_{side}").replace("res_nom", f"res_{res}")
                 .replace("res_typical__cap_typical", f"res_{res}__cap_{side}") for line in lines]
        missing = [line for line in lines if line.startswith(".include") and not Path(line.split()[1]).is_file()]
        if missing:
            raise SystemExit(f"the kit has no file for {missing[0]}")
    path = folder / f"header_{cap}.spice"
    options = configuration()["spice"].get("options", "")
    path.write_text("\n".join(lines + [f".option seed=1 {options}", ".temp 25", ".param vdd=1.8"]) + "\n")
    return path


def configuration():
    """The whole circuit's configuration with its included files: their
    [[cell]] lists added up, any other key taken where the file itself has
    none (signoff's own rule: no include overrides another)."""
    config = tomllib.loads(CONFIG.read_text())
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in tomllib.loads((ROOT / name).read_text()).items():
            if key == "cell":
                config.setdefault("cell", []).extend(value)
            else:
                config.setdefault(key, value)
    return config


def schematic(path):
    """A schematic file with its relative includes written in place."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and not Path(words[1]).is_absolute():
            lines.append(schematic(path.parent / words[1].strip("\"'")))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def cell_netlists(extracted=True):
    """The trim bench's cells as sign-off simulates them: a cell with a
    layout as its extracted netlist (signoff extract), the others as drawn
    in circuit/."""
    config = configuration()
    cells = {name: None for name in config["library"]["cells"]}
    for entry in config.get("cell", []):
        cells[entry["name"]] = entry.get("layout") if extracted else None
    texts = []
    for name, layout in cells.items():
        if layout:
            extracted = EXTRACTED / f"{name}.spice"
            if not extracted.is_file():
                raise SystemExit(f"{extracted} is missing: run make extract")
            texts.append(extracted.read_text())
        else:
            texts.append(schematic(ROOT / f"circuit/{name}.spice"))
    return "".join(texts)


def environment(folder, cap, extracted=True):
    netlist = folder / ("cells.spice" if extracted else "schematic.spice")
    netlist.write_text(cell_netlists(extracted))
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


PROBE_F      = 20e-15              # about 1.5 steps
PROBE_POINTS = 601
PROBE_BAND   = (3.4e9, 4.6e9)


def probe_deck(env, out, extra):
    """AC at code 16 with an ideal capacitor added on OUT."""
    probe = f"Cprobe OUT 0 {extra:g}\n" if extra else ""
    return trim.common(env) + trim.static_controls(env, 16) + probe + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin {PROBE_POINTS} {PROBE_BAND[0]:g} {PROBE_BAND[1]:g}
wrdata {out} v(mixg)
.endc
.end
"""


def probe_peak(env, folder, extra):
    out = folder / f"probe_{extra * 1e15:.0f}ff.txt"
    trim.ngspice(probe_deck(env, out, extra), folder, f"probe_{extra * 1e15:.0f}ff")
    table = rfmeas.read_table(out)
    return rfmeas.peak(rfmeas.column(table, "frequency"), rfmeas.db20(2 * rfmeas.column(table, "v(mixg)")))[0]


def tank_slope(env, folder):
    """alpha: 1/f_peak^2 per farad on OUT, from a known probe capacitor."""
    bare, loaded = (probe_peak(env, folder, extra) for extra in (0, PROBE_F))
    return (loaded ** -2 - bare ** -2) / PROBE_F


def tank_fit(peaks, spreads, alpha):
    """With y = 1/f_peak^2 and the step Clsb0 (1 + mu m):
      nominal       y(k) = alpha (C_rest + k Clsb0)                 = c0 + c1 k
      cap corner    y(k) - nominal = alpha m (C_fix + k mu Clsb0)    = m (d0 + d1 k)
    so a = C_fix/Clsb0 = d0/c1, mu = d1/c1, Clsb0 = c1/alpha. The tank bends a
    little with m, so d0 and d1 are fitted over both MIM corners at once."""
    codes = sorted(peaks["nominal"])
    nominal = [1 / peaks["nominal"][code] ** 2 for code in codes]
    c0, c1 = line_fit(codes, nominal)
    rows, shifts = [], []
    for side, m in spreads.items():
        # the two resistor corners around each cap corner cancel the de-Q
        # resistor's pull
        for code, y in zip(codes, nominal):
            shifted = (1 / peaks[f"{side}_reshigh"][code] ** 2 + 1 / peaks[f"{side}_reslow"][code] ** 2) / 2 - y
            rows.append([m, m * code])
            shifts.append(shifted)
    (d0, d1), *_ = np.linalg.lstsq(np.array(rows), np.array(shifts), rcond=None)
    return {"k0": (1 / trim.CENTRE ** 2 - c0) / c1, "a": d0 / c1, "mu": d1 / c1,
            "step": c1 / alpha, "rest_lsb": c0 / c1}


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
tran 20n 22u 0 20n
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

UNIT_UM = float(re.search(r"(?m)^XC\s+OUT\s+D\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)",
                           (ROOT / "circuit/bank.spice").read_text())[1])
# An extracted core renumbers its devices, so the MOS gate capacitance on OUT
# is read from the schematic core, where the devices keep their names.
M2_CGD = "@m.xtop.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[cgd]"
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


def model_parameters(sweeps, values):
    """The real-number model fitted to the nominal sweep, at zero spread."""
    curves = {code: model_fit.gain_curve(sweeps / f"code{code:02d}.txt") for code in model_fit.FIT_CODES}
    typical = {"NMIM0": values["nmim0"][0], "NMOS0": values["nmos0"][0],
               "A": values["a"][0], "B": values["b"][0], "MU": values["mu"][0]}
    coil = model_fit.coil((ROOT / "circuit/toplark.spice").read_text())
    fitted = model_fit.fit(curves, coil, {"mim": typical["NMIM0"], "mos": typical["NMOS0"]}, typical)
    return {name: float(f"{value:.9e}") for name, value in fitted.items()}


def simulator_settings(work):
    """The same ngspice start-up as the sign-off runs, so that the constants
    come from the simulator settings that the trim bench sees."""
    folder = work / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       "set ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


CAPS = ("nominal", "high_reshigh", "high_reslow", "low_reshigh", "low_reslow")


def cap_runs(work, cap):
    """The runs of one passive corner, each in the corner's own folder."""
    folder = work / cap
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(folder, cap)
    found = {"unit": unit_capacitance(env, folder), "peaks": trim.run_sweep(env, folder),
             "count": ramp_count(env, folder, "STM", 0)}
    if cap == "nominal":
        found["nmos0"] = ramp_count(env, folder, "STS", 1)
        found["mos"] = mos_capacitance(environment(folder, cap, extracted=False), folder)
        found["alpha"] = tank_slope(env, folder)
    return found


def main(out):
    work = ROOT / "build/constants/runs"
    simulator_settings(work)
    # the passive corners are independent runs: one process each
    with ProcessPoolExecutor(max_workers=len(CAPS)) as pool:
        runs = dict(zip(CAPS, pool.map(cap_runs, [work] * len(CAPS), CAPS)))
    units = {cap: runs[cap]["unit"] for cap in CAPS}
    peaks = {cap: runs[cap]["peaks"] for cap in CAPS}
    counts = {cap: runs[cap]["count"] for cap in CAPS}
    mos, alpha = runs["nominal"]["mos"], runs["nominal"]["alpha"]
    figures = {"nmos0": runs["nominal"]["nmos0"], "nmim0": counts["nominal"]}
    # m as the logic reads it, Nmim/Nmim0 - 1: the reference's own wiring and
    # switches dilute the unit cell's m by about 2%
    spreads = {side: (counts[f"{side}_reshigh"] + counts[f"{side}_reslow"]) / 2 / counts["nominal"] - 1
               for side in ("high", "low")}
    tank = tank_fit(peaks, spreads, alpha)
    drawn = [entry["name"] for entry in configuration().get("cell", []) if entry.get("layout")]
    netlists = f"extracted {', '.join(drawn)}, other blocks schematic" if drawn else "schematic"
    where = f"block_runs.py, tt 25 C 1.8 V, {netlists}"
    step = f"the typical step ({tank['step'] * 1e15:.2f} fF)"
    values = {
        "nmim0": (figures["nmim0"], f"{where}: MIM reference ramp 0.9 to 1.3 V, both edges of 50 MHz"),
        "nmos0": (figures["nmos0"], f"{where}: MOS reference ramp 0.9 to 1.3 V, both edges of 50 MHz"),
        "a": (tank["a"], f"{where}: fixed MIM on OUT over {step}, gain-peak shift at cap high and low"),
        "b": (mos / tank["step"], f"{where}: MOS gate capacitance on OUT ({mos * 1e15:.2f} fF) over {step}"),
        "mu": (tank["mu"], f"{where}: the step's share of the MIM corner, gain-peak shift at cap high and low"),
        "k0": (tank["k0"], f"{where}: code of the 4.0 GHz peak, line fit of 1/f^2"),
    }
    figures = {key: {"value": round(value, 6), "source": source} for key, (value, source) in values.items()}
    figures["model"] = model_parameters(work / "nominal" / "sweep", values)
    figures["checks"] = {
        "unit_ff": units["nominal"] * 1e15, "m_cap_high": spreads["high"], "m_cap_low": spreads["low"],
        "m_unit_cap_high": units["high_reshigh"] / units["nominal"] - 1, "step_ff": tank["step"] * 1e15,
        "alpha_per_pf": alpha * 1e-12,
        "peak_code0_ghz": peaks["nominal"][0] / 1e9, "peak_code31_ghz": peaks["nominal"][31] / 1e9,
        "rest_lsb": tank["rest_lsb"],
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(figures, indent=2) + "\n")
    print(json.dumps(figures, indent=2))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/constants/typical.json")
