#!/usr/bin/env python3
# ============================================================================
# block_runs.py  block parameters of the channel model from ngspice
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hall_reading import ReadingError, crossings, measures, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# longest first, two at a time; model_front runs twice, with the decision
# pattern starting high and starting low
FRONT = {"model_front_high": 1, "model_front_low": 0}
DECKS = tuple(FRONT) + ("model_comparator", "model_integrators", "model_drive", "model_ota_dc", "model_ota1_noise")
BENCH_FILES = ("bench_supplies.spice", "hall_plate.spice")
JOBS = 2
START_UP = ("set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")

# ----------------------------------------------------------------------------
# Measurement limits
# ----------------------------------------------------------------------------
VCMO = 0.60
COMMON_MODE_LIMIT = 0.050       # OTA output common mode from VCMO, as for a reading
SMALL_STEP_V = (0.005, 0.100)   # transfers that give the settling time constant
LARGE_STEP_V = 0.300            # least step of the transfer that gives the slew rate
SLEW_FRACTION = 0.8             # below this share of the linear slope a step slews
TAU_SPREAD = 0.30               # largest spread of the small-step time constants
SETTLE_END_MARGIN = 2e-9        # final value taken this long before the early phase falls

DECISION_DELAY = 200e-9         # decision read this long after the strobe rises
INPUT_LEAD = 2e-9               # y2 read this long before the strobe rises
THRESHOLD_RESOLUTION = 5e-6     # widest accepted bracket of a threshold
THRESHOLD_DISAGREEMENT = 1e-6   # largest overlap of low and high decisions in a bracket

NOISE_FIT_HZ = (30.0, 1e6)
NOISE_BAND_HZ = (100.0, 7.81e3)
NOISE_FIT_AGREEMENT = 0.05      # in-band rms of the fit against the analysis

# ngspice reports the first pause of a transient this way; it is not a failure
FIRST_PAUSE = re.compile(
    r"condition met: stop.*\n\s*doAnalyses: Too many iterations without convergence\s*\n"
    r"\s*tran simulation interrupted")
