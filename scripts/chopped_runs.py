#!/usr/bin/env python3
# ============================================================================
# chopped_runs.py  chopped readings over seeds and corners
# ============================================================================

import argparse
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import FIGURE, rst_table, run_stamp  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/chopped.toml"
OUT = ROOT / "build" / "chopped"

# group: corners, seeds at each, --at settings
GROUPS = {
    "tt": ("tt", 6, ["offset=1m,5m"]),
    "extremes": ("ss_cold,ff_hot", 3, ["offset=1m,5m"]),
    "span": ("tt", 0, ["offset=0", "field=100,-100"]),
}
CORNERS = ["tt", "ss_cold", "ff_hot"]
OFFSETS = ["1m", "5m"]
GOAL_UT = 10.0
SPAN_AGREEMENT_PCT = 0.05

FAILURE = re.compile(r"invalid reading|^\s*error\b|traceback", re.IGNORECASE)
FOLDER = re.compile(r"^(?P<corner>tt|ss_cold|ff_hot)(?P<settings>(?:_(?!sample_)[a-z]+_[-0-9.m]+)*)"
                    r"(?:_sample_(?P<seed>\d+))?$")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def simulate(group, cores):
    corners, samples, settings = GROUPS[group]
    command = ["signoff", "sim", CONFIG, "chopped", "--corner", corners, "--samples", str(samples),
               "-j", str(cores), "--out", str(OUT / group)]
    for setting in settings:
        command += ["--at", setting]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figures_of(folder):
    """Every 'name = number' line of a run, or the reason it gave none."""
    found, failed = {}, []
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1).lower()] = float(match.group(2))
                elif FAILURE.search(line):
                    failed.append(line.strip())
    if failed or "chopped_mt" not in found:
        return failed[-1] if failed else "no chopped reading"
    return found


def collect(group):
    """Runs of one group by corner, settings and seed (0 for the run without mismatch)."""
    runs = {}
    base = OUT / group / "spec" / "chopped"
    if not base.is_dir():
        return runs
    for folder in sorted(base.iterdir()):
        key = run_key(folder.name)
        if key:
            runs[key] = figures_of(folder)
    return runs


def run_key(name):
    """(corner, offset, field, seed) of a run folder's name, seed 0 without
    mismatch; a field as "100" or "-100" however signoff wrote it."""
    match = FOLDER.match(name)
    if not match:
        return None
    settings = dict(re.findall(r"_([a-z]+)_([-0-9.m]+)", match.group("settings")))
    field = settings.get("field")
    if field is not None:
        field = f"{float(field):g}"
    return match.group("corner"), settings.get("offset"), field, int(match.group("seed") or 0)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def summary_rows(runs):
    rows = []
    for corner in CORNERS:
        for offset in OFFSETS:
            chosen = {seed: figures for (where, plate, _, seed), figures in runs.items()
                      if where == corner and plate == offset}
            seeds = {seed: figures for seed, figures in chosen.items() if seed and not isinstance(figures, str)}
            failed = [seed for seed, figures in chosen.items() if isinstance(figures, str)]
            nominal = chosen.get(0)
            nominal_ut = f"{nominal['chopped_mt'] * 1e3:.2f}" if isinstance(nominal, dict) else "failed"
            if len(seeds) < 2:
                rows.append([corner, offset.replace("m", " mV"), len(seeds), nominal_ut] + ["-"] * 5
                            + [f"failed seeds {failed}" if failed else "not run"])
                continue
            plain = [figures["conversion_low_mt"] * 1e3 for figures in seeds.values()]
            residual = [figures["chopped_mt"] * 1e3 for figures in seeds.values()]
            mean, sigma = statistics.mean(residual), statistics.stdev(residual)
            bound = abs(mean) + 3 * sigma
            verdict = "goal met" if bound <= GOAL_UT else "goal missed"
            if offset != "1m":
                verdict = "reported"
            if failed:
                verdict += f", failed seeds {failed}"
            rows.append([corner, offset.replace("m", " mV"), len(seeds), nominal_ut,
                         f"{statistics.mean(plain):.1f}", f"{statistics.stdev(plain):.1f}",
                         f"{mean:.2f}", f"{sigma:.2f}", f"{bound:.2f}", verdict])
    return rows


