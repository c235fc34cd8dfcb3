# ==============================================================================
# trim.py: closed-loop trim bench of the whole Toplark circuit
# ==============================================================================
"""Run by signoff as the command of bench `trim`, once for each corner and
mismatch sample, in $SIGNOFF_DIR. Three ngspice processes: the calibration
transient with the logic in d_cosim, AC and .noise at the code that it picked,
and AC at every code for the best-centring code and the step. Each loads the
corner's models from $SIGNOFF_HEADER and the blocks from $SIGNOFF_NETLIST.

The logic's clock is made in the event domain (`--clock event`, the default):
only the logic reads it. `--clock analog` feeds it from a PULSE source through
an adc_bridge instead, for the comparison of signoff/clock/clock.toml."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CENTRE = 4.0e9
CODES = range(32)
LOOP_END = 40e-6
# maximum step on each clock: 4 ns kept the ramps' crossings within 0.01 count
# of 2 ns at the five corners, 5 ns moved the MOS ramp by 3 ns; the analog
# clock keeps the bench's former 2 ns (doc/notes/trim-event-clock.md)
MAX_STEP = {"event": 4e-9, "analog": 2e-9}
AMPLIFY = 3e-6
SOURCE_OHMS = 50.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONTROLS = ["AMP_EN", "STM", "STS", "RST", "SELS", "REFH", "CMPEN"]
LEVEL_LOW = 0.9
LEVEL_HIGH = 1.3
CLOCK_HZ = 50e6
COUNTS_PER_SECOND = 2 * CLOCK_HZ
# the analog clock's first mid-level crossing (its edge runs 5.0 to 5.2 ns)
CLOCK_FIRST_RISE = 5.1e-9
CLOCKS = ("event", "analog")
# d_cosim's output delay on each clock (benches/calib_logic.spice): 10 ps
# over the maximum step, or 10 ps as the analog clock always had
OUTPUT_DELAY = {"event": f"{(MAX_STEP['event'] + 10e-12) * 1e9:g}n", "analog": "10p"}
PACKAGE = ROOT / "rtl/calib_constants_pkg.sv"
M1_CURRENT = "@r.xtop.xls.rloss[i]"
BITS = [f"B{bit}" for bit in range(5)]


class BenchError(Exception):
    pass


# ---- decks ---------------------------------------------------------------------------

def common(env):
    """Models, blocks, the top level and the bench parts. The toplark instance
    comes first so that every deck of one sample draws the same mismatch."""
    return f"""* trim bench, {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/circuit/toplark.spice
.include {CELLS}
.include {ROOT}/benches/parts.spice
.include {ROOT}/benches/mixer_load.spice
Xtop   RFIN OUT IREF VL VH CMP {' '.join(BITS)} {' '.join(CONTROLS)} VDD 0 toplark
Vdd    vsrc   0  {env['vdd']}
Xsup   vsrc   VDD 0 bench_supply
Vdig   VDDD   0  {env['vdd']}
Vmix   VDDMIX 0  {env['vdd']}
Vemf   emf    0  dc 0 ac 1
Xsrc   emf    RFIN 0 bench_rfsource
Xiref  IREF   0  bench_iref
Xlev   VL VH  0  bench_levels
Xmix   OUT    MIXG VDDMIX 0 mixer_load
"""


def static_controls(env, code):
    """Amplify mode held by DC levels into the same buffers the logic drives."""
    levels = {name: (code >> bit) & 1 for bit, name in enumerate(BITS)}
    levels |= {"AMP_EN": 1, "RST": 1, "STM": 0, "STS": 0, "SELS": 0, "REFH": 0, "CMPEN": 0}
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name.lower()}in {name.lower()}_in 0 {level * env['vdd']}")
        lines.append(f"Xbuf{name.lower()} {name.lower()}_in VSSD VSSD VDDD VDDD {name} sky130_fd_sc_hd__buf_2")
    lines.append("Vssd VSSD 0 0")
    return "\n".join(lines) + "\n"


def clock_source(env, clock="event"):
    """The logic's clock CLK, an event-domain node that only the logic reads.
    event: a d_osc held at 50 MHz by a grounded control, with no breakpoints
    but its edges, each at a mid-level crossing of the analog clock, and a
    buffer of the bridge's delay after it. analog: the bench clock of 200 ps
    edges through an adc_bridge of one threshold, as the logic's inputs."""
    if clock == "event":
        phase = 360 * (0.5 - CLOCK_FIRST_RISE * CLOCK_HZ)
        return (f"Aosc   0      clk_osc  clock_osc\n"
                f"Aclk   clk_osc CLK     clock_delay\n"
                f".model clock_osc d_osc (cntl_array=[-1 1] freq_array=[{CLOCK_HZ / 1e6:g}meg {CLOCK_HZ / 1e6:g}meg]\n"
                f"+                       duty_cycle=0.5 init_phase={phase:.6g})\n"
                f".model clock_delay d_buffer (rise_delay=10p fall_delay=10p)\n")
    if clock == "analog":
        return (f"Vclk   clka   0      pulse(0 {env['vdd']} 5n 200p 200p 9.8n 20n)\n"
                f"Aclk   [clka] [CLK]  clock_adc\n"
                f".model clock_adc adc_bridge (in_low={env['vdd'] / 2} in_high={env['vdd'] / 2}\n"
                f"+                            rise_delay=10p fall_delay=10p)\n")
    raise BenchError(f"no clock {clock!r}: one of {', '.join(CLOCKS)}")


def loop_deck(env, clock="event"):
    """The transient stops AMPLIFY after DONE rises (or at LOOP_END), and
    amplify mode is taken over the last two microseconds of it."""
    return common(env) + f"""Vssd   VSSD   0  0
{clock_source(env, clock)}Vrstn  RSTN   0  pwl(0 0 200n 0 200.2n {env['vdd']})
Vcal   CAL    0  {env['vdd']}
Xlogic CLK RSTN CAL CMP {' '.join(BITS)} AMP_EN STM STS RST SELS REFH CMPEN DONE ERR VDDD VSSD calib_logic
+      output_delay={OUTPUT_DELAY[clock]}
.include {ROOT}/benches/calib_logic.spice
.control
set num_threads=1
* KLU takes a quarter off this run; the .noise decks keep the default solver
option klu
save v(done) v(err) v(iref) v(stm) v(sts) v(xtop.ramp) i(vdd) {' '.join(f'v({node})' for node in BITS)}
stop when v(done) > {env['vdd'] / 2}
tran 2n {LOOP_END:g} 0 {MAX_STEP[clock]:g}
let run_end = time[length(time) - 1] + {AMPLIFY:g}
let amp_from = run_end - 2e-6
let amp_at = run_end - 1e-7
delete all
stop when time > $&run_end
resume
meas tran t_done when v(done)={env['vdd'] / 2} rise=1
meas tran iref_max max v(iref) from=0 to=t_done
meas tran idd_amp avg i(vdd) from=$&amp_from to=$&amp_at
meas tran done_end find v(done) at=$&amp_at
meas tran err_end find v(err) at=$&amp_at
{chr(10).join(f'meas tran b{bit}_end find v(b{bit}) at=$&amp_at' for bit in range(5))}
* ramp crossings, each searched from its own steering start
meas tran mim_start when v(stm)={env['vdd'] / 2} rise=1
meas tran mos_start when v(sts)={env['vdd'] / 2} rise=1
meas tran mim_low when v(xtop.ramp)={LEVEL_LOW} rise=1 td=$&mim_start
meas tran mim_high when v(xtop.ramp)={LEVEL_HIGH} rise=1 td=$&mim_start
meas tran mos_low when v(xtop.ramp)={LEVEL_LOW} rise=1 td=$&mos_start
meas tran mos_high when v(xtop.ramp)={LEVEL_HIGH} rise=1 td=$&mos_start
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(xtop.ramp) v(done) {' '.join(f'v({node})' for node in BITS)}
rusage all
.endc
.end
"""


def ac_deck(env, code, out):
    return common(env) + static_controls(env, code) + f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print {M1_CURRENT}
ac lin 1401 1g 8g
wrdata {out}/ac.txt v(mixg) v(rfin) v(emf)
noise v(mixg) vemf lin 5 3.9g 4.1g
setplot noise1
wrdata {out}/noise.txt inoise_spectrum
rusage all
.endc
.end
"""


def sweep_deck(env, out, codes=CODES, points=351):
    """One AC run a code; the bit sources are altered between runs."""
    runs = []
    for code in codes:
        for bit, name in enumerate(BITS):
            runs.append(f"alter v{name.lower()}in dc = {((code >> bit) & 1) * env['vdd']}")
        runs.append(f"ac lin {points} 2.5g 6g")
        runs.append(f"wrdata {out}/code{code:02d}.txt v(mixg)")
    return common(env) + static_controls(env, 0) + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
""" + "\n".join(runs) + "\nrusage all\n.endc\n.end\n"


# ---- running --------------------------------------------------------------------------

def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    # a failed measure is judged by measured(), where its name is read
    errors = [line for line in re.findall(r"(?im)^(?:error|.*\bfatal\b|.*simulation\(s\) aborted|.*timestep too small).*$", text)
              if not line.lower().startswith("error: measure")]
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(errors[:3])}")
    return text


