# ============================================================================
# make_cases.py  bitstreams and wrdata records for the reading tests
# ============================================================================

from pathlib import Path

# ----------------------------------------------------------------------------
# DCLK and DOUT timing
# ----------------------------------------------------------------------------
PERIOD = 500e-9
HIGH = 250e-9
EDGE = 1e-9
DOUT_DELAY = 5e-9
FIRST_RISE = 100e-9


def modulator_bits(u, count):
    """Second-order Boser-Wooley loop from zero state, 1 for v = +1."""
    y1 = y2 = 0.0
    v = 1
    bits = []
    for _ in range(count):
        y1, y2 = y1 + u - v, y2 + y1 - 2 * v
        v = 1 if y2 >= 0 else -1
        bits.append(1 if v > 0 else 0)
    return bits


def sinc3_reference(bits, ratio=128):
    """Cumulative-sum sinc3, output k taken after bits 0 to ratio k - 1."""
    total1 = total2 = total3 = 0
    history = [0, 0, 0]
    outputs = []
    for index, bit in enumerate(bits):
        total1 += 1 if bit else -1
        total2 += total1
        total3 += total2
        if index % ratio == ratio - 1:
            history.append(total3)
            a, b, c, d = history[-4:]
            outputs.append(d - 3 * c + 3 * b - a)
    return outputs


SELECT_NAMES = ["v(xdut.xcore.selap)", "v(xdut.xcore.selan)",
                "v(xdut.xcore.selbp)", "v(xdut.xcore.selbn)"]
Y2_NAMES = ["v(xdut.y2p)", "v(xdut.y2n)"]
Y2_LEVEL = 0.05
COMMON = 0.6
SELECT_EARLY = 1e-9


def select_levels(bit, index, vdd):
    """Levels of SELAP, SELAN, SELBP and SELBN in the phase of bit index."""
    levels = [0.0] * 4
    first = 0 if index % 2 == 0 else 2
    levels[first + (0 if bit else 1)] = vdd
    return levels


def record_rows(bits, vdd=1.8, flipped=(), y2_levels=None):
    """Piecewise-linear DCLK, DOUT, DAC selects, Y2P and Y2N.

    DOUT changes 5 ns after DCLK rises, and the select of the set that
    transfers (A for even bits, B for odd ones) is high from the rise until
    just before the fall. The phases listed in flipped take the other
    reference. y2 through the phase of bit k carries the sign of bit k + 1,
    the decision taken on it, at Y2_LEVEL unless y2_levels gives it.
    """
    if y2_levels is None:
        y2_levels = [Y2_LEVEL if bit else -Y2_LEVEL for bit in bits[1:]] + [Y2_LEVEL]
    idle = [0.0] * 4
    rows = [(0.0, 0.0, 0.0, *idle, COMMON, COMMON)]
    level = 0.0
    for index, bit in enumerate(bits):
        rise = FIRST_RISE + index * PERIOD
        new = vdd if bit else 0.0
        taken = select_levels(bit != (index in flipped), index, vdd)
        y2 = (COMMON + y2_levels[index] / 2, COMMON - y2_levels[index] / 2)
        rows.append((rise, 0.0, level, *idle, *y2))
        rows.append((rise + EDGE, vdd, level, *taken, *y2))
        rows.append((rise + DOUT_DELAY, vdd, level, *taken, *y2))
        rows.append((rise + DOUT_DELAY + EDGE, vdd, new, *taken, *y2))
        rows.append((rise + HIGH - SELECT_EARLY - EDGE, vdd, new, *taken, *y2))
        rows.append((rise + HIGH - SELECT_EARLY, vdd, new, *idle, *y2))
        rows.append((rise + HIGH, vdd, new, *idle, *y2))
        rows.append((rise + HIGH + EDGE, 0.0, new, *idle, *y2))
        level = new
    return rows


def write_record(path, rows, names=None):
    """wrdata layout of ngspice with wr_singlescale and wr_vecnames."""
    names = names or ["time", "v(dclk)", "v(dout)"] + SELECT_NAMES + Y2_NAMES
    lines = ["".join(f"{name:<24}" for name in names)]
    lines += ["".join(f" {value:.12e} " for value in row[:len(names)]) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
