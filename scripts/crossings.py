#!/usr/bin/env python3
# ============================================================================
# crossings.py  channel and block benches at the vertices of the ranges
# ============================================================================

import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

VERTICES = [f"{process}_{vdd}_{temp}_rc_{level}"
            for process in ("ss", "ff") for vdd in ("1v62", "1v98")
            for temp in ("cold", "hot") for level in ("high", "low")]
# slow and cold, and fast and hot with low supply, passives both ways
BLOCK_CORNERS = ["ss_1v98_cold_rc_high", "ss_1v98_cold_rc_low",
                 "ff_1v62_hot_rc_low", "ff_1v62_hot_rc_high"]
BLOCK_BENCHES = ["phase_timing", "comparator_decision", "ota1_noise", "ota1_loop", "ota2_loop"]

SPAN_FIGURES = [("reading_p100_mt", "+100 mT (mT)"), ("reading_m100_mt", "-100 mT (mT)"),
                ("span_error_pct", "span error (%)"), ("iplate_a_ma", "plate (mA)"),
                ("mirror_vsd_a_v", "mirror Vsd (V)"), ("power_mw", "power (mW)"),
                ("p100_cpu_s", "CPU of +100 mT (s)")]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


FAILURE = re.compile(r"invalid reading|no loop gain|^\s*error\b|traceback", re.IGNORECASE)


def figures_of(folder):
    """Every "name = number" line that the deck and its post printed in folder."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1).lower()] = match.group(2)
    return found


def run(bench, corners, cores, simulate=True):
    """Figures of bench at each corner, or the reason it gave none."""
    folder = OUT / bench
    if simulate:
        command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners),
                   "-j", str(cores), "--out", str(folder)]
        subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    results = {}
    for corner in corners:
        where = folder / "spec" / bench / corner
        post = where / "post.log"
        failed = []
        for log in (where / "run.log", post):
            if log.exists():
                failed += [line.strip() for line in log.read_text(errors="replace").splitlines()
                           if FAILURE.search(line)]
        found = figures_of(where)
        if failed or not found:
            results[corner] = failed[-1] if failed else "no figures"
        else:
            results[corner] = found
    return results


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def span_table(results):
    rows = []
    for corner in VERTICES:
        figures = results[corner]
        if isinstance(figures, str):
            rows.append([corner] + ["-"] * len(SPAN_FIGURES) + [figures])
            continue
        values = [figures.get(name, "-") for name, _ in SPAN_FIGURES]
        error = float(figures["span_error_pct"])
        rows.append([corner] + values + ["valid" + ("" if abs(error) <= 2 else ", span outside 2 %")])
    return rst_table(["corner"] + [label for _, label in SPAN_FIGURES] + ["result"], rows)


def block_table(results):
    names = []
    for figures in results.values():
        if not isinstance(figures, str):
            names += [name for name in figures if name not in names and not re.match(r"(tone|end)\d|shift_s", name)]
    rows = [[name] + [results[corner].get(name, "-") if not isinstance(results[corner], str) else "failed"
                      for corner in BLOCK_CORNERS] for name in names]
    failures = [f"{corner}: {figures}" for corner, figures in results.items() if isinstance(figures, str)]
    text = rst_table(["figure"] + BLOCK_CORNERS, rows) if rows else "No corner gave figures."
    return text + ("\n\nFailed: " + "; ".join(failures) if failures else "")


def run_stamp(out, tables_only, kind):
    """The commit and date of a run outside CI: written to out/stamp.txt when
    the run starts, read back when only the tables are written; None, with
    the reason printed, when there is no earlier run to read."""
    stamp_file = out / "stamp.txt"
    if tables_only:
        if not stamp_file.exists():
            print(f"no {stamp_file}: the run folders hold no {kind} run", file=sys.stderr)
            return None
        return stamp_file.read_text().strip()
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = f"{revision}{' with uncommitted changes' if dirty else ''}, {datetime.date.today():%Y-%m-%d}"
    out.mkdir(parents=True, exist_ok=True)
    stamp_file.write_text(stamp + "\n")
    return stamp


def main(argv=None):
    parser = argparse.ArgumentParser(description="Span and block benches at the vertices of the specification's ranges.")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("CORES", "8")))
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--tables-only", action="store_true",
                        help="write the tables from the run folders of an earlier run")
    arguments = parser.parse_args(argv)

    stamp = run_stamp(OUT, arguments.tables_only, "crossing")
    if stamp is None:
        return 1

    sections = [""".. Generated by scripts/crossings.py (make crossings). Edit the script, not this file.

The runs were made outside CI at commit {stamp}. Each figure is from
``signoff sim {config}`` at the corner named, with the first integrator
extracted.

4.1 Channel span at the vertices
--------------------------------

The span bench ran at the eight vertices of process, supply and
temperature, with resistors and capacitors at the extreme that matches the
process and at the opposite one. A failed reading names its reason.

""".format(stamp=stamp, config=CONFIG)]
    simulate = not arguments.tables_only
    sections.append(span_table(run("span", VERTICES, arguments.cores, simulate)))

    for number, bench in enumerate(BLOCK_BENCHES, start=2):
        title = f"4.{number} Bench {bench} at the block crossings"
        sections.append(f"\n\n{title}\n{'-' * len(title)}\n\n"
                        f"The bench {bench} ran at slow and cold with high supply and at fast and hot with low "
                        f"supply, with the passives both ways.\n\n")
        sections.append(block_table(run(bench, BLOCK_CORNERS, arguments.cores, simulate)))

    Path(arguments.output).write_text("".join(sections) + "\n")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
