"""Spacing of wells and via pads between and inside arrays."""

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from bakrune import devices, examples, tech
from bakrune.netlist import Unit
from bakrune.primitives.array import Terminals, UnitArray, join_pads, outline_gap, stack

ARRAY_GAP = 1.0
REACH = 5.0
CONFIG = Path(__file__).parent.parent / "signoff" / "meyer_detector.toml"


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name)))).merged()


def least_space(shapes: db.Region) -> float | None:
    """Return the least distance in um between separate shapes of a merged region, or None past REACH."""
    pairs = shapes.merged().space_check(tech.to_dbu(REACH))
    distances = [pair.distance() * tech.DBU for pair in pairs.each()]
    return min(distances) if distances else None


def new_cell(layout: db.Layout) -> db.Cell:
    layout.dbu = tech.DBU
    return layout.create_cell("top")


def array(name: str, model: str, bulk: str) -> UnitArray:
    terminals = Terminals(f"M{name}", f"D{name}", f"G{name}", bulk)
    return UnitArray(name, Unit(model, 1.0, 0.5), ("DAD",), (("A", terminals),), bulk, bulk)


def stacked(layout: db.Layout, *arrays: UnitArray, gap: float = ARRAY_GAP) -> tuple[db.Cell, list]:
    cell = new_cell(layout)
    placed = stack(cell, list(arrays), 0.0, 0.0, gap)
    return cell, placed


# measuring helper
@pytest.mark.parametrize("gaps, least", [((0.52, 0.7), 0.52), ((0.7, 0.52), 0.52), ((0.62, 0.615), 0.615)])
def test_least_space_finds_the_closest_pair_in_either_order(gaps, least):
    boxes, x = db.Region(), 0.0
    for gap in (0.0,) + gaps:
        x += gap
        boxes.insert(devices.box(x, 0, x + 1, 1))
        x += 1
    assert least_space(boxes) == pytest.approx(least)


def test_least_space_of_one_shape_is_none():
    assert least_space(db.Region(devices.box(0, 0, 1, 1))) is None


# gaps between outlines
@pytest.mark.parametrize("lower, upper, gap, expected", [
    (None, None, 1.0, 1.0),
    ("VDD", "VDD", 0.5, 0.62),
    ("VDD", "VDD", 1.0, 1.0),
    ("VDD", "VDDB", 1.0, 1.8),
    ("VDDB", "VDD", 1.0, 1.8),
    ("VDD", None, 0.1, 0.24),
    (None, "VDD", 0.1, 0.24),
])
def test_outline_gap_keeps_the_well_rules(lower, upper, gap, expected):
    assert outline_gap(lower, upper, gap) == pytest.approx(expected)


# wells of stacked arrays
def test_outline_holds_the_well_and_the_implant():
    for model, layer in (("sg13_lv_pmos", "NWell"), ("sg13_lv_nmos", "pSD")):
        layout = db.Layout()
        cell = new_cell(layout)
        drawn = array("A", model, "VDD" if layer == "NWell" else "VSS").place(cell, 0.0, 0.0)
        outline = devices.box(drawn.outline.left, drawn.outline.bottom, drawn.outline.right, drawn.outline.top)
        print(f"{model}: {layer} {region(cell, layer).bbox()} in outline {outline}", flush=True)
        assert region(cell, layer).bbox() == outline


def test_pmos_array_without_a_ring_has_one_well():
    layout = db.Layout()
    cell = new_cell(layout)
    terminals = Terminals("MA", "DA", "GA", "VDD")
    bare = UnitArray("A", Unit("sg13_lv_pmos", 1.0, 0.5), ("DAAD",), (("A", terminals),), "VDD", "VDD", False)
    drawn = bare.place(cell, 0.0, 0.0)
    assert region(cell, "NWell").count() == 1
    assert region(cell, "NWell").bbox() == devices.box(0, 0, drawn.outline.right, drawn.outline.top)


