#!/usr/bin/env python3
# ============================================================================
# coupling_rings.py  the spin switch's four orientations' nets side by side
# ============================================================================
"""Print the capacitances of the spin switch's four orientations side by side.

Turning the plate by one terminal takes orientation A to B, B to C, C to D
and D to A, and with it H1 to H2, DRVA to DRVB and gatea to gateb. Each net
of a ring is compared on its capacitance to every other net with the next
net's capacitance to that net turned alike, so H1 to H2 stands beside H2 to
H3, and H1 to DRVC (its own drive-low gate) beside H2 to DRVD. Nets outside
every ring (supplies, PMIR, VBC) stay where they are.
"""

import argparse
import sys

from coupling_pairs import NetlistError, load

# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------
RINGS = [["H1", "H2", "H3", "H4"], ["DRVA", "DRVB", "DRVC", "DRVD"], ["gatea", "gateb", "gatec", "gated"],
         ["xgatea_drvb", "xgateb_drvb", "xgatec_drvb", "xgated_drvb"]]
SHOWN = ["H1", "DRVA", "gatea"]
SUPPLIES = ["VSS", "VDD"]


def turned(net, steps):
    for ring in RINGS:
        if net in ring:
            return ring[(ring.index(net) + steps) % len(ring)]
    return net


def rows(coupling, first):
    """(net as seen from first, [C of each turn]) for every net that any turn touches."""
    others = set()
    for (net, other) in coupling:
        for steps in range(4):
            if net == turned(first, steps):
                others.add(turned(other, -steps))
    others.discard(first)
    table = []
    for other in others:
        table.append((other, [coupling.get((turned(first, steps), turned(other, steps)), 0.0) for steps in range(4)]))
    total = [sum(farads for (net, _), farads in coupling.items() if net == turned(first, steps)) for steps in range(4)]
    supplies = sorted((row for row in table if row[0] in SUPPLIES), key=lambda row: SUPPLIES.index(row[0]))
    signals = sorted((row for row in table if row[0] not in SUPPLIES), key=lambda row: (-spread(row[1]), row[0]))
    return [("total", total)] + supplies + signals


def spread(values):
    return max(values) - min(values)


def report(coupling):
    lines = []
    worst = []
    for first in SHOWN:
        names = [turned(first, steps) for steps in range(4)]
        lines.append(f"{' / '.join(names)}")
        lines.append(f"  {'to, as seen from ' + first:<28}" + "".join(f"{name:>13}" for name in names) + f"{'spread':>10}")
        for other, values in rows(coupling, first):
            if max(abs(value) for value in values) < 0.005:
                continue
            lines.append(f"  {other:<28}" + "".join(f"{value:13.2f}" for value in values) + f"{spread(values):10.2f}")
            if other != "total":
                worst.append((spread(values), first, other, values))
        lines.append("")
    for first in SHOWN:
        pick = max((entry for entry in worst if entry[1] == first), default=None)
        if pick is not None:
            spread_ff, _, other, values = pick
            lines.append(f"worst {first} ring: to {other}, " + ", ".join(f"{value:.2f}" for value in values)
                         + f" fF (spread {spread_ff:.2f})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances of the spin switch's orientations side by side (fF).")
    parser.add_argument("netlist", help="extracted netlist")
    arguments = parser.parse_args(argv)
    try:
        coupling = load(arguments.netlist, {net for ring in RINGS for net in ring})
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"coupling_rings: {error}", file=sys.stderr)
        return 1
    print(report(coupling))
    return 0


if __name__ == "__main__":
    sys.exit(main())
