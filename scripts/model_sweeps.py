#!/usr/bin/env python3
# ============================================================================
# model_sweeps.py  long sweeps of the real-number channel model
# ============================================================================

import argparse
import csv
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hall_reading import RATIO, RECORD_BITS, SENSITIVITY, ReadingError, field_mt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "hall_channel_model.sv"
PARAMETERS = ROOT / "build" / "signoff" / "hall_channel.sim.model" / "spec" / "model" / "tt" / "model_parameters.txt"
OUT = ROOT / "build" / "sweeps"

# ----------------------------------------------------------------------------
# Sweep settings
# ----------------------------------------------------------------------------
FULL_SCALE_MT = 200.0
RESOLVED_MT = 150.0
SAMPLE_RATE = 2e6

TRANSFER_FIELDS = sorted(set(range(-200, 201, 10)) | {-190, -150, 150, 190})
TRANSFER_SEEDS = range(1, 5)

OVERLOAD_FIELDS = (-200, -150, 150, 200)
OVERLOAD_OFFSET_MV = 5.0
STEP_BIT = 1024
STEP_WORDS_AFTER = 8
RECOVERY_FIELD = 100.0
RECOVERY_TOLERANCE_MT = 0.1

MISMATCH_PCT = (0.0, 0.05, 0.1, 0.2, 0.5, 1.0)
FOLD_OFFSET_MV = 5.0
FOLD_LIMIT_MT = 0.25
FOLD_SWING_MV = 27.0

RESOLUTION_FIELDS = (-150, -100, -50, 0, 50, 100, 150)
RESOLUTION_SEEDS = range(1, 33)
RESOLUTION_LIMIT_MT = 0.1

SPECTRUM_BITS = 65536
SPECTRUM_RUNS = {"p100": (100.0, 0.0), "zero_offset": (0.0, 5.0)}
BAND_HZ = (100.0, 7.81e3)
SLOPE_HZ = (20e3, 200e3)
SPECTRUM_BANDS = 240


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
NEEDED = ("dv_mean_mv", "plate_mean_ma", "ota1_swing_v", "ota2_swing_v")


def read_parameters(path):
    """Values of a model parameter file, lines 'name value'."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise ReadingError(f"line {number} of {path} is not 'name value': '{line}'") from None
        if not math.isfinite(value):
            raise ReadingError(f"line {number} of {path} holds a non-finite value")
        if fields[0] in values:
            raise ReadingError(f"{path} gives {fields[0]} twice")
        values[fields[0]] = value
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise ReadingError(f"{path} has no {', '.join(missing)}")
    return values


# ----------------------------------------------------------------------------
# Decimation
# ----------------------------------------------------------------------------
def sinc3_weights(ratio=RATIO):
    """Impulse response of the sinc3 decimator, 3 ratio - 2 taps summing to ratio^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def sinc3_words(bits, ratio=RATIO):
    """Every output word of the decimator, as it leaves reset at the first bit.

    Word k covers bits 0 to ratio (k + 1) - 1, so the first two words are
    taken on a partial window.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ReadingError("a bitstream holds only 0 and 1")
    if len(bits) < ratio:
        raise ReadingError(f"{len(bits)} bits give no output word")
    signs = 2 * bits.astype(np.int64) - 1
    summed = np.convolve(signs, sinc3_weights(ratio))
    return summed[ratio - 1:len(bits):ratio]


def decimated_value(bits):
    """d of a reading: the fourth word over 2^21, as hall_reading gives it."""
    if len(bits) < RECORD_BITS:
        raise ReadingError(f"truncated record: {len(bits)} bits, {RECORD_BITS} needed")
    return sinc3_words(bits[:RECORD_BITS])[RECORD_BITS // RATIO - 1] / RATIO ** 3


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def straight_line_deviation(fields, readings, limit=RESOLVED_MT):
    """Slope, intercept and deviation from the least-squares line over |field| <= limit."""
    fields = np.asarray(fields, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if fields.shape != readings.shape or fields.ndim != 1:
        raise ReadingError("fields and readings must be equal 1-D lists")
    if not np.isfinite(readings).all():
        raise ReadingError("a reading is not finite")
    inside = np.abs(fields) <= limit
    if len(np.unique(fields[inside])) < 3:
        raise ReadingError(f"fewer than three fields within {limit:g} mT")
    slope, intercept = np.polyfit(fields[inside], readings[inside], 1)
    deviation = np.where(inside, readings - (slope * fields + intercept), np.nan)
    return slope, intercept, deviation


def rms_spread(values):
    """Sample standard deviation, as the model bench takes its resolution."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ReadingError("a spread needs at least two readings")
    if not np.isfinite(values).all():
        raise ReadingError("a reading is not finite")
    return float(np.std(values, ddof=1))


