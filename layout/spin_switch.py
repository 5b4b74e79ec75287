#!/usr/bin/env python3
# ============================================================================
# spin_switch.py  layout of the plate's spinning switch on sky130
# ============================================================================

import sys

from kit import (BAND_OFFSET, SD, TRACK, TRACK_PITCH, Row, Tracks, band_height, box, connect, join, label, row_width,
                 start, wire, write)


# ============================================================================
# Floorplan
# ============================================================================
# Units of two fingers about one drain, numbered by terminal. In each order
# the four devices share one centroid, and every two terminals are
# neighbours equally often, six times in the cascodes and twice in the
# switches, which no mirrored order such as 1234..4321 can give. Terminal 4
# takes both ends, next to the dummies.
CASCODE_UNITS = [int(unit) for unit in "4211324134233432413214142312231421213434"]
SWITCH_UNITS = [int(unit) for unit in "4231241133432214"]

LETTERS = "abcd"
CASCODE_GATE = {1: "gatea", 2: "gateb", 3: "gatec", 4: "gated"}
# orientation A pulls H3 low, B H4, C H1 and D H2
SWITCH_GATE = {1: "DRVC", 2: "DRVD", 3: "DRVA", 4: "DRVB"}

CASCODE_WIDTH = 20.0
CASCODE_LENGTH = 0.35
SWITCH_WIDTH = 6.0
SWITCH_LENGTH = 0.15
DUMMIES = 2

# ----------------------------------------------------------------------------
# Gate drivers
# ----------------------------------------------------------------------------
# One copy for each cascode, each the same islands shifted by COPY_PITCH.
# The gaps make a copy of the n row as wide as one of the p row.
COPY_PITCH = 8.35
DRIVER_GAP_N = 1.85
DRIVER_GAP_P = 1.05

# ----------------------------------------------------------------------------
# Track orders
# ----------------------------------------------------------------------------
# Nearest the row first. A list is one track cut into pieces: the arrays' net
# over the arrays, then the drivers' nets over the drivers, one piece a copy
# where each copy has its own. Every terminal track lies between two supply
# tracks, so all four have the same neighbours.
SWITCH_GATES = ["VSS", "DRVA", "VSS", "DRVB", "VSS", "DRVC", "VSS", "DRVD", "VSS"]
SWITCH_NETS = ["VSS", ["H1", "drvb"], "VSS", ["H2", "gate"], "VSS", ["H3", "VBC"], "VSS", ["H4"], "VSS"]
CASCODE_NETS = ["VDD", ["PMIR", "drvb"], "VDD", ["H1", "gate"], "VDD", ["H2", "VBC"], "VDD", ["H3"], "VDD", ["H4"],
                "VDD"]
CASCODE_GATES = ["VDD", "gatea", "VDD", "gateb", "VDD", "gatec", "VDD", "gated", "VDD", [None, "DRV"],
                 [None, "drvb"]]

# nets that each driver copy has for itself
OWN = {"DRV": lambda letter: "DRV" + letter.upper(), "drvb": lambda letter: "drvb" + letter,
       "gate": lambda letter: "gate" + letter}


def array(units, width, length, gate_of, source, dummy):
    """Islands of two-finger units about their drains, with DUMMIES fingers wholly on dummy at each end.

    Dummies on the units' source share their diffusion. Others stand apart,
    since a dummy finger beside a source strip would be an off device
    between the source and the dummy net, which LVS keeps.
    """
    gates = [gate_of[unit] for unit in units for _ in range(2)]
    strips = [source]
    for unit in units:
        strips += [f"H{unit}", source]
    if dummy == source:
        return [(width, length, [dummy] * DUMMIES + gates + [dummy] * DUMMIES,
                 [dummy] * DUMMIES + strips + [dummy] * DUMMIES)]
    end = (width, length, [dummy] * DUMMIES, [dummy] * (DUMMIES + 1))
    return [end, (width, length, gates, strips), end]


def driver_copies(letters, kind):
    """The islands of every gate driver copy, in the order of the copies."""
    islands = []
    for letter in letters:
        drive, inverted, gate = f"DRV{letter.upper()}", f"drvb{letter}", f"gate{letter}"
        if kind == "n":
            islands += [(1, 0.15, [drive], [inverted, "VSS"]), (4, 0.15, [drive], [gate, "VBC"])]
        else:
            islands += [(2, 0.15, [drive], [inverted, "VDD"]), (4, 0.15, [drive], [gate, "VDD"]),
                        (4, 0.35, [inverted], [gate, "VBC"])]
    return islands


def island_starts(x, islands, gap, tap_every):
    """x of each island as Row places it, with a column of ties before every tap_every islands."""
    starts, cursor = [], x + 0.5 + gap
    for index, (_, length, gates, _) in enumerate(islands):
        if tap_every and index and index % tap_every == 0:
            cursor += 0.5 + gap
        starts.append(cursor)
        cursor += len(gates) * (length + SD) + SD + gap
    return starts


def lvt(x, edge, width, length, count):
    box("lvtn", x - 0.18, edge - 0.18, x + count * (length + SD) + SD + 0.18, edge + width + 0.18)


