"""Top of the Meyer power detector."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices, tech, views
from bakrune.blocks.bias_gen import BiasGen
from bakrune.blocks.gmc_filter import GmcFilter
from bakrune.blocks.meyer_core import MeyerCore
from bakrune.blocks.rf_input import RfInput
from bakrune.netlist import Instance, Port
from bakrune.primitives.array import WIDE_WIDTH
from bakrune.primitives.base import Described, check_name, check_type
from bakrune.primitives.shielded_route import ShieldedRoute

# Placement, in um: the filter and bias_gen in the lower row, rf_input and meyer_core in the upper
ROW_GAP = 1.0
BIAS_GAP = 2.0
ZONE = 30.0
RF_RISE = 4.9
GATE_PITCH = 10.4

# OP and ON run on Metal4 just above the filter's top
IN_RISE = 2.5
FOLD_STEP = 1.2
ROUTE_LAYER = "Metal4"

# The RF input's landings on TopMetal2 below rf_input: ground, signal, ground, with the signal
# under RFIN's trunk. The grounds join on a TopMetal1 bar below the signal landing, which takes
# the RFGND trunk and so Rt's return.
LANDING = 8.0
LANDING_PITCH = 12.0
LANDING_GAP = 2.5
LANDING_STACK_RISE = 0.5
GROUND_BAR = 3.0
BAR_DROP = 1.0
# The stacks carry Rt's whole current, and each cut of Via2 to Via4 is 9 ohm in Magic's extraction,
# so they are grids of 3 by STACK_CUTS (Vn.b1 would widen the space past three in both ways)
STACK_ROWS = 3
STACK_CUTS = 8
TOP_CUTS = 3
# The hold capacitors' return: a TopMetal1 strap from the right ground landing to the core's RFGND
# bus, landed on the bus by grids of STACK_ROWS by STACK_CUTS along its left end
HOLD_STRAP = 8.0
HOLD_STACKS = 3
HOLD_STACK_PITCH = 5.0

STRAP = 1.0
SUPPLY_STRAP = 1.0
# The supply straps rise on Metal5 right of meyer_core's Metal5 (its capacitors), which moves
# with the core's size: each strap stands at its offset from that edge, and VB comes down after
# them on Metal4. plan() refuses a place whose straps cross another block's Metal5 or leave
# bias_gen's buses.
SUPPLY_OFFSETS = {"VSS": 1.04, "VDD": 2.74, "PB": 4.84}
VB_OFFSET = 6.84
VSS_TIE_OUTSET = 0.6
TEXT_LAYERS = tuple(f"{metal}.{purpose}" for metal in views.METALS for purpose in ("pin", "text"))


@dataclass(frozen=True)
class MeyerDetector(Described):
    """RF input network, detector core, bias and the filter from OP and ON to OUTP and OUTN."""

    name: str = "meyer_detector"
    rf_input: RfInput = field(default_factory=RfInput)
    core: MeyerCore = field(default_factory=MeyerCore)
    bias: BiasGen = field(default_factory=BiasGen)
    filter: GmcFilter = field(default_factory=GmcFilter)

    def __post_init__(self):
        check_name("name", self.name)
        for field_name, kind in (("rf_input", RfInput), ("core", MeyerCore), ("bias", BiasGen), ("filter", GmcFilter)):
            check_type(field_name, getattr(self, field_name), kind)

    def ports(self) -> tuple[Port, ...]:
        return (Port("RFIN", "input"), Port("OUTP", "output"), Port("OUTN", "output"),
                Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"), Port("RFGND", "inout", "ground"))

    def children(self) -> list[Described]:
        return [self.rf_input, self.core, self.bias, self.filter]

    def devices(self):
        nets = {
            self.rf_input.name: {"RFIN": "RFIN", "RFGND": "RFGND", "G1": "G1", "G2": "G2", "VB": "VB", "VSS": "VSS"},
            self.core.name: {"VDD": "VDD", "VSS": "VSS", "G1": "G1", "G2": "G2", "VB": "VB",
                             "OP": "OP", "ON": "ON", "RFGND": "RFGND"},
            self.bias.name: {"VDD": "VDD", "VSS": "VSS", "IREF": "VB", "PB": "PB"},
            self.filter.name: {"OP": "OP", "ON": "ON", "OUTP": "OUTP", "OUTN": "OUTN", "PB": "PB",
                               "VDD": "VDD", "VSS": "VSS"},
        }
        instances = []
        for tag, child in zip(("input", "core", "bias", "filter"), self.children()):
            connections = tuple(nets[child.name][port.name] for port in child.ports())
            instances.append(Instance(tag, child.name, connections))
        return instances

    def routes(self) -> dict[str, ShieldedRoute]:
        """The two gate routes, each with its points in the top cell."""
        return self.plan()["routes"]

    def plan(self) -> dict:
        """Place the blocks and return their origins, pins and the shielded routes."""
        layout = db.Layout()
        blocks = {}
        for child in self.children():
            cell = child.layout(layout)
            blocks[child.name] = (cell, pins(cell))
        filter_cell, filter_pins = blocks[self.filter.name]
        bias_cell, _ = blocks[self.bias.name]
        rf_cell, rf_pins = blocks[self.rf_input.name]
        core_cell, core_pins = blocks[self.core.name]

        # the lower row, the band over the filter with the RF landings, and the upper row with the
        # zone of the gate routes between rf_input and meyer_core
        filter_box = filter_cell.dbbox()
        bias_box = bias_cell.dbbox()
        origins = {self.filter.name: (0.0, 0.0),
                   self.bias.name: (filter_box.right + BIAS_GAP, 0.0)}
        run_y = devices.snap(filter_box.top + IN_RISE)
        row = bias_box.top + ROW_GAP
        rf_x = 0.0
        core_x = rf_cell.dbbox().right + ZONE
        origins[self.rf_input.name] = (rf_x, row + RF_RISE)
        origins[self.core.name] = (core_x, row)

        def at(name: str, pin: db.DBox) -> db.DBox:
            x, y = origins[name]
            return pin.moved(db.DVector(x, y))

        rf_edge = rf_x + rf_cell.dbbox().right
        rf_g1, rf_g2, rf_in = (at(self.rf_input.name, rf_pins[net]) for net in ("G1", "G2", "RFIN"))

        # The gate routes run straight across the zone. G1 leaves rf_input on its capacitor's own
        # drop, and the core's G1 trunk is carried down to meet it.
        g1_y = devices.snap(rf_g1.bottom + WIDE_WIDTH / 2)
        g2_y = devices.snap(g1_y + GATE_PITCH)
        core_g2 = at(self.core.name, core_pins["G2"])
        if not (rf_g2.bottom + WIDE_WIDTH <= g2_y <= rf_g2.top - WIDE_WIDTH
                and core_g2.bottom + WIDE_WIDTH <= g2_y <= core_g2.top - WIDE_WIDTH):
            raise ValueError(f"{self.name}: G2 at y = {g2_y} um misses a G2 trunk")
        routes = {
            "G1": ShieldedRoute("g1_route", "G1", ((rf_edge, g1_y), (core_x, g1_y)), layer=ROUTE_LAYER),
            "G2": ShieldedRoute("g2_route", "G2", ((rf_edge, g2_y), (core_x, g2_y)), layer=ROUTE_LAYER),
        }

        # the signal landing under RFIN's trunk, a ground landing on each side, clear of the OP and ON runs
        signal_x = devices.snap((rf_in.left + rf_in.right) / 2)
        landing_y = devices.snap(row + RF_RISE - LANDING_GAP - LANDING / 2)
        landings = {"RFIN": [(signal_x, landing_y)],
                    "RFGND": [(signal_x - LANDING_PITCH, landing_y), (signal_x + LANDING_PITCH, landing_y)]}
        if landing_y - LANDING / 2 - BAR_DROP - GROUND_BAR < run_y + 2 * FOLD_STEP:
            raise ValueError(f"{self.name}: the RF landings at y = {landing_y} um reach the OP and ON runs")
        straps, vb_x = self._strap_places(layout, blocks, origins)
        return {"layout": layout, "blocks": blocks, "origins": origins, "routes": routes, "run_y": run_y,
                "landings": landings, "middle": devices.snap(rf_edge + ZONE / 2),
                "straps": straps, "vb_x": vb_x,
                "pins": {name: {net: at(name, pin) for net, pin in block[1].items()}
                         for name, block in blocks.items()}}

    def _strap_places(self, layout, blocks, origins) -> tuple[dict[str, float], float]:
        """The x of each supply strap and of VB's descent, from meyer_core's Metal5 edge."""
        index = layout.find_layer(*tech.layer("Metal5"))

        def metal5(name: str) -> db.DBox:
            cell = blocks[name][0]
            if index is None:
                return db.DBox()
            x, y = origins[name]
            box = db.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(layout.dbu)
            return box.moved(db.DVector(x, y)) if not box.empty() else box

        core = metal5(self.core.name)
        if core.empty():
            raise ValueError(f"{self.name}: {self.core.name} has no Metal5 to place the supply straps by")
        straps = {net: devices.snap(core.right + offset) for net, offset in SUPPLY_OFFSETS.items()}
        vb_x = devices.snap(core.right + VB_OFFSET)
        bias_cell = blocks[self.bias.name][0]
        bias_x = origins[self.bias.name][0]
        bias_box = bias_cell.dbbox().moved(db.DVector(bias_x, origins[self.bias.name][1]))
        # the straps land on bias_gen's buses; VB's descent comes down beside them to IREF and may
        # stand past bias_gen, as it does when a filter without its last capacitor moves bias_gen left
        for net, x in straps.items():
            if not bias_box.left + SUPPLY_STRAP <= x <= bias_box.right - SUPPLY_STRAP:
                raise ValueError(f"{self.name}: the {net} strap at x = {x} um leaves bias_gen's buses")
        for name in (self.bias.name, self.filter.name, self.rf_input.name):
            other = metal5(name)
            if other.empty():
                continue
            for net, x in straps.items():
                if other.left < x + SUPPLY_STRAP and x - SUPPLY_STRAP < other.right:
                    raise ValueError(f"{self.name}: the {net} strap at x = {x} um crosses {name}'s Metal5")
        return straps, vb_x

    def draw(self, cell: db.Cell) -> None:
        layout = cell.layout()
        plan = self.plan()
        origins, routes, found = plan["origins"], plan["routes"], plan["pins"]

        # copy the blocks in without their labels, which name their own ports
        for name, (block, _) in plan["blocks"].items():
            copy = layout.create_cell(f"{self.name}__{name}")
            copy.copy_tree(block)
            for layer_name in TEXT_LAYERS:
                number, datatype = tech.layer(layer_name)
                index = layout.find_layer(number, datatype)
                if index is not None:
                    copy.clear(index)
            x, y = origins[name]
            cell.insert(db.CellInstArray(copy.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(y))))

        rf, core, bias, gm = (found[child.name] for child in self.children())
        for route in routes.values():
            route.place(cell)
        self._gate_leads(cell, routes, rf, core)
        self._rf_input(cell, plan["landings"], rf)
        self._hold_return(cell, plan["landings"], core)
        self._ground_shields(cell, routes, rf, core, plan["middle"])
        self._filter_inputs(cell, core, gm, plan["run_y"])
        self._bias(cell, rf, core, bias, plan["vb_x"])
        self._supplies(cell, core, bias, gm, plan["straps"])
        self._label_ports(cell, gm, bias)

    # routes into the blocks

    def _gate_leads(self, cell, routes, rf, core) -> None:
        """Run each gate route's ends on Metal4 to its trunks, and tie the routes' shields together."""
        for net in ("G1", "G2"):
            route = routes[net]
            y = route.points[0][1]
            rf_trunk, core_trunk = rf[net], core[net]
            rf_x = (rf_trunk.left + rf_trunk.right) / 2
            core_x = (core_trunk.left + core_trunk.right) / 2
            half = route.width / 2
            devices.rect(cell, ROUTE_LAYER, devices.box(rf_x - half, y - half, route.points[0][0], y + half))
            devices.rect(cell, ROUTE_LAYER, devices.box(route.points[-1][0], y - half, core_x + half, y + half))
            for x, trunk in ((rf_x, rf_trunk), (core_x, core_trunk)):
                # carry a trunk that stops short of the route on to it
                if not (trunk.bottom <= y - half and trunk.top >= y + half):
                    devices.rect(cell, "Metal3", devices.box(trunk.left, min(trunk.bottom, y - half), trunk.right,
                                                             max(trunk.top, y + half)))
                # the grid of rf_input's own drop of G1 and G2 at this place, so that the cuts coincide
                devices.via_stack(cell, "Metal3", ROUTE_LAYER, x, y, *devices.cut_grid("Via3", trunk.width(), route.width))

    def _rf_input(self, cell, landings, rf) -> None:
        """Land RFIN and RFGND on TopMetal2 below rf_input: a short bare lead up RFIN's trunk, and the grounds to RFGND's.

        Rt's current comes in on the signal landing and leaves by the ground landings, so it
        never flows in VSS. No plate lies under the lead.
        """
        (signal_x, landing_y), = landings["RFIN"]
        half = LANDING / 2
        for net, places in landings.items():
            for x, y in places:
                landing = devices.box(x - half, y - half, x + half, y + half)
                devices.rect(cell, "TopMetal2", landing)
                devices.label(cell, "TopMetal2", net, landing)

        # the signal's stack, near the landing's top, and its lead up to the trunk on Metal3
        trunk = rf["RFIN"]
        stack_y = devices.snap(landing_y + LANDING_STACK_RISE)
        devices.via_stack(cell, "Metal3", "TopMetal1", signal_x, stack_y, STACK_ROWS, STACK_CUTS)
        top_via(cell, signal_x, stack_y, TOP_CUTS)
        devices.rect(cell, "Metal3", devices.box(trunk.left, stack_y - 0.5, trunk.right, trunk.bottom + 1.0))

        # the grounds: TopMetal1 under each ground landing, joined by a bar below the signal's landing,
        # and RFGND's trunk carried down to the bar beside the signal's lead
        bar_y = devices.snap(landing_y - half - BAR_DROP - GROUND_BAR / 2)
        left, right = landings["RFGND"]
        for x, y in (left, right):
            devices.rect(cell, "TopMetal1", devices.box(x - half, bar_y, x + half, y + half))
            top_via(cell, x, y, TOP_CUTS)
        devices.rect(cell, "TopMetal1", devices.box(left[0] - half, bar_y - GROUND_BAR / 2, right[0] + half,
                                                    bar_y + GROUND_BAR / 2))
        ground = rf["RFGND"]
        ground_x = devices.snap((ground.left + ground.right) / 2)
        devices.rect(cell, "Metal3", devices.box(ground.left, bar_y - 0.5, ground.right, ground.bottom + 1.0))
        devices.via_stack(cell, "Metal3", "TopMetal1", ground_x, bar_y, STACK_CUTS, STACK_ROWS)

    def _hold_return(self, cell, landings, core) -> None:
        """Return the hold capacitors' RF current from the core's RFGND bus to the right ground landing on TopMetal1.

        The strap leaves the landing's TopMetal1 to the right, rises at the core's left edge over
        the gate routes and lands on the bus's left end.
        """
        _, (right_x, landing_y) = landings["RFGND"]
        bus = core["RFGND"]
        bus_y = (bus.bottom + bus.top) / 2
        low = landing_y - LANDING / 2
        left = right_x
        strap_right = bus.left + HOLD_STRAP
        devices.rect(cell, "TopMetal1", devices.box(left, low, strap_right, low + HOLD_STRAP))
        devices.rect(cell, "TopMetal1", devices.box(bus.left, low, strap_right, bus.top))
        for index in range(HOLD_STACKS):
            x = devices.snap(bus.left + HOLD_STACK_PITCH * (index + 0.5))
            devices.via_stack(cell, "Metal4", "TopMetal1", x, bus_y, STACK_CUTS // 2, STACK_ROWS)
        devices.rect(cell, "TopMetal1", devices.box(bus.left, bus.bottom - 0.5,
                                                    bus.left + HOLD_STACK_PITCH * HOLD_STACKS, bus.top + 0.5))

    def _ground_shields(self, cell, routes, rf, core, middle: float) -> None:
        """Join rf_input's VSS bus to the core's across the zone, and ground the gate routes' shields on the way.

        The join runs down the middle of the zone on Metal5, over the gate routes' upper plates.
        """
        rf_bus, core_bus = rf["VSS"], core["VSS"]
        rf_y = (rf_bus.bottom + rf_bus.top) / 2
        core_y = (core_bus.bottom + core_bus.top) / 2
        devices.rect(cell, ROUTE_LAYER, devices.box(rf_bus.right - 1.0, rf_bus.bottom, middle + 1.0, rf_bus.top))
        devices.rect(cell, ROUTE_LAYER, devices.box(middle - 1.0, core_bus.bottom, core_bus.left + 1.0, core_bus.top))
        for y in (rf_y, core_y):
            devices.via_stack(cell, ROUTE_LAYER, "Metal5", middle, y, 2, 2)
        # the strap runs over both gate routes' upper plates wherever the buses lie
        upper = routes["G1"].metals()[1]
        ends = [rf_y, core_y] + [route.points[0][1] for route in routes.values()]
        devices.rect(cell, upper, devices.box(middle - STRAP / 2, min(ends) - STRAP / 2,
                                              middle + STRAP / 2, max(ends) + STRAP / 2))

    def _filter_inputs(self, cell, core, gm, run_y: float) -> None:
        """Carry OP and ON down out of the core, along the band on Metal4 and down into the filter's trunks on Metal3.

        The filter's buses cross its channels on Metal4, so the runs enter the filter on the
        Metal3 of its own trunks.
        """
        width = 0.5
        for net, path in input_paths(core, gm, run_y).items():
            trunk = core[net]
            devices.rect(cell, "Metal3", devices.box(trunk.left, run_y - 0.5, trunk.right, trunk.bottom + 1.0))
            devices.via_stack(cell, "Metal3", "Metal4", *path[0])
            for (x1, y1), (x2, y2) in zip(path[:-1], path[1:-1]):
                devices.rect(cell, "Metal4", devices.box(min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                                                         max(x1, x2) + width / 2, max(y1, y2) + width / 2))
            (x, y), (_, end_y) = path[-2], path[-1]
            devices.via_stack(cell, "Metal3", "Metal4", x, y)
            target = gm[net]
            devices.rect(cell, "Metal3", devices.box(target.left, end_y, target.right, y))

    def _bias(self, cell, rf, core, bias, vb_x: float) -> None:
        """Join VB from rf_input over the core to its trunk, and on to bias_gen's IREF."""
        width = 0.5
        rf_trunk, core_trunk, iref = rf["VB"], core["VB"], bias["IREF"]
        rf_x = (rf_trunk.left + rf_trunk.right) / 2
        core_x = (core_trunk.left + core_trunk.right) / 2
        top = core["G2"].top - 2.0
        low = (core_trunk.bottom + core_trunk.top) / 2
        iref_x, iref_y = (iref.left + iref.right) / 2, (iref.bottom + iref.top) / 2
        # rise on Metal5 over rf_input's VSS bus, which crosses the cell's top on Metal4
        start = rf_trunk.top - 0.5
        devices.via_stack(cell, "Metal3", "Metal5", rf_x, start)
        devices.rect(cell, "Metal5", devices.box(rf_x - width / 2, start - width / 2, rf_x + width / 2, top + width / 2))
        devices.via_stack(cell, "Metal4", "Metal5", rf_x, top)
        path = [(rf_x, top), (core_x, top), (core_x, low), (vb_x, low), (vb_x, iref_y), (iref_x, iref_y)]
        for (x1, y1), (x2, y2) in zip(path, path[1:]):
            devices.rect(cell, "Metal4", devices.box(min(x1, x2) - width / 2, min(y1, y2) - width / 2,
                                                     max(x1, x2) + width / 2, max(y1, y2) + width / 2))
        devices.via_stack(cell, "Metal3", "Metal4", core_x, low)
        devices.via_stack(cell, "Metal3", "Metal4", iref_x, iref_y)

    def _supplies(self, cell, core, bias, gm, straps: dict[str, float]) -> None:
        """Join the filter's and the core's buses to bias_gen's over Metal5 straps."""
        filter_edge = gm["VDD"].right
        for net, x in straps.items():
            target = bias[net]
            source_y = (gm[net].bottom + gm[net].top) / 2
            target_y = (target.bottom + target.top) / 2
            if net == "VSS":
                # The filter's VSS bus faces bias_gen's VDD bus and its capacitors' Metal5 comes to
                # its edge, so the bus rises to Metal5 in the gap between them.
                outer = filter_edge + VSS_TIE_OUTSET
                devices.rect(cell, "Metal4", devices.box(filter_edge - 1.0, gm[net].bottom, outer, gm[net].top))
                devices.via_stack(cell, "Metal4", "Metal5", outer, source_y, 2)
                devices.rect(cell, "Metal5", devices.box(outer, source_y - SUPPLY_STRAP / 2, x,
                                                         source_y + SUPPLY_STRAP / 2))
            else:
                devices.rect(cell, "Metal4", devices.box(filter_edge, gm[net].bottom, x + 1.0, gm[net].top))
                devices.via_stack(cell, "Metal4", "Metal5", x, source_y, 2)
            top_y = source_y
            if net in ("VSS", "VDD"):
                bus = core[net]
                top_y = (bus.bottom + bus.top) / 2
                devices.rect(cell, "Metal4", devices.box(bus.right, bus.bottom, x + 1.0, bus.top))
                devices.via_stack(cell, "Metal4", "Metal5", x, top_y, 2)
            devices.via_stack(cell, "Metal4", "Metal5", x, target_y, 2)
            devices.rect(cell, "Metal5", devices.box(x - SUPPLY_STRAP / 2, min(target_y, source_y, top_y),
                                                     x + SUPPLY_STRAP / 2, max(target_y, source_y, top_y)))

    def _label_ports(self, cell, gm, bias) -> None:
        for net in ("OUTP", "OUTN"):
            trunk = gm[net]
            devices.label(cell, "Metal3", net, devices.box(trunk.left, trunk.bottom, trunk.right, trunk.bottom + 1.0))
        for net in ("VDD", "VSS"):
            bus = bias[net]
            devices.label(cell, "Metal4", net, devices.box(bus.left, bus.bottom, bus.right, bus.top))


