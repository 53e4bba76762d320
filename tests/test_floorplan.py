"""Floorplan and wide-net wiring checks."""

from functools import lru_cache

import klayout.db as db
import pytest

from bakrune import devices, tech
from bakrune.blocks.meyer_core import MeyerCore
from bakrune.blocks.rf_input import RfInput
from bakrune.examples import CapOver
from bakrune.floorplan import (BUS_WIDTH, MIN_TRUNK, ROW_STEP, TRUNK_WIDTH, Channel, Entry, Floorplan, Placed, Row,
                               check_channel, hole_boxes)
from bakrune.netlist import Port, Unit
from bakrune.primitives import CapArray, CapSpec, ResistorArray, Terminals, UnitArray
from bakrune.primitives.array import TRACK_PITCH, WIDE_WIDTH, Drawn, Track, spread

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
STRAP_METALS = ("Metal2", "Metal3", "Metal4")
GRID = tech.rule("grid")
SPACE = tech.rule("Mn_b")
WIDE_SPACE = tech.rule("Mn_f")


# small arrays

def transistors(name: str = "under_mos") -> UnitArray:
    return UnitArray(name, Unit("sg13_lv_nmos", 2.0, 1.0), ("DAAD",), (("A", Terminals("MA", "DA", "GA", "VSS")),),
                     "VSS", "VSS")


def bare_transistors() -> UnitArray:
    """Return a row without a guard ring, so that no track of it is on VSS."""
    return UnitArray("bare_mos", Unit("sg13_lv_nmos", 2.0, 1.0), ("AA",), (("A", Terminals("MA", "DA", "GA", "SA")),),
                     "VSS", "SA", guard_ring=False)


def resistors(name: str = "under_res", plus: str = "RA", minus: str = "RB", length: float = 4.0) -> ResistorArray:
    return ResistorArray(name, w=1.0, l=length, units=2, connection="series", plus=plus, minus=minus)


def cover(name: str = "cover") -> CapArray:
    return CapArray(name, 10.0, 10.0, (CapSpec("CA", "PA", "NA", 2),))


def ports(*names: str) -> tuple[Port, ...]:
    return tuple(Port(name, "inout", "ground" if name == "VSS" else "analog") for name in names)


COVER_PORTS = ports("PA", "NA", "DA", "GA", "RA", "RB", "VSS")


def covered_plan(*buses) -> Floorplan:
    """Return the plan of the cap-over example: a row of transistors and resistors under a cover on a plate."""
    plan = Floorplan(COVER_PORTS)
    plan.column(transistors(), resistors(), cover=cover(), plate=True)
    for net, y in buses:
        plan.bus(net, y)
    return plan


# Keep every layout of the run alive, because a cell whose layout is collected is destroyed with it.
LAYOUTS: list[db.Layout] = []


def new_cell(name: str = "plan") -> db.Cell:
    layout = db.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    return layout.create_cell(name)


def draw(plan: Floorplan) -> tuple[db.Cell, db.DBox]:
    cell = new_cell()
    outline = plan.draw(cell)
    print(f"drew a plan of {outline.width():.2f} x {outline.height():.2f} um", flush=True)
    return cell, outline


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer(name))))


def um_box(box: db.Box) -> db.DBox:
    return box.to_dtype(tech.DBU)


# net extraction

class Extracted:
    """The nets of a flat cell, traced from the diffusion up to TopMetal1 and named by the Metal*.text labels."""

    def __init__(self, cell: db.Cell):
        layout = cell.layout()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        def make(name: str) -> db.Region:
            return self.l2n.make_layer(layout.layer(*tech.layer(name)), name)

        # cut the channels out of the diffusion, so that no transistor shorts its source and drain
        diffusion = make("Activ") - make("GatPoly")
        self.l2n.register(diffusion, "diffusion")
        contacts = make("Cont")
        self.metals = {name: make(name) for name in METALS}
        self.vias = {name: make(name) for name in VIAS}

        # connect the stack
        for conductor in [diffusion, contacts, *self.metals.values(), *self.vias.values()]:
            self.l2n.connect(conductor)
        self.l2n.connect(diffusion, contacts)
        self.l2n.connect(contacts, self.metals["Metal1"])
        for index, via in enumerate(VIAS):
            self.l2n.connect(self.metals[METALS[index]], self.vias[via])
            self.l2n.connect(self.vias[via], self.metals[METALS[index + 1]])
        for metal in METALS:
            text = self.l2n.make_text_layer(layout.layer(*tech.layer(metal + ".text")), metal + "_text")
            self.l2n.connect(self.metals[metal], text)

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def net(self, name: str) -> db.Net:
        found = self.circuit.net_by_name(name)
        assert found is not None, f"no net is labelled {name}"
        return found

    def net_at(self, metal: str, x: float, y: float) -> db.Net:
        found = self.l2n.probe_net(self.metals[metal], db.DPoint(x, y))
        assert found is not None, f"no {metal} at ({x}, {y}) um"
        return found

    def shapes(self, net, layer: str) -> db.Region:
        """Return the shapes on layer of net, given by its label or as a net."""
        regions = {**self.metals, **self.vias}
        return self.l2n.shapes_of_net(self.net(net) if isinstance(net, str) else net, regions[layer], True)


def via_groups(cuts: db.Region, via: str) -> list[db.Region]:
    """Split the cuts of one via layer into vias: cuts at most the cut space apart belong to one via."""
    reach = round(devices.cut_space(via) / 2 / tech.DBU) + 1
    return [cuts.interacting(db.Region(group)) for group in cuts.sized(reach).merged().each()]


