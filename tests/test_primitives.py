"""Primitive description checks."""

import re
from collections import Counter
from pathlib import Path

import pytest

from bakrune import build, netlist
from bakrune.blocks.bias_gen import BiasGen
from bakrune.blocks.gmc_filter import GmcFilter, Section
from bakrune.blocks.meyer_core import MeyerCore
from bakrune.blocks.meyer_detector import MeyerDetector
from bakrune.netlist import Mos, Port, Unit
from bakrune.primitives import GuardRing, MatchedPair, Mirror, Output, ResistorArray, Terminals, UnitArray
from bakrune.primitives.array import check_common_centroid

SIDE_A = Terminals("M1", "VDD", "G1", "OP")
SIDE_B = Terminals("M2", "VDD", "G2", "ON")
ONE_OUTPUT = (Output("MB1", "OP", 2),)


def array(**fields):
    values = {"name": "array", "unit": Unit(), "rows": ("DAD",), "terminals": (("A", SIDE_A),), "bulk": "VSS",
              "dummy_net": "VSS"} | fields
    return UnitArray(**values)


def pair(unit=None, a=SIDE_A, b=SIDE_B, **fields):
    return MatchedPair("pair", unit or Unit(), a, b, **fields)


def mirror(unit=None, outputs=ONE_OUTPUT, **fields):
    return Mirror("sinks", unit or Unit(), "MS", "NR", outputs, **fields)


def instances(text):
    """Return name, nets and sizes of every device line of a netlist."""
    found = []
    for line in text.splitlines():
        if line[:1] in ("X", "M", "C", "R"):
            words = line.split()
            first = next(index for index, word in enumerate(words) if "=" in word)
            sizes = dict(word.split("=") for word in words[first:])
            found.append((words[0][1:], tuple(words[1:first - 1]), words[first - 1], sizes))
    return found


def device_group(name):
    return re.sub(r"_?\d+$", "", name)


