# ============================================================================
# test_plate.py  Hall voltage and offset of the bench plate model
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def voltages(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("plate")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    deck = (CASES / "plate_check.sp").read_text().replace("../../benches/", str(CASES.parent.parent / "benches") + "/")
    (folder / "plate_check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "plate_check.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = dict(re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout))
    if done.returncode or len(found) < 6:
        pytest.fail(f"ngspice failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return {name: float(value) for name, value in found.items()}


def test_hall_voltage_orientation_a(voltages):
    assert voltages["v(a2)-v(a4)"] == pytest.approx(11.0e-3, abs=1e-6)


def test_hall_voltage_orientation_b(voltages):
    assert voltages["v(b3)-v(b1)"] == pytest.approx(11.0e-3, abs=1e-6)


def test_offset_opposite_in_the_orientations(voltages):
    orientation_a = voltages["v(oa2)-v(oa4)"]
    orientation_b = voltages["v(ob3)-v(ob1)"]
    assert orientation_a == pytest.approx(-5.0e-3, abs=1e-6)
    assert orientation_b == pytest.approx(5.0e-3, abs=1e-6)


def test_sense_terminals_near_mid_plate(voltages):
    assert voltages["v(a2)"] == pytest.approx(0.4055, abs=1e-3)
    assert voltages["v(b3)"] == pytest.approx(0.4055, abs=1e-3)
