"""Settling time of the step bench."""

import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bakrune.analysis import settling

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "settling"

T_UP, T_DOWN, T_END = 2e-6, 5.5e-6, 9e-6
WINDOWS = [("up", T_UP, T_DOWN), ("down", T_DOWN, T_END)]
ONE_PERCENT_X = 6.6384
HALF_PERCENT_X = 7.4301
LOW_V, HIGH_V = 0.5e-3, 5e-3
HOLD_START, HOLD_END = 1e-6, 3.2e-6


def poles(tau: float, time: float) -> float:
    if time <= 0:
        return 0.0
    return 1 - (1 + time / tau) * math.exp(-time / tau)


def damped(zeta: float, natural_hz: float, time: float) -> float:
    """Unit step of a second-order low-pass with damping zeta."""
    if time <= 0:
        return 0.0
    omega = 2 * math.pi * natural_hz
    damped_omega = omega * math.sqrt(1 - zeta * zeta)
    return 1 - math.exp(-zeta * omega * time) / math.sqrt(1 - zeta * zeta) * math.sin(
        damped_omega * time + math.acos(zeta))


def two_poles(tau_a: float, tau_b: float, time: float) -> float:
    """Unit step of two real poles."""
    if time <= 0:
        return 0.0
    if tau_a == tau_b:
        return poles(tau_a, time)
    return 1 - (tau_a * math.exp(-time / tau_a) - tau_b * math.exp(-time / tau_b)) / (tau_a - tau_b)


def one_pole(tau: float, time: float) -> float:
    return 1 - math.exp(-time / tau) if time > 0 else 0.0


def true_settle_s(response, band: float = settling.BAND, stop: float = 20e-6) -> float:
    """Last entry of a unit step response into the band around 1, found numerically."""
    # Find the last 1 ns step that leaves the band
    step = 1e-9
    outside = [index for index in range(round(stop / step) + 1) if abs(response(index * step) - 1) > band]
    assert outside and outside[-1] * step < stop / 2, "the response does not settle before the search stops"

    # Bisect inside it
    low, high = outside[-1] * step, (outside[-1] + 1) * step
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(response(middle) - 1) > band else (low, middle)
    return high


def peak_pct(zeta: float) -> float:
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta * zeta))


def sampled(shape, stop: float, points_per_s: float = 1e9) -> list:
    # Divide rather than multiply, so that grid times land exactly on times like 4e-6
    return [(index / points_per_s, shape(index / points_per_s)) for index in range(round(stop * points_per_s) + 1)]


def thinned(shape, stop: float, removed) -> list:
    """A wave on the 1 ns grid with the samples of the given indices left out."""
    removed = set(removed)
    return [row for index, row in enumerate(sampled(shape, stop)) if index not in removed]


def bench_wave(tau_up: float, tau_down: float) -> list:
    def shape(time):
        return LOW_V + (HIGH_V - LOW_V) * (poles(tau_up, time - T_UP) - poles(tau_down, time - T_DOWN))

    return sampled(shape, T_END)


def ringing_wave(zeta_up: float, zeta_down: float) -> list:
    def shape(time):
        return LOW_V + (HIGH_V - LOW_V) * (damped(zeta_up, 2e6, time - T_UP) - damped(zeta_down, 2e6, time - T_DOWN))

    return sampled(shape, T_END)


def settled_us(wave: list, start: float, end: float, **options) -> float:
    seconds = settling.settle_time(wave, start, end, **options)
    print(f"window {start * 1e6:g} to {end * 1e6:g} us settled in {seconds * 1e6:.4f} us")
    return seconds * 1e6


def bench_us(wave: list) -> float:
    figure = settling.settle_us(wave, WINDOWS)
    print(f"bench figure {figure:.4f} us")
    return figure


def write_wave(path: Path, wave: list) -> None:
    # Write the columns as ngspice wrdata does
    path.write_text("".join(f" {time:.8e}  {volts:.8e} \n" for time, volts in wave))