def single_cuts(cuts: db.Region, via: str) -> list[tuple[float, float]]:
    """Return the centre in um of every via of one cut."""
    found = []
    for group in via_groups(cuts, via):
        if group.count() < 2:
            centre = group.bbox().center()
            found.append((round(centre.x * tech.DBU, 3), round(centre.y * tech.DBU, 3)))
    return found


def landings(extracted: Extracted, net: str, metal: str) -> db.Region:
    """Return where metal holds the pads of the vias below and above it, with the pad's own margin."""
    index = METALS.index(metal)
    margin = tech.to_dbu((devices.pad_side(metal, tech.rule("Vn_a") + 2 * tech.rule("Vn_c1")) - tech.rule("Vn_a")) / 2)
    boxes = []
    for via in (VIAS[index - 1], VIAS[index]):
        boxes += [group.bbox() for group in via_groups(extracted.shapes(net, via), via)]
    return db.Region(boxes).sized(margin)


def narrow_straps(metal: db.Region, pads: db.Region, width: float = WIDE_WIDTH) -> list[db.DBox]:
    """Return the pieces of metal, outside the via pads, that no square of width um fits in.

    A piece shorter than width that joins wider metal or pads at both ends of its short side
    is a short strap of full width, and passes.
    """
    half = tech.to_dbu(width / 2) - 1
    merged = metal.merged()
    wide = merged.sized(-half).sized(half)
    held = wide + pads
    grid = tech.grid_nm()
    found = []
    for piece in (merged - wide - pads).merged().each():
        box = piece.bbox()
        if box.width() < box.height():
            ends = [db.Box(box.left - grid, box.bottom + grid, box.left, box.top - grid),
                    db.Box(box.right, box.bottom + grid, box.right + grid, box.top - grid)]
        else:
            ends = [db.Box(box.left + grid, box.bottom - grid, box.right - grid, box.bottom),
                    db.Box(box.left + grid, box.top, box.right - grid, box.top + grid)]
        short_link = (max(box.width(), box.height()) >= tech.to_dbu(width)
                      and all(not (held & db.Region(end)).is_empty() for end in ends))
        if not short_link:
            found.append(um_box(box))
    return found


# field checks

BAD_COLUMNS = [
    pytest.param(lambda plan: plan.column(resistors(), cover=cover(), cover_side="top"), "cover_side",
                 id="bad-cover-side"),
    pytest.param(lambda plan: plan.column(resistors(), cover=resistors("over_res")), "cover", id="cover-not-caps"),
    pytest.param(lambda plan: plan.column(resistors(), plate=True), "plate", id="plate-without-cover"),
    pytest.param(lambda plan: plan.column(), "levels", id="no-level"),
    pytest.param(lambda plan: plan.column(resistors(), "under_res"), "levels", id="level-is-a-name"),
    pytest.param(lambda plan: plan.column((resistors("a"), resistors("b"), resistors("c"))), "levels",
                 id="level-is-a-triple"),
    pytest.param(lambda plan: plan.column((None, None)), "levels", id="level-is-two-nones"),
    pytest.param(lambda plan: plan.column((None,)), "levels", id="level-is-one-none"),
    pytest.param(lambda plan: plan.column([resistors("a"), resistors("b")]), "levels", id="level-is-a-list"),
]


@pytest.mark.parametrize("add, field", BAD_COLUMNS)
def test_bad_column_is_refused(add, field):
    plan = Floorplan(COVER_PORTS)
    with pytest.raises(ValueError, match=rf"^{field}: "):
        add(plan)

    # check nothing was kept
    assert plan.columns == []


def test_single_array_and_one_sided_pairs_are_accepted():
    plan = Floorplan(COVER_PORTS)
    plan.column(resistors("a"), (resistors("b"),), (None, resistors("c")), (resistors("d"), None),
                (resistors("e"), resistors("f")), cover=cover(), cover_side="right", plate=True)
    assert len(plan.columns) == 1


def test_bus_given_twice_is_refused():
    plan = Floorplan(COVER_PORTS)
    plan.bus("VSS")
    with pytest.raises(ValueError, match=r"^bus: VSS has a bus already"):
        plan.bus("VSS", 5.0)
    assert [bus.net for bus in plan.buses] == ["VSS"]


def test_wide_nets_given_as_one_string_are_refused():
    with pytest.raises(ValueError, match=r"^wide: "):
        Floorplan(COVER_PORTS, wide="RA")


NAMED_TWICE = [
    pytest.param(lambda plan: (plan.column(resistors()), plan.column(resistors(plus="RC", minus="RD"))),
                 id="in-two-columns"),
    pytest.param(lambda plan: plan.column((resistors(), resistors(plus="RC", minus="RD"))), id="in-one-pair"),
    pytest.param(lambda plan: plan.column(transistors("under_res"), resistors()), id="in-two-levels"),
    pytest.param(lambda plan: plan.column(transistors(), resistors(), cover=cover("under_mos")),
                 id="array-and-cover"),
]


@pytest.mark.parametrize("add", NAMED_TWICE)
def test_arrays_named_twice_are_refused(add):
    plan = Floorplan(COVER_PORTS + ports("RC", "RD"))
    add(plan)
    cell = new_cell()
    with pytest.raises(ValueError, match=r"^plan: arrays named under_(res|mos) twice"):
        plan.draw(cell)

    # check nothing was drawn
    assert cell.layout().cells() == 1
    assert cell.bbox().empty()


