# ============================================================================
# test_coupling_pairs.py  matching nets of an extraction side by side
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling_pairs.py"
sys.path.insert(0, str(ROOT / "layout"))

import coupling_pairs                                       # noqa: E402
from coupling_pairs import NetlistError                     # noqa: E402

NETS = sorted({net for pairs in coupling_pairs.GROUPS.values() for pair in pairs for net in pair})

# sump to VSS 52.5 fF (two lines), sumn 40.7, sumn to PHIAE 2.74 against
# 0.28 on sump, FBP beside botbn and FBN beside nothing of its twin
CASE = """* pair case
.subckt integrator1 VDD VSS
X0 sumn FBP sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 sump VSS 50f
C1 VSS sump 2.5e-15
C2 sumn VSS 40.7f
C3 sump PHIAE 0.28f
C4 PHIAE sumn 2.74f
C5 FBP botbn 18.1f
C6 FBN botbp 2.1f
C7 sump VDD 15.7f
C8 sumn VDD 27.6f
C9 botap VSS 92.7f
C10 botbp VSS 78.5f
"""


def netlist(body=CASE, swap=False):
    """The case with every pair net present, P and N exchanged if swap."""
    lines = body.splitlines()
    if swap:
        names = {}
        for one, other in coupling_pairs.SIDES:
            names[one], names[other] = other, one
        lines = [" ".join(names.get(word, word) for word in line.split()) for line in lines]
    lines += [f"C{net} {net} VSS 0" for net in NETS] + [".ends integrator1"]
    return lines


def table(coupling, pair, group="P/N"):
    return {row[0]: row[1:] for row in coupling_pairs.rows(coupling, pair, group)}


def run_cli(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True,
                          timeout=60)


def test_capacitances_side_by_side():
    coupling, nets = coupling_pairs.read(netlist())
    assert set(NETS) <= nets
    rows = table(coupling, ("sump", "sumn"))
    assert rows["VSS"][1:] == pytest.approx((52.5, 40.7))
    assert rows["VDD"][1:] == pytest.approx((15.7, 27.6))
    assert rows["PHIAE"][1:] == pytest.approx((0.28, 2.74))
    assert rows["total"][1:] == pytest.approx((52.5 + 0.28 + 15.7, 40.7 + 2.74 + 27.6))


def test_other_nets_are_mirrored():
    coupling, _ = coupling_pairs.read(netlist())
    # FBP to botbn stands beside FBN to botbp, its mirror image
    rows = table(coupling, ("FBP", "FBN"))
    assert rows["botbn"] == pytest.approx(("botbp", 18.1, 2.1))
    rows = table(coupling, ("botap", "botbp"), "A/B")
    assert rows["VSS"][1:] == pytest.approx((92.7, 78.5))
    # FBP has no twin between the sets
    assert table(coupling, ("botan", "botbn"), "A/B")["FBP"] == pytest.approx(("FBP", 0.0, 18.1))


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pair_in_both_orders(swap):
    body = "C0 FBP botbn 18.1f\nC1 FBN botbp 2.1f\nC2 sump PHIAE 0.28f\nC3 sumn PHIAE 2.74f\n"
    coupling, _ = coupling_pairs.read(netlist(body, swap))
    found = [entry for entry in coupling_pairs.tables(coupling) if entry[0] == "P/N"]
    group, pair, row = coupling_pairs.worst(found)
    assert pair in (("FBP", "FBN"), ("botbp", "botbn"))
    assert row[0] in ("botbn", "FBN") and abs(row[2] - row[3]) == pytest.approx(16.0)
    assert (row[2] > row[3]) == (swap == (pair == ("botbp", "botbn")))


def test_bound_keeps_rows_beyond_it():
    lines = netlist(CASE + "C11 OUTP VSS 100f\nC12 OUTN VSS 97.5f\nC13 topap VSS 10f\nC14 topan VSS 8.5f\n")
    coupling, _ = coupling_pairs.read(lines)
    beyond = {(pair, row[0]) for _, pair, table in coupling_pairs.tables(coupling, 1.0, 3.0) for row in table}
    # 2.5 fF on 100 is within 3 %, 1.5 fF on 10 is beyond 1 fF
    assert (("OUTP", "OUTN"), "VSS") not in beyond
    assert (("topap", "topan"), "VSS") in beyond
    assert (("sump", "sumn"), "PHIAE") in beyond
    only = coupling_pairs.tables(coupling, 1.0, 3.0, only=["VDD"])
    assert {(pair, row[0]) for _, pair, table in only for row in table} == {(("sump", "sumn"), "VDD")}


def test_cli_prints_the_worst(tmp_path):
    path = tmp_path / "case.spice"
    body = "C0 sump PHIAE 0.28f\nC1 sumn PHIAE 2.74f\nC2 OUTP VSS 60f\nC3 OUTN VSS 66f\n"
    path.write_text("\n".join(netlist(body)) + "\n")
    result = run_cli(path, "--bound", "1", "--percent", "3")
    assert result.returncode == 0, result.stderr
    assert "worst P/N: OUTP / OUTN to VSS, 60.00 against 66.00 fF" in result.stdout
    # sumn couples to PHIAE and not to PHIBE, which is also a fault between the sets
    assert "worst A/B: PHIAE / PHIBE to sumn, 2.74 against 0.00 fF" in result.stdout
    assert "3 rows beyond 1 fF or 3 %" in result.stdout


@pytest.mark.parametrize("line, message", [
    ("C99 sump VSS", "has no value"),
    ("C99 sump VSS 1.5x", "not a number"),
])
def test_garbled_capacitor_fails(line, message):
    lines = netlist()
    lines.insert(3, line)
    with pytest.raises(NetlistError, match=message):
        coupling_pairs.read(lines)


def test_unreadable_files_fail(tmp_path):
    assert run_cli(tmp_path / "none.spice").returncode == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(netlist()).replace("C2 sumn VSS 40.7f", "C2 sumn VSS forty") + "\n")
    result = run_cli(garbled)
    assert result.returncode == 1 and "'forty' is not a number" in result.stderr
    # a pair net that the netlist never names
    missing = tmp_path / "missing.spice"
    missing.write_text("\n".join(line for line in netlist() if "sumn" not in line.split()) + "\n")
    result = run_cli(missing)
    assert result.returncode == 1 and "no net sumn" in result.stderr
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert run_cli(empty).returncode == 1


def test_comparator_pairs(tmp_path):
    nets = sorted({net for pair in coupling_pairs.COMPARATOR_SIDES for net in pair})
    body = ["* comparator case", ".subckt comparator VDD VSS", "C0 outp VSS 10f", "C1 outn VSS 10.4f",
            "C2 outp_lo outp_lob 0.36f", "C3 outn_lo outn_lob 0.30f"]
    body += [f"C{net} {net} VSS 0" for net in nets] + [".ends comparator"]
    path = tmp_path / "comparator.spice"
    path.write_text("\n".join(body) + "\n")
    result = run_cli(path, "--block", "comparator")
    assert result.returncode == 0, result.stderr
    assert "P/N  outp / outn" in result.stdout and "A/B" not in result.stdout
    assert "worst P/N: outp / outn to VSS, 10.00 against 10.40 fF" in result.stdout
    # the first integrator's nets are not asked for
    assert run_cli(path).returncode == 1
