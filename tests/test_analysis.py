"""Hand analysis of the detector."""

import math
import resource
import subprocess
from pathlib import Path

import pytest

from bakrune.analysis import meyer

VIEWS = Path(__file__).parents[1] / "views"
HOLD = 1.2e-6
TRANSIENT_TIMEOUT_S = 3600

# The analysis reads 0.7 % above OUTP - OUTN and 1.9 % above OP - ON at tt. The filter's DC gain
# is 1.0004, so the 1.3 % between the two nodes is the filter's overshoot, not yet settled 1.1 us
# after each step. 3 % holds both and still fails M1's source taken at OUTP (5.009 /V, 4.7 %
# above OUTP - OUTN).
SLOPE_TOLERANCE = 0.03

# Staircase of the square-law limit. OP - ON settles to 1 % of a level change within 0.2 us,
# where the filter takes over 1 us, and the filter's gain is common to every level, so the
# limit is read before the filter. 50 ns is 120 periods at 2.4 GHz.
OFF_END = 0.1e-6
LEVEL_HOLD = 0.25e-6
AVERAGE = 50e-9
FIT_POWERS = (-30.0, -25.0)
SWEEP_DB = (-3.0, 0.0, 3.0)

# M1 works in moderate inversion, where its current rises slower than the exponential that the
# ln I0 law assumes, so the simulated -1 dB point lies 1.7 dB above the prediction at tt. A bare
# copy of M1 on an ideal sink falls short of the square law by the same amounts. 3 dB holds that
# and fails a factor of 2 in amplitude, which moves the prediction by 6 dB.
LIMIT_TOLERANCE_DB = 3.0


def child_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def staircase(levels: list[tuple[float, float]]) -> str:
    """RF source stepping to each (time, amplitude at the terminated input) in turn, from zero."""
    points = ["0 0"]
    for time, amplitude in levels:
        points.append(f"{time} {points[-1].split()[-1]} {time + 1e-9} {2 * amplitude}")
    return (f"Vamp amp 0 pwl({' '.join(points)})\n"
            f"Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * {meyer.FREQUENCY} * time)")


def test_bessel_i0_matches_tabulated_values():
    assert meyer.bessel_i0(0.0) == 1.0
    assert meyer.bessel_i0(1.0) == pytest.approx(1.2660658777520082, rel=1e-12)
    assert meyer.bessel_i0(3.0) == pytest.approx(4.880792585865024, rel=1e-12)


def test_square_law_limit_is_one_decibel_short():
    x = meyer.square_law_limit_argument(1.0)
    assert meyer.law_shortfall_db(x) == pytest.approx(1.0, abs=1e-9)
    assert meyer.law_shortfall_db(0.9 * x) < 1.0 < meyer.law_shortfall_db(1.1 * x)


def test_input_amplitude_follows_available_power():
    assert meyer.amplitude(-40) == pytest.approx(3.162e-3, rel=1e-3)
    assert meyer.amplitude(-20) == pytest.approx(31.62e-3, rel=1e-3)
    assert meyer.power_dbm(meyer.amplitude(-27.5)) == pytest.approx(-27.5)


def test_weak_inversion_gives_n_squared():
    # I_GG = I/(n V_T)^2 and g_ms = I/V_T with the bulk at VSS, so n_e = n^2
    current, n, thermal = 2e-6, 1.3, 0.025
    analysis = meyer.Analysis("tt", thermal, current / thermal, current / (n * thermal) ** 2, 1.0)
    assert analysis.n_e == pytest.approx(n * n)
    assert analysis.k == pytest.approx(1 / (4 * n * n * thermal))


def test_pair_units_follow_the_core_description():
    pair = meyer.MeyerCore().pair
    lines = meyer.pair_units().splitlines()
    assert len(lines) == pair.units
    for line in lines:
        assert line.split()[1:5] == ["vdd", "g", "s", "0"]
        assert f"w={pair.unit.w:g}u l={pair.unit.l:g}u" in line


