#!/usr/bin/env python3
# ============================================================================
# hall_reading.py  field reading from a simulated channel record
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECIMATOR = ROOT / "rtl" / "sinc3_decimator.sv"
HARNESS = ROOT / "scripts" / "sinc3_file.sv"

# ----------------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------------
SENSITIVITY = 110.0      # V/(A T), Hall plate
RATIO = 128
RECORD_BITS = 512
FULL_SCALE = RATIO ** 3  # 2^21

DENSITY_MIN = 0.02
DENSITY_MAX = 0.98
FIELD_LIMIT_MT = 190.0
OCM_LIMIT_V = 0.050
FIELD_TOLERANCE_MT = 30.0

LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8

# DAC select lines of the channel, each set's VREFP select first
SELECTS = {
    "A": ("v(xdut.xcore.selap)", "v(xdut.xcore.selan)"),
    "B": ("v(xdut.xcore.selbp)", "v(xdut.xcore.selbn)"),
}
# Part of each DCLK-high interval over which the selects must hold: the
# selects rise with the phase and fall about a nanosecond before DCLK does.
SELECT_AFTER_RISE = 20e-9
SELECT_BEFORE_FALL = 5e-9

# second integrator output, the comparator's input
Y2 = ("v(xdut.y2p)", "v(xdut.y2n)")
# beyond any comparator offset and kickback with mismatch
DECISION_MARGIN_V = 0.040


class ReadingError(Exception):
    """A record that gives no valid reading."""


def worst_abs(values):
    """Value of largest magnitude, sign kept; the first one wins a tie."""
    values = [float(value) for value in values]
    if not values:
        raise ReadingError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise ReadingError(f"non-finite value among {values}")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------
def read_wrdata(path):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReadingError(f"cannot read {path}: {error.strerror}") from None

    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise ReadingError(f"{path} is empty or has no column names")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ReadingError(f"{path} repeats a column name: {' '.join(names)}")

    rows = []
    numbers = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ReadingError(
                f"{path} line {number} has {len(fields)} fields, "
                f"expected {len(names)}")
        rows.append(fields)
        numbers.append(number)
    if not rows:
        raise ReadingError(f"{path} holds no data rows")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in zip(numbers, rows):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ReadingError(
                        f"{path} line {number} has a non-numeric field "
                        f"'{field}'") from None
        raise

    bad = ~np.isfinite(table)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise ReadingError(
            f"{path} line {numbers[row]} has a non-finite value")

    step = np.diff(table[:, 0])
    if (step <= 0).any():
        row = int(np.argmax(step <= 0)) + 1
        raise ReadingError(
            f"{path} line {numbers[row]}: {names[0]} does not increase")

    return {name: table[:, index] for index, name in enumerate(names)}


def measures(text, names):
    values = {}
    for name in names:
        pattern = re.compile(
            rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise ReadingError(f"measure {name} is missing")
        token = found[-1]
        if token.lower().startswith("failed"):
            raise ReadingError(f"measure {name} failed")
        try:
            value = float(token)
        except ValueError:
            raise ReadingError(
                f"measure {name} is not a number: '{token}'") from None
        if not math.isfinite(value):
            raise ReadingError(f"measure {name} is not finite: {token}")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Bits and decimation
# ----------------------------------------------------------------------------
def crossings(time, values, threshold, falling):
    """Interpolated instants at which values cross threshold in one direction."""
    above = values >= threshold
    if falling:
        edge = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        edge = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - values[edge]) / (values[edge + 1] - values[edge])
    return time[edge] + fraction * (time[edge + 1] - time[edge])


def bit_instants(time, dclk, vdd, t_start=20e-6, count=RECORD_BITS):
    """Falling DCLK crossings after t_start, the decimator's sampling instants."""
    instant = crossings(np.asarray(time, dtype=float),
                        np.asarray(dclk, dtype=float), vdd / 2, falling=True)
    instant = instant[instant > t_start]
    if len(instant) < count:
        raise ReadingError(
            f"truncated record: {len(instant)} falling DCLK edges after "
            f"{t_start * 1e6:g} us, {count} needed")
    return instant[:count]