BAD = [
    # unit
    pytest.param(lambda: Unit(w=1.002), "w", id="unit-off-grid"),
    pytest.param(lambda: Unit(w=0.255), "w", id="unit-uncontacted-finger"),
    pytest.param(lambda: Unit(l=10.005), "l", id="unit-too-long"),
    pytest.param(lambda: Unit(l=0.125), "l", id="unit-too-short"),
    pytest.param(lambda: Unit("sg13_lv_nmoz"), "model", id="unit-misspelt-model"),
    pytest.param(lambda: Unit("nokit_nmos"), "model", id="unit-foreign-model"),
    pytest.param(lambda: Unit(w=1.0, fingers=0), "fingers", id="unit-no-finger"),
    pytest.param(lambda: Unit(w=1.0, fingers=True), "fingers", id="unit-fingers-not-a-count"),
    pytest.param(lambda: Unit(w=1.005, fingers=2), "fingers", id="unit-finger-off-grid"),
    pytest.param(lambda: Unit(w=0.295, fingers=2), "w", id="unit-finger-too-narrow"),
    pytest.param(lambda: Unit(w=0.51, fingers=2), "fingers", id="unit-uncontacted-fingers"),

    # matched pair
    pytest.param(lambda: pair(Unit(w=1.002)), "w", id="pair-off-grid"),
    pytest.param(lambda: pair(Unit(w=0.255)), "w", id="pair-uncontacted-finger"),
    pytest.param(lambda: pair(Unit(l=10.005)), "l", id="pair-too-long"),
    pytest.param(lambda: pair(Unit("nokit_nmos")), "model", id="pair-foreign-model"),
    pytest.param(lambda: pair("sg13_lv_nmos"), "unit", id="pair-unit-not-a-unit"),
    pytest.param(lambda: pair(pattern="ABB/BAAB"), "pattern", id="pair-short-row"),
    pytest.param(lambda: pair(pattern="AAAA"), "pattern", id="pair-b-left-out"),
    pytest.param(lambda: pair(pattern="ABCA/BAAB"), "pattern", id="pair-unknown-letter"),
    pytest.param(lambda: pair(pattern="AABB/AABB"), "pattern", id="pair-not-centroid"),
    pytest.param(lambda: pair(units=0), "units", id="pair-no-units"),
    pytest.param(lambda: pair(units=-4), "units", id="pair-negative-units"),
    pytest.param(lambda: pair(b=Terminals("M2", "VDD", "2G", "ON")), "b", id="pair-bad-net"),

    # mirror
    pytest.param(lambda: mirror(Unit(w=1.002)), "w", id="mirror-off-grid"),
    pytest.param(lambda: mirror(Unit(w=0.255)), "w", id="mirror-uncontacted-finger"),
    pytest.param(lambda: mirror(Unit(l=10.005)), "l", id="mirror-too-long"),
    pytest.param(lambda: mirror(Unit("sg13_lv_nmoz")), "model", id="mirror-misspelt-model"),
    pytest.param(lambda: mirror(pattern="AA"), "pattern", id="mirror-r-left-out"),
    pytest.param(lambda: mirror(pattern="ARB"), "pattern", id="mirror-unknown-letter"),
    pytest.param(lambda: mirror(pattern="AAR"), "pattern", id="mirror-not-centroid"),
    pytest.param(lambda: mirror(reference_units=0), "reference_units", id="mirror-no-units"),
    pytest.param(lambda: mirror(outputs=()), "outputs", id="mirror-no-outputs"),
    pytest.param(lambda: mirror(outputs=(Output("MB1", "OP", 0),)), "outputs", id="mirror-zero-ratio"),
    pytest.param(lambda: mirror(outputs=(Output("MB1", "OP", 1.5),)), "outputs", id="mirror-fractional-ratio"),
    pytest.param(lambda: mirror(outputs=(Output("MB1", "OP", 2.0),)), "outputs", id="mirror-float-ratio"),
    pytest.param(lambda: mirror(outputs=(Output("MB1", "OP", 1), Output("MB2", "ON", 1))), "pattern",
                 id="mirror-odd-counts"),

    # guard ring
    pytest.param(lambda: GuardRing("VSS", kind="nwell"), "kind", id="ring-unknown-kind"),
    pytest.param(lambda: GuardRing("VSS", width=0.25), "width", id="ring-too-narrow"),
    pytest.param(lambda: GuardRing("VSS", width=0.362), "width", id="ring-off-grid"),
    pytest.param(lambda: GuardRing("VSS", inner_width=5.002), "inner_width", id="ring-inner-off-grid"),
    pytest.param(lambda: GuardRing("1VSS"), "net", id="ring-bad-net"),

    # unit array
    pytest.param(lambda: array(rows=("AQA",)), "rows", id="array-unknown-letter"),
    pytest.param(lambda: array(rows=("AA", "A")), "rows", id="array-short-row"),
    pytest.param(lambda: array(rows=("DDD",)), "rows", id="array-device-left-out"),
    pytest.param(lambda: array(terminals=(("D", SIDE_A),)), "terminals", id="array-dummy-letter"),
    pytest.param(lambda: array(terminals=(("A", SIDE_A), ("A", SIDE_B))), "terminals", id="array-letter-twice"),
    pytest.param(lambda: array(unit="sg13_lv_nmos"), "unit", id="array-unit-not-a-unit"),
    pytest.param(lambda: array(guard_ring=1), "guard_ring", id="array-ring-not-bool"),
    pytest.param(lambda: array(bulk="1VSS"), "bulk", id="array-bad-bulk"),

    # filter section and blocks
    pytest.param(lambda: Section("P1", tail="sg13_lv_pmos"), "tail", id="section-tail-not-a-unit"),
    pytest.param(lambda: Section("P1", source=None), "source", id="section-no-source"),
    pytest.param(lambda: Section("P1", mirror_series=0), "mirror_series", id="section-no-mirror"),
    pytest.param(lambda: Section("P1", mirror_series=3), "mirror_series", id="section-odd-mirror-stack"),
    pytest.param(lambda: Section("P1", pair_units=3), "pair_units", id="section-odd-pair"),
    pytest.param(lambda: Section("P1", capacitor_units=-1), "capacitor_units", id="section-negative-capacitor"),
    pytest.param(lambda: Section("P1", driver="sg13_lv_nmos"), "driver", id="section-driver-not-a-unit"),
    pytest.param(lambda: Section("1P"), "name", id="section-bad-name"),
    pytest.param(lambda: GmcFilter(sections=(Section("P1"),) * 4), "sections", id="filter-same-section-names"),
    pytest.param(lambda: GmcFilter(sections=(Section("P1"), Section("p1"), Section("N1"), Section("N2"))),
                 "sections", id="filter-names-differ-in-case"),
    pytest.param(lambda: GmcFilter(sections=(Section("P1"), Section("P2"), Section("N1"))), "sections",
                 id="filter-three-sections"),
    pytest.param(lambda: GmcFilter(input_p=ResistorArray("rinp", 0.5, 9.55, 4, "series", "OP", "INN")), "input_p",
                 id="filter-input-on-wrong-net"),
    pytest.param(lambda: BiasGen(ratio=1), "ratio", id="bias-ratio-one"),
    pytest.param(lambda: BiasGen(mirror_units=0), "mirror_units", id="bias-no-mirror"),
    pytest.param(lambda: BiasGen(start_pull=None), "start_pull", id="bias-no-start-pull"),
    pytest.param(lambda: BiasGen(core_pattern="BBBBA"), "core_pattern", id="bias-core-off-centre"),
    pytest.param(lambda: BiasGen(core_pattern="BBAB"), "core_pattern", id="bias-core-short-of-ratio"),
    pytest.param(lambda: BiasGen(ratio=6), "core_pattern", id="bias-ratio-without-its-pattern"),
    pytest.param(lambda: BiasGen(core_pattern=5), "core_pattern", id="bias-core-not-a-string"),
    pytest.param(lambda: BiasGen(mirror_pattern="AAA/BCB/ABB"), "mirror_pattern", id="bias-mirror-off-centre"),
    pytest.param(lambda: BiasGen(mirror_pattern="ABA/BBB/ABA"), "mirror_pattern", id="bias-mirror-no-output"),
    pytest.param(lambda: MeyerCore(sinks=None), "sinks", id="core-no-sinks"),
    pytest.param(lambda: MeyerDetector(filter=MeyerCore()), "filter", id="detector-core-as-filter"),
]