def simulated_slopes(tmp_path: Path) -> tuple[float, float]:
    """OUTP - OUTN and OP - ON against V_in^2 between -40 and -35 dBm, from one transient at tt."""
    levels = [meyer.amplitude(power) for power in (-40, -35)]
    source = (f"Vamp amp 0 pwl(0 {2 * levels[0]} {HOLD} {2 * levels[0]} {HOLD + 1e-9} {2 * levels[1]})\n"
              f"Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * {meyer.FREQUENCY} * time)")
    body = f""".control
tran 40p {2 * HOLD} 0 40p
let detected = v(outp) - v(outn)
let core = v(xdut.op) - v(xdut.on)
meas tran low avg detected from={HOLD - 100e-9} to={HOLD}
meas tran high avg detected from={2 * HOLD - 100e-9} to={2 * HOLD}
meas tran core_low avg core from={HOLD - 100e-9} to={HOLD}
meas tran core_high avg core from={2 * HOLD - 100e-9} to={2 * HOLD}
echo "low = $&low"
echo "high = $&high"
echo "core_low = $&core_low"
echo "core_high = $&core_high"
.endc"""
    before = child_cpu_s()
    values = meyer.run_ngspice(meyer.detector_deck(VIEWS, "tt", body, source), tmp_path, TRANSIENT_TIMEOUT_S)
    print(f"-40 and -35 dBm transient took {child_cpu_s() - before:.1f} s of CPU")
    squares = levels[1] ** 2 - levels[0] ** 2
    return (values["high"] - values["low"]) / squares, (values["core_high"] - values["core_low"]) / squares


def test_slope_agrees_with_ngspice(tmp_path):
    print("running the hand analysis at tt")
    analysis = meyer.analyse(VIEWS, "tt", tmp_path / "analysis")
    print("running the -40 and -35 dBm transient at tt")
    detected, core = simulated_slopes(tmp_path)
    print(f"slope: analysis {analysis.slope:.4f} /V, ngspice {detected:.4f} /V at OUTP - OUTN, {core:.4f} /V at OP - ON")
    assert analysis.slope == pytest.approx(detected, rel=SLOPE_TOLERANCE)
    assert analysis.slope == pytest.approx(core, rel=SLOPE_TOLERANCE)


def fitted_slope(rectified: dict, powers) -> float:
    squares = {power: meyer.amplitude(power) ** 2 for power in powers}
    return sum(rectified[power] * squares[power] for power in powers) / sum(squares[power] ** 2 for power in powers)


def minus_one_db_point(shortfalls: dict) -> float:
    """Power where the shortfall under the square law reaches 1 dB, interpolating its logarithm."""
    powers = sorted(shortfalls)
    if shortfalls[powers[0]] >= 1.0:
        raise AssertionError(f"the shortfall is already {shortfalls[powers[0]]:.3f} dB at {powers[0]:.2f} dBm")
    for low, high in zip(powers, powers[1:]):
        if shortfalls[high] >= 1.0:
            fraction = -math.log(shortfalls[low]) / math.log(shortfalls[high] / shortfalls[low])
            return low + fraction * (high - low)
    raise AssertionError(f"the shortfall is only {shortfalls[powers[-1]]:.3f} dB at {powers[-1]:.2f} dBm")


def test_minus_one_db_point_interpolates_the_logarithm():
    # Shortfalls of 0.5 and 2 dB, 3 dB apart, reach 1 dB half way in their logarithm
    assert minus_one_db_point({-13.0: 0.25, -10.0: 0.5, -7.0: 2.0}) == pytest.approx(-8.5)
    with pytest.raises(AssertionError, match="already"):
        minus_one_db_point({-10.0: 1.2, -7.0: 2.0})
    with pytest.raises(AssertionError, match="only"):
        minus_one_db_point({-10.0: 0.2, -7.0: 0.9})


