# ============================================================================
# test_chop_reference.py  chop schedule reference and chopped readings
# ============================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(HERE / "cases"))

import chop_reference  # noqa: E402
import decimator_checks  # noqa: E402
import model_bench  # noqa: E402
from chop_reference import Edge, RecordError, judge, read_record  # noqa: E402
from hall_reading import ReadingError  # noqa: E402
from make_cases import sinc3_reference  # noqa: E402

HALF = 2 ** 21
PHASE_PS = 500_000
GAP_PS = 6_500


# ----------------------------------------------------------------------------
# Runs of a logic that keeps the schedule
# ----------------------------------------------------------------------------
# Each stream sets the bits from the CHOP level of their phase, so that every
# conversion reads exactly 0 (alternating bits) or full scale. The schedules
# below were worked out by hand from the rules: first conversion at output 4,
# next one 3 outputs later, or 7 after a conversion of at least 0.8 of full
# scale, CHOP toggling at the rise after each conversion.
def ones_low(level, index):
    return 1 if level == 0 else index % 2


def zeros_high(level, index):
    return index % 2 if level == 0 else 0


SCHEDULES = {
    # toggles after these bits; chopped and removed on the fall of these bits
    "ones_low": (ones_low, 2800, [511, 1407, 1791, 2687],
                 {1408: (HALF, HALF), 1792: (HALF, HALF), 2688: (HALF, HALF)},
                 [(0, 4, 0, HALF), (0, 11, 1, 0), (0, 14, 0, HALF), (0, 21, 1, 0)]),
    "zeros_high": (zeros_high, 2300, [511, 895, 1791, 2175],
                   {896: (HALF, -HALF), 1792: (HALF, -HALF), 2176: (HALF, -HALF)},
                   [(0, 4, 0, 0), (0, 7, 1, -HALF), (0, 14, 0, 0), (0, 17, 1, -HALF)]),
}


def reset_edges(start_ps, count=3):
    edges = []
    for index in range(count):
        time = start_ps + index * PHASE_PS
        edges.append(Edge("rise", time + GAP_PS, True, outputs={"chop": 0}))
        edges.append(Edge("fall", time + PHASE_PS, True, 0, dict(chop_reference.CLEARED)))
    return edges


def run_edges(stream, bits, toggles, chopped_at, start_ps=0):
    """Reset, then a run whose outputs follow the hand-worked schedule."""
    edges = reset_edges(start_ps)
    time = edges[-1].time_ps
    level = 0
    signs = []
    words = []
    data = 0
    chopped = removed = 0
    for index in range(bits):
        if index > 0:
            edges.append(Edge("rise", time + GAP_PS, False, outputs={"chop": level}))
        time += PHASE_PS
        bit = stream(level, index)
        signs.append(bit)
        valid = (index + 1) % 128 == 0
        if valid:
            words = sinc3_reference(signs)
            data = words[-1]
        if index in chopped_at:
            chopped, removed = chopped_at[index]
        edges.append(Edge("fall", time, False, bit, {
            "chop": level, "valid": int(valid), "data": data,
            "chopped_valid": int(index in chopped_at), "chopped": chopped, "removed": removed}))
        if index in toggles:
            level ^= 1
    edges.append(Edge("rise", time + GAP_PS, False, outputs={"chop": level}))
    return edges


def schedule_edges(name):
    stream, bits, toggles, chopped_at, _ = SCHEDULES[name]
    return run_edges(stream, bits, toggles, chopped_at)


def fall_of_bit(edges, index):
    falls = [edge for edge in edges if edge.kind == "fall" and not edge.reset]
    return falls[index]


# ----------------------------------------------------------------------------
# Sinc3 weights
# ----------------------------------------------------------------------------
def test_weights_of_three_boxcars():
    weights = chop_reference.sinc3_weights()
    assert len(weights) == 382
    assert weights.sum() == HALF
    assert weights[0] == 1 and weights[127] == 8256
    assert list(weights) == list(weights[::-1])


