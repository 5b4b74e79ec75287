#!/usr/bin/env python3
# ============================================================================
# decimator_checks.py  decimator bench and reset test in Icarus
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
import chop_reference  # noqa: E402
from chop_reference import RecordError  # noqa: E402

DECIMATOR = ROOT / "rtl" / "sinc3_decimator.sv"
LOGIC = [DECIMATOR, ROOT / "rtl" / "chop_sequencer.sv", ROOT / "rtl" / "hall_logic.sv"]
MODEL = ROOT / "model" / "hall_channel_model.sv"
BENCH = ROOT / "tb" / "decimator_bench.sv"
RESET = ROOT / "tb" / "decimator_reset.sv"
CHOP_RESET = ROOT / "tb" / "chop_reset.sv"

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# model bitstreams: field in mT, bits
STREAMS = {
    "p100": (100, 1024),
    "m100": (-100, 2048),
    "zero": (0, 1024),
    "p150": (150, 1024),
}

# name, stream or None, bench arguments, bits the bench must take
CASES = [
    ("field_p100", "p100", [], 1024),
    ("field_m100", "m100", [], 2048),
    ("field_0",    "zero", [], 1024),
    ("field_p150", "p150", [], 1024),
    ("ones",       None,   ["+stream=ones", "+count=1024"], 1024),
    ("zeros",      None,   ["+stream=zeros", "+count=1024"], 1024),
    ("late_reset", "m100", ["+late=300", "+again=1100", "+change_ns=15"], 2048),
]

# closed loop of the model and hall_logic: name, field (mT), plate offset
# (mV), channel offset (uV), bits the logic takes, bench arguments. The
# skewed cases move the sequencer's bit count by one early in the run, as a
# reset released close to a DCLK fall can.
CHOP_CASES = [
    ("zero_offset",   0,    5, 0,    1800, []),
    ("p100",          100,  0, 0,    1800, []),
    ("m100",          -100, 0, 0,    1800, []),
    ("p175",          175,  0, 0,    3300, []),
    ("p150_offset",   150,  0, 1500, 2800, []),
    ("mid_reset",     100,  5, 0,    2500, ["+again=700", "+held=4"]),
    ("count_lead",    100,  0, 0,    1800, ["+skew=1"]),
    ("count_lag",     -100, 5, 0,    1800, ["+skew=-1"]),
]
CHOP_SEED = 1
CHOPPED_NEEDED = 3

# The model's defaults (22 mV, 1 mA) put full scale at 200 mT. Chopped and
# removed are twice a reading in decimator counts.
MODEL_DV_MV          = 22.0
MODEL_FULL_SCALE_MT  = 200.0
READING_TOLERANCE_MT = 0.5

BENCH_FIGURES = ["bits", "outputs", "full", "lowest", "highest", "unknown",
                 "mismatches"]
RESET_FIGURES = ["checked_bits", "unknown_bits"]
CHOP_RESET_FIGURES = ["checked_bits", "unknown_bits", "chopped_outputs"]
DIAGNOSTIC = re.compile(r"^(mismatch at bit|unknown output at bit|unknown bit) ")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class CheckError(Exception):
    """A step that could not run or gave output that cannot be read."""


def run(command, folder):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder,
                                capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"{command[0]} cannot run: {error}") from None
    if result.returncode != 0:
        message = (result.stdout + result.stderr).strip()
        raise CheckError(f"{' '.join(map(str, command))} exited with "
                         f"{result.returncode}: {message}")
    return result.stdout


def compile_bench(sources, program, folder):
    for source in sources:
        if not source.is_file():
            raise CheckError(f"missing source {source}")
    run(["iverilog", "-g2012", "-o", program, *sources], folder)


