#!/usr/bin/env python3
# ============================================================================
# plate_bias_pairs.py  matching nets of the plate-bias mirror's extraction
# ============================================================================
"""Print the capacitances of the mirror's reference and output nets side by side.

The output device has ten times the reference's fingers, so each capacitance
of the output net is also given divided by that ratio, beside the
reference's own.
"""

import argparse
import sys

from coupling_pairs import NetlistError, load

# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------
# reference net, output net, fingers of the output for each of the reference
PAIRS = [("refc", "PMIR", 10)]
SUPPLIES = ["VSS", "VDD"]


def rows(coupling, pair):
    """(other net, C reference, C output, C output over the ratio) for every net either touches."""
    reference, output, ratio = pair
    others = {other for net, other in coupling if net in (reference, output)} - {reference, output}
    table = []
    for other in others:
        near, far = coupling.get((reference, other), 0.0), coupling.get((output, other), 0.0)
        table.append((other, near, far, far / ratio))
    total = [sum(farads for (net, _), farads in coupling.items() if net == name) for name in (reference, output)]
    supplies = sorted((row for row in table if row[0] in SUPPLIES), key=lambda row: SUPPLIES.index(row[0]))
    signals = sorted((row for row in table if row[0] not in SUPPLIES), key=lambda row: -abs(row[3] - row[1]))
    return [("total", total[0], total[1], total[1] / ratio)] + supplies + signals


def report(coupling):
    lines = []
    for pair in PAIRS:
        reference, output, ratio = pair
        scaled = f"{output}/{ratio}"
        lines.append(f"{reference} / {output}")
        lines.append(f"  {'to':<12}{reference:>12}{output:>12}{scaled:>12}{'difference':>12}")
        for other, near, far, share in rows(coupling, pair):
            if max(near, far) < 0.005:
                continue
            lines.append(f"  {other:<12}{near:12.2f}{far:12.2f}{share:12.2f}{share - near:12.2f}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances of the mirror's matching nets, side by side (fF).")
    parser.add_argument("netlist", help="extracted netlist")
    arguments = parser.parse_args(argv)
    try:
        coupling = load(arguments.netlist, {net for pair in PAIRS for net in pair[:2]})
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"plate_bias_pairs: {error}", file=sys.stderr)
        return 1
    print(report(coupling))
    return 0


if __name__ == "__main__":
    sys.exit(main())
