"""Grids of MIM capacitor units."""

import math
from dataclasses import dataclass

import klayout.db as db

from bakrune import devices, tech, wiring
from bakrune.netlist import Cmim, Port, check_count, check_size
from bakrune.primitives.array import (DUMMY, WIDE_WIDTH, Drawn, Track, check_common_centroid, draw_tracks, parse_pattern,
                                      spread, track_cuts, track_width)
from bakrune.primitives.base import Described, check_name

# skip D, which marks a dummy
LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"
METAL_GAP = 0.3
TRACK_END = 0.3


@dataclass(frozen=True)
class CapSpec:
    """One capacitor of `units` parallel units, with its top plate on TopMetal1 and its bottom plate on Metal5."""

    name: str
    top: str
    bottom: str
    units: int = 1


@dataclass(frozen=True)
class CapArray(Described):
    """MIM units of one size in rows. Pattern letters A, B, C... are the capacitors in order and D is a dummy."""

    name: str
    unit_w: float
    unit_l: float
    capacitors: tuple[CapSpec, ...]
    pattern: str = ""
    columns: int = 2
    common_centroid: bool = False
    dummy_ring: bool = False
    dummy_net: str = "VSS"

    def __post_init__(self):
        check_name("name", self.name)
        check_size("unit_w", self.unit_w, tech.rule("Mim_a"))
        check_size("unit_l", self.unit_l, tech.rule("Mim_a"))
        area = self.unit_w * self.unit_l
        if area < tech.rule("Mim_f") - 1e-9 or area > tech.rule("Mim_g") + 1e-9:
            raise ValueError(f"unit_l: a {self.unit_w} x {self.unit_l} um unit has {area:.6g} um2, outside the kit's "
                             f"{tech.rule('Mim_f')} to {tech.rule('Mim_g')} um2 per MIM")

        # check the capacitors
        if not isinstance(self.capacitors, tuple) or not self.capacitors:
            raise ValueError(f"capacitors: {self.capacitors!r} is not a tuple of CapSpec")
        if len(self.capacitors) > len(LETTERS):
            raise ValueError(f"capacitors: {len(self.capacitors)} capacitors, at most {len(LETTERS)}")
        for spec in self.capacitors:
            if not isinstance(spec, CapSpec):
                raise ValueError(f"capacitors: {spec!r} is not a CapSpec")
            for net in (spec.name, spec.top, spec.bottom):
                check_name("capacitors", net)
            if spec.top == spec.bottom:
                raise ValueError(f"capacitors: both plates of {spec.name} are on {spec.top}")
            check_count("capacitors", spec.units)
        names = [spec.name for spec in self.capacitors]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"capacitors: device name {', '.join(repeated)} is given twice")

        # check the placement
        check_count("columns", self.columns)
        for field_name in ("common_centroid", "dummy_ring"):
            if not isinstance(getattr(self, field_name), bool):
                raise ValueError(f"{field_name}: {getattr(self, field_name)!r} is not True or False")
        check_name("dummy_net", self.dummy_net)
        rows = self.grid()
        if self.common_centroid:
            check_common_centroid("pattern", rows, list(self.letters()))

    def letters(self) -> dict[str, CapSpec]:
        return dict(zip(LETTERS, self.capacitors))

    def grid(self) -> tuple[str, ...]:
        """Return the rows of the pattern, top row first, without the dummy ring."""
        letters = self.letters()
        counts = {letter: spec.units for letter, spec in letters.items()}
        pattern = self.pattern or self.default_pattern(counts, self.columns)
        return parse_pattern("pattern", pattern, set(letters) | {DUMMY}, counts)

    @staticmethod
    def default_pattern(counts: dict[str, int], columns: int) -> str:
        """Fill the units of each capacitor in order into rows of columns units, padding the last row with dummies."""
        letters = "".join(letter * count for letter, count in counts.items())
        if len(letters) % columns:
            letters += DUMMY * (columns - len(letters) % columns)
        return "/".join(letters[start:start + columns] for start in range(0, len(letters), columns))

    def rows(self) -> tuple[str, ...]:
        rows = self.grid()
        if self.dummy_ring:
            edge = DUMMY * (len(rows[0]) + 2)
            rows = (edge,) + tuple(DUMMY + row + DUMMY for row in rows) + (edge,)
        return rows

    def plates(self, letter: str) -> tuple[str, str]:
        spec = self.letters().get(letter)
        return (self.dummy_net, self.dummy_net) if spec is None else (spec.top, spec.bottom)

    def devices(self) -> list[Cmim]:
        letters = self.letters()
        counts: dict[str, int] = {}
        result = []
        for row in self.rows():
            for letter in row:
                counts[letter] = counts.get(letter, 0) + 1
                top, bottom = self.plates(letter)
                prefix = f"{self.name}_dummy" if letter == DUMMY else f"{letters[letter].name}_"
                result.append(Cmim(f"{prefix}{counts[letter]}", self.unit_w, self.unit_l, top, bottom))
        return result

    def ports(self) -> tuple[Port, ...]:
        nets = [net for spec in self.capacitors for net in (spec.top, spec.bottom)]
        if any(DUMMY in row for row in self.rows()):
            nets.append(self.dummy_net)
        unique = list(dict.fromkeys(nets))
        return tuple(Port(net, "inout", "ground" if net == self.dummy_net else "analog") for net in unique)

    def place(self, cell: db.Cell, x0: float, y0: float, wide=(), layer: str = "Metal2") -> Drawn:
        """Draw the grid with its lower left corner at (x0, y0) and return its tracks.

        The tracks run on layer, Metal2 or, for a grid over other arrays, Metal3. Nets in
        wide get wide straps and two cuts per via.
        """
        if layer not in ("Metal2", "Metal3"):
            raise ValueError(f"layer: {layer!r} is not Metal2 or Metal3")
        layout = cell.layout()
        w, l = self.unit_w, self.unit_l
        unit = devices.pcell(layout, "cmim", {"w": devices.um(w), "l": devices.um(l)})
        bottom_plate = layer_box(unit, "Metal5")
        top_plate = widened(layer_box(unit, "TopMetal1"), tech.rule("TM1_a"))

        # size the stacks, from the lower left corner of MIM
        island = devices.pad_side("Metal5", tech.rule("TV1_a") + 2 * tech.rule("TV1_c"))
        strap = devices.pad_side("Metal5", tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
        pad = devices.pad_side(layer, tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
        stub = tech.rule("TM1_a")

        # widen every stack of a grid that carries a wide net
        if any(net in wide for spec in self.capacitors for net in (spec.top, spec.bottom)):
            pair_span = devices.cut_pitch("TopVia1") + tech.rule("TV1_a")
            island = max(WIDE_WIDTH, devices.pad_side("Metal5", pair_span + 2 * tech.rule("TV1_c")))
            strap = WIDE_WIDTH
            stub = max(WIDE_WIDTH, devices.pad_side("TopMetal1", pair_span + 2 * tech.rule("TV1_d")))
        first_y = bottom_plate.bottom - METAL_GAP - island / 2
        stub_bottom = first_y - tech.rule("TV1_a") / 2 - tech.rule("TV1_d")

        # Keep the TopMetal1 stub within the width of the top plate, because a stub that
        # sticks out past one side of the plate leaves a corner narrower than TM1.a.
        grid = tech.rule("grid")
        split = island / 2 + METAL_GAP + strap / 2
        wanted = grid * round((top_plate.left + top_plate.right - split) / 2 / grid)
        top_x = min(max(wanted, top_plate.left + stub / 2), top_plate.right - stub / 2)
        bottom_x = top_x + split
        if bottom_x + strap / 2 > bottom_plate.right:
            bottom_x = top_x - split

        # set the pitch from the space rules of every layer
        metal5_left = min(bottom_plate.left, top_x - island / 2, bottom_x - strap / 2)
        metal5_right = max(bottom_plate.right, top_x + island / 2, bottom_x + strap / 2)
        pitch_x = snap_up(max(metal5_right - metal5_left + tech.rule("Mn_f"),
                              w + tech.rule("Mim_b"),
                              top_plate.width() + tech.rule("TM1_b"),
                              top_plate.right + tech.rule("Mim_e"),
                              w - top_plate.left + tech.rule("Mim_e")))
        left = min(metal5_left, top_plate.left, 0.0)
        right = max(metal5_right, top_plate.right, w)
        over_top = max(bottom_plate.top, top_plate.top, l) - l
        edge = tech.rule("TM1_b") / 2

        rows = self.rows()
        drawn = Drawn()
        placements = []
        mim_top = None

        # stack the rows bottom up, so that the first pattern row is on top
        for row in reversed(rows):
            top_nets = [self.plates(letter)[0] for letter in row]
            nets = list(dict.fromkeys(top_nets + [self.plates(letter)[1] for letter in row]))
            offsets, _ = spread(nets, first_y, wide, direction=-1)
            lowest_metal5 = min([offsets[net] - island / 2 for net in top_nets]
                                + [offsets[self.plates(letter)[1]] - strap / 2 for letter in row])
            lowest = min(lowest_metal5, stub_bottom,
                         min(offsets[net] - max(pad, track_width(net, wide)) / 2 for net in nets))

            # clear the row below
            if mim_top is None:
                mim_bottom = y0 + edge - lowest
            else:
                mim_bottom = mim_top + max(bottom_plate.top - l + METAL_GAP - lowest_metal5,
                                           top_plate.top - l + tech.rule("TM1_b") - stub_bottom,
                                           tech.rule("Mim_e") - stub_bottom)
            mim_bottom = snap_up(mim_bottom)
            mim_top = mim_bottom + l
            placements.append((row, mim_bottom, offsets))

        for row, mim_bottom, offsets in placements:
            spans: dict[str, list[float]] = {}
            for column, letter in enumerate(row):
                x = x0 + edge - left + column * pitch_x
                top_net, bottom_net = self.plates(letter)
                cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(mim_bottom))))
                devices.rect(cell, "TopMetal1", devices.box(x + top_plate.left, mim_bottom + top_plate.bottom,
                                                            x + top_plate.right, mim_bottom + top_plate.top))

                # take the top plate past the bottom plate and down
                stack_x, track_y = x + top_x, mim_bottom + offsets[top_net]
                via_y = mim_bottom + first_y
                devices.rect(cell, "TopMetal1", devices.box(stack_x - stub / 2, mim_bottom + stub_bottom,
                                                            stack_x + stub / 2, mim_bottom + top_plate.center().y))
                size = tech.rule("TV1_a")
                cuts = track_cuts(top_net, wide)
                for position in range(cuts):
                    offset = (position - (cuts - 1) / 2) * devices.cut_pitch("TopVia1")
                    devices.rect(cell, "TopVia1", devices.centred(stack_x + offset, via_y, size, size))
                devices.rect(cell, "Metal5", devices.box(stack_x - island / 2, track_y - island / 2,
                                                         stack_x + island / 2, via_y + island / 2))
                devices.via_stack(cell, layer, "Metal5", stack_x, track_y, *stack_grid(top_net, wide, island))
                spans.setdefault(top_net, []).append(stack_x)

                # take the bottom plate down
                stack_x, track_y = x + bottom_x, mim_bottom + offsets[bottom_net]
                devices.rect(cell, "Metal5", devices.box(stack_x - strap / 2, track_y,
                                                         stack_x + strap / 2, mim_bottom))
                devices.via_stack(cell, layer, "Metal5", stack_x, track_y, *stack_grid(bottom_net, wide, strap))
                spans.setdefault(bottom_net, []).append(stack_x)

            for net, offset in offsets.items():
                drawn.tracks.append(Track(net, mim_bottom + offset, x0, max(spans[net]) + TRACK_END,
                                          track_width(net, wide)))

        # draw the tracks
        cell.flatten(1, True)
        draw_tracks(cell, drawn.tracks, layer)
        width = 2 * edge + (len(rows[0]) - 1) * pitch_x + right - left
        drawn.outline = db.DBox(x0, y0, x0 + width, mim_top + over_top + edge)
        return drawn

    def draw(self, cell: db.Cell) -> None:
        drawn = self.place(cell, 0, 0)
        wiring.trunks(cell, drawn.tracks, self.ports(), 0)