def snapshot(folder: Path) -> dict[str, bytes]:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def earlier_build(tmp_path):
    """A build folder that holds the views of an earlier build."""
    out = tmp_path / "build"
    for folder, name in (("gds", "meyer_core.gds"), ("views", "meyer_core.spice")):
        (out / folder).mkdir(parents=True)
        (out / folder / name).write_text(f"earlier {name}\n")
    return out


@pytest.mark.parametrize("describe, field", BAD)
def test_bad_description_is_refused(describe, field, earlier_build, monkeypatch):
    before = snapshot(earlier_build)

    # build with the bad description among the cells
    monkeypatch.setattr(build, "cells", lambda: [describe()])
    with pytest.raises(ValueError, match=rf"^{field}: "):
        build.build(earlier_build)

    # check the earlier build is untouched
    assert snapshot(earlier_build) == before


@pytest.mark.parametrize("w, l", [(0.15, 0.13), (0.29, 1.0), (0.3, 1.0), (0.305, 1.0), (1.0, 10.0)])
def test_unit_at_its_limits_is_accepted(w, l):
    assert Unit(w=w, l=l).l == l


@pytest.mark.parametrize("w, l, fingers, finger", [(0.3, 0.13, 2, 0.15), (0.6, 0.13, 2, 0.3), (0.58, 1.0, 2, 0.29),
                                                    (24.0, 4.0, 6, 4.0)])
def test_fingers_split_the_width_evenly(w, l, fingers, finger):
    assert Unit(w=w, l=l, fingers=fingers).finger_w == pytest.approx(finger)


