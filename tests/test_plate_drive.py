# ============================================================================
# test_plate_drive.py  output resistance printed by the plate drive bench
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "plate_drive_standin.spice"


def run(folder, standin=STANDIN):
    """The bench at 1.8 V with a stand-in drive, and the figures that it printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (ROOT / "benches" / "plate_drive.sp").read_text()
    deck = deck.replace(".include ../circuits/spin_switch.spice", f".include {standin}")
    deck = deck.replace(".include hall_plate.spice", f".include {ROOT / 'benches' / 'hall_plate.spice'}")
    title, rest = deck.split("\n", 1)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "plate_drive.sp").write_text(f"{title}\n.param vdd=1.8\n{rest}")
    done = subprocess.run(["ngspice", "-b", "plate_drive.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figures.setdefault(name, []).append(float(value))
    return done, figures


def test_each_orientation_reads_its_own_drive(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stdout[-500:]
    # 30 to 33 kohm in orientations A to D, so a lift on the wrong terminal shows
    assert figures["output_kohm"] == pytest.approx([30, 31, 32, 33], rel=1e-3)
    assert figures["mirror_v"] == pytest.approx([0.3] * 4, abs=1e-6)


def test_plate_current_of_the_norton_drive(tmp_path):
    _, figures = run(tmp_path)
    # 1 mA about 0.8 V into 800 ohm of plate and 10 ohm of low switch
    expected = [(1e-3 + 0.8 / ohms) / (1 + 810 / ohms) * 1e3 for ohms in (30e3, 31e3, 32e3, 33e3)]
    assert figures["plate_ma"] == pytest.approx(expected, rel=1e-4)


def test_missing_spin_switch_fails(tmp_path):
    text = STANDIN.read_text()
    broken = tmp_path / "broken.spice"
    broken.write_text(text[:text.index(".subckt spin_switch")])
    done, figures = run(tmp_path, broken)
    assert done.returncode != 0 or "output_kohm" not in figures