def test_two_poles_agree_with_hand_calculation():
    # Two equal poles settle to 1 % when (1 + x) exp(-x) = 0.01, at x = t / tau = 6.6384.
    #   x = 6.6384:  exp(-x) = 1.3094e-3,  (1 + x) exp(-x) = 7.6384 * 1.3094e-3 = 0.01000
    #   tau = 0.15 us:  6.6384 * 0.15 = 0.9958 us
    tau = 0.15e-6
    wave = sampled(lambda time: poles(tau, time - 1e-6), 5e-6)
    assert settled_us(wave, 1e-6, 5e-6) == pytest.approx(ONE_PERCENT_X * 0.15, rel=0.01)


def test_half_percent_agrees_with_hand_calculation():
    # Two equal poles settle to 0.5 % when (1 + x) exp(-x) = 0.005, at x = 7.4301.
    #   x = 7.4301:  exp(-x) = 5.9311e-4,  (1 + x) exp(-x) = 8.4301 * 5.9311e-4 = 0.005000
    #   tau = 0.15 us:  7.4301 * 0.15 = 1.1145 us
    tau = 0.15e-6
    wave = sampled(lambda time: poles(tau, time - 1e-6), 5e-6)
    assert settled_us(wave, 1e-6, 5e-6, band=settling.HALF_BAND) == pytest.approx(HALF_PERCENT_X * 0.15, rel=0.01)


def test_overshoot_agrees_with_hand_calculation():
    # A second-order step with zeta = 0.6 peaks at exp(-zeta pi / sqrt(1 - zeta^2)) past its final value.
    #   sqrt(1 - 0.36) = 0.8,  0.6 * pi / 0.8 = 2.3562,  exp(-2.3562) = 0.0948, so 9.48 %
    wave = sampled(lambda time: damped(0.6, 2e6, time - 1e-6), 5e-6)
    overshoot = settling.overshoot_pct(wave, 1e-6, 5e-6)
    print(f"overshoot {overshoot:.4f} %")
    assert overshoot == pytest.approx(9.48, abs=0.01)
    assert overshoot == pytest.approx(peak_pct(0.6), rel=1e-3)


def test_two_poles_have_no_overshoot():
    # Stop the window while the output still creeps up, so the final average lies under the last samples
    wave = sampled(lambda time: poles(0.3e-6, time - 1e-6), 5e-6)
    assert settling.overshoot_pct(wave, 1e-6, 4e-6) == 0.0


def test_step_down_overshoots_below_its_final_value():
    # Fall from 5 mV to 0.5 mV with zeta = 0.7, which dips 4.60 % of the step under 0.5 mV
    def shape(time):
        return HIGH_V - (HIGH_V - LOW_V) * damped(0.7, 2e6, time - 1e-6)

    wave = sampled(shape, 5e-6)
    lowest = min(volts for time, volts in wave)
    assert lowest < LOW_V
    assert settling.overshoot_pct(wave, 1e-6, 5e-6) == pytest.approx(peak_pct(0.7), rel=1e-3)
    assert peak_pct(0.7) == pytest.approx(4.60, abs=0.01)


@pytest.mark.parametrize("zeta_up, zeta_down", [(0.5, 0.7), (0.7, 0.5)])
def test_larger_overshoot_wins_in_either_order(zeta_up, zeta_down):
    # zeta = 0.5 overshoots 16.30 %, zeta = 0.7 overshoots 4.60 %
    wave = ringing_wave(zeta_up, zeta_down)
    steps = settling.time_steps(wave, WINDOWS)
    for step, zeta in zip(steps, (zeta_up, zeta_down)):
        print(f"{step.name}: zeta {zeta}, overshoot {step.overshoot_pct:.4f} %")
        assert step.overshoot_pct == pytest.approx(peak_pct(zeta), rel=1e-3)
    assert settling.figures(steps)["overshoot_pct"] == pytest.approx(16.30, abs=0.01)


@pytest.mark.parametrize("tau_up_us, tau_down_us", [(0.2, 0.15), (0.15, 0.2)])
def test_slower_half_percent_wins_in_either_order(tau_up_us, tau_down_us):
    steps = settling.time_steps(bench_wave(tau_up_us * 1e-6, tau_down_us * 1e-6), WINDOWS)
    figures = settling.figures(steps)
    print(figures)
    assert figures["settle_half_pct_us"] == pytest.approx(HALF_PERCENT_X * 0.2, rel=0.01)
    assert figures["settle_us"] == pytest.approx(ONE_PERCENT_X * 0.2, rel=0.01)
    assert figures["overshoot_pct"] == 0.0


