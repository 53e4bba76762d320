"""Shielded route checks."""

import klayout.db as db
import pytest

from bakrune import examples, tech
from bakrune.primitives import ShieldedRoute
from bakrune.primitives.shielded_route import CUTS, METALS

STRAIGHT = ((0.0, 0.0), (60.0, 0.0))
BEND = ((0.0, 0.0), (20.0, 0.0), (20.0, 20.0), (40.0, 20.0))
TOP = {"layer": "TopMetal1", "space": 1.64, "neighbour_width": 1.9}


def route(points=STRAIGHT, **fields):
    return ShieldedRoute("route", "RF", points, **fields)


def region(cell: db.Cell, name: str) -> db.Region:
    index = cell.layout().find_layer(*tech.layer(name))
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def nets(cell: db.Cell) -> dict[str, dict[str, db.Region]]:
    """Return the shapes of every labelled net of cell, by metal, through every via."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {}
    for metal in METALS:
        metals[metal] = extractor.make_layer(layout.layer(*tech.layer(metal)), metal)
        text = extractor.make_text_layer(layout.layer(*tech.layer(metal + ".text")), metal + "_text")
        extractor.connect(metals[metal])
        extractor.connect(metals[metal], text)
    for lower, cut, upper in zip(METALS, CUTS, METALS[1:]):
        via = extractor.make_layer(layout.layer(*tech.layer(cut)), cut)
        extractor.connect(via)
        extractor.connect(metals[lower], via)
        extractor.connect(via, metals[upper])
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    found = {}
    for net in circuit.each_net():
        shapes = {metal: extractor.shapes_of_net(net, layer, True).merged() for metal, layer in metals.items()}
        if any(not shape.is_empty() for shape in shapes.values()):
            found[net.name or f"unnamed{len(found)}"] = shapes
    return found


BAD = [
    # nets
    pytest.param(lambda: route(shield="RF"), "shield", id="shield-is-the-signal"),
    pytest.param(lambda: route(shield="VDD"), "shield", id="shield-on-the-supply"),
    pytest.param(lambda: route(shield="G1"), "shield", id="shield-on-a-signal-net"),
    pytest.param(lambda: ShieldedRoute("route", "VSS", STRAIGHT, shield="GND"), "net", id="ground-routed"),
    pytest.param(lambda: ShieldedRoute("route", "1RF", STRAIGHT), "net", id="bad-net-name"),
    pytest.param(lambda: ShieldedRoute("1route", "RF", STRAIGHT), "name", id="bad-name"),

    # layers
    pytest.param(lambda: route(layer="Metal1"), "layer", id="metal1-has-no-metal-below"),
    pytest.param(lambda: route(layer="TopMetal2"), "layer", id="topmetal2-has-no-metal-above"),
    pytest.param(lambda: route(layer="nokit_metal"), "layer", id="unknown-layer"),

    # sizes
    pytest.param(lambda: route(width=0.19), "width", id="width-under-mn-a"),
    pytest.param(lambda: route(width=2.002), "width", id="width-off-grid"),
    pytest.param(lambda: route(width=2.005), "width", id="width-half-off-grid"),
    pytest.param(lambda: route(width=1.63, **TOP), "width", id="width-under-tm1-a"),
    pytest.param(lambda: route(space=0.235), "space", id="wide-space-under-mn-e"),
    pytest.param(lambda: route(width=0.2, neighbour_width=0.38, space=0.205), "space", id="space-under-mn-b"),
    pytest.param(lambda: route(**TOP | {"space": 1.635}), "space", id="space-under-tm1-b"),
    pytest.param(lambda: route(space=1.002), "space", id="space-off-grid"),
    pytest.param(lambda: route(neighbour_width=0.28), "neighbour_width", id="neighbour-under-via-enclosure"),
    pytest.param(lambda: route(layer="Metal5", neighbour_width=0.6), "neighbour_width", id="neighbour-under-topvia1"),
    pytest.param(lambda: route(**TOP | {"neighbour_width": 1.88}), "neighbour_width", id="neighbour-under-topvia2"),
    pytest.param(lambda: route(plate_width=5.99), "plate_width", id="plate-narrower-than-shield"),
    pytest.param(lambda: route(plate_width=30.01), "plate_width", id="plate-needs-slits"),
    pytest.param(lambda: route(lead=0.995), "lead", id="lead-under-space"),

    # points
    pytest.param(lambda: route(((0.0, 0.0),)), "points", id="one-point"),
    pytest.param(lambda: route("0 0 60 0"), "points", id="points-not-a-path"),
    pytest.param(lambda: route(((0.0, 0.0), (60.002, 0.0))), "points", id="point-off-grid"),
    pytest.param(lambda: route(((0.0, 0.0), (60.0, 1.0))), "points", id="diagonal"),
    pytest.param(lambda: route(((0.0, 0.0), (0.0, 0.0), (60.0, 0.0))), "points", id="no-length"),
    pytest.param(lambda: route(((0.0, 0.0), (20.0, 0.0), (40.0, 0.0))), "points", id="straight-through"),
    pytest.param(lambda: route(((0.0, 0.0), (20.0, 0.0), (10.0, 0.0))), "points", id="turn-back"),
    pytest.param(lambda: route(((0.0, 0.0), (9.99, 0.0))), "points", id="shield-shorter-than-plate"),
    pytest.param(lambda: route(((0.0, 0.0), (20.0, 0.0), (20.0, 5.99), (40.0, 5.99))), "points", id="short-middle"),
    pytest.param(lambda: route(((0.0, 0.0), (30.0, 0.0), (30.0, 20.0), (10.0, 20.0), (10.0, 5.99))), "points",
                 id="legs-too-close"),
]


@pytest.mark.parametrize("build, field", BAD)
def test_bad_description_is_refused(build, field):
    with pytest.raises(ValueError, match=rf"^{field}: "):
        build()


GOOD = [
    pytest.param(lambda: route(shield="GND"), id="shield-gnd"),
    pytest.param(lambda: route(shield="VSSA"), id="shield-vssa"),
    pytest.param(lambda: route(layer="Metal2"), id="metal2"),
    pytest.param(lambda: route(width=1.64, **TOP), id="topmetal1"),
    pytest.param(lambda: route(width=0.2), id="width-at-mn-a"),
    pytest.param(lambda: route(space=0.24), id="wide-space-at-mn-e"),
    pytest.param(lambda: route(width=0.2, neighbour_width=0.38, space=0.21), id="space-at-mn-b"),
    pytest.param(lambda: route(neighbour_width=0.29), id="neighbour-at-via-enclosure"),
    pytest.param(lambda: route(layer="Metal5", neighbour_width=0.62), id="neighbour-at-topvia1"),
    pytest.param(lambda: route(plate_width=6.0), id="plate-as-wide-as-shield"),
    pytest.param(lambda: route(plate_width=30.0), id="plate-at-slit-limit"),
    pytest.param(lambda: route(lead=1.0), id="lead-at-space"),
    pytest.param(lambda: route(((0.0, 0.0), (10.0, 0.0))), id="shield-as-long-as-plate"),
    pytest.param(lambda: route(((0.0, 0.0), (20.0, 0.0), (20.0, 6.0), (40.0, 6.0))), id="middle-as-long-as-plate"),
    pytest.param(lambda: route(((0.0, 0.0), (30.0, 0.0), (30.0, 20.0), (10.0, 20.0), (10.0, 6.0))),
                 id="legs-a-plate-apart"),
]


@pytest.mark.parametrize("build", GOOD)
def test_description_inside_the_limits_is_accepted(build):
    assert build().name == "route"


def test_least_sizes_follow_the_layer():
    assert route().least_neighbour() == pytest.approx(0.29)
    assert route(layer="Metal5").least_neighbour() == pytest.approx(0.62)
    assert route(**TOP).least_neighbour() == pytest.approx(1.9)
    assert route().plate() == pytest.approx(6.0)


def test_points_become_a_tuple():
    assert route([[0, 0], [60, 0]]).points == STRAIGHT


def test_netlist_has_both_ports_and_no_device():
    for form in ("spice", "cdl"):
        lines = [line for line in route().subcircuit(form).splitlines() if not line.startswith("*")]
        assert lines == [".subckt route RF VSS", ".ends route"]


@pytest.mark.parametrize("points", [STRAIGHT, BEND], ids=["straight", "bend"])
@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal5"])
def test_drawn_shields_are_tied_to_ground(points, layer):
    described = route(points, layer=layer)
    layout = db.Layout()
    cell = described.layout(layout)
    lower, upper = described.metals()
    found = nets(cell)
    assert sorted(found) == ["RF", "VSS"]

    # signal alone on its layer, between two neighbours
    assert region(cell, described.layer).count() == 3
    assert found["RF"][described.layer].count() == 1
    assert found["VSS"][described.layer].count() == 2
    assert all(found["RF"][metal].is_empty() for metal in METALS if metal != described.layer)

    # one plate below and one above, both whole on the shield net
    for metal in (lower, upper):
        assert region(cell, metal).count() == 1
        assert (region(cell, metal) - found["VSS"][metal]).is_empty()
    assert (region(cell, described.layer) - found["VSS"][described.layer] - found["RF"][described.layer]).is_empty()


def test_neighbours_lie_on_both_sides():
    described = route()
    layout = db.Layout()
    cell = described.layout(layout)
    shield = nets(cell)["VSS"]["Metal3"]
    centre = cell.bbox().center()
    above = [polygon for polygon in shield.each() if polygon.bbox().bottom > centre.y]
    below = [polygon for polygon in shield.each() if polygon.bbox().top < centre.y]
    assert len(above) == len(below) == 1


def test_bend_keeps_widths_and_spaces():
    described = route(BEND)
    layout = db.Layout()
    cell = described.layout(layout)
    metal = region(cell, "Metal3")
    for name, rule in (("width", "Mn_a"), ("space", "Mn_e")):
        least = round(tech.rule(rule) / tech.DBU)
        check = metal.width_check(least) if name == "width" else metal.space_check(least)
        assert check.is_empty(), name
    assert metal.notch_check(round(tech.rule("Mn_b") / tech.DBU)).is_empty()
    for plate in ("Metal2", "Metal4"):
        assert region(cell, plate).width_check(round(6.0 / tech.DBU)).is_empty()


def test_signal_is_open_at_both_ends():
    described = route(BEND)
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    ends = described.place(cell)
    shields = region(cell, "Metal2") + region(cell, "Metal4") + region(cell, "Metal3").interacting(region(cell, "Via2"))

    # nothing but the signal within a lead of either tip
    reach = round((described.lead - 0.005) / tech.DBU)
    for tip in (ends.first, ends.last):
        point = db.Point(round(tip.x / tech.DBU), round(tip.y / tech.DBU))
        assert region(cell, "Metal3").interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
        assert shields.interacting(db.Region(db.Box(point, point).enlarged(reach, reach))).is_empty()


def test_pins_on_both_leads_and_the_plate():
    abstract = route(BEND).abstract()
    rf = abstract.split("PIN RF")[1].split("END RF")[0]
    vss = abstract.split("PIN VSS")[1].split("END VSS")[0]
    assert rf.count("LAYER Metal3") == 2
    assert "LAYER Metal4" in vss and "USE GROUND" in vss


def test_place_returns_the_tips():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    ends = route().place(cell, [(10.0, 5.0), (30.0, 5.0), (30.0, 45.0)])
    assert (ends.first.x, ends.first.y) == (10.0, 5.0)
    assert (ends.last.x, ends.last.y) == (30.0, 45.0)
    assert not region(cell, "Metal3.pin").count()


def test_routes_with_the_same_points_are_equally_long():
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    described = route(BEND)
    shifted = tuple((x, y + 40.0) for x, y in BEND)
    described.place(cell)
    described.place(cell, shifted)

    # the signals are the Metal3 polygons that carry no via
    vias = region(cell, "Via2") + region(cell, "Via3")
    areas = [polygon.area() for polygon in region(cell, "Metal3").not_interacting(vias).each()]
    assert len(areas) == 2 and areas[0] == areas[1]
    assert areas[0] * tech.DBU ** 2 / described.width == pytest.approx(described.length())


def test_length_counts_bends_and_leads():
    assert route(BEND).length() == route(STRAIGHT).length() == 60.0
    assert route(((0.0, 0.0), (12.5, 0.0), (12.5, -10.0))).length() == 22.5


def test_examples_reach_their_load():
    routes = examples.routes()
    assert [described.name for described in routes] == ["example_route_straight", "example_route_bend"]
    assert routes[0].route().length() == routes[1].route().length() == 60.0
    for described in routes:
        layout = db.Layout()
        cell = described.layout(layout)
        found = nets(cell)

        # every piece of metal is on one of the two ports, the shields and the load's heads too
        assert sorted(found) == ["RF", "VSS"], described.name
        assert not found["RF"]["Metal1"].is_empty()
        assert (region(cell, "Metal4") - found["VSS"]["Metal4"]).is_empty()