def pieces_band(row, items, gates, full, array_span, copy_spans):
    """met2 tracks beside a row as Row.band draws them, some cut into pieces.

    A list item holds the net over the arrays first, then either a net that
    each driver copy carries as its own or one net over every copy. Every
    jog runs to the far track.
    """
    toward = (1 if row.up else -1) * (1 if gates else -1)
    start_y = (row.far if gates else row.edge) + toward * (BAND_OFFSET + TRACK / 2)
    tracks = Tracks()
    for index, item in enumerate(items):
        y = start_y + toward * index * TRACK_PITCH
        if not isinstance(item, list):
            wire("met2", full[0], y, full[1], y, TRACK)
            tracks.add(item, y)
            continue
        pieces = [] if item[0] is None else [(item[0], *array_span)]
        for shared in item[1:]:
            if shared in OWN:
                pieces += [(OWN[shared](letter), x1, x2) for letter, x1, x2 in copy_spans]
            else:
                pieces.append((shared, copy_spans[0][1], copy_spans[-1][2]))
        for net, x1, x2 in pieces:
            wire("met2", x1, y, x2, y, TRACK)
            tracks.add(net, y)
    tracks.ends = (start_y, y)
    connect(row.pins, tracks, toward)
    return tracks, y + toward * (TRACK_PITCH - TRACK / 2)


def build():
    cascodes = array(CASCODE_UNITS, CASCODE_WIDTH, CASCODE_LENGTH, CASCODE_GATE, "PMIR", "VDD")
    switches = array(SWITCH_UNITS, SWITCH_WIDTH, SWITCH_LENGTH, SWITCH_GATE, "VSS", "VSS")
    # a margin on the left for the terminal straps
    cascode_x = 12.0
    cascode_right = cascode_x + row_width(cascodes)
    centre = (cascode_x + cascode_right) / 2
    switch_x = centre - row_width(switches) / 2
    driver_x = cascode_right + 0.75
    right = driver_x + 4 * COPY_PITCH + 6.0
    full = (0.0, right)
    array_span = (1.0, cascode_right - 1.2)
    copy_spans = [(letter, driver_x + index * COPY_PITCH + 1.0, driver_x + (index + 1) * COPY_PITCH - 0.3)
                  for index, letter in enumerate(LETTERS)]

    # ------------------------------------------------------------------------
    # Drive-low switches and the n half of the drivers
    # ------------------------------------------------------------------------
    edge = band_height(SWITCH_GATES) + 0.55 + SWITCH_WIDTH
    switch_row = Row(switch_x, edge, "n", switches, up=False)
    islands = driver_copies(LETTERS, "n")
    driver_n = Row(driver_x, edge, "n", islands, up=False, gap=DRIVER_GAP_N, tap_every=2)
    switch_row.pins += driver_n.pins
    switch_gates, _ = pieces_band(switch_row, SWITCH_GATES, True, full, array_span, copy_spans)
    switch_tracks, cursor = pieces_band(switch_row, SWITCH_NETS, False, full, array_span, copy_spans)

    # ------------------------------------------------------------------------
    # Switched cascodes and the p half of the drivers
    # ------------------------------------------------------------------------
    edge = cursor + 0.5 + band_height(CASCODE_NETS)
    cascode_row = Row(cascode_x, edge, "p", cascodes, up=True, ring=True)
    for x, island in zip(island_starts(cascode_x, cascodes, 1.0, None), cascodes):
        lvt(x, edge, island[0], island[1], len(island[2]))
    islands = driver_copies(LETTERS, "p")
    driver_p = Row(driver_x, edge, "p", islands, up=True, gap=DRIVER_GAP_P, tap_every=3)
    # the transmission gates' pfets are lvt, the rest of the p drivers not
    for x, island in zip(island_starts(driver_x, islands, DRIVER_GAP_P, 3), islands):
        if island[1] == 0.35:
            lvt(x, edge, island[0], island[1], 1)
    cascode_row.pins += driver_p.pins
    cascode_tracks, _ = pieces_band(cascode_row, CASCODE_NETS, False, full, array_span, copy_spans)
    cascode_gates, _ = pieces_band(cascode_row, CASCODE_GATES, True, full, array_span, copy_spans)

    # ------------------------------------------------------------------------
    # Straps
    # ------------------------------------------------------------------------
    # terminals in the left margin, each between two grounded straps
    middle = [switch_tracks, cascode_tracks]
    for index, net in enumerate(["VSS", "H1", "VSS", "H2", "VSS", "H3", "VSS", "H4", "VSS"]):
        x = cascode_x - 1.4 - 1.1 * index
        join(x, net, [switch_gates] + middle if net == "VSS" else middle)
    join(0.6, "VDD", [cascode_tracks, cascode_gates])

    # each driver copy alike, its drive and cascode gate between two straps
    # of its own, so that the first copy has the same neighbours as the rest
    for index, letter in enumerate(LETTERS):
        x = driver_x + index * COPY_PITCH
        join(x + 1.4, f"drvb{letter}", middle + [cascode_gates])
        join(x + 2.9, f"DRV{letter.upper()}", [switch_gates, cascode_gates])
        join(x + 4.4, f"gate{letter}", middle + [cascode_gates])
        join(x + 5.9, "VBC", middle)

    join(right - 2.6, "VSS", [switch_gates] + middle)
    join(right - 1.2, "VDD", [cascode_tracks, cascode_gates])

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net, tracks in (("DRVA", switch_gates), ("DRVB", switch_gates), ("DRVC", switch_gates),
                        ("DRVD", switch_gates), ("VSS", switch_gates), ("H1", switch_tracks), ("H2", switch_tracks),
                        ("H3", switch_tracks), ("H4", switch_tracks), ("PMIR", cascode_tracks),
                        ("VDD", cascode_tracks)):
        label("met2", net, 1.5, tracks[net])
    label("met2", "VBC", copy_spans[0][1] + 0.5, switch_tracks["VBC"])


def main():
    start("spin_switch")
    build()
    write("spin_switch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