def test_settling_past_the_limit_fails_the_row():
    tau = 2.02e-6 / ONE_PERCENT_X
    figure = bench_us(bench_wave(tau, tau))
    assert figure > 2.0
    assert figure == pytest.approx(2.02, rel=0.005)


def test_settling_inside_the_limit_passes_the_row():
    tau = 1.98e-6 / ONE_PERCENT_X
    figure = bench_us(bench_wave(tau, tau))
    assert figure < 2.0
    assert figure == pytest.approx(1.98, rel=0.005)


@pytest.mark.parametrize("tau_up_us, tau_down_us", [(0.25, 0.2), (0.2, 0.25)])
def test_slower_step_wins_in_either_order(tau_up_us, tau_down_us):
    figure = bench_us(bench_wave(tau_up_us * 1e-6, tau_down_us * 1e-6))
    assert figure == pytest.approx(ONE_PERCENT_X * 0.25, rel=0.01)


def test_late_ringing_sets_the_time():
    # Ring 3 % of the step from 1.65 us after the step, in 0.2 us periods decaying
    # with 0.1 us, on top of a fast pole that is inside the band by 0.47 us.
    start, ring_start, amplitude, period, decay = 1e-6, 1.65e-6, 0.03, 0.2e-6, 0.1e-6

    def ring(time):
        return amplitude * math.exp(-time / decay) * math.sin(2 * math.pi * time / period)

    def shape(time):
        late = ring(time - start - ring_start) if time > start + ring_start else 0.0
        return poles(0.07e-6, time - start) + late

    # Solve for the end of the first lobe, which is the last one outside 1 %
    low, high = period / 4, period / 2
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring(middle) > 0.01 else (low, middle)
    expected_us = (ring_start + low) * 1e6
    print(f"hand solution {expected_us:.4f} us")

    # Time the clean pole and the ringing one
    assert settled_us(sampled(lambda time: poles(0.07e-6, time - start), 5e-6), start, 4.5e-6) < 0.5
    figure = settled_us(sampled(shape, 5e-6), start, 4.5e-6)
    assert figure > 1.7
    assert figure == pytest.approx(expected_us, abs=1e-3)


@pytest.mark.parametrize("kind", ["oscillation", "ramp"])
def test_unsettled_output_reads_the_window(kind):
    # Oscillate over exactly two periods in the averaging window, so the final value
    # is the centre of the swing.
    start, end = 1e-6, 4e-6

    def shape(time):
        if time <= start:
            return 0.0
        if kind == "oscillation":
            return 1 + 0.02 * math.cos(2 * math.pi * 20e6 * (time - start))
        return (time - start) / (end - start)

    figure = settled_us(sampled(shape, 5e-6), start, end)
    assert figure == pytest.approx(3.0, abs=1e-9)
    assert figure > 2.0


def test_final_value_comes_from_the_window_end():
    # Two equal poles of 0.452 us reach 1 % at 3.0 us. A window ending at 1.9 us
    # sees a final value that is still 7.8 % short, so the band closes early. The
    # design review read 1.84 us with the final value taken at 1.9 us, and the
    # 100 ns average reads lower again. The last two means catch the output still
    # moving, so the window length is read instead.
    tau = 0.452e-6
    wave = sampled(lambda time: poles(tau, time - 1e-6), 5e-6)
    assert settled_us(wave, 1e-6, 4e-6) > 2.0

    # Time the short window without the tail check
    _, final = settling.step_levels(wave, 1e-6, 2.9e-6)
    print(f"final value {final:.4f} of the step")
    assert 1 - poles(tau, 1.9e-6) == pytest.approx(0.078, abs=5e-4)
    assert final < poles(tau, 1.9e-6)
    unguarded = settled_us(wave, 1e-6, 2.9e-6, tail_limit=math.inf)
    assert unguarded == pytest.approx(1.79, abs=0.01)
    assert settled_us(wave, 1e-6, 2.9e-6, average=1e-9, tail_limit=math.inf) == pytest.approx(1.84, abs=0.01)

    # Time it with the check
    assert settling.tail_change(wave, 1e-6, 2.9e-6) > settling.TAIL_LIMIT
    assert settled_us(wave, 1e-6, 2.9e-6) == pytest.approx(1.9, abs=1e-9)


