# ============================================================================
# test_loop_gain.py  double-injection loop gain against an analytic loop
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402
import loop_post  # noqa: E402
from hall_reading import ReadingError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "loop_two_pole.cir"
FREQUENCIES = [0.5e6, 0.7e6, 1.0e6, 1.4e6, 2.0e6]
CYCLES = 8
SETTLE = 5e-6

DECK = """loop_two_pole injection run
.include {case}
xloop   fwd   ret   loop_two_pole
vret    ret   node  0
vinj    fwd   node  dc 0 sin(0 {vamp} {freq})
iinj    0     node  dc 0 sin(0 {iamp} {freq})
.control
tran {step} {stop} 0 {step}
set wr_singlescale
wrdata {out} v(fwd) v(ret) i(vinj) i(vret)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Analytic loop
# ----------------------------------------------------------------------------
def case_values():
    values = {}
    for line in CASE.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "grc" and not line.startswith("*"):
            values[words[0]] = float(words[-1].lower()
                                     .replace("k", "e3").replace("m", "e-3")
                                     .replace("n", "e-9").replace("p", "e-12"))
    return values


def analytic_gain(freq):
    v = case_values()
    s = 2j * np.pi * np.asarray(freq)
    parallel = lambda r, c: r / (1 + s * r * c)
    first = v["g1"] * parallel(v["r1"], v["c1"])
    driving = parallel(v["ro"], v["co"])
    forward = parallel(v["ri"], v["ci"])
    return first * v["g2"] * driving * forward / (driving + forward)


def analytic_margin():
    freq = np.logspace(4, 8, 400001)
    gain = analytic_gain(freq)
    k = np.argmax(np.abs(gain) < 1)
    return 180 + np.degrees(np.unwrap(np.angle(gain))[k])


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
def simulate(workdir, freq, injection):
    out = workdir / f"{injection}_{freq:.0f}.txt"
    deck = workdir / f"{injection}_{freq:.0f}.cir"
    deck.write_text(DECK.format(
        case=CASE, freq=freq, out=out.name,
        vamp=10e-3 if injection == "voltage" else 0,
        iamp=10e-6 if injection == "current" else 0,
        step=1 / (freq * 100), stop=SETTLE + CYCLES / freq))
    subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, check=True,
                   capture_output=True, timeout=60)
    data = np.loadtxt(out)
    return data[:, 0], data[:, 1:]


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")
    workdir = tmp_path_factory.mktemp("loop")
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    return {(freq, injection): simulate(workdir, freq, injection)
            for freq in FREQUENCIES for injection in ("voltage", "current")}


def measured(records):
    combined, voltage_only = [], []
    for freq in FREQUENCIES:
        time, columns = records[(freq, "voltage")]
        tv = loop_gain.injection_ratio(
            loop_gain.phasor(time, columns[:, 0], freq, CYCLES),
            loop_gain.phasor(time, columns[:, 1], freq, CYCLES))
        time, columns = records[(freq, "current")]
        ti = loop_gain.injection_ratio(
            loop_gain.phasor(time, -columns[:, 2], freq, CYCLES),
            loop_gain.phasor(time, columns[:, 3], freq, CYCLES))
        combined.append((freq, loop_gain.combine(tv, ti)))
        voltage_only.append((freq, tv))
    return combined, voltage_only


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_case_is_near_45_degrees():
    assert 40 < analytic_margin() < 50


def test_combined_method_matches_analytic_margin(records):
    combined, _ = measured(records)
    _, margin = loop_gain.phase_margin(combined)
    assert abs(margin - analytic_margin()) < 2.0


def test_combined_gain_matches_at_each_frequency(records):
    combined, _ = measured(records)
    for freq, gain in combined:
        expected = analytic_gain(freq)
        assert abs(gain / expected - 1) < 0.03


def test_voltage_injection_alone_reads_high(records):
    _, voltage_only = measured(records)
    _, margin = loop_gain.phase_margin(voltage_only)
    assert margin > analytic_margin() + 10


def test_phasor_of_known_tone_on_uneven_grid():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0, 10e-6], rng.uniform(0, 10e-6, 4000)]))
    values = 0.3 + 2e3 * time + 0.5 * np.cos(2 * np.pi * 1e6 * time - 0.7)
    value = loop_gain.phasor(time, values, 1e6, 8)
    assert abs(value - 0.5 * np.exp(-0.7j)) < 1e-3


def test_gap_outside_the_window_is_accepted():
    time = np.concatenate([np.linspace(0, 1e-6, 11), np.linspace(2e-6, 10e-6, 8001)])
    values = 0.5 * np.cos(2 * np.pi * 1e6 * time - 0.7)
    value = loop_gain.phasor(time, values, 1e6, 8)
    assert abs(value - 0.5 * np.exp(-0.7j)) < 1e-3


def test_coarse_record_is_refused():
    time = np.linspace(0, 10e-6, 10001)
    time = time[(time < 5e-6) | (time > 5.05e-6)]
    values = 0.5 * np.cos(2 * np.pi * 1e6 * time)
    with pytest.raises(ValueError, match="steps"):
        loop_gain.phasor(time, values, 1e6, 8)
    coarse = np.linspace(0, 10e-6, 201)
    with pytest.raises(ValueError, match="steps"):
        loop_gain.phasor(coarse, np.cos(2 * np.pi * 1e6 * coarse), 1e6, 8)


def test_too_few_cycles_raise(records):
    time, columns = records[(FREQUENCIES[0], "voltage")]
    with pytest.raises(ValueError):
        loop_gain.phasor(time, columns[:, 0], FREQUENCIES[0], 100)
    with pytest.raises(ValueError):
        loop_gain.phasor(time, columns[:, 0], FREQUENCIES[0], 0)


def test_no_crossing_in_range_raises():
    below = [(freq, analytic_gain(freq)) for freq in (1e5, 2e5, 3e5)]
    with pytest.raises(ValueError):
        loop_gain.phase_margin(below)
    above = [(freq, analytic_gain(freq)) for freq in (5e6, 1e7, 2e7)]
    with pytest.raises(ValueError):
        loop_gain.phase_margin(above)


# ----------------------------------------------------------------------------
# Common-mode step response
# ----------------------------------------------------------------------------
def second_order_step(damping, natural_hz, start, stop, size):
    """Underdamped second-order step of size at start, from 0.6 V."""
    time = np.linspace(0, stop, 200001)
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    late = np.clip(time - start, 0, None)
    shape = 1 - np.exp(-damping * omega * late) * (
        np.cos(damped * late) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * late))
    return time, 0.6 + size * shape


@pytest.mark.parametrize("size", [0.02, -0.04])
def test_step_response_known_answer(size):
    damping, natural, start = 0.5, 5e6, 1e-6
    time, values = second_order_step(damping, natural, start, 3e-6, size)
    step, overshoot, settle = loop_gain.step_response(time, values, start)

    expected_overshoot = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    after = time >= start
    outside = np.abs(values[after] - 0.6 - size) > 0.02 * abs(size)
    expected_settle = time[after][np.nonzero(outside)[0][-1]] - start

    assert step == pytest.approx(size, rel=1e-3)
    assert overshoot == pytest.approx(expected_overshoot, abs=0.2)
    assert settle == pytest.approx(expected_settle, abs=2e-9)


def test_step_response_needs_the_whole_step():
    time, values = second_order_step(0.5, 5e6, 1e-6, 3e-6, 0.02)
    with pytest.raises(ValueError, match="does not hold"):
        loop_gain.step_response(time, values, 2.9e-6)
    with pytest.raises(ValueError, match="does not move"):
        loop_gain.step_response(time, np.full_like(time, 0.6), 1e-6)


# ----------------------------------------------------------------------------
# Run cost from the log
# ----------------------------------------------------------------------------
COST_LOG = """No. of Data Rows : 32030
Accepted timepoints = 32031

Transient iterations = 81234

Transient analysis time = 105.25
tone1_hz = 6.0000000000e+06
"""


def test_run_cost_known_answer():
    assert loop_post.run_cost(COST_LOG) == (32031, 81234, 105.25)


@pytest.mark.parametrize("log", [
    COST_LOG.replace("Transient iterations = 81234\n", ""),
    COST_LOG.replace("105.25", "105.2x"),
    COST_LOG + "Accepted timepoints = 12\n",
])
def test_run_cost_refuses_a_missing_or_garbled_log(log):
    with pytest.raises(ReadingError):
        loop_post.run_cost(log)
