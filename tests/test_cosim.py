# ==============================================================================
# test_cosim.py: calib_logic through d_cosim in ngspice at tt
# ==============================================================================

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_calibration.spice"
PACKAGE = ROOT / "rtl" / "calib_constants_pkg.sv"
IMAGE = ROOT / "build" / "rtl" / "calib.vvp"

# stand-in caps; 1 uA over 0.4 V, counted every 10 ns, gives Nmim 364, Nmos 440
CMIM = "9.1p"
CMOS = "11p"
COUNT_SECONDS = 10e-9
LOGIC_HIGH = 0.9

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def package_constants(text):
    constants = {}
    for name in ("A32", "B32", "K32", "MU256", "STEP0"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(-?\d+)\s*;", text)
        if not match:
            raise ValueError(f"{name} not found in the constants package")
        constants[name] = int(match.group(1))
    return constants


def reference_code(count_mim, count_mos, constants):
    """Largest k with (32k - 16) W <= 256 (K32 - A32 Nmim - B32 Nmos),
    W = MU256 Nmim + STEP0, scanned from the top."""
    step = constants["MU256"] * count_mim + constants["STEP0"]
    right = 256 * (constants["K32"] - constants["A32"] * count_mim - constants["B32"] * count_mos)
    for k in range(31, -1, -1):
        if (32 * k - 16) * step <= right:
            return k
    return 0


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


@pytest.fixture(scope="module")
def cosim_run(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not hold sky130A")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    subprocess.run(["make", "-C", str(ROOT), "logic"], check=True, capture_output=True)

    run = tmp_path_factory.mktemp("cosim")
    (run / "calib.vvp").symlink_to(IMAGE)
    deck = (DECK.read_text()
            .replace("@PDK_ROOT@", pdk_root)
            .replace("@PROJECT@", str(ROOT))
            .replace("@CMIM@", CMIM)
            .replace("@CMOS@", CMOS))
    assert "@" not in deck, "placeholder left in the deck"
    (run / "cosim_calibration.spice").write_text(deck)

    # one transient per process: a second one with the Icarus device hangs
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "cosim_calibration.spice"], cwd=run,
                            capture_output=True, text=True, timeout=900)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    print(f"\ncosim ngspice run: {seconds:.1f} s, log in {run / 'run.log'}")

    assert result.returncode == 0, f"ngspice exited with {result.returncode}"
    return read_figures(log)


def figure(figures, name):
    assert name in figures, f"{name} not printed by the deck"
    return figures[name]


def test_calibration_finishes(cosim_run):
    assert figure(cosim_run, "cosim_done") > LOGIC_HIGH
    assert figure(cosim_run, "cosim_amp_en") > LOGIC_HIGH
    assert figure(cosim_run, "cosim_err") < LOGIC_HIGH
    assert 20e-6 < figure(cosim_run, "cosim_done_time") < 29e-6


# The stand-in's own crossings: this checks the stand-in, not the logic. The
# logic's counts are seen only through the code that they give, below.
def test_stand_in_crossings(cosim_run):
    mim = (figure(cosim_run, "cosim_mim_stop") - figure(cosim_run, "cosim_mim_start")) / COUNT_SECONDS
    mos = (figure(cosim_run, "cosim_mos_stop") - figure(cosim_run, "cosim_mos_start")) / COUNT_SECONDS
    assert abs(mim - 364) < 2, f"MIM crossings {mim:.2f} counts apart"
    assert abs(mos - 440) < 2, f"MOS crossings {mos:.2f} counts apart"


def test_code_matches_arithmetic(cosim_run):
    constants = package_constants(PACKAGE.read_text())
    mim = (figure(cosim_run, "cosim_mim_stop") - figure(cosim_run, "cosim_mim_start")) / COUNT_SECONDS
    mos = (figure(cosim_run, "cosim_mos_stop") - figure(cosim_run, "cosim_mos_start")) / COUNT_SECONDS

    # either count may land one off the crossing interval, by clock phase
    candidates = {reference_code(count_mim, count_mos, constants)
                  for count_mim in (int(mim), int(mim) + 1)
                  for count_mos in (int(mos), int(mos) + 1)}
    assert len(candidates) == 1, f"stand-in sits on a code boundary: {sorted(candidates)}"
    expected = candidates.pop()
    assert expected != 16, "stand-in gives the reset code, which proves nothing"

    code = sum((figure(cosim_run, f"cosim_code{bit}") > LOGIC_HIGH) << bit for bit in range(5))
    assert code == expected


# the plan's constants: a 28, b 3.8, mu 1.125, k0 16, Nmim0 = Nmos0 = 400
PLAN = {"A32": 896, "B32": 122, "K32": 612000, "MU256": 288, "STEP0": -12800}


def test_package_constants_parse():
    text = ("localparam int A32 = 896;\nlocalparam int B32 = 122;\nlocalparam int K32 = 612000;\n"
            "localparam int MU256 = 288;\nlocalparam int STEP0 = -12800;\n")
    assert package_constants(text) == PLAN
    with pytest.raises(ValueError):
        package_constants("localparam int A32 = 896;\n")
    with pytest.raises(ValueError):
        package_constants(text.replace("localparam int MU256 = 288;\n", ""))


def test_reference_code_rounds():
    assert reference_code(400, 400, PLAN) == 16
    assert reference_code(364, 440, PLAN) == 20     # k* 20.18
    assert reference_code(400, 300, PLAN) == 17
    assert reference_code(400, 560, PLAN) == 14
    # the step as 1 + mu m: with it as 1 + m these give 25.33 and 8.67
    assert reference_code(330, 400, PLAN) == 26     # k* 26.02
    assert reference_code(480, 400, PLAN) == 8      # k* 8.49
    assert reference_code(256, 256, PLAN) == 31
    assert reference_code(640, 640, PLAN) == 0


def test_read_figures_skips_garbled():
    figures = read_figures("a = 1.5\nb = \nc = x\nnoise line\nd = 2e-6\n")
    assert figures == {"a": 1.5, "d": 2e-6}
