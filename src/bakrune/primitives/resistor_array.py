"""Rows of poly resistor units in series or in parallel."""

from dataclasses import dataclass

import klayout.db as db

from bakrune import devices, tech, wiring
from bakrune.netlist import Port, Rppd, check_count, check_size
from bakrune.primitives.array import CLEARANCE, WIDE_WIDTH, Drawn, Track, draw_tracks, spread, track_cuts, track_width
from bakrune.primitives.base import Described, check_name
from bakrune.primitives.guard_ring import GuardRing

CONNECTIONS = ("series", "parallel")
MAX_LENGTH = 50.0
STUB_WIDTH = 0.29
TRACK_END = 0.3


@dataclass(frozen=True)
class ResistorArray(Described):
    """Units of the kit's rppd side by side, strapped at alternate ends in series or joined at both ends in parallel."""

    name: str
    w: float
    l: float
    units: int
    connection: str
    plus: str
    minus: str
    bulk: str = "VSS"
    dummies: bool = True

    def __post_init__(self):
        check_name("name", self.name)
        check_size("w", self.w, tech.rule("Rppd_a"))
        check_size("l", self.l, tech.rule("Rppd_e"), MAX_LENGTH)
        check_count("units", self.units)
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection: {self.connection!r} is not one of {CONNECTIONS}")
        for field_name in ("plus", "minus", "bulk"):
            check_name(field_name, getattr(self, field_name))
        if self.plus == self.minus:
            raise ValueError(f"minus: {self.minus} is also the plus net")
        if not isinstance(self.dummies, bool):
            raise ValueError(f"dummies: {self.dummies!r} is not True or False")

    def nodes(self) -> list[str]:
        """Return the net at each end of every unit, left to right, plus first."""
        if self.connection == "parallel":
            return [self.plus, self.minus]
        return [self.plus] + [f"{self.name}_n{index}" for index in range(1, self.units)] + [self.minus]

    def devices(self) -> list[Rppd]:
        nodes = self.nodes()
        result = []
        if self.dummies:
            result.append(Rppd(f"{self.name}_dummy1", self.w, self.l, self.bulk, self.bulk, self.bulk))
        for index in range(self.units):
            if self.connection == "parallel":
                plus, minus = nodes
            else:
                plus, minus = nodes[index], nodes[index + 1]
            result.append(Rppd(f"{self.name}_{index + 1}", self.w, self.l, plus, minus, self.bulk))
        if self.dummies:
            result.append(Rppd(f"{self.name}_dummy2", self.w, self.l, self.bulk, self.bulk, self.bulk))
        return result

    def ports(self) -> tuple[Port, ...]:
        unique = list(dict.fromkeys((self.plus, self.minus, self.bulk)))
        return tuple(Port(net, "inout", "ground" if net == self.bulk else "analog") for net in unique)

    def minus_below(self) -> bool:
        """Tell whether the minus end is the lower head of its unit."""
        return self.connection == "series" and self.units % 2 == 0

    def place(self, cell: db.Cell, x0: float, y0: float, wide=()) -> Drawn:
        """Draw the row in its ptap ring with its outline's lower left corner at (x0, y0) and return its tracks.

        The ends on nets in wide get straps as wide as their heads and a row of cuts across them.
        """
        layout = cell.layout()
        unit = devices.pcell(layout, "rppd", {"w": devices.um(self.w), "l": devices.um(self.l), "b": 0})
        extent = box_um(unit.bbox())
        heads = sorted(db.Region(unit.begin_shapes_rec(layout.layer(*tech.layer("Metal1")))).each(),
                       key=lambda polygon: polygon.bbox().bottom)
        if len(heads) != 2:
            raise RuntimeError(f"the kit's rppd has {len(heads)} Metal1 heads, not 2")
        lower_head, upper_head = (box_um(polygon.bbox()) for polygon in heads)
        ring = GuardRing(net=self.bulk, kind="ptap")
        inset = ring.width + CLEARANCE
        pitch_x = extent.width() + tech.rule("Sal_b")

        # keep the ring's implant inside the outline
        margin = devices.tap_margin(ring.kind)
        left, bottom = x0 + margin, y0 + margin

        # place the tracks below and above the row
        below = list(dict.fromkeys([self.bulk, self.plus] + ([self.minus] if self.minus_below() else [])))
        above = [] if self.minus_below() else [self.minus]
        below_y, below_last = spread(below, bottom + inset, wide)
        body_y = below_last + CLEARANCE - extent.bottom
        above_base = body_y + extent.top + CLEARANCE
        above_y, above_last = spread(above, above_base, wide)
        top = (above_last if above else body_y + extent.top) + inset

        # put a dummy at each end
        dummy = [None] if self.dummies else []
        columns = dummy + list(range(self.units)) + dummy
        width = 2 * inset + extent.width() + (len(columns) - 1) * pitch_x

        # draw the ring and tie it to the bulk track
        inner = devices.box(left + ring.width, bottom + ring.width, left + width - ring.width, top - ring.width)
        ring.draw(cell, inner)
        spans: dict[float, list[float]] = {below_y[self.bulk]: [left + ring.width / 2]}
        devices.via_stack(cell, "Metal1", "Metal2", left + ring.width / 2, below_y[self.bulk])

        for column, index in enumerate(columns):
            x = left + inset - extent.left + column * pitch_x
            cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(body_y))))
            lower = lower_head.moved(x, body_y)
            upper = upper_head.moved(x, body_y)

            # tie the dummy heads to the ring
            if index is None:
                ring_x = left + ring.width / 2 if column == 0 else left + width - ring.width / 2
                for head in (lower, upper):
                    devices.rect(cell, "Metal1", devices.box(ring_x, head.bottom, head.center().x, head.top))
                continue

            # strap neighbours at alternate ends
            if self.connection == "series" and index + 1 < self.units:
                head = upper if index % 2 == 0 else lower
                devices.rect(cell, "Metal1", devices.box(head.left, head.bottom, head.right + pitch_x, head.top))

            # bring the array ends to their tracks
            ends = []
            if self.connection == "parallel" or index == 0:
                ends.append((lower, self.plus, below_y[self.plus]))
            if self.connection == "parallel" or index == self.units - 1:
                ends.append((lower, self.minus, below_y[self.minus]) if self.minus_below()
                            else (upper, self.minus, above_y[self.minus]))
            for head, net, track_y in ends:
                centre = head.center().x

                # A parallel array is a low resistance, so its heads get full straps and rows of cuts.
                full = net in wide or self.connection == "parallel"
                stub = min(max(STUB_WIDTH, head.width()), WIDE_WIDTH) if full else STUB_WIDTH
                cuts, rows = track_cuts(net, wide), 1
                if full:
                    # a grid as wide as the strap, at three rows at most, where V1.b1 would widen the spacing
                    grid_cuts, rows = devices.cut_grid("Via1", stub, track_width(net, wide))
                    cuts = max(cuts, grid_cuts)
                pads = devices.via_stack(cell, "Metal1", "Metal2", centre, track_y, cuts, rows)
                devices.rect(cell, "Metal1", devices.box(centre - stub / 2, track_y - pads["Metal1"] / 2,
                                                         centre + stub / 2, head.center().y))
                spans.setdefault(track_y, []).append(centre)

        # draw the tracks
        cell.flatten(1, True)
        drawn = Drawn()
        for net, track_y in list(below_y.items()) + list(above_y.items()):
            drawn.tracks.append(Track(net, track_y, x0, max(spans[track_y]) + TRACK_END, track_width(net, wide)))
        draw_tracks(cell, drawn.tracks)
        drawn.outline = db.DBox(x0, y0, left + width + margin, top + margin)
        return drawn

    def draw(self, cell: db.Cell) -> None:
        drawn = self.place(cell, 0, 0)
        wiring.trunks(cell, drawn.tracks, self.ports(), 0)


def box_um(b: db.Box) -> db.DBox:
    return db.DBox(b.left * tech.DBU, b.bottom * tech.DBU, b.right * tech.DBU, b.top * tech.DBU)