# channels and buses

def two_columns(*buses) -> Floorplan:
    """Return two resistor columns whose VSS tracks enter channels 0 and 1."""
    plan = Floorplan(ports("RA", "RB", "RC", "RD", "VSS"))
    plan.column(resistors("left_res"))
    plan.column(resistors("right_res", "RC", "RD"))
    for net, y in buses:
        plan.bus(net, y)
    return plan


def test_net_in_two_channels_needs_a_bus():
    with pytest.raises(ValueError, match=r"^VSS has trunks in channels 0, 1 but no bus to join them"):
        draw(two_columns())


def test_bus_joins_the_trunks_of_two_channels():
    plan = two_columns(("VSS", None))
    cell, outline = draw(plan)

    # one Metal4 bus across the cell, landed on by two cuts in each channel
    bus = plan.buses[0]
    buses = [box for box in devices.layer_boxes(cell, "Metal4") if box.width() >= outline.width() - 1e-6]
    assert len(buses) == 1
    assert buses[0].height() == pytest.approx(BUS_WIDTH)
    assert buses[0].center().y == pytest.approx(bus.y)
    landed = [cut for cut in devices.layer_boxes(cell, "Via3") if buses[0].contains(cut.center())]
    assert len(landed) == 4

    # check the bus is one net with both arrays' VSS tracks
    cell.flatten(-1, True)
    extracted = Extracted(cell)
    entries = [um_box(group.bbox()).center().x for group in via_groups(extracted.shapes("VSS", "Via2"), "Via2")]
    assert len(entries) == 2
    assert abs(entries[1] - entries[0]) > outline_of(resistors()).width()


def test_bus_of_a_net_without_trunk_is_refused():
    with pytest.raises(ValueError, match=r"^bus: PA enters no channel"):
        draw(two_columns(("VSS", None), ("PA", None)))


@pytest.mark.parametrize("order", ["VSS first", "RB first"])
@pytest.mark.parametrize("nearer, fails", [(0.0, False), (GRID, True)])
def test_explicit_buses_keep_the_wide_metal_space(order, nearer, fails):
    low = 3.0
    high = low + BUS_WIDTH + WIDE_SPACE - nearer
    buses = [("VSS", low), ("RB", high)]
    if order == "RB first":
        buses.reverse()
    plan = two_columns(*buses)
    if fails:
        with pytest.raises(ValueError, match=rf"^bus: {buses[0][0]} at y = [0-9.]+ um crosses Metal4 of another net"):
            draw(plan)
    else:
        draw(plan)


def cover_metal4() -> list[db.DBox]:
    """Return the Metal4 stack pads of the cover drawn alone with Metal3 tracks."""
    cell = new_cell("cover_alone")
    cover().place(cell, 0, 0, (), "Metal3")
    return devices.layer_boxes(cell, "Metal4")


def test_bus_through_a_cover_stack_is_refused():
    pad = cover_metal4()[0]
    with pytest.raises(ValueError, match=r"^bus: VSS at y = [0-9.]+ um crosses Metal4 of another net"):
        draw(covered_plan(("VSS", pad.center().y)))


@pytest.mark.parametrize("nearer, fails", [(0.0, False), (GRID, True)])
def test_ground_bus_over_a_plate_keeps_the_wide_space_to_the_stacks(nearer, fails):
    top = max(pad.top for pad in cover_metal4())
    y = round(top + WIDE_SPACE + BUS_WIDTH / 2 - nearer, 3)
    plan = covered_plan(("VSS", y))
    if fails:
        with pytest.raises(ValueError, match=r"crosses Metal4 of another net"):
            draw(plan)
    else:
        draw(plan)


def test_signal_bus_over_a_plate_is_refused():
    top = max(pad.top for pad in cover_metal4())
    with pytest.raises(ValueError, match=r"^bus: RA at y = [0-9.]+ um crosses Metal4 of another net"):
        draw(covered_plan(("RA", top + 3.0)))


def assert_bus_clear(cell: db.Cell, outline: db.DBox, plan: Floorplan) -> None:
    """Check that the Metal4 of other nets keeps the wide metal space from every bus."""
    cell.flatten(-1, True)
    extracted = Extracted(cell)
    metal4 = region(cell, "Metal4")
    for bus in plan.buses:
        others = metal4 - extracted.shapes(extracted.net_at("Metal4", outline.center().x, bus.y), "Metal4")
        band = db.Region(devices.box(outline.left, bus.y - bus.width / 2, outline.right, bus.y + bus.width / 2))
        close = band.separation_check(others, tech.to_dbu(WIDE_SPACE))
        near = [str(um_box(pair.bbox())) for pair in close.each()]
        print(f"{bus.net} bus at y = {bus.y:.3f} um, {len(near)} places of other nets nearer than {WIDE_SPACE} um")
        assert (band & others).is_empty(), f"{bus.net} bus crosses Metal4 of another net"
        assert not near, f"{bus.net} bus is nearer than {WIDE_SPACE} um to other Metal4 at {near}"


@pytest.mark.parametrize("nets", [("VSS", "NA"), ("NA", "VSS")], ids=["VSS-first", "NA-first"])
def test_free_buses_land_clear_of_other_metal4(nets):
    plan = covered_plan(*[(net, None) for net in nets])
    cell, outline = draw(plan)
    assert all(bus.y is not None for bus in plan.buses)
    assert_bus_clear(cell, outline, plan)