def sample_bits(time, dclk, dout, vdd, t_start=20e-6, count=RECORD_BITS):
    time = np.asarray(time, dtype=float)
    instant = bit_instants(time, dclk, vdd, t_start, count)
    level = np.interp(instant, time, np.asarray(dout, dtype=float))
    unsure = (level > LOGIC_LOW * vdd) & (level < LOGIC_HIGH * vdd)
    if unsure.any():
        first = int(np.argmax(unsure))
        raise ReadingError(
            f"DOUT is {level[first]:.3f} V at bit {first} "
            f"(t = {instant[first] * 1e6:.4f} us), not a logic level")
    return [int(bit) for bit in level > vdd / 2]


def window_levels(time, values, start, end):
    """Lowest and highest value over start..end, ends interpolated."""
    inside = (time > start) & (time < end)
    edges = np.interp([start, end], time, values)
    chosen = np.concatenate([edges, values[inside]])
    return float(chosen.min()), float(chosen.max())


def check_decisions(time, dclk, selects, bits, vdd, t_start=20e-6):
    """Each captured bit against the DAC reference of the transfer it ends.

    DOUT at the DCLK fall that ends a phase holds the decision that selected
    the reference of that phase's transfer, so exactly one select line must
    be high through the phase: a VREFP select for a 1 and a VREFN select for
    a 0, with sets A and B taking turns. selects maps each set to its VREFP
    and VREFN select records.
    """
    time = np.asarray(time, dtype=float)
    dclk = np.asarray(dclk, dtype=float)
    falls = bit_instants(time, dclk, vdd, t_start, len(bits))
    rises = crossings(time, dclk, vdd / 2, falling=False)
    lines = {(name, sign): np.asarray(record, dtype=float)
             for name, pair in selects.items()
             for sign, record in zip((1, 0), pair)}

    previous = None
    for index, (bit, fall) in enumerate(zip(bits, falls)):
        before = rises[rises < fall]
        if not len(before):
            raise ReadingError(f"no DCLK rise before bit {index}")
        start = before[-1] + SELECT_AFTER_RISE
        end = fall - SELECT_BEFORE_FALL
        where = f"phase of bit {index} (t = {fall * 1e6:.4f} us)"
        if end <= start:
            raise ReadingError(f"DCLK high for too short a time in the {where}")

        high = []
        for key, record in lines.items():
            low_level, high_level = window_levels(time, record, start, end)
            if low_level > LOGIC_HIGH * vdd:
                high.append(key)
            elif high_level >= LOGIC_LOW * vdd:
                raise ReadingError(
                    f"select of set {key[0]} for VREF{'P' if key[1] else 'N'} "
                    f"leaves its level in the {where}")
        if len(high) != 1:
            raise ReadingError(f"{len(high)} select lines high in the {where}")
        name, sign = high[0]
        if sign != bit:
            raise ReadingError(
                f"set {name} took VREF{'P' if sign else 'N'} but the captured "
                f"bit is {bit} in the {where}")
        if name == previous:
            raise ReadingError(f"set {name} transfers twice running in the {where}")
        previous = name


def check_comparator(time, dclk, y2, bits, vdd, t_start=20e-6):
    """Each decision against the sign of the y2 it was taken on.

    The comparator decides in the gap after a DCLK fall, and the decimator
    captures that decision at the next fall. Wherever y2 at a fall lies
    beyond DECISION_MARGIN_V, the next bit must follow its sign.
    """
    time = np.asarray(time, dtype=float)
    falls = bit_instants(time, dclk, vdd, t_start, len(bits))
    level = np.interp(falls, time, np.asarray(y2, dtype=float))
    for index in range(1, len(bits)):
        taken_on = level[index - 1]
        if abs(taken_on) > DECISION_MARGIN_V and bits[index] != int(taken_on > 0):
            raise ReadingError(
                f"bit {index} (t = {falls[index] * 1e6:.4f} us) is "
                f"{bits[index]} on a y2 of {taken_on * 1e3:.1f} mV")


