#!/usr/bin/env python3
# ============================================================================
# loop_gain.py  loop gain and phase margin from double injection
# ============================================================================
"""Loop gain of a feedback loop broken at a port, by Middlebrook's method.

A voltage source in series at the break gives Tv = -v_return / v_forward and
a current source into the joined break node gives Ti = -i_return / i_forward,
each in its own transient run. The forward side is the port that feeds the
loop (FBP/FBN), the return side the amplifier output that drives it. The
true loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), whatever the impedances on
either side of the break.

R. D. Middlebrook, "Measurement of loop gain in feedback systems",
International Journal of Electronics, vol. 38, no. 4, 1975.
M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
stability", IEEE Circuits and Devices Magazine, vol. 17, no. 1, 2001.
"""

import argparse
import sys

import numpy as np

SAMPLES_PER_CYCLE = 64
POINTS_PER_CYCLE = 32


# ----------------------------------------------------------------------------
# Phasors
# ----------------------------------------------------------------------------
def phasor(time, values, freq, cycles, t_stop=None):
    """Complex amplitude X of values = Re(X exp(j 2 pi freq t)) + offset.

    The window holds exactly `cycles` whole periods and ends at t_stop (the
    end of the record by default). The simulator's time points are not
    uniform, so the record is interpolated onto a uniform grid first. An
    offset and a linear drift are fitted together with the tone, so that a
    slowly settling operating point does not leak into the phasor.

    A record with a step longer than 1/POINTS_PER_CYCLE of a period inside
    the window is refused, because the simulator may have stepped over the
    tone where no source forced its time points.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D records")
    if freq <= 0:
        raise ValueError(f"frequency must be positive, got {freq}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")
    if t_stop is None:
        t_stop = time[-1]
    t_start = t_stop - cycles / freq
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"record {time[0]:.4g} to {time[-1]:.4g} s holds fewer than "
            f"{cycles} cycles of {freq:.4g} Hz ending at {t_stop:.4g} s")

    first = max(np.searchsorted(time, t_start, side="right") - 1, 0)
    last = np.searchsorted(time, t_stop, side="left")
    widest = float(np.diff(time[first:last + 1]).max())
    if widest > 1 / (freq * POINTS_PER_CYCLE):
        raise ValueError(
            f"the record steps {widest:.3g} s at once between {t_start:.4g} "
            f"and {t_stop:.4g} s, more than 1/{POINTS_PER_CYCLE} of a period "
            f"of {freq:.4g} Hz")

    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = t_start + np.arange(count) * (t_stop - t_start) / count
    sampled = np.interp(grid, time, values)
    phase = 2 * np.pi * freq * grid
    span = (grid - grid[0]) / (t_stop - t_start)
    basis = np.column_stack([np.ones(count), span, np.cos(phase), np.sin(phase)])
    coef, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(coef[2], -coef[3])


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def injection_ratio(forward, returned):
    """Tv or Ti from the phasors on either side of the injection."""
    if forward == 0:
        raise ZeroDivisionError("forward phasor is zero")
    return -returned / forward


def combine(tv, ti):
    """True loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def unity_crossing(points):
    """Frequency and phase (degrees) where |T| first falls through 1.

    points is a list of (frequency, complex T). Magnitude in dB and the
    unwrapped phase are interpolated linearly in log frequency. The phase at
    the lowest frequency is taken in (-360, 0] degrees. Raises ValueError
    when no crossing lies between the frequencies given.
    """
    if len(points) < 2:
        raise ValueError("at least two frequencies are needed")
    ordered = sorted((float(f), complex(t)) for f, t in points)
    freq = np.array([f for f, _ in ordered])
    gain = np.array([t for _, t in ordered])
    if np.any(freq <= 0) or np.any(np.diff(freq) == 0):
        raise ValueError("frequencies must be positive and distinct")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at some frequency")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.ceil(phase[0] / 360)
    log_freq = np.log10(freq)

    for k in range(len(freq) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            crossing = 10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
            return crossing, phase[k] + share * (phase[k + 1] - phase[k])
    raise ValueError(
        f"|T| does not cross 1 between {freq[0]:.4g} and {freq[-1]:.4g} Hz "
        f"(|T| from {magnitude[0]:.1f} to {magnitude[-1]:.1f} dB)")


def phase_margin(points):
    """Unity-gain frequency and phase margin in degrees."""
    crossing, phase = unity_crossing(points)
    return crossing, 180.0 + phase


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------
def step_response(time, values, start, window=200e-9, band=0.02):
    """Step, overshoot (%) and settling time (s) of a record stepped at start.

    The level before the step is the mean over window ahead of start and
    the final level the mean over the last window of the record. Overshoot
    is the furthest excursion beyond the final level as a share of the step,
    and the settling time runs to the last instant outside band times the
    step around the final level.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be equal 1-D records")
    if start - window < time[0] or start + 2 * window > time[-1]:
        raise ValueError(
            f"record {time[0]:.4g} to {time[-1]:.4g} s does not hold the "
            f"step at {start:.4g} s with {window:.3g} s on either side")
    before = (time >= start - window) & (time < start)
    after = time >= start
    last = time >= time[-1] - window
    if before.sum() < 2 or last.sum() < 2:
        raise ValueError("too few points to take the levels around the step")
    initial = float(values[before].mean())
    final = float(values[last].mean())
    step = final - initial
    if abs(step) <= 1e-9 * max(1.0, abs(initial)):
        raise ValueError("the record does not move at the step")

    excursion = (values[after] - final) / step
    overshoot = max(0.0, float(excursion.max())) * 100
    outside = np.nonzero(np.abs(excursion) > band)[0]
    settle = float(time[after][outside[-1]] - start) if len(outside) else 0.0
    return step, overshoot, settle


# ----------------------------------------------------------------------------
# Records written by ngspice
# ----------------------------------------------------------------------------
def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    data = np.loadtxt(path, comments=None, skiprows=_header_rows(path))
    if data.ndim != 2 or data.shape[1] < 3:
        raise ValueError(f"{path}: expected time, forward and return columns")
    return data[:, 0], data[:, 1], data[:, 2]


def _header_rows(path):
    with open(path) as handle:
        first = handle.readline().split()
    try:
        [float(word) for word in first]
        return 0
    except ValueError:
        return 1


def loop_gain_at(freq, cycles, voltage_record, current_record):
    """T, Tv and Ti at one frequency from its two injection records."""
    time, forward, returned = read_record(voltage_record)
    tv = injection_ratio(phasor(time, forward, freq, cycles),
                         phasor(time, returned, freq, cycles))
    time, forward, returned = read_record(current_record)
    ti = injection_ratio(phasor(time, forward, freq, cycles),
                         phasor(time, returned, freq, cycles))
    return combine(tv, ti), tv, ti


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Phase margin from voltage and current injection records.")
    parser.add_argument("--cycles", type=int, default=8,
                        help="whole periods at the end of each record")
    parser.add_argument("--prefix", default="",
                        help="prefix of the printed figure names")
    parser.add_argument("runs", nargs="+", metavar="FREQ:VFILE:IFILE",
                        help="frequency in Hz and its two wrdata records, "
                             "each with columns time, forward, return")
    args = parser.parse_args(argv)

    points = []
    for run in args.runs:
        freq, voltage_record, current_record = run.split(":")
        gain, tv, _ = loop_gain_at(float(freq), args.cycles,
                                   voltage_record, current_record)
        points.append((float(freq), gain))
        print(f"# {float(freq):.4g} Hz  |T| {20 * np.log10(abs(gain)):7.2f} dB  "
              f"phase {np.degrees(np.angle(gain)):8.2f} deg  "
              f"|Tv| {20 * np.log10(abs(tv)):7.2f} dB")

    crossing, margin = phase_margin(points)
    print(f"{args.prefix}crossing_mhz = {crossing / 1e6:.4f}")
    print(f"{args.prefix}phase_margin_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