def recovery_words(words, steady, first, tolerance=RECOVERY_TOLERANCE_MT):
    """Words from index first until every later word lies within tolerance of steady.

    None if the last word is still outside.
    """
    words = np.asarray(words, dtype=float)
    if not 0 <= first < len(words):
        raise ReadingError(f"no word {first} among {len(words)}")
    outside = np.nonzero(np.abs(words[first:] - steady) > tolerance)[0]
    if not len(outside):
        return 1
    if outside[-1] == len(words) - first - 1:
        return None
    return int(outside[-1]) + 2


def spectrum(bits, rate=SAMPLE_RATE):
    """Frequencies and power of a Hann-windowed bitstream, in full-scale sine units.

    A sine of amplitude 1 in the +-1 stream reads 1 (0 dBFS) at its bin;
    the DC and Nyquist bins hold amplitude squared without the one-sided 2.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < 16 or not np.isin(bits, (0, 1)).all():
        raise ReadingError("a spectrum needs a bitstream of 0 and 1")
    signs = 2.0 * bits - 1.0
    window = np.hanning(len(signs) + 1)[:-1]
    amplitude = np.abs(np.fft.rfft(signs * window)) * 2 / window.sum()
    amplitude[0] /= 2
    if len(signs) % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.fft.rfftfreq(len(signs), 1 / rate)
    return frequency, amplitude ** 2


def band_power(frequency, power, low, high):
    """Noise power between low and high, in squared units of the +-1 stream.

    A Hann window spreads white noise over 1.5 bins, so the bin powers
    (full-scale sine units, half the squared amplitude) are summed, halved
    back to squares and divided by 1.5.
    """
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise ReadingError(f"no bin between {low:g} and {high:g} Hz")
    return float(power[inside].sum() / 2 / 1.5)


def slope_per_decade(frequency, power, low, high):
    """Least-squares slope of 10 log10(power) against log10(frequency), dB a decade."""
    inside = (frequency >= low) & (frequency <= high) & (power > 0)
    if inside.sum() < 3:
        raise ReadingError(f"too few bins between {low:g} and {high:g} Hz for a slope")
    return float(np.polyfit(np.log10(frequency[inside]), 10 * np.log10(power[inside]), 1)[0])


def log_bands(frequency, power, count=SPECTRUM_BANDS):
    """Mean and peak power in log-spaced bands, empty bands dropped.

    The DC bin and its neighbour, which the Hann window fills from DC, are
    left out.
    """
    edges = np.geomspace(frequency[2], frequency[-1] * (1 + 1e-9), count + 1)
    which = np.digitize(frequency[2:], edges) - 1
    centres, means, peaks = [], [], []
    for band in range(count):
        chosen = power[2:][which == band]
        if len(chosen):
            centres.append(float(np.sqrt(edges[band] * edges[band + 1])))
            means.append(float(chosen.mean()))
            peaks.append(float(chosen.max()))
    return np.array(centres), np.array(means), np.array(peaks)


def dbfs(power):
    return 10 * np.log10(np.maximum(power, 1e-30))


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------
class Model:
    """The compiled model on one parameter file."""

    def __init__(self, folder, parameters):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.parameters = Path(parameters).resolve()
        self.values = read_parameters(self.parameters)
        self.program = self.folder / "model.vvp"
        status = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), str(MODEL)],
                                capture_output=True, text=True)
        if status.returncode != 0:
            raise ReadingError(f"the model does not compile:\n{status.stdout}{status.stderr}")
        self.runs = 0

    def run(self, field, offset_mv=0.0, seed=1, noise=False, count=RECORD_BITS, mismatch=None, step=None):
        """Bits and printed figures of one run; step is (bit, field)."""
        bits_path = self.folder / "run.bits"
        bits_path.unlink(missing_ok=True)
        command = ["vvp", "-n", str(self.program), f"+params={self.parameters}", f"+field_mt={field:g}",
                   f"+offset_mv={offset_mv:g}", f"+seed={seed}", f"+count={count}",
                   f"+bits={bits_path}", f"+noise={int(noise)}"]
        if mismatch is not None:
            command.append(f"+set_mismatch={mismatch:.9g}")
        if step is not None:
            command += [f"+step_bit={step[0]}", f"+field2_mt={step[1]:g}"]
        status = subprocess.run(command, capture_output=True, text=True)
        if status.returncode != 0 or "error" in status.stdout.lower() or status.stderr.strip():
            raise ReadingError(f"the model failed:\n{status.stdout}{status.stderr}")
        printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", status.stdout))
        for name in ("bits", "ones", "y1_peak_v", "y2_peak_v"):
            if name not in printed:
                raise ReadingError(f"the model printed no {name}")
        bits = np.array([int(word) for word in bits_path.read_text().split()])
        if len(bits) != count or int(printed["bits"]) != count:
            raise ReadingError(f"the model wrote {len(bits)} bits of {count}")
        self.runs += 1
        return bits, {name: float(value) for name, value in printed.items()}

    def to_mt(self, value):
        return field_mt(value, self.values["dv_mean_mv"] * 1e-3, self.values["plate_mean_ma"] * 1e-3)

    def reading(self, field, **options):
        bits, printed = self.run(field, **options)
        return self.to_mt(decimated_value(bits)), bits, printed


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")


def field_name(field):
    return f"{'p' if field > 0 else 'm' if field < 0 else ''}{abs(field):g}"


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------
def transfer(model):
    # The quiet model draws no random number that reaches the loop, so one
    # run stands for every seed. The mean of a few seeds is taken with the
    # noise on.
    quiet = []
    noisy = []
    density = []
    for field in TRANSFER_FIELDS:
        value, bits, _ = model.reading(field)
        quiet.append(value)
        density.append(bits.mean())
        noisy.append(np.mean([model.reading(field, seed=seed, noise=True)[0] for seed in TRANSFER_SEEDS]))
    fields = np.array(TRANSFER_FIELDS, dtype=float)
    quiet = np.array(quiet)
    noisy = np.array(noisy)
    _, _, inl = straight_line_deviation(fields, quiet)
    _, _, noisy_inl = straight_line_deviation(fields, noisy)

    rows = []
    for index, field in enumerate(fields):
        rows.append([field, quiet[index], quiet[index] - field, (quiet[index] - field) / FULL_SCALE_MT * 100,
                     "" if math.isnan(inl[index]) else float(inl[index]),
                     "" if math.isnan(inl[index]) else float(inl[index] / FULL_SCALE_MT * 100),
                     noisy[index], noisy[index] - field,
                     "" if math.isnan(noisy_inl[index]) else float(noisy_inl[index]), float(density[index])])
    write_csv(OUT / "transfer.csv",
              ["field_mt", "reading_mt", "error_mt", "error_pct_fs", "inl_mt", "inl_pct_fs",
               "seed_mean_mt", "seed_mean_error_mt", "seed_mean_inl_mt", "ones_density"], rows)

    def at(values, field):
        return values[TRANSFER_FIELDS.index(field)]

    resolved = np.abs(fields) <= RESOLVED_MT
    for label, values, deviation in (("quiet", quiet, inl), ("seed_mean", noisy, noisy_inl)):
        span = (at(values, 100) - at(values, -100)) / 2
        worst = fields[resolved][np.argmax(np.abs(values - fields)[resolved])]
        show(f"transfer_{label}_zero_mt", float(at(values, 0)))
        show(f"transfer_{label}_span_mt", float(span))
        show(f"transfer_{label}_span_error_pct", float((span / 100 - 1) * 100))
        show(f"transfer_{label}_worst_error_mt", float(at(values, int(worst)) - worst))
        show(f"transfer_{label}_worst_error_pct_fs", float((at(values, int(worst)) - worst) / FULL_SCALE_MT * 100))
        show(f"transfer_{label}_worst_error_at_mt", float(worst), 0)
        show(f"transfer_{label}_inl_mt", float(np.nanmax(np.abs(deviation))))
        show(f"transfer_{label}_inl_pct_fs", float(np.nanmax(np.abs(deviation)) / FULL_SCALE_MT * 100))
    for field in (-200, -190, 190, 200):
        show(f"transfer_quiet_at_{field_name(field)}_mt", float(at(quiet, field)))


def overload(model):
    rows = []
    swing1 = model.values["ota1_swing_v"]
    swing2 = model.values["ota2_swing_v"]
    for field in OVERLOAD_FIELDS:
        value, bits, printed = model.reading(field, offset_mv=OVERLOAD_OFFSET_MV)
        y1, y2 = printed["y1_peak_v"], printed["y2_peak_v"]
        rows.append([float(field), OVERLOAD_OFFSET_MV, value, float(bits.mean()), y1, swing1 - y1, y2, swing2 - y2])
        name = field_name(field)
        show(f"overload_{name}_reading_mt", value)
        show(f"overload_{name}_y1_peak_v", y1)
        show(f"overload_{name}_y1_headroom_v", swing1 - y1)
        show(f"overload_{name}_y2_peak_v", y2)
        show(f"overload_{name}_y2_headroom_v", swing2 - y2)
    write_csv(OUT / "overload.csv",
              ["field_mt", "offset_mv", "reading_mt", "ones_density", "y1_peak_v", "y1_headroom_v",
               "y2_peak_v", "y2_headroom_v"], rows)

    # steady reading at the recovery field, word by word
    count = STEP_BIT + STEP_WORDS_AFTER * RATIO
    bits, _ = model.run(RECOVERY_FIELD, offset_mv=OVERLOAD_OFFSET_MV, count=count)
    steady_words = np.array([model.to_mt(word / RATIO ** 3) for word in sinc3_words(bits)[2:]])
    steady = float(steady_words.mean())
    show("recovery_steady_mt", steady)
    show("recovery_steady_word_spread_mt", float(steady_words.max() - steady_words.min()))

    rows = []
    first = STEP_BIT // RATIO
    for field in (-200, 200):
        bits, _ = model.run(field, offset_mv=OVERLOAD_OFFSET_MV, count=count, step=(STEP_BIT, RECOVERY_FIELD))
        words = np.array([model.to_mt(word / RATIO ** 3) for word in sinc3_words(bits)])
        taken = recovery_words(words, steady, first)
        show(f"recovery_words_from_{field_name(field)}", "never" if taken is None else taken)
        for index, word in enumerate(words):
            rows.append([float(field), index, index - first + 1, float(word)])
    write_csv(OUT / "recovery.csv", ["from_mt", "word", "words_after_step", "reading_mt"], rows)


def offset_fold(model):
    plate_ma = model.values["plate_mean_ma"]
    rows = []
    for percent in MISMATCH_PCT:
        mismatch = percent / 100
        with_offset = model.reading(0.0, offset_mv=FOLD_OFFSET_MV, mismatch=mismatch)[0]
        without = model.reading(0.0, offset_mv=0.0, mismatch=mismatch)[0]
        estimate = mismatch / 2 * FOLD_SWING_MV * 1e-3 / (SENSITIVITY * plate_ma * 1e-3) * 1e3
        shift = with_offset - without
        rows.append([percent, without, with_offset, shift, estimate, FOLD_LIMIT_MT])
        show(f"fold_{percent:g}pct_zero_shift_mt", shift)
        show(f"fold_{percent:g}pct_estimate_mt", estimate)
    write_csv(OUT / "offset_fold.csv",
              ["mismatch_pct", "reading_0mv_mt", "reading_5mv_mt", "zero_shift_mt", "estimate_mt", "limit_mt"],
              rows)
    within = [row[0] for row in rows if abs(row[3]) <= FOLD_LIMIT_MT]
    show("fold_largest_mismatch_within_limit_pct", max(within) if within else "none", 2)


def resolution(model):
    rows = []
    spreads = []
    for field in RESOLUTION_FIELDS:
        readings = [model.reading(field, seed=seed, noise=True)[0] for seed in RESOLUTION_SEEDS]
        spread = rms_spread(readings)
        spreads.append(spread)
        rows.append([float(field), float(np.mean(readings)), spread])
        show(f"resolution_{field_name(field)}_mt", spread)
    write_csv(OUT / "resolution.csv", ["field_mt", "mean_mt", "rms_spread_mt"], rows)
    show("resolution_worst_mt", max(spreads))
    show("resolution_limit_mt", RESOLUTION_LIMIT_MT, 2)


def bitstream_spectrum(model):
    columns = {}
    for name, (field, offset_mv) in SPECTRUM_RUNS.items():
        bits, _ = model.run(field, offset_mv=offset_mv, noise=True, count=SPECTRUM_BITS)
        frequency, power = spectrum(bits)
        noise = band_power(frequency, power, *BAND_HZ)
        noise_mt = model.to_mt(math.sqrt(noise))
        show(f"spectrum_{name}_in_band_noise_dbfs", float(10 * np.log10(noise / 0.5)), 2)
        show(f"spectrum_{name}_in_band_noise_mt_rms", noise_mt)
        show(f"spectrum_{name}_ntf_slope_db_per_decade", slope_per_decade(frequency, power, *SLOPE_HZ), 1)
        show(f"spectrum_{name}_nyquist_tone_dbfs", float(dbfs(power[-1])), 2)
        centres, means, peaks = log_bands(frequency, power)
        columns[name] = (centres, means, peaks)
    centres = columns["p100"][0]
    rows = []
    for index, centre in enumerate(centres):
        row = [float(centre)]
        for name in SPECTRUM_RUNS:
            row += [float(dbfs(columns[name][1][index])), float(dbfs(columns[name][2][index]))]
        rows.append(row)
    header = ["frequency_hz"]
    for name in SPECTRUM_RUNS:
        header += [f"{name}_mean_dbfs", f"{name}_peak_dbfs"]
    write_csv(OUT / "spectrum.csv", header, rows)


SWEEPS = {
    "transfer": transfer,
    "overload": overload,
    "offset_fold": offset_fold,
    "resolution": resolution,
    "spectrum": bitstream_spectrum,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweeps of the real-number model, CSV files in build/sweeps.")
    parser.add_argument("--parameters", default=str(PARAMETERS), help="model parameter file")
    parser.add_argument("--only", nargs="+", choices=list(SWEEPS), help="run these sweeps alone")
    arguments = parser.parse_args(argv)

    OUT.mkdir(parents=True, exist_ok=True)
    try:
        model = Model(OUT / "work", arguments.parameters)
        for name in arguments.only or SWEEPS:
            start = time.monotonic()
            SWEEPS[name](model)
            show(f"seconds_{name}", time.monotonic() - start, 1)
    except ReadingError as error:
        print(f"model sweeps failed: {error}", file=sys.stderr)
        return 1
    print(f"model_runs = {model.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
