"""Settling time of the step bench."""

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


def peak_pct(zeta: float) -> float:
    return 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta * zeta))


def sampled(shape, stop: float, points_per_s: float = 1e9) -> list:
    # Divide rather than multiply, so that grid times land exactly on times like 4e-6
    return [(index / points_per_s, shape(index / points_per_s)) for index in range(round(stop * points_per_s) + 1)]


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
    # 100 ns average reads lower again.
    tau = 0.452e-6
    wave = sampled(lambda time: poles(tau, time - 1e-6), 5e-6)
    assert settled_us(wave, 1e-6, 4e-6) > 2.0

    short = settled_us(wave, 1e-6, 2.9e-6)
    assert short < 2.0
    assert short == pytest.approx(1.79, abs=0.01)
    assert settled_us(wave, 1e-6, 2.9e-6, average=1e-9) == pytest.approx(1.84, abs=0.01)


def test_zero_step_fails():
    wave = sampled(lambda time: LOW_V, 5e-6)
    with pytest.raises(ValueError, match="no step"):
        settled_us(wave, 1e-6, 4e-6)


def test_empty_window_fails():
    wave = sampled(lambda time: poles(0.1e-6, time - 1e-6), 2e-6)
    with pytest.raises(ValueError, match="no points between"):
        settled_us(wave, 1e-6, 3e-6)


def test_good_log_reads_the_times():
    assert settling.read_times((CASES / "good_log.txt").read_text()) == WINDOWS


def test_one_step_log_reads_one_window():
    assert settling.read_times("step_times t_up=1.5e-06 t_end=4.5e-06\n") == [("up", 1.5e-6, 4.5e-6)]


@pytest.mark.parametrize("end_us, passed", [(4.5, True), (4.499, False)])
def test_one_step_hold_just_past_the_limit_fails(end_us, passed):
    windows = settling.read_times(f"step_times t_up=1.5e-06 t_end={end_us * 1e-6:.6g}\n")
    if passed:
        settling.check_holds(windows)
    else:
        with pytest.raises(ValueError, match="up level is held 2.999 us"):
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
    # The bench's CI form holds -20 dBm for 3 us after one up step at 2 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("step_times t_up=2e-06 t_end=5e-06\n")
    write_wave(tmp_path / "step.txt", [row for row in bench_wave(0.25e-6, 0.2e-6) if row[0] <= 5e-6 + 1e-15])

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.fullmatch(r"settle_us = (\S+)\novershoot_pct = (\S+)\nsettle_half_pct_us = (\S+)\n", output.out)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(ONE_PERCENT_X * 0.25, rel=0.01)
    assert "up at 2 us" in output.err and "down" not in output.err


def test_main_prints_the_larger_overshoot(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    write_wave(tmp_path / "step.txt", ringing_wave(0.7, 0.5))

    assert settling.main([]) == 0
    output = capsys.readouterr()
    found = re.search(r"^overshoot_pct = (\S+)$", output.out, re.MULTILINE)
    assert found, output.out
    assert float(found.group(1)) == pytest.approx(16.30, abs=0.01)


def test_main_without_input_fails(tmp_path, monkeypatch, capsys):
    def refused(reason):
        assert settling.main([]) == 1
        output = capsys.readouterr()
        assert output.out == ""
        assert reason in output.err

    # Leave SIGNOFF_DIR unset
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    refused("SIGNOFF_DIR")

    # Remove the log, then the wave
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))
    (tmp_path / "run.log").unlink()
    refused("run.log not found")
    good_run(tmp_path)
    (tmp_path / "step.txt").unlink()
    refused("step.txt not found")


def test_main_refuses_short_holds_and_cut_runs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(good_run(tmp_path)))

    # Shorten the down level to 1.9 us
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("t_end=9e-06", "t_end=7.4e-06"))
    assert settling.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "down level is held 1.9 us" in output.err

    # Stop the wave 50 ns early, which still leaves points in the last window
    good_run(tmp_path)
    write_wave(tmp_path / "step.txt", [row for row in bench_wave(0.2e-6, 0.25e-6) if row[0] <= 8.95e-6])
    assert settling.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "before t_end" in output.err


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