def test_square_law_limit_agrees_with_ngspice(tmp_path):
    print("running the hand analysis at tt")
    predicted = meyer.analyse(VIEWS, "tt", tmp_path / "analysis").square_law_limit_dbm()
    sweep = [round(predicted + offset, 1) for offset in SWEEP_DB]
    powers = [*FIT_POWERS, *sweep]
    ends = [OFF_END + LEVEL_HOLD * (index + 1) for index in range(len(powers))]
    print(f"predicted limit {predicted:.2f} dBm, sweeping {', '.join(f'{power:g}' for power in powers)} dBm")

    # Step through the levels in one transient
    source = staircase([(end - LEVEL_HOLD, meyer.amplitude(power)) for end, power in zip(ends, powers)])
    measures = [f"meas tran off avg core from={OFF_END - AVERAGE} to={OFF_END}", 'echo "off = $&off"']
    for index, end in enumerate(ends):
        measures += [f"meas tran level{index} avg core from={end - AVERAGE} to={end}",
                     f'echo "level{index} = $&level{index}"']
    body = "\n".join([".control", f"tran 40p {ends[-1]} 0 40p", "let core = v(xdut.op) - v(xdut.on)",
                      *measures, ".endc"])
    before = child_cpu_s()
    values = meyer.run_ngspice(meyer.detector_deck(VIEWS, "tt", body, source), tmp_path, TRANSIENT_TIMEOUT_S)
    print(f"{ends[-1] * 1e6:.2f} us staircase took {child_cpu_s() - before:.1f} s of CPU")

    # Fit K from the low levels and find the -1 dB point
    rectified = {power: values[f"level{index}"] - values["off"] for index, power in enumerate(powers)}
    slope = fitted_slope(rectified, FIT_POWERS)
    shortfalls = {power: -10 * math.log10(rectified[power] / (slope * meyer.amplitude(power) ** 2))
                  for power in sweep}
    for power, shortfall in shortfalls.items():
        print(f"{power:g} dBm: {shortfall:.3f} dB under the square law of {slope:.4f} /V")
    simulated = minus_one_db_point(shortfalls)
    print(f"-1 dB point: analysis {predicted:.2f} dBm, ngspice {simulated:.2f} dBm")
    assert abs(simulated - predicted) <= LIMIT_TOLERANCE_DB


def fake_runs(monkeypatch, *results):
    """Make run_ngspice return each dict of results in turn."""
    pending = list(results)

    def run(deck, folder, timeout=meyer.TIMEOUT_S):
        return pending.pop(0)

    monkeypatch.setattr(meyer, "run_ngspice", run)


# Currents in binary fractions of about 2 uA, so that the curvature cases below are exactly zero and negative
MICRO = 2.0 ** -20
POINT = {"gate": 0.562, "source": 0.378, "ratio": 0.89}
DERIVATIVES = {"centre": 2 * MICRO, "gate_up": 2.375 * MICRO, "gate_down": 1.75 * MICRO,
               "source_up": 1.625 * MICRO, "source_down": 2.375 * MICRO}


def test_fake_runs_give_an_analysis(monkeypatch, tmp_path):
    fake_runs(monkeypatch, POINT, DERIVATIVES)
    analysis = meyer.analyse(VIEWS, "tt", tmp_path)
    assert analysis.curvature == pytest.approx(0.125 * MICRO / meyer.STEP ** 2)
    assert analysis.source_transconductance == pytest.approx(0.75 * MICRO / (2 * meyer.STEP))


@pytest.mark.parametrize("missing", ["gate", "source", "ratio"])
def test_missing_operating_point_print_fails(monkeypatch, tmp_path, missing):
    fake_runs(monkeypatch, {name: value for name, value in POINT.items() if name != missing}, DERIVATIVES)
    with pytest.raises(RuntimeError, match=f"printed no {missing}"):
        meyer.analyse(VIEWS, "tt", tmp_path)


