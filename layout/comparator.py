#!/usr/bin/env python3
# ============================================================================
# comparator.py  layout of the StrongARM comparator on sky130
# ============================================================================

import sys

from kit import STRAP, STRIP, Row, flipped, label, rename, row_width, start, via, wire, write

CENTRE = 60.0
ROW_GAP = 0.7       # between the rows of one line, so that their wells merge
WELL_GAP = 1.5      # between an NMOS and a PMOS row of one line
STRAP_PITCH = 1.5
TRACK_PITCH = 0.6   # narrow tracks, so that the latch straps stay short
CORE_REACH = 2.5    # pins further out take a latch node's outer track
OFFSET = 0.4        # from a row to its first track
WIRE = 0.32         # every track, as wide as a via's pad
LATCH_WIDTH = 0.3   # the latch node straps, on met4

# names in the mirror image: the N side of the P side
SIDE_N = {"outp": "outn", "dp": "dn", "INP": "INN", "set_b": "outn_b", "outp_lo": "outn_lo",
          "outp_lob": "outn_lob", "clrq": "VSS"}

# ============================================================================
# Devices
# ============================================================================
# Each line is its core island on the middle, then segments outward on the
# left, each (islands, lvt) or (islands, lvt, kind) for rows of the other
# kind, and their mirror image renamed on the right.
# The cores of the two PMOS lines and of the two NMOS lines are each other's
# mirror images, so every pair is a cross quad: common centroid, with the
# N side the mirror image of the P side.
CORE_R = (1.5, 0.35, ["outn", "INN", "INP", "outp"], ["outp", "dp", "tail", "dn", "outn"])
CORE_L = (1.5, 0.35, ["outp", "INP", "INN", "outn"], ["outn", "dn", "tail", "dp", "outp"])
LATCH_N = (0.5, 0.15, ["outp", "outn"], ["outn", "VSS", "outp"])
LATCH_R = (0.5, 0.15, ["outn", "outp"], ["outp", "VSS", "outn"])

LINES = [
    # store and outputs
    {"kind": "p", "core": ([(2.0, 0.15, ["held", "QB"], ["QB", "VDD", "Q"]), (2.0, 1.0, ["held"], ["VDD", "VDD"]),
                            (2.0, 0.25, ["set_b"], ["held", "setq"]), (3.0, 0.15, ["outn_lob"], ["setq", "VDD"]),
                            (0.84, 0.15, ["outn_b"], ["clear", "VDD"])], False),
     "segments": [],
     "strips": ["VDD", "held", "setq", "clear", "QB", "Q"],
     "gates": ["held", "QB", "set_b", "outn_lob", "outn_b"]},
    {"kind": "n", "core": ([(1.0, 0.15, ["held", "QB"], ["QB", "VSS", "Q"]), (2.0, 1.0, ["held"], ["VSS", "VSS"]),
                            (1.0, 0.25, ["clear"], ["held", "clrq"]), (0.42, 0.15, ["outn_b"], ["clear", "VSS"])],
                           False),
     "segments": [],
     "strips": ["VSS", "held", "clrq", "clear", "QB", "Q"],
     "gates": ["held", "QB", "clear", "outn_b"]},

    # qualifiers, set buffers and the store's clear qualifier, with their twins; the
    # buffers' latch node track lies nearest the row, as their gate jogs are the
    # longest of the line
    {"kind": "n", "core": (LATCH_R, False),
     "segments": [([(1.0, 0.15, ["outp"], ["outp_lo", "VSS"])], True),
                  ([(1.5, 0.15, ["outp_lo"], ["clrq", "VSS"]), (0.42, 0.15, ["outp_lo"], ["outp_lob", "VSS"]),
                    (0.42, 0.5, ["outp"], ["set_b", "VSS"])], False),
                  ([(0.84, 0.15, ["outp_lo"], ["outp_lob", "VDD"]), (0.42, 0.5, ["outp"], ["outp_lo", "VDD"]),
                    (2.0, 0.15, ["outp"], ["set_b", "VDD"])], False, "p")],
     "strips": ["VSS", "outp", "outn", "VSS", ("outp_lo", "outn_lo"), "VSS", ("outp_lob", "outn_lob"),
                ("set_b", "outn_b"), "VSS", ("clrq", "VSS"), "VDD"],
     "gates": [("outp", "outn"), "VSS", "outn", "outp", "VSS", ("outp_lo", "outn_lo")]},

    # the other halves of the PMOS cross quads
    {"kind": "p", "core": (CORE_L, True),
     "segments": [],
     "strips": ["VDD", "outn", "outp", "VDD", "dn", "dp", "VDD", "tail"],
     "gates": ["VDD", "outp", "outn", "VDD", "INN", "INP", "VDD"]},

    # input pair and PMOS latch, half the tail and of the strobe inverter
    {"kind": "p", "core": (CORE_R, True),
     "segments": [([(1.5, 0.15, ["STROBE"], ["strobe_b", "VDD"]), (1.0, 0.15, ["strobe_b"], ["VDD", "tail"])], False)],
     "strips": ["VDD", "outp", "outn", "VDD", "dp", "dn", "VDD", "tail", "strobe_b"],
     "gates": ["VDD", "outn", "outp", "VDD", "INP", "INN", "VDD", "strobe_b", "STROBE"]},

    # resets and half the strobe inverter
    {"kind": "n", "core": (LATCH_N, False),
     "segments": [([(0.75, 0.15, ["STROBE"], ["strobe_b", "VSS"]),
                    (0.5, 0.15, ["strobe_b", "strobe_b"], ["dp", "VSS", "outp"])], False)],
     "strips": [("outp", "outn"), ("dp", "dn"), "VSS", "outp", "outn", "VSS", "strobe_b"],
     "gates": ["VSS", "outn", "outp", "VSS", "strobe_b", "STROBE"]},
]

