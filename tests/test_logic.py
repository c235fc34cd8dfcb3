# ==============================================================================
# test_logic.py: Icarus testbench, synthesis check and constants generator
# ==============================================================================

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
PLAN = ROOT / "tests" / "cases" / "logic_constants_plan.json"
TESTBENCH = ROOT / "build" / "rtl" / "calib_logic_tb.vvp"
GENERATOR = ROOT / "scripts" / "gen_constants.py"

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


@pytest.fixture(scope="module")
def testbench():
    subprocess.run(["make", "-C", str(ROOT), "build/rtl/calib_logic_tb.vvp"], check=True,
                   capture_output=True)
    return TESTBENCH


def run_testbench(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                          text=True, timeout=120)


def case_count(path):
    return sum(1 for line in path.read_text().splitlines()
               if line.strip() and not line.strip().startswith("#"))


# ---- testbench ------------------------------------------------------------------

def test_every_case_passes(testbench):
    result = run_testbench(testbench, f"+cases={CASES}")
    print(result.stdout)
    summary = SUMMARY.search(result.stdout)
    assert summary, "no summary line"
    assert int(summary.group(2)) == 0, "failed cases:\n" + "\n".join(
        line for line in result.stdout.splitlines() if line.startswith("FAIL"))
    assert int(summary.group(1)) == case_count(CASES)
    assert result.returncode == 0


def test_missing_case_file_fails(testbench, tmp_path):
    result = run_testbench(testbench, f"+cases={tmp_path / 'absent.txt'}")
    assert result.returncode != 0
    assert not SUMMARY.search(result.stdout)


def test_no_case_file_argument_fails(testbench):
    result = run_testbench(testbench)
    assert result.returncode != 0
    assert not SUMMARY.search(result.stdout)


@pytest.mark.parametrize("line", [
    "typical 1 - 400 400 none both 0",
    "typical 1 - 400 400 none both 0 0 extra",
    "typical 1 - 400 400 nothing both 0 0",
    "typical 1 - 400 400 none all 0 0",
    "typical 1 1.4 400 400 none both 0 0",
    "typical 1 - - 400 none both 0 0",
    "typical 1 abc - 400 none both 0 0",
    "typical 2 - 400 400 none both 0 0",
    "typical 1 1.4x - 400 none both 0 0",
    "typical 1 - 400.9 400 none both 0 0",
    "typical 1 - 400 400.9 none both 0 0",
    "typical 1 - 400 400 none both 1.5 0",
    "typical 1 - 400 400 none both 0 0x",
    "typical 1 1..4 - 400 none both 0 0",
    "typical 1 - 400 400 none both 300 0",
    "typical 1 - 400 400 reset_during both 300 0",
])
def test_garbled_case_fails(testbench, tmp_path, line):
    cases = tmp_path / "cases.txt"
    cases.write_text("# name cal k* Nmim Nmos fault ramp hold err\n" + line + "\n")
    result = run_testbench(testbench, f"+cases={cases}")
    assert result.returncode != 0
    assert not SUMMARY.search(result.stdout)


