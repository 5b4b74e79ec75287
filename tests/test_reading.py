# ============================================================================
# test_reading.py  unit tests of the decimator and the reading code
# ============================================================================

import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "hall_reading.py"
sys.path[:0] = [str(ROOT / "scripts"), str(CASES)]

import hall_reading                                         # noqa: E402
from hall_reading import ReadingError                       # noqa: E402
from make_cases import (SELECT_NAMES, modulator_bits,       # noqa: E402
                        record_rows, sinc3_reference, write_record)

VDD = 1.8
DV = 0.022
IPLATE = 1e-3
OCM = [0.001, -0.002]
LEAD_BITS = 40       # bits that fall before 20 us


def run_cli(path, *extra):
    command = [sys.executable, str(SCRIPT), str(path), "--vdd", str(VDD),
               "--dv", str(DV), "--iplate", str(IPLATE),
               "--ocm", "0.001", "--ocm", "-0.002", *extra]
    return subprocess.run(command, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("records")


@pytest.fixture(scope="module")
def record_100mt(folder):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    return write_record(folder / "u_0p5.wrdata", record_rows(bits))


# ----------------------------------------------------------------------------
# Decimator against known answers
# ----------------------------------------------------------------------------
def test_constant_input_gives_full_scale():
    assert hall_reading.decimate([1] * 512) == [357760, 1755776, 2**21, 2**21]
    assert hall_reading.decimate([0] * 512)[-1] == -2**21
    assert hall_reading.decimated_value([1] * 512) == 1.0


@pytest.mark.parametrize("u", [0.5, -0.25])
def test_modulator_bitstream(u):
    bits = modulator_bits(u, 512)
    outputs = hall_reading.decimate(bits)
    assert outputs == sinc3_reference(bits)
    assert abs(hall_reading.decimated_value(bits) - u) < 0.002


def test_random_bits_match_reference():
    generator = random.Random(7)
    bits = [generator.randint(0, 1) for _ in range(1024)]
    reference = sinc3_reference(bits)
    assert hall_reading.decimate(bits) == reference
    assert hall_reading.decimated_value(bits) == reference[3] / 2**21


def test_decimated_value_needs_512_bits():
    with pytest.raises(ReadingError):
        hall_reading.decimated_value([1] * 511)


# ----------------------------------------------------------------------------
# Sampling on the falling edge of DCLK
# ----------------------------------------------------------------------------
def test_bits_taken_on_falling_edge(folder):
    bits = [1, 0] * 8
    data = hall_reading.read_wrdata(
        write_record(folder / "edges.wrdata", record_rows(bits)))
    taken = hall_reading.sample_bits(data["time"], data["v(dclk)"],
                                     data["v(dout)"], VDD, t_start=0.0,
                                     count=len(bits))
    rising = [0] + bits[:-1]
    assert taken == bits
    assert taken != rising


def test_dout_between_levels_fails():
    rows = record_rows([1, 0, 1, 1])
    rows = [(time, dclk, 0.9 if time > 1.2e-6 else dout)
            for time, dclk, dout, *_ in rows]
    time, dclk, dout = (list(column) for column in zip(*rows))
    with pytest.raises(ReadingError, match="logic level"):
        hall_reading.sample_bits(time, dclk, dout, VDD, t_start=0.0, count=4)


# ----------------------------------------------------------------------------
# Whole reading
# ----------------------------------------------------------------------------
def test_reading_at_100mt(record_100mt):
    value = hall_reading.reading(record_100mt, VDD, DV, IPLATE, OCM,
                                 field=100.0)
    assert abs(value - 100.0) < 0.2


def test_cli_prints_reading(record_100mt):
    result = run_cli(record_100mt, "--field", "100")
    assert result.returncode == 0, result.stderr
    name, equals, value = result.stdout.split()
    assert (name, equals) == ("reading_mt", "=")
    assert abs(float(value) - 100.0) < 0.2


def test_ocm_error_of_60mv_fails(record_100mt):
    with pytest.raises(ReadingError, match="common-mode"):
        hall_reading.reading(record_100mt, VDD, DV, IPLATE, [0.001, 0.060])


def test_reading_far_from_field_fails(record_100mt):
    with pytest.raises(ReadingError, match="from the applied"):
        hall_reading.reading(record_100mt, VDD, DV, IPLATE, OCM, field=140.0)


def test_reading_beyond_190mt_fails(record_100mt):
    with pytest.raises(ReadingError, match="outside 190"):
        hall_reading.reading(record_100mt, VDD, DV / 2, IPLATE / 5, OCM)


@pytest.mark.parametrize("values, worst", [
    ([0.01, -0.03], -0.03),
    ([-0.03, 0.01], -0.03),
    ([0.02, -0.005], 0.02),
    ([-0.005, 0.02], 0.02),
])
def test_worst_abs(values, worst):
    assert hall_reading.worst_abs(values) == worst


# ----------------------------------------------------------------------------
# Decisions against the DAC selects
# ----------------------------------------------------------------------------
def selects_of(data):
    return {name: tuple(data[line] for line in pair)
            for name, pair in hall_reading.SELECTS.items()}


def test_selects_that_agree_pass(record_100mt):
    data = hall_reading.read_wrdata(record_100mt)
    bits = hall_reading.sample_bits(data["time"], data["v(dclk)"],
                                    data["v(dout)"], VDD)
    hall_reading.check_decisions(data["time"], data["v(dclk)"],
                                 selects_of(data), bits, VDD)


# bit 100 of the reading ends a set A transfer, bit 101 a set B one
@pytest.mark.parametrize("phase, set_name", [(100, "A"), (101, "B")])
def test_single_disagreement_fails(folder, phase, set_name):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    path = write_record(folder / f"flip_{phase}.wrdata",
                        record_rows(bits, flipped={LEAD_BITS + phase}))
    message = rf"set {set_name} took VREF[PN] but .* bit {phase} "
    with pytest.raises(ReadingError, match=message):
        hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0)
    result = run_cli(path, "--field", "100")
    assert result.returncode == 1
    assert "reading_mt" not in result.stdout
    assert f"bit {phase} " in result.stderr