# ----------------------------------------------------------------------------
# Straps
# ----------------------------------------------------------------------------
# Offsets from the middle, the P side's on the left and its twin at the
# mirror offset. The latch nodes join on the middle, the rest further out
# over the side rows, with supply straps between the qualifier nodes.
INNER = [("outp", "outn", 1.25), ("dp", "dn", 2.5), ("INP", "INN", 3.75), ("strobe_b", "strobe_b", 5.0),
         ("STROBE", "STROBE", 6.25)]
MIDDLE = [("tail", 0.0), ("held", -2.25), ("QB", -0.75), ("Q", 0.75), ("clear", 2.25)]
OUTER = [("outp_lo", "outn_lo"), ("VSS", "VSS"), ("outp_lob", "outn_lob"), ("VDD", "VDD"), ("set_b", "outn_b"),
         ("VSS", "VSS"), ("clrq", "VSS")]


def as_islands(core):
    islands, lvt = core
    return (islands if isinstance(islands, list) else [islands]), lvt


def draw(line, edge):
    """The rows of one line, with every pin on the one whose gate heads reach furthest.

    A segment of the other kind keeps a wider gap, clear of the well.
    """
    islands, lvt = as_islands(line["core"])
    width = row_width(islands)
    rows = [Row(CENTRE - width / 2, edge, line["kind"], islands, lvt=lvt)]
    left, right = CENTRE - width / 2, CENTRE + width / 2
    for segment, lvt, *other in line["segments"]:
        kind = other[0] if other else line["kind"]
        gap = ROW_GAP if kind == line["kind"] else WELL_GAP
        width = row_width(segment)
        left, right = left - gap, right + gap
        rows.append(Row(left - width, edge, kind, segment, lvt=lvt))
        rows.append(Row(right, edge, kind, flipped(rename(segment, SIDE_N)), lvt=lvt))
        left, right = left - width, right + width
    first = max(rows, key=lambda row: row.far)
    first.pins = [pin for row in rows for pin in row.pins]
    return first


class Band:
    """The met2 tracks of one band, each (net, y, x1, x2)."""

    def __init__(self, segments):
        self.segments = segments


