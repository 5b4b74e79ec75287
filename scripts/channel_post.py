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
from hall_reading import ReadingError, SENSITIVITY, read_wrdata, reading, worst_abs  # noqa: E402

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


def late_phase_mean(time, values, phase_start):
    """Mean over the settled part of every phase that starts phase_start into the period."""
    offset = (time - CLOCK_START - phase_start) % PERIOD
    chosen = (time >= RECORD_START) & (time <= RECORD_END) & (offset >= LATE_PHASE[0]) & (offset <= LATE_PHASE[1])
    if chosen.sum() < 10:
        raise ReadingError("too few points in the settled parts of the phases")
    return float(values[chosen].mean())


# ----------------------------------------------------------------------------
# One reading
# ----------------------------------------------------------------------------
class Record:
    """One transient run of the channel, written by wrdata as LABEL.txt."""

    def __init__(self, folder, label):
        self.label = label
        self.path = Path(folder) / f"{label}.txt"
        self.data = read_wrdata(self.path)
        self.time = next(iter(self.data.values()))

    def mean(self, key, start=RECORD_START, end=RECORD_END):
        return mean_over(self.time, column(self.data, key), start, end)

    def common_mode_errors(self, instant):
        vcmo = value_at(self.time, column(self.data, "vcmo"), instant)
        return [value_at(self.time, (column(self.data, f"{stage}p") + column(self.data, f"{stage}n")) / 2, instant) - vcmo
                for stage in ("y1", "y2")]

    def figures(self):
        """Operating figures of the run, in the units they are printed in."""
        plate = column(self.data, "drive1") + column(self.data, "drive2")
        end = self.time[self.time <= RECORD_END][-1]
        found = {
            "vdd_v": self.mean("vdd"),
            "dv_v": mean_over(self.time, column(self.data, "vrefp") - column(self.data, "vrefn"), RECORD_START, RECORD_END),
            "iplate_ma": mean_over(self.time, plate, RECORD_START, RECORD_END) * 1e3,
            "power_mw": mean_over(self.time, -column(self.data, "vdd") * column(self.data, "supply"), RECORD_START, RECORD_END) * 1e3,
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


def run_costs(folder, labels):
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
    run_us = RECORD_END * 1e6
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


def offset_fold(folder):
    without = Record(folder, "offset0")
    with_offset = Record(folder, "offset5")
    zero, figures_zero = without.reading()
    shifted, figures_shifted = with_offset.reading()
    show("offset0", figures_zero)
    show("offset5", figures_shifted)
    run_costs(folder, ["offset0", "offset5"])

    # a broken input path must not pass as a zero shift
    for record in (without, with_offset):
        error = follow_error(record)
        print(f"{record.label}_follow_mv = {error * 1e3:.6g}")
        if abs(error) > FOLLOW_LIMIT_V:
            raise ReadingError(f"set A bottom plates miss the plate by {error * 1e3:.3f} mV in {record.label}")

    print(f"reading_offset0_mt = {zero:.6f}")
    print(f"reading_offset5_mt = {shifted:.6f}")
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
    value, figures = Record(folder, "reading").reading(field=100.0)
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


BENCHES = {"reading": one_reading, "overload": overload, "span": span, "offset_fold": offset_fold, "ripple": ripple, "offset_sigma": offset_sigma}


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