def stack_grid(net: str, wide, metal5: float) -> tuple[int, int]:
    """Return the cuts and rows of a plate's stack down to its track.

    A wide net's stack is a grid as wide as its Metal5 and as tall as its track, within the
    rows that Vn.b1 leaves at Vn.b, because each cut of Via3 and Via4 is 9 ohm in Magic's
    extraction. Other nets keep one cut.
    """
    if net not in wide:
        return track_cuts(net, wide), 1
    return devices.cut_grid("Via4", metal5, track_width(net, wide))


def layer_box(cell: db.Cell, name: str) -> db.DBox:
    layout = cell.layout()
    index = layout.layer(*tech.layer(name))
    found = db.Region(cell.begin_shapes_rec(index)).bbox()
    if found.empty():
        raise RuntimeError(f"the kit's {cell.name} has no {name} shape")
    return db.DBox(found.left * tech.DBU, found.bottom * tech.DBU, found.right * tech.DBU, found.top * tech.DBU)


# The kit draws a 1.26 um top plate on units under 2.4 um, which is narrower than TM1.a allows.
def widened(plate: db.DBox, least: float) -> db.DBox:
    """Return plate grown about its centre to at least least um in both directions."""
    grid = tech.rule("grid")
    grow_x, grow_y = (math.ceil(max(0.0, least - side) / 2 / grid - 1e-9) * grid
                      for side in (plate.width(), plate.height()))
    return db.DBox(plate.left - grow_x, plate.bottom - grow_y, plate.right + grow_x, plate.top + grow_y)


def snap_up(value: float) -> float:
    return tech.to_dbu(value) * tech.DBU
