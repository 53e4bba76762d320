"""Example cells of the primitives."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices, wiring
from bakrune.floorplan import Floorplan
from bakrune.netlist import Port, Unit
from bakrune.primitives import (CapArray, CapSpec, MatchedPair, Mirror, Output, ResistorArray, ShieldedRoute, Terminals,
                                UnitArray)
from bakrune.primitives.array import stack
from bakrune.primitives.base import Described

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Every end of Unit's range is held by one of these sizes (w, l in um).
SIZES = {
    "least_w": (0.15, 10.0),
    "under_finger": (0.29, 0.13),
    "at_finger": (0.3, 0.13),
}
ARRAY_GAP = 1.0


def supply(model: str) -> str:
    return "VDD" if model.endswith("pmos") else "VSS"


def pair(model: str, size: str) -> MatchedPair:
    unit = Unit(model, *SIZES[size])
    return MatchedPair(f"example_pair_{MODELS[model]}_{size}", unit, Terminals("MA", "DA", "GA", "S"),
                       Terminals("MB", "DB", "GB", "S"), units=2, pattern="ABBA", bulk=supply(model))


def mirror(model: str, size: str) -> Mirror:
    unit = Unit(model, *SIZES[size])
    return Mirror(f"example_mirror_{MODELS[model]}_{size}", unit, reference="MR", gate="G",
                  outputs=(Output("MO", "D", 2),), source=supply(model), bulk=supply(model))


def caps() -> CapArray:
    return CapArray("example_caps", 5.0, 5.0, (CapSpec("C1", "P1", "N1", 2), CapSpec("C2", "P2", "N2", 2)))


def resistors() -> ResistorArray:
    return ResistorArray("example_resistors", w=1.0, l=4.0, units=4, connection="series", plus="RA", minus="RB")


def pmos_array(name: str, letter: str, well: str) -> UnitArray:
    terminals = Terminals(f"M{letter}", f"D{letter}", f"G{letter}", well)
    return UnitArray(name, Unit("sg13_lv_pmos", 1.0, 0.5), ("DAD",), (("A", terminals),), well, well)


@dataclass(frozen=True)
class StackedWells(Described):
    """Three pmos arrays stacked with the block's gap, two on the well VDD and one on VDDB."""

    name: str = "example_stacked_wells"
    arrays: tuple[UnitArray, ...] = field(default_factory=lambda: (
        pmos_array("lower", "A", "VDD"), pmos_array("middle", "B", "VDD"), pmos_array("upper", "C", "VDDB")))

    def ports(self) -> tuple[Port, ...]:
        ports = []
        for array in self.arrays:
            terminals = dict(array.terminals)["A"]
            ports += [Port(terminals.d), Port(terminals.g)]
            if all(port.name != array.bulk for port in ports):
                ports.append(Port(array.bulk, "inout", "power"))
        return tuple(ports)

    def devices(self):
        return [device for array in self.arrays for device in array.devices()]

    def draw(self, cell: db.Cell) -> None:
        placed = stack(cell, list(self.arrays), 0, 0, ARRAY_GAP)
        wiring.trunks(cell, [track for drawn in placed for track in drawn.tracks], self.ports(), 0)


@dataclass(frozen=True)
class CapOver(Described):
    """A capacitor with both plates on signal nets over a transistor row and a resistor row, on a grounded plate."""

    name: str = "example_cap_over"
    transistors: UnitArray = field(default_factory=lambda: UnitArray(
        "under_mos", Unit("sg13_lv_nmos", 2.0, 1.0), ("DAAD",), (("A", Terminals("MA", "DA", "GA", "VSS")),),
        "VSS", "VSS"))
    resistors: ResistorArray = field(default_factory=lambda: ResistorArray(
        "under_res", w=1.0, l=4.0, units=2, connection="series", plus="RA", minus="RB"))
    cover: CapArray = field(default_factory=lambda: CapArray("cover", 10.0, 10.0, (CapSpec("CA", "PA", "NA", 2),)))

    def ports(self) -> tuple[Port, ...]:
        return (Port("PA"), Port("NA"), Port("DA"), Port("GA"), Port("RA"), Port("RB"), Port("VSS", "inout", "ground"))

    def devices(self):
        return self.transistors.devices() + self.resistors.devices() + self.cover.devices()

    def draw(self, cell: db.Cell) -> None:
        plan = Floorplan(self.ports())
        plan.column(self.transistors, self.resistors, cover=self.cover, plate=True)
        plan.draw(cell)


@dataclass(frozen=True)
class RouteToLoad(Described):
    """A shielded route from the port RF to a termination on VSS.

    The points are moved so that the route ends on the termination's trunk, which its last segment reaches
    heading right. Signoff compares no cell without a device, so the route ends on a parallel rppd array.
    """

    name: str
    points: tuple[tuple[float, float], ...]
    load: ResistorArray = field(default_factory=lambda: ResistorArray(
        "load", w=2.0, l=1.275, units=4, connection="parallel", plus="RF", minus="VSS"))
    strap: float = 1.0

    def route(self) -> ShieldedRoute:
        return ShieldedRoute(f"{self.name}_route", "RF", self.points)

    def ports(self) -> tuple[Port, ...]:
        return (Port("RF", "input", "analog"), Port("VSS", "inout", "ground"))

    def devices(self):
        return self.load.devices()

    def draw(self, cell: db.Cell) -> None:
        drawn = self.load.place(cell, 0, 0)
        ground = Port("VSS", "inout", "ground")
        wiring.trunks(cell, drawn.tracks, (ground,), 0)

        # trunks stand a pitch apart left of the load, the ground first
        ground_x, signal_x = -wiring.TRUNK_PITCH, -2 * wiring.TRUNK_PITCH
        signal_y = devices.snap(next(track.y for track in drawn.tracks if track.net == "RF"))
        ground_y = min(track.y for track in drawn.tracks if track.net == "VSS")

        # end the route on the signal trunk and pin its free end
        route = self.route()
        last_x, last_y = route.points[-1]
        points = [(x - last_x + signal_x, y - last_y + signal_y) for x, y in route.points]
        route.place(cell, points)
        lead = route.leads(points)[0]
        devices.label(cell, route.layer, "RF", devices.box(lead.left, lead.bottom, lead.right, lead.top))

        # strap the upper plate over the signal trunk down to the ground trunk
        upper = route.metals()[1]
        plate_end = route.leads(points)[1].left
        half = self.strap / 2
        devices.rect(cell, upper, devices.box(plate_end - self.strap, signal_y - half,
                                              ground_x + half, signal_y + half))
        devices.rect(cell, upper, devices.box(ground_x - half, ground_y - half, ground_x + half, signal_y + half))
        devices.via_stack(cell, route.layer, upper, ground_x, ground_y)


# Both routes are 60 um long, the second with a bend each way.
def routes() -> list[RouteToLoad]:
    return [RouteToLoad("example_route_straight", ((0.0, 0.0), (60.0, 0.0))),
            RouteToLoad("example_route_bend", ((0.0, 0.0), (20.0, 0.0), (20.0, 20.0), (40.0, 20.0)))]


def cells() -> list:
    transistors = [build(model, size) for build in (pair, mirror) for model in MODELS for size in SIZES]
    return transistors + [caps(), resistors(), StackedWells(), CapOver()] + routes()
