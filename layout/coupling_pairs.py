#!/usr/bin/env python3
# ============================================================================
# coupling_pairs.py  matching nets of a drawn block's extraction
# ============================================================================
"""Print the capacitances of matching nets of an extraction side by side.

Each net of a pair is compared on its capacitance to every other net with
its twin's capacitance to that net's own mirror image, so sump to FBN
stands beside sumn to FBP, and topap to PHIA beside topbp to PHIB. Nets
without a twin (supplies, references, biases) are their own mirror. The
pairs are the first integrator's unless --block names another block.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------
SIDES = [("sump", "sumn"), ("OUTP", "OUTN"), ("FBP", "FBN"),
         ("xota_foldp", "xota_foldn"), ("xota_topp", "xota_topn"),
         ("xota_al_p", "xota_al_n"), ("xota_ar_p", "xota_ar_n"),
         ("xota_bl_p", "xota_bl_n"), ("xota_br_p", "xota_br_n"),
         ("topap", "topan"), ("topbp", "topbn"), ("botap", "botan"), ("botbp", "botbn"),
         ("INAP", "INAN"), ("INBP", "INBN"), ("SELAP", "SELAN"), ("SELBP", "SELBN")]
SETS = [("topap", "topbp"), ("topan", "topbn"), ("botap", "botbp"), ("botan", "botbn"),
        ("INAP", "INBP"), ("INAN", "INBN"), ("SELAP", "SELBP"), ("SELAN", "SELBN"),
        ("PHIA", "PHIB"), ("PHIAE", "PHIBE"),
        ("xota_al_p", "xota_bl_p"), ("xota_ar_p", "xota_br_p"),
        ("xota_al_n", "xota_bl_n"), ("xota_ar_n", "xota_br_n")]
GROUPS = {"P/N": SIDES, "A/B": SETS}

# the comparator's latch, its input pair and the twin qualifier stages
COMPARATOR_SIDES = [("outp", "outn"), ("dp", "dn"), ("INP", "INN"), ("outp_lo", "outn_lo"),
                    ("outp_lob", "outn_lob"), ("set_b", "outn_b")]
BLOCKS = {"integrator1": GROUPS, "comparator": {"P/N": COMPARATOR_SIDES}}
SUPPLIES = ["VSS", "VDD"]


class NetlistError(Exception):
    """A netlist that this script cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read(lines):
    """Capacitance in fF between each pair of nets, and every net named."""
    coupling = defaultdict(float)
    nets = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] in "*+." or words[0].startswith("$"):
            continue
        if words[0][0] not in "cC":
            nets.update(word for word in words[1:] if "=" not in word)
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor {words[0]} has no value")
        first, second, farads = words[1], words[2], value(words[3])
        nets.update((first, second))
        if first != second:
            coupling[first, second] += farads * 1e15
            coupling[second, first] += farads * 1e15
    if not coupling:
        raise NetlistError("no capacitors")
    return coupling, nets


def load(path, needed):
    """Capacitances of an extracted netlist, which must name every net of needed."""
    coupling, nets = read(Path(path).read_text().splitlines())
    missing = sorted(set(needed) - nets)
    if missing:
        raise NetlistError("no net " + ", ".join(missing))
    return coupling


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def rows(coupling, pair, group, groups=GROUPS):
    """(other net, its mirror, C first, C second) for every net either touches."""
    mirror = {}
    for one, other in groups[group]:
        mirror[one], mirror[other] = other, one
    first, second = pair
    others = set()
    for (net, other) in coupling:
        if net == first:
            others.add(other)
        elif net == second:
            others.add(mirror.get(other, other))
    others.discard(first)
    others.discard(second)
    table = []
    for other in others:
        twin = mirror.get(other, other)
        table.append((other, twin, coupling.get((first, other), 0.0), coupling.get((second, twin), 0.0)))
    total = (sum(farads for (net, _), farads in coupling.items() if net == first),
             sum(farads for (net, _), farads in coupling.items() if net == second))
    supplies = sorted((row for row in table if row[0] in SUPPLIES), key=lambda row: SUPPLIES.index(row[0]))
    signals = sorted((row for row in table if row[0] not in SUPPLIES), key=lambda row: (-abs(row[2] - row[3]), row[0]))
    return [("total", "total", *total)] + supplies + signals


def limit(row, bound, percent):
    return max(bound, percent / 100 * max(abs(row[2]), abs(row[3])))


def tables(coupling, bound=None, percent=0.0, only=None, groups=GROUPS):
    """Pair tables as (group, pair, rows), rows beyond the bound only if one is given."""
    result = []
    for group, pairs in groups.items():
        for pair in pairs:
            found = rows(coupling, pair, group, groups)
            if only:
                found = [row for row in found if row[0] in only or row[1] in only]
            if bound is not None:
                found = [row for row in found if row[0] != "total" and abs(row[2] - row[3]) > limit(row, bound, percent)]
            result.append((group, pair, found))
    return result


def worst(found, bound=0.0, percent=0.0):
    """The pair and row furthest beyond its limit, or None."""
    best = None
    for group, pair, table in found:
        for row in table:
            if row[0] == "total":
                continue
            excess = abs(row[2] - row[3]) - limit(row, bound, percent)
            key = (excess, abs(row[2] - row[3]), group, pair, row[0])
            if best is None or key > best[0]:
                best = (key, group, pair, row)
    return None if best is None else best[1:]


def name(row):
    return row[0] if row[0] == row[1] else f"{row[0]} / {row[1]}"


def report(found, bound=None, percent=0.0, groups=GROUPS):
    lines = []
    for group, pair, table in found:
        if not table:
            continue
        lines.append(f"{group}  {pair[0]} / {pair[1]}")
        lines.append(f"  {'to':<28}{pair[0]:>12}{pair[1]:>12}{'difference':>12}")
        for row in table:
            if max(abs(row[2]), abs(row[3])) < 0.005:
                continue
            lines.append(f"  {name(row):<28}{row[2]:12.2f}{row[3]:12.2f}{row[3] - row[2]:12.2f}")
        lines.append("")
    for group in groups:
        found_group = [entry for entry in found if entry[0] == group]
        pick = worst(found_group, bound or 0.0, percent)
        if pick is None:
            lines.append(f"worst {group}: none beyond the bound")
            continue
        _, pair, row = pick
        lines.append(f"worst {group}: {pair[0]} / {pair[1]} to {name(row)}, "
                     f"{row[2]:.2f} against {row[3]:.2f} fF")
    if bound is not None:
        count = sum(len(table) for _, _, table in found)
        lines.append(f"{count} rows beyond {bound:g} fF or {percent:g} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances of matching nets of an extraction, side by side (fF).")
    parser.add_argument("netlist", help="extracted netlist")
    parser.add_argument("--bound", type=float, help="print only rows whose difference exceeds this many fF")
    parser.add_argument("--percent", type=float, default=0.0, help="or this percentage of the larger value, if larger")
    parser.add_argument("--to", nargs="+", metavar="NET", help="rows of these nets only")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="integrator1", help="whose pairs to compare")
    arguments = parser.parse_args(argv)
    groups = BLOCKS[arguments.block]
    try:
        coupling = load(arguments.netlist, {net for pairs in groups.values() for pair in pairs for net in pair})
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"coupling_pairs: {error}", file=sys.stderr)
        return 1
    found = tables(coupling, arguments.bound, arguments.percent, arguments.to, groups)
    print(report(found, arguments.bound, arguments.percent, groups))
    return 0


if __name__ == "__main__":
    sys.exit(main())
