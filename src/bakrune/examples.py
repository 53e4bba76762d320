"""Example cells of the primitives."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import wiring
from bakrune.floorplan import Floorplan
from bakrune.netlist import Port, Unit
from bakrune.primitives import CapArray, CapSpec, MatchedPair, Mirror, Output, ResistorArray, Terminals, UnitArray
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


def cells() -> list:
    transistors = [build(model, size) for build in (pair, mirror) for model in MODELS for size in SIZES]
    return transistors + [caps(), resistors(), StackedWells(), CapOver()]
