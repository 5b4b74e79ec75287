#!/usr/bin/env python3
# ============================================================================
# plate_bias.py  layout of the plate-bias mirror on sky130
# ============================================================================

import sys

from kit import CHANNEL, PITCH_X, PITCH_Y, PLATE, Row, connect, join, label, start, unit, via, wire, write


# ============================================================================
# Floorplan
# ============================================================================
# Mirror pairs from left to right, each two fingers around one drain strip:
# four reference pairs spread among forty output pairs about one centroid,
# with the cascode-bias tap in the middle
PAIRS = 45
REFERENCE = (5, 16, 28, 39)
TAP = 22
DUMMIES = 2

# ----------------------------------------------------------------------------
# Track orders
# ----------------------------------------------------------------------------
# Nearest the row first. VDD is the near track of the strip band, so the
# capacitors' bottom-plate buses reach it without crossing another track.
STRIP_NETS = ["VDD", "PMIR", "refc", "IBP", "ntap", "VBC", "VSS"]
GATE_NETS = ["IBP", "ntap", "VBC", "VDD"]

DECOUPLING = 4
RAIL       = 1.5


def drain(pair):
    if pair == TAP:
        return "ntap"
    return "refc" if pair in REFERENCE else "PMIR"


def build():
    edge = 10.0

    # ------------------------------------------------------------------------
    # Mirror row
    # ------------------------------------------------------------------------
    # shorted dummies at both ends of the diffusion, one cascode finger
    # beyond each end
    gates = ["VDD"] * DUMMIES + ["IBP"] * (2 * PAIRS) + ["VDD"] * DUMMIES
    strips = ["VDD"] * (DUMMIES + 1)
    for pair in range(PAIRS):
        strips += [drain(pair), "VDD"]
    strips += ["VDD"] * DUMMIES
    islands = [(20, 0.35, ["VBC"], ["IBP", "refc"]), (20, 1, gates, strips), (20, 0.35, ["VBC"], ["refc", "IBP"])]
    mirror = Row(0.0, edge, "p", islands, up=True, lvt=True, ring=True)

    # ------------------------------------------------------------------------
    # Cascode bias
    # ------------------------------------------------------------------------
    straps = mirror.right + 1.5
    bias_x = straps + 4 * 1.5 + 2.5
    bias = Row(bias_x, edge, "p", [(8, 1, ["VBC"], ["VDD", "VBC"])], up=True, lvt=True)
    sink_x = bias.right + 3.5
    sink = Row(sink_x, edge, "n", [(4, 2, ["ntap", "ntap"], ["ntap", "VSS", "VBC"])], up=True)

    left, right = -4.5, sink.right + 2.0
    strip_tracks, _ = mirror.band(STRIP_NETS, False, left, right)
    for row in (bias, sink):
        row.band(STRIP_NETS, False, left, right)
    gate_tracks, _ = mirror.band(GATE_NETS, True, left, right)
    connect(bias.pins + sink.pins, gate_tracks, 1)

    # ------------------------------------------------------------------------
    # Decoupling capacitors
    # ------------------------------------------------------------------------
    # two by two over the cascode bias, every tab in the one channel; bottom
    # plates down to the VDD track on met2, top plates up to VBC on met4
    x0 = straps + 6.5
    vbc = gate_tracks["VBC"]
    for index in range(DECOUPLING):
        px, py = x0 + (index % 2) * PITCH_X, edge + (index // 2) * PITCH_Y
        bottom_x, bottom_y, top_x, top_y = unit(px, py, "right" if index % 2 == 0 else "left")
        wire("met2", bottom_x, bottom_y, bottom_x, strip_tracks["VDD"], 0.5)
        wire("met4", top_x, top_y, top_x, vbc, 0.5)

    # The VBC via sits in the middle of the channel, because its met3 pad
    # must stay 1.34 um from every capm.
    middle = x0 + PLATE + CHANNEL / 2
    wire("met4", middle - CHANNEL / 2 + 1.1, vbc, middle + CHANNEL / 2 - 1.1, vbc, 0.5)
    via(middle, vbc, "met2", "met4")

    # ------------------------------------------------------------------------
    # Straps
    # ------------------------------------------------------------------------
    bands = [strip_tracks, gate_tracks]
    for index, net in enumerate(["VDD", "IBP", "VBC", "ntap"]):
        join(straps + 1.5 * index, net, bands)
    for index, net in enumerate(["VDD", "IBP"]):
        join(-1.5 - 1.5 * index, net, bands)

    # The sources draw 1.1 mA along the row, which would drop about 5 mV on
    # the met2 track alone, so a met3 rail runs over it between the VDD
    # straps. Its vias sit over drain jogs, where the track has no via1.
    wire("met3", -1.5, strip_tracks["VDD"], straps, strip_tracks["VDD"], RAIL)
    drains = [pin.x for pin in mirror.pins if pin.toward == -1 and pin.net in ("PMIR", "refc", "ntap")]
    for x in drains[::3]:
        via(x, strip_tracks["VDD"], "met2", "met3")

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    for net in ("VDD", "VSS", "IBP", "PMIR", "VBC"):
        label("met2", net, left + 0.5, strip_tracks[net])


def main():
    start("plate_bias")
    build()
    write("plate_bias")
    return 0


if __name__ == "__main__":
    sys.exit(main())
