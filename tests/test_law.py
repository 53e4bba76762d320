"""Square-law error and noise floor of the law bench."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bakrune.analysis import law

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "law"


def error_of(name: str) -> float:
    print(f"judging {name}")
    return law.law_error_db(law.parse_levels((CASES / name).read_text()))


def test_clean_law_reads_zero():
    assert error_of("clean.txt") == pytest.approx(0.0, abs=1e-9)


def test_level_past_the_limit_fails_the_row():
    # -35 dBm sits 1.01 dB above the fit
    error = error_of("over_limit.txt")
    assert error > 1.0
    assert error == pytest.approx(1.01, abs=1e-6)


def test_level_inside_the_limit_passes_the_row():
    # -35 dBm sits 0.99 dB above the fit
    error = error_of("under_limit.txt")
    assert error < 1.0
    assert error == pytest.approx(0.99, abs=1e-6)


@pytest.mark.parametrize("name", ["mixed_a.txt", "mixed_b.txt"])
def test_largest_deviation_wins_in_either_order(name):
    # -40 and -30 dBm sit +0.5 and -0.8 dB from the fit, swapped in the second file
    assert error_of(name) == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("name, worst", [("positive_a.txt", -40.0), ("positive_b.txt", -30.0)])
def test_largest_positive_deviation_wins_in_either_order(name, worst):
    # -40 and -30 dBm sit +0.8 and -0.5 dB from the fit, swapped in the second file
    assert error_of(name) == pytest.approx(0.8, abs=1e-6)
    deviations = law.deviations_db(law.parse_levels((CASES / name).read_text()))
    assert deviations[worst] == pytest.approx(0.8, abs=1e-6)


def test_agrees_with_hand_calculation():
    # Check the fit against a hand calculation. With no offset and K0 = 5 /V, every
    # level reads K0 * x except -20 dBm, which reads 10 % high.
    #   x = 100 * P:  1e-5, 3.162e-5, 1e-4, 3.162e-4, 1e-3 V^2
    #   sum x^2     = 1e-10 + 1e-9 + 1e-8 + 1e-7 + 1e-6 = 1.1111e-6
    #   sum out * x = 5 * (1.1111e-6 + 0.1 * 1e-6) = 5 * 1.2111e-6
    #   K           = 5 * 1.2111 / 1.1111 = 5.450 /V
    #   -40 to -25 dBm: 10 log10(5 / 5.450) = -0.3743 dB
    #   -20 dBm:        10 log10(5.5 / 5.450) = +0.0397 dB
    # The worst level is therefore one of the exact ones, at 0.3743 dB, because the
    # -20 dBm point dominates sum x^2 and pulls the fit toward itself.
    assert error_of("hand_worked.txt") == pytest.approx(0.3743, abs=1e-3)


@pytest.mark.parametrize("name, reason", [
    ("missing_level.txt", "missing -30 dBm"),
    ("extra_level.txt", "extra -15 dBm"),
    ("repeated_level.txt", "repeats the -25 dBm level"),
    ("garbled.txt", "not a readable law_level line"),
    ("negative_output.txt", "rectified output at -40 dBm"),
    ("nan_output.txt", "line 18 is not a readable law_level line"),
    ("inf_output.txt", "line 18 is not a readable law_level line"),
    ("overflow_output.txt", "line 18 holds a value out of range"),
])
def test_unjudgeable_log_fails(name, reason):
    with pytest.raises(ValueError, match=reason):
        error_of(name)


def floor_of(name: str) -> float:
    print(f"finding the noise floor of {name}")
    text = (CASES / name).read_text()
    return law.floor_dbm(law.parse_levels(text), law.parse_noise(text))


def test_floor_agrees_with_hand_calculation():
    # The hand-worked law has K = 5.450 /V, so S = K * 2 * 50 ohm = 545.0 V/W. Its noise of
    # 100 uV equals the output at 100e-6 / 545.0 = 1.8349e-7 W, which is -37.364 dBm.
    assert floor_of("hand_worked.txt") == pytest.approx(-37.364, abs=1e-3)


def test_floor_of_a_bench_log():
    # K = 4.71 /V and 188.285 uV give 188.285e-6 / 471 = 3.9976e-7 W, -33.982 dBm
    assert floor_of("clean.txt") == pytest.approx(-33.982, abs=1e-3)


def test_floor_just_under_the_top_level_is_read():
    assert floor_of("floor_under.txt") == pytest.approx(-20.01, abs=1e-4)


def test_floor_just_over_the_top_level_fails():
    # The noise equals the fitted output 0.01 dB above -20 dBm, where the law was not measured
    with pytest.raises(ValueError, match="above -20 dBm, past the measured law"):
        floor_of("floor_over.txt")


@pytest.mark.parametrize("name, reason", [
    ("missing_noise.txt", "no law_noise line"),
    ("garbled_noise.txt", "line 21 is not a readable law_noise line"),
    ("nan_noise.txt", "line 21 is not a readable law_noise line"),
    ("overflow_noise.txt", "line 21 holds a value out of range"),
    ("repeated_noise.txt", "line 22 repeats the law_noise line"),
    ("zero_noise.txt", "noise is 0 V"),
    ("negative_noise.txt", "noise is -0.0001883 V"),
])
def test_unjudgeable_noise_fails(name, reason):
    with pytest.raises(ValueError, match=reason):
        floor_of(name)


def test_floor_refuses_a_noise_out_of_range():
    levels = law.parse_levels((CASES / "clean.txt").read_text())
    for noise in (0.0, -1e-4, math.inf, math.nan):
        with pytest.raises(ValueError, match="noise floor cannot be judged"):
            law.floor_dbm(levels, noise)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "under_limit.txt", tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert law.main([]) == 0
    assert capsys.readouterr().out == "law_error_db = 0.99\nfloor_dbm = -33.9821\n"


@pytest.mark.parametrize("name", ["missing_noise.txt", "garbled_noise.txt", "floor_over.txt"])
def test_main_without_a_floor_prints_nothing(tmp_path, capsys, name):
    # A log whose levels are good but whose floor cannot be found voids both figures
    assert law.main([str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "noise" in output.err


def test_main_without_log_fails(tmp_path, monkeypatch, capsys):
    # Give a missing file
    assert law.main([str(tmp_path / "run.log")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not found" in output.err

    # Leave SIGNOFF_DIR unset
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert law.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_post_script_runs_from_the_root(tmp_path):
    def post(folder: Path) -> subprocess.CompletedProcess:
        print(f"running benches/law_post.py on {folder.name}")
        env = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "benches/law_post.py"], cwd=ROOT, env=env,
                              capture_output=True, text=True)

    # Judge a good log
    good = tmp_path / "good"
    good.mkdir()
    shutil.copy(CASES / "over_limit.txt", good / "run.log")
    run = post(good)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "law_error_db = 1.01\nfloor_dbm = -33.9821\n"

    # Judge a garbled log
    bad = tmp_path / "bad"
    bad.mkdir()
    shutil.copy(CASES / "garbled.txt", bad / "run.log")
    run = post(bad)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "law_level" in run.stderr
