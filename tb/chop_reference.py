# ============================================================================
# chop_reference.py  chop sequence reference and closed-loop runs
# ============================================================================

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    ROOT / "model" / "hall_channel_model.sv",
    ROOT / "rtl" / "sinc3_decimator.sv",
    ROOT / "rtl" / "chop_sequencer.sv",
    ROOT / "rtl" / "hall_logic.sv",
    ROOT / "tb" / "chop_bench.sv",
]

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
RATIO = 128
FULL_SCALE = RATIO ** 3
HIGH_FIELD_FRACTION = 0.8
FIRST_CONVERSION = 4
STEP = 3
HIGH_FIELD_STEP = 7

OUTPUTS = ("chop", "valid", "data", "chopped_valid", "chopped", "removed")
CLEARED = {name: 0 for name in OUTPUTS}
PRINTED = 10

# the model runs this many bits past the bench's end, which stops the run
MODEL_MARGIN = 64


class RecordError(Exception):
    """A closed-loop run that did not run or left a record that cannot be read."""


@dataclass
class Edge:
    kind: str
    time_ps: int
    reset: bool
    dout: int = 0
    outputs: dict = field(default_factory=dict)


@dataclass
class Verdict:
    failures: int = 0
    messages: list = field(default_factory=list)
    conversions: list = field(default_factory=list)
    chopped: list = field(default_factory=list)
    bits: int = 0

    def fail(self, message):
        self.failures += 1
        if len(self.messages) < PRINTED:
            self.messages.append(message)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
# fall TIME RST_N DOUT CHOP VALID DATA CHOPPED_VALID CHOPPED REMOVED
# rise TIME RST_N CHOP
FIELDS = {"fall": 10, "rise": 4}
NUMBER = re.compile(r"-?\d+")
UNKNOWN = re.compile(r"-?[0-9xXzZ]*[xXzZ][0-9xXzZ]*")


def output_value(token, where, bit=False):
    """An output's value, or None when the simulator printed it unknown."""
    if NUMBER.fullmatch(token):
        value = int(token)
        if bit and value not in (0, 1):
            raise RecordError(f"{where}: '{token}' is not a bit")
        return value
    if UNKNOWN.fullmatch(token):
        return None
    raise RecordError(f"{where}: '{token}' is not a value")