def seed_rows(runs):
    rows = []
    for (corner, offset, field, seed), figures in sorted(runs.items(), key=lambda item: (
            CORNERS.index(item[0][0]), str(item[0][1]), str(item[0][2]), item[0][3])):
        label = [corner, (offset or "0").replace("m", " mV"), field or "0", seed or "none"]
        if isinstance(figures, str):
            rows.append(label + ["-"] * 5 + [figures])
            continue
        rows.append(label + [f"{figures['conversion_low_mt']:.4f}", f"{figures['conversion_high_mt']:.4f}",
                             f"{figures['removed_offset_mt']:.4f}", f"{figures['chopped_mt'] * 1e3:.2f}",
                             f"{figures.get('chopped_cpu_s', float('nan')):.0f}", "valid"])
    return rows


def span_text(runs):
    readings = {field: figures for (_, _, field, _), figures in runs.items()}
    positive, negative = readings.get("100"), readings.get("-100")
    if not isinstance(positive, dict) or not isinstance(negative, dict):
        return f"The chopped readings at +-100 mT gave no span: {positive!r}, {negative!r}."
    plain = (positive["conversion_low_mt"] - negative["conversion_low_mt"]) / 2
    chopped = (positive["chopped_mt"] - negative["chopped_mt"]) / 2
    difference = (chopped / 100 - 1) * 100 - (plain / 100 - 1) * 100
    verdict = "within" if abs(difference) <= SPAN_AGREEMENT_PCT else "outside"
    return (f"At tt without mismatch and plate offset, the conversions with CHOP low read {positive['conversion_low_mt']:.4f} "
            f"and {negative['conversion_low_mt']:.4f} mT at +100 and -100 mT, a plain span error of "
            f"{(plain / 100 - 1) * 100:.4f} %. The chopped readings were {positive['chopped_mt']:.4f} and "
            f"{negative['chopped_mt']:.4f} mT, a chopped span error of {(chopped / 100 - 1) * 100:.4f} %. "
            f"The two spans differ by {difference:.4f} %, {verdict} the {SPAN_AGREEMENT_PCT} % that the "
            f"chopped mode must hold.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chopped readings over seeds and corners, outside CI.")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES", "8")))
    parser.add_argument("--output", default=str(ROOT / "doc" / "chopped.rst"))
    parser.add_argument("--tables-only", action="store_true",
                        help="write the tables from the run folders of an earlier run")
    arguments = parser.parse_args(argv)

    stamp = run_stamp(OUT, arguments.tables_only, "chopped")
    if stamp is None:
        return 1
    if not arguments.tables_only:
        for group in GROUPS:
            simulate(group, arguments.cores)

    zero = {**collect("tt"), **collect("extremes")}
    text = f""".. Generated by scripts/chopped_runs.py (make chopped). Edit the script, not this file.

The runs were made outside CI at commit {stamp}, each by ``signoff sim
{CONFIG} chopped`` with the first integrator extracted and the channel
logic running in Icarus inside ngspice. Each run takes a conversion with
CHOP low over bits 128 to 511, which is the plain reading of the same seed,
and one with CHOP high over bits 512 to 895.

The first table gives the statistics over the seeds of each corner and
plate offset, in uT, at zero field. The goal of {GOAL_UT:g} uT holds the
chopped residual, its mean in magnitude plus three standard deviations, at
1 mV of plate offset. "none" is the run without mismatch.

{rst_table(["corner", "offset", "seeds", "none (uT)", "plain mean", "plain sigma",
            "chopped mean", "chopped sigma", "mean + 3 sigma", "result"], summary_rows(zero))}

The second table gives every run: the conversions with CHOP low and high
and the offset that chopping removed in mT, the chopped residual in uT and
the CPU time of the run in seconds. A run that gave no reading names its
reason.

{rst_table(["corner", "offset", "field", "seed", "CHOP low (mT)", "CHOP high (mT)", "removed (mT)",
            "chopped (uT)", "CPU (s)", "result"], seed_rows({**zero, **collect("span")}))}

{span_text(collect("span"))}
"""
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