@pytest.mark.parametrize("described", [RfInput(), MeyerCore()], ids=["rf_input", "meyer_core"])
def test_free_buses_land_clear_in_the_built_cells(described, monkeypatch):
    drawn = []
    original = Floorplan.draw

    def keep(plan, cell):
        drawn.append((plan, original(plan, cell)))
        return drawn[-1][1]

    # take the plan out of the cell's own draw to read where its buses went
    monkeypatch.setattr(Floorplan, "draw", keep)
    print(f"drawing {described.name}", flush=True)
    cell = new_cell(described.name)
    described.draw(cell)
    plan, outline = drawn[0]
    assert_bus_clear(cell, outline, plan)


def entry(net: str, layer: str, start: float, end: float, y: float, half: float) -> Entry:
    placed = Placed(None, "left", Drawn(), None)
    return Entry(placed, Track(net, y, start, end, 2 * half), layer, "left", half, start, end)


@pytest.mark.parametrize("order", ["first", "second"])
@pytest.mark.parametrize("gap, fails", [(SPACE, False), (SPACE - GRID, True)])
@pytest.mark.parametrize("axis", ["y", "x"])
def test_channel_refuses_entries_of_two_nets_nearer_than_the_space(order, gap, fails, axis):
    half = 0.19
    first = entry("A", "Metal2", 0.0, 3.0 if axis == "y" else 1.0, 1.0, half)
    if axis == "y":
        second = entry("B", "Metal2", 0.0, 3.0, 1.0 + 2 * half + gap, half)
    else:
        second = entry("B", "Metal2", 1.0 + gap, 3.0, 1.0, half)
    entries = [first, second]
    if order == "second":
        entries.reverse()
    channel = Channel(0.0, 3.0, entries=entries)
    if fails:
        with pytest.raises(ValueError, match=r"^channel 2: [AB] and [AB] cross on Metal2 near y = "):
            check_channel(channel, 2, [])
    else:
        check_channel(channel, 2, [])


@pytest.mark.parametrize("order", ["first", "second"])
def test_channel_passes_one_net_that_overlaps_itself(order):
    entries = [entry("A", "Metal4", 0.0, 3.0, 1.0, 1.0), entry("A", "Metal4", 1.0, 2.0, 1.5, 0.19)]
    if order == "second":
        entries.reverse()
    check_channel(Channel(0.0, 3.0, entries=entries), 0, [("A", db.DBox(-5, 0, 10, 2))])


@pytest.mark.parametrize("order", ["first", "second"])
def test_channel_passes_two_nets_on_different_layers(order):
    entries = [entry("A", "Metal2", 0.0, 3.0, 1.0, 1.0), entry("B", "Metal4", 0.0, 3.0, 1.0, 1.0)]
    if order == "second":
        entries.reverse()
    check_channel(Channel(0.0, 3.0, entries=entries), 0, [])


@pytest.mark.parametrize("order", ["first", "second"])
@pytest.mark.parametrize("bottom, fails", [(0.5, False), (6.0 + SPACE, False), (6.0 + SPACE - GRID, True)],
                         ids=["over-metal2", "at-space", "under-space"])
def test_channel_holds_buses_to_the_metal4_entries(order, bottom, fails):
    entries = [entry("A", "Metal2", 0.0, 3.0, 1.0, 1.0), entry("B", "Metal4", 0.0, 3.0, 5.0, 1.0)]
    if order == "second":
        entries.reverse()
    buses = [("C", db.DBox(-5.0, bottom, 10.0, bottom + BUS_WIDTH))]
    if fails:
        with pytest.raises(ValueError, match=r"^channel 0: [BC] and [BC] cross on Metal4"):
            check_channel(Channel(0.0, 3.0, entries=entries), 0, buses)
    else:
        check_channel(Channel(0.0, 3.0, entries=entries), 0, buses)


# plate holes

def test_holes_touching_at_a_corner_become_one_box():
    holes = db.Region([db.Box(0, 0, 100, 100), db.Box(100, 100, 300, 200)])
    boxes = hole_boxes(holes)
    assert [polygon.bbox() for polygon in boxes.each()] == [db.Box(0, 0, 300, 200)]


def test_holes_apart_stay_two_boxes():
    holes = db.Region([db.Box(0, 0, 100, 100), db.Box(105, 0, 200, 100)])
    boxes = sorted(polygon.bbox() for polygon in hole_boxes(holes).each())
    assert boxes == [db.Box(0, 0, 100, 100), db.Box(105, 0, 200, 100)]


def test_holes_that_grow_into_a_third_become_one_box():
    holes = db.Region([db.Box(0, 0, 100, 100), db.Box(50, 50, 200, 200), db.Box(150, 190, 400, 400)])
    assert [polygon.bbox() for polygon in hole_boxes(holes).each()] == [db.Box(0, 0, 400, 400)]


# track spreading

def test_plain_tracks_keep_the_pitch():
    centres, last = spread(["A", "B", "C"], 1.0)
    assert TRACK_PITCH == pytest.approx(0.6)
    assert centres == pytest.approx({"A": 1.0, "B": 1.6, "C": 2.2})
    assert last == pytest.approx(2.2)


def test_wide_track_keeps_its_near_edge_and_pushes_the_rest():
    # a plain B would start at 1.5 um, so W runs 1.5 to 3.5 um and C starts 0.4 um above it
    centres, last = spread(["A", "W", "C"], 1.0, wide=("W",))
    assert centres == pytest.approx({"A": 1.0, "W": 2.5, "C": 4.0})
    assert last == pytest.approx(4.0)


