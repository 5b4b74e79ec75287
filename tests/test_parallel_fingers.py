# ============================================================================
# test_parallel_fingers.py  joining the parallel fingers of an extraction
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import parallel_fingers  # noqa: E402
from parallel_fingers import NetlistError  # noqa: E402

NETLIST = """* test cell
.subckt cell VDD VSS IN OUT
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=4.5 pd=18.5 as=9 ps=37 w=18 l=8
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=4.5 pd=18.5 as=4.5 ps=18.5 w=18 l=8
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=4.5 pd=18.5 as=1.2k ps=0 w=18 l=8
X3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=18 l=4
X4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=0.15
X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 OUT VSS 1.5e-15
.ends cell
"""


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Xfinger"):
            sizes = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6]) + (sizes["l"],)] = sizes
    return found


def test_fingers_join_with_areas_on_their_nets():
    joined = parallel_fingers.join(NETLIST.splitlines())
    found = devices(joined)
    sink = found[("OUT", "IN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "8")]
    # X1 has source and drain the other way round, so its ad lands on VSS
    assert sink["w"] == "54" and sink["nf"] == "3" and sink["l"] == "8"
    assert float(sink["ad"]) == pytest.approx(4.5 + 4.5 + 4.5)
    assert float(sink["as"]) == pytest.approx(9 + 4.5 + 1200)
    assert float(sink["pd"]) == pytest.approx(18.5 * 3)
    # another length or model stays apart
    assert len(found) == 3
    assert "X5 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in joined
    assert "C0 OUT VSS 1.5e-15" in joined
    assert joined.index(".ends cell") > max(joined.index(line) for line in joined if line.startswith("Xfinger"))


@pytest.mark.parametrize("line, message", [
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", "already has m or nf"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1x l=0.15", "not a number"),
    ("X9 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15", "has no w"),
])
def test_unreadable_transistor_fails(line, message):
    lines = NETLIST.splitlines()
    lines.insert(2, line)
    with pytest.raises(NetlistError, match=message):
        parallel_fingers.join(lines)


def test_missing_netlist_fails(tmp_path):
    assert parallel_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
