#!/usr/bin/env python3
# ============================================================================
# channel_post.py  figures of the channel benches from their records
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hall_reading import (ReadingError, SENSITIVITY, FIELD_LIMIT_MT, FIELD_TOLERANCE_MT, FULL_SCALE,  # noqa: E402
                          OCM_LIMIT_V, RATIO, check_comparator, check_decisions, column as record_column,
                          crossings, decimate, density_check, field_mt, read_wrdata, reading, sample_bits,
                          worst_abs)

# ----------------------------------------------------------------------------
# Record timing
# ----------------------------------------------------------------------------
CLOCK_START = 6e-6
PERIOD = 1e-6
RECORD_START = 20e-6
RECORD_END = 276e-6
# late part of each phase, where the plate current has settled
LATE_PHASE = (300e-9, 480e-9)

FOLLOW_LIMIT_V = 1e-3

# plate offset of the second offset_fold reading and of chop_drive, at 1 mA
FOLD_OFFSET_V = 5e-3

COLUMNS = {
    "vdd": "v(vdd)",
    "vrefp": "v(vrefp)",
    "vrefn": "v(vrefn)",
    "vcmo": "v(vcmo)",
    "y1p": "v(xdut.y1p)",
    "y1n": "v(xdut.y1n)",
    "y2p": "v(xdut.y2p)",
    "y2n": "v(xdut.y2n)",
    "supply": "i(vsupply)",
    "drive1": "i(v.xplate.vsense1)",
    "drive2": "i(v.xplate.vsense2)",
    "drive3": "i(v.xplate.vsense3)",
    "drive4": "i(v.xplate.vsense4)",
    "pmir": "v(xdut.xcore.pmir)",
}


def column(data, key):
    name = COLUMNS[key]
    if name not in data:
        raise ReadingError(f"the record has no column {name}")
    return data[name]