def test_wide_last_track_returns_where_a_plain_one_would_end():
    centres, last = spread(["A", "W"], 1.0, wide=("W",))
    assert centres["W"] == pytest.approx(2.5)
    assert last == pytest.approx(3.4)


def test_wide_first_track_keeps_the_plain_edge():
    centres, last = spread(["W", "A"], 1.0, wide=("W",))
    assert centres == pytest.approx({"W": 1.9, "A": 3.4})
    assert last == pytest.approx(3.4)


@pytest.mark.parametrize("nets", [["A", "W", "B"], ["W", "A"], ["A", "B"], []])
def test_spread_downward_mirrors_upward(nets):
    up, up_last = spread(nets, 5.0, wide=("W",))
    down, down_last = spread(nets, 5.0, wide=("W",), direction=-1)
    assert down == pytest.approx({net: 10.0 - centre for net, centre in up.items()})
    assert down_last == pytest.approx(10.0 - up_last)


# vias

@pytest.mark.parametrize("lower, upper", [("Metal1", "Metal4"), ("Metal3", "TopMetal1")])
def test_two_cut_stack_has_two_cuts_per_level_inside_its_pads(lower, upper):
    cell = new_cell()
    heights = devices.via_stack(cell, lower, upper, 1.0, 2.0, cuts=2)
    first, last = METALS.index(lower), METALS.index(upper)
    for index in range(first, last):
        via = VIAS[index]
        size, below, above = devices.cut_rules(via)
        cuts = devices.layer_boxes(cell, via)
        print(f"{via}: {len(cuts)} cuts at {[str(cut) for cut in cuts]}")
        assert len(cuts) == 2
        assert all(cut.width() == pytest.approx(size) and cut.height() == pytest.approx(size) for cut in cuts)
        assert cuts[1].left - cuts[0].right >= devices.cut_space(via) - 1e-9
        assert cuts[0].center().y == cuts[1].center().y == pytest.approx(2.0)

        # every pad holds both cuts with its enclosure
        for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
            pad = region(cell, metal)
            held = db.Region([devices.box(cut.left, cut.bottom, cut.right, cut.top) for cut in cuts])
            assert (held.sized(tech.to_dbu(enclosure)) - pad).is_empty(), f"{metal} does not enclose {via}"
    assert set(heights) == set(METALS[first:last + 1])


def test_one_cut_stack_has_square_pads():
    cell = new_cell()
    heights = devices.via_stack(cell, "Metal1", "Metal3", 0.0, 0.0)
    for metal in ("Metal1", "Metal2", "Metal3"):
        pads = devices.layer_boxes(cell, metal)
        assert len(pads) == 1
        assert pads[0].width() == pytest.approx(heights[metal])
        assert pads[0].height() == pytest.approx(heights[metal])


@pytest.mark.parametrize("cuts", [0, -1, True, False, 2.0, "2", None])
def test_via_stack_refuses_a_bad_cut_count(cuts):
    cell = new_cell()
    with pytest.raises(ValueError, match=r"^cuts: "):
        devices.via_stack(cell, "Metal1", "Metal2", 0.0, 0.0, cuts)
    assert cell.bbox().empty()


def test_cuts_across_a_two_micron_metal1_strap():
    # 2 um less 2 x 0.05 um leaves 1.9 um, where 5 cuts of 0.19 um at 0.22 um take 1.83 um and 6 take 2.24 um
    assert (tech.rule("V1_a"), tech.rule("V1_b"), tech.rule("V1_c1")) == (0.19, 0.22, 0.05)
    assert devices.cuts_across("Via1", 2.0, tech.rule("V1_c1")) == 5


@pytest.mark.parametrize("width, count", [(1.93, 5), (1.925, 4), (0.29, 1), (0.1, 1), (0.0, 1)])
def test_cuts_across_at_its_limits(width, count):
    assert devices.cuts_across("Via1", width, tech.rule("V1_c1")) == count


@pytest.mark.parametrize("via", VIAS)
def test_cut_pitch_keeps_both_centres_on_the_grid(via):
    pitch = devices.cut_pitch(via)
    size = devices.cut_rules(via)[0]
    assert pitch >= size + devices.cut_space(via) - 1e-9
    assert tech.on_grid(pitch / 2)


# plates and ports

def test_plate_over_arrays_without_a_ground_track_is_refused():
    plan = Floorplan(ports("PA", "NA", "DA", "GA", "SA"))
    plan.column(bare_transistors(), cover=cover(), plate=True)
    with pytest.raises(ValueError, match=r"^plate: the plate under cover finds no VSS track to tie to"):
        draw(plan)


@pytest.mark.parametrize("levels", [("bare", "ringed"), ("ringed", "bare")])
def test_plate_ties_to_the_ground_track_in_either_level(levels):
    arrays = {"bare": bare_transistors(), "ringed": transistors()}
    plan = Floorplan(ports("PA", "NA", "DA", "GA", "SA", "VSS"))
    plan.column(*[arrays[level] for level in levels], cover=cover(), plate=True)
    cell, _ = draw(plan)

    # with every track in one channel and no bus, the Via3 cuts of VSS are the plate's ties
    cell.flatten(-1, True)
    ties = Extracted(cell).shapes("VSS", "Via3")
    print(f"{ties.count()} Via3 cuts tie the plate to VSS")
    assert ties.count() >= 1


