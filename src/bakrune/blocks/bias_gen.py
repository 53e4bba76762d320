"""Constant-gm bias reference."""

from dataclasses import dataclass

from bakrune.netlist import Mos, Port, Unit, check_count
from bakrune.primitives import ResistorArray
from bakrune.primitives.base import Described, check_name, check_type

NMOS_UNIT = Unit("sg13_lv_nmos", w=10.0, l=2.0)
PMOS_UNIT = Unit("sg13_lv_pmos", w=1.0, l=4.0)


@dataclass(frozen=True)
class BiasGen(Described):
    """Beta multiplier in weak inversion, I = n V_T ln(K) / R, with a start-up branch.

    MN2 has K units of MN1, and R is a chain of rppd units from NR to VSS. The PMOS
    mirror feeds MN1 and copies the reference into IREF at a ratio of
    output_units / mirror_units.
    """

    name: str = "bias_gen"
    ratio: int = 4
    resistor: ResistorArray = ResistorArray("r", w=0.5, l=9.55, units=6, connection="series", plus="NR", minus="VSS")
    mirror_units: int = 4
    output_units: int = 1
    start_pull: Unit = Unit("sg13_lv_pmos", w=0.15, l=10.0)
    start_sense: Unit = Unit("sg13_lv_nmos", w=10.0, l=1.0)
    start_kick: Unit = Unit("sg13_lv_nmos", w=0.5, l=2.0)
    has_layout = False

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

    def ports(self) -> tuple[Port, ...]:
        return (Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"), Port("IREF", "output"),
                Port("PB", "output"))

    def devices(self):
        devices = [Mos("MN1", NMOS_UNIT, "NB", "NB", "VSS", "VSS")]
        devices += [Mos(f"MN2_{index}", NMOS_UNIT, "PB", "NB", "NR", "VSS") for index in range(1, self.ratio + 1)]

        devices += self.resistor.devices()

        # PMOS mirror and output
        for prefix, drain, count in (("MP1", "PB", self.mirror_units), ("MP2", "NB", self.mirror_units),
                                     ("MP3", "IREF", self.output_units)):
            devices += [Mos(f"{prefix}_{index}", PMOS_UNIT, drain, "PB", "VDD", "VDD") for index in range(1, count + 1)]

        # start-up: X stays high while NB is dead and pulls PB down
        devices += [Mos("MS1", self.start_pull, "X", "VSS", "VDD", "VDD"),
                    Mos("MS2", self.start_sense, "X", "NB", "VSS", "VSS"),
                    Mos("MS3", self.start_kick, "PB", "X", "VSS", "VSS")]
        return devices
