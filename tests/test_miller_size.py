"""Tests of the Miller capacitor study."""

import cmath
import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import miller_size  # noqa: E402
import section_loop  # noqa: E402
import variant  # noqa: E402

STEP = ("step tt: settle_us=1.261, settle_half_pct_us=1.321, overshoot_pct=3.96\n"
        "step ss_cold: settle_us=1.066, settle_half_pct_us=1.462, overshoot_pct=0.86\n"
        "step ff_hot: settle_us=1.331, settle_half_pct_us=1.409, overshoot_pct=3.14\n"
        "Not a sign-off. Schematic of meyer_detector; runs in /tmp/x/spec\n")
NOISE = ("noise tt: noise_uv=188.25, density_10k_nv=171.06, density_1meg_nv=121.18, noise_from_10hz_uv=188.94\n"
         "noise ss_cold: noise_uv=155.45, density_10k_nv=157.87, density_1meg_nv=89.917, noise_from_10hz_uv=156.15\n"
         "noise ff_hot: noise_uv=207.8, density_10k_nv=194.22, density_1meg_nv=127.9, noise_from_10hz_uv=208.71\n")
DC = ("dc tt: supply_current_ua=39.349, offset_mv=-1.2055e-07\n"
      "dc tt mismatch: supply_current_ua=37.854..40.792(sigma 0.724), offset_mv=-2.8599..2.4995(sigma 1.21)\n"
      "dc ss_cold mismatch: 1 of 30 runs failed: ngspice: Error: The operating point could not be simulated "
      "successfully.; see /tmp/x/run.log\n"
      "dc ff_hot mismatch: supply_current_ua=60.328..63.512(sigma 0.79), offset_mv=-2.3129..3.4434(sigma 1.21)\n")
VALUES = ('row,where,value,unit,netlist\n'
          'total_current,tt,39.349,uA,schematic\n'
          'offset,"tt, 3sigma of 30 samples",-3.9884,mV,schematic\n'
          'offset,"tt, 3sigma of 30 samples",3.2579,mV,schematic\n'
          'offset,"ff_hot, 3sigma of 30 samples",3.2487,mV,schematic\n')


# step and noise figures
def test_read_step_reads_every_corner():
    figures = miller_size.read_step(STEP)
    assert figures["ss_cold"] == {"settle_us": 1.066, "settle_half_pct_us": 1.462, "overshoot_pct": 0.86}
    assert figures["ff_hot"]["overshoot_pct"] == 3.14


@pytest.mark.parametrize("old, new, message", [
    ("settle_half_pct_us=1.462, ", "", "no settle_half_pct_us at ss_cold"),
    ("step ff_hot", "step ff_cold", "no figures at ff_hot"),
    ("overshoot_pct=3.96", "overshoot_pct=3.9.6", "not a number"),
    ("settle_us=1.331", "settle_us=nan", "out of range"),
])
def test_read_step_refuses_missing_or_garbled(old, new, message):
    with pytest.raises(ValueError, match=message):
        miller_size.read_step(STEP.replace(old, new))


def test_read_noise_reads_and_refuses_a_missing_figure():
    assert miller_size.read_noise(NOISE)["ff_hot"]["noise_uv"] == 207.8
    with pytest.raises(ValueError, match="no noise_uv at tt"):
        miller_size.read_noise(NOISE.replace("noise tt: noise_uv=188.25, ", "noise tt: "))


def test_read_printed_refuses_missing_repeated_or_garbled():
    text = "ugf_mhz = 0.676\nphase_margin_deg = 63.4\n"
    assert miller_size.read_printed(text, ("ugf_mhz", "phase_margin_deg")) == {"ugf_mhz": 0.676,
                                                                               "phase_margin_deg": 63.4}
    for bad, message in ((text + "ugf_mhz = 0.7\n", "printed twice"), ("ugf_mhz = 0.676\n", "no phase_margin_deg"),
                         (text.replace("63.4", "63,4"), "not a number")):
        with pytest.raises(ValueError, match=message):
            miller_size.read_printed(bad, ("ugf_mhz", "phase_margin_deg"))


# offset
def test_offset_sigma_and_bounds():
    assert miller_size.offset_sigma(DC, "tt") == 1.21
    assert miller_size.offset_bounds(VALUES, "tt") == (-3.9884, 3.2579)


@pytest.mark.parametrize("corner, output, message", [
    ("ss_cold", DC, "holds no offset sigma"),
    ("tt", DC.replace("dc tt mismatch", "dc tt mismatches"), "0 mismatch lines at tt"),
    ("tt", DC + DC.splitlines()[1] + "\n", "2 mismatch lines at tt"),
    ("tt", DC.replace("(sigma 1.21)", "(sigma x)"), "holds no offset sigma"),
])
def test_offset_sigma_refuses_failed_runs_and_garbled_lines(corner, output, message):
    with pytest.raises(ValueError, match=message):
        miller_size.offset_sigma(output, corner)