def figures(text, names, label):
    """The bench's figures by name; any other line is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names and match.group(1) not in found:
            found[match.group(1)] = int(match.group(2))
        elif DIAGNOSTIC.match(line):
            print(f"{label}: {line}", file=sys.stderr)
        else:
            raise CheckError(f"{label}: unexpected line '{line}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{label}: no {', '.join(missing)} in the output")
    return found


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def bench(folder):
    if not MODEL.is_file():
        raise CheckError(f"missing model {MODEL}")
    run(["iverilog", "-g2012", "-o", "model.vvp", MODEL], folder)
    paths = {}
    for name, (field, count) in STREAMS.items():
        paths[name] = folder / f"bits_{name}.txt"
        paths[name].unlink(missing_ok=True)
        run(["vvp", "-n", "model.vvp", f"+field_mt={field}", "+offset_mv=0",
             "+seed=1", f"+count={count}", f"+bits={paths[name]}"], folder)
        if not paths[name].is_file():
            raise CheckError(f"the model wrote no {paths[name]}")

    compile_bench([DECIMATOR, BENCH], "bench.vvp", folder)
    counts = {}
    for name, stream, arguments, bits in CASES:
        if stream:
            arguments = [f"+bits={paths[stream]}", *arguments]
        found = figures(run(["vvp", "-n", "bench.vvp", *arguments], folder),
                        BENCH_FIGURES, name)
        if found["bits"] != bits:
            raise CheckError(f"{name}: the bench took {found['bits']} bits "
                             f"of {bits}")
        if found["full"] < 1:
            raise CheckError(f"{name}: no output was judged on a full window")
        counts[name] = found["mismatches"] + found["unknown"]

    for name, count in counts.items():
        print(f"failures_{name} = {count}")
    print(f"failures = {sum(counts.values())}")


def reset(folder):
    compile_bench([DECIMATOR, RESET], "reset.vvp", folder)
    found = figures(run(["vvp", "-n", "reset.vvp"], folder), RESET_FIGURES,
                    "reset")
    if found["checked_bits"] < 1:
        raise CheckError("reset: no output bit was checked")
    print(f"checked_bits = {found['checked_bits']}")
    print(f"unknown_bits = {found['unknown_bits']}")


def chopped_mt(counts):
    return counts / (2 * chop_reference.FULL_SCALE) * MODEL_FULL_SCALE_MT


def reading_misses(chopped_outputs, field, channel_uv):
    """Chopped outputs that miss the field, or whose removed half misses the channel offset."""
    offset_mt = channel_uv * 1e-3 / MODEL_DV_MV * MODEL_FULL_SCALE_MT
    misses = []
    for _, chopped, removed in chopped_outputs:
        for label, value, expected in (("chopped", chopped, field), ("removed", removed, offset_mt)):
            if abs(chopped_mt(value) - expected) > READING_TOLERANCE_MT:
                misses.append(f"{label} reads {chopped_mt(value):.3f} mT, expected {expected:.3f}")
    return misses


def chop_bench(folder):
    try:
        program = chop_reference.compile_bench(folder)
    except RecordError as error:
        raise CheckError(str(error)) from None

    counts = {}
    for name, field, plate_mv, channel_uv, bits, extra in CHOP_CASES:
        arguments = [f"+field_mt={field}", f"+offset_mv={plate_mv}", f"+seed={CHOP_SEED}", *extra]
        if channel_uv:
            parameters = folder / f"chop_{name}.params"
            parameters.write_text(f"front_offset_uv {channel_uv}\n")
            arguments.append(f"+params={parameters}")
        try:
            edges = chop_reference.closed_loop(folder, program, f"chop_{name}", bits, arguments)
        except RecordError as error:
            raise CheckError(str(error)) from None
        verdict = chop_reference.judge(edges)
        if len(verdict.chopped) < CHOPPED_NEEDED:
            raise CheckError(f"{name}: {len(verdict.chopped)} chopped outputs, "
                             f"{CHOPPED_NEEDED} needed")
        for message in verdict.messages:
            print(f"{name}: {message}", file=sys.stderr)

        # A model that ignores CHOP passes the logic's checks, so every
        # chopped output must also read the field and the channel offset.
        misses = reading_misses(verdict.chopped, field, channel_uv)
        for message in misses:
            print(f"{name}: {message}", file=sys.stderr)
        counts[name] = verdict.failures + len(misses)
        print(f"chopped_{name} = {len(verdict.chopped)}")
        print(f"reading_{name}_mt = {chopped_mt(verdict.chopped[0][1]):.3f}")

    for name, count in counts.items():
        print(f"failures_{name} = {count}")
    print(f"failures = {sum(counts.values())}")


def chop_reset(folder):
    compile_bench([*LOGIC, CHOP_RESET], "chop_reset.vvp", folder)
    found = figures(run(["vvp", "-n", "chop_reset.vvp"], folder),
                    CHOP_RESET_FIGURES, "chop_reset")
    if found["checked_bits"] < 1:
        raise CheckError("chop_reset: no output bit was checked")
    if found["chopped_outputs"] < 2:
        raise CheckError("chop_reset: fewer than two chopped outputs came "
                         "out, one after each reset expected")
    print(f"checked_bits = {found['checked_bits']}")
    print(f"unknown_bits = {found['unknown_bits']}")


CHECKS = {"bench": bench, "reset": reset, "chop_bench": chop_bench,
          "chop_reset": chop_reset}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Decimator and hall_logic benches and reset tests, in "
                    "$SIGNOFF_DIR or build/decimator.")
    parser.add_argument("check", choices=list(CHECKS))
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        CHECKS[arguments.check](folder)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
