"""Capacitor and resistor array checks."""

import re
from collections import Counter
from dataclasses import replace

import pytest

from bakrune import examples
from bakrune.primitives import CapArray, CapSpec


def caps(**fields):
    return replace(examples.caps(), **fields)


def resistors(**fields):
    return replace(examples.resistors(), **fields)


EXAMPLES = [caps(), resistors()]


def instances(text):
    """Return name, nets, model and sizes of every device line of a netlist."""
    found = []
    for line in text.splitlines():
        if line[:1] not in ("X", "C", "R"):
            continue
        words = line.split()
        sizes = dict(word.split("=") for word in words if "=" in word)
        nets_and_model = [word for word in words[1:] if "=" not in word]
        found.append((words[0], tuple(nets_and_model[:-1]), nets_and_model[-1], sizes))
    return found


def group(name):
    return re.sub(r"_?\d+$", "", name[1:])


BAD = [
    # capacitor array
    pytest.param(lambda: caps(unit_w=5.002), "unit_w", id="cap-off-grid"),
    pytest.param(lambda: caps(unit_l=1.1), "unit_l", id="cap-under-minimum"),
    pytest.param(lambda: caps(unit_w=1.14, unit_l=1.14), "unit_l", id="cap-under-minimum-area"),
    pytest.param(lambda: caps(unit_w=75.0, unit_l=75.01), "unit_l", id="cap-over-maximum-area"),
    pytest.param(lambda: caps(pattern="AB/BD"), "pattern", id="cap-unit-left-out"),
    pytest.param(lambda: caps(pattern="AB/BC"), "pattern", id="cap-unknown-letter"),
    pytest.param(lambda: caps(pattern="AB/AB", common_centroid=True), "pattern", id="cap-not-centroid"),
    pytest.param(lambda: caps(common_centroid=True), "pattern", id="cap-default-not-centroid"),
    pytest.param(lambda: caps(capacitors=(CapSpec("C1", "P1", "N1", 0),)), "capacitors", id="cap-no-units"),
    pytest.param(lambda: caps(capacitors=()), "capacitors", id="cap-no-capacitors"),
    pytest.param(lambda: caps(capacitors=(CapSpec("C1", "P1", "N1"), CapSpec("C1", "P2", "N2"))), "capacitors",
                 id="cap-repeated-name"),
    pytest.param(lambda: caps(capacitors=(CapSpec("C1", "P1", "P1"),)), "capacitors", id="cap-shorted-plates"),
    pytest.param(lambda: caps(columns=0), "columns", id="cap-no-columns"),
    pytest.param(lambda: caps(dummy_net="1VSS"), "dummy_net", id="cap-bad-dummy-net"),

    # resistor array
    pytest.param(lambda: resistors(w=1.002), "w", id="res-off-grid"),
    pytest.param(lambda: resistors(w=0.45), "w", id="res-under-minimum"),
    pytest.param(lambda: resistors(l=0.45), "l", id="res-too-short"),
    pytest.param(lambda: resistors(l=50.005), "l", id="res-too-long"),
    pytest.param(lambda: resistors(units=0), "units", id="res-no-units"),
    pytest.param(lambda: resistors(connection="serial"), "connection", id="res-bad-connection"),
    pytest.param(lambda: resistors(minus="RA"), "minus", id="res-shorted-ends"),
    pytest.param(lambda: resistors(plus="1RA"), "plus", id="res-bad-net"),
    pytest.param(lambda: resistors(dummies="yes"), "dummies", id="res-bad-dummies"),
]


@pytest.mark.parametrize("build, field", BAD)
def test_bad_description_is_refused(build, field, tmp_path, monkeypatch):
    # build it in an empty folder
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ValueError, match=rf"^{field}: "):
        build()

    # check nothing was written
    assert not list(tmp_path.iterdir())


def test_smallest_sizes_are_accepted():
    assert caps(unit_w=1.14, unit_l=1.145).unit_w == 1.14
    assert resistors(w=0.5, l=0.5).l == 0.5
    assert resistors(l=50.0).l == 50.0


def test_cap_netlists():
    spice = instances(caps().subcircuit("spice"))
    assert Counter(group(name) for name, *_ in spice) == {"C1": 2, "C2": 2}
    assert {(nets, model) for _, nets, model, _ in spice} == {(("P1", "N1"), "cap_cmim"), (("P2", "N2"), "cap_cmim")}
    assert all(name.startswith("X") and sizes == {"w": "5u", "l": "5u"} for name, _, _, sizes in spice)

    cdl = instances(caps().subcircuit("cdl"))
    assert [name[1:] for name, *_ in cdl] == [name[1:] for name, *_ in spice]
    assert all(name.startswith("C") for name, *_ in cdl)


def test_cap_dummy_ring_stays_out_of_cdl():
    ringed = caps(name="caps", pattern="AB/BA", common_centroid=True, dummy_ring=True)
    spice = instances(ringed.subcircuit("spice"))
    assert Counter(group(name) for name, *_ in spice) == {"C1": 2, "C2": 2, "caps_dummy": 12}
    assert {nets for name, nets, _, _ in spice if "dummy" in name} == {("VSS", "VSS")}
    assert Counter(group(name) for name, *_ in instances(ringed.subcircuit("cdl"))) == {"C1": 2, "C2": 2}
    assert [port.name for port in ringed.ports()] == ["P1", "N1", "P2", "N2", "VSS"]


def test_default_cap_pattern_fills_rows():
    assert CapArray.default_pattern({"A": 2, "B": 2}, 2) == "AA/BB"
    assert CapArray.default_pattern({"A": 3}, 2) == "AA/AD"


def test_series_netlists():
    spice = instances(resistors(name="rb").subcircuit("spice"))
    units = [(name, nets) for name, nets, _, _ in spice if "dummy" not in name]
    assert units == [("Xrb_1", ("RA", "rb_n1", "VSS")), ("Xrb_2", ("rb_n1", "rb_n2", "VSS")),
                     ("Xrb_3", ("rb_n2", "rb_n3", "VSS")), ("Xrb_4", ("rb_n3", "RB", "VSS"))]
    assert {model for _, _, model, _ in spice} == {"rppd"}
    assert all(sizes == {"w": "1u", "l": "4u", "b": "0"} for *_, sizes in spice)
    assert Counter(group(name) for name, *_ in spice) == {"rb": 4, "rb_dummy": 2}

    cdl = instances(resistors(name="rb").subcircuit("cdl"))
    assert [(name, nets) for name, nets, _, _ in cdl] == [("R" + name[1:], nets) for name, nets in units]


def test_parallel_netlist():
    spice = instances(resistors(connection="parallel", dummies=False).subcircuit("spice"))
    assert [nets for _, nets, _, _ in spice] == [("RA", "RB", "VSS")] * 4


@pytest.mark.parametrize("described", EXAMPLES, ids=lambda described: described.name)
def test_lef_has_every_port(described):
    lef = described.abstract()
    pins = re.findall(r"^  PIN (\w+)$", lef, re.M)
    assert pins == [port.name for port in described.ports()]
