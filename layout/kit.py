# ============================================================================
# kit.py  sky130 layout primitives shared by every block script
# ============================================================================

from collections import defaultdict
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut, size, space, enclosure below, enclosure above
CUTS = {
    "li":   ("mcon", 0.17, 0.19, 0.08, 0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.09),
    "met4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
PAD = {"li": 0.33, "met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5, "met5": 1.6}

GRID = 0.005
SD = 0.5            # contacted source or drain between gates
STRIP = 0.23        # met1 over a source or drain
TRACK = 0.5         # met2 track
TRACK_PITCH = 1.0
STRAP = 0.5         # met3 strap
SHIELD = 0.3        # grounded line between two groups of buses
BAND_OFFSET = 0.9

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """The block's top cell, which every shape below is drawn into."""
    global top
    top = layout.create_cell(name)
    return top


def write(name):
    """build/gds/NAME.gds of the repository, from the layout drawn so far."""
    target = Path(__file__).resolve().parent.parent / "build" / "gds" / f"{name}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return target


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    box(layer, min(x1, x2) - half * (x1 == x2), min(y1, y2) - half * (y1 == y2),
        max(x1, x2) + half * (x1 == x2), max(y1, y2) + half * (y1 == y2))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a box with cuts, centred, at least one each way."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def via(x, y, lower, upper, columns=1, rows=1):
    """Cuts and pads from metal lower up to metal upper, centred on (x, y)."""
    for level in METALS[METALS.index(lower):METALS.index(upper)]:
        cut, size, space, below, above = CUTS[level]
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for metal, enclosure in ((level, below), (METALS[METALS.index(level) + 1], above)):
            half_x = max(width / 2 + enclosure, PAD[metal] / 2)
            half_y = max(height / 2 + enclosure, PAD[metal] / 2)
            box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
        cuts(cut, x - width / 2, y - height / 2, x + width / 2, y + height / 2, size, space)


def label(layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 5)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
class Pin:
    def __init__(self, x, net, y, toward):
        self.x, self.net, self.y, self.toward = x, net, y, toward


def fingers(x, edge, kind, width, length, gates, strips, up=True):
    """Gates on one diffusion, strips[k] the net between gates k - 1 and k.

    edge is the side of the diffusion where the source and drain strips
    leave; the gate heads sit on the other side. Returns the met1 pins.
    """
    sign = 1 if up else -1
    low, high = (edge, edge + width) if up else (edge - width, edge)
    pitch = length + SD
    right = x + len(gates) * pitch + SD
    box("diff", x, low, right, high)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, low - 0.125, right + 0.125, high + 0.125)
    pins = []

    # sources and drains
    for k, net in enumerate(strips):
        centre = x + SD / 2 + k * pitch
        cuts("licon", centre - 0.085, low + 0.1, centre + 0.085, high - 0.1, 0.17, 0.17)
        box("li", centre - 0.085, low + 0.02, centre + 0.085, high - 0.02)
        cuts("mcon", centre - 0.085, low + 0.1, centre + 0.085, high - 0.1, 0.17, 0.19)
        box("met1", centre - STRIP / 2, low + 0.04, centre + STRIP / 2, high - 0.04)
        pins.append(Pin(centre, net, edge + sign * 0.04, -sign))

    # gates with their heads
    far = edge + sign * width
    for i, net in enumerate(gates):
        centre = x + SD + i * pitch + length / 2
        half = max(length / 2, 0.135)
        box("poly", centre - length / 2, edge - sign * 0.15, centre + length / 2, far + sign * 0.2)
        box("poly", centre - half, far + sign * 0.15, centre + half, far + sign * 0.55)
        box("licon", centre - 0.085, far + sign * 0.25, centre + 0.085, far + sign * 0.42)
        box("li", centre - 0.085, far + sign * 0.17, centre + 0.085, far + sign * 0.5)
        box("mcon", centre - 0.085, far + sign * 0.25, centre + 0.085, far + sign * 0.42)
        box("met1", centre - STRIP / 2, far + sign * 0.19, centre + STRIP / 2, far + sign * 0.48)
        pins.append(Pin(centre, net, far + sign * 0.19, sign))
    first = x + SD - 0.1 - max(0, 0.135 - length / 2)
    last = right - SD + 0.1 + max(0, 0.135 - length / 2)
    box("npc", first, far + sign * 0.15, last, far + sign * 0.52)
    return pins


def tap(x, edge, height, kind, net, up=True):
    """A column of well or substrate ties, 0.5 um wide."""
    sign = 1 if up else -1
    low, high = (edge, edge + height) if up else (edge - height, edge)
    box("tap", x, low, x + 0.5, high)
    box("nsdm" if kind == "n" else "psdm", x - 0.125, low - 0.125, x + 0.625, high + 0.125)
    centre = x + 0.25
    cuts("licon", centre - 0.085, low + 0.12, centre + 0.085, high - 0.12, 0.17, 0.17)
    box("li", centre - 0.085, low + 0.04, centre + 0.085, high - 0.04)
    cuts("mcon", centre - 0.085, low + 0.12, centre + 0.085, high - 0.12, 0.17, 0.19)
    box("met1", centre - STRIP / 2, low + 0.06, centre + STRIP / 2, high - 0.06)
    return Pin(centre, net, edge + sign * 0.06, -sign)


def sequence(islands, tap_every=None):
    """The islands of a row with None where a column of ties goes."""
    items = [None]
    for index, island in enumerate(islands):
        if tap_every and index and index % tap_every == 0:
            items.append(None)
        items.append(island)
    return items + [None]


def row_width(islands, gap=1.0, tap_every=None):
    return sum(0.5 + gap if item is None else len(item[2]) * (item[1] + SD) + SD + gap
               for item in sequence(islands, tap_every)) - gap


def connect(pins, tracks, toward):
    """met1 jogs from the pins facing toward to the far track of a band, with a via on each pin's own track."""
    last = tracks.ends[1]
    for pin in pins:
        if pin.toward == toward and pin.net in tracks:
            wire("met1", pin.x, pin.y, pin.x, last + toward * 0.16, STRIP)
            via(pin.x, tracks[pin.net], "met1", "met2")


def flipped(islands):
    """A row's islands in mirror image."""
    return [(width, length, gates[::-1], strips[::-1]) for width, length, gates, strips in islands[::-1]]


def rename(islands, names):
    return [(width, length, [names.get(net, net) for net in gates], [names.get(net, net) for net in strips])
            for width, length, gates, strips in islands]


class Row:
    """Islands of fingers side by side, with columns of body ties between.

    Each island is (width, length, gates, strips). A p row gets its own
    nwell and body VDD, an n row body VSS. ring adds tie strips along both
    long sides, for rows too long to reach a column within 15 um.
    """

    def __init__(self, x, edge, kind, islands, up=True, lvt=False, gap=1.0, ring=False, tap_every=None):
        self.up, self.edge = up, edge
        sign = 1 if up else -1
        body, ties = ("VDD", "n") if kind == "p" else ("VSS", "p")
        tallest = max(island[0] for island in islands)
        far = edge + sign * tallest
        below, above = (0.82, 1.27) if ring else (0, 0)
        self.pins, cursor = [], x
        for item in sequence(islands, tap_every):
            if item is None:
                self.pins.append(tap(cursor, edge - sign * below, tallest + below + above, ties, body, up))
                cursor += 0.5 + gap
                continue
            width, length, gates, strips = item
            start = cursor
            self.pins += fingers(cursor, edge, kind, width, length, gates, strips, up)
            cursor += len(gates) * (length + SD) + SD
            if lvt:
                box("lvtn", start - 0.18, edge - sign * 0.18, cursor + 0.18, edge + sign * (width + 0.18))
            cursor += gap
        self.left, self.right = x, cursor - gap
        self.far = far + sign * 0.55
        if ring:
            for near, distant in ((edge - sign * 0.82, edge - sign * 0.35), (far + sign * 0.8, far + sign * 1.27)):
                box("tap", x, near, self.right, distant)
                box("nsdm" if ties == "n" else "psdm", x - 0.125, near - sign * 0.125, self.right + 0.125, distant + sign * 0.125)
                middle = (near + distant) / 2
                cuts("licon", x + 0.7, middle - 0.085, self.right - 0.7, middle + 0.085, 0.17, 0.25)
                box("li", x, middle - 0.085, self.right, middle + 0.085)
        if kind == "p":
            box("nwell", x - 0.4, edge - sign * (below + 0.4), self.right + 0.4, far + sign * (above + 0.4))

    def band(self, nets, gates, left, right, split=None, reach=None):
        """met2 tracks beside the row, nearest first, on the head side if gates.

        A pair of nets is one track cut at split, the left net reaching out
        to reach[0] and the right net to reach[1]. Every jog runs to the far
        track, so each track of the band is crossed by every jog of the row.
        """
        toward = (1 if self.up else -1) * (1 if gates else -1)
        start = (self.far if gates else self.edge) + toward * (BAND_OFFSET + TRACK / 2)
        first, last = reach or (left, right)
        tracks = Tracks()
        for index, item in enumerate(nets):
            y = start + toward * index * TRACK_PITCH
            if isinstance(item, tuple):
                wire("met2", first, y, split - 0.6, y, TRACK)
                wire("met2", split + 0.6, y, last, y, TRACK)
            else:
                wire("met2", left, y, right, y, TRACK)
            for net in item if isinstance(item, tuple) else (item,):
                tracks.add(net, y)
        tracks.ends = (start, y)
        connect(self.pins, tracks, toward)
        return tracks, y + toward * (TRACK_PITCH - TRACK / 2)


class Tracks(dict):
    """The first track of each net in a band, every track in order, and the two end tracks."""

    def __init__(self, ends=()):
        super().__init__()
        self.ends, self.order = ends, []

    def add(self, net, y):
        self.setdefault(net, y)
        self.order.append((net, y))

    def every(self, net):
        return [y for name, y in self.order if name == net]


def band_height(nets):
    return BAND_OFFSET + len(nets) * TRACK_PITCH


def join(x, net, bands, width=STRAP):
    """A vertical met3 strap across whole bands, with a via to each track of net."""
    ys = [y for band in bands for y in band.every(net)]
    ends = [y for band in bands for y in band.ends]
    wire("met3", x, min(ends), x, max(ends), width)
    for y in ys:
        via(x, y, "met2", "met3")


def bus_ends(buses, turn, bottom_tracks, top_tracks, top_end):
    """Bottom-plate buses down to a met3 strap, top-plate buses along met4, both across the whole band."""
    for (plate, net, x), ys in buses.items():
        if plate == "bottom":
            wire("met2", x, max(ys), x, turn, TRACK)
            via(x, turn, "met2", "met3")
            join(x, net, [bottom_tracks, Tracks((turn, turn))])
        else:
            far = max(top_tracks.ends, key=lambda y: abs(y - top_end(ys)))
            wire("met4", x, top_end(ys), x, far, TRACK)
            via(x, top_tracks[net], "met2", "met4")


# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
PLATE = 11.28       # met3 under an 11 um capm
CHANNEL = 5.0       # between columns, for two groups' buses and a shield
ROW_GAP = 1.5
PITCH_X = PLATE + CHANNEL
PITCH_Y = PLATE + ROW_GAP


def mirror(px, side, a, b):
    """x from a to b inside a plate at px, flipped for a left-hand unit."""
    return (px + a, px + b) if side == "right" else (px + PLATE - b, px + PLATE - a)


def unit(px, py, side):
    """One unit with its tabs into the channel on side: (bottom bus x, y, top bus x, y).

    The bottom tab leaves low and the top tab high, so neither crosses the
    other plate's bus. The group on the far side of the channel mirrors them.
    """
    box("met3", px, py, px + PLATE, py + PLATE)
    box("capm", px + 0.14, py + 0.14, px + PLATE - 0.14, py + PLATE - 0.14)
    x1, x2 = mirror(px, side, PLATE - 0.1, PLATE + 1.2)
    box("met3", x1, py + 1.0, x2, py + 3.0)
    x1, x2 = mirror(px, side, 10.2, 11.0)
    cuts("via3", x1, py + 8.2, x2, py + 9.8, 0.2, 0.2)
    box("met4", x1, py + 8.2, x2, py + 9.8)
    x1, x2 = mirror(px, side, 10.2, PLATE + 1.6)
    box("met4", x1, py + 8.7, x2, py + 9.3)
    bottom_bus, top_bus = (sum(mirror(px, side, offset, offset)) / 2 for offset in (PLATE + 0.5, PLATE + 1.35))
    via(bottom_bus, py + 2.0, "met2", "met3", rows=2)
    return bottom_bus, py + 2.0, top_bus, py + 9.0


def dummy(px, py, outwards):
    """A unit with both plates tied, through a flap of met3 on each outer side."""
    box("met3", px, py, px + PLATE, py + PLATE)
    box("capm", px + 0.14, py + 0.14, px + PLATE - 0.14, py + PLATE - 0.14)
    middle = PLATE / 2
    for index, outward in enumerate(outwards):
        sign = 1 if outward in ("up", "right") else -1
        if outward in ("up", "down"):
            edge = py + PLATE * (outward == "up")
            box("met3", px, edge, px + PLATE, edge + sign * 1.0)
            flap = [(px + middle - 1, edge + sign * 0.4, px + middle + 1, edge + sign * 0.8),
                    (px + middle - 1, edge - sign * 0.4, px + middle + 1, edge - sign * 0.8)]
            cover = (px + middle - 1.1, edge - sign * 0.9, px + middle + 1.1, edge + sign * 0.9)
        else:
            edge = px + PLATE * (outward == "right")
            box("met3", edge, py, edge + sign * 1.0, py + PLATE)
            flap = [(edge + sign * 0.4, py + middle - 1, edge + sign * 0.8, py + middle + 1),
                    (edge - sign * 0.4, py + middle - 1, edge - sign * 0.8, py + middle + 1)]
            cover = (edge - sign * 0.9, py + middle - 1.1, edge + sign * 0.9, py + middle + 1.1)
        if index == 0:
            for area in flap:
                cuts("via3", *area, 0.2, 0.2)
            box("met4", *cover)


def capacitors(x0, y0, grid, ring=True):
    """grid[row][column] is (top net, bottom net, side), with a ring of dummies.

    Row 0 is the lowest. Returns {(plate, net, x): [tab y]} of the buses,
    with plate "top" on met4 and "bottom" on met2.
    """
    rows, columns = len(grid), len(grid[0])
    buses = defaultdict(list)
    for row in range(rows):
        for column in range(columns):
            px, py = x0 + column * PITCH_X, y0 + row * PITCH_Y
            top_net, bottom_net, side = grid[row][column]
            bottom_x, bottom_y, top_x, top_y = unit(px, py, side)
            buses["bottom", bottom_net, bottom_x].append(bottom_y)
            buses["top", top_net, top_x].append(top_y)
    if ring:
        for row in range(-1, rows + 1):
            for column in range(-1, columns + 1):
                if 0 <= row < rows and 0 <= column < columns:
                    continue
                px, py = x0 + column * PITCH_X, y0 + row * PITCH_Y
                outwards = [side for side, outer in (("down", row < 0), ("up", row == rows), ("left", column < 0),
                                                     ("right", column == columns)) if outer]
                dummy(px, py, outwards)
                if row in (-1, rows) and column < columns:
                    box("met3", px + PLATE - 0.1, py + 4, px + PITCH_X + 0.1, py + 7)
                if column in (-1, columns) and row < rows:
                    box("met3", px + 4, py + PLATE - 0.1, px + 7, py + PITCH_Y + 0.1)
    return buses


def shields(x0, columns, spans, grounds):
    """VSS lines down the middle of every channel of an array, spans[layer] = (y1, y2).

    The two groups that share a channel would otherwise couple to each
    other, and only some of them have a twin with the same neighbour.
    """
    for column in range(-1, columns):
        x = x0 + column * PITCH_X + PLATE + CHANNEL / 2
        for layer, (low, high) in spans.items():
            wire(layer, x, low, x, high, SHIELD)
        for y in [spans["met2"][0]] + [y for band in grounds for y in band.every("VSS")]:
            upper = max((layer for layer, span in spans.items() if min(span) <= y <= max(span)), key=METALS.index)
            via(x, y, "met2", upper)
