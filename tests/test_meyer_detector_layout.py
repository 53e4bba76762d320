"""Layout of the top cell."""

import klayout.db as db
import pytest

from bakrune import tech, views
from bakrune.blocks import meyer_detector
from bakrune.blocks.meyer_detector import MeyerDetector

AREA_LIMIT = 40000.0


@pytest.fixture(scope="module")
def drawn():
    print("drawing meyer_detector")
    detector = MeyerDetector()
    layout = db.Layout()
    cell = detector.layout(layout)

    # keep the layout, which owns the cell
    yield detector, cell, layout


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name)))).merged()


def test_area_is_under_the_limit(drawn):
    _, cell, _ = drawn
    box = cell.dbbox()
    print(f"outline {box.width():.2f} x {box.height():.2f} um")
    assert box.width() * box.height() < AREA_LIMIT


def test_gate_routes_are_equal(drawn):
    detector, _, _ = drawn
    routes = detector.routes()
    first, second = routes["G1"], routes["G2"]
    print(f"G1 {first.length():.3f} um, G2 {second.length():.3f} um")
    assert first.length() == pytest.approx(second.length(), abs=1e-6)
    assert (first.layer, first.width, first.space, first.neighbour_width) == (
        second.layer, second.width, second.space, second.neighbour_width)


