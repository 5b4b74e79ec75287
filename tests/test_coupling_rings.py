# ============================================================================
# test_coupling_rings.py  the spin switch's orientations side by side
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling_rings.py"
sys.path.insert(0, str(ROOT / "layout"))

import coupling_rings                                       # noqa: E402
from coupling_pairs import NetlistError, read               # noqa: E402

NETS = sorted({net for ring in coupling_rings.RINGS for net in ring})

# H1 to its own drive-low gate DRVC 0.57 fF, H2 to DRVD 0.60, H3 to DRVA
# 0.57, H4 to DRVB 0.57; H2 to VSS 2 fF more than the others
CASE = """* ring case
.subckt spin_switch VDD VSS
C0 H1 VSS 32.6f
C1 VSS H2 34.6f
C2 H3 VSS 32.6f
C3 H4 VSS 3.26e-14
C4 H1 DRVC 0.57f
C5 DRVD H2 0.60f
C6 H3 DRVA 0.57f
C7 H4 DRVB 0.57f
C8 H1 PMIR 52.7f
C9 H2 PMIR 52.7f
C10 H3 PMIR 52.7f
C11 H4 PMIR 52.7f
"""


def netlist(body=CASE):
    return body.splitlines() + [f"C{net} {net} VSS 0" for net in NETS] + [".ends spin_switch"]


def table(coupling, first):
    return dict(coupling_rings.rows(coupling, first))


def run_cli(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)


def test_nets_are_turned_with_the_terminal():
    coupling, _ = read(netlist())
    rows = table(coupling, "H1")
    assert rows["DRVC"] == pytest.approx([0.57, 0.60, 0.57, 0.57])
    assert rows["VSS"] == pytest.approx([32.6, 34.6, 32.6, 32.6])
    assert rows["PMIR"] == pytest.approx([52.7] * 4)
    assert rows["total"] == pytest.approx([85.87, 87.9, 85.87, 85.87])
    # seen from DRVA, H3 is the drain of its own switch, and so on round the ring
    assert table(coupling, "DRVA")["H3"] == pytest.approx([0.57, 0.57, 0.57, 0.60])


@pytest.mark.parametrize("high", ["H1", "H4"])
def test_worst_in_either_place(high):
    body = "\n".join(f"C{index} {net} VDD {20 if net == high else 19.5}f"
                     for index, net in enumerate(["H1", "H2", "H3", "H4"])) + "\n"
    coupling, _ = read(netlist(body))
    text = coupling_rings.report(coupling)
    values = ", ".join("20.00" if net == high else "19.50" for net in ["H1", "H2", "H3", "H4"])
    assert f"worst H1 ring: to VDD, {values} fF (spread 0.50)" in text


def test_cli_prints_every_ring(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("\n".join(netlist()) + "\n")
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert "H1 / H2 / H3 / H4" in result.stdout
    assert "worst H1 ring: to VSS, 32.60, 34.60, 32.60, 32.60 fF (spread 2.00)" in result.stdout
    assert "worst DRVA ring: to H3, 0.57, 0.57, 0.57, 0.60 fF (spread 0.03)" in result.stdout


def test_garbled_or_missing_input_fails(tmp_path):
    assert run_cli(tmp_path / "none.spice").returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(netlist()).replace("32.6f", "thirty") + "\n")
    result = run_cli(garbled)
    assert result.returncode == 1 and "'thirty' is not a number" in result.stderr
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in netlist() if "gated" not in line.split()) + "\n")
    result = run_cli(missing)
    assert result.returncode == 1 and "no net gated" in result.stderr
    with pytest.raises(NetlistError, match="has no value"):
        read(netlist() + ["C99 H1 VSS"])
