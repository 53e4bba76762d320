"""Tests of the noise budget study."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import noise_budget  # noqa: E402

CASES = Path(__file__).parent / "cases" / "noise_budget"
SUMMARY = (CASES / "summary.txt").read_text()
TOTAL_LINE = "onoise_total = 2.8178005607e-05\n"


def budget_of(text: str) -> dict[str, float]:
    print("reading a noise summary of", len(text.splitlines()), "lines")
    return noise_budget.budget(*noise_budget.parse_summary(text))


def test_parts_add_up_to_the_total():
    parts = budget_of(SUMMARY)
    assert list(parts) == [name for name, _ in noise_budget.PARTS]

    # Each part holds its own sources, and the device lines are left out
    assert parts["core pair"] == pytest.approx(5e-6)
    assert parts["rf_input"] == pytest.approx(12e-6)
    assert parts["filter input resistors"] == pytest.approx(15e-6)
    assert parts["filter 2 pair"] == pytest.approx(20e-6)
    assert parts["bias_gen"] == parts["dummies"] == parts["capacitor series resistance"] == 0
    assert math.sqrt(sum(value ** 2 for value in parts.values())) == pytest.approx(2.8178005607e-05, rel=1e-9)


def test_both_flicker_sources_are_kept():
    total, sources = noise_budget.parse_summary(SUMMARY)
    assert sources[("xdut.xcore.xm1_1", "flicker")] == 0
    assert sources[("xdut.xcore.xm1_1", "flicker'")] == 3e-6


def test_third_flicker_source_fails():
    line = "onoise_total_n.xdut.xcore.xm1_1.nsg13_lv_nmos_flicker = 3.0000000000e-06\n"
    with pytest.raises(ValueError, match="repeats the source flicker of xdut.xcore.xm1_1"):
        noise_budget.parse_summary(SUMMARY.replace(line, line + line))


@pytest.mark.parametrize("scale", [1.0009, 0.9991])
def test_total_just_inside_the_agreement_passes(scale):
    budget_of(SUMMARY.replace(TOTAL_LINE, f"onoise_total = {2.8178005607e-05 * scale:.10e}\n"))


@pytest.mark.parametrize("scale", [1.0011, 0.9989])
def test_total_just_past_the_agreement_fails(scale):
    with pytest.raises(ValueError, match="the parts add up to 28.1780 uV"):
        budget_of(SUMMARY.replace(TOTAL_LINE, f"onoise_total = {2.8178005607e-05 * scale:.10e}\n"))


@pytest.mark.parametrize("old, new, message", [
    ("onoise_total_rsrc_thermal = 1.2000000000e-05", "onoise_total_rsrc_thermal = ",
     "line 22 is not a readable noise figure"),
    ("onoise_total_rsrc_thermal = 1.2000000000e-05", "onoise_total_rsrc_thermal = nan",
     "line 22 is not a readable noise figure"),
    ("onoise_total_rsrc_thermal = 1.2000000000e-05", "onoise_total_rsrc_thermal = 1e999",
     "line 22 holds a value out of range"),
    ("onoise_total_rsrc_thermal = 1.2000000000e-05", "onoise_total_rsrc_thermal = -1.2e-05",
     "line 22 holds a value out of range"),
    ("onoise_total_rsrc_thermal = 1.2000000000e-05", "total = 1.2000000000e-05",
     "line 22 names no output noise"),
    (TOTAL_LINE, "", "no onoise_total line"),
    (TOTAL_LINE, TOTAL_LINE + TOTAL_LINE, "line 5 repeats onoise_total"),
])
def test_garbled_summary_fails(old, new, message):
    assert old in SUMMARY
    with pytest.raises(ValueError, match=message):
        budget_of(SUMMARY.replace(old, new))


def test_summary_without_sources_fails():
    with pytest.raises(ValueError, match="no noise source lines"):
        noise_budget.parse_summary("onoise_total = 1e-05\n")


@pytest.mark.parametrize("name, message", [
    # a transistor that no part holds
    ("n.xdut.xcore.xm3_1.nsg13_lv_nmos_idid", "instance xdut.xcore.xm3_1 falls in no part"),
    # a block that no part holds
    ("n.xdut.xcomparator.xm1_1.nsg13_lv_nmos_idid", "falls in no part"),
    # a kit device that the study does not know
    ("n.xdut.xcore.xm1_1.nsg13_hv_nmos_idid", "unknown device"),
    # a source that the device does not have
    ("n.xdut.xcore.xm1_1.nsg13_lv_nmos_shot", "unknown noise source 'shot'"),
    ("rsrc_shot", "unknown noise source 'shot' of rsrc"),
    # an element at the top of the deck other than the source resistor
    ("rload_thermal", "unknown device"),
])
def test_unknown_device_or_source_fails(name, message):
    # Add the source with no noise, so that the totals still agree and only the name can fail
    with pytest.raises(ValueError, match=message):
        budget_of(SUMMARY + f"onoise_total_{name} = 0.0000000000e+00\n")


def test_every_part_pattern_is_reachable():
    # One instance of each part, from the netlist names of the detector
    instances = {
        "core pair": "xdut.xcore.xm2_4",
        "core sinks and replica": "xdut.xcore.xmb1_3",
        "rf_input": "xdut.xinput.xrtd_2",
        "bias_gen": "xdut.xbias.xms3_1",
        "filter input resistors": "xdut.xfilter.xrinn_4",
        "filter 1 pair": "xdut.xfilter.xmbn1_2",
        "filter 1 mirror": "xdut.xfilter.xmdp1_2_1",
        "filter 1 driver": "xdut.xfilter.xmnn1_1",
        "filter 1 tail and source": "xdut.xfilter.xmtp1_2",
        "filter 2 pair": "xdut.xfilter.xmap2_1",
        "filter 2 mirror": "xdut.xfilter.xmmn2_1_1",
        "filter 2 driver": "xdut.xfilter.xmnp2_2",
        "filter 2 tail and source": "xdut.xfilter.xmpn2_4",
        "capacitor series resistance": "xdut.xinput.xcc2_3",
        "dummies": "xdut.xfilter.xn2_pair_dummy4",
    }
    for part, instance in instances.items():
        assert noise_budget.part_of(instance) == part


def test_deck_prints_the_summary_before_adding_vectors():
    deck = noise_budget.noise_deck(noise_budget.ROOT / "views", "ss_cold").splitlines()
    assert "noise v(outp, outn) vrf dec 20 1k 10meg 1" in deck
    assert ".option sparse" in deck and ".nodeset v(xdut.pb)=0.66" in deck

    # A vector made in noise2 before the print would reach the summary as an unknown line
    assert deck.index("print all > noise2.txt") < deck.index("let total = onoise_total * 1e6")