def test_zero_step_fails():
    wave = sampled(lambda time: LOW_V, 5e-6)
    with pytest.raises(ValueError, match="no step"):
        settled_us(wave, 1e-6, 4e-6)


def test_empty_window_fails():
    wave = sampled(lambda time: poles(0.1e-6, time - 1e-6), 2e-6)
    with pytest.raises(ValueError, match="0 points cover 0 ns between 2.9 us and 3 us"):
        settled_us(wave, 1e-6, 3e-6)


@pytest.mark.parametrize("ratio", [1.0, 2.0])
def test_slow_output_in_a_short_hold_fails_the_row(ratio):
    # Scale two poles, equal or a factor of two apart, to a true 1 % time of 2.5 us
    unit_s = true_settle_s(lambda time: two_poles(1e-6, 1e-6 / ratio, time))
    tau = 1e-6 * 2.5e-6 / unit_s
    true_us = true_settle_s(lambda time: two_poles(tau, tau / ratio, time)) * 1e6
    print(f"poles of {tau * 1e6:.4f} and {tau / ratio * 1e6:.4f} us settle to 1 % in {true_us:.4f} us")
    assert true_us == pytest.approx(2.5, rel=1e-6)

    # Sample it for 2.2 us after the step
    wave = sampled(lambda time: two_poles(tau, tau / ratio, time - HOLD_START), HOLD_END)
    unguarded = settled_us(wave, HOLD_START, HOLD_END, tail_limit=math.inf)
    assert unguarded < 2.0
    change = settling.tail_change(wave, HOLD_START, HOLD_END)
    print(f"last two means differ by {change * 100:.4f} % of the step")
    assert change > settling.TAIL_LIMIT

    # Read the window for both bands
    for band in (settling.BAND, settling.HALF_BAND):
        figure = settled_us(wave, HOLD_START, HOLD_END, band=band)
        assert figure > 2.0
        assert figure == pytest.approx(2.2, abs=1e-9)


@pytest.mark.parametrize("shape", ["one pole", "two poles"])
def test_clean_output_in_a_short_hold_reads_its_true_time(shape):
    if shape == "one pole":
        tau = 1e-6 / math.log(100)
        response = functools.partial(one_pole, tau)
    else:
        tau = 1e-6 / ONE_PERCENT_X
        response = functools.partial(poles, tau)
    true_us = true_settle_s(response) * 1e6
    print(f"{shape} of {tau * 1e6:.4f} us settles to 1 % in {true_us:.4f} us")
    assert true_us == pytest.approx(1.0, rel=1e-3)

    wave = sampled(lambda time: response(time - HOLD_START), HOLD_END)
    assert settling.tail_change(wave, HOLD_START, HOLD_END) < settling.TAIL_LIMIT / 10
    assert settled_us(wave, HOLD_START, HOLD_END) == pytest.approx(true_us, rel=0.01)