def test_plate_crossed_by_the_ground_bus_needs_no_tie():
    plan = Floorplan(ports("PA", "NA", "RA", "RB", "VSS"))
    plan.column(resistors(), cover=cover(), plate=True)
    plan.bus("VSS")
    cell, _ = draw(plan)

    # the plate is VSS through the bus
    cell.flatten(-1, True)
    bus = plan.buses[0]
    band = db.Region(devices.box(-1e3, bus.y - bus.width / 2, 1e3, bus.y + bus.width / 2))
    plate = Extracted(cell).shapes("VSS", "Metal4") - band
    assert plate.area() * tech.DBU ** 2 > outline_of(cover()).area() / 2


def test_port_that_reaches_no_trunk_is_refused():
    plan = Floorplan(COVER_PORTS + ports("NOWHERE"))
    plan.column(transistors(), resistors(), cover=cover(), plate=True)
    with pytest.raises(ValueError, match=r"^plan: ports NOWHERE reach no trunk"):
        draw(plan)


# column placement

def array_origins(cell: db.Cell) -> dict[str, db.DPoint]:
    prefix = f"{cell.name}__"
    return {inst.cell.name[len(prefix):]: db.DPoint(inst.dtrans.disp.x, inst.dtrans.disp.y)
            for inst in cell.each_inst()}


def outline_of(array) -> db.DBox:
    return array.place(new_cell("alone"), 0, 0).outline


@pytest.mark.parametrize("pair", [("tall", "short"), ("short", "tall")])
def test_level_above_a_pair_clears_the_taller_one(pair):
    arrays = {"tall": resistors("tall", "TA", "TB", 8.0), "short": resistors("short", "SA", "SB", 2.0)}
    upper = resistors("upper", "UA", "UB", 2.0)
    plan = Floorplan(ports("TA", "TB", "SA", "SB", "UA", "UB", "VSS"))
    plan.column((arrays[pair[0]], arrays[pair[1]]), upper)
    plan.bus("VSS")
    cell, _ = draw(plan)

    # the upper level sits the gap above the taller array
    origins = array_origins(cell)
    heights = {name: outline_of(array).height() for name, array in arrays.items()}
    assert heights["tall"] > heights["short"]
    print(f"tall {heights['tall']:.2f} um, short {heights['short']:.2f} um, upper at {origins['upper'].y:.3f} um")
    assert origins["upper"].y == pytest.approx(heights["tall"] + plan.gap, abs=GRID)

    # the pair keeps the gap side by side
    left, right = pair
    assert origins[right].x - (origins[left].x + outline_of(arrays[left]).width()) >= plan.gap - 1e-6


def pmos(name: str, bulk: str, prefix: str) -> UnitArray:
    return UnitArray(name, Unit("sg13_lv_pmos", 2.0, 1.0), ("DAAD",),
                     (("A", Terminals(f"M{prefix}", f"D{prefix}", f"G{prefix}", bulk)),), bulk, bulk)


@pytest.mark.parametrize("levels", [("nmos", "pmos"), ("pmos", "nmos")])
def test_empty_channel_keeps_the_widest_well_gap_of_its_columns(levels):
    arrays = {"nmos": transistors(), "pmos": pmos("pmos_a", "VDD", "PA")}
    plan = Floorplan(ports("DA", "GA", "VSS", "DPA", "GPA", "VDD", "DPB", "GPB", "VDDB"))
    plan.column(*[arrays[level] for level in levels])
    plan.column((None, pmos("pmos_b", "VDDB", "PB")))
    cell, _ = draw(plan)

    # wells on two nets face each other across the empty channel
    origins = array_origins(cell)
    left_edge = max(origins[array.name].x + outline_of(array).width() for array in arrays.values())
    gap = origins["pmos_b"].x - left_edge
    print(f"channel between the columns {gap:.3f} um")
    assert tech.rule("NW_b1") > plan.gap
    assert gap == pytest.approx(tech.rule("NW_b1"), abs=GRID / 2)


# rows of arrays that leave on one side

BAD_ROWS = [
    pytest.param(lambda: Row((transistors(), resistors()), "top"), id="bad-side"),
    pytest.param(lambda: Row((transistors(),)), id="one-array"),
    pytest.param(lambda: Row([transistors(), resistors()]), id="arrays-in-a-list"),
    pytest.param(lambda: Row((transistors(), "under_res")), id="array-is-a-name"),
]


@pytest.mark.parametrize("make", BAD_ROWS)
def test_bad_row_is_refused(make):
    with pytest.raises(ValueError, match=r"^levels: "):
        make()


def twin(name: str, suffix: str) -> UnitArray:
    """Return the row of transistors() on nets of its own, so that its tracks lie where the original's do."""
    return UnitArray(name, Unit("sg13_lv_nmos", 2.0, 1.0), ("DAAD",),
                     (("A", Terminals(f"M{suffix}", f"D{suffix}", f"G{suffix}", "VSS")),), "VSS", "VSS")


def row_tracks(cell: db.Cell, arrays) -> list[tuple[str, str, float]]:
    """Return the array, net and height in um of every track of the arrays as the plan placed them."""
    origins = array_origins(cell)
    return [(array.name, track.net, origins[array.name].y + track.y)
            for array in arrays for track in array.place(new_cell("alone"), 0, 0).tracks]


def nearest_foreign(tracks, name: str) -> float:
    """Return the least distance from a track of array name to a track of another net."""
    return min(abs(y - other_y) for array, net, y in tracks if array == name
               for other_array, other_net, other_y in tracks if other_array != array and other_net != net)


