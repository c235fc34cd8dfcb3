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
    for name in ("A32", "B32", "K32"):
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise ValueError(f"{name} not found in the constants package")
        constants[name] = int(match.group(1))
    return constants


def reference_code(count_mim, count_mos, constants):
    for k in range(31, -1, -1):
        left = ((32 * k - 16) * count_mim + constants["A32"] * count_mim
                + constants["B32"] * count_mos)
        if left <= constants["K32"]:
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


def test_counts_match_stand_in(cosim_run):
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


def test_package_constants_parse():
    text = "localparam int A32 = 896;\nlocalparam int B32 = 122;\nlocalparam int K32 = 611840;\n"
    assert package_constants(text) == {"A32": 896, "B32": 122, "K32": 611840}
    with pytest.raises(ValueError):
        package_constants("localparam int A32 = 896;\n")


def test_reference_code_rounds():
    constants = {"A32": 896, "B32": 122, "K32": 611840}
    assert reference_code(400, 400, constants) == 16
    assert reference_code(364, 440, constants) == 20
    assert reference_code(400, 300, constants) == 17
    assert reference_code(400, 560, constants) == 14


def test_read_figures_skips_garbled():
    figures = read_figures("a = 1.5\nb = \nc = x\nnoise line\nd = 2e-6\n")
    assert figures == {"a": 1.5, "d": 2e-6}