@pytest.mark.parametrize("fraction, guarded", [(0.0009, False), (0.0011, True)])
@pytest.mark.parametrize("later", ["higher", "lower"])
@pytest.mark.parametrize("sense", ["rising", "falling"])
def test_tail_change_just_each_side_of_the_limit(sense, later, fraction, guarded):
    tau = 0.1e-6
    initial, settled = (LOW_V, HIGH_V) if sense == "rising" else (HIGH_V, LOW_V)
    rising = 1 if sense == "rising" else -1
    upward = 1 if later == "higher" else -1

    # Ramp the last 200 ns by a rise of `ramp` per 100 ns. The later mean then lies one
    # rise past the earlier one and the final value 1.5 rises past the settled level,
    # which moves the step too:
    #   ramp = fraction * |settled - initial + 1.5 * upward * ramp|
    ramp = fraction * abs(settled - initial) / (1 - 1.5 * rising * upward * fraction)
    ramp_start = HOLD_END - 2 * settling.TAIL_WINDOW_S

    def shape(time):
        level = initial + (settled - initial) * poles(tau, time - HOLD_START)
        return level + upward * ramp * max(time - ramp_start, 0.0) / settling.TAIL_WINDOW_S

    wave = sampled(shape, HOLD_END)
    change = settling.tail_change(wave, HOLD_START, HOLD_END)
    print(f"{sense} step, later mean {later}: means differ by {change * 100:.4f} % of the step")
    assert change == pytest.approx(fraction, rel=0.01)

    # Solve for the entry into each band around the shifted final value
    final = settled + upward * 1.5 * ramp
    for band in (settling.BAND, settling.HALF_BAND):
        figure = settled_us(wave, HOLD_START, HOLD_END, band=band)
        if guarded:
            assert figure == pytest.approx(2.2, abs=1e-9)
            continue
        limit = band * abs(final - initial)
        low, high = 0.0, 2e-6
        for _ in range(60):
            middle = (low + high) / 2
            outside = abs(initial + (settled - initial) * poles(tau, middle) - final) > limit
            low, high = (middle, high) if outside else (low, middle)
        print(f"hand solution {high * 1e6:.4f} us")
        assert figure < 1.0
        assert figure == pytest.approx(high * 1e6, rel=1e-3)


@pytest.mark.parametrize("end, removed, reason", [
    (1.15e-6, (), "too short for two means"),
    (HOLD_END, range(3050, 3201), "0 points cover 0 ns between 3.1 us and 3.2 us"),
    (HOLD_END, range(3151, 3201), "points cover 50 ns"),
    (HOLD_END, range(3000, 3101), "0 points cover"),
    (HOLD_END, range(3000, 3100), "1 point covers 0 ns"),
    (HOLD_END, range(3000, 3060), "points cover 40 ns"),
])
def test_sparse_end_of_window_fails(end, removed, reason):
    # Remove samples by their index on the 1 ns grid
    wave = thinned(lambda time: poles(0.1e-6, time - HOLD_START), HOLD_END, removed)
    print(f"window to {end * 1e6:g} us, {len(set(removed))} samples removed")
    for band in (settling.BAND, settling.HALF_BAND):
        with pytest.raises(ValueError, match=reason):
            settled_us(wave, HOLD_START, end, band=band)


@pytest.mark.parametrize("removed, reason", [
    (range(1900, 1910), None),
    (range(1900, 1911), "points cover 89 ns"),
    (set(range(1900, 2001)) - {1950}, "1 point covers 0 ns between 1.9 us and 2 us"),
    (range(1900, 2001), "0 points cover"),
])
def test_sparse_level_before_the_step_fails(removed, reason):
    # The level before the step at 2 us is the mean from 1.9 to 2 us. Remove samples
    # there by their index on the 1 ns grid: 90 ns of cover passes, 89 ns fails.
    wave = thinned(lambda time: poles(0.1e-6, time - 2e-6), 4.5e-6, removed)
    print(f"{len(set(removed))} samples removed before the step")
    if reason is None:
        initial, final = settling.step_levels(wave, 2e-6, 4.5e-6)
        assert initial == pytest.approx(0.0, abs=1e-12)
        assert final == pytest.approx(1.0, abs=1e-3)
        return
    with pytest.raises(ValueError, match=reason):
        settling.step_levels(wave, 2e-6, 4.5e-6)
    with pytest.raises(ValueError, match=reason):
        settled_us(wave, 2e-6, 4.5e-6)


def test_good_log_reads_the_times():
    assert settling.read_times((CASES / "good_log.txt").read_text()) == WINDOWS


def test_one_step_log_reads_one_window():
    assert settling.read_times("step_times t_up=1.5e-06 t_end=4.5e-06\n") == [("up", 1.5e-6, 4.5e-6)]


@pytest.mark.parametrize("end_us, passed", [(3.7, True), (3.699, False)])
def test_one_step_hold_just_past_the_limit_fails(end_us, passed):
    windows = settling.read_times(f"step_times t_up=1.5e-06 t_end={end_us * 1e-6:.6g}\n")
    if passed:
        settling.check_holds(windows)
    else:
        with pytest.raises(ValueError, match="up level is held 2.199 us, shorter than 2.2 us"):
            settling.check_holds(windows)


