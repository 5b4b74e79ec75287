# ============================================================================
# test_plate_bias_pairs.py  reference and output nets of the mirror side by side
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "plate_bias_pairs.py"
sys.path.insert(0, str(ROOT / "layout"))

import plate_bias_pairs                                     # noqa: E402
from coupling_pairs import NetlistError, read               # noqa: E402

# refc to VDD 24 fF (two lines) against 150 fF of PMIR, a share of 15
CASE = """* mirror case
.subckt plate_bias VDD VSS IBP PMIR VBC
C0 refc VDD 20f
C1 VDD refc 4e-15
C2 PMIR VDD 150f
C3 IBP refc 5f
C4 PMIR IBP 80f
C5 PMIR VBC 3f
.ends plate_bias
"""


def table(body=CASE):
    coupling, _ = read(body.splitlines())
    return {row[0]: row[1:] for row in plate_bias_pairs.rows(coupling, plate_bias_pairs.PAIRS[0])}


def run_cli(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def test_output_scaled_by_the_finger_ratio():
    rows = table()
    assert rows["VDD"] == pytest.approx((24.0, 150.0, 15.0))
    assert rows["IBP"] == pytest.approx((5.0, 80.0, 8.0))
    assert rows["VBC"] == pytest.approx((0.0, 3.0, 0.3))
    assert rows["total"] == pytest.approx((29.0, 233.0, 23.3))


@pytest.mark.parametrize("reference, output", [(5, 150), (25, 50)])
def test_signals_ordered_by_difference_in_both_orders(reference, output):
    body = CASE.replace("C3 IBP refc 5f", f"C3 IBP refc {reference}f").replace("C4 PMIR IBP 80f",
                                                                                 f"C4 PMIR IBP {output}f")
    coupling, _ = read(body.splitlines())
    names = [row[0] for row in plate_bias_pairs.rows(coupling, plate_bias_pairs.PAIRS[0])]
    # supplies lead, then IBP (difference 10 or 20 fF) before VBC (0.3 fF)
    assert names == ["total", "VDD", "IBP", "VBC"]


def test_cli_prints_the_share(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(CASE)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert "  VDD                24.00      150.00       15.00       -9.00" in result.stdout


def test_unreadable_files_fail(tmp_path):
    assert run_cli(tmp_path / "none.spice").returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CASE.replace("150f", "lots"))
    result = run_cli(garbled)
    assert result.returncode == 1 and "'lots' is not a number" in result.stderr
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in CASE.splitlines() if "refc" not in line.split()) + "\n")
    result = run_cli(missing)
    assert result.returncode == 1 and "no net refc" in result.stderr
    with pytest.raises(NetlistError):
        read(["* nothing"])
