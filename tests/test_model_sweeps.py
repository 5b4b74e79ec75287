# ============================================================================
# test_model_sweeps.py  sweep measurements against known answers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))

import hall_reading  # noqa: E402
import model_sweeps  # noqa: E402
from hall_reading import ReadingError  # noqa: E402
from make_cases import modulator_bits  # noqa: E402

PARAMETERS = """\
# tt
ota1_gain 5645.21
plate_ma 1.03755
dv_mv 22
ota1_swing_v 0.4236
ota2_swing_v 0.4141
dv_mean_mv 21.9669
plate_mean_ma 1.03855
"""


# ----------------------------------------------------------------------------
# Decimation
# ----------------------------------------------------------------------------
def streams():
    generator = np.random.default_rng(7)
    return {
        "random": list(generator.integers(0, 2, 512)),
        "ones": [1] * 512,
        "alternating": [1, 0] * 256,
        "loop_p052": modulator_bits(0.52, 512),
        "loop_m087": modulator_bits(-0.87, 600),
    }


def test_weights_of_the_sinc3():
    weights = model_sweeps.sinc3_weights()
    assert len(weights) == 3 * 128 - 2
    assert weights.sum() == 128 ** 3


@pytest.mark.parametrize("name", list(streams()))
def test_python_sinc3_matches_the_decimator_rtl(name):
    bits = streams()[name]
    assert model_sweeps.decimated_value(bits) == hall_reading.decimated_value(bits)
    assert list(model_sweeps.sinc3_words(bits[:512])) == hall_reading.decimate(bits[:512])


def test_full_scale_streams():
    assert model_sweeps.decimated_value([1] * 512) == 1.0
    assert model_sweeps.decimated_value([0] * 512) == -1.0


def test_a_stream_that_is_not_bits_fails():
    with pytest.raises(ReadingError):
        model_sweeps.sinc3_words([1, 0, 2] * 200)
    with pytest.raises(ReadingError):
        model_sweeps.decimated_value([1, 0] * 200)


# ----------------------------------------------------------------------------
# Transfer and resolution
# ----------------------------------------------------------------------------
def test_inl_of_a_known_bow():
    fields = np.arange(-200, 201, 10, dtype=float)
    bow = 0.05 * (fields / 150) ** 2
    slope, intercept, deviation = model_sweeps.straight_line_deviation(fields, 0.998 * fields + 0.2 + bow)
    inside = np.abs(fields) <= 150
    mean_square = np.mean(bow[inside])
    assert slope == pytest.approx(0.998, abs=1e-12)
    assert intercept == pytest.approx(0.2 + mean_square, abs=1e-12)
    assert np.nanmax(np.abs(deviation)) == pytest.approx(0.05 - mean_square, abs=1e-12)
    assert np.isnan(deviation[~inside]).all()
    assert not np.isnan(deviation[inside]).any()


def test_inl_refuses_a_garbled_transfer():
    with pytest.raises(ReadingError):
        model_sweeps.straight_line_deviation([0.0, 50.0, 100.0], [0.0, float("nan"), 100.0])
    with pytest.raises(ReadingError):
        model_sweeps.straight_line_deviation([180.0, 190.0, 200.0], [180.0, 190.0, 192.0])


def test_rms_spread_of_a_known_set():
    assert model_sweeps.rms_spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(np.sqrt(5 / 3), rel=1e-12)
    with pytest.raises(ReadingError):
        model_sweeps.rms_spread([1.0])
    with pytest.raises(ReadingError):
        model_sweeps.rms_spread([1.0, float("inf")])


def test_recovery_words():
    words = [-192.0, -192.0, -150.0, 30.0, 99.95, 100.02, 99.97]
    assert model_sweeps.recovery_words(words, 100.0, 2) == 3
    assert model_sweeps.recovery_words(words, 100.0, 4) == 1
    assert model_sweeps.recovery_words([-192.0] * 6, 100.0, 2) is None
    with pytest.raises(ReadingError):
        model_sweeps.recovery_words(words, 100.0, 7)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------
def test_a_full_scale_tone_at_half_the_rate_reads_0_dbfs():
    frequency, power = model_sweeps.spectrum([1, 0] * 2048)
    assert frequency[-1] == pytest.approx(1e6)
    assert model_sweeps.dbfs(power[-1]) == pytest.approx(0.0, abs=1e-9)


def test_white_bits_hold_unit_power():
    bits = np.random.default_rng(3).integers(0, 2, 65536)
    frequency, power = model_sweeps.spectrum(bits)
    total = model_sweeps.band_power(frequency, power, frequency[1], frequency[-2])
    assert total == pytest.approx(1.0, rel=0.03)
    half = model_sweeps.band_power(frequency, power, frequency[1], 0.5e6)
    assert half == pytest.approx(0.5, rel=0.05)


def test_slope_of_a_known_power_law():
    frequency = np.geomspace(1e3, 1e6, 200)
    assert model_sweeps.slope_per_decade(frequency, 1e-9 * frequency ** 4, 2e4, 2e5) == pytest.approx(40.0)
    with pytest.raises(ReadingError):
        model_sweeps.slope_per_decade(frequency, frequency, 2e6, 3e6)


def test_spectrum_refuses_levels():
    with pytest.raises(ReadingError):
        model_sweeps.spectrum(np.linspace(0, 1, 1024))


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def test_parameter_file(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(PARAMETERS)
    values = model_sweeps.read_parameters(path)
    assert values["plate_mean_ma"] == 1.03855
    assert len(values) == 7


@pytest.mark.parametrize("text", [
    PARAMETERS + "ota2_gain\n",
    PARAMETERS + "ota2_gain 55x\n",
    PARAMETERS + "ota1_gain 5000\n",
    PARAMETERS.replace("dv_mean_mv", "dv_mv"),
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(ReadingError):
        model_sweeps.read_parameters(path)


# ----------------------------------------------------------------------------
# Field step of the model
# ----------------------------------------------------------------------------
def test_field_step_of_the_model(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(PARAMETERS)
    model = model_sweeps.Model(tmp_path, path)
    bits, _ = model.run(-150.0, count=1024, step=(384, 100.0))
    words = [model.to_mt(word / 128 ** 3) for word in model_sweeps.sinc3_words(bits)]
    assert words[2] == pytest.approx(-150, abs=1)
    assert words[-1] == pytest.approx(100, abs=1)


def test_a_parameter_the_model_does_not_know_fails(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text(PARAMETERS + "ota3_gain 1000\n")
    model = model_sweeps.Model(tmp_path, path)
    with pytest.raises(ReadingError):
        model.run(0.0)
