#!/usr/bin/env python3
# ============================================================================
# integrator1.py  layout of the first integrator on sky130
# ============================================================================

import sys

from kit import (PITCH_X, PITCH_Y, PLATE, Row, band_height, bus_ends, capacitors, flipped, join, label, rename,
                 row_width, shields, start, write)


# ============================================================================
# Floorplan
# ============================================================================
# Cs1 columns: the group on the left-hand channel, the one on the right, and
# the parity of the rows that the left-hand group takes. Column 11 - c is
# column c mirrored with sets A and B exchanged, so both sets see the same
# neighbours and wiring, and each group has its centroid at the middle.
CS_COLUMNS = [("ap", "bn", 0), ("bp", "an", 0), ("fp", "fn", 0), ("fn", "fp", 0), ("an", "bp", 0), ("bn", "ap", 0),
              ("bp", "an", 1), ("ap", "bn", 1), ("fp", "fn", 1), ("fn", "fp", 1), ("bn", "ap", 1), ("an", "bp", 1)]
CS_ROWS = 8
CS_NETS = {"ap": ("topap", "botap"), "an": ("topan", "botan"), "bp": ("topbp", "botbp"), "bn": ("topbn", "botbn"),
           "fp": ("sumn", "FBP"), "fn": ("sump", "FBN")}

# OTA capacitors: compensation, CMFB sensing and the two switched sets, the
# N half the mirror image of the P half
OTA_COLUMNS = [[("OUTP", "VSS", "left")] * 2] * 2 + [[("ctrl", "OUTP", "left")] * 2] * 2 \
    + [[("ar_p", "al_p", "left"), ("br_p", "bl_p", "right")], [("br_p", "bl_p", "right"), ("ar_p", "al_p", "left")]] \
    + [[("br_n", "bl_n", "left"), ("ar_n", "al_n", "right")], [("ar_n", "al_n", "right"), ("br_n", "bl_n", "left")]] \
    + [[("ctrl", "OUTN", "right")] * 2] * 2 + [[("OUTN", "VSS", "right")] * 2] * 2
OTA_ROWS = 4

# ----------------------------------------------------------------------------
# Track orders
# ----------------------------------------------------------------------------
# Nearest the row first. A pair is one track, cut at the middle, that carries
# the left net on the left and the right net on the right. Nets of the two
# sides that share a band lie side by side between two shields, so each one
# has the same neighbours as its twin.
BOTTOM_GATES = ["VSS", ("SELAP", "SELBP"), ("SELAN", "SELBN"), "VSS", ("PHIA", "PHIB"), "VSS"]
BOTTOM_NETS = ["VSS", ("INAP", "INBP"), ("INAN", "INBN"), "VSS", "VREFP", "VREFN", "VSS", "botap", "botan", "VSS",
               "botbn", "botbp", "VSS", "FBP", "FBN", "VSS"]
TOP_NETS = ["VSS", "sump", "sumn", "VSS", "VCMI", "VSS", "topap", "topan", "VSS", "topbn", "topbp", "VSS"]
TOP_GATES = ["VSS", "PHIAE", "PHIBE", "VSS"]
PAIR_GATES = ["VDD", "sumn", "sump", "VDD"]
PAIR_NETS = ["VDD", "foldp", "foldn", "VDD", "tail"]
LOAD_NETS = ["VDD", "topp", "topn", "VDD", "tail"]
PMOS_NETS = ["VDD", ("topp", "topn"), ("OUTP", "OUTN"), "VDD"]
NMOS_NETS = ["VSS", ("foldp", "foldn"), ("OUTP", "OUTN"), "VSS"]
SINK_NETS = ["VSS", ("foldp", "foldn"), "VSS"]
CMFB_GATES = ["VSS", "PHIA", "PHIB", "VSS"]
CMFB_NETS = ["VSS", "VCMO", "VBN", "ctrl", "VSS", ("al_p", "al_n"), ("bl_p", "bl_n"), "VSS", ("ar_p", "ar_n"),
             ("br_p", "br_n"), "VSS", ("OUTP", "OUTN"), "VSS"]

