# ============================================================================
# test_block_runs.py  block-run measurements against signals with known answers
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import block_runs  # noqa: E402
from hall_reading import ReadingError  # noqa: E402

VDD = 1.8
PHASE = 0.5e-6
GAP = 5e-9


# ----------------------------------------------------------------------------
# Synthetic records
# ----------------------------------------------------------------------------
def phases(time, count):
    """Main and early phases: A from 0.27 us, B from 0.77 us, and so on."""
    record = {name: np.zeros_like(time) for name in ("v(phia)", "v(phib)", "v(phiae)", "v(phibe)")}
    starts = []
    for index in range(count):
        start = 0.27e-6 + index * PHASE
        end = start + PHASE - 2 * GAP
        main, early = ("v(phia)", "v(phiae)") if index % 2 == 0 else ("v(phib)", "v(phibe)")
        on = (time >= start) & (time < end + 1e-9)
        record[main][on] = VDD
        record[early][(time >= start) & (time < end)] = VDD
        starts.append(start)
    return record, starts


def response(time, starts, steps, tau, slew=None):
    """Output that settles exponentially after each start, slewing above slew."""
    output = np.zeros_like(time)
    level = 0.0
    for start, step in zip(starts, steps):
        after = time >= start
        elapsed = time[after] - start
        if slew is not None and abs(step) / tau > slew:
            # slew until the remaining error can follow the exponential
            ramp = (abs(step) - slew * tau) / slew
            moved = np.where(elapsed < ramp, slew * elapsed,
                             abs(step) - slew * tau * np.exp(-(elapsed - ramp) / tau))
            moved = np.sign(step) * moved
        else:
            moved = step * (1 - np.exp(-elapsed / tau))
        output[after] = level + moved
        level += step
    return output


@pytest.fixture
def transfer_record():
    time = np.linspace(0, 3.3e-6, 66001)
    record, starts = phases(time, 6)
    record["time"] = time
    record["out1"] = response(time, starts, [0.020, -0.040, 0.040, -0.040, -0.400, 0.800],
                              7e-9, slew=25e6)
    record["out2"] = response(time, starts, [0.0, 0.020, -0.020, 0.020, -0.020, -0.420], 18e-9)
    return record


# ----------------------------------------------------------------------------
# Integrator transfers
# ----------------------------------------------------------------------------
def test_settling_of_an_exponential():
    time = np.linspace(0, 500e-9, 50001)
    values = 0.3 + 0.02 * (1 - np.exp(-time / 9e-9))
    result = block_runs.settling(time, values, 0.0, 480e-9)
    assert result["tau"] == pytest.approx(9e-9, rel=1e-3)
    assert result["step"] == pytest.approx(0.02, rel=1e-6)
    assert result["slope"] == pytest.approx(0.02 / 9e-9, rel=1e-2)


def test_settling_after_a_feedthrough_kick():
    time = np.linspace(0, 500e-9, 50001)
    kick = -0.25 * np.exp(-time / 1e-9) * (1 - np.exp(-time / 0.2e-9))
    values = 0.02 * (1 - np.exp(-time / 9e-9) + kick)
    assert block_runs.settling(time, values, 0.0, 480e-9)["tau"] == pytest.approx(9e-9, rel=1e-2)


def test_integrators_with_and_without_slew(transfer_record):
    results = block_runs.integrator_parameters(transfer_record, VDD)
    first, second = results["out1"], results["out2"]
    assert first["tau"] == pytest.approx(7e-9, rel=0.02)
    assert first["limits"]
    assert first["slew"] == pytest.approx(25e6, rel=0.02)
    assert second["tau"] == pytest.approx(18e-9, rel=0.02)
    assert not second["limits"]
    assert second["slew"] == pytest.approx(0.42 / 18e-9, rel=0.02)


def test_small_step_beside_a_large_one_is_left_out(transfer_record):
    # out2's phase-5 step runs beside out1's -400 mV step; a slow tail there
    # would spread the time constants if it were counted
    time = transfer_record["time"]
    start = 0.27e-6 + 4 * PHASE
    late = (time > start) & (time < start + PHASE)
    transfer_record["out2"][late] += 0.01 * np.exp(-(time[late] - start) / 60e-9)
    result = block_runs.integrator_parameters(transfer_record, VDD)["out2"]
    assert result["tau"] == pytest.approx(18e-9, rel=0.02)
    assert result["count"] == 3