def measured(text, name):
    """A meas result; ngspice keeps an old value after a failed meas, so a
    failure line for the name voids it."""
    if re.search(rf"(?im)^\s*meas\w*\s+\w+\s+{name}\s.*failed!", text):
        raise MeasureError(f"measure {name} failed")
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*({NUMBER})", text)
    if not found:
        raise MeasureError(f"measure {name} not in the log")
    return float(found[-1])


def run_loop(env, folder, clock="event"):
    image = ROOT / "build/rtl/calib.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make logic")
    link = folder / "calib.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = ngspice(loop_deck(env, clock), folder, "loop")
    return loop_figures(text, env["vdd"])


def loop_figures(text, vdd):
    """The loop must end in amplify mode with DONE high and ERR low: code 16
    is both the error code and a likely best code, so a failed calibration
    must not pass as a trimmed one."""
    done = measured(text, "done_end") > vdd / 2
    error = measured(text, "err_end") > vdd / 2
    if not done or error:
        raise BenchError(f"the calibration did not finish: DONE {int(done)}, ERR {int(error)}")
    code = rfmeas.code_from_bits([measured(text, f"b{bit}_end") for bit in range(5)], vdd)
    counts = {name: COUNTS_PER_SECOND * (measured(text, f"{name}_high") - measured(text, f"{name}_low"))
              for name in ("mim", "mos")}
    constants = package_constants()
    logic_mim, logic_mos = logic_counts(text)
    return {"code": code, "cal_done": 1, "idd_amp_ma": -measured(text, "idd_amp") * 1e3,
            "iref_max_v": measured(text, "iref_max"), "t_done_us": measured(text, "t_done") * 1e6,
            "n_mim": counts["mim"], "n_mos": counts["mos"],
            "k_counts": code_before_rounding(counts["mim"], counts["mos"], constants),
            "n_mim_logic": logic_mim, "n_mos_logic": logic_mos,
            "k_logic": code_before_rounding(logic_mim, logic_mos, constants)}


