"""A current mirror of one reference and several outputs."""

from dataclasses import dataclass

import klayout.db as db

from bakrune.netlist import Port, Unit, check_count
from bakrune.primitives.array import DUMMY, Terminals, UnitArray, bulk_use, check_common_centroid, parse_pattern
from bakrune.primitives.base import Described, check_name, check_type
from bakrune import wiring

OUTPUT_LETTERS = "ABCEFGHJKLMNPQSTUVWXYZ"


@dataclass(frozen=True)
class Output:
    name: str
    drain: str
    ratio: int = 1


@dataclass(frozen=True)
class Mirror(Described):
    """Reference R is diode-connected on `gate`; output k has ratio times its units.

    In `pattern`, R marks a reference unit and A, B, C... the outputs in order.
    """

    name: str
    unit: Unit
    reference: str
    gate: str
    outputs: tuple[Output, ...]
    source: str = "VSS"
    reference_units: int = 1
    pattern: str = ""
    bulk: str = "VSS"
    dummies: bool = True
    guard_ring: bool = True

    def __post_init__(self):
        check_name("name", self.name)
        check_name("reference", self.reference)
        for field_name in ("gate", "source", "bulk"):
            check_name(field_name, getattr(self, field_name))
        check_type("unit", self.unit, Unit)
        if not self.outputs or len(self.outputs) > len(OUTPUT_LETTERS):
            raise ValueError(f"outputs: {len(self.outputs)} outputs, not 1 to {len(OUTPUT_LETTERS)}")
        for output in self.outputs:
            if not isinstance(output, Output):
                raise ValueError(f"outputs: {output!r} is not an Output")
            check_name("outputs", output.name)
            check_name("outputs", output.drain)
            if not isinstance(output.ratio, int) or isinstance(output.ratio, bool) or output.ratio < 1:
                raise ValueError(f"outputs: the ratio of {output.name} is {output.ratio!r}, not a positive integer")
        names = [self.reference] + [output.name for output in self.outputs]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"outputs: device name {', '.join(repeated)} is given twice")
        check_count("reference_units", self.reference_units)
        rows = self.rows()
        check_common_centroid("pattern", rows, list(self.counts()))

    def counts(self) -> dict[str, int]:
        counts = {"R": self.reference_units}
        for letter, output in zip(OUTPUT_LETTERS, self.outputs):
            counts[letter] = output.ratio * self.reference_units
        return counts

    def rows(self) -> tuple[str, ...]:
        counts = self.counts()
        pattern = self.pattern or self.default_pattern(counts)
        return parse_pattern("pattern", pattern, set(counts), counts)

    @staticmethod
    def default_pattern(counts: dict[str, int]) -> str:
        """One row, mirrored about its middle; at most one device may have an odd count."""
        odd = [letter for letter, count in counts.items() if count % 2]
        if len(odd) > 1:
            raise ValueError(f"pattern: {', '.join(odd)} have odd unit counts, so give a pattern")
        half = []
        remaining = {letter: count // 2 for letter, count in counts.items()}
        while any(remaining.values()):
            for letter in counts:
                if remaining[letter]:
                    half.append(letter)
                    remaining[letter] -= 1
        middle = odd[0] if odd else ""
        return "".join(half) + middle + "".join(reversed(half))

    def array(self) -> UnitArray:
        terminals = [("R", Terminals(self.reference, self.gate, self.gate, self.source))]
        for letter, output in zip(OUTPUT_LETTERS, self.outputs):
            terminals.append((letter, Terminals(output.name, output.drain, self.gate, self.source)))
        rows = self.rows()
        if self.dummies:
            rows = tuple(DUMMY + row + DUMMY for row in rows)
        return UnitArray(self.name, self.unit, rows, tuple(terminals), self.bulk, self.bulk, self.guard_ring)

    def ports(self) -> tuple[Port, ...]:
        nets = [self.gate] + [output.drain for output in self.outputs] + [self.source, self.bulk]
        unique = list(dict.fromkeys(nets))
        return tuple(Port(net, "inout", bulk_use(self.unit) if net == self.bulk else "analog") for net in unique)

    def devices(self):
        return self.array().devices()

    def draw(self, cell: db.Cell) -> None:
        drawn = self.array().place(cell, 0, 0)
        wiring.trunks(cell, drawn.tracks, self.ports(), 0)