def input_paths(core: dict, gm: dict, run_y: float) -> dict[str, list[tuple[float, float]]]:
    """The paths of OP and ON from the core's trunks along run_y to the filter's inputs, of equal length.

    The shorter runs on past its input and folds back on a second track below.
    """
    paths = {}
    for net in ("OP", "ON"):
        trunk, target = core[net], gm[net]
        x = devices.snap((trunk.left + trunk.right) / 2)
        target_x = devices.snap((target.left + target.right) / 2)
        target_y = devices.snap((target.bottom + target.top) / 2)
        paths[net] = [(x, run_y), (target_x, run_y), (target_x, target_y)]

    lengths = {net: path_length(path) for net, path in paths.items()}
    short = min(lengths, key=lengths.get)
    reach = devices.snap((max(lengths.values()) - lengths[short]) / 2)
    if reach > 0:
        (x, y), (target_x, _), (_, target_y) = paths[short]
        turn_x = target_x + (reach if target_x > x else -reach)
        paths[short] = [(x, y), (turn_x, y), (turn_x, y - FOLD_STEP), (target_x, y - FOLD_STEP), (target_x, target_y)]
    return paths


def path_length(path: list[tuple[float, float]]) -> float:
    return sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(path, path[1:]))


def top_via(cell: db.Cell, x: float, y: float, count: int = 2) -> None:
    """Stack count by count TopVia2 cuts from TopMetal1 to TopMetal2 at (x, y), with the kit's enclosures."""
    side, space = tech.rule("TV2_a"), tech.rule("TV2_b")
    enclosure = max(tech.rule("TV2_c"), tech.rule("TV2_d"))
    pitch = side + space
    for row in range(count):
        for column in range(count):
            offset_x, offset_y = (column - (count - 1) / 2) * pitch, (row - (count - 1) / 2) * pitch
            devices.rect(cell, "TopVia2", devices.centred(x + offset_x, y + offset_y, side, side))
    pad = (count - 1) * pitch + side + 2 * enclosure
    for metal, least in (("TopMetal1", tech.rule("TM1_a")), ("TopMetal2", tech.rule("TM2_a"))):
        devices.rect(cell, metal, devices.centred(x, y, max(pad, least), max(pad, least)))


def pins(cell: db.Cell) -> dict[str, db.DBox]:
    """The box around the pins of each labelled net of a block, in um."""
    found = {}
    for net, boxes in views.pin_shapes(cell).items():
        around = db.Box()
        for _, b in boxes:
            around += b
        found[net] = around.to_dtype(cell.layout().dbu)
    return found
