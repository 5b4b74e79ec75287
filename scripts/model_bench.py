#!/usr/bin/env python3
# ============================================================================
# model_bench.py  real-number model against the transistors at one corner
# ============================================================================

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
from hall_reading import ReadingError, decimated_value, field_mt  # noqa: E402
from channel_post import Record  # noqa: E402
import block_runs  # noqa: E402
import chop_reference  # noqa: E402

MODEL = ROOT / "model" / "hall_channel_model.sv"
FIELD_MT = 100.0
RECORD_BITS = 512

# the first chopped output follows bit 896 of the logic
CHOPPED_BITS = 1000

RESOLUTION_SEEDS = range(1, 33)
AGREEMENT_SEED = 1


# ----------------------------------------------------------------------------
# Transistor reading
# ----------------------------------------------------------------------------
def transistor_deck(folder):
    """The reading deck on the netlists of this corner."""
    benches = ROOT / "benches"
    lines = [
        "model_reading: one channel reading at +100 mT for the model bench",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'circuits' / 'hall_channel.spice'}",
        f".include {benches / 'hall_plate.spice'}",
        f".include {benches / 'channel_sources.spice'}",
        f".include {benches / 'channel_settings.spice'}",
        f".param field = {FIELD_MT:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save $probes",
        "tran 50n 276u 0 $step_max uic",
        "rusage accept traniter trantime",
        "wrdata reading.txt $probes",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "reading.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def transistor_reading(folder):
    deck = transistor_deck(folder)
    log = Path(folder) / "reading.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"(?mi)^\s*error", text):
        raise ReadingError(f"the transistor reading failed, see {log}")
    for name, label in (("Accepted timepoints", "points"),
                        ("Transient iterations", "iterations"),
                        ("Transient analysis time", "cpu_s")):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ReadingError(f"{log} has no single '{name}' line")
        print(f"transistor_{label} = {found[0]}")
    value, figures = Record(folder, "reading").reading(field=FIELD_MT)
    for name, figure in figures.items():
        print(f"transistor_{name} = {figure:.6g}")
    print(f"transistor_mt = {value:.6f}")
    return value


# ----------------------------------------------------------------------------
# Model reading
# ----------------------------------------------------------------------------
def compile_model(folder):
    program = Path(folder) / "model.vvp"
    status = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL)],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise ReadingError(f"the model does not compile:\n{status.stderr}")
    return program


def model_reading(folder, program, parameters, values, seed, field=FIELD_MT, offset_mv=0.0, label=None,
                  noise=True):
    """The model's reading, taken as a transistor reading is: with the mean
    reference difference and plate current over the record."""
    label = label or f"model_seed{seed}"
    bits_path = Path(folder) / f"{label}.bits"
    command = ["vvp", "-n", str(program), f"+params={parameters}", f"+field_mt={field:g}",
               f"+offset_mv={offset_mv:g}", f"+seed={seed}", f"+count={RECORD_BITS}",
               f"+bits={bits_path}", f"+noise={int(noise)}"]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0 or "error" in status.stdout.lower() or status.stderr.strip():
        raise ReadingError(f"the model failed:\n{status.stdout}{status.stderr}")
    bits = [int(line) for line in bits_path.read_text().split()]
    if any(bit not in (0, 1) for bit in bits):
        raise ReadingError(f"{bits_path} holds a value that is not a bit")
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", status.stdout))
    for name in ("bits", "ones", "y1_peak_v", "y2_peak_v"):
        if name not in printed:
            raise ReadingError(f"the model printed no {name}")
    reading = field_mt(decimated_value(bits), values["dv_mean_mv"] * 1e-3, values["plate_mean_ma"] * 1e-3)
    return reading, printed


def first_chopped(edges):
    """chopped of the first fall that asserts chopped_valid."""
    for edge in edges:
        if edge.kind == "fall" and not edge.reset and edge.outputs.get("chopped_valid") == 1:
            return edge.outputs["chopped"]
    raise ReadingError("the logic gave no chopped output")