def band(row, order, gates, straps):
    """met2 tracks beside a row, nearest first, on the head side if gates.

    Each track runs only across its own pins and the straps of its net, and
    a net of a pair on tracks of their own runs as far as its twin mirrored,
    so both see the same neighbours. Nets of the two sides share a track. A
    supply named again is a shield between its straps, and a latch node
    named both alone and in a pair takes the pins beyond the core island on
    the pair's track, so that its own track stays short. Each jog stops at
    its own track. Returns the band and the far edge of its last track.
    """
    toward = 1 if gates else -1
    start = (row.far if gates else row.edge) + toward * (OFFSET + WIRE / 2)
    lanes, outer, shields, mirrors = {}, {}, [], []
    for index, item in enumerate(order):
        y = start + toward * index * TRACK_PITCH
        for net in item if isinstance(item, tuple) else (item,):
            if net in ("VDD", "VSS") and net in lanes and isinstance(item, tuple):
                mirrors.append((net, y, item[0]))
            elif net in ("VDD", "VSS") and net in lanes:
                shields.append((net, y))
            elif net in lanes and isinstance(item, tuple):
                outer[net] = y
            elif net in lanes:
                outer[net], lanes[net] = lanes[net], y
            else:
                lanes[net] = y
    points = {(net, y): list(straps.get(net, ())) for net, y in list(lanes.items()) + list(outer.items())}
    for pin in row.pins:
        if pin.toward == toward and pin.net in lanes:
            y = outer[pin.net] if pin.net in outer and abs(pin.x - CENTRE) > CORE_REACH else lanes[pin.net]
            wire("met1", pin.x, pin.y, pin.x, y + toward * 0.16, STRIP)
            via(pin.x, y, "met1", "met2")
            points[pin.net, y].append(pin.x)
    twins = {**SIDE_N, **{twin: net for net, twin in SIDE_N.items()}}
    segments = []
    for (net, y), xs in list(points.items()) + [((net, y), list(straps[net])) for net, y in shields]:
        twin = twins.get(net)
        if twin in lanes and twin not in ("VDD", "VSS") and lanes[twin] != y and lanes[net] == y:
            xs = xs + [2 * CENTRE - x for x in points[twin, lanes[twin]]]
        x1, x2 = min(xs) - 0.35, max(xs) + 0.35
        for other, level, low, high in segments:
            if level == y and low < x2 + 0.3 and x1 < high + 0.3:
                raise ValueError(f"{net} and {other} overlap on one track")
        segments.append((net, y, x1, x2))
        wire("met2", x1, y, x2, y, WIRE)
    for net, y, partner in mirrors:
        _, _, x1, x2 = next(segment for segment in segments if segment[:2] == (partner, y))
        segments.append((net, y, 2 * CENTRE - x2, 2 * CENTRE - x1))
        wire("met2", 2 * CENTRE - x2, y, 2 * CENTRE - x1, y, WIRE)
    last = start + toward * (len(order) - 1) * TRACK_PITCH
    return Band(segments), last + toward * (TRACK_PITCH - WIRE / 2)


def strap(x, net, bands, ends):
    """A strap from the first to the last track of the nets in ends, with a via on each track of net.

    The latch nodes take narrow met4, further than met3 from the substrate
    and from the tracks below, since their wiring sets the decision time.
    """
    ys = [y for band in bands for name, y, _, _ in band.segments if name in ends]
    metal, width = ("met4", LATCH_WIDTH) if net in ("outp", "outn") else ("met3", STRAP)
    wire(metal, x, min(ys) - 0.3, x, max(ys) + 0.3, width)
    for band in bands:
        for name, y, x1, x2 in band.segments:
            if name == net and x1 < x < x2 and min(ys) <= y <= max(ys):
                via(x, y, "met2", metal)


def strap_places():
    """(x, net, the nets whose tracks set its ends) of every strap.

    A strap runs as far as its twin's, so the two see the same crossings.
    The twin of clrq is a VSS strap as long as the clrq strap.
    """
    places = []
    for net, twin, offset in INNER:
        places += [(CENTRE - offset, net, {net, twin}), (CENTRE + offset, twin, {net, twin})]
    for net, offset in MIDDLE:
        places.append((CENTRE + offset, net, {net}))
    for index, (net, twin) in enumerate(OUTER):
        x = CENTRE - INNER[-1][2] - STRAP_PITCH * (index + 1)
        ends = {net} if twin == "VSS" else {net, twin}
        places += [(x, net, ends), (2 * CENTRE - x, twin, ends)]
    return places


def build():
    places = strap_places()
    reach = {}
    for x, net, _ in places:
        reach.setdefault(net, []).append(x)

    # ------------------------------------------------------------------------
    # Lines of rows with their bands
    # ------------------------------------------------------------------------
    bands, cursor = [], 0.0
    for line in LINES:
        edge = cursor + 0.5 + OFFSET + len(line["strips"]) * TRACK_PITCH
        row = draw(line, edge)
        strips, _ = band(row, line["strips"], False, reach)
        gates, cursor = band(row, line["gates"], True, reach)
        bands += [strips, gates]

    # ------------------------------------------------------------------------
    # Straps
    # ------------------------------------------------------------------------
    for x, net, ends in places:
        strap(x, net, bands, ends)

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net in ("VSS", "VDD", "STROBE", "INP", "INN", "Q", "QB"):
        _, y, x1, x2 = next(segment for band in bands for segment in band.segments if segment[0] == net)
        label("met2", net, x2 - 0.3 if net == "INN" else x1 + 0.3, y)


def main():
    start("comparator")
    build()
    write("comparator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