# names in the mirror image: set B of set A, the N side of the P side
SET_B = {"PHIA": "PHIB", "PHIAE": "PHIBE", "PHIBE": "PHIAE", "SELAP": "SELBP", "SELAN": "SELBN", "INAP": "INBP",
         "INAN": "INBN", "botap": "botbp", "botan": "botbn", "topap": "topbp", "topan": "topbn"}
SIDE_N = {"topp": "topn", "foldp": "foldn", "OUTP": "OUTN", "al_p": "al_n", "ar_p": "ar_n", "bl_p": "bl_n", "br_p": "br_n"}


def single(width, device):
    """One-finger switch islands from (drain, gate, source) triples."""
    return [(width, 0.15, [gate], [drain, source]) for drain, gate, source in device]


def build():
    x0 = 30.0
    centre = x0 + (11 * PITCH_X + PLATE) / 2
    rail_vss = x0 - PITCH_X - 1.6
    rail_phase = rail_vss - 3.0
    left, right = rail_phase - 1.0, 2 * centre - rail_phase + 1.0
    zone = x0 - 2.0

    # Cut OTA tracks end just past the margin straps. Reaching the rails,
    # PHIA would cross P nets alone and PHIB N nets alone.
    reach = (zone - 12.0, 2 * centre - zone + 12.0)

    def mirrored(x):
        return 2 * centre - x

    def halves(islands, names, edge, kind, up, spread, **options):
        """A row of islands left of the middle and its mirror image, renamed, on the right."""
        width = row_width(islands, options.get("gap", 1.0), options.get("tap_every"))
        row = Row(centre - spread - width, edge, kind, islands, up, **options)
        other = Row(centre + spread, edge, kind, flipped(rename(islands, names)), up, **options)
        row.pins += other.pins
        return row

    # ------------------------------------------------------------------------
    # Bottom-plate switches
    # ------------------------------------------------------------------------
    # set A on the left and set B, its mirror image, on the right, each with
    # its N half the mirror image of its P half
    plate_p = single(4, [("botap", "PHIA", "INAP"), ("botap", "SELAP", "VREFP"), ("botap", "SELAN", "VREFN")])
    plate_n = single(4, [("botan", "PHIA", "INAN"), ("botan", "SELAN", "VREFP"), ("botan", "SELAP", "VREFN")])
    edge = band_height(BOTTOM_GATES) + 4.55
    bottom = halves(plate_p + flipped(plate_n), SET_B, edge, "n", up=False, spread=3.0)
    bottom_gates, _ = bottom.band(BOTTOM_GATES, True, left, right, centre)
    bottom_tracks, cursor = bottom.band(BOTTOM_NETS, False, left, right, centre)

    # ------------------------------------------------------------------------
    # Cs1 and Cf1
    # ------------------------------------------------------------------------
    turn = cursor + 1.0
    y0 = turn + 2.0 + PITCH_Y
    grid = []
    for row in range(CS_ROWS):
        cells = []
        for left_group, right_group, parity in CS_COLUMNS:
            group, side = (left_group, "left") if (row + parity) % 2 == 0 else (right_group, "right")
            cells.append((*CS_NETS[group], side))
        grid.append(cells)
    buses = capacitors(x0, y0, grid)
    array_top = y0 + CS_ROWS * PITCH_Y + PLATE + 1.0

    # ------------------------------------------------------------------------
    # Top-plate switches
    # ------------------------------------------------------------------------
    edge = array_top + 1.5 + band_height(TOP_NETS)
    islands = single(2, [("topap", "PHIBE", "sumn"), ("topap", "PHIAE", "VCMI")])
    islands += flipped(single(2, [("topan", "PHIBE", "sump"), ("topan", "PHIAE", "VCMI")]))
    plates = halves(islands, SET_B, edge, "n", up=True, spread=3.0)
    top_tracks, _ = plates.band(TOP_NETS, False, left, right)
    top_gates, cursor = plates.band(TOP_GATES, True, left, right)
    bus_ends(buses, turn, bottom_tracks, top_tracks, min)
    shields(x0, len(CS_COLUMNS), {"met3": (bottom_tracks.ends[0], turn), "met2": (turn, array_top),
                                  "met4": (turn, top_tracks.ends[0])}, [bottom_tracks, top_tracks])

    # ------------------------------------------------------------------------
    # OTA
    # ------------------------------------------------------------------------
    # input pair in ABBA order about one centroid, shorted dummies at the ends
    pair_gates = ["sump" if finger % 4 in (0, 3) else "sumn" for finger in range(60)]
    pair_strips = ["tail" if strip % 2 else ("foldn" if strip % 4 == 0 else "foldp") for strip in range(61)]
    dummies = (25, 1.25, ["VDD", "VDD"], ["VDD"] * 3)
    islands = [dummies, (25, 1.25, pair_gates, pair_strips), dummies]
    edge = cursor + 0.5 + band_height(PAIR_GATES) + 0.55 + 25
    pair = Row(centre - row_width(islands, 1.5) / 2, edge, "p", islands, up=False, lvt=True, gap=1.5, ring=True)
    pair_gate_tracks, _ = pair.band(PAIR_GATES, True, left, right)
    pair_tracks, cursor = pair.band(PAIR_NETS, False, left, right)

    # tail and loads on one diffusion, each load split between the two ends
    pairs = ["topp", "topn"] + ["tail"] * 12 + ["topp", "topn"]
    strips = ["VDD" if strip % 2 == 0 else pairs[strip // 2] for strip in range(33)]
    islands = [(21, 4, ["VBP"] * 32, strips)]
    edge = cursor + 0.5 + band_height(LOAD_NETS)
    loads = Row(centre - row_width(islands) / 2, edge, "p", islands, up=True, ring=True)
    load_tracks, _ = loads.band(LOAD_NETS, False, left, right)
    vbp_tracks, cursor = loads.band(["VBP"], True, left, right)

    # PMOS cascodes
    island = (20, 1, ["VBPC"] * 4, ["topp", "OUTP"] * 2 + ["topp"])
    edge = cursor + 0.5 + band_height(PMOS_NETS)
    pmos = halves([island], SIDE_N, edge, "p", up=True, spread=2.0)
    pmos_tracks, _ = pmos.band(PMOS_NETS, False, left, right, centre, reach)
    vbpc_tracks, cursor = pmos.band(["VBPC"], True, left, right)

    # NMOS cascodes
    island = (15, 2, ["VBNC"] * 6, ["foldp", "OUTP"] * 3 + ["foldp"])
    edge = cursor + 0.5 + band_height(NMOS_NETS)
    nmos = halves([island], SIDE_N, edge, "n", up=True, spread=1.0)
    nmos_tracks, _ = nmos.band(NMOS_NETS, False, left, right, centre, reach)
    vbnc_tracks, cursor = nmos.band(["VBNC"], True, left, right)

    # sinks in four rows, CMFB share at the ends of the outer two
    sinks = []
    for index in range(4):
        up, shared = index % 2 == 0, index in (0, 3)
        gates = ["ctrl"] * shared + ["VBN"] * (10 - shared)
        islands = [(18, 8, gates, ["VSS" if strip % 2 == 0 else "foldp" for strip in range(11)])]
        gate_nets = ["VBN", "ctrl"][:1 + shared]
        if up:
            edge = cursor + 0.5 + band_height(SINK_NETS)
            sink = halves(islands, SIDE_N, edge, "n", up=True, spread=0.75, ring=True)
            sinks.append(sink.band(SINK_NETS, False, left, right, centre, reach)[0])
            gate_tracks, cursor = sink.band(gate_nets, True, left, right)
        else:
            edge = cursor + 0.5 + band_height(gate_nets) + 0.55 + 18
            sink = halves(islands, SIDE_N, edge, "n", up=False, spread=0.75, ring=True)
            gate_tracks = sink.band(gate_nets, True, left, right)[0]
            tracks, cursor = sink.band(SINK_NETS, False, left, right, centre, reach)
            sinks.append(tracks)
        sinks.append(gate_tracks)

    # CMFB switches, set B the mirror image of set A within each side
    set_a = single(1, [("al_p", "PHIA", "VCMO"), ("ar_p", "PHIA", "VBN"), ("al_p", "PHIB", "OUTP"), ("ar_p", "PHIB", "ctrl")])
    set_b = single(1, [("bl_p", "PHIB", "VCMO"), ("br_p", "PHIB", "VBN"), ("bl_p", "PHIA", "OUTP"), ("br_p", "PHIA", "ctrl")])
    edge = cursor + 0.5 + band_height(CMFB_GATES) + 0.55 + 1
    cmfb = halves(set_a + flipped(set_b), SIDE_N, edge, "n", up=False, spread=1.0, tap_every=4)
    cmfb_phases, _ = cmfb.band(CMFB_GATES, True, left, right)
    cmfb_tracks, cursor = cmfb.band(CMFB_NETS, False, left, right, centre, reach)

    # compensation and CMFB capacitors
    turn = cursor + 1.0
    ota_x0 = centre - ((len(OTA_COLUMNS) - 1) * PITCH_X + PLATE) / 2
    grid = [[column[row % 2] for column in OTA_COLUMNS] for row in range(OTA_ROWS)]
    bus_ends(capacitors(ota_x0, turn + 1.5, grid, ring=False), turn, cmfb_tracks, cmfb_tracks, max)
    ota_top = turn + 1.5 + OTA_ROWS * PITCH_Y
    shields(ota_x0, len(OTA_COLUMNS), {"met3": (cmfb_tracks.ends[0], turn), "met2": (turn, ota_top),
                                       "met4": (cmfb_tracks.ends[0], ota_top)}, [cmfb_tracks])

    # ------------------------------------------------------------------------
    # Straps
    # ------------------------------------------------------------------------
    # summing nodes over the two outer plate columns, beyond the input pair
    for column, net in ((0, "sumn"), (1, "sump")):
        x = x0 + column * PITCH_X + PLATE / 2
        join(x, net, [top_tracks, pair_gate_tracks])
        join(mirrored(x), net, [top_tracks, pair_gate_tracks])

    # OTA nets in the margins, P side on the left and N side mirrored
    supplies = [pair_gate_tracks, pair_tracks, load_tracks, pmos_tracks]
    grounds = [top_tracks, top_gates, nmos_tracks, cmfb_phases, cmfb_tracks] + sinks
    for side, place in (("p", lambda x: x), ("n", mirrored)):
        joins = [("tail", [pair_tracks, load_tracks]), ("VDD", supplies),
                 ("top" + side, [load_tracks, pmos_tracks]), ("fold" + side, [pair_tracks, nmos_tracks] + sinks),
                 ("OUT" + side.upper(), [pmos_tracks, nmos_tracks, cmfb_tracks]),
                 ("VBN", sinks + [cmfb_tracks]), ("ctrl", sinks + [cmfb_tracks]), ("VSS", grounds)]
        for index, (net, bands) in enumerate(joins):
            join(place(zone - 1.5 * index), net, [band for band in bands if band.every(net)])

    # supply and phases along both sides
    for x in (rail_vss, mirrored(rail_vss)):
        join(x, "VSS", [bottom_gates, bottom_tracks, top_tracks, top_gates], width=1.4)
    join(rail_phase, "PHIA", [bottom_gates, cmfb_phases])
    join(mirrored(rail_phase), "PHIB", [bottom_gates, cmfb_phases])

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------
    ports = {"VDD": load_tracks, "VSS": top_tracks, "VCMI": top_tracks, "VCMO": cmfb_tracks,
             "PHIAE": top_gates, "PHIBE": top_gates, "VBP": vbp_tracks, "VBPC": vbpc_tracks, "VBNC": vbnc_tracks,
             "VBN": cmfb_tracks, "PHIA": bottom_gates, "SELAP": bottom_gates, "SELAN": bottom_gates,
             "VREFP": bottom_tracks, "VREFN": bottom_tracks, "FBP": bottom_tracks, "FBN": bottom_tracks,
             "INAP": bottom_tracks, "INAN": bottom_tracks}
    for net, tracks in ports.items():
        label("met2", net, left + 0.5, tracks[net])
    for net, tracks in (("PHIB", bottom_gates), ("SELBP", bottom_gates), ("SELBN", bottom_gates),
                        ("INBP", bottom_tracks), ("INBN", bottom_tracks)):
        label("met2", net, right - 0.5, tracks[net])
    label("met2", "OUTP", reach[0] + 0.5, cmfb_tracks["OUTP"])
    label("met2", "OUTN", reach[1] - 0.5, cmfb_tracks["OUTN"])


def main():
    start("integrator1")
    build()
    write("integrator1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