@pytest.mark.parametrize("upper, space, rule", [("VDD", ARRAY_GAP, "NW_b"), ("VDDB", None, "NW_b1")],
                         ids=["one-net", "two-nets"])
def test_stacked_pmos_wells_keep_their_rule(upper, space, rule):
    layout = db.Layout()
    cell, placed = stacked(layout, array("A", "sg13_lv_pmos", "VDD"), array("B", "sg13_lv_pmos", upper))
    wells = region(cell, "NWell")
    found = least_space(wells)
    print(f"wells on VDD and {upper}: {wells.count()} wells {found} um apart", flush=True)
    assert wells.count() == 2
    assert found == pytest.approx(space if space is not None else tech.rule(rule))
    assert found >= tech.rule(rule)
    assert [drawn.well for drawn in placed] == ["VDD", upper]


def test_well_keeps_nw_f_from_an_nmos_ring_in_either_order():
    for arrays in ((array("A", "sg13_lv_nmos", "VSS"), array("B", "sg13_lv_pmos", "VDD")),
                   (array("B", "sg13_lv_pmos", "VDD"), array("A", "sg13_lv_nmos", "VSS"))):
        layout = db.Layout()
        cell, _ = stacked(layout, *arrays, gap=0.1)
        wells = region(cell, "NWell")
        pairs = wells.separation_check(region(cell, "Activ") - wells, tech.to_dbu(REACH))
        space = min(pair.distance() for pair in pairs.each()) * tech.DBU
        print(f"well to tap: {space} um", flush=True)
        assert space >= tech.rule("NW_f")


def test_example_wells_are_spaced_by_net():
    layout = db.Layout()
    cell = examples.StackedWells().layout(layout)
    wells = sorted((polygon.bbox() for polygon in region(cell, "NWell").each()), key=lambda b: b.bottom)
    spaces = [(upper.bottom - lower.top) * tech.DBU for lower, upper in zip(wells, wells[1:])]
    print(f"example wells {spaces} um apart", flush=True)
    assert spaces == pytest.approx([ARRAY_GAP, tech.rule("NW_b1")])


# via pads on one track
@pytest.mark.parametrize("extra, joined", [(-0.005, True), (0.0, False)])
def test_close_pads_are_joined(extra, joined):
    side = devices.pad_side("Metal2", 0.29)
    pitch = side + tech.rule("Mn_b") + extra
    layout = db.Layout()
    cell = new_cell(layout)
    for x in (0.0, pitch):
        devices.via_stack(cell, "Metal1", "Metal2", x, 0.0)
    join_pads(cell, [pitch, 0.0], 0.0, side)
    assert region(cell, "Metal2").count() == (1 if joined else 2)


def test_via_pads_meet_the_area_rules():
    layout = db.Layout()
    cell = new_cell(layout)
    sides = devices.via_stack(cell, "Metal1", "Metal3", 0.0, 0.0)
    assert sides["Metal1"] ** 2 >= tech.rule("M1_d")
    assert sides["Metal2"] ** 2 >= tech.rule("Mn_d")
    assert sides["Metal3"] ** 2 >= tech.rule("Mn_d")


# transistor units
def test_uncontacted_finger_is_refused_by_the_drawing():
    with pytest.raises(RuntimeError, match="without source or drain contacts"):
        devices.mos_geometry("sg13_lv_nmos", 0.255, 1.0)


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("w, l", [(0.15, 10.0), (0.15, 0.13), (0.29, 0.13), (0.3, 0.13), (10.0, 2.0)])
def test_gate_pad_sits_on_the_kit_gate(model, w, l):
    layout = db.Layout()
    cell = new_cell(layout)
    geometry = devices.place_mos(cell, model, w, l, 0.0, 0.0)
    gate = region(cell, "GatPoly")
    assert gate.count() == 1, "the pad must join the kit's gate"
    cut = devices.centred(geometry.gate_x, geometry.gate_y, tech.rule("Cnt_a"), tech.rule("Cnt_a"))
    assert (db.Region(cut) - gate).is_empty()
    assert (db.Region(cut) & region(cell, "Activ")).is_empty()