@pytest.mark.parametrize("form, letter", [("spice", "X"), ("cdl", "M")])
def test_multi_finger_device_writes_its_whole_width_and_its_gates(form, letter):
    device = Mos("MP", Unit("sg13_lv_pmos", 24.0, 4.0, 6), "OUT", "PB", "VDD", "VDD")
    assert device.line(form) == f"{letter}MP OUT PB VDD VDD sg13_lv_pmos w=24u l=4u ng=6"


def test_filter_devices():
    found = instances(GmcFilter().subcircuit("spice"))
    mos = [(name, size) for name, _, model, size in found if model.startswith("sg13_lv_")]
    print(f"gmc_filter holds {len(mos)} transistors, dummies included")
    assert len(mos) == 68
    sizes = {device_group(name): (size["w"], size["l"], size["ng"]) for name, size in mos}
    groups = Counter(device_group(name) for name, _ in mos)
    for section in ("P1", "P2", "N1", "N2"):
        assert sizes[f"MN{section}"] == ("16u", "2.5u", "2")
        assert sizes[f"MT{section}"] == ("4u", "4u", "4")
        assert sizes[f"MP{section}"] == ("24u", "4u", "6")
        assert sizes[f"MA{section}"] == sizes[f"MB{section}"] == ("10u", "4u", "1")
        assert groups[f"MN{section}"] == groups[f"MT{section}"] == groups[f"MP{section}"] == 1
        assert groups[f"MA{section}"] == groups[f"MB{section}"] == 2
    caps = Counter(device_group(name) for name, _, model, _ in found if model == "cap_cmim")
    assert caps == {"CP1": 4, "CP2": 4, "CN1": 4, "CN2": 4}
    cdl = [name for name, _, model, _ in instances(GmcFilter().subcircuit("cdl")) if model.startswith("sg13_lv_")]
    assert len(cdl) == 44


def test_longest_unit_is_accepted_by_every_primitive():
    unit = Unit(w=1.0, l=10.0)
    assert pair(unit).unit == mirror(unit).unit == unit


# 2 * Cnt_c + Cnt_a is 0.30000000000000004 in floating point
def test_narrowest_ring_is_accepted():
    assert GuardRing("VSS", width=0.3).width == 0.3


@pytest.mark.parametrize("value", [float("inf"), float("nan")])
def test_unit_refuses_a_non_finite_width(value):
    with pytest.raises(ValueError, match="^w: "):
        Unit(w=value)


def test_pair_refuses_one_name_for_both_sides():
    with pytest.raises(ValueError, match="^b: "):
        pair(b=Terminals("M1", "VDD", "G2", "ON"))


def test_mirror_refuses_repeated_output_names():
    with pytest.raises(ValueError, match="^outputs: "):
        mirror(outputs=(Output("MB1", "OP", 2), Output("MB1", "ON", 2)))


def test_mirror_refuses_a_bool_unit_count():
    with pytest.raises(ValueError, match="^reference_units: "):
        mirror(reference_units=True)


def test_default_pair_has_four_units_a_side_and_four_dummies():
    groups = Counter(device_group(name) for name, *_ in instances(pair().subcircuit("spice")))
    assert groups == {"M1": 4, "M2": 4, "pair_dummy": 4}


@pytest.mark.parametrize("counts", [{"R": 1, "A": 2, "B": 2}, {"R": 2, "A": 4}, {"R": 1, "A": 4, "B": 6},
                                    {"R": 3, "A": 6, "B": 6}])
def test_default_mirror_pattern_is_symmetric_and_centred(counts):
    pattern = Mirror.default_pattern(counts)
    assert pattern == pattern[::-1]
    assert Counter(pattern) == counts
    check_common_centroid("pattern", (pattern,), list(counts))


def test_default_mirror_pattern_refuses_two_odd_counts():
    with pytest.raises(ValueError, match="^pattern: "):
        Mirror.default_pattern({"R": 1, "A": 1, "B": 2})