LOG_FAILURES = re.compile(
    r"^.*(\berror\b|fatal|aborted|timestep too small|singular matrix|transient op started"
    r"|not available or has zero length|no such file|doAnalyses:(?! pause requested)).*$",
    re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Integrator transfers
# ----------------------------------------------------------------------------
def transfer_windows(record, vdd):
    """(start, end) of every transfer: main phase rising to early phase falling."""
    time = record["time"]
    windows = []
    for main, early in (("v(phia)", "v(phiae)"), ("v(phib)", "v(phibe)")):
        ends = crossings(time, record[early], vdd / 2, falling=True)
        for start in crossings(time, record[main], vdd / 2, falling=False):
            later = ends[ends > start]
            if len(later):
                windows.append((float(start), float(later[0])))
    if not windows:
        raise ReadingError("the record holds no complete transfer")
    return sorted(windows)


def settling(time, values, start, end, points=4000):
    """Step, settling time constant and steepest slope of one transfer.

    The time constant is that of the exponential fitted to the error between
    50 % and 5 % of the step, after the feedthrough at the start of the
    transfer. The slope is taken in the direction of the step. A transfer
    that moves less than 1 mV gives its step alone.
    """
    grid = np.linspace(start, end - SETTLE_END_MARGIN, points)
    level = np.interp(grid, time, values)
    step = level[-1] - level[0]
    if abs(step) < 1e-3:
        return {"start": start, "step": step, "tau": None, "slope": None}
    error = (level - level[-1]) / (level[0] - level[-1])
    below_half = np.nonzero(error < 0.5)[0]
    if not len(below_half):
        raise ReadingError(f"the transfer at {start * 1e6:.3f} us never settles to half its step")
    first = below_half[0]
    below_tail = np.nonzero(error[first:] < 0.05)[0]
    if not len(below_tail):
        raise ReadingError(f"the transfer at {start * 1e6:.3f} us never settles to 5 % of its step")
    window = slice(first, first + below_tail[0])
    if below_tail[0] < 8 or np.any(error[window] <= 0):
        raise ReadingError(f"the transfer at {start * 1e6:.3f} us has no clean decay to fit")
    rate = np.polyfit(grid[window] - start, np.log(error[window]), 1)[0]
    if not rate < 0:
        raise ReadingError(f"the transfer at {start * 1e6:.3f} us does not decay")
    slope = np.max(np.gradient(level, grid) * np.sign(step))
    return {"start": start, "step": step, "tau": -1 / rate, "slope": slope}


def integrator_parameters(record, vdd):
    """Settling time constant and slew rate of both integrators."""
    time = record["time"]
    names = ("out1", "out2")
    for name in names:
        if name not in record:
            raise ReadingError(f"the integrator record has no column {name}")
    transfers = [[settling(time, record[name], start, end) for name in names]
                 for start, end in transfer_windows(record, vdd)]

    results = {}
    for index, name in enumerate(names):
        # a small step counts only while the other integrator also takes a small
        # one, because a slewing OTA moves the bias lines that both OTAs share
        small = [pair[index] for pair in transfers
                 if pair[index]["tau"] is not None
                 and SMALL_STEP_V[0] <= abs(pair[index]["step"]) <= SMALL_STEP_V[1]
                 and all(abs(other["step"]) <= SMALL_STEP_V[1] for other in pair)]
        if len(small) < 2:
            raise ReadingError(f"{name}: {len(small)} small transfers, at least 2 needed")
        taus = np.array([transfer["tau"] for transfer in small])
        tau = float(np.median(taus))
        spread = float((taus.max() - taus.min()) / tau)
        if spread > TAU_SPREAD:
            raise ReadingError(f"{name}: small-step time constants spread by {spread:.0%}: "
                               f"{', '.join(f'{value * 1e9:.2f}' for value in taus)} ns")

        large = max((pair[index] for pair in transfers), key=lambda transfer: abs(transfer["step"]))
        if abs(large["step"]) < LARGE_STEP_V:
            raise ReadingError(f"{name}: the largest transfer is {large['step'] * 1e3:.0f} mV, "
                               f"at least {LARGE_STEP_V * 1e3:.0f} mV needed")
        linear = float(np.median([transfer["slope"] / abs(transfer["step"]) for transfer in small]))
        expected = linear * abs(large["step"])
        limits = large["slope"] < SLEW_FRACTION * expected
        # an OTA that never slews gets the single-pole demand of the largest
        # step, which a slew-limited model then never cuts
        slew = large["slope"] if limits else abs(large["step"]) / tau
        results[name] = {"tau": tau, "spread": spread, "count": len(small), "slew": slew,
                         "limits": limits, "large_step": large["step"],
                         "large_slope": large["slope"], "linear_slope": expected}
    return results


# ----------------------------------------------------------------------------
# OTA transfer curves
# ----------------------------------------------------------------------------
def rising_run(levels, inputs):
    """The longest run over which levels rise, which drops stalls at the turns."""
    rising = np.concatenate([[False], np.diff(levels) > 0, [False]]).astype(int)
    edges = np.diff(rising)
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    if not len(starts):
        raise ReadingError("a sweep branch does not move")
    longest = int(np.argmax(ends - starts))
    run = slice(starts[longest], ends[longest] + 1)
    return levels[run], inputs[run]


def ota_curve(output, inputs, step=0.005):
    """Static transfer curve from a sweep down, then up over the range, then down.

    Returns output levels on a grid through zero and the OTA input that each
    needs, the mean of the rising and the falling branch, which cancels the
    input that the ramp itself needs.
    """
    output = np.asarray(output, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    top = int(np.argmax(output))
    bottom = int(np.argmin(output[:top])) if top > 0 else 0
    if not 0 < bottom < top < len(output) - 1:
        raise ReadingError("the sweep does not run down, up over the range and down again")
    up = rising_run(output[bottom:top + 1], inputs[bottom:top + 1])
    down = rising_run(output[top:][::-1], inputs[top:][::-1])
    low = max(up[0][0], down[0][0])
    high = min(up[0][-1], down[0][-1])
    if not (low < -4 * step and high > 4 * step):
        raise ReadingError(f"the sweep covers only {low:.3f} to {high:.3f} V")
    levels = np.arange(math.ceil(low / step), math.floor(high / step) + 1) * step
    static = (np.interp(levels, *up) + np.interp(levels, *down)) / 2
    if np.any(np.diff(static) <= 0):
        raise ReadingError("the averaged transfer curve does not rise monotonically")
    return levels, static


def ota_parameters(output, inputs):
    """Gain at zero differential output and the outputs where it halves."""
    grid, static = ota_curve(output, inputs)
    gain = np.gradient(grid, static)
    middle = float(np.interp(0.0, grid, gain))
    if not middle > 0:
        raise ReadingError("the OTA has no positive gain at zero output")
    swings = {}
    for side, order in (("pos", slice(None)), ("neg", slice(None, None, -1))):
        levels, gains = grid[order], gain[order]
        outward = levels >= 0 if side == "pos" else levels <= 0
        levels, gains = levels[outward], gains[outward]
        fallen = np.nonzero(gains < middle / 2)[0]
        if not len(fallen) or fallen[0] == 0:
            raise ReadingError(f"the sweep does not reach half the gain on the {side} side")
        index = fallen[0]
        swings[side] = float(np.interp(middle / 2, [gains[index], gains[index - 1]],
                                       [levels[index], levels[index - 1]]))
    return {"gain": middle, "swing_pos": swings["pos"], "swing_neg": swings["neg"]}


# ----------------------------------------------------------------------------
# Comparator thresholds
# ----------------------------------------------------------------------------
def strobed_decisions(record, vdd):
    """(y2 before the strobe, decision) of every strobe, the first one dropped."""
    time = record["time"]
    strobes = crossings(time, record["v(strobe)"], vdd / 2, falling=False)
    strobes = strobes[strobes + DECISION_DELAY <= time[-1]]
    if len(strobes) < 3:
        raise ReadingError(f"the comparator record holds {len(strobes)} strobes")
    inputs = np.interp(strobes - INPUT_LEAD, time, record["y2"])
    levels = np.interp(strobes + DECISION_DELAY, time, record["v(q)"]) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        index = int(np.argmax((levels > 0.2) & (levels < 0.8)))
        raise ReadingError(f"no decision after the strobe at {strobes[index] * 1e6:.3f} us "
                           f"(Q at {levels[index]:.2f} VDD)")
    decisions = (levels >= 0.8).astype(int)
    # the first strobe follows a decision held from the operating point
    return inputs[1:], decisions[1:], decisions[:-1]


def threshold(inputs, decisions):
    """Centre and width of the bracket between low and high decisions."""
    lows, highs = inputs[decisions == 0], inputs[decisions == 1]
    if not len(lows) or not len(highs):
        raise ReadingError("the threshold is not bracketed by a low and a high decision")
    low, high = float(lows.max()), float(highs.min())
    if low > high + THRESHOLD_DISAGREEMENT:
        raise ReadingError(f"a low decision at {low * 1e6:.2f} uV lies above a high one "
                           f"at {high * 1e6:.2f} uV")
    width = high - low
    if width > THRESHOLD_RESOLUTION:
        raise ReadingError(f"the threshold is bracketed only to {width * 1e6:.1f} uV")
    return (low + high) / 2, width


def comparator_parameters(record, vdd):
    """Thresholds approached from below (after a low) and from above."""
    for name in ("y2", "v(q)", "v(strobe)"):
        if name not in record:
            raise ReadingError(f"the comparator record has no column {name}")
    inputs, decisions, previous = strobed_decisions(record, vdd)
    below, below_width = threshold(inputs[previous == 0], decisions[previous == 0])
    above, above_width = threshold(inputs[previous == 1], decisions[previous == 1])
    return {"below": below, "above": above, "width": max(below_width, above_width),
            "offset": (below + above) / 2, "hysteresis": below - above}


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def flicker_fit(frequency, density):
    """White level, flicker exponent and crossing of S = white^2 + k / f^alpha.

    The exponent is searched on a grid; for each, the two coefficients follow
    by least squares on the relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0):
        raise ReadingError("the spectrum holds a density that is not positive")
    inside = (frequency >= NOISE_FIT_HZ[0]) & (frequency <= NOISE_FIT_HZ[1])
    if inside.sum() < 10:
        raise ReadingError(f"the spectrum has {inside.sum()} points in the fit range")
    frequency, power = frequency[inside], density[inside] ** 2
    best = None
    for alpha in np.arange(0.5, 1.5005, 0.001):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -alpha]) / power[:, None]
        coefficients, *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
        residual = float(np.sum((basis @ coefficients - 1) ** 2))
        if best is None or residual < best[0]:
            best = (residual, alpha, coefficients)
    _, alpha, (white, flicker) = best
    if not (white > 0 and flicker > 0):
        raise ReadingError("the spectrum does not fit a white level with a flicker part")
    return {"white": math.sqrt(white), "alpha": float(alpha),
            "crossing": float((flicker / white) ** (1 / alpha)), "flicker": float(flicker)}


def noise_parameters(frequency, density, band_rms):
    """White density, the 1/f corner that gives the measured in-band rms, and checks."""
    fit = flicker_fit(frequency, density)
    low, high = NOISE_BAND_HZ
    white_power = fit["white"] ** 2
    # corner of a pure 1/f term, white^2 (1 + corner / f), with the band's rms
    corner = (band_rms ** 2 / white_power - (high - low)) / math.log(high / low)
    if not corner > 0:
        raise ReadingError(f"the in-band noise of {band_rms * 1e6:.3f} uV rms is below the white level")
    alpha = fit["alpha"]
    flicker_power = fit["flicker"] * (high ** (1 - alpha) - low ** (1 - alpha)) / (1 - alpha) \
        if abs(alpha - 1) > 1e-9 else fit["flicker"] * math.log(high / low)
    fitted_rms = math.sqrt(white_power * (high - low) + flicker_power)
    if abs(fitted_rms / band_rms - 1) > NOISE_FIT_AGREEMENT:
        raise ReadingError(f"the fitted spectrum gives {fitted_rms * 1e6:.3f} uV rms in band "
                           f"against {band_rms * 1e6:.3f} from the analysis")
    return {"white": fit["white"], "corner": corner, "crossing": fit["crossing"],
            "alpha": alpha, "band_rms": band_rms, "fitted_rms": fitted_rms}


# ----------------------------------------------------------------------------
# Front end: plate drive and first integrator at zero field
# ----------------------------------------------------------------------------
CLOCK_START = 6e-6
PHASE = 0.5e-6
FRONT_START = 20e-6
PHASE_END_LEAD = 10e-9          # y1 and the references read this long before a phase ends
LATE_PHASE = (300e-9, 480e-9)   # settled part of a phase, for the plate current
CYCLE_PHASES = 4


def phase_ends(time):
    """Instants just before each phase end from FRONT_START to the record's end."""
    first = math.ceil((FRONT_START - CLOCK_START) / PHASE)
    last = math.floor((time[-1] - CLOCK_START) / PHASE)
    ends = CLOCK_START + np.arange(first, last + 1) * PHASE - PHASE_END_LEAD
    if len(ends) < CYCLE_PHASES + 1:
        raise ReadingError(f"the front-end record holds {len(ends)} phase ends from "
                           f"{FRONT_START * 1e6:g} us")
    return ends


def front_drift(record):
    """Drift of y1 a phase over whole decision cycles, and the mean of y1 over them."""
    for name in ("v(retp)", "v(retn)"):
        if name not in record:
            raise ReadingError(f"the front-end record has no column {name}")
    time = record["time"]
    ends = phase_ends(time)
    count = (len(ends) - 1) // CYCLE_PHASES * CYCLE_PHASES
    levels = np.interp(ends[:count + 1], time, record["v(retp)"] - record["v(retn)"])
    return (levels[-1] - levels[0]) / count, float(levels[:-1].mean())


def front_offset(high, low):
    """Input-referred offset and leak a phase from the two decision patterns.

    Each drift is offset - leak * mean y1; two means on either side of zero
    give both. Cs1 = Cf1, so y1 refers to the plate one to one.
    """
    (drift_high, mean_high), (drift_low, mean_low) = front_drift(high), front_drift(low)
    if abs(mean_high - mean_low) < 5e-3:
        raise ReadingError(f"the two patterns hold y1 at {mean_high * 1e3:.2f} and "
                           f"{mean_low * 1e3:.2f} mV, too close to tell leak from offset")
    leak = (drift_high - drift_low) / (mean_low - mean_high)
    offset = drift_high + leak * mean_high
    return {"offset": offset, "leak": leak, "drift_high": drift_high, "drift_low": drift_low,
            "mean_high": mean_high, "mean_low": mean_low}


def decision_in_gap(record):
    """Number of decision changes from FRONT_START, all in the gaps.

    A select follows the decision while its main phase is high, so a change
    within a transfer draws a second charge from the references.
    """
    for name in ("v(q)", "v(phia)", "v(phib)"):
        if name not in record:
            raise ReadingError(f"the front-end record has no column {name}")
    time = record["time"]
    vdd = vdd_of(record)
    changes = np.sort(np.concatenate([crossings(time, record["v(q)"], vdd / 2, falling=False),
                                      crossings(time, record["v(q)"], vdd / 2, falling=True)]))
    changes = changes[changes >= FRONT_START]
    if len(changes) < CYCLE_PHASES:
        raise ReadingError(f"the decision changes {len(changes)} times from {FRONT_START * 1e6:g} us")
    for phase in ("v(phia)", "v(phib)"):
        high = changes[np.interp(changes, time, record[phase]) >= vdd / 2]
        if len(high):
            raise ReadingError(f"the decision changes at {high[0] * 1e6:.4f} us while {phase} is high")
    return len(changes)


def front_levels(record):
    """Plate current and reference difference, as a reading takes them and as the plate and DAC see them."""
    for name in ("v(vrefp)", "v(vrefn)", "i(v.xplate.vsense1)", "i(v.xplate.vsense2)"):
        if name not in record:
            raise ReadingError(f"the front-end record has no column {name}")
    time = record["time"]
    ends = phase_ends(time)
    start, stop = FRONT_START, ends[-1] + PHASE_END_LEAD
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ReadingError("the front-end record has too few points to average")
    span = time[inside][-1] - time[inside][0]
    plate = record["i(v.xplate.vsense1)"] + record["i(v.xplate.vsense2)"]
    difference = record["v(vrefp)"] - record["v(vrefn)"]
    into_phase = (time - CLOCK_START) % PHASE
    settled = inside & (into_phase >= LATE_PHASE[0]) & (into_phase <= LATE_PHASE[1])
    if settled.sum() < 10:
        raise ReadingError("the front-end record has too few points in the settled part of its phases")
    return {
        "plate_mean": float(np.trapezoid(plate[inside], time[inside]) / span),
        "plate_settled": float(plate[settled].mean()),
        "dv_mean": float(np.trapezoid(difference[inside], time[inside]) / span),
        "dv_end": float(np.interp(ends, time, difference).mean()),
    }


# ----------------------------------------------------------------------------
# Orientation currents
# ----------------------------------------------------------------------------
# orientation: the terminal its current enters, its phase, CHOP level
ORIENTATIONS = {"a": ("i(v.xplate.vsense1)", 0.0, 0), "b": ("i(v.xplate.vsense2)", PHASE, 0),
                "c": ("i(v.xplate.vsense3)", 0.0, 1), "d": ("i(v.xplate.vsense4)", PHASE, 1)}
DRIVE_START = 8e-6
# both slots hold a new select three phases after CHOP changes
DRIVE_CHANGE_SETTLING = 1.5e-6


def orientation_currents(record):
    """Plate current of each orientation in the settled part of its phases, in A."""
    for name in ("v(chop)", *(terminal for terminal, _, _ in ORIENTATIONS.values())):
        if name not in record:
            raise ReadingError(f"the drive record has no column {name}")
    time = record["time"]
    rises = crossings(time, record["v(chop)"], vdd_of(record) / 2, falling=False)
    if len(rises) != 1:
        raise ReadingError(f"CHOP rises {len(rises)} times in the drive record, once expected")
    windows = {0: (DRIVE_START, rises[0]), 1: (rises[0] + DRIVE_CHANGE_SETTLING, time[-1])}
    currents = {}
    for orientation, (terminal, phase, level) in ORIENTATIONS.items():
        start, stop = windows[level]
        starts = CLOCK_START + phase + 2 * PHASE * np.arange(np.ceil((start - CLOCK_START - phase) / (2 * PHASE)),
                                                             np.floor((stop - CLOCK_START - phase) / (2 * PHASE)))
        if len(starts) < 3:
            raise ReadingError(f"too few phases of orientation {orientation.upper()} in the drive record")
        instants = (starts[:, None] + np.linspace(*LATE_PHASE, 10)[None, :]).ravel()
        currents[orientation] = float(np.interp(instants, time, record[terminal]).mean())
    return currents


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def check_log(text, deck):
    cleaned = FIRST_PAUSE.sub("", text, count=1)
    failure = LOG_FAILURES.search(cleaned)
    if failure:
        raise ReadingError(f"{deck}: {failure.group(0).strip()}")


def prepare(folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source.is_file():
            raise ReadingError(f"{source} does not exist")
        target = folder / name
        if not (target.exists() and target.samefile(source)):
            shutil.copyfile(source, target)
    for deck in DECKS:
        if deck in FRONT:
            continue
        shutil.copyfile(BENCHES / f"{deck}.sp", folder / f"{deck}.sp")
    for name in BENCH_FILES:
        shutil.copyfile(BENCHES / name, folder / name)
    front = (BENCHES / "model_front.sp").read_text()
    for deck, first in FRONT.items():
        text, count = re.subn(r"(?m)^\.param first = 1$", f".param first = {first}", front)
        text, found = re.subn(r"\bfront\.txt\b", f"{deck}.txt", text)
        if count != 1 or found != 1:
            raise ReadingError("model_front.sp has no single '.param first = 1' or front.txt")
        (folder / f"{deck}.sp").write_text(text)

    # one thread a run, on top of the start-up file in force or signoff's settings
    start_up = Path(os.environ.get("SPICE_USERINIT_DIR", Path.home())) / ".spiceinit"
    lines = start_up.read_text().splitlines() if start_up.is_file() else list(START_UP)
    lines = [line for line in lines if "num_threads" not in line] + ["set num_threads=1"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, deck):
    """Run one deck; returns its log text and CPU seconds."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / f"{deck}.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ReadingError(f"{deck}: ngspice does not start: {error.strerror}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / f"{deck}.log").read_text(errors="replace")
    if process.returncode != 0:
        raise ReadingError(f"{deck}: ngspice exited with {process.returncode}")
    check_log(text, deck)
    return text, usage.ru_utime + usage.ru_stime


def run_all(folder):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {deck: pool.submit(simulate, folder, deck) for deck in DECKS}
    results, failures = {}, []
    for deck, future in futures.items():
        try:
            results[deck] = future.result()
        except ReadingError as error:
            failures.append(str(error))
    if failures:
        raise ReadingError("; ".join(failures))
    return results


def check_common_modes(found):
    for name, value in found.items():
        if abs(value - VCMO) > COMMON_MODE_LIMIT:
            raise ReadingError(f"{name} is {value:.4f} V, more than "
                               f"{COMMON_MODE_LIMIT * 1e3:.0f} mV from VCMO")


def vdd_of(record):
    if "v(vdd)" not in record:
        raise ReadingError("the record has no column v(vdd)")
    return float(np.median(record["v(vdd)"]))


def parameters(folder, logs):
    """Model parameters and extra figures from the records and logs of one folder."""
    values, extra = {}, {}

    records = {deck: read_wrdata(folder / f"{deck}.txt") for deck in FRONT}
    for record in records.values():
        decision_in_gap(record)
    front = front_offset(records["model_front_high"], records["model_front_low"])
    values["front_offset_uv"] = front["offset"] * 1e6
    extra["front_leak"] = front["leak"]
    for pattern in ("high", "low"):
        extra[f"front_drift_{pattern}_uv"] = front[f"drift_{pattern}"] * 1e6
        extra[f"front_y1_mean_{pattern}_mv"] = front[f"mean_{pattern}"] * 1e3
    levels = front_levels(records["model_front_high"])
    values["plate_ma"] = levels["plate_settled"] * 1e3
    values["plate_mean_ma"] = levels["plate_mean"] * 1e3
    values["dv_mv"] = levels["dv_end"] * 1e3
    values["dv_mean_mv"] = levels["dv_mean"] * 1e3

    currents = orientation_currents(read_wrdata(folder / "drive.txt"))
    for orientation, current in currents.items():
        values[f"iplate_{orientation}_ma"] = current * 1e3
    mean = sum(currents.values()) / len(currents)
    extra["orientation_ab_pct"] = (currents["a"] - currents["b"]) / mean * 100
    extra["orientation_cd_pct"] = (currents["c"] - currents["d"]) / mean * 100

    dc_log = logs["model_ota_dc"]
    check_common_modes(measures(dc_log, ["ota1_cm_v", "ota2_cm_v"]))
    curves = read_wrdata(folder / "ota_dc.txt")
    for number in (1, 2):
        for name in (f"out{number}", f"v(in{number})"):
            if name not in curves:
                raise ReadingError(f"the sweep record has no column {name}")
        ota = ota_parameters(curves[f"out{number}"], curves[f"v(in{number})"] * 1e-3)
        values[f"ota{number}_gain"] = ota["gain"]
        values[f"ota{number}_swing_v"] = min(abs(ota["swing_pos"]), abs(ota["swing_neg"]))
        extra[f"ota{number}_swing_pos_v"] = ota["swing_pos"]
        extra[f"ota{number}_swing_neg_v"] = ota["swing_neg"]

    transfer_log = logs["model_integrators"]
    check_common_modes(measures(transfer_log, ["ota1_cm_start_v", "ota2_cm_start_v",
                                               "ota1_cm_end_v", "ota2_cm_end_v"]))
    record = read_wrdata(folder / "integrators.txt")
    integrators = integrator_parameters(record, vdd_of(record))
    for number in (1, 2):
        result = integrators[f"out{number}"]
        values[f"ota{number}_tau_ns"] = result["tau"] * 1e9
        values[f"ota{number}_slew_v_us"] = result["slew"] * 1e-6
        extra[f"ota{number}_slew_limits"] = int(result["limits"])
        extra[f"ota{number}_large_step_v"] = result["large_step"]
        extra[f"ota{number}_large_slope_v_us"] = result["large_slope"] * 1e-6
        extra[f"ota{number}_linear_slope_v_us"] = result["linear_slope"] * 1e-6
        extra[f"ota{number}_tau_spread"] = result["spread"]

    comparator_log = logs["model_comparator"]
    found = measures(comparator_log, ["comparator_resolved", "comparator_strobes"]
                     + [f"comparator_{side}_{end}_v" for side in ("below", "above") for end in ("low", "high")])
    if found["comparator_resolved"] != 1:
        raise ReadingError(f"the comparator bisections did not resolve in "
                           f"{found['comparator_strobes']:.0f} strobes")
    record = read_wrdata(folder / "comparator.txt")
    comparator = comparator_parameters(record, vdd_of(record))
    # the record's thresholds against the brackets that the run steered by
    for side in ("below", "above"):
        steered = (found[f"comparator_{side}_low_v"] + found[f"comparator_{side}_high_v"]) / 2
        if abs(comparator[side] - steered) > THRESHOLD_RESOLUTION:
            raise ReadingError(f"the threshold from {side} is {comparator[side] * 1e6:.2f} uV in the "
                               f"record and {steered * 1e6:.2f} uV in the run")
    values["comparator_offset_mv"] = comparator["offset"] * 1e3
    values["comparator_hysteresis_mv"] = comparator["hysteresis"] * 1e3
    extra["comparator_below_mv"] = comparator["below"] * 1e3
    extra["comparator_above_mv"] = comparator["above"] * 1e3
    extra["comparator_strobes"] = found["comparator_strobes"]

    noise_log = logs["model_ota1_noise"]
    found = measures(noise_log, ["out_cm_v", "ota1_band_uvrms"])
    check_common_modes({"OTA1 output common mode in the noise run": found["out_cm_v"]})
    band = found["ota1_band_uvrms"] * 1e-6
    spectrum = read_wrdata(folder / "ota1_noise.txt")
    if "inoise_spectrum" not in spectrum or "frequency" not in spectrum:
        raise ReadingError("the noise record has no frequency or inoise_spectrum column")
    noise = noise_parameters(spectrum["frequency"], spectrum["inoise_spectrum"], band)
    values["ota1_noise_white_nv"] = noise["white"] * 1e9
    values["ota1_noise_corner_hz"] = noise["corner"]
    values["ota1_noise_uvrms"] = noise["band_rms"] * 1e6
    extra["ota1_noise_crossing_hz"] = noise["crossing"]
    extra["ota1_noise_flicker_exponent"] = noise["alpha"]
    extra["ota1_noise_fit_uvrms"] = noise["fitted_rms"] * 1e6
    return values, extra


ORDER = ("ota1_gain", "ota2_gain", "ota1_tau_ns", "ota2_tau_ns", "ota1_slew_v_us", "ota2_slew_v_us",
         "ota1_swing_v", "ota2_swing_v", "comparator_offset_mv", "comparator_hysteresis_mv",
         "ota1_noise_white_nv", "ota1_noise_corner_hz", "ota1_noise_uvrms",
         "front_offset_uv", "plate_ma", "plate_mean_ma", "dv_mv", "dv_mean_mv",
         "iplate_a_ma", "iplate_b_ma", "iplate_c_ma", "iplate_d_ma")


def measure(folder, header, netlist):
    """Run every block deck in folder; returns the parameters, extra figures and CPU seconds."""
    prepare(folder, header, netlist)
    runs = run_all(folder)
    values, extra = parameters(folder, {deck: text for deck, (text, _) in runs.items()})

    # parameters whose swing differs by sign get both
    for number in (1, 2):
        positive, negative = extra[f"ota{number}_swing_pos_v"], extra[f"ota{number}_swing_neg_v"]
        if abs(abs(positive) - abs(negative)) > 0.05 * values[f"ota{number}_swing_v"]:
            values[f"ota{number}_swing_pos_v"] = positive
            values[f"ota{number}_swing_neg_v"] = negative
    names = list(ORDER) + [name for name in values if name not in ORDER]
    return {name: values[name] for name in names}, extra, {deck: seconds for deck, (_, seconds) in runs.items()}


def show(values, extra, seconds):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for name, value in extra.items():
        if name not in values:
            print(f"{name} = {value:.6g}")
    for deck, cpu in seconds.items():
        print(f"{deck}_cpu_s = {cpu:.1f}")
    print(f"block_runs_cpu_s = {sum(seconds.values()):.1f}")


def write_parameters(out, values):
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(out.name + ".part")
    part.write_text("".join(f"{name} {value:.6g}\n" for name, value in values.items()))
    part.replace(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs that give the channel model its parameters.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, corner and vdd (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="block subcircuits (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--out", help="parameter file (default: FOLDER/model_parameters.txt)")
    args = parser.parse_args(argv)
    for option in ("folder", "header", "netlist"):
        if not getattr(args, option):
            parser.error(f"--{option} is needed outside signoff")
    folder = Path(args.folder).resolve()
    out = Path(args.out) if args.out else folder / "model_parameters.txt"

    try:
        if out.exists():
            out.unlink()
        values, extra, seconds = measure(folder, Path(args.header), Path(args.netlist))
    except ReadingError as error:
        print(f"block_runs: {error}", file=sys.stderr)
        return 1
    show(values, extra, seconds)
    write_parameters(out, values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