@pytest.mark.parametrize("model, w, l, fingers", [("sg13_lv_nmos", 16.0, 2.5, 2), ("sg13_lv_pmos", 24.0, 4.0, 6),
                                                   ("sg13_lv_nmos", 0.3, 0.13, 2), ("sg13_lv_pmos", 0.6, 0.13, 3)])
def test_every_finger_gets_its_own_gate_pad(model, w, l, fingers):
    layout = db.Layout()
    cell = new_cell(layout)
    geometry = devices.place_mos(cell, model, w, l, 0.0, 0.0, fingers)
    gates = region(cell, "GatPoly")
    print(f"{model} {w}/{l} um in {fingers} fingers: {gates.count()} gates, {len(geometry.stripes)} stripes",
          flush=True)
    assert gates.count() == len(geometry.gates) == fingers
    assert len(geometry.stripes) == fingers + 1

    # one cut on each gate, clear of the diffusion, and the pads keep their spaces
    for gate_x in geometry.gates:
        cut = db.Region(devices.centred(gate_x, geometry.gate_y, tech.rule("Cnt_a"), tech.rule("Cnt_a")))
        assert (cut - gates).is_empty()
        assert (cut & region(cell, "Activ")).is_empty()
        assert gates.interacting(cut).count() == 1
    poly_space, metal_space = least_space(gates), least_space(region(cell, "Metal1"))
    print(f"poly {poly_space} um, Metal1 {metal_space} um apart", flush=True)
    assert poly_space >= tech.rule("Gat_b") - 1e-9
    assert metal_space >= tech.rule("M1_b") - 1e-9


def test_fingers_alternate_source_and_drain_on_their_tracks():
    unit = Unit("sg13_lv_nmos", 4.0, 1.0, 4)
    terminals = Terminals("MA", "DA", "GA", "SA")
    layout = db.Layout()
    cell = new_cell(layout)
    drawn = UnitArray("fingers", unit, ("A",), (("A", terminals),), "VSS", "VSS").place(cell, 0.0, 0.0)

    # the Via1 cuts on each track, left to right
    cuts = [box.center() for box in devices.layer_boxes(cell, "Via1")]
    on_track = {track.net: sorted(point.x for point in cuts if abs(point.y - track.y) < 1e-6)
                for track in drawn.tracks if track.net in ("SA", "DA", "GA")}
    print(on_track, flush=True)
    assert [len(on_track[net]) for net in ("SA", "DA", "GA")] == [3, 2, 4]
    order = sorted([(x, "S") for x in on_track["SA"]] + [(x, "D") for x in on_track["DA"]]
                   + [(x, "G") for x in on_track["GA"]])
    assert "".join(kind for _, kind in order) == "SGDGSGDGS"


# examples
def test_examples_cover_every_end_of_unit():
    units = {(cell.unit.model, type(cell).__name__, cell.unit.w, cell.unit.l) for cell in examples.cells()
             if hasattr(cell, "unit")}
    for model in examples.MODELS:
        for kind in ("MatchedPair", "Mirror"):
            widths = {w for m, k, w, _ in units if (m, k) == (model, kind)}
            lengths = {l for m, k, _, l in units if (m, k) == (model, kind)}
            assert {0.15, 0.29, 0.3} <= widths, f"{model} {kind}"
            assert {devices.MIN_LENGTH, devices.MAX_MODEL_LENGTH} <= lengths, f"{model} {kind}"


def test_every_example_is_signed_off():
    names = [cell.name for cell in examples.cells()]
    assert len(set(names)) == len(names)
    assert all(name.startswith("example_") for name in names)
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert sorted(set(names) - set(listed)) == []
