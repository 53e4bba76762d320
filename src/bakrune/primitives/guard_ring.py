"""Closed tap rings."""

from dataclasses import dataclass

import klayout.db as db

from bakrune import devices, tech
from bakrune.netlist import Port, check_size
from bakrune.primitives.base import Described, check_name

KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class GuardRing(Described):
    """A ptap ring around NMOS or an ntap ring in n-well around PMOS, tied to net."""

    net: str
    kind: str = "ptap"
    width: float = 0.36
    inner_width: float = 5.0
    inner_height: float = 5.0
    name: str = "guard_ring"

    def __post_init__(self):
        check_name("name", self.name)
        check_name("net", self.net)
        if self.kind not in KINDS:
            raise ValueError(f"kind: {self.kind!r} is not one of {KINDS}")
        check_size("width", self.width, 2 * tech.rule("Cnt_c") + tech.rule("Cnt_a"))
        check_size("inner_width", self.inner_width, 1.0)
        check_size("inner_height", self.inner_height, 1.0)

    def ports(self) -> tuple[Port, ...]:
        return (Port(self.net, "inout", "ground" if self.kind == "ptap" else "power"),)

    def devices(self) -> list:
        return []

    def draw(self, cell: db.Cell, inner: db.Box | None = None) -> db.Box:
        if inner is None:
            inner = devices.box(0, 0, self.inner_width, self.inner_height)
            outer = devices.tap_ring(cell, inner, self.width, self.kind)
            side = devices.box(outer.left * tech.DBU, outer.bottom * tech.DBU,
                               outer.left * tech.DBU + self.width, outer.top * tech.DBU)
            devices.label(cell, "Metal1", self.net, side)
            return outer
        return devices.tap_ring(cell, inner, self.width, self.kind)
