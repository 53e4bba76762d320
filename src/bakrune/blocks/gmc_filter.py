"""Two-pole gm-C filter of Miller followers."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices as drawing
from bakrune import tech
from bakrune.floorplan import Floorplan, Row
from bakrune.netlist import Port, Unit, check_count, check_unique
from bakrune.primitives import CapArray, CapSpec, ResistorArray, Terminals, UnitArray
from bakrune.primitives.array import DUMMY, check_common_centroid
from bakrune.primitives.base import Described, check_name, check_type

PAIR_UNIT = Unit("sg13_lv_pmos", w=10.0, l=4.0)
MIRROR_UNIT = Unit("sg13_lv_nmos", w=1.0, l=7.5)
DRIVER = Unit("sg13_lv_nmos", w=16.0, l=2.5, fingers=2)
TAIL = Unit("sg13_lv_pmos", w=4.0, l=4.0, fingers=4)
SOURCE = Unit("sg13_lv_pmos", w=24.0, l=4.0, fingers=6)
MILLER_SIDE = 18.25
HALF_GAP = 1.0
MIRROR_LETTERS = "ABCEFGHJKLMNPQRSTUVWXYZ"


@dataclass(frozen=True)
class Section:
    """A unity-gain Miller follower whose Miller capacitor is its filter capacitor and its only compensation.

    The PMOS pair in weak inversion (gm1) drives an NMOS mirror of long series stacks,
    and the second stage is an NMOS driver on a PMOS source. The section's pole is gm1 / C.
    """

    name: str
    pair: Unit = PAIR_UNIT
    mirror: Unit = MIRROR_UNIT
    driver: Unit = DRIVER
    tail: Unit = TAIL
    source: Unit = SOURCE
    pair_units: int = 2
    mirror_series: int = 2
    capacitor_units: int = 4

    def __post_init__(self):
        check_name("name", self.name)
        for field_name in ("pair", "mirror", "driver", "tail", "source"):
            check_type(field_name, getattr(self, field_name), Unit)
        for field_name in ("pair_units", "mirror_series", "capacitor_units"):
            check_count(field_name, getattr(self, field_name))

        # the pair and the mirror stacks are drawn common-centroid
        for field_name in ("pair_units", "mirror_series"):
            if getattr(self, field_name) % 2:
                raise ValueError(f"{field_name}: {getattr(self, field_name)} is odd, so it has no common-centroid rows")
        self.check_patterns()

    def miller(self, first: str, output: str) -> CapArray:
        return CapArray(f"c{self.name.lower()}", MILLER_SIDE, MILLER_SIDE,
                        (CapSpec(f"C{self.name}", first, output, self.capacitor_units),))

    def arrays(self, signal_in: str, signal_out: str) -> dict[str, UnitArray]:
        """Return the section's transistor arrays; the pair and the mirror have dummies at their row ends."""
        prefix = self.name
        tail, diode, first = f"{prefix}_T", f"{prefix}_Y", f"{prefix}_X"

        # The driver and the current sources match nothing across the chains, so each is one
        # device of several fingers, without dummies.
        def alone(name, unit, terminals, bulk):
            return UnitArray(f"{prefix.lower()}_{name}", unit, ("A",), (("A", terminals),), bulk, bulk)

        # the pair in one row, AB... BA...
        half = self.pair_units // 2
        pair_rows = (DUMMY + "AB" * half + "BA" * half + DUMMY,)
        pair = UnitArray(f"{prefix.lower()}_pair", self.pair, pair_rows,
                         (("A", Terminals(f"MA{prefix}", first, signal_in, tail)),
                          ("B", Terminals(f"MB{prefix}", diode, signal_out, tail))), "VDD", "VDD")

        # mirror devices as series stacks, because the offset they add falls with their length
        terminals, rows = [], []
        letters = iter(MIRROR_LETTERS)
        for index in range(self.mirror_series):
            row = []
            for device, top in (("MD", diode), ("MM", first)):
                nodes = [top] + [f"{top}{step}" for step in range(1, self.mirror_series)] + ["VSS"]
                letter = next(letters)
                terminals.append((letter, Terminals(f"{device}{prefix}_{index + 1}", nodes[index], diode,
                                                    nodes[index + 1])))
                row.append(letter)
            rows.append(DUMMY + "".join(row if index % 2 == 0 else reversed(row)) + DUMMY)
        mirror = UnitArray(f"{prefix.lower()}_mirror", self.mirror, tuple(rows), tuple(terminals), "VSS", "VSS")

        return {
            "mirror": mirror,
            "driver": alone("driver", self.driver, Terminals(f"MN{prefix}", signal_out, first, "VSS"), "VSS"),
            "tail": alone("tail", self.tail, Terminals(f"MT{prefix}", tail, "PB", "VDD"), "VDD"),
            "source": alone("source", self.source, Terminals(f"MP{prefix}", signal_out, "PB", "VDD"), "VDD"),
            "pair": pair,
        }

    def parts(self, signal_in: str, signal_out: str) -> dict:
        """Return the arrays of the section by role, and its Miller capacitor as miller."""
        parts = dict(self.arrays(signal_in, signal_out))
        parts["miller"] = self.miller(f"{self.name}_X", signal_out)
        return parts

    def check_patterns(self) -> None:
        arrays = self.arrays("IN", "OUT")
        pair = tuple(row.strip(DUMMY) for row in arrays["pair"].rows)
        check_common_centroid("pair_units", pair, ["A", "B"])

        # each stack as a whole: MD units become d and MM units m
        names = {letter: terminals.name[:2] for letter, terminals in arrays["mirror"].terminals}
        stacks = tuple("".join({"MD": "d", "MM": "m"}[names[letter]] for letter in row.strip(DUMMY))
                       for row in arrays["mirror"].rows)
        check_common_centroid("mirror_series", stacks, ["d", "m"])

    def devices(self, signal_in: str, signal_out: str) -> list:
        return [device for part in self.parts(signal_in, signal_out).values() for device in part.devices()]

    def levels(self, parts: dict, side: str, resistor: ResistorArray | None = None) -> list:
        """Return the floorplan levels of the section bottom up, every array leaving on side.

        The mirror and the pair are at the bottom. The first section of a chain, given its
        input resistor, has the source above them and on top a row of the tail, the driver
        and the resistor nearest the channel, so that the resistor's ends, 10 kohm apart, never
        run side by side over another array. The second section has a row of the driver and
        the tail nearest the channel above the pair, and the source on top. The two orders
        keep the tracks of the two columns apart where they meet in the channel.
        """
        def single(name):
            return (parts[name], None) if side == "left" else (None, parts[name])

        def row(*arrays):
            return Row(arrays if side == "right" else arrays[::-1], side)

        if resistor is None:
            return [single("mirror"), single("pair"), row(parts["driver"], parts["tail"]), single("source")]
        return [single("mirror"), single("pair"), single("source"), row(parts["tail"], parts["driver"], resistor)]