def test_ports_and_supply_metals(drawn):
    detector, cell, _ = drawn
    pins = views.pin_shapes(cell)
    assert sorted(pins) == sorted(port.name for port in detector.ports())
    assert {metal for metal, _ in pins["RFIN"]} == {"TopMetal2"}
    assert {metal for metal, _ in pins["RFGND"]} == {"TopMetal2"}
    for net in ("VDD", "VSS"):
        assert all(metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2") for metal, _ in pins[net]), net


def test_rf_landings_are_ground_signal_ground(drawn):
    detector, cell, _ = drawn
    dbu = cell.layout().dbu
    pins = views.pin_shapes(cell)

    # every TopMetal2 shape is a landing: the signal between its two grounds, in one row
    landings = region(cell, "TopMetal2")
    assert landings.count() == 3
    (_, signal), = pins["RFIN"]
    grounds = sorted(box for _, box in pins["RFGND"])
    assert len(grounds) == 2
    assert grounds[0].right < signal.left and signal.right < grounds[1].left
    assert grounds[0].center().y == signal.center().y == grounds[1].center().y
    assert signal.center().x - grounds[0].center().x == grounds[1].center().x - signal.center().x

    # beside rf_input: the signal landing lies under RFIN's trunk, within a landing's reach of the block
    plan = detector.plan()
    trunk = plan["pins"][detector.rf_input.name]["RFIN"]
    rf_bottom = plan["origins"][detector.rf_input.name][1]
    assert trunk.left <= signal.center().x * dbu <= trunk.right
    assert rf_bottom - signal.top * dbu <= meyer_detector.LANDING


def test_rfin_lead_is_short_and_bare(drawn):
    detector, cell, _ = drawn
    dbu = cell.layout().dbu
    pins = views.pin_shapes(cell)
    (_, signal), = pins["RFIN"]
    trunk = detector.plan()["pins"][detector.rf_input.name]["RFIN"]

    # the lead runs from the landing up to the trunk; outside rf_input no other metal lies over or under it
    assert trunk.bottom - signal.bottom * dbu <= 2 * meyer_detector.LANDING
    rf_bottom = detector.plan()["origins"][detector.rf_input.name][1]
    lead = db.DBox(trunk.left, signal.bottom * dbu, trunk.right, rf_bottom).to_itype(dbu)
    print(f"lead {trunk.bottom - signal.bottom * dbu:.2f} um, {lead.height() * dbu:.2f} um of it outside rf_input")
    # the landing's own stack, around its cuts, is the only metal over the lead
    cuts = db.Region()
    for name in ("Via3", "Via4", "TopVia1"):
        cuts += region(cell, name) & db.Region(lead)
    stack = db.Region(cuts.bbox()).sized(round(1.0 / dbu))
    assert not cuts.is_empty()
    for name in ("Metal2", "Metal4", "Metal5", "TopMetal1"):
        others = region(cell, name) & db.Region(lead)
        assert (others - stack).is_empty(), name


def test_gate_route_shields_reach_vss(drawn):
    # each gate route's upper plate lies in one piece of Metal5 with a Via4 on the Metal4 of a VSS bus of
    # rf_input or meyer_core
    detector, cell, _ = drawn
    dbu = cell.layout().dbu
    plan = detector.plan()
    buses = db.Region()
    for block in (detector.rf_input.name, detector.core.name):
        buses.insert(plan["pins"][block]["VSS"].to_itype(dbu))
    metal5 = region(cell, "Metal5")
    tied = region(cell, "Via4").interacting(region(cell, "Metal4").interacting(buses))
    assert not tied.is_empty()
    for net, route in detector.routes().items():
        x, y = route.points[0]
        length = route.points[-1][0] - x
        middle = db.DPoint(x + length / 2, y)
        piece = metal5.interacting(db.Region(db.DBox(middle, middle).enlarged(0.1, 0.1).to_itype(dbu)))
        assert piece.count() == 1, net
        assert not piece.interacting(tied).is_empty(), net


def test_filter_inputs_are_equal(drawn):
    detector, _, _ = drawn
    plan = detector.plan()
    pins = plan["pins"]
    paths = meyer_detector.input_paths(pins[detector.core.name], pins[detector.filter.name], plan["run_y"])
    lengths = {net: meyer_detector.path_length(path) for net, path in paths.items()}
    print(lengths)
    assert lengths["OP"] == pytest.approx(lengths["ON"], abs=0.011)


@pytest.mark.parametrize("far", ["OP", "ON"])
def test_shorter_input_folds_in_either_order(far):
    # trunks at x = 100, inputs 80 um away on one side and 30 um on the other
    near = "ON" if far == "OP" else "OP"
    core = {"OP": db.DBox(99.8, 90, 100.2, 100), "ON": db.DBox(100.6, 90, 101.0, 100)}
    sign = -1 if far == "OP" else 1
    gm = {far: db.DBox(100 + sign * 80 - 0.2, 78.5, 100 + sign * 80 + 0.2, 79.5),
          near: db.DBox(100 - sign * 30 - 0.2, 78.5, 100 - sign * 30 + 0.2, 79.5)}
    paths = meyer_detector.input_paths(core, gm, 82.0)
    assert len(paths[far]) == 3 and len(paths[near]) == 5
    assert meyer_detector.path_length(paths[near]) == pytest.approx(meyer_detector.path_length(paths[far]), abs=0.011)


# the supply straps' places from meyer_core's Metal5 edge (design review, row 83)

def strap_blocks(core_right: float, bias_metal5: tuple[float, float] | None = None, core_metal5: bool = True):
    """Four small cells standing in for the blocks: the core's Metal5 ends at core_right, bias_gen's
    outline spans 200 to 236 um, and bias_gen optionally holds Metal5 from x1 to x2."""
    layout = db.Layout()
    layout.dbu = 0.001
    metal5 = layout.layer(*tech.layer("Metal5"))
    metal1 = layout.layer(*tech.layer("Metal1"))
    detector = MeyerDetector()
    cells = {}
    for name in (detector.rf_input.name, detector.core.name, detector.bias.name, detector.filter.name):
        cells[name] = layout.create_cell(name)
    cells[detector.bias.name].shapes(metal1).insert(db.DBox(0, 0, 36, 70))
    if bias_metal5:
        cells[detector.bias.name].shapes(metal5).insert(db.DBox(bias_metal5[0] - 200, 10, bias_metal5[1] - 200, 20))
    core_layer = metal5 if core_metal5 else metal1
    cells[detector.core.name].shapes(core_layer).insert(db.DBox(20, 0, core_right - 130, 50))
    cells[detector.filter.name].shapes(metal5).insert(db.DBox(0, 0, 190, 50))
    cells[detector.rf_input.name].shapes(metal1).insert(db.DBox(0, 0, 90, 50))
    origins = {detector.filter.name: (0.0, 0.0), detector.bias.name: (200.0, 0.0),
               detector.rf_input.name: (0.0, 80.0), detector.core.name: (130.0, 80.0)}
    blocks = {name: (cell, {}) for name, cell in cells.items()}
    return detector, layout, blocks, origins


def test_straps_follow_the_core_edge():
    for edge in (226.16, 221.0):
        detector, layout, blocks, origins = strap_blocks(edge)
        straps, vb_x = detector._strap_places(layout, blocks, origins)
        print(edge, straps, vb_x)
        assert straps["VSS"] == pytest.approx(edge + 1.04)
        assert straps["VSS"] < straps["VDD"] < straps["PB"] < vb_x
        assert vb_x == pytest.approx(edge + 6.84)


def test_drawn_straps_stand_right_of_the_core_metal5(drawn):
    detector, _, _ = drawn
    plan = detector.plan()
    assert plan["straps"] == pytest.approx({"VSS": 227.2, "VDD": 228.9, "PB": 231.0})
    assert plan["vb_x"] == pytest.approx(233.0)


def test_straps_past_bias_gen_are_refused():
    # the PB strap at edge + 4.84 must stay 1 um inside bias_gen's right edge at 236 um; VB's
    # descent at edge + 6.84 may stand past it
    detector, layout, blocks, origins = strap_blocks(230.16)
    straps, vb_x = detector._strap_places(layout, blocks, origins)
    assert vb_x > 236.0
    detector, layout, blocks, origins = strap_blocks(230.17)
    with pytest.raises(ValueError, match="PB strap .* leaves bias_gen"):
        detector._strap_places(layout, blocks, origins)


def test_straps_left_of_bias_gen_are_refused():
    # the VSS strap at edge + 1.04 must stand 1 um inside bias_gen's left edge at 200 um
    detector, layout, blocks, origins = strap_blocks(199.96)
    detector._strap_places(layout, blocks, origins)
    detector, layout, blocks, origins = strap_blocks(199.95)
    with pytest.raises(ValueError, match="VSS strap .* leaves bias_gen"):
        detector._strap_places(layout, blocks, origins)


def test_straps_over_another_metal5_are_refused():
    detector, layout, blocks, origins = strap_blocks(226.16, bias_metal5=(229.0, 229.5))
    with pytest.raises(ValueError, match="crosses bias_gen"):
        detector._strap_places(layout, blocks, origins)
    detector, layout, blocks, origins = strap_blocks(226.16, bias_metal5=(233.0, 234.0))
    detector._strap_places(layout, blocks, origins)


def test_core_without_metal5_is_refused():
    detector, layout, blocks, origins = strap_blocks(226.16, core_metal5=False)
    with pytest.raises(ValueError, match="no Metal5"):
        detector._strap_places(layout, blocks, origins)