def mean_over(time, values, start, end):
    """Time average by the trapezoid rule over start..end."""
    if time[0] > start or time[-1] < end * (1 - 1e-6):
        raise ReadingError(f"the record spans {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {end:.3g} s")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise ReadingError(f"fewer than two points between {start:.3g} and {end:.3g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise ReadingError(f"{instant:.3g} s lies outside the record")
    return float(np.interp(instant, time, values))


def late_phase_mean(time, values, phase_start, start=RECORD_START, end=RECORD_END):
    """Mean over the settled part of every phase that starts phase_start into the period."""
    offset = (time - CLOCK_START - phase_start) % PERIOD
    chosen = (time >= start) & (time <= end) & (offset >= LATE_PHASE[0]) & (offset <= LATE_PHASE[1])
    if chosen.sum() < 10:
        raise ReadingError("too few points in the settled parts of the phases")
    return float(values[chosen].mean())


def predicted_fold_mt(offset_v, current_a, current_b):
    """Zero shift that a difference of the orientation currents gives.

    Set A samples orientation A and set B orientation B, so the plate offset,
    -offset_v in A and +offset_v in B at 1 mA, scales with each orientation's
    own current and leaves (I_B - I_A) offset_v / 2 at DC.
    """
    mean = (current_a + current_b) / 2
    if not all(map(np.isfinite, (offset_v, current_a, current_b))) or mean <= 0:
        raise ReadingError(f"no fold from {offset_v} V, {current_a} A and {current_b} A")
    return offset_v * (current_b - current_a) / 2e-3 / (SENSITIVITY * mean) * 1e3


# ----------------------------------------------------------------------------
# One reading
# ----------------------------------------------------------------------------
class Record:
    """One transient run of the channel, written by wrdata as LABEL.txt."""

    def __init__(self, folder, label, end=RECORD_END):
        self.label = label
        self.path = Path(folder) / f"{label}.txt"
        self.data = read_wrdata(self.path)
        self.time = next(iter(self.data.values()))
        self.end = end

    def mean(self, key, start=RECORD_START, end=None):
        return mean_over(self.time, column(self.data, key), start, end or self.end)

    def plate(self):
        """Current through the plate. A record of the chopped mode holds all
        four terminals, and the plate current is half the sum of their
        magnitudes; otherwise it enters at H1 or H2."""
        if COLUMNS["drive3"] in self.data:
            return sum(np.abs(column(self.data, f"drive{number}")) for number in (1, 2, 3, 4)) / 2
        return column(self.data, "drive1") + column(self.data, "drive2")

    def common_mode_errors(self, instant):
        vcmo = value_at(self.time, column(self.data, "vcmo"), instant)
        return [value_at(self.time, (column(self.data, f"{stage}p") + column(self.data, f"{stage}n")) / 2, instant) - vcmo
                for stage in ("y1", "y2")]

    def figures(self):
        """Operating figures of the run, in the units they are printed in."""
        end = self.time[self.time <= self.end][-1]
        found = {
            "vdd_v": self.mean("vdd"),
            "dv_v": mean_over(self.time, column(self.data, "vrefp") - column(self.data, "vrefn"), RECORD_START, self.end),
            "iplate_ma": mean_over(self.time, self.plate(), RECORD_START, self.end) * 1e3,
            "power_mw": mean_over(self.time, -column(self.data, "vdd") * column(self.data, "supply"), RECORD_START, self.end) * 1e3,
        }
        for name, value in zip(("ocm1_20us_mv", "ocm2_20us_mv"), self.common_mode_errors(RECORD_START)):
            found[name] = value * 1e3
        for name, value in zip(("ocm1_end_mv", "ocm2_end_mv"), self.common_mode_errors(end)):
            found[name] = value * 1e3
        return found

    def reading(self, field=None):
        figures = self.figures()
        ocm = [figures["ocm1_end_mv"] * 1e-3, figures["ocm2_end_mv"] * 1e-3]
        value = reading(self.path, figures["vdd_v"], figures["dv_v"], figures["iplate_ma"] * 1e-3, ocm, field=field)
        return value, figures


def run_costs(folder, labels, duration=RECORD_END):
    """Accepted time points a microsecond, Newton iterations and CPU seconds of each run, in deck order."""
    log = Path(folder) / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ReadingError(f"cannot read {log}: {error.strerror}") from None
    found = [re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
             for name in ("Accepted timepoints", "Transient iterations", "Transient analysis time")]
    if any(len(values) != len(labels) for values in found):
        raise ReadingError(f"{log} gives the cost of {min(map(len, found))} runs, {len(labels)} expected")
    run_us = duration * 1e6
    for label, points, iterations, cpu in zip(labels, *found):
        print(f"{label}_points_per_us = {int(points) / run_us:.6g}")
        print(f"{label}_iterations = {int(iterations)}")
        print(f"{label}_cpu_s = {float(cpu):.6g}")


def show(label, figures):
    for name, value in figures.items():
        print(f"{label}_{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def span(folder):
    positive = Record(folder, "p100")
    negative = Record(folder, "m100")
    high, figures_high = positive.reading(field=100.0)
    low, figures_low = negative.reading(field=-100.0)
    show("p100", figures_high)
    show("m100", figures_low)
    run_costs(folder, ["p100", "m100"])

    # plate drive in each orientation, read in the settled part of phiA and phiB
    drive = {
        "iplate_a_ma": late_phase_mean(positive.time, column(positive.data, "drive1"), 0.0) * 1e3,
        "iplate_b_ma": late_phase_mean(positive.time, column(positive.data, "drive2"), PERIOD / 2) * 1e3,
        "mirror_vsd_a_v": late_phase_mean(positive.time, column(positive.data, "vdd") - column(positive.data, "pmir"), 0.0),
        "mirror_vsd_b_v": late_phase_mean(positive.time, column(positive.data, "vdd") - column(positive.data, "pmir"), PERIOD / 2),
    }
    for name, value in drive.items():
        print(f"{name} = {value:.6g}")

    half_difference = (high - low) / 2
    print(f"reading_p100_mt = {high:.6f}")
    print(f"reading_m100_mt = {low:.6f}")
    print(f"span_mt = {half_difference:.6f}")
    print(f"span_error_pct = {(half_difference / 100.0 - 1) * 100:.6f}")
    print(f"power_mw = {figures_high['power_mw']:.6g}")


def follow_error(record):
    """Worst difference between a set A bottom plate and its sense terminal at the ends of phiA."""
    data = record.data
    errors = []
    for terminal, plate in (("v(h2)", "v(xdut.xcore.xint1.botap)"), ("v(h4)", "v(xdut.xcore.xint1.botan)")):
        if terminal not in data or plate not in data:
            raise ReadingError(f"the record lacks {terminal} or {plate}")
        ends = CLOCK_START + np.arange(np.ceil((RECORD_START - CLOCK_START) / PERIOD), np.floor((RECORD_END - CLOCK_START) / PERIOD)) * PERIOD + 0.49e-6
        errors += [value_at(record.time, data[plate] - data[terminal], instant) for instant in ends]
    return worst_abs(errors)


def orientation_currents(record):
    """Plate current of orientations A and B in the settled part of their phases, in A."""
    return (late_phase_mean(record.time, column(record.data, "drive1"), 0.0),
            late_phase_mean(record.time, column(record.data, "drive2"), PERIOD / 2))


def offset_fold(folder):
    without = Record(folder, "offset0")
    with_offset = Record(folder, "offset5")
    zero, figures_zero = without.reading()
    shifted, figures_shifted = with_offset.reading()
    show("offset0", figures_zero)
    show("offset5", figures_shifted)
    run_costs(folder, ["offset0", "offset5"])

    # the fold that the orientation currents alone give, beside the shift
    for record in (without, with_offset):
        current_a, current_b = orientation_currents(record)
        print(f"{record.label}_iplate_a_ma = {current_a * 1e3:.6g}")
        print(f"{record.label}_iplate_b_ma = {current_b * 1e3:.6g}")
        print(f"{record.label}_current_difference_pct = {(current_a - current_b) / ((current_a + current_b) / 2) * 100:.6g}")
    print(f"predicted_shift_mt = {predicted_fold_mt(FOLD_OFFSET_V, current_a, current_b):.6f}")

    # a broken input path must not pass as a zero shift
    for record in (without, with_offset):
        error = follow_error(record)
        print(f"{record.label}_follow_mv = {error * 1e3:.6g}")
        if abs(error) > FOLLOW_LIMIT_V:
            raise ReadingError(f"set A bottom plates miss the plate by {error * 1e3:.3f} mV in {record.label}")

    print(f"reading_offset0_mt = {zero:.6f}")
    print(f"reading_offset5_mt = {shifted:.6f}")
    print(f"measured_shift_mt = {shifted - zero:.6f}")
    print(f"zero_shift_mt = {abs(shifted - zero):.6f}")


def ripple(folder):
    clean = Record(folder, "clean")
    rippled = Record(folder, "ripple")
    quiet, figures_quiet = clean.reading(field=100.0)
    noisy, figures_noisy = rippled.reading(field=100.0)
    show("clean", figures_quiet)
    show("ripple", figures_noisy)
    run_costs(folder, ["clean", "ripple"])
    print(f"reading_clean_mt = {quiet:.6f}")
    print(f"reading_ripple_mt = {noisy:.6f}")
    print(f"ripple_shift_mt = {abs(noisy - quiet):.6f}")


def offset_sigma(folder):
    record = Record(folder, "zero")
    value, figures = record.reading()
    show("zero", figures)
    run_costs(folder, ["zero"])
    # back to the plate: the reading times S I, in mV
    print(f"reading_zero_mt = {value:.6f}")
    print(f"offset_mv = {value * 1e-3 * SENSITIVITY * figures['iplate_ma'] * 1e-3 * 1e3:.6f}")


def one_reading(folder):
    value, figures = Record(folder, "reading").reading(field=logged_scalar(folder, "plate_field_mt"))
    show("reading", figures)
    run_costs(folder, ["reading"])
    print(f"reading_mt = {value:.6f}")


def overload(folder):
    """A reading near the top of the resolved range, with the peaks of y1 and y2."""
    record = Record(folder, "overload")
    value, figures = record.reading(field=150.0)
    show("overload", figures)
    run_costs(folder, ["overload"])
    # the loop is still leaving its start-up at 20 us, so the steady peaks
    # are also taken from 40 us on
    for label, start in (("peak", RECORD_START), ("steady_peak", 40e-6)):
        inside = (record.time >= start) & (record.time <= RECORD_END)
        for stage in ("y1", "y2"):
            difference = column(record.data, f"{stage}p") - column(record.data, f"{stage}n")
            print(f"{stage}_{label}_v = {float(np.max(np.abs(difference[inside]))):.6g}")
    print(f"reading_mt = {value:.6f}")


# ----------------------------------------------------------------------------
# Four orientations
# ----------------------------------------------------------------------------
SENSE = {"a": ("v(h2)", "v(h4)"), "b": ("v(h3)", "v(h1)")}
BOTTOM = {"a": ("v(xdut.xcore.xint1.botap)", "v(xdut.xcore.xint1.botan)"),
          "b": ("v(xdut.xcore.xint1.botbp)", "v(xdut.xcore.xint1.botbn)")}
SAMPLING = {"a": 0.0, "b": PERIOD / 2}
# set and CHOP level: orientation, the terminal its current enters, and the
# signs of the plate offset and of the Hall voltage in what the set samples
ORIENTATIONS = {("a", 0): ("a", "drive1", -1, 1), ("b", 0): ("b", "drive2", 1, 1),
                ("a", 1): ("c", "drive3", 1, -1), ("b", 1): ("d", "drive4", -1, -1)}
SAMPLE_END = 0.49e-6


def sampling_ends(sampling, windows):
    """Ends of the sampling phases of one set that lie inside the windows."""
    ends = []
    for start, end in windows:
        first = np.ceil((start - CLOCK_START - sampling - SAMPLE_END) / PERIOD)
        last = np.floor((end - CLOCK_START - sampling - SAMPLE_END) / PERIOD)
        ends += list(CLOCK_START + sampling + SAMPLE_END + np.arange(first, last + 1) * PERIOD)
    if len(ends) < 4:
        raise ReadingError(f"only {len(ends)} sampling phases inside {windows}")
    return ends


def orientation_check(time, data, windows, offset_v, field_t=0.0):
    """Each set's sample of the plate in each CHOP state.

    windows maps a CHOP level to the time spans in which both slots hold it.
    The bottom plates of each set must follow their sense terminals at the
    end of every sampling phase, and the offset that a set samples must be
    that of its orientation: -offset_v in A and D, +offset_v in B and C, at
    1 mA, scaled by the orientation's own current, with the Hall voltage
    positive in A and B and negative in C and D.
    """
    def trace(name):
        if name not in data:
            raise ReadingError(f"the record has no column {name}")
        return data[name]

    found, follow, misses = {}, [], []
    for (side, level), (orientation, terminal, sign, hall) in ORIENTATIONS.items():
        ends = sampling_ends(SAMPLING[side], windows[level])
        high, low = (trace(name) for name in SENSE[side])
        for plate, sense in zip(BOTTOM[side], (high, low)):
            follow += [value_at(time, trace(plate) - sense, instant) for instant in ends]
        sampled = float(np.mean([value_at(time, high - low, instant) for instant in ends]))

        current = trace(COLUMNS[terminal])
        shares = [late_phase_mean(time, current, SAMPLING[side], start, end) for start, end in windows[level]]
        current = float(np.mean(shares))
        # a slot stuck in another orientation sinks the plate current at this
        # terminal, so the expectation takes the current's size, not its sign
        size = abs(current)
        expected = sign * offset_v * size / 1e-3 + hall * SENSITIVITY * field_t * size
        misses.append(sampled - expected)
        found[f"iplate_{orientation}_ma"] = current * 1e3
        found[f"sampled_{orientation}_mv"] = sampled * 1e3
    found["follow_mv"] = abs(worst_abs(follow)) * 1e3
    found["sampled_offset_error_mv"] = abs(worst_abs(misses)) * 1e3
    return found


def chop_edges(time, data, vdd):
    if "v(chop)" not in data:
        raise ReadingError("the record has no column v(chop)")
    return (crossings(time, data["v(chop)"], vdd / 2, falling=False),
            crossings(time, data["v(chop)"], vdd / 2, falling=True))


def chop_drive(folder):
    """The plate drive and sampled offsets before and after one rise of CHOP."""
    path = Path(folder) / "drive.txt"
    data = read_wrdata(path)
    time = next(iter(data.values()))
    vdd = mean_over(time, column(data, "vdd"), 8e-6, time[-1])
    rises, falls = chop_edges(time, data, vdd)
    if len(rises) != 1 or len(falls):
        raise ReadingError(f"CHOP rises {len(rises)} and falls {len(falls)} times, one rise expected")
    change = float(rises[0])
    # both slots hold the new select three phases after the change
    windows = {0: [(8e-6, change)], 1: [(change + 1.5e-6, float(time[-1]))]}
    found = orientation_check(time, data, windows, FOLD_OFFSET_V)
    print(f"chop_rise_us = {change * 1e6:.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # the handover at the change against the ordinary ones
    drive = sum(np.clip(column(data, f"drive{number}"), 0, None) for number in (1, 2, 3, 4))
    pmir = column(data, "pmir")
    for label, (start, end) in (("ordinary", (8e-6, change)), ("change", (change, change + 1.5e-6))):
        inside = (time >= start) & (time <= end)
        print(f"{label}_drive_min_ma = {float(drive[inside].min()) * 1e3:.6g}")
        print(f"{label}_pmir_max_v = {float(pmir[inside].max()):.6g}")
    run_costs(folder, ["drive"], float(time[-1]))


# ----------------------------------------------------------------------------
# Chopped reading
# ----------------------------------------------------------------------------
CHOPPED_END = 468.2e-6
# conversions by decimator output, counted from the reset release: CHOP low
# over bits 128 to 511 and CHOP high over bits 512 to 895
CONVERSIONS = {0: 4, 1: 7}
CHOPPED_BITS = 897
LOGIC_LINE = re.compile(r"^(output) (\d+) (-?\d+) 1$|^(chopped) (\d+) (-?\d+) (-?\d+) 1$|^(chop) (-?\d+) ([01]) (\d+\.\d+)$")


def read_logic_log(path):
    """Outputs, chopped results and CHOP edges that the logic logged."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error.strerror}") from None
    outputs, chopped, edges = {}, {}, []
    for number, line in enumerate(lines, start=1):
        match = LOGIC_LINE.match(line)
        if not match:
            raise ReadingError(f"{path} line {number} is not a known record: '{line}'")
        if match.group(1):
            outputs[int(match.group(2))] = int(match.group(3))
        elif match.group(4):
            chopped[int(match.group(5))] = (int(match.group(6)), int(match.group(7)))
        else:
            edges.append((int(match.group(9)), int(match.group(10)), float(match.group(11)) * 1e-9))
    return outputs, chopped, edges


def logged_scalar(folder, name):
    text = (Path(folder) / "run.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(found) != 1:
        raise ReadingError(f"run.log gives {len(found)} values of {name}, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise ReadingError(f"run.log gives {name} as '{found[0]}', not a number") from None


def chopped(folder):
    """A conversion with CHOP low, one with CHOP high, and their half difference."""
    field = logged_scalar(folder, "plate_field_mt")
    offset = logged_scalar(folder, "plate_offset_v")
    record = Record(folder, "chopped", end=CHOPPED_END)
    figures = record.figures()
    show("chopped", figures)
    run_costs(folder, ["chopped"], CHOPPED_END)
    time, data = record.time, record.data
    vdd = figures["vdd_v"]

    # bits, each checked against the DAC selects and against y2
    dclk, dout = record_column(data, "v(dclk)"), record_column(data, "v(dout)")
    bits = sample_bits(time, dclk, dout, vdd, RECORD_START, CHOPPED_BITS)
    selects = {name: tuple(record_column(data, line) for line in pair)
               for name, pair in (("A", ("v(xdut.xcore.selap)", "v(xdut.xcore.selan)")),
                                  ("B", ("v(xdut.xcore.selbp)", "v(xdut.xcore.selbn)")))}
    check_decisions(time, dclk, selects, bits, vdd, RECORD_START)
    check_comparator(time, dclk, column(data, "y2p") - column(data, "y2n"), bits, vdd, RECORD_START)

    # the logic's outputs against the decimation of the bits the channel gave
    outputs, results, edges = read_logic_log(Path(folder) / "chop_logic.txt")
    reference = decimate(bits)
    for number, value in enumerate(reference, start=1):
        logged = outputs.get(RATIO * number - 1)
        if logged != value:
            raise ReadingError(f"the logic gave {logged} for output {number}, the bits give {value}")
    low, high = (reference[CONVERSIONS[level] - 1] for level in (0, 1))
    # the chopped result is registered one fall after the conversion it ends
    last = RATIO * CONVERSIONS[1]
    if results.get(last) != (low - high, low + high):
        raise ReadingError(f"the logic's chopped result {results.get(last)} at bit {last} is not "
                           f"({low - high}, {low + high})")

    # one CHOP rise, early in the phase of bit 512, and no fall before the
    # second conversion ends
    falls = crossings(time, dclk, vdd / 2, falling=True)
    falls = falls[falls > RECORD_START]
    rises, downs = chop_edges(time, data, vdd)
    change_bit, end_bit = RATIO * CONVERSIONS[0], RATIO * CONVERSIONS[1] - 1
    if (len(rises) != 1 or not falls[change_bit - 1] < rises[0] < falls[change_bit]
            or np.any(downs < falls[end_bit])):
        raise ReadingError(f"CHOP rises at {list(rises)} and falls at {list(downs)} s, once in the phase of "
                           f"bit {change_bit} expected")
    print(f"chop_rise_us = {rises[0] * 1e6:.6g}")

    for level, window in ((0, bits[RATIO * (CONVERSIONS[0] - 3):RATIO * CONVERSIONS[0]]),
                          (1, bits[RATIO * (CONVERSIONS[1] - 3):RATIO * CONVERSIONS[1]])):
        density_check(window)

    # readings in mT, each checked as a reading is
    dv, plate = figures["dv_v"], figures["iplate_ma"] * 1e-3
    found = {
        "conversion_low_mt": field_mt(low / FULL_SCALE, dv, plate),
        "conversion_high_mt": field_mt(high / FULL_SCALE, dv, plate),
        "chopped_mt": field_mt((low - high) / (2 * FULL_SCALE), dv, plate),
        "removed_offset_mt": field_mt((low + high) / (2 * FULL_SCALE), dv, plate),
    }
    for name, expected in (("conversion_low_mt", field), ("conversion_high_mt", -field)):
        if not abs(found[name]) < FIELD_LIMIT_MT or abs(found[name] - expected) > FIELD_TOLERANCE_MT:
            raise ReadingError(f"{name} {found[name]:.3f} mT against {expected:g} mT applied")
    ocm = worst_abs([figures["ocm1_end_mv"], figures["ocm2_end_mv"]]) * 1e-3
    if abs(ocm) > OCM_LIMIT_V:
        raise ReadingError(f"OTA output common-mode error {ocm * 1e3:.1f} mV at the end of the record")

    # a dead chop reads zero too, so each set must sample its orientation
    back = float(downs[0]) if len(downs) else CHOPPED_END
    windows = {0: [(RECORD_START, float(rises[0]))], 1: [(float(rises[0]) + 1.5e-6, back)]}
    orientations = orientation_check(time, data, windows, offset, field * 1e-3)
    for name, value in orientations.items():
        print(f"{name} = {value:.6g}")
    for name in ("follow_mv", "sampled_offset_error_mv"):
        if orientations[name] > FOLLOW_LIMIT_V * 1e3:
            raise ReadingError(f"{name} is {orientations[name]:.3f}, beyond {FOLLOW_LIMIT_V * 1e3:g} mV")
    for name, value in found.items():
        print(f"{name} = {value:.6f}")
    print(f"residual_ut = {abs(found['chopped_mt'] - field) * 1e3:.6f}")


BENCHES = {"reading": one_reading, "overload": overload, "span": span, "offset_fold": offset_fold, "ripple": ripple, "offset_sigma": offset_sigma,
           "chop_drive": chop_drive, "chopped": chopped}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a channel bench from its records.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding the records")
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](arguments.folder)
    except ReadingError as error:
        print(f"invalid reading: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