def test_empty_case_file_fails(testbench, tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text("# nothing\n\n")
    result = run_testbench(testbench, f"+cases={cases}")
    assert result.returncode != 0


def test_wrong_expectation_fails(testbench, tmp_path):
    cases = tmp_path / "cases.txt"
    cases.write_text("stuck_low 1 - 400 400 stuck_low both 0 0\n")
    result = run_testbench(testbench, f"+cases={cases}")
    assert result.returncode != 0
    assert SUMMARY.search(result.stdout).groups() == ("0", "1")


# ---- synthesis ------------------------------------------------------------------

def test_synthesis_check():
    result = subprocess.run(["make", "-C", str(ROOT), "synth-logic"], capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# ---- constants generator ---------------------------------------------------------

def generate(tmp_path, data):
    source = tmp_path / "in.json"
    source.write_text(data if isinstance(data, str) else json.dumps(data))
    output = tmp_path / "out.sv"
    result = subprocess.run([sys.executable, str(GENERATOR), str(source), str(output)],
                            capture_output=True, text=True)
    return result, output


def entries(**values):
    return {key: {"value": value, "source": "test"} for key, value in values.items()}


def localparams(text):
    return {name: int(value) for name, value in
            re.findall(r"localparam int (\w+)\s*= (-?\d+);", text)}


def constants_of(values):
    return tuple(values[name] for name in ("A32", "B32", "K32", "MU256", "STEP0"))


def test_plan_constants(tmp_path):
    result, output = generate(tmp_path, PLAN.read_text())
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    # K32 = 32 x 16 x 400 + 896 x 400 + 122 x 400; STEP0 = (256 - 288) x 400
    assert constants_of(localparams(text)) == (896, 122, 612000, 288, -12800)
    assert "localparam real MU    = 1.125;" in text
    assert "Generated by scripts/gen_constants.py" in "\n".join(text.splitlines()[:5])


def test_count_ratio_not_swapped(tmp_path):
    result, output = generate(tmp_path, entries(nmim0=420, nmos0=380, a=28.0, b=3.8, mu=1.1,
                                                k0=16.0))
    assert result.returncode == 0, result.stderr
    values = localparams(output.read_text())
    assert values["B32"] == 134        # 32 x 3.8 x 420 / 380 = 134.4
    assert values["K32"] == 642280     # 32 x 16 x 420 + 896 x 420 + 134 x 380
    assert values["A32"] == 896
    assert values["MU256"] == 282      # 281.6
    assert values["STEP0"] == -10920   # (256 - 282) x 420


def test_step_below_the_mim(tmp_path):
    # mu < 1 gives a positive STEP0
    result, output = generate(tmp_path, entries(nmim0=400, nmos0=400, a=28.0, b=3.8, mu=0.875,
                                                k0=16.0))
    assert result.returncode == 0, result.stderr
    values = localparams(output.read_text())
    assert (values["MU256"], values["STEP0"]) == (224, 12800)


def test_rounds_half_up(tmp_path):
    result, output = generate(tmp_path, entries(nmim0=400, nmos0=400, a=28.015625, b=3.8,
                                                mu=1.126953125, k0=16.0))
    assert result.returncode == 0, result.stderr
    values = localparams(output.read_text())
    assert values["A32"] == 897        # 896.5
    assert values["MU256"] == 289      # 288.5
    assert values["STEP0"] == -13200   # from the rounded MU256


PLAN_ENTRIES = dict(nmim0=400, nmos0=400, a=28.0, b=3.8, mu=1.125, k0=16.0)


@pytest.mark.parametrize("data", [
    "not json",
    "[]",
    json.dumps({key: value for key, value in entries(**PLAN_ENTRIES).items() if key != "b"}),
    json.dumps({key: value for key, value in entries(**PLAN_ENTRIES).items() if key != "mu"}),
    json.dumps(entries(**{**PLAN_ENTRIES, "a": "28"})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": "1.125"})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": True})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": float("nan")})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": 0.0})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": -1.125})),
    json.dumps(entries(**{**PLAN_ENTRIES, "mu": 2.0})),
    json.dumps(entries(**{**PLAN_ENTRIES, "k0": 40.0})),
    json.dumps(entries(**{**PLAN_ENTRIES, "nmim0": 100})),
    json.dumps(entries(**{**PLAN_ENTRIES, "a": 64.0})),
    json.dumps({**entries(**PLAN_ENTRIES), "k0": {"value": 16.0}}),
    json.dumps({**entries(**PLAN_ENTRIES), "k0": 16.0}),
    json.dumps({**entries(**PLAN_ENTRIES), "mu": {"value": 1.125, "source": " "}}),
    # a step weight below zero at Nmim 256: 256 x 640 + 509 x (256 - 640) < 0
    json.dumps(entries(**{**PLAN_ENTRIES, "nmim0": 640, "mu": 1.99})),
])
def test_garbled_constants_fail(tmp_path, data):
    result, output = generate(tmp_path, data)
    assert result.returncode != 0
    assert not output.exists()


def test_missing_constants_file_fails(tmp_path):
    output = tmp_path / "out.sv"
    result = subprocess.run([sys.executable, str(GENERATOR), str(tmp_path / "absent.json"),
                             str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not output.exists()


# ---- register widths ----------------------------------------------------------------

@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("gen_constants", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PLAN_CONSTANTS = {"A32": 896, "B32": 122, "K32": 612000, "MU256": 288, "STEP0": -12800}


def test_plan_registers_fit(generator):
    ranges = generator.register_ranges(PLAN_CONSTANTS)
    # W at Nmim 256 and 640; the target from all of A32 and B32 at 640 to all of MU256
    assert ranges["step weight W"] == (288 * 256 - 12800, 288 * 640 - 12800)
    assert ranges["target"] == (16 * 612000 - 12800 - 16 * (896 + 122) * 640,
                                16 * 612000 - 12800 + 288 * 640)
    assert ranges["product 2k W"] == (0, 62 * (288 * 640 - 12800))
    generator.check_widths(PLAN_CONSTANTS)


@pytest.mark.parametrize("change, message", [
    ({"K32": 1 << 23}, "K32"),
    ({"A32": 2048}, "A32"),
    ({"MU256": 2048}, "MU256"),
    # target above at the start, and below at Nmim = Nmos = 640
    ({"K32": (1 << 23) - 1, "STEP0": 0}, "target"),
    ({"STEP0": -(1 << 27)}, "target"),
    ({"MU256": 1000, "STEP0": 0}, "product"),
    ({"STEP0": -288 * 256}, "step weight"),
])
def test_overflow_fails(generator, change, message):
    with pytest.raises(generator.ConstantsError, match=message):
        generator.check_widths({**PLAN_CONSTANTS, **change})
