"""RF termination, coupling and gate bias network."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune.floorplan import Floorplan
from bakrune.netlist import Port
from bakrune.primitives import CapArray, CapSpec, ResistorArray
from bakrune.primitives.base import Described, check_name, check_type

COUPLING_SIDE = 18.25

# RF nets, the RF ground that returns the terminations' current, and VSS
WIDE_NETS = ("RFIN", "RFGND", "RFD", "G1", "G2", "VSS")


def termination(name: str, node: str) -> ResistorArray:
    """A 50 ohm termination from node to RFGND, the RF ground of the input's landings, apart from VSS."""
    return ResistorArray(name, w=2.0, l=1.275, units=4, connection="parallel", plus=node, minus="RFGND")


def gate_bias(name: str, gate: str) -> ResistorArray:
    return ResistorArray(name, w=0.5, l=4.775, units=8, connection="series", plus="VB", minus=gate)


def coupling() -> CapArray:
    """Both coupling capacitors in one grid, a row each, so that each row carries the tracks of one."""
    return CapArray("cc", COUPLING_SIDE, COUPLING_SIDE, (CapSpec("CC1", "G1", "RFIN", 4), CapSpec("CC2", "G2", "RFD", 4)),
                    pattern="AAAA/BBBB")


@dataclass(frozen=True)
class RfInput(Described):
    """Rt terminates RFIN, and Cc and Rb feed G1. G2 gets the same network on a dummy termination at RFD.

    Rt is 4 parallel rppd units (50 ohm at typ), Rb 8 series units (20 kohm) and each
    Cc 4 cap_cmim units (2 pF) with its top plate on the gate.

    Rt and the dummy termination return to RFGND, the ground landings beside RFIN, so that
    their RF current never flows in VSS. No plate is drawn under the coupling grid, because
    one would add its capacitance to RFIN's bottom plates. The resistors' bodies stay on VSS,
    which is the substrate.
    """

    name: str = "rf_input"
    rt: ResistorArray = field(default_factory=lambda: termination("rt", "RFIN"))
    rt_dummy: ResistorArray = field(default_factory=lambda: termination("rtd", "RFD"))
    cc: CapArray = field(default_factory=coupling)
    rb1: ResistorArray = field(default_factory=lambda: gate_bias("rb1", "G1"))
    rb2: ResistorArray = field(default_factory=lambda: gate_bias("rb2", "G2"))

    def __post_init__(self):
        check_name("name", self.name)
        for field_name in ("rt", "rt_dummy", "rb1", "rb2"):
            check_type(field_name, getattr(self, field_name), ResistorArray)
        check_type("cc", self.cc, CapArray)

    def ports(self) -> tuple[Port, ...]:
        return (Port("RFIN", "input"), Port("RFGND", "inout", "ground"), Port("G1", "output"),
                Port("G2", "output"), Port("VB", "input"), Port("VSS", "inout", "ground"))

    def devices(self):
        parts = (self.rt, self.rb1, self.rt_dummy, self.rb2, self.cc)
        return [device for part in parts for device in part.devices()]

    def draw(self, cell: db.Cell) -> None:
        # both gate networks under the coupling grid, every track leaving right to the detector core
        plan = Floorplan(self.ports(), wide=WIDE_NETS, ground="RFGND")
        plan.column((None, self.rt), (None, self.rt_dummy), (None, self.rb1), (None, self.rb2), cover=self.cc,
                    cover_side="right", plate=False)
        plan.bus("VSS")
        plan.draw(cell)
