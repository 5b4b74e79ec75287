#!/usr/bin/env python3
# ============================================================================
# loop_post.py  phase margin of a loop bench from its record
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from hall_reading import ReadingError, measures, read_wrdata  # noqa: E402
from loop_gain import combine, injection_ratio, phase_margin, phasor, step_response  # noqa: E402

TONES = 5
MEASURED_CYCLES = 8


def differential(data, positive, negative):
    for name in (positive, negative):
        if name not in data:
            raise ReadingError(f"the record has no column {name}")
    return data[positive] - data[negative]


def loop_points(folder, log_text, forward_node, return_node):
    """(frequency, T, Tv) for each tone burst of the bench.

    One record holds both injections: the voltage bursts end at end_k, and
    the current bursts repeat them shift later.
    """
    names = [f"tone{k}_hz" for k in range(1, TONES + 1)] + [f"end{k}_s" for k in range(1, TONES + 1)] + ["shift_s"]
    found = measures(log_text, names)
    record = read_wrdata(Path(folder) / "loop.txt")
    time = record["time"]
    v_forward = differential(record, f"v({forward_node}p)", f"v({forward_node}n)")
    v_return = differential(record, f"v({return_node}p)", f"v({return_node}n)")
    i_forward = differential(record, "i(vforwardp)", "i(vforwardn)")
    i_return = differential(record, "i(vreturnp)", "i(vreturnn)")
    points = []
    for k in range(1, TONES + 1):
        tone, end = found[f"tone{k}_hz"], found[f"end{k}_s"]
        later = end + found["shift_s"]
        tv = injection_ratio(phasor(time, v_forward, tone, MEASURED_CYCLES, end),
                             phasor(time, v_return, tone, MEASURED_CYCLES, end))
        ti = injection_ratio(phasor(time, i_forward, tone, MEASURED_CYCLES, later),
                             phasor(time, i_return, tone, MEASURED_CYCLES, later))
        points.append((tone, combine(tv, ti), tv))
    return points


def run_cost(log_text):
    """Accepted time points, Newton iterations and CPU seconds of the transient run."""
    found = [re.findall(rf"(?m)^{name} = (\S+)\s*$", log_text)
             for name in ("Accepted timepoints", "Transient iterations", "Transient analysis time")]
    if any(len(values) != 1 for values in found):
        raise ReadingError(f"the log gives the cost of {min(map(len, found))} runs, 1 expected")
    try:
        return int(found[0][0]), int(found[1][0]), float(found[2][0])
    except ValueError:
        raise ReadingError(f"the log gives an unreadable cost: {[values[0] for values in found]}") from None


def common_mode_step(folder, log_text, return_node):
    """Step, overshoot and settling of the output common mode after the common-mode current step."""
    start = measures(log_text, ["cm_start_s"])["cm_start_s"]
    record = read_wrdata(Path(folder) / "loop.txt")
    for name in (f"v({return_node}p)", f"v({return_node}n)"):
        if name not in record:
            raise ReadingError(f"the record has no column {name}")
    common = (record[f"v({return_node}p)"] + record[f"v({return_node}n)"]) / 2
    return step_response(record["time"], common, start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of a loop bench.")
    parser.add_argument("--forward", default="feed", help="forward node pair, without its p/n")
    parser.add_argument("--return", dest="returned", default="ret", help="return node pair, without its p/n")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        log = folder / "run.log"
        if not log.exists():
            raise ReadingError(f"{log} is missing")
        log_text = log.read_text(errors="replace")
        time_points, iterations, cpu = run_cost(log_text)
        points = loop_points(folder, log_text, arguments.forward, arguments.returned)
        for tone, gain, voltage_only in points:
            print(f"gain_db_{tone / 1e6:g}mhz = {20 * np.log10(abs(gain)):.3f}")
            print(f"phase_deg_{tone / 1e6:g}mhz = {np.degrees(np.angle(gain)):.3f}")
        crossing, margin = phase_margin([(tone, gain) for tone, gain, _ in points])
        step, overshoot, settle = common_mode_step(folder, log_text, arguments.returned)
    except (ReadingError, ValueError, ZeroDivisionError, KeyError) as error:
        print(f"no loop gain: {error}", file=sys.stderr)
        return 1
    # voltage injection alone, which overstates the margin here, for comparison
    try:
        _, voltage_margin = phase_margin([(tone, voltage_only) for tone, _, voltage_only in points])
        print(f"voltage_only_margin_deg = {voltage_margin:.3f}")
    except ValueError:
        print("voltage injection alone gives no crossing inside the tones")
    print(f"cm_step_mv = {step * 1e3:.4f}")
    print(f"cm_overshoot_pct = {overshoot:.3f}")
    print(f"cm_settle_ns = {settle * 1e9:.2f}")
    print(f"crossing_mhz = {crossing / 1e6:.4f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"time_points = {time_points}")
    print(f"iterations = {iterations}")
    print(f"cpu_s = {cpu:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