def test_missing_derivative_print_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, POINT, {name: value for name, value in DERIVATIVES.items() if name != "gate_down"})
    with pytest.raises(RuntimeError, match="printed no gate_down"):
        meyer.analyse(VIEWS, "tt", tmp_path)


@pytest.mark.parametrize("gate_down", [1.625 * MICRO, 1.5 * MICRO])
def test_curvature_of_zero_or_less_fails(monkeypatch, tmp_path, gate_down):
    # gate_up + gate_down - 2 centre is 0, then -0.125 MICRO
    fake_runs(monkeypatch, POINT, dict(DERIVATIVES, gate_down=gate_down))
    with pytest.raises(RuntimeError, match="not in weak or moderate inversion"):
        meyer.analyse(VIEWS, "tt", tmp_path)


def test_unknown_corner_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, POINT, DERIVATIVES)
    with pytest.raises(ValueError, match="corner: 'sf_hot' is not one of ff_hot, ss_cold, tt"):
        meyer.analyse(VIEWS, "sf_hot", tmp_path)
    with pytest.raises(ValueError, match="corner"):
        meyer.model_header("sf_hot")
    with pytest.raises(SystemExit):
        meyer.main(["--corner", "sf_hot"])


def test_ngspice_exit_code_fails(tmp_path):
    with pytest.raises(RuntimeError, match="exited with code 1"):
        meyer.run_ngspice("* unknown subcircuit\nVa a 0 1\nX1 a 0 nosuch\n.control\nop\n.endc\n.end\n", tmp_path)


def test_ngspice_error_line_fails(tmp_path):
    # ngspice writes the error to stderr and exits with 0
    deck = "* missing vector\nVa a 0 1\nRa a 0 1k\n.control\nop\nlet x = v(nothere)\necho \"x = $&x\"\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed.*Error"):
        meyer.run_ngspice(deck, tmp_path)


def test_ngspice_runs_on_one_thread(tmp_path):
    values = meyer.run_ngspice("* divider\nVa a 0 1\nRa a b 1k\nRb b 0 1k\n.control\nset numdgt=12\nop\n"
                               "let half = v(b)\nprint half\n.endc\n.end\n", tmp_path)
    assert values == {"half": pytest.approx(0.5, abs=1e-12)}
    init = (tmp_path / ".spiceinit").read_text()
    assert init.rstrip().endswith("set num_threads=1")
    assert f"\n{meyer.NO_TRANSIENT_OP}\n" in init


@pytest.mark.parametrize("stdout, reason", [
    ("ratio = nan\n", "out of range"),
    ("ratio = inf\n", "out of range"),
    ("ratio = 0,89\n", "not a number"),
    ("ratio = \n", "not a number"),
    ("ratio = 0.89\nratio = 0.9\n", "printed ratio twice"),
])
def test_unreadable_print_fails(monkeypatch, tmp_path, stdout, reason):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout, "")

    monkeypatch.setattr(meyer.subprocess, "run", run)
    with pytest.raises(RuntimeError, match=reason):
        meyer.run_ngspice("* any\n.end\n", tmp_path)


def test_transient_fallback_of_the_operating_point_fails(monkeypatch, tmp_path):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, "gate = 0.5\n",
                                           "Warning: source stepping failed\nNote: Transient op started\n")

    monkeypatch.setattr(meyer.subprocess, "run", run)
    with pytest.raises(RuntimeError, match="Transient op started"):
        meyer.run_ngspice("* any\n.end\n", tmp_path)


def test_ngspice_time_out_fails(tmp_path):
    # Count in ngspice's interpreter, which takes minutes
    deck = "* endless count\nVa a 0 1\nRa a 0 1k\n.control\nlet count = 0\nwhile count < 1e9\nlet count = count + 1\nend\n.endc\n.end\n"
    before = child_cpu_s()
    with pytest.raises(RuntimeError, match="did not finish within 2 s"):
        meyer.run_ngspice(deck, tmp_path, timeout=2)
    print(f"the stopped run took {child_cpu_s() - before:.1f} s of CPU")
