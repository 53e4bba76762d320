"""View checks of meyer_core."""

import re

import klayout.db as db
import pytest

from bakrune import views
from bakrune.blocks.meyer_core import MeyerCore
from bakrune.netlist import Port
from bakrune.primitives import GuardRing

CORE = MeyerCore()
PORT_NAMES = [port.name for port in CORE.ports()]
PIN_LAYERS = {"Metal3": ((30, 2), (30, 25)), "Metal4": ((50, 2), (50, 25))}
ACTIV = (1, 0)


@pytest.fixture(scope="module")
def layout():
    drawn = db.Layout()
    CORE.layout(drawn)
    return drawn


# Look the cell up on every use, because a Cell object dies with its Layout.
@pytest.fixture
def cell(layout):
    return layout.cell(CORE.name)


@pytest.fixture(scope="module")
def lef():
    return CORE.abstract()


@pytest.fixture(scope="module")
def gds(layout, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "meyer_core.gds"
    views.write_gds(layout.cell(CORE.name), path)
    read_back = db.Layout()
    read_back.read(str(path))
    return read_back


def pin_layers(text):
    """Map each LEF pin to the layers of its rectangles."""
    pins = {}
    for name, body in re.findall(r"^  PIN (\w+)$(.*?)^  END \1$", text, re.M | re.S):
        pins[name] = re.findall(r"LAYER (\w+) ;\s+RECT", body)
    return pins


def subckt_ports(text):
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))


def test_lef_size_is_the_layout_box(cell, lef):
    size = re.search(r"^  SIZE ([\d.]+) BY ([\d.]+) ;$", lef, re.M)
    box = cell.bbox().to_dtype(cell.layout().dbu)
    assert (float(size[1]), float(size[2])) == pytest.approx((box.width(), box.height()), abs=1e-4)


def test_lef_pins_buses_on_metal4_and_the_rest_on_metal3(lef):
    pins = pin_layers(lef)
    assert list(pins) == PORT_NAMES
    buses = ("VDD", "VSS", "RFGND")
    assert all(pins[name] == ["Metal4"] for name in buses)
    assert all(layers == ["Metal3"] for name, layers in pins.items() if name not in buses)


def test_lef_has_obstructions(lef):
    assert re.search(r"^  OBS\n    LAYER \w+ ;\n      RECT ", lef, re.M)


def test_lef_refuses_an_unlabelled_port(cell):
    with pytest.raises(ValueError, match="port NR has no labelled pin"):
        views.lef(cell, CORE.ports() + (Port("NR"),))


def test_lone_guard_ring_pin_is_clear_of_obstructions():
    lef = GuardRing("VSS").abstract()
    pin = re.search(r"PIN VSS.*?LAYER Metal1 ;\s+RECT ([\d. ]+);", lef, re.S)
    obstructions = lef[lef.index("  OBS"):]
    metal1 = re.search(r"LAYER Metal1 ;\n((?:      RECT [^\n]+\n)+)", obstructions)
    assert pin and metal1
    x1, y1, x2, y2 = map(float, pin.group(1).split())
    for line in metal1.group(1).splitlines():
        a1, b1, a2, b2 = map(float, line.split()[1:5])
        assert a2 <= x1 or a1 >= x2 or b2 <= y1 or b1 >= y2, line


def test_gds_labels_sit_on_pins_of_their_metal(gds):
    top = gds.top_cell()
    pinned = {}
    for metal, (pin_layer, text_layer) in PIN_LAYERS.items():
        pins = list(db.Region(top.begin_shapes_rec(gds.layer(*pin_layer))).each())
        texts = db.Texts(top.begin_shapes_rec(gds.layer(*text_layer)))

        # collect the labels that land on a pin
        for text in texts.each():
            if any(pin.inside(text.position()) for pin in pins):
                pinned.setdefault(text.string, []).append(metal)
    assert set(PORT_NAMES) <= set(pinned)
    assert pinned["VDD"] == ["Metal4"] and pinned["OP"] == ["Metal3"]


def test_gds_starts_at_the_origin(gds):
    box = gds.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)


@pytest.mark.parametrize("array", [CORE.sinks.array(), CORE.bias_diode, CORE.pair.array()],
                         ids=["sinks", "bias_diode", "pair"])
def test_guard_ring_is_closed(array):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(array.name)
    array.place(cell, 0, 0)
    cell.flatten(-1, True)

    # take the outermost Activ polygon as the ring
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    ring = max(activ.each(), key=lambda polygon: polygon.bbox().area())
    assert ring.bbox() == activ.bbox()
    assert ring.holes() >= 1


def test_spice_and_cdl_ports_agree():
    spice = subckt_ports(CORE.subcircuit("spice"))
    assert spice == subckt_ports(CORE.subcircuit("cdl")) == PORT_NAMES
