# ============================================================================
# test_channel_post.py  bench figures from synthetic channel records
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))

import channel_post  # noqa: E402
from make_cases import modulator_bits, record_rows  # noqa: E402

BITS = 560
NAMES = ["v(dclk)", "v(dout)", "v(vdd)", "v(vrefp)", "v(vrefn)", "v(vcmo)", "i(vsupply)",
         "v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)",
         "i(v.xplate.vsense1)", "v(h2)", "v(h4)", "v(xdut.xcore.xint1.botap)", "v(xdut.xcore.xint1.botan)",
         "i(v.xplate.vsense2)", "v(xdut.xcore.pmir)",
         "v(xdut.xcore.selap)", "v(xdut.xcore.selan)", "v(xdut.xcore.selbp)", "v(xdut.xcore.selbn)"]


def write(folder, label, u, ocm=0.0, follow=(0.0, 0.0)):
    """A record of the channel's columns around a modulator bitstream for input u."""
    rows = np.array(record_rows(modulator_bits(u, BITS)))
    time = rows[:, 0]
    constant = np.ones_like(time)
    columns = {
        "v(dclk)": rows[:, 1], "v(dout)": rows[:, 2], "v(vdd)": 1.8 * constant,
        "v(vrefp)": 0.421 * constant, "v(vrefn)": 0.399 * constant, "v(vcmo)": 0.6 * constant,
        "i(vsupply)": -2e-3 * constant,
        "v(xdut.y1p)": (0.61 + ocm) * constant, "v(xdut.y1n)": (0.59 + ocm) * constant,
        "v(xdut.y2p)": rows[:, 7], "v(xdut.y2n)": rows[:, 8],
        "i(v.xplate.vsense1)": 0.5e-3 * constant, "i(v.xplate.vsense2)": 0.5e-3 * constant,
        "v(xdut.xcore.pmir)": 1.6 * constant,
        "v(h2)": 0.41 * constant, "v(h4)": 0.40 * constant,
    }
    # set A bottom plates miss the plate by follow[0] in the first sampled phase and follow[1] after it
    late = time > 40e-6
    columns["v(xdut.xcore.xint1.botap)"] = columns["v(h2)"] + np.where(late, follow[1], follow[0])
    columns["v(xdut.xcore.xint1.botan)"] = columns["v(h4)"].copy()
    for number, name in enumerate(NAMES[-4:], start=3):
        columns[name] = rows[:, number]
    lines = ["time " + " ".join(NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in [moment] + [columns[name][index] for name in NAMES])
              for index, moment in enumerate(time)]
    (folder / f"{label}.txt").write_text("\n".join(lines) + "\n")


def write_log(folder, runs):
    """run.log with the cost lines that rusage prints after each run."""
    lines = []
    for points, seconds in runs:
        lines += ["No. of Data Rows : 1000", f"Accepted timepoints = {points}", "Transient iterations = 4321",
                  f"Transient analysis time = {seconds}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines()) if value}


def test_span_known_answer(tmp_path, capsys):
    write(tmp_path, "p100", 0.495)
    write(tmp_path, "m100", -0.495)
    write_log(tmp_path, [(138000, 240.5), (69000, 120.0)])
    assert channel_post.main(["span", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["reading_p100_mt"] == pytest.approx(99.0, abs=0.05)
    assert found["reading_m100_mt"] == pytest.approx(-99.0, abs=0.05)
    assert found["span_error_pct"] == pytest.approx(-1.0, abs=0.05)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["p100_iplate_ma"] == pytest.approx(1.0, rel=1e-6)
    assert found["p100_points_per_us"] == pytest.approx(500.0)
    assert found["m100_points_per_us"] == pytest.approx(250.0)
    assert (found["p100_cpu_s"], found["m100_cpu_s"]) == (240.5, 120.0)
    assert found["p100_iterations"] == 4321


@pytest.mark.parametrize("runs", [[], [(138000, 240.5)]])
def test_missing_run_cost_fails(tmp_path, capsys, runs):
    write(tmp_path, "p100", 0.495)
    write(tmp_path, "m100", -0.495)
    if runs:
        write_log(tmp_path, runs)
    assert channel_post.main(["span", "--folder", str(tmp_path)]) == 1
    assert "span_error_pct" not in capsys.readouterr().out


def test_span_sign_follows_the_field(tmp_path, capsys):
    write(tmp_path, "p100", -0.5)
    write(tmp_path, "m100", 0.5)
    assert channel_post.main(["span", "--folder", str(tmp_path)]) == 1
    assert "span_error_pct" not in capsys.readouterr().out


def test_zero_shift_known_answer(tmp_path, capsys):
    write(tmp_path, "offset0", 0.0)
    write(tmp_path, "offset5", 0.01)
    write_log(tmp_path, [(1, 1), (1, 1)])
    assert channel_post.main(["offset_fold", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["zero_shift_mt"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("follow", [(0.4e-3, -1.5e-3), (-1.5e-3, 0.4e-3)])
def test_bottom_plates_worst_miss_fails(tmp_path, capsys, follow):
    write(tmp_path, "offset0", 0.0, follow=follow)
    write(tmp_path, "offset5", 0.01)
    assert channel_post.main(["offset_fold", "--folder", str(tmp_path)]) == 1
    assert "zero_shift_mt" not in capsys.readouterr().out


def test_bottom_plates_within_a_millivolt_pass(tmp_path, capsys):
    write(tmp_path, "offset0", 0.0, follow=(0.4e-3, -0.9e-3))
    write(tmp_path, "offset5", 0.01)
    write_log(tmp_path, [(1, 1), (1, 1)])
    assert channel_post.main(["offset_fold", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["offset0_follow_mv"] == pytest.approx(-0.9, abs=1e-6)


def test_common_mode_error_fails(tmp_path, capsys):
    write(tmp_path, "clean", 0.5, ocm=0.06)
    write(tmp_path, "ripple", 0.5)
    assert channel_post.main(["ripple", "--folder", str(tmp_path)]) == 1
    assert "ripple_shift_mt" not in capsys.readouterr().out


def test_missing_record_fails(tmp_path, capsys):
    write(tmp_path, "p100", 0.5)
    assert channel_post.main(["span", "--folder", str(tmp_path)]) == 1
    assert "span_error_pct" not in capsys.readouterr().out


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, "zero", 0.0)
    path = tmp_path / "zero.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    dropped = rows[0].index("v(vrefp)")
    path.write_text("\n".join(" ".join(row[:dropped] + row[dropped + 1:]) for row in rows) + "\n")
    assert channel_post.main(["offset_sigma", "--folder", str(tmp_path)]) == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_offset_referred_to_the_plate(tmp_path, capsys):
    write(tmp_path, "zero", 0.02)
    write_log(tmp_path, [(1, 1)])
    assert channel_post.main(["offset_sigma", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["reading_zero_mt"] == pytest.approx(4.0, abs=0.05)
    assert found["offset_mv"] == pytest.approx(0.44, abs=0.005)
