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


def record_rows(bits, vdd=1.8):
    """Piecewise-linear DCLK and DOUT, DOUT changing 5 ns after DCLK rises."""
    rows = [(0.0, 0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        rise = FIRST_RISE + index * PERIOD
        new = vdd if bit else 0.0
        rows.append((rise, 0.0, level))
        rows.append((rise + EDGE, vdd, level))
        rows.append((rise + DOUT_DELAY, vdd, level))
        rows.append((rise + DOUT_DELAY + EDGE, vdd, new))
        rows.append((rise + HIGH, vdd, new))
        rows.append((rise + HIGH + EDGE, 0.0, new))
        level = new
    return rows


def write_record(path, rows):
    """wrdata layout of ngspice with wr_singlescale and wr_vecnames."""
    lines = [f"{'time':<24}{'v(dclk)':<24}{'v(dout)':<24}"]
    lines += [f" {time:.12e}  {dclk:.12e}  {dout:.12e}"
              for time, dclk, dout in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
