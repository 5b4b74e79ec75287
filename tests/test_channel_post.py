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


# ----------------------------------------------------------------------------
# Orientation currents and the chopped mode
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second, expected", [(1.01e-3, 0.99e-3, -0.454545), (0.99e-3, 1.01e-3, 0.454545)])
def test_predicted_fold_known_answer(first, second, expected):
    assert channel_post.predicted_fold_mt(5e-3, first, second) == pytest.approx(expected, rel=1e-4)


def test_predicted_fold_needs_a_current():
    with pytest.raises(channel_post.ReadingError):
        channel_post.predicted_fold_mt(5e-3, 0.0, 0.0)


DRIVE_NAMES = ["v(vdd)", "v(chop)", "v(h1)", "v(h2)", "v(h3)", "v(h4)",
               "v(xdut.xcore.xint1.botap)", "v(xdut.xcore.xint1.botan)",
               "v(xdut.xcore.xint1.botbp)", "v(xdut.xcore.xint1.botbn)",
               "i(v.xplate.vsense1)", "i(v.xplate.vsense2)", "i(v.xplate.vsense3)", "i(v.xplate.vsense4)",
               "v(xdut.xcore.pmir)"]


def write_drive(folder, stuck=False, misses=(), offset=5e-3, current=1.04e-3, change=18.02e-6):
    """A chop_drive record: orientations A and B, then C and D from the third
    phase after CHOP rises. stuck keeps slot B at orientation B. misses lists
    (set, CHOP level, volts) by which that set's positive bottom plate misses
    its sense terminal."""
    time = np.arange(0.0, 30e-6 + 1e-9, 10e-9)
    phase_b = ((time - 6e-6) % 1e-6) >= 0.5e-6
    high = time > change + 1.2e-6
    sample = offset * current / 1e-3
    columns = {name: np.zeros_like(time) for name in DRIVE_NAMES}
    columns["v(vdd)"][:] = 1.8
    columns["v(chop)"][:] = np.where(time > change, 1.8, 0.0)
    columns["v(xdut.xcore.pmir)"][:] = 1.48
    for side, terminals, order in (("a", (1, 3), -1), ("b", (2, 4), 1)):
        active = ~phase_b if side == "a" else phase_b
        reversed_ = high & (not (stuck and side == "b"))
        source, sink = terminals
        columns[f"i(v.xplate.vsense{source})"] += np.where(active, np.where(reversed_, -current, current), 0.0)
        columns[f"i(v.xplate.vsense{sink})"] += np.where(active, np.where(reversed_, current, -current), 0.0)
    # set A reads H2 - H4 in phiA, set B H3 - H1 in phiB
    sample_a = np.where(high, -1, 1) * -sample
    sample_b = np.where(high & (not stuck), -1, 1) * sample
    columns["v(h2)"] = 0.41 + sample_a / 2
    columns["v(h4)"] = 0.41 - sample_a / 2
    columns["v(h3)"] = 0.41 + sample_b / 2
    columns["v(h1)"] = 0.41 - sample_b / 2
    for side, plates in (("a", ("botap", "botan")), ("b", ("botbp", "botbn"))):
        senses = ("v(h2)", "v(h4)") if side == "a" else ("v(h3)", "v(h1)")
        for plate, sense in zip(plates, senses):
            columns[f"v(xdut.xcore.xint1.{plate})"] = columns[sense].copy()
    for side, level, volts in misses:
        plate = "botap" if side == "a" else "botbp"
        chosen = high if level else ~high
        columns[f"v(xdut.xcore.xint1.{plate})"] += np.where(chosen, volts, 0.0)
    lines = ["time " + " ".join(DRIVE_NAMES)]
    lines += [" ".join(f"{value:.12e}" for value in [moment] + [columns[name][index] for name in DRIVE_NAMES])
              for index, moment in enumerate(time)]
    (folder / "drive.txt").write_text("\n".join(lines) + "\n")
    write_log(folder, [(6994, 34.2)])


def test_chop_drive_known_answer(tmp_path, capsys):
    write_drive(tmp_path)
    assert channel_post.main(["chop_drive", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    for orientation, sign in (("a", -1), ("b", 1), ("c", 1), ("d", -1)):
        assert found[f"iplate_{orientation}_ma"] == pytest.approx(1.04, rel=1e-6)
        assert found[f"sampled_{orientation}_mv"] == pytest.approx(sign * 5.2, rel=1e-6)
    assert found["sampled_offset_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["follow_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["chop_rise_us"] == pytest.approx(18.02, abs=0.01)


def test_chop_drive_finds_a_stuck_slot(tmp_path, capsys):
    write_drive(tmp_path, stuck=True)
    assert channel_post.main(["chop_drive", "--folder", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["iplate_d_ma"] == pytest.approx(-1.04, rel=1e-6)
    assert found["sampled_offset_error_mv"] == pytest.approx(10.4, rel=1e-6)


@pytest.mark.parametrize("misses", [(("a", 0, -1.2e-3), ("b", 1, 1.5e-3)), (("a", 0, 1.5e-3), ("b", 1, -1.2e-3))])
def test_chop_drive_worst_follow(tmp_path, capsys, misses):
    write_drive(tmp_path, misses=misses)
    assert channel_post.main(["chop_drive", "--folder", str(tmp_path)]) == 0
    assert figures(capsys)["follow_mv"] == pytest.approx(1.5, rel=1e-6)


def test_chop_drive_without_chop_fails(tmp_path, capsys):
    write_drive(tmp_path)
    path = tmp_path / "drive.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    dropped = rows[0].index("v(chop)")
    path.write_text("\n".join(" ".join(row[:dropped] + row[dropped + 1:]) for row in rows) + "\n")
    assert channel_post.main(["chop_drive", "--folder", str(tmp_path)]) == 1
    assert "sampled_offset_error_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("line", ["output 511 1234 x", "chopped 895 12 x4 1", "chop 511 1", "output 511 12x 1"])
def test_logic_log_garbled_fails(tmp_path, line):
    path = tmp_path / "chop_logic.txt"
    path.write_text("output 127 -5 1\n" + line + "\n")
    with pytest.raises(channel_post.ReadingError):
        channel_post.read_logic_log(path)


def test_logic_log_known_answer(tmp_path):
    path = tmp_path / "chop_logic.txt"
    path.write_text("chop -1 0 0.000\noutput 511 -2048 1\nchop 511 1 276004.250\nchopped 895 -4096 1024 1\n")
    outputs, results, edges = channel_post.read_logic_log(path)
    assert outputs == {511: -2048}
    assert results == {895: (-4096, 1024)}
    assert edges == [(-1, 0, 0.0), (511, 1, pytest.approx(276.00425e-6))]


@pytest.mark.parametrize("text", ["", "plate_field_mt = 100\nplate_field_mt = 0\n", "plate_field_mt = lots\n"])
def test_logged_parameter_must_be_one_number(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(channel_post.ReadingError):
        channel_post.logged_scalar(tmp_path, "plate_field_mt")


def test_logged_parameter_known_answer(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: reading\nplate_field_mt = -100\nplate_offset_v = 0.005\n")
    assert channel_post.logged_scalar(tmp_path, "plate_field_mt") == -100.0
    assert channel_post.logged_scalar(tmp_path, "plate_offset_v") == 0.005