@pytest.mark.parametrize("corner, values", [
    ("ff_hot", VALUES),
    ("ss_cold", VALUES),
    ("tt", VALUES.replace("-3.9884", "nan")),
])
def test_offset_bounds_refuse_missing_values(corner, values):
    with pytest.raises(ValueError, match="expected mean - 3 sigma"):
        miller_size.offset_bounds(values, corner)


# worst corner and the missing-capacitor rule
@pytest.mark.parametrize("values", [{"tt": 1.3, "ss_cold": 1.5}, {"ss_cold": 1.5, "tt": 1.3}])
def test_worst_in_both_orders(values):
    assert miller_size.worst(values) == "ss_cold"
    assert miller_size.worst(values, largest=False) == "tt"


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError, match="no values"):
        miller_size.worst({})
    with pytest.raises(ValueError, match="out of range"):
        miller_size.worst({"tt": 1.0, "ff_hot": math.nan})


def test_caught_just_past_the_limit():
    assert miller_size.caught(2.001, 2.0)
    assert miller_size.caught(miller_size.WINDOW_US, 2.0)
    assert not miller_size.caught(2.0, 2.0)
    assert not miller_size.caught(1.19, 2.0)


def test_settling_limit_is_the_locked_row():
    assert miller_size.settling_limit() == 2.0


def test_unit_count_line_is_in_the_filter_once():
    text = (variant.ROOT / "src" / "bakrune" / "blocks" / "gmc_filter.py").read_text()
    assert len(re.findall("^" + re.escape(miller_size.UNITS_LINE) + "$", text, re.MULTILINE)) == 1


# loop gain
def test_double_injection_gives_the_loaded_loop_gain():
    # an amplifier of gain -A and output impedance Zo driving its own input admittance Yb
    gain, output_impedance, admittance = 500 * cmath.exp(-1j), 2e3 + 1e3j, 1e-4 + 3e-4j
    voltage_ratio = gain + output_impedance * admittance
    current_ratio = (1 + gain) / (output_impedance * admittance)
    loop = section_loop.combined(voltage_ratio, current_ratio)
    assert abs(loop - gain / (1 + output_impedance * admittance)) < 1e-9 * abs(loop)


def two_pole_loop(gain, first, second, frequencies):
    return [(f, gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def test_margin_of_a_two_pole_loop():
    frequencies = [10 ** (exponent / 100) for exponent in range(0, 900)]
    unity, phase_margin = section_loop.margin(two_pole_loop(1e4, 100.0, 2e6, frequencies))

    # |T| = 1 where (f/100) * sqrt(1 + (f/2e6)^2) = 1e4, about 0.786 MHz
    expected = 2e6 * math.sqrt((math.sqrt(1 + 4 * (1e6 / 2e6) ** 2) - 1) / 2)
    assert unity == pytest.approx(expected, rel=2e-3)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(unity / 100) + math.atan(unity / 2e6)), abs=0.2)


def test_margin_refuses_positive_feedback_low_gain_and_no_crossing():
    frequencies = [10 ** (exponent / 10) for exponent in range(0, 90)]
    with pytest.raises(ValueError, match="not negative"):
        section_loop.margin([(f, -value) for f, value in two_pole_loop(1e4, 100.0, 2e6, frequencies)])
    with pytest.raises(ValueError, match="under 10"):
        section_loop.margin(two_pole_loop(5, 100.0, 2e6, frequencies))
    with pytest.raises(ValueError, match="never falls to 1"):
        section_loop.margin(two_pole_loop(1e4, 100.0, 2e6, frequencies[:30]))


def loop_rows(count=4):
    return "".join(f" {f:e} 2.0e+02 {f:e} -1.0e+01 {f:e} 1.0 {f:e} 0.0 {f:e} 1.0e-03 {f:e} 0.0\n"
                   for f in (10.0 ** index for index in range(count)))


def test_read_loop_combines_the_two_runs():
    points = section_loop.read_loop(loop_rows())
    assert len(points) == 4
    assert points[0][1] == pytest.approx(section_loop.combined(200 - 10j, 1000))


@pytest.mark.parametrize("text, message", [
    (loop_rows().replace("-1.0e+01", "-1.0e+0x", 1), "not a row of numbers"),
    (loop_rows(2), "at least 3"),
    ("\n".join(line.rsplit(" ", 2)[0] for line in loop_rows().splitlines()), "expected 12"),
    (loop_rows().replace("1.0e-03", "0.0"), "no current into the gates"),
    (loop_rows() + loop_rows(1), "does not advance"),
])
def test_read_loop_refuses_garbled_rows(text, message):
    with pytest.raises(ValueError, match=message):
        section_loop.read_loop(text)


def test_broken_filter_moves_only_the_inverting_gates():
    lines, section, pair = section_loop.broken_filter("P1")
    moved = [line for line in lines if line.split()[2] == "FB"]
    assert sorted(line.split()[0] for line in moved) == ["XMBP1_1", "XMBP1_2"]
    assert all(line.split()[1] == "P1_Y" for line in moved)
    assert sorted(pair) == ["MAP1_1", "MAP1_2"]
    assert any(line.startswith("XMBP2_1 P2_Y OUTP ") for line in lines)
    with pytest.raises(ValueError, match="is not one of"):
        section_loop.broken_filter("P3")