def test_record_without_transfers_fails():
    time = np.linspace(0, 1e-6, 1001)
    record = {"time": time, "out1": time * 0, "out2": time * 0}
    for name in ("v(phia)", "v(phib)", "v(phiae)", "v(phibe)"):
        record[name] = np.zeros_like(time)
    with pytest.raises(ReadingError, match="no complete transfer"):
        block_runs.integrator_parameters(record, VDD)


def test_transfer_that_never_settles_fails(transfer_record):
    transfer_record["out1"] = transfer_record["time"] * 1e5
    with pytest.raises(ReadingError):
        block_runs.integrator_parameters(transfer_record, VDD)


# ----------------------------------------------------------------------------
# OTA transfer curve
# ----------------------------------------------------------------------------
def sweep(gain, limit, ramp_offset, points=4001):
    """Output down to -0.85 V, up to +0.85 V and down, of a tanh amplifier.

    ramp_offset is the input that the ramp itself needs, positive on rising
    stretches; the output saturates where the tanh flattens.
    """
    targets = np.concatenate([np.linspace(0, -0.85, points // 4),
                              np.linspace(-0.85, 0.85, points // 2)[1:],
                              np.linspace(0.85, -0.85, points // 2)[1:]])
    output = limit * np.tanh(targets / limit)
    static = limit / gain * np.arctanh(output / limit)
    direction = np.sign(np.gradient(targets))
    return output, static + ramp_offset * direction


def test_gain_and_half_gain_points_of_a_tanh():
    output, inputs = sweep(gain=5000.0, limit=0.6, ramp_offset=350e-6)
    result = block_runs.ota_parameters(output, inputs)
    assert result["gain"] == pytest.approx(5000.0, rel=5e-3)
    assert result["swing_pos"] == pytest.approx(0.6 / math.sqrt(2), rel=1e-2)
    assert result["swing_neg"] == pytest.approx(-0.6 / math.sqrt(2), rel=1e-2)


def test_sweep_that_never_halves_the_gain_fails():
    output, inputs = sweep(gain=5000.0, limit=50.0, ramp_offset=0.0)
    with pytest.raises(ReadingError, match="half the gain"):
        block_runs.ota_parameters(output, inputs)


def test_sweep_that_is_not_a_triangle_fails():
    output = np.linspace(-0.8, 0.8, 500)
    with pytest.raises(ReadingError):
        block_runs.ota_parameters(output, output / 5000)


# ----------------------------------------------------------------------------
# Comparator thresholds
# ----------------------------------------------------------------------------
def comparator_record(levels, below, above, undecided=None):
    """Strobes every 0.5 us; each decision compares with the threshold its history picks."""
    time = np.arange(0, (len(levels) + 1) * PHASE, 1e-9)
    y2 = np.zeros_like(time)
    q = np.zeros_like(time)
    strobe = np.zeros_like(time)
    previous = 0
    for index, level in enumerate(levels):
        instant = 0.25e-6 + index * PHASE
        y2[time >= instant - 250e-9] = level
        strobe[(time >= instant) & (time < instant + 3e-9)] = VDD
        decision = int(level > (below if previous == 0 else above))
        value = VDD * decision if index != undecided else VDD / 2
        q[time >= instant + 2e-9] = value
        previous = decision
    return {"time": time, "y2": y2, "v(q)": q, "v(strobe)": strobe, "v(vdd)": np.full_like(time, VDD)}


def bisection_levels(below, above, count=40):
    low = {0: -5e-3, 1: -5e-3}
    high = {0: 5e-3, 1: 5e-3}
    levels, previous, decision = [0.0], 0, int(0.0 > below)
    for _ in range(count):
        bracket = decision
        level = (low[bracket] + high[bracket]) / 2
        levels.append(level)
        previous, decision = decision, int(level > (below if decision == 0 else above))
        if decision:
            high[bracket] = min(high[bracket], level)
        else:
            low[bracket] = max(low[bracket], level)
    return levels


def test_thresholds_from_below_and_from_above():
    below, above = -36.3e-6, -36.9e-6
    record = comparator_record(bisection_levels(below, above), below, above)
    result = block_runs.comparator_parameters(record, VDD)
    assert result["below"] == pytest.approx(below, abs=1e-6)
    assert result["above"] == pytest.approx(above, abs=1e-6)
    assert result["hysteresis"] == pytest.approx(below - above, abs=2e-6)


def test_undecided_strobe_fails():
    levels = bisection_levels(-36.3e-6, -36.9e-6)
    record = comparator_record(levels, -36.3e-6, -36.9e-6, undecided=7)
    with pytest.raises(ReadingError, match="no decision"):
        block_runs.comparator_parameters(record, VDD)


def test_unbracketed_threshold_fails():
    record = comparator_record([1e-3] * 10, 0.0, 0.0)
    with pytest.raises(ReadingError, match="not bracketed"):
        block_runs.comparator_parameters(record, VDD)


def test_contradicting_decisions_fail():
    below, above = -36.3e-6, -36.9e-6
    levels = bisection_levels(below, above)
    record = comparator_record(levels, below, above)
    # move the input of a high decision far below the threshold
    index = next(number for number, level in enumerate(levels) if number > 5 and level > -30e-6)
    instant = 0.25e-6 + index * PHASE
    time = record["time"]
    record["y2"][(time >= instant - 250e-9) & (time < instant + 250e-9)] = -2e-3
    with pytest.raises(ReadingError, match="lies above"):
        block_runs.comparator_parameters(record, VDD)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def spectrum(white, crossing, alpha):
    frequency = np.logspace(np.log10(30), np.log10(3e6), 101)
    density = white * np.sqrt(1 + (crossing / frequency) ** alpha)
    return frequency, density


def band_rms(white, crossing, alpha):
    low, high = block_runs.NOISE_BAND_HZ
    flicker = white ** 2 * crossing ** alpha
    part = (high ** (1 - alpha) - low ** (1 - alpha)) / (1 - alpha)
    return math.sqrt(white ** 2 * (high - low) + flicker * part)


def test_white_level_exponent_and_corners():
    white, crossing, alpha = 19e-9, 18e3, 0.87
    frequency, density = spectrum(white, crossing, alpha)
    rms = band_rms(white, crossing, alpha)
    result = block_runs.noise_parameters(frequency, density, rms)
    assert result["white"] == pytest.approx(white, rel=1e-3)
    assert result["alpha"] == pytest.approx(alpha, abs=2e-3)
    assert result["crossing"] == pytest.approx(crossing, rel=1e-2)
    low, high = block_runs.NOISE_BAND_HZ
    pure = white ** 2 * ((high - low) + result["corner"] * math.log(high / low))
    assert math.sqrt(pure) == pytest.approx(rms, rel=1e-6)


def test_band_rms_that_disagrees_with_the_spectrum_fails():
    frequency, density = spectrum(19e-9, 18e3, 0.87)
    with pytest.raises(ReadingError):
        block_runs.noise_parameters(frequency, density, 2 * band_rms(19e-9, 18e3, 0.87))


def test_spectrum_with_a_negative_density_fails():
    frequency, density = spectrum(19e-9, 18e3, 0.87)
    density[40] = -density[40]
    with pytest.raises(ReadingError):
        block_runs.noise_parameters(frequency, density, band_rms(19e-9, 18e3, 0.87))


# ----------------------------------------------------------------------------
# Logs and the command line
# ----------------------------------------------------------------------------
FIRST_PAUSE = """6 : condition met: stop  when time = 5e-07
doAnalyses: Too many iterations without convergence

tran simulation interrupted
7 : condition met: stop  when time = 1e-06
doAnalyses: pause requested
simulation interrupted
"""


def test_first_pause_of_a_transient_passes():
    block_runs.check_log(FIRST_PAUSE, "deck")


@pytest.mark.parametrize("line", [
    "Error: no such vector y2",
    "Warning from checkvalid: vector done0 is not available or has zero length.",
    "Note: Transient op started",
    "doAnalyses: Too many iterations without convergence",
    "Error: Transient op failed, timestep too small",
])
def test_failure_in_a_log_fails(line):
    with pytest.raises(ReadingError):
        block_runs.check_log(FIRST_PAUSE + line + "\n", "deck")


def test_missing_netlist_makes_the_command_fail(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    status = block_runs.main(["--folder", str(tmp_path / "run"), "--header", str(header),
                              "--netlist", str(tmp_path / "absent.spice")])
    assert status == 1
    assert "absent.spice" in capsys.readouterr().err
    assert not (tmp_path / "run" / "model_parameters.txt").exists()


# ----------------------------------------------------------------------------
# Front end at zero field
# ----------------------------------------------------------------------------
def front_record(offset, leak, start_level, pattern_sign, phases=72):
    """y1 held through each phase, stepped at its start by the decision,
    the offset and the leak; the decisions go two up, two down."""
    levels = [start_level]
    for index in range(phases):
        decision = pattern_sign * (1 if (index // 2) % 2 == 0 else -1)
        levels.append(levels[-1] * (1 - leak) + offset - decision * 0.022)
    time = np.arange(0, 6e-6 + phases * PHASE, 5e-9)
    index = np.clip(np.floor((time - 6e-6) / PHASE).astype(int) + 1, 0, phases)
    y1 = np.array(levels)[index]
    return {"time": time, "v(retp)": 0.6 + y1 / 2, "v(retn)": 0.6 - y1 / 2}


def test_front_offset_known_answer():
    high = front_record(-20e-6, 2e-4, -0.030, 1)
    low = front_record(-20e-6, 2e-4, 0.025, -1)
    found = block_runs.front_offset(high, low)
    assert found["offset"] == pytest.approx(-20e-6, abs=1e-6)
    assert found["leak"] == pytest.approx(2e-4, rel=0.05)


def test_front_offset_needs_two_levels_of_y1():
    high = front_record(-20e-6, 2e-4, 0.001, 1)
    low = front_record(-20e-6, 2e-4, 0.002, 1)
    with pytest.raises(ReadingError):
        block_runs.front_offset(high, low)


def test_front_drift_missing_column():
    record = front_record(0, 0, 0, 1)
    del record["v(retn)"]
    with pytest.raises(ReadingError):
        block_runs.front_drift(record)


# ----------------------------------------------------------------------------
# Orientation currents
# ----------------------------------------------------------------------------
def drive_record(currents, change=12.02e-6):
    """Terminal currents of the four orientations, each in its own phases and CHOP state."""
    time = np.arange(0.0, 18e-6 + 1e-9, 20e-9)
    phase_b = ((time - 6e-6) % 1e-6) >= 0.5e-6
    high = time > change + 1.2e-6
    record = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(chop)": np.where(time > change, VDD, 0.0)}
    for orientation, (terminal, _, level) in block_runs.ORIENTATIONS.items():
        active = (phase_b if orientation in "bd" else ~phase_b) & (high if level else ~high)
        record[terminal] = np.where(active, currents[orientation], 0.0)
    return record


@pytest.mark.parametrize("currents", [{"a": 1.01e-3, "b": 0.99e-3, "c": 1.02e-3, "d": 0.98e-3},
                                      {"a": 0.98e-3, "b": 1.02e-3, "c": 0.99e-3, "d": 1.01e-3}])
def test_orientation_currents_known_answer(currents):
    found = block_runs.orientation_currents(drive_record(currents))
    assert found == pytest.approx(currents, rel=1e-9)


def test_orientation_currents_need_every_terminal():
    record = drive_record({"a": 1e-3, "b": 1e-3, "c": 1e-3, "d": 1e-3})
    del record["i(v.xplate.vsense3)"]
    with pytest.raises(ReadingError):
        block_runs.orientation_currents(record)


def test_orientation_currents_need_one_change_of_chop():
    record = drive_record({"a": 1e-3, "b": 1e-3, "c": 1e-3, "d": 1e-3})
    record["v(chop)"] = np.zeros_like(record["time"])
    with pytest.raises(ReadingError):
        block_runs.orientation_currents(record)


# ----------------------------------------------------------------------------
# Decision changes of the front-end run
# ----------------------------------------------------------------------------
def decision_record(change_at):
    """Main phases from 6 us with 15 ns gaps; the decision goes two phases
    high, two low, changing change_at after the start of every other phase."""
    time = np.arange(0.0, 38e-6, 0.5e-9)
    into = (time - 6e-6) % PHASE
    main = (time >= 6e-6) & (into >= 15e-9)
    phase_b = ((time - 6e-6) % (2 * PHASE)) >= PHASE
    steps = np.floor((time - 6e-6 - change_at) / (2 * PHASE))
    decision = np.where(steps % 2 == 0, VDD, 0.0)
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(q)": decision,
            "v(phia)": np.where(main & ~phase_b, VDD, 0.0), "v(phib)": np.where(main & phase_b, VDD, 0.0)}


def test_decision_that_changes_in_the_gap_passes():
    assert block_runs.decision_in_gap(decision_record(7e-9)) == 18


@pytest.mark.parametrize("change_at", [250e-9, 0.75e-6])
def test_decision_that_changes_within_a_transfer_fails(change_at):
    with pytest.raises(ReadingError, match="while v\\(phi[ab]\\) is high"):
        block_runs.decision_in_gap(decision_record(change_at))


def test_decision_that_never_changes_fails():
    record = decision_record(7e-9)
    record["v(q)"] = np.full_like(record["time"], VDD)
    with pytest.raises(ReadingError, match="changes 0 times"):
        block_runs.decision_in_gap(record)


def test_decision_check_needs_the_main_phases():
    record = decision_record(7e-9)
    del record["v(phib)"]
    with pytest.raises(ReadingError, match="no column v\\(phib\\)"):
        block_runs.decision_in_gap(record)
