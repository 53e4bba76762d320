"""Constant-gm bias reference."""

from dataclasses import dataclass

import klayout.db as db

from bakrune.floorplan import Floorplan
from bakrune.netlist import Port, Unit, check_count
from bakrune.primitives import ResistorArray, Terminals, UnitArray
from bakrune.primitives.array import DUMMY, check_common_centroid, parse_pattern
from bakrune.primitives.base import Described, check_name, check_type

NMOS_UNIT = Unit("sg13_lv_nmos", w=10.0, l=2.0)
PMOS_UNIT = Unit("sg13_lv_pmos", w=1.0, l=4.0)


def single(name: str, unit: Unit, terminals: Terminals, bulk: str) -> UnitArray:
    """Return one transistor in its own ring, with no dummies."""
    return UnitArray(name, unit, ("A",), (("A", terminals),), bulk, bulk)


@dataclass(frozen=True)
class BiasGen(Described):
    """Beta multiplier in weak inversion, I = n V_T ln(K) / R, with a start-up branch.

    MN2 has K units of MN1, and R is a chain of rppd units from NR to VSS. The PMOS
    mirror feeds MN1 and copies the reference into IREF at a ratio of
    output_units / mirror_units. In core_pattern A is MN1 and B MN2; in mirror_pattern
    A is MP1 (diode on PB), B MP2 (into NB) and C MP3 (out of IREF).
    """

    name: str = "bias_gen"
    ratio: int = 4
    resistor: ResistorArray = ResistorArray("r", w=0.5, l=9.55, units=6, connection="series", plus="NR", minus="VSS")
    mirror_units: int = 4
    output_units: int = 1
    start_pull: Unit = Unit("sg13_lv_pmos", w=0.15, l=10.0)
    start_sense: Unit = Unit("sg13_lv_nmos", w=10.0, l=1.0)
    start_kick: Unit = Unit("sg13_lv_nmos", w=0.5, l=2.0)
    core_pattern: str = "BBABB"
    mirror_pattern: str = "ABA/BCB/ABA"

    def __post_init__(self):
        check_name("name", self.name)
        check_count("ratio", self.ratio)
        if self.ratio < 2:
            raise ValueError(f"ratio: {self.ratio} gives the loop no current, so it must be 2 or more")
        check_type("resistor", self.resistor, ResistorArray)
        if (self.resistor.plus, self.resistor.minus) != ("NR", "VSS"):
            raise ValueError(f"resistor: runs from {self.resistor.plus} to {self.resistor.minus}, not NR to VSS")
        check_count("mirror_units", self.mirror_units)
        check_count("output_units", self.output_units)
        for field_name in ("start_pull", "start_sense", "start_kick"):
            check_type(field_name, getattr(self, field_name), Unit)
        for field_name, counts in (("core_pattern", {"A": 1, "B": self.ratio}),
                                   ("mirror_pattern", {"A": self.mirror_units, "B": self.mirror_units,
                                                       "C": self.output_units})):
            rows = parse_pattern(field_name, getattr(self, field_name), set(counts), counts)
            check_common_centroid(field_name, rows, list(counts))

    def ports(self) -> tuple[Port, ...]:
        return (Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"), Port("IREF", "output"),
                Port("PB", "output"))

    def core(self) -> UnitArray:
        rows = tuple(DUMMY + row + DUMMY for row in self.core_pattern.split("/"))
        return UnitArray("core", NMOS_UNIT, rows, (("A", Terminals("MN1", "NB", "NB", "VSS")),
                                                    ("B", Terminals("MN2", "PB", "NB", "NR"))), "VSS", "VSS")

    def mirror(self) -> UnitArray:
        rows = tuple(DUMMY + row + DUMMY for row in self.mirror_pattern.split("/"))
        return UnitArray("mirror", PMOS_UNIT, rows, (("A", Terminals("MP1", "PB", "PB", "VDD")),
                                                      ("B", Terminals("MP2", "NB", "PB", "VDD")),
                                                      ("C", Terminals("MP3", "IREF", "PB", "VDD"))), "VDD", "VDD")

    def startup(self) -> list[UnitArray]:
        """X stays high while NB is dead and pulls PB down."""
        return [single("pull", self.start_pull, Terminals("MS1", "X", "VSS", "VDD"), "VDD"),
                single("sense", self.start_sense, Terminals("MS2", "X", "NB", "VSS"), "VSS"),
                single("kick", self.start_kick, Terminals("MS3", "PB", "X", "VSS"), "VSS")]

    def devices(self):
        devices = self.core().devices() + self.resistor.devices() + self.mirror().devices()
        return devices + [device for array in self.startup() for device in array.devices()]

    def draw(self, cell: db.Cell) -> None:
        pull, *nmos_startup = self.startup()
        plan = Floorplan(self.ports())
        plan.column(self.resistor, self.core(), *nmos_startup, pull, self.mirror())
        for net in ("VSS", "VDD", "PB"):
            plan.bus(net)
        plan.draw(cell)