@pytest.mark.parametrize("text, reason", [
    ("No. of Data Rows : 231877\n", "no step_times line"),
    ("step_times t_up=2e-06 t_down=5.5e-06 t_end=9e-06\n" * 2, "2 step_times lines"),
    ("step_times t_up=2e-06 t_down=2e-06 t_end=9e-06\n", "not increasing"),
    ("step_times t_up=0 t_down=5.5e-06 t_end=9e-06\n", "not increasing"),
    ("step_times t_up=2e-06 t_down=5.5e-06 t_end=1e999\n", "out of range"),
    ("step_times t_up=4e-06 t_end=2e-06\n", "not increasing"),
    ("step_times t_up=2e-06 t_down=5.5e-06\n", "not a readable step_times line"),
    ("step_times t_end=9e-06\n", "not a readable step_times line"),
    ((CASES / "garbled_log.txt").read_text(), "not a readable step_times line"),
])
def test_unreadable_log_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        settling.read_times(text)


def test_repeated_sample_is_dropped():
    wave = settling.read_wave(" 0  1\n 1e-9  2\n 1e-9  2\n\n 2e-9  3\n")
    assert wave == [(0.0, 1.0), (1e-9, 2.0), (2e-9, 3.0)]


@pytest.mark.parametrize("text, reason", [
    ((CASES / "garbled_wave.txt").read_text(), "line 7 is not a time and a value"),
    ((CASES / "backward_wave.txt").read_text(), "line 8 does not advance"),
    (" 0  1\n 1e-9  2\n 1e-9  2.5\n 2e-9  3\n", "line 3 does not advance"),
    (" 0  1\n 1e-9  nan\n 2e-9  3\n", "line 2 is not a time and a value"),
    (" 0  1\n 1e-9  2\n", "holds 2 points"),
])
def test_unreadable_wave_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        settling.read_wave(text)


def good_run(folder: Path) -> Path:
    folder.mkdir(exist_ok=True)
    shutil.copy(CASES / "good_log.txt", folder / "run.log")
    write_wave(folder / "step.txt", bench_wave(0.2e-6, 0.25e-6))
    return folder


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.fullmatch(r"settle_us = (\S+)\novershoot_pct = (\S+)\nsettle_half_pct_us = (\S+)\n", output.out)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(ONE_PERCENT_X * 0.25, rel=0.01)
    assert float(found.group(2)) == 0.0
    assert float(found.group(3)) == pytest.approx(HALF_PERCENT_X * 0.25, rel=0.01)
    assert "up at 2 us" in output.err and "down at 5.5 us" in output.err


def test_main_times_a_single_up_step(tmp_path, monkeypatch, capsys):
    # The bench's CI form holds -20 dBm for 2.2 us after one up step at 2 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("step_times t_up=2e-06 t_end=4.2e-06\n")
    write_wave(tmp_path / "step.txt", [row for row in bench_wave(0.2e-6, 0.25e-6) if row[0] <= 4.2e-6 + 1e-15])

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.fullmatch(r"settle_us = (\S+)\novershoot_pct = (\S+)\nsettle_half_pct_us = (\S+)\n", output.out)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(ONE_PERCENT_X * 0.2, rel=0.01)
    assert "up at 2 us" in output.err and "down" not in output.err


def test_main_reports_an_unsettled_step(tmp_path, monkeypatch, capsys):
    # Hold 2.2 us after the up step, behind two equal poles that settle in 2.5 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("step_times t_up=2e-06 t_end=4.2e-06\n")
    tau = 2.5e-6 / ONE_PERCENT_X
    write_wave(tmp_path / "step.txt", sampled(lambda time: LOW_V + (HIGH_V - LOW_V) * poles(tau, time - 2e-6), 4.2e-6))

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.fullmatch(r"settle_us = (\S+)\novershoot_pct = (\S+)\nsettle_half_pct_us = (\S+)\n", output.out)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(2.2, abs=1e-5)
    assert float(found.group(3)) == pytest.approx(2.2, abs=1e-5)
    reported = re.search(r"up not settled within the window: last two 100 ns means differ by (\S+) % of the step",
                         output.err)
    assert reported, output.err
    assert float(reported.group(1)) > 0.1

    # Leave a settled run unreported
    good_run(tmp_path)
    assert settling.main([]) == 0
    assert "not settled" not in capsys.readouterr().err