def logic_counts(text):
    """count_mim and count_mos of the logic itself, counted on CMP's edges,
    which rtl/calib_cosim.sv prints once when DONE rises. Icarus writes into
    ngspice's output, so the line is searched for anywhere, and it must be
    there once and whole."""
    lines = re.findall(r"calib_counts\b[^\r\n]*", text)
    if len(lines) != 1:
        raise MeasureError(f"the logic's counts are in the log {len(lines)} times, not once")
    found = re.fullmatch(r"calib_counts count_mim=(\d+) count_mos=(\d+)\s*", lines[0])
    if not found:
        raise MeasureError(f"the logic's counts are garbled: {lines[0]!r}")
    return int(found[1]), int(found[2])


def package_constants(path=PACKAGE):
    text = Path(path).read_text()
    constants = {}
    for name in ("A32", "B32", "K32", "MU256", "STEP0"):
        found = re.search(rf"localparam\s+int\s+{name}\s*=\s*(-?\d+)\s*;", text)
        if not found:
            raise BenchError(f"{name} is not in {path}")
        constants[name] = int(found[1])
    return constants


def code_before_rounding(count_mim, count_mos, constants):
    """The logic keeps the largest k with
    (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos), W = MU256 Nmim + STEP0,
    that is round(k) of this k, taken here from counts that the clock has not
    quantised."""
    if count_mim <= 0 or count_mos <= 0:
        raise BenchError("a ramp count must be positive")
    step = constants["MU256"] * count_mim + constants["STEP0"]
    if step <= 0:
        raise BenchError(f"step weight {step:.6g} at Nmim {count_mim:.6g}: not positive")
    return 8 * (constants["K32"] - constants["A32"] * count_mim - constants["B32"] * count_mos) / step