def decimate(bits):
    with tempfile.TemporaryDirectory(prefix="sinc3_") as folder:
        folder = Path(folder)
        bit_file = folder / "bits.txt"
        bit_file.write_text("".join(f"{int(bit)}\n" for bit in bits))
        program = folder / "sinc3.vvp"

        compile_command = ["iverilog", "-g2012", "-o", str(program),
                           str(DECIMATOR), str(HARNESS)]
        run_command = ["vvp", "-n", str(program), f"+bits={bit_file}"]
        for command in (compile_command, run_command):
            try:
                result = subprocess.run(command, capture_output=True,
                                        text=True, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise ReadingError(f"{command[0]} failed: {error}") from None
            if result.returncode != 0:
                message = (result.stdout + result.stderr).strip()
                raise ReadingError(
                    f"{command[0]} exited with {result.returncode}: {message}")

    outputs = []
    consumed = None
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "valid":
            outputs.append(int(fields[2]))
        elif len(fields) == 2 and fields[0] == "bits":
            consumed = int(fields[1])
        else:
            raise ReadingError(f"unexpected decimator output: '{line}'")
    if consumed != len(bits):
        raise ReadingError(
            f"decimator took {consumed} bits of {len(bits)}")
    return outputs


def decimated_value(bits):
    if len(bits) < RECORD_BITS:
        raise ReadingError(
            f"truncated record: {len(bits)} bits, {RECORD_BITS} needed")
    outputs = decimate(bits[:RECORD_BITS])
    if len(outputs) != RECORD_BITS // RATIO:
        raise ReadingError(
            f"decimator gave {len(outputs)} outputs for {RECORD_BITS} bits")
    return outputs[-1] / FULL_SCALE


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def field_mt(d, dv, iplate):
    if not all(map(math.isfinite, (d, dv, iplate))) or iplate <= 0:
        raise ReadingError(
            f"no field from d = {d}, dv = {dv} V, iplate = {iplate} A")
    return d * dv / (SENSITIVITY * iplate) * 1e3


def density_check(bits):
    density = sum(bits) / len(bits)
    if not DENSITY_MIN <= density <= DENSITY_MAX:
        raise ReadingError(
            f"ones density {density:.4f} outside {DENSITY_MIN} to "
            f"{DENSITY_MAX}, the loop is stuck")


def column(data, name):
    for key, values in data.items():
        if key.lower() == name:
            return values
    raise ReadingError(f"no column {name} among {' '.join(data)}")


def reading(path, vdd, dv, iplate, ocm_errors, field=None, t_start=20e-6):
    data = read_wrdata(path)
    time = next(iter(data.values()))
    bits = sample_bits(time, column(data, "v(dclk)"), column(data, "v(dout)"),
                       vdd, t_start=t_start, count=RECORD_BITS)
    selects = {name: tuple(column(data, line) for line in pair)
               for name, pair in SELECTS.items()}
    check_decisions(time, column(data, "v(dclk)"), selects, bits, vdd,
                    t_start=t_start)
    y2 = column(data, Y2[0]) - column(data, Y2[1])
    check_comparator(time, column(data, "v(dclk)"), y2, bits, vdd,
                     t_start=t_start)

    density_check(bits)

    value = field_mt(decimated_value(bits), dv, iplate)
    if not abs(value) < FIELD_LIMIT_MT:
        raise ReadingError(
            f"reading {value:.3f} mT outside {FIELD_LIMIT_MT:g} mT")

    ocm = worst_abs(ocm_errors)
    if abs(ocm) > OCM_LIMIT_V:
        raise ReadingError(
            f"OTA output common-mode error {ocm * 1e3:.1f} mV beyond "
            f"{OCM_LIMIT_V * 1e3:g} mV")

    if field is not None and abs(value - field) > FIELD_TOLERANCE_MT:
        raise ReadingError(
            f"reading {value:.3f} mT more than {FIELD_TOLERANCE_MT:g} mT "
            f"from the applied {field:g} mT")

    return value


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Field reading in mT from an ngspice wrdata record.")
    parser.add_argument("record", help="wrdata file with v(dclk), v(dout), the DAC select lines and y2")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V, logic threshold at half of it")
    parser.add_argument("--dv", type=float, required=True,
                        help="VREFP - VREFN in V")
    parser.add_argument("--iplate", type=float, required=True,
                        help="plate current in A")
    parser.add_argument("--ocm", type=float, action="append", required=True,
                        help="OTA output common-mode error in V, once per OTA")
    parser.add_argument("--field", type=float,
                        help="applied field in mT")
    parser.add_argument("--t-start", type=float, default=20e-6,
                        help="start of the record in s")
    arguments = parser.parse_args(argv)

    try:
        value = reading(arguments.record, arguments.vdd, arguments.dv,
                        arguments.iplate, arguments.ocm,
                        field=arguments.field, t_start=arguments.t_start)
    except ReadingError as error:
        print(f"invalid reading: {error}", file=sys.stderr)
        return 1

    print(f"reading_mt = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
