"""Layout of the gm-C filter."""

import klayout.db as db
import pytest

from bakrune import tech
from bakrune.blocks.gmc_filter import GmcFilter
from bakrune.views import METALS

AREA_GOAL = 12000.0
LAYERS = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Via1", "Via2", "Via3", "Via4", "TopVia1", "MIM") + METALS[:-1]


@pytest.fixture(scope="module")
def layout():
    return db.Layout()


@pytest.fixture(scope="module")
def cell(layout):
    return GmcFilter().layout(layout)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()


@pytest.mark.parametrize("name", LAYERS)
def test_chains_are_mirror_images(cell, name):
    # the OUTN chain is the OUTP chain mirrored about the vertical axis of the cell
    shapes = region(cell, name)
    assert not shapes.is_empty()
    width = cell.bbox().width()
    mirrored = shapes.transformed(db.Trans(db.Trans.M90, width, 0))
    assert (shapes ^ mirrored).is_empty()


def test_each_chain_keeps_its_ports_on_its_own_side(cell):
    layout = cell.layout()
    middle = cell.bbox().center().x
    sides = {}
    for metal in ("Metal3", "Metal4"):
        texts = db.Texts(cell.begin_shapes_rec(layout.layer(*tech.layer(metal + ".text"))))
        for text in texts.each():
            sides.setdefault(text.string, set()).add("left" if text.position().x < middle else "right")
    assert sides["OP"] == sides["OUTP"] == {"left"}
    assert sides["ON"] == sides["OUTN"] == {"right"}
    assert sides["VDD"] == sides["VSS"] == sides["PB"] == {"left", "right"}


def test_outline_is_within_the_area_goal(cell):
    box = cell.dbbox()
    print(f"gmc_filter is {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    assert box.width() * box.height() <= AREA_GOAL


@pytest.fixture(scope="module")
def placed():
    """The boxes of the arrays and capacitors of the OUTP chain, from the filter drawn without flattening."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("gmc_filter")
    GmcFilter().draw(cell)
    half = layout.cell("gmc_filter__p")
    prefix = "gmc_filter__p__"
    return {inst.cell.name[len(prefix):]: inst.dbbox() for inst in half.each_inst()}, layout


@pytest.mark.parametrize("section, other", [("p1", "p2"), ("p2", "p1")])
def test_each_miller_capacitor_lies_over_its_own_section(placed, section, other):
    boxes, _ = placed
    capacitor = boxes[f"c{section}"]
    under = sorted(name for name, box in boxes.items() if name != f"c{section}" and box.overlaps(capacitor))
    print(f"c{section} lies over {under}")
    assert {f"{section}_mirror", f"{section}_pair"} <= set(under)
    assert not [name for name in under if name.startswith(other)]