def code_margin(k_logic, k_true):
    """What is left of the 1 LSB allowed between the code and the best code:
    k_logic comes from the logic's own counts, so the comparator and the
    clock's quantisation are in it."""
    return 1 - abs(k_logic - k_true)


def run_ac(env, folder, code):
    out = folder / "ac"
    out.mkdir(exist_ok=True)
    text = ngspice(ac_deck(env, code, out), folder, "ac")
    # M1's current is read in Ls, outside the core, so that it stays readable
    # when the core is an extracted netlist
    current = re.findall(rf"(?im)^{re.escape(M1_CURRENT)}\s*=\s*({NUMBER})", text)
    if not current:
        raise MeasureError("M1's drain current is not in the log")
    figures = rfmeas.response_figures(rfmeas.read_table(out / "ac.txt"), rfmeas.read_table(out / "noise.txt"),
                                      "v(mixg)", CENTRE, SOURCE_OHMS)
    return figures | {"id_m1_ua": abs(float(current[-1])) * 1e6}


def run_sweep(env, folder):
    out = folder / "sweep"
    out.mkdir(exist_ok=True)
    ngspice(sweep_deck(env, out), folder, "sweep")
    peaks = {}
    for code in CODES:
        table = rfmeas.read_table(out / f"code{code:02d}.txt")
        freq = rfmeas.column(table, "frequency")
        peaks[code] = rfmeas.peak(freq, rfmeas.db20(2 * rfmeas.column(table, "v(mixg)")))[0]
    return peaks


def environment():
    try:
        return {"corner": os.environ["SIGNOFF_CORNER"], "header": Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "dir": Path(os.environ["SIGNOFF_DIR"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: the bench runs under signoff") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop trim bench, run by signoff")
    parser.add_argument("--clock", choices=CLOCKS, default="event",
                        help="the logic's clock: event domain (the bench's), or the analog PULSE for comparison")
    args = parser.parse_args(argv)
    env = environment()
    figures = run_loop(env, env["dir"], args.clock)
    peaks = run_sweep(env, env["dir"])
    figures |= run_ac(env, env["dir"], figures["code"])
    best = rfmeas.best_code(peaks, CENTRE)
    k_true = rfmeas.continuous_code(peaks, CENTRE)
    steps = rfmeas.referred_steps(peaks, CENTRE)
    figures |= {"code_best": best, "code_err_lsb": abs(figures["code"] - best),
                "k_true": k_true, "untracked_lsb": abs(k_true - figures["k_counts"]),
                "code_margin_lsb": code_margin(figures["k_logic"], k_true),
                "step_pct": rfmeas.step_pct(peaks, figures["code"], CENTRE),
                "step_min_pct": min(steps), "step_max_pct": max(steps),
                "f_code0_ghz": peaks[0] / 1e9, "f_code31_ghz": peaks[31] / 1e9}
    rfmeas.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