@pytest.mark.parametrize("side", ["right", "left"])
def test_row_lifts_the_farther_array_just_clear_of_the_nearer_tracks(side):
    near, far = transistors("near"), twin("far", "B")
    plan = Floorplan(ports("DA", "GA", "DB", "GB", "VSS"))
    plan.column(Row((far, near) if side == "right" else (near, far), side))
    cell, _ = draw(plan)

    # the far row is lifted off the near one's heights, but no step further than it must
    tracks = row_tracks(cell, (near, far))
    origins = array_origins(cell)
    least = 2 * devices.pad_side("Metal3", tech.rule("Vn_a") + 2 * tech.rule("Vn_c1")) / 2 + SPACE
    found = nearest_foreign(tracks, "far")
    lifted = origins["far"].y - origins["near"].y
    print(f"far row lifted {lifted:.3f} um, its tracks {found:.3f} um from the near ones", flush=True)
    assert lifted > 0
    assert found >= least - 1e-9
    lower = [(array, net, y - ROW_STEP if array == "far" else y) for array, net, y in tracks]
    assert nearest_foreign(lower, "far") < least

    # the far row stands behind the near one, a gap from it
    gap = (origins["near"].x - (origins["far"].x + outline_of(far).width()) if side == "right"
           else origins["far"].x - (origins["near"].x + outline_of(near).width()))
    assert gap == pytest.approx(plan.gap, abs=GRID)


@pytest.mark.parametrize("side", ["right", "left"])
def test_row_reaches_every_trunk_without_a_short(side):
    arrays = (resistors(), transistors())
    plan = Floorplan(ports("PA", "NA", "DA", "GA", "RA", "RB", "VSS"))
    plan.column(Row(arrays if side == "right" else arrays[::-1], side), cover=cover(), cover_side=side, plate=True)
    cell, _ = draw(plan)

    # the resistors' tracks cross the transistors on Metal3 and stay clear of the cover's
    cell.flatten(-1, True)
    extracted = Extracted(cell)
    nets = [port.name for port in plan.ports]
    clusters = {name: extracted.net(name).cluster_id for name in nets}
    print(clusters, flush=True)
    assert len(set(clusters.values())) == len(nets)
    for net in ("RA", "RB"):
        assert extracted.shapes(net, "Via1").count() > 0, f"{net} does not reach its resistor"
        assert extracted.shapes(net, "Via2").count() >= 3, f"{net} does not cross to its trunk"


# built cells

@lru_cache(maxsize=None)
def built(name: str) -> tuple[db.Layout, db.Cell, Extracted, tuple[Port, ...]]:
    described = {"rf_input": RfInput(), "meyer_core": MeyerCore(), "example_cap_over": CapOver()}[name]
    print(f"drawing {name}", flush=True)
    layout = db.Layout()
    cell = described.layout(layout)
    return layout, cell, Extracted(cell), described.ports()


def labels(cell: db.Cell) -> list[tuple[str, str, db.DPoint]]:
    found = []
    for metal in METALS:
        for shape in devices.shapes(cell, metal + ".text").each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text_dpos))
    return found


@pytest.mark.parametrize("name", ["rf_input", "meyer_core", "example_cap_over"])
def test_every_port_label_sits_on_a_trunk_or_bus(name):
    _, cell, extracted, cell_ports = built(name)
    outline = cell.dbbox()
    found = labels(cell)
    assert sorted(text for text, _, _ in found) == sorted(port.name for port in cell_ports)

    for text, metal, point in found:
        pins = [box for box in devices.layer_boxes(cell, metal + ".pin") if box.contains(point)]
        assert len(pins) == 1, f"{text} has {len(pins)} pins under its label on {metal}"
        pin = pins[0]
        print(f"{text}: {metal} pin {pin}")
        assert (db.Region(devices.box(pin.left, pin.bottom, pin.right, pin.top)) - region(cell, metal)).is_empty()
        if metal == "Metal3":
            assert pin.width() == pytest.approx(TRUNK_WIDTH) or pin.width() == pytest.approx(WIDE_WIDTH)
            assert pin.height() >= max(MIN_TRUNK, pin.width()) - 1e-9
        else:
            assert metal == "Metal4", f"{text} is labelled on {metal}, neither a trunk nor a bus"
            assert pin.height() == pytest.approx(BUS_WIDTH)
            assert (pin.left, pin.right) == pytest.approx((outline.left, outline.right))

        # the trunk or bus reaches the arrays through a via
        index = METALS.index(metal)
        cuts = extracted.shapes(text, VIAS[index - 1]).count() + extracted.shapes(text, VIAS[index]).count()
        assert cuts > 0, f"{text} on {metal} lands on no via"


RF_NETS = [("rf_input", "RFIN"), ("rf_input", "G1"), ("rf_input", "G2"), ("meyer_core", "G1"), ("meyer_core", "G2")]


@pytest.mark.parametrize("name, net", RF_NETS, ids=[f"{name}-{net}" for name, net in RF_NETS])
def test_rf_net_uses_two_cuts_at_every_via(name, net):
    _, _, extracted, _ = built(name)
    used = 0
    singles = {}
    for via in VIAS:
        cuts = extracted.shapes(net, via)
        used += cuts.count()
        found = single_cuts(cuts, via)
        print(f"{name} {net} {via}: {cuts.count()} cuts, single cuts at {found}")
        if found:
            singles[via] = found
    assert used > 0, f"{net} has no via cut"
    assert not singles, f"{net} has single cuts at {singles} um"


