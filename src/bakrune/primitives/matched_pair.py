"""Two matched transistors in a common-centroid array."""

from dataclasses import dataclass

import klayout.db as db

from bakrune.netlist import Port, Unit, check_count
from bakrune.primitives.array import DUMMY, Terminals, UnitArray, bulk_use, check_common_centroid, parse_pattern
from bakrune.primitives.base import Described, check_name, check_type
from bakrune import wiring


@dataclass(frozen=True)
class MatchedPair(Described):
    """Devices A and B, each of `units` parallel units, placed as `pattern` (rows split by /)."""

    name: str
    unit: Unit
    a: Terminals
    b: Terminals
    units: int = 4
    pattern: str = "ABBA/BAAB"
    bulk: str = "VSS"
    dummies: bool = True
    guard_ring: bool = True

    def __post_init__(self):
        check_name("name", self.name)
        check_type("unit", self.unit, Unit)
        for field_name in ("a", "b"):
            terminals = getattr(self, field_name)
            if not isinstance(terminals, Terminals):
                raise ValueError(f"{field_name}: {terminals!r} is not Terminals")
            for net in (terminals.name, terminals.d, terminals.g, terminals.s):
                check_name(field_name, net)
        if self.a.name == self.b.name:
            raise ValueError(f"b: device name {self.b.name} is already the name of a")
        check_name("bulk", self.bulk)
        check_count("units", self.units)
        rows = parse_pattern("pattern", self.pattern, {"A", "B"}, {"A": self.units, "B": self.units})
        check_common_centroid("pattern", rows, ["A", "B"])

    def array(self) -> UnitArray:
        rows = parse_pattern("pattern", self.pattern, {"A", "B"}, {"A": self.units, "B": self.units})
        if self.dummies:
            rows = tuple(DUMMY + row + DUMMY for row in rows)
        return UnitArray(self.name, self.unit, rows, (("A", self.a), ("B", self.b)),
                         self.bulk, self.bulk, self.guard_ring)

    def ports(self) -> tuple[Port, ...]:
        nets = []
        for device in self.array().devices():
            for net in (device.d, device.g, device.s, device.b):
                if net not in nets:
                    nets.append(net)
        return tuple(Port(net, "inout", bulk_use(self.unit) if net == self.bulk else "analog") for net in nets)

    def devices(self):
        return self.array().devices()

    def draw(self, cell: db.Cell) -> None:
        drawn = self.array().place(cell, 0, 0)
        wiring.trunks(cell, drawn.tracks, self.ports(), 0)
