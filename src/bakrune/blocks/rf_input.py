"""RF termination, coupling and gate bias network."""

from dataclasses import dataclass, field

from bakrune.netlist import Port
from bakrune.primitives import CapArray, CapSpec, ResistorArray
from bakrune.primitives.base import Described, check_name, check_type

COUPLING_SIDE = 18.25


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
    has_layout = False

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
