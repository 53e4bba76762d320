"""Detector pair, bias diode and sinks."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune.floorplan import Floorplan
from bakrune.netlist import Port, Unit
from bakrune.primitives import CapArray, CapSpec, MatchedPair, Mirror, Output, Terminals, UnitArray
from bakrune.primitives.base import Described, check_name, check_type

PAIR_UNIT = Unit("sg13_lv_nmos", w=10.0, l=2.0)
SINK_UNIT = Unit("sg13_lv_nmos", w=1.0, l=10.0)
HOLD_SIDE = 18.25
ARRAY_GAP = 1.0
# The gates carry the input, and the sources the RF current that C1 and C2 hold to the RF ground.
# The sinks carry DC alone, so their tracks stay plain.
RF_NETS = ("G1", "G2", "OP", "ON", "RFGND")
DC_ARRAYS = ("sinks",)


@dataclass(frozen=True)
class MeyerCore(Described):
    """Source followers M1 and M2 on matched sinks, with the gate bias VB from a diode stack.

    M2 is the replica of the detector: with no input ON equals OP. The bias diode MV is
    one pair unit on the sink reference MS, so it carries a quarter of each side's
    current at the same current density and sets the common-mode level only. C1 and C2
    hold the sources at RF ground, with their top plates on OP and ON and their bottom
    plates on RFGND, so that the RF current through M1 and M2 returns to the RF input's
    ground landings and not through the block's VSS wiring.
    """

    name: str = "meyer_core"
    pair: MatchedPair = field(default_factory=lambda: MatchedPair(
        "pair", PAIR_UNIT, Terminals("M1", "VDD", "G1", "OP"), Terminals("M2", "VDD", "G2", "ON"),
        units=4, pattern="ABBA/BAAB"))
    bias_diode: UnitArray = field(default_factory=lambda: UnitArray(
        "bias_diode", PAIR_UNIT, ("DVD",), (("V", Terminals("MV", "VB", "VB", "NR")),), "VSS", "VSS"))
    sinks: Mirror = field(default_factory=lambda: Mirror(
        "sinks", SINK_UNIT, reference="MS", gate="NR",
        outputs=(Output("MB1", "OP", 4), Output("MB2", "ON", 4)), pattern="ABA/BRB/ABA"))
    hold: CapArray = field(default_factory=lambda: CapArray(
        "hold", HOLD_SIDE, HOLD_SIDE, (CapSpec("C1", "OP", "RFGND", 4), CapSpec("C2", "ON", "RFGND", 4)),
        pattern="ABBA/BAAB"))

    def __post_init__(self):
        check_name("name", self.name)
        for field_name, kind in (("pair", MatchedPair), ("bias_diode", UnitArray), ("sinks", Mirror),
                                 ("hold", CapArray)):
            check_type(field_name, getattr(self, field_name), kind)

    def ports(self) -> tuple[Port, ...]:
        return (Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"),
                Port("G1", "input"), Port("G2", "input"), Port("VB", "inout"),
                Port("OP", "output"), Port("ON", "output"), Port("RFGND", "inout", "ground"))

    def devices(self):
        return self.pair.devices() + self.bias_diode.devices() + self.sinks.devices() + self.hold.devices()

    def draw(self, cell: db.Cell) -> None:
        plan = Floorplan(self.ports(), wide=RF_NETS, gap=ARRAY_GAP, plain=DC_ARRAYS)
        plan.column(self.sinks.array(), (self.pair.array(), self.bias_diode), cover=self.hold)
        for net in ("VSS", "VDD", "NR", "RFGND"):
            plan.bus(net)
        plan.draw(cell)
