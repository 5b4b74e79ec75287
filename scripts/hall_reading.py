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
def sample_bits(time, dclk, dout, vdd, t_start=20e-6, count=RECORD_BITS):
    time = np.asarray(time, dtype=float)
    dclk = np.asarray(dclk, dtype=float)
    dout = np.asarray(dout, dtype=float)
    threshold = vdd / 2

    # Falling crossings of DCLK
    above = dclk >= threshold
    edge = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - dclk[edge]) / (dclk[edge + 1] - dclk[edge])
    instant = time[edge] + fraction * (time[edge + 1] - time[edge])
    instant = instant[instant > t_start]
    if len(instant) < count:
        raise ReadingError(
            f"truncated record: {len(instant)} falling DCLK edges after "
            f"{t_start * 1e6:g} us, {count} needed")
    instant = instant[:count]

    level = np.interp(instant, time, dout)
    unsure = (level > LOGIC_LOW * vdd) & (level < LOGIC_HIGH * vdd)
    if unsure.any():
        first = int(np.argmax(unsure))
        raise ReadingError(
            f"DOUT is {level[first]:.3f} V at bit {first} "
            f"(t = {instant[first] * 1e6:.4f} us), not a logic level")
    return [int(bit) for bit in level > threshold]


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

    density = sum(bits) / len(bits)
    if not DENSITY_MIN <= density <= DENSITY_MAX:
        raise ReadingError(
            f"ones density {density:.4f} outside {DENSITY_MIN} to "
            f"{DENSITY_MAX}, the loop is stuck")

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
    parser.add_argument("record", help="wrdata file with v(dclk) and v(dout)")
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