def chopped_field_mt(chopped, values):
    """A chopped output, twice the reading in decimator counts, in mT."""
    return field_mt(chopped / (2 * chop_reference.FULL_SCALE), values["dv_mean_mv"] * 1e-3,
                    values["plate_mean_ma"] * 1e-3)


def span_error_pct(positive, negative, field=FIELD_MT):
    return ((positive - negative) / 2 / field - 1) * 100


def chopped_reading(folder, program, parameters, values, field):
    """The quiet model in closed loop with hall_logic: its first chopped reading."""
    label = f"model_chopped_{'p' if field > 0 else 'm'}{abs(field):g}"
    arguments = [f"+params={parameters}", f"+field_mt={field:g}", "+offset_mv=0",
                 f"+seed={AGREEMENT_SEED}", "+noise=0"]
    try:
        edges = chop_reference.closed_loop(folder, program, label, CHOPPED_BITS, arguments)
    except chop_reference.RecordError as error:
        raise ReadingError(str(error)) from None
    verdict = chop_reference.judge(edges)
    if verdict.failures:
        raise ReadingError(f"{label}: hall_logic differs from its reference: {verdict.messages[0]}")
    return chopped_field_mt(first_chopped(edges), values)


def model_figures(folder, parameter_file, values):
    program = compile_model(folder)
    # ngspice's transient has no device noise, so the model that it is
    # held against runs with its noise sources off
    model, printed = model_reading(folder, program, parameter_file, values, AGREEMENT_SEED,
                                   label="model_quiet", noise=False)
    print(f"model_mt = {model:.6f}")
    negative, _ = model_reading(folder, program, parameter_file, values, AGREEMENT_SEED,
                                field=-FIELD_MT, label="model_quiet_m100", noise=False)
    print(f"model_m100_mt = {negative:.6f}")
    plain_error = span_error_pct(model, negative)
    print(f"span_error_pct = {plain_error:.6f}")
    print(f"model_y1_peak_v = {float(printed['y1_peak_v']):.6g}")
    print(f"model_y2_peak_v = {float(printed['y2_peak_v']):.6g}")
    zero, _ = model_reading(folder, program, parameter_file, values, AGREEMENT_SEED,
                            field=0.0, label="model_quiet_zero", noise=False)
    print(f"model_zero_mt = {zero:.6f}")

    try:
        loop = chop_reference.compile_bench(folder)
    except chop_reference.RecordError as error:
        raise ReadingError(str(error)) from None
    chopped_positive = chopped_reading(folder, loop, parameter_file, values, FIELD_MT)
    chopped_negative = chopped_reading(folder, loop, parameter_file, values, -FIELD_MT)
    chopped_error = span_error_pct(chopped_positive, chopped_negative)
    print(f"model_chopped_p100_mt = {chopped_positive:.6f}")
    print(f"model_chopped_m100_mt = {chopped_negative:.6f}")
    print(f"chopped_span_error_pct = {chopped_error:.6f}")
    print(f"chopped_span_difference_pct = {chopped_error - plain_error:.6f}")

    readings = [model_reading(folder, program, parameter_file, values, seed)[0] for seed in RESOLUTION_SEEDS]
    print(f"resolution_mt = {statistics.stdev(readings):.6f}")
    return model


def write_parameters(folder, values):
    path = Path(folder) / "model_parameters.txt"
    block_runs.write_parameters(path, {"temp_c": float(os.environ["SIGNOFF_TEMP"]), **values})
    return path


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Model bench: block runs, model and transistor readings.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--no-transistors", action="store_true",
                        help="block runs and the model only, without the transistor reading")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder).resolve()

    try:
        values, extra, seconds = block_runs.measure(folder, Path(os.environ["SIGNOFF_HEADER"]),
                                                    Path(os.environ["SIGNOFF_NETLIST"]))
        block_runs.show(values, extra, seconds)
        print(f"ota1_gain_db = {20 * math.log10(values['ota1_gain']):.6f}")
        parameter_file = write_parameters(folder, values)

        model = model_figures(folder, parameter_file, values)

        if not arguments.no_transistors:
            transistor = transistor_reading(folder)
            print(f"agreement_mt = {abs(model - transistor):.6f}")
    except (ReadingError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
