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
    for net in ("VDD", "VSS"):
        assert all(metal in ("Metal4", "Metal5", "TopMetal1", "TopMetal2") for metal, _ in pins[net]), net


def test_rf_feed_keeps_clear_of_capacitor_plates(drawn):
    detector, cell, _ = drawn
    dbu = cell.layout().dbu

    # every TopMetal2 shape is the RFIN landing, at the cell's edge
    landing = region(cell, "TopMetal2")
    assert landing.count() == 1
    assert landing.bbox().left == cell.bbox().left

    # no capacitor top plate under the landing or along the RFIN route, but the landing's own stack
    route = detector.routes()["RFIN"]
    reach = route.plate() / 2
    along = db.Region()
    for (x1, y1), (x2, y2) in zip(route.points, route.points[1:]):
        along.insert(db.DBox(min(x1, x2) - reach, min(y1, y2) - reach, max(x1, x2) + reach,
                             max(y1, y2) + reach).to_itype(dbu))
    plates = region(cell, "TopMetal1") - landing.sized(1)
    assert (plates & (along + landing)).is_empty()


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
