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
DECIMATOR = ROOT / "rtl" / "sinc3_decimator.sv"
MODEL = ROOT / "model" / "hall_channel_model.sv"
BENCH = ROOT / "tb" / "decimator_bench.sv"
RESET = ROOT / "tb" / "decimator_reset.sv"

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

BENCH_FIGURES = ["bits", "outputs", "full", "lowest", "highest", "unknown",
                 "mismatches"]
RESET_FIGURES = ["checked_bits", "unknown_bits"]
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


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Decimator bench or reset test, in $SIGNOFF_DIR or "
                    "build/decimator.")
    parser.add_argument("check", choices=["bench", "reset"])
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        {"bench": bench, "reset": reset}[arguments.check](folder)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