def test_select_changing_inside_a_phase_fails(folder):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    rows = record_rows(bits)
    # set A's selects swap over the second half of the phase of bit 200
    late = 100e-9 + (LEAD_BITS + 200) * 500e-9 + 240e-9
    index = next(number for number, row in enumerate(rows) if row[0] > late)
    row = rows[index - 1]
    rows[index - 1] = (*row[:3], row[4], row[3], *row[5:])
    path = write_record(folder / "swap.wrdata", rows)
    with pytest.raises(ReadingError, match="leaves its level .* bit 200 "):
        hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0)


# ----------------------------------------------------------------------------
# Decisions against y2
# ----------------------------------------------------------------------------
def y2_levels(bits):
    return [0.05 if bit else -0.05 for bit in bits[1:]] + [0.05]


@pytest.mark.parametrize("size, fails", [(0.045, True), (-0.045, True), (0.035, False), (-0.035, False)])
def test_decision_against_y2(folder, size, fails):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    levels = y2_levels(bits)
    # the decision of bit 301 of the reading is taken on y2 at the end of bit 300
    taken_on = LEAD_BITS + 300
    levels[taken_on] = -abs(size) if bits[taken_on + 1] else abs(size)
    path = write_record(folder / f"against_{size}.wrdata", record_rows(bits, y2_levels=levels))
    if fails:
        with pytest.raises(ReadingError, match=r"bit 301 .* on a y2 of"):
            hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0)
    else:
        assert abs(hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0) - 100.0) < 0.2


def test_record_without_y2_fails(folder):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    path = write_record(folder / "no_y2.wrdata", record_rows(bits),
                        names=["time", "v(dclk)", "v(dout)"] + SELECT_NAMES)
    with pytest.raises(ReadingError, match=r"no column v\(xdut.y2p\)"):
        hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0)


def test_record_without_selects_fails(folder):
    bits = modulator_bits(0.5, LEAD_BITS + 520)
    path = write_record(folder / "no_selects.wrdata", record_rows(bits),
                        names=["time", "v(dclk)", "v(dout)"])
    with pytest.raises(ReadingError, match="no column v\\(xdut.xcore.selap\\)"):
        hall_reading.reading(path, VDD, DV, IPLATE, OCM, field=100.0)
    assert run_cli(path, "--field", "100").returncode == 1


# ----------------------------------------------------------------------------
# Records that give no reading
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def bad_records(folder):
    truncated = modulator_bits(0.5, LEAD_BITS + 300)
    return {
        "missing": folder / "missing.wrdata",
        "truncated": write_record(folder / "truncated.wrdata",
                                  record_rows(truncated)),
        "stuck": write_record(folder / "stuck.wrdata",
                              record_rows([1] * (LEAD_BITS + 520))),
        "garbled_field": CASES / "garbled_field.wrdata",
        "missing_column": CASES / "missing_column.wrdata",
    }


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("truncated", "truncated"),
    ("stuck", "ones density"),
    ("garbled_field", "non-numeric"),
    ("missing_column", "fields"),
])
def test_bad_record_fails(bad_records, case, message):
    with pytest.raises(ReadingError, match=message):
        hall_reading.reading(bad_records[case], VDD, DV, IPLATE, OCM)
    result = run_cli(bad_records[case])
    assert result.returncode == 1
    assert "reading_mt" not in result.stdout
    assert message in result.stderr


def test_time_must_increase(folder):
    rows = record_rows([1, 0])
    rows[5] = (rows[4][0], *rows[5][1:])
    with pytest.raises(ReadingError, match="does not increase"):
        hall_reading.read_wrdata(write_record(folder / "time.wrdata", rows))


def test_non_finite_value_fails(folder):
    path = folder / "nan.wrdata"
    path.write_text("time v(dclk) v(dout)\n0 0 0\n1e-9 nan 0\n")
    with pytest.raises(ReadingError, match="non-finite"):
        hall_reading.read_wrdata(path)


def test_empty_file_fails(folder):
    path = folder / "empty.wrdata"
    path.write_text("")
    with pytest.raises(ReadingError, match="empty"):
        hall_reading.read_wrdata(path)


# ----------------------------------------------------------------------------
# Measures from the simulator log
# ----------------------------------------------------------------------------
LOG = """\
span_ip = 1.00000e-03
Iplate_A            =  1.000231e-03 from=  2.000000e-05 to=  2.760000e-04
span_ip = 1.00032e-03
ocm1                =  failed
ocm2 = nan
"""


def test_measures_take_last_value():
    values = hall_reading.measures(LOG, ["span_ip", "iplate_a"])
    assert values == {"span_ip": 1.00032e-03, "iplate_a": 1.000231e-03}


@pytest.mark.parametrize("name, message", [
    ("ocm1", "failed"),
    ("ocm2", "not finite"),
    ("vrefp", "missing"),
])
def test_measures_bad(name, message):
    with pytest.raises(ReadingError, match=message):
        hall_reading.measures(LOG, [name])