def test_meyer_core_devices():
    found = instances(MeyerCore().subcircuit("spice"))
    groups = Counter(device_group(name) for name, *_ in found)
    sizes = {device_group(name): (size["w"], size["l"]) for name, _, _, size in found}
    assert {name: groups[name] for name in ("M1", "M2", "MB1", "MB2", "MS", "MV")} == \
        {"M1": 4, "M2": 4, "MB1": 4, "MB2": 4, "MS": 1, "MV": 1}
    assert sizes["M1"] == sizes["M2"] == ("10u", "2u")
    assert sizes["MB1"] == sizes["MB2"] == sizes["MS"] == ("1u", "10u")
    assert {model for _, _, model, _ in found} == {"sg13_lv_nmos", "cap_cmim"}
    holds = [(device_group(name), nets) for name, nets, model, _ in found if model == "cap_cmim"]
    assert Counter(holds) == {("C1", ("OP", "RFGND")): 4, ("C2", ("ON", "RFGND")): 4}


def test_shorted_dummies_are_only_in_spice():
    core = MeyerCore()
    shorted = [name for name, nets, _, _ in instances(core.subcircuit("spice")) if len(set(nets)) == 1]
    assert shorted
    assert all(len(set(nets)) > 1 for _, nets, _, _ in instances(core.subcircuit("cdl")))


@pytest.mark.parametrize("a, b", [(SIDE_A, Terminals("m1", "VDD", "G2", "ON")),
                                  (Terminals("m1", "VDD", "G1", "OP"), Terminals("M1", "VDD", "G2", "ON"))],
                         ids=["upper-first", "lower-first"])
def test_device_names_that_differ_in_case_are_refused(a, b):
    with pytest.raises(ValueError, match="^devices: .* differ only in case"):
        pair(a=a, b=b).subcircuit("spice")


def test_port_names_that_differ_in_case_are_refused():
    described = pair(b=Terminals("M2", "VDD", "G2", "op"))
    for form in ("spice", "cdl"):
        with pytest.raises(ValueError, match="^ports: OP and op differ only in case"):
            described.subcircuit(form)


def test_inner_net_names_that_differ_in_case_are_refused():
    devices = [Mos("MA", Unit(), "X", "G", "VSS", "VSS"), Mos("MB", Unit(), "x", "G", "VSS", "VSS")]
    for form in ("spice", "cdl"):
        with pytest.raises(ValueError, match="^nets: X and x differ only in case"):
            netlist.subcircuit("case", (Port("G"), Port("VSS")), devices, form)


def test_repeated_device_names_are_refused():
    described = mirror(outputs=(Output("MB1", "OP", 2),))
    devices = described.devices()
    with pytest.raises(ValueError, match=f"^devices: {devices[0].name} given more than once"):
        netlist.subcircuit("twice", described.ports(), devices + devices[:1], "spice")


def test_failed_build_leaves_the_earlier_build(earlier_build, monkeypatch):
    before = snapshot(earlier_build)

    # let the second cell fail after the first was written
    core = MeyerCore()

    class Broken(MeyerCore):
        def subcircuit(self, form="spice"):
            raise ValueError("devices: broken on purpose")

    monkeypatch.setattr(build, "cells", lambda: [core, Broken(name="broken")])
    with pytest.raises(ValueError, match="broken on purpose"):
        build.build(earlier_build)

    # check the earlier build is untouched and no staging folder is left
    assert snapshot(earlier_build) == before
    assert sorted(path.name for path in earlier_build.iterdir()) == ["gds", "views"]


def test_build_replaces_the_views_of_removed_cells(earlier_build, monkeypatch):
    monkeypatch.setattr(build, "cells", lambda: [GuardRing("VSS", name="ring")])
    build.build(earlier_build)
    assert sorted(snapshot(earlier_build)) == ["gds/ring.gds", "views/ring.cdl", "views/ring.lef", "views/ring.spice"]


def test_two_builds_are_byte_identical(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "cells", lambda: [MeyerCore()])
    print("building meyer_core twice")
    build.build(tmp_path / "first")
    build.build(tmp_path / "second")
    first, second = snapshot(tmp_path / "first"), snapshot(tmp_path / "second")
    assert sorted(first) == ["gds/meyer_core.gds", "views/meyer_core.cdl", "views/meyer_core.lef",
                             "views/meyer_core.spice"]
    assert first == second
