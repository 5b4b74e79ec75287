# ============================================================================
# test_chop_model.py  orientations of the channel model against known answers
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import model_sweeps  # noqa: E402

MODEL = HERE.parent / "model" / "hall_channel_model.sv"

# With the model's defaults (22 mV, 1 mA) full scale is 200 mT, so 0.5 mV
# of mean plate offset reads 4.545 mT.
FULL_SCALE_MT = 200.0
MEAN_OFFSET_MT = 0.5 / 22.0 * FULL_SCALE_MT


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(MODEL)], check=True)
    return path


def run(program, folder, *arguments, parameters=None):
    bits = folder / "run.bits"
    bits.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+bits={bits}", "+seed=3", *arguments]
    if parameters is not None:
        path = folder / "run.params"
        path.write_text("".join(f"{name} {value}\n" for name, value in parameters.items()))
        command.append(f"+params={path}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    return [int(word) for word in bits.read_text().split()]


def reading_mt(bits):
    return model_sweeps.decimated_value(bits) * FULL_SCALE_MT


# ----------------------------------------------------------------------------
# CHOP high reverses the Hall voltage and the plate offset
# ----------------------------------------------------------------------------
def test_chop_high_equals_both_signs_reversed(program, tmp_path):
    chopped = run(program, tmp_path, "+chop=1", "+field_mt=100", "+offset_mv=5")
    opposite = run(program, tmp_path, "+field_mt=-100", "+offset_mv=-5")
    plain = run(program, tmp_path, "+field_mt=100", "+offset_mv=5")
    assert chopped == opposite
    assert chopped != plain


def test_channel_offset_keeps_its_sign(program, tmp_path):
    parameters = {"front_offset_uv": 1100}
    low = reading_mt(run(program, tmp_path, "+field_mt=100", parameters=parameters))
    high = reading_mt(run(program, tmp_path, "+chop=1", "+field_mt=100", parameters=parameters))
    assert (low + high) / 2 == pytest.approx(10.0, abs=0.1)
    assert (low - high) / 2 == pytest.approx(100.0, abs=0.1)


def test_equal_orientation_currents_change_no_bit(program, tmp_path):
    plain = run(program, tmp_path, "+field_mt=50", "+offset_mv=5", parameters={"plate_ma": 1.25})
    currents = {"plate_ma": 1.25, **{f"iplate_{name}_ma": 1.25 for name in "abcd"}}
    assert run(program, tmp_path, "+field_mt=50", "+offset_mv=5", parameters=currents) == plain


# ----------------------------------------------------------------------------
# Orientation currents
# ----------------------------------------------------------------------------
# At zero field each set samples its orientation's offset, offset_mv scaled
# by its current over plate_ma; A and C take the offset as -5 and +5 mV.
@pytest.mark.parametrize("chop, first, second, expected", [
    (0, "a", "b", -MEAN_OFFSET_MT),
    (0, "b", "a", MEAN_OFFSET_MT),
    (1, "c", "d", MEAN_OFFSET_MT),
    (1, "d", "c", -MEAN_OFFSET_MT),
])
def test_orientation_currents_scale_the_plate_offset(program, tmp_path, chop, first, second, expected):
    parameters = {f"iplate_{first}_ma": 1.1, f"iplate_{second}_ma": 0.9}
    bits = run(program, tmp_path, f"+chop={chop}", "+field_mt=0", "+offset_mv=5", parameters=parameters)
    assert reading_mt(bits) == pytest.approx(expected, abs=0.05)


def test_orientation_currents_scale_the_hall_voltage(program, tmp_path):
    parameters = {"iplate_c_ma": 1.5, "iplate_d_ma": 1.5}
    assert reading_mt(run(program, tmp_path, "+chop=1", "+field_mt=50", parameters=parameters)) == \
        pytest.approx(-75.0, abs=0.1)
    assert reading_mt(run(program, tmp_path, "+field_mt=50", parameters=parameters)) == \
        pytest.approx(50.0, abs=0.1)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["iplate_e_ma 1.0\n", "iplate_a_ma\n", "iplate_a_ma one\n"])
def test_a_bad_parameter_line_stops_the_model(program, tmp_path, text):
    path = tmp_path / "bad.params"
    path.write_text(text)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={path}", "+field_mt=0"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stdout
