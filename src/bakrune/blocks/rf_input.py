"""RF termination, coupling and gate bias network."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune.floorplan import Floorplan
from bakrune.netlist import Port
from bakrune.primitives import CapArray, CapSpec, ResistorArray
from bakrune.primitives.base import Described, check_name, check_type

COUPLING_SIDE = 18.25

# RF nets, and the ground that returns the termination's current
WIDE_NETS = ("RFIN", "RFD", "G1", "G2", "VSS")


def termination(name: str, node: str) -> ResistorArray:
    return ResistorArray(name, w=2.0, l=1.275, units=4, connection="parallel", plus=node, minus="VSS")


def gate_bias(name: str, gate: str) -> ResistorArray:
    return ResistorArray(name, w=0.5, l=9.55, units=4, connection="series", plus="VB", minus=gate)


def coupling(name: str, gate: str, node: str) -> CapArray:
    return CapArray(name.lower(), COUPLING_SIDE, COUPLING_SIDE, (CapSpec(name, gate, node, 4),))


@dataclass(frozen=True)
class RfInput(Described):
    """Rt terminates RFIN, and Cc and Rb feed G1. G2 gets the same network on a dummy termination at RFD.

    Rt is 4 parallel rppd units (50 ohm at typ), Rb 4 series units (20 kohm) and each
    Cc 4 cap_cmim units (2 pF) with its top plate on the gate.
    """

    name: str = "rf_input"
    rt: ResistorArray = field(default_factory=lambda: termination("rt", "RFIN"))
    rt_dummy: ResistorArray = field(default_factory=lambda: termination("rtd", "RFD"))
    cc1: CapArray = field(default_factory=lambda: coupling("CC1", "G1", "RFIN"))
    cc2: CapArray = field(default_factory=lambda: coupling("CC2", "G2", "RFD"))
    rb1: ResistorArray = field(default_factory=lambda: gate_bias("rb1", "G1"))
    rb2: ResistorArray = field(default_factory=lambda: gate_bias("rb2", "G2"))

    def __post_init__(self):
        check_name("name", self.name)
        for field_name in ("rt", "rt_dummy", "rb1", "rb2"):
            check_type(field_name, getattr(self, field_name), ResistorArray)
        for field_name in ("cc1", "cc2"):
            check_type(field_name, getattr(self, field_name), CapArray)

    def ports(self) -> tuple[Port, ...]:
        return (Port("RFIN", "input"), Port("G1", "output"), Port("G2", "output"),
                Port("VB", "input"), Port("VSS", "inout", "ground"))

    def devices(self):
        parts = (self.rt, self.cc1, self.rb1, self.rt_dummy, self.cc2, self.rb2)
        return [device for part in parts for device in part.devices()]

    def draw(self, cell: db.Cell) -> None:
        # the two gate networks as mirror images, each under its coupling capacitor
        plan = Floorplan(self.ports(), wide=WIDE_NETS)
        plan.column(self.rt, self.rb1, cover=self.cc1, plate=True)
        plan.column((None, self.rt_dummy), (None, self.rb2), cover=self.cc2, cover_side="right", plate=True)
        for net in ("VSS", "VB"):
            plan.bus(net)
        plan.draw(cell)
