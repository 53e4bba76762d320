"""Two-pole gm-C filter of Miller followers."""

from dataclasses import dataclass, field

from bakrune.netlist import Mos, Port, Unit, check_count, check_unique
from bakrune.primitives import CapArray, CapSpec, ResistorArray
from bakrune.primitives.base import Described, check_name, check_type

PAIR_UNIT = Unit("sg13_lv_pmos", w=10.0, l=8.0)
MIRROR_UNIT = Unit("sg13_lv_nmos", w=1.0, l=10.0)
DRIVER_UNIT = Unit("sg13_lv_nmos", w=8.0, l=2.5)
SOURCE_UNIT = Unit("sg13_lv_pmos", w=1.0, l=4.0)
OUTPUT_UNIT = Unit("sg13_lv_pmos", w=4.0, l=4.0)
MILLER_SIDE = 18.25


@dataclass(frozen=True)
class Section:
    """A unity-gain Miller follower whose Miller capacitor is its filter capacitor and its only compensation.

    The PMOS pair in weak inversion (gm1) drives an NMOS mirror of long series stacks,
    and the second stage is an NMOS driver on a PMOS source. The section's pole is gm1 / C.
    """

    name: str
    pair: Unit = PAIR_UNIT
    mirror: Unit = MIRROR_UNIT
    driver: Unit = DRIVER_UNIT
    tail_units: int = 2
    pair_units: int = 2
    mirror_series: int = 2
    source_units: int = 4
    driver_units: int = 2
    capacitor_units: int = 4

    def __post_init__(self):
        check_name("name", self.name)
        for field_name in ("pair", "mirror", "driver"):
            check_type(field_name, getattr(self, field_name), Unit)
        for field_name in ("tail_units", "pair_units", "mirror_series", "source_units", "driver_units",
                           "capacitor_units"):
            check_count(field_name, getattr(self, field_name))

    def miller(self, first: str, output: str) -> CapArray:
        return CapArray(f"c{self.name.lower()}", MILLER_SIDE, MILLER_SIDE,
                        (CapSpec(f"C{self.name}", first, output, self.capacitor_units),))

    def devices(self, signal_in: str, signal_out: str) -> list:
        prefix = self.name
        tail, diode, first = f"{prefix}_T", f"{prefix}_Y", f"{prefix}_X"
        devices = [Mos(f"MT{prefix}_{index}", SOURCE_UNIT, tail, "PB", "VDD", "VDD")
                   for index in range(1, self.tail_units + 1)]
        for index in range(1, self.pair_units + 1):
            devices += [Mos(f"MA{prefix}_{index}", self.pair, first, signal_in, tail, "VDD"),
                        Mos(f"MB{prefix}_{index}", self.pair, diode, signal_out, tail, "VDD")]

        # mirror devices as series stacks, because the offset they add falls with their length
        for device, top in (("MD", diode), ("MM", first)):
            nodes = [top] + [f"{top}{index}" for index in range(1, self.mirror_series)] + ["VSS"]
            devices += [Mos(f"{device}{prefix}_{index + 1}", self.mirror, nodes[index], diode, nodes[index + 1], "VSS")
                        for index in range(self.mirror_series)]
        devices += [Mos(f"MN{prefix}_{index}", self.driver, signal_out, first, "VSS", "VSS")
                    for index in range(1, self.driver_units + 1)]
        devices += [Mos(f"MP{prefix}_{index}", OUTPUT_UNIT, signal_out, "PB", "VDD", "VDD")
                    for index in range(1, self.source_units + 1)]
        return devices + self.miller(first, signal_out).devices()


@dataclass(frozen=True)
class GmcFilter(Described):
    """Two identical chains of two sections, OP to OUTP and ON to OUTN, biased from PB.

    Each chain starts with a 20 kohm rppd resistor, which with the first pair's gate
    capacitance keeps the 2.4 GHz ripple at OP and ON from feeding through the pairs'
    gate capacitances to the outputs.
    """

    name: str = "gmc_filter"
    input_p: ResistorArray = ResistorArray("rinp", w=0.5, l=9.55, units=4, connection="series", plus="OP", minus="INP")
    input_n: ResistorArray = ResistorArray("rinn", w=0.5, l=9.55, units=4, connection="series", plus="ON", minus="INN")
    sections: tuple[Section, ...] = field(default_factory=lambda: (Section("P1"), Section("P2"),
                                                                   Section("N1"), Section("N2")))
    has_layout = False

    def __post_init__(self):
        check_name("name", self.name)
        for field_name, ends in (("input_p", ("OP", "INP")), ("input_n", ("ON", "INN"))):
            resistor = getattr(self, field_name)
            check_type(field_name, resistor, ResistorArray)
            if (resistor.plus, resistor.minus) != ends:
                raise ValueError(f"{field_name}: runs from {resistor.plus} to {resistor.minus}, not {ends[0]} to {ends[1]}")
        if not isinstance(self.sections, tuple) or len(self.sections) != 4:
            raise ValueError(f"sections: {self.sections!r} is not a tuple of four sections")
        for section in self.sections:
            check_type("sections", section, Section)
        check_unique("sections", [section.name for section in self.sections])

    def ports(self) -> tuple[Port, ...]:
        return (Port("OP", "input"), Port("ON", "input"), Port("OUTP", "output"), Port("OUTN", "output"),
                Port("PB", "input"), Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"))

    def devices(self):
        first_p, second_p, first_n, second_n = self.sections
        return (self.input_p.devices() + first_p.devices("INP", "MIDP") + second_p.devices("MIDP", "OUTP")
                + self.input_n.devices() + first_n.devices("INN", "MIDN") + second_n.devices("MIDN", "OUTN"))