def driven_bit(token, where):
    if token not in ("0", "1"):
        raise RecordError(f"{where}: '{token}' is not a driven bit")
    return int(token)


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None

    edges = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path.name} line {number}"
        fields = line.split()
        if not fields or fields[0] not in FIELDS or len(fields) != FIELDS[fields[0]]:
            raise RecordError(f"{where} is not an edge: '{line}'")
        if not NUMBER.fullmatch(fields[1]):
            raise RecordError(f"{where}: '{fields[1]}' is not a time")
        edge = Edge(fields[0], int(fields[1]), driven_bit(fields[2], where) == 0)
        if edge.kind == "fall":
            edge.dout = driven_bit(fields[3], where)
            edge.outputs = {
                "chop":          output_value(fields[4], where, bit=True),
                "valid":         output_value(fields[5], where, bit=True),
                "data":          output_value(fields[6], where),
                "chopped_valid": output_value(fields[7], where, bit=True),
                "chopped":       output_value(fields[8], where),
                "removed":       output_value(fields[9], where),
            }
        else:
            edge.outputs = {"chop": output_value(fields[3], where, bit=True)}
        if edges and edge.time_ps <= edges[-1].time_ps:
            raise RecordError(f"{where}: time does not advance")
        if edges and edge.kind == edges[-1].kind:
            raise RecordError(f"{where}: two {edge.kind}s in a row")
        edges.append(edge)
    if not edges:
        raise RecordError(f"{path} holds no edge")
    return edges


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------
def sinc3_weights(ratio=RATIO):
    """Three boxcars of ratio ones convolved: 3 ratio - 2 taps summing to ratio^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def window_sum(signs, weights):
    """Weighted sum of the latest bits, those before the release counting 0."""
    taps = min(len(weights), len(signs))
    latest = np.asarray(signs[len(signs) - taps:], dtype=np.int64)[::-1]
    return int(np.dot(weights[:taps], latest))


def compare(verdict, edge, expected):
    for name, value in expected.items():
        actual = edge.outputs[name]
        if actual is None:
            verdict.fail(f"{edge.kind} at {edge.time_ps / 1e6:.4f} us: {name} unknown")
        elif actual != value:
            verdict.fail(f"{edge.kind} at {edge.time_ps / 1e6:.4f} us: {name} {actual}, expected {value}")


def judge(edges, high_field_fraction=HIGH_FIELD_FRACTION):
    """Every output at every edge against the schedule worked out from the bits.

    CHOP toggles at the first rise after each conversion. Bits before a
    release count as 0, as the decimator's cleared state stands for them.
    """
    weights = sinc3_weights()
    verdict = Verdict()
    released = False
    segment = -1

    for edge in edges:
        if edge.reset:
            released = False
            compare(verdict, edge, {name: CLEARED[name] for name in edge.outputs})
            continue

        if not released:
            released = True
            segment += 1
            signs = []
            level = 0
            toggle = False
            conversion = FIRST_CONVERSION
            latest = {}
            data = 0
            due = None

        if edge.kind == "rise":
            if toggle:
                level ^= 1
                toggle = False
            compare(verdict, edge, {"chop": level})
            continue

        signs.append(1 if edge.dout else -1)
        verdict.bits += 1
        taken = len(signs)
        valid = taken % RATIO == 0
        if valid:
            data = window_sum(signs, weights)

        expected = {"chop": level, "valid": int(valid), "data": data, "chopped_valid": int(due is not None)}
        if due is not None:
            expected["chopped"], expected["removed"] = due
            verdict.chopped.append((segment, *due))
            due = None

        if valid and taken // RATIO == conversion:
            verdict.conversions.append((segment, conversion, level, data))
            latest[level] = data
            if 1 - level in latest:
                due = (latest[0] - latest[1], latest[0] + latest[1])
            high_field = abs(data) >= high_field_fraction * FULL_SCALE
            conversion += HIGH_FIELD_STEP if high_field else STEP
            toggle = True

        compare(verdict, edge, expected)

    return verdict


# ----------------------------------------------------------------------------
# Closed-loop runs
# ----------------------------------------------------------------------------
RUN_FIGURES = ("falls", "rises", "bits")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def compile_bench(folder):
    for source in SOURCES:
        if not source.is_file():
            raise RecordError(f"missing source {source}")
    program = Path(folder) / "chop_bench.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], folder)
    return program


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"{command[0]} cannot run: {error}") from None
    if result.returncode != 0 or result.stderr.strip():
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}: "
                          f"{(result.stdout + result.stderr).strip()}")
    return result.stdout


def closed_loop(folder, program, label, bits, arguments):
    """Edges of one run of the model and hall_logic; the logic takes bits bits."""
    record = Path(folder) / f"{label}.record"
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+record={record}", f"+length={bits}",
               f"+count={bits + MODEL_MARGIN}", *arguments]
    printed = {}
    for line in run(command, folder).splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in RUN_FIGURES or match.group(1) in printed:
            raise RecordError(f"{label}: unexpected line '{line}'")
        printed[match.group(1)] = int(match.group(2))
    missing = [name for name in RUN_FIGURES if name not in printed]
    if missing:
        raise RecordError(f"{label}: no {', '.join(missing)} in the output")
    if printed["bits"] != bits:
        raise RecordError(f"{label}: the logic took {printed['bits']} bits of {bits}")
    edges = read_record(record)
    if sum(edge.kind == "fall" for edge in edges) != printed["falls"]:
        raise RecordError(f"{label}: the record holds another count of falls than the bench printed")
    return edges