@dataclass(frozen=True)
class GmcFilter(Described):
    """Two identical chains of two sections, OP to OUTP and ON to OUTN, biased from PB.

    Each chain starts with a 10 kohm rppd resistor, which with the first pair's gate
    capacitance keeps the 2.4 GHz ripple at OP and ON from feeding through the pairs'
    gate capacitances to the outputs.
    """

    name: str = "gmc_filter"
    input_p: ResistorArray = ResistorArray("rinp", w=0.5, l=9.55, units=2, connection="series", plus="OP", minus="INP")
    input_n: ResistorArray = ResistorArray("rinn", w=0.5, l=9.55, units=2, connection="series", plus="ON", minus="INN")
    sections: tuple[Section, ...] = field(default_factory=lambda: (Section("P1"), Section("P2"),
                                                                   Section("N1"), Section("N2")))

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

    def half(self, chain: str) -> tuple:
        """Return the ports, input resistor and the two sections with their nets of one chain."""
        first_p, second_p, first_n, second_n = self.sections
        if chain == "P":
            return (("OP", "OUTP"), self.input_p, (first_p, "INP", "MIDP"), (second_p, "MIDP", "OUTP"))
        return (("ON", "OUTN"), self.input_n, (first_n, "INN", "MIDN"), (second_n, "MIDN", "OUTN"))

    def draw(self, cell: db.Cell) -> None:
        # draw the OUTP chain, and the OUTN chain as its mirror image, each on its own floorplan
        layout = cell.layout()
        halves = []
        for chain in ("P", "N"):
            (signal_in, signal_out), resistor, first, second = self.half(chain)
            ports = (Port(signal_in, "input"), Port(signal_out, "output"), Port("PB", "input"),
                     Port("VDD", "inout", "power"), Port("VSS", "inout", "ground"))
            plan = Floorplan(ports)
            for (section, section_in, section_out), side, given in ((first, "right", resistor),
                                                                     (second, "left", None)):
                parts = section.parts(section_in, section_out)
                cover = parts.get("miller")
                plan.column(*section.levels(parts, side, given), cover=cover, cover_side=side,
                            plate=cover is not None)
            for net in ("VSS", "VDD", "PB"):
                plan.bus(net)
            half = layout.create_cell(f"{cell.name}__{chain.lower()}")
            outline = plan.draw(half)
            halves.append((half, outline, plan.buses))

        # put the OUTN chain mirrored, HALF_GAP right of the OUTP chain
        (left, outline, buses), (right, right_outline, _) = halves
        width = outline.right
        cell.insert(db.CellInstArray(left.cell_index(), db.Trans()))
        axis = tech.to_dbu(width + HALF_GAP + right_outline.right)
        cell.insert(db.CellInstArray(right.cell_index(), db.Trans(db.Trans.M90, axis, 0)))
        for bus in buses:
            drawing.rect(cell, "Metal4", drawing.box(width - 1.0, bus.y - bus.width / 2, width + HALF_GAP + 1.0,
                                                     bus.y + bus.width / 2))