@pytest.mark.parametrize("name, net", RF_NETS, ids=[f"{name}-{net}" for name, net in RF_NETS])
def test_rf_net_uses_wide_straps(name, net):
    _, _, extracted, _ = built(name)
    narrow = {}
    for metal in STRAP_METALS:
        found = narrow_straps(extracted.shapes(net, metal), landings(extracted, net, metal))
        print(f"{name} {net} {metal}: narrow at {[str(box) for box in found]}")
        if found:
            narrow[metal] = [str(box) for box in found]
    assert extracted.shapes(net, "Metal3").count() > 0, f"{net} has no trunk"
    assert not narrow, f"{net} has straps under {WIDE_WIDTH} um at {narrow}"


# the checks above, on drawn cases

def test_single_cut_finder_tells_one_cut_from_two():
    cell = new_cell()
    devices.via_stack(cell, "Metal1", "Metal2", 0.0, 0.0, 1)
    devices.via_stack(cell, "Metal1", "Metal2", 5.0, 0.0, 2)
    assert single_cuts(region(cell, "Via1"), "Via1") == [(0.0, 0.0)]


def test_single_cut_finder_splits_cuts_past_the_space():
    size, space = tech.rule("V1_a"), devices.cut_space("Via1")
    near = [db.Box(0, 0, tech.to_dbu(size), tech.to_dbu(size))]
    near.append(near[0].moved(tech.to_dbu(size + space), 0))
    far = [box.moved(0, 10000) for box in near]
    far[1] = far[1].moved(tech.to_dbu(GRID), 0)
    assert single_cuts(db.Region(near), "Via1") == []
    assert len(single_cuts(db.Region(far), "Via1")) == 2


@pytest.mark.parametrize("width, narrow", [(WIDE_WIDTH, False), (WIDE_WIDTH - 2 * GRID, True)])
def test_narrow_strap_finder_at_the_width(width, narrow):
    strap = db.Region(devices.box(0.0, 0.0, 10.0, width))
    assert bool(narrow_straps(strap, db.Region())) == narrow


def test_narrow_strap_finder_passes_a_short_wide_link_and_catches_a_thin_trunk():
    cell = new_cell()

    # a 1.9 um long, 2 um wide link between two stacks
    for x in (0.0, 1.9):
        devices.via_stack(cell, "Metal2", "Metal3", x, 0.0, 2)
    devices.rect(cell, "Metal2", devices.box(0.0, -1.0, 1.9, 1.0))

    # a 0.3 um trunk between two stacks
    for y in (10.0, 15.0):
        devices.via_stack(cell, "Metal2", "Metal3", 0.0, y, 2)
    devices.rect(cell, "Metal2", devices.box(-0.15, 10.0, 0.15, 15.0))

    pads = db.Region([group.bbox() for group in via_groups(region(cell, "Via2"), "Via2")]).sized(95)
    found = narrow_straps(region(cell, "Metal2"), pads)
    print(f"narrow at {[str(box) for box in found]}")
    assert len(found) == 1 and found[0].bottom >= 10.0


def test_net_that_is_not_labelled_fails_the_checks():
    _, _, extracted, _ = built("meyer_core")
    with pytest.raises(AssertionError, match="no net is labelled RFIN"):
        extracted.shapes("RFIN", "Metal2")


def test_checks_catch_an_rf_net_drawn_plain(monkeypatch):
    monkeypatch.setattr("bakrune.blocks.rf_input.WIDE_NETS", ("RFIN", "RFD", "G2", "VSS"))
    layout = db.Layout()
    cell = RfInput().layout(layout)
    extracted = Extracted(cell)

    # G1 falls back to plain tracks and single cuts, RFIN stays wide
    singles = single_cuts(extracted.shapes("G1", "Via2"), "Via2")
    narrow = narrow_straps(extracted.shapes("G1", "Metal2"), landings(extracted, "G1", "Metal2"))
    print(f"plain G1: single Via2 cuts at {singles}, narrow Metal2 at {[str(box) for box in narrow]}")
    assert singles and narrow
    assert not narrow_straps(extracted.shapes("RFIN", "Metal2"), landings(extracted, "RFIN", "Metal2"))


@pytest.mark.parametrize("via", ["Via1", "Via2", "Via3", "Via4"])
def test_cut_grid_at_its_limits(via):
    # across: 1.93 um holds 5 cuts and 1.925 um 4; up: 1.11 um holds 3 rows and 1.10 um 2, and
    # 1.52 um would hold 4, which stop at three, where V1.b1 and Vn.b1 would widen the spacing
    assert devices.cut_grid(via, 1.93, 0.29) == (5, 1)
    assert devices.cut_grid(via, 1.925, 0.29) == (4, 1)
    assert devices.cut_grid(via, 0.29, 1.10) == (1, 2)
    assert devices.cut_grid(via, 0.29, 1.11) == (1, 3)
    assert devices.cut_grid(via, 0.29, 1.52) == (1, 3)
    assert devices.cut_grid(via, 0.29, 1.93) == (1, 3)


def test_cut_grid_width_and_height_are_not_swapped():
    assert devices.cut_grid("Via3", 2.0, 0.7) == (5, 2)
    assert devices.cut_grid("Via3", 0.7, 2.0) == (2, 3)


@pytest.mark.parametrize("via", ["TopVia1", "Via5", "", "via2"])
def test_cut_grid_refuses_another_cut(via):
    with pytest.raises(ValueError, match=r"^cut: "):
        devices.cut_grid(via, 2.0, 2.0)