def test_main_prints_the_larger_overshoot(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    write_wave(tmp_path / "step.txt", ringing_wave(0.7, 0.5))

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.search(r"^overshoot_pct = (\S+)$", output.out, re.MULTILINE)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(16.30, abs=0.01)


def refused(capsys, reason):
    assert settling.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err


def test_main_without_input_fails(tmp_path, monkeypatch, capsys):
    # Leave SIGNOFF_DIR unset
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    refused(capsys, "SIGNOFF_DIR")

    # Remove the log, then the wave
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    (tmp_path / "run.log").unlink()
    refused(capsys, "run.log not found")
    good_run(tmp_path)
    (tmp_path / "step.txt").unlink()
    refused(capsys, "step.txt not found")


def test_main_refuses_short_holds_and_cut_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))

    # Shorten the down level to 1.9 us
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("t_end=9e-06", "t_end=7.4e-06"))
    refused(capsys, "down level is held 1.9 us")

    # Stop the wave 50 ns early, which still leaves points in the last window
    good_run(tmp_path)
    write_wave(tmp_path / "step.txt", [row for row in bench_wave(0.2e-6, 0.25e-6) if row[0] <= 8.95e-6])
    refused(capsys, "before t_end")


def test_main_refuses_garbled_empty_and_sparse_waves(tmp_path, monkeypatch, capsys):
    # Garble the wave, then empty it
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    shutil.copy(CASES / "garbled_wave.txt", tmp_path / "step.txt")
    refused(capsys, "line 7 is not a time and a value")
    (tmp_path / "step.txt").write_text("")
    refused(capsys, "holds 0 points")

    # Leave a single sample in the 100 ns before the down step
    wave = [row for row in bench_wave(0.2e-6, 0.25e-6) if not 5.4e-6 - 1e-15 < row[0] < 5.5e-6 - 1e-15]
    write_wave(tmp_path / "step.txt", wave)
    refused(capsys, "1 point covers 0 ns between 5.4 us and 5.5 us")


@pytest.mark.parametrize("first_us, passed", [(1.9, True), (1.901, False), (2.5, False)])
def test_wave_starting_after_the_first_average_fails(tmp_path, monkeypatch, capsys, first_us, passed):
    # The level before the up step at 2 us is averaged from 1.9 us
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    write_wave(tmp_path / "step.txt", [row for row in bench_wave(0.2e-6, 0.25e-6) if row[0] >= first_us * 1e-6 - 1e-15])
    code = settling.main([])
    output = capsys.readouterr()
    print(output.err)
    if passed:
        assert code == 0
    else:
        assert code == 1
        assert output.out == ""
        assert "after the level before the up step" in output.err


def test_four_column_wrdata_is_refused(tmp_path, monkeypatch, capsys):
    # ngspice writes wrdata of two vectors as time, value, time, value
    text = (CASES / "four_columns.txt").read_text()
    with pytest.raises(ValueError, match="line 1 holds 4 columns, the wrdata output of 2 vectors"):
        settling.read_wave(text)

    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    shutil.copy(CASES / "four_columns.txt", tmp_path / "step.txt")
    assert settling.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "4 columns" in output.err


def test_post_script_runs_from_the_root(tmp_path):
    def post(folder: Path) -> subprocess.CompletedProcess:
        print(f"running benches/step_post.py on {folder.name}")
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "benches/step_post.py"], cwd=ROOT, env=env,
                              capture_output=True, text=True)

    # Judge a good run
    run = post(good_run(tmp_path / "good"))
    assert run.returncode == 0, run.stderr
    assert re.fullmatch(r"settle_us = \S+\novershoot_pct = \S+\nsettle_half_pct_us = \S+\n", run.stdout), run.stdout

    # Judge a run with a garbled log
    bad = good_run(tmp_path / "bad")
    shutil.copy(CASES / "garbled_log.txt", bad / "run.log")
    run = post(bad)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "step_times" in run.stderr
