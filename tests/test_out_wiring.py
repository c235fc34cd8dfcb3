# ==============================================================================
# test_out_wiring.py: OUT wiring figure on a netlist of known answer
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches/out_wiring.py"

# Two slices (1.0 and 1.4 fF to their drains), three fixed units (one of
# them m=2), 10 fF to VSS and 0.5 fF to a bit line written in both orders.
CORE = """* extracted
.subckt core GX OUT B0 VDD VSS
X0 OUT d0 sky130_fd_pr__cap_mim_m3_1 l=2.53 w=2.53
X1 OUT d1 sky130_fd_pr__cap_mim_m3_1
+ l=2.53 w=2.53
X2 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=2.53 w=2.53 m=2
X3 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=2.53 w=2.53
X4 GX VSS sky130_fd_pr__cap_mim_m3_1 l=2.53 w=2.53
C0 OUT d0 1.0f
C1 d1 OUT 1.4e-15
C2 OUT VSS 10f
C3 B0 OUT 0.25f
C4 OUT B0 2.5e-16
C5 VDD VSS 3f $ not on OUT
.ends core
"""
# plate 1.2 fF, fixed 3 x 1.2 = 3.6 fF
EXPECTED = {"out_total_ff": 12.9, "out_slices_ff": 2.4, "out_plate_ff": 1.2, "out_wiring_ff": 6.9}


def run(tmp_path, text):
    path = tmp_path / "cells.spice"
    if text is not None:
        path.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    found = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in found.items()}


def test_known_netlist(tmp_path):
    code, found = run(tmp_path, CORE)
    assert code == 0
    assert found == pytest.approx(EXPECTED, rel=1e-3)


def test_other_cells_ignored(tmp_path):
    other = CORE.replace(".subckt core", ".subckt bank").replace(".ends core", ".ends bank")
    code, found = run(tmp_path, other.replace("C2 OUT VSS 10f", "C2 OUT VSS 99f") + CORE)
    assert code == 0
    assert found["out_wiring_ff"] == pytest.approx(6.9, rel=1e-3)


@pytest.mark.parametrize("text", [
    None,                                                   # missing
    CORE.replace(".ends core", ""),                         # cut short
    CORE.replace("OUT d0", "OUT VSS").replace("OUT d1", "OUT VSS"),   # no slice
    CORE.replace("10f", "ten"),                             # garbled value
])
def test_bad_netlist_fails(tmp_path, text):
    code, found = run(tmp_path, text)
    assert code != 0 and not found