def test_window_sums_of_partial_and_full_windows():
    weights = chop_reference.sinc3_weights()
    assert chop_reference.window_sum([1] * 128, weights) == 357760
    assert chop_reference.window_sum([1] * 256, weights) == HALF - 341376
    assert chop_reference.window_sum([-1] * 500, weights) == -HALF
    assert chop_reference.window_sum([1, -1] * 250, weights) == 0


# ----------------------------------------------------------------------------
# Schedule and chopped outputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(SCHEDULES))
def test_a_run_that_keeps_the_schedule_passes(name):
    verdict = judge(schedule_edges(name))
    assert verdict.messages == []
    assert verdict.failures == 0
    assert verdict.conversions == SCHEDULES[name][4]
    assert verdict.chopped == [(0, *value) for value in SCHEDULES[name][3].values()]
    assert verdict.bits == SCHEDULES[name][1]


@pytest.mark.parametrize("change", [lambda value: value // 2, lambda value: 2 * value, lambda value: -value])
@pytest.mark.parametrize("name", ["chopped", "removed"])
def test_a_wrong_chopped_output_is_counted(change, name):
    edges = schedule_edges("ones_low")
    fall = fall_of_bit(edges, 1792)
    fall.outputs[name] = change(fall.outputs[name])
    assert judge(edges).failures == 1


def test_chopped_outputs_pair_low_less_high():
    edges = schedule_edges("zeros_high")
    fall = fall_of_bit(edges, 896)
    fall.outputs["chopped"] = -HALF
    assert judge(edges).failures == 1


def test_a_chop_edge_one_phase_late_is_counted():
    edges = schedule_edges("ones_low")
    index = edges.index(fall_of_bit(edges, 1407))
    old_level = edges[index].outputs["chop"]
    edges[index + 1].outputs["chop"] = old_level
    edges[index + 2].outputs["chop"] = old_level
    assert judge(edges).failures == 2


def test_a_chop_edge_at_the_fall_is_counted():
    edges = schedule_edges("ones_low")
    fall_of_bit(edges, 511).outputs["chop"] = 1
    assert judge(edges).failures == 1


def test_the_high_field_threshold_sets_the_wait():
    assert judge(schedule_edges("ones_low"), high_field_fraction=1.01).failures > 0
    assert judge(schedule_edges("zeros_high"), high_field_fraction=1.01).failures > 0


def test_an_unknown_output_is_counted():
    edges = schedule_edges("zeros_high")
    fall_of_bit(edges, 700).outputs["data"] = None
    assert judge(edges).failures == 1


def test_a_reset_restarts_the_schedule_and_clears_chop():
    stream, bits, toggles, chopped_at, conversions = SCHEDULES["ones_low"]
    first = run_edges(stream, 700, toggles, chopped_at)
    second = run_edges(stream, bits, toggles, chopped_at, start_ps=first[-1].time_ps + PHASE_PS)
    verdict = judge(first + second)
    assert verdict.failures == 0
    assert verdict.conversions == [(0, 4, 0, HALF)] + [(1, *conversion[1:]) for conversion in conversions]
    assert len(verdict.chopped) == 3

    held = [edge for edge in second if edge.reset]
    held[0].outputs["chop"] = 1
    assert judge(first + second).failures == 1


# ----------------------------------------------------------------------------
# Record file
# ----------------------------------------------------------------------------
GOOD = """\
rise 6006500 0 0
fall 6500000 0 0 0 0 0 0 0 0
rise 6506500 1 0
fall 7000000 1 1 0 0 0 0 0 0
"""


def test_a_record_is_read(tmp_path):
    path = tmp_path / "run.record"
    path.write_text(GOOD + "rise 7006500 1 1\nfall 7500000 1 0 1 1 -5 x 12 X\n")
    edges = read_record(path)
    assert [edge.kind for edge in edges] == ["rise", "fall"] * 3
    assert edges[0].reset and not edges[2].reset
    assert edges[3].dout == 1
    assert edges[5].outputs == {"chop": 1, "valid": 1, "data": -5, "chopped_valid": None,
                                "chopped": 12, "removed": None}


@pytest.mark.parametrize("tail", [
    "rise 7006500 1 0\nfall 7500000 1 0 1 1 -5 0 12\n",  # a field short
    "rise 7006500 1 0\nrise 7506500 1 0\n",     # two rises in a row
    "rise 6900000 1 0\n",                       # time going back
    "rise 7006500 x 0\n",                       # reset unknown
    "rise 7006500 1 0\nfall 7500000 1 x 0 0 0 0 0 0\n",  # DOUT unknown
    "rise 7006500 1 2\n",                       # CHOP not a bit
    "rise 7006500 1 0\nfall 7500000 1 0 0 0 1.5 0 0 0\n",  # not an integer
    "edge 7006500 1 0\n",
])
def test_a_garbled_record_fails(tmp_path, tail):
    path = tmp_path / "run.record"
    path.write_text(GOOD + tail)
    with pytest.raises(RecordError):
        read_record(path)


def test_a_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "none.record")
    (tmp_path / "empty.record").write_text("")
    with pytest.raises(RecordError):
        read_record(tmp_path / "empty.record")


# ----------------------------------------------------------------------------
# Chopped readings
# ----------------------------------------------------------------------------
def test_the_bench_holds_chopped_outputs_to_the_field():
    good = [(0, HALF, 0), (0, HALF + 1000, -1000)]
    assert decimator_checks.reading_misses(good, 100.0, 0) == []
    assert len(decimator_checks.reading_misses([(0, HALF // 2, 0)], 100.0, 0)) == 1
    assert len(decimator_checks.reading_misses([(0, -HALF, 0)], 100.0, 0)) == 1
    assert len(decimator_checks.reading_misses([(0, 2 * HALF, 0)], 100.0, 0)) == 1

    # 1.1 mV of channel offset is 10 mT, so removed holds 0.05 of 2^22
    removed = round(0.05 * 2 * HALF)
    assert decimator_checks.reading_misses([(0, HALF, removed)], 100.0, 1100) == []
    assert len(decimator_checks.reading_misses([(0, HALF, removed)], 100.0, 0)) == 1
    assert len(decimator_checks.reading_misses([(0, HALF, -removed)], 100.0, 1100)) == 1


VALUES = {"dv_mean_mv": 22.0, "plate_mean_ma": 1.0}


def test_a_chopped_output_in_mt():
    assert model_bench.chopped_field_mt(HALF, VALUES) == pytest.approx(100.0, abs=1e-9)
    assert model_bench.chopped_field_mt(-HALF // 2, {"dv_mean_mv": 22.0, "plate_mean_ma": 0.5}) == \
        pytest.approx(-100.0, abs=1e-9)
    with pytest.raises(ReadingError):
        model_bench.chopped_field_mt(HALF, {"dv_mean_mv": 22.0, "plate_mean_ma": 0.0})


def test_span_error_of_known_readings():
    assert model_bench.span_error_pct(99.0, -99.5) == pytest.approx(-0.75, abs=1e-12)
    assert model_bench.span_error_pct(100.5, -99.5) == pytest.approx(0.0, abs=1e-12)
    assert model_bench.span_error_pct(-99.5, 99.0) == pytest.approx(-199.25, abs=1e-12)


def test_the_first_chopped_output_is_taken():
    edges = schedule_edges("ones_low")
    fall_of_bit(edges, 1408).outputs["chopped"] = 5
    fall_of_bit(edges, 1792).outputs["chopped"] = 7
    assert model_bench.first_chopped(edges) == 5
    fall_of_bit(edges, 1408).outputs["chopped"] = 7
    fall_of_bit(edges, 1792).outputs["chopped"] = 5
    assert model_bench.first_chopped(edges) == 7


def test_a_run_without_chopped_output_fails():
    edges = schedule_edges("ones_low")[:2000]
    with pytest.raises(ReadingError):
        model_bench.first_chopped(edges)
