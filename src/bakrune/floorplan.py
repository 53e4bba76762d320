"""Arrays in columns, trunks in channels and buses over them."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices, tech
from bakrune.netlist import Port
from bakrune.primitives.base import check_name
from bakrune.primitives.array import WIDE_WIDTH, Drawn, Track, outline_gap, track_cuts
from bakrune.primitives.cap_array import CapArray

TRUNK_WIDTH = 0.3
TRUNK_SPACE = 0.5
MIN_TRUNK = 1.0
CHANNEL_EDGE = 0.6
DROP = 1.2
BUS_WIDTH = 2.0
BUS_STEP = 0.1
TIE_PITCH = 8.0
TIE_END = 1.0
ROW_STEP = 0.05
SIDES = ("left", "right")


@dataclass
class Placed:
    """One array drawn into its own cell at the origin, and where the plan puts it."""

    array: object
    side: str
    drawn: Drawn
    cell: db.Cell
    x: float = 0.0
    y: float = 0.0
    shift: float = 0.0
    bridge_gap: float | None = None

    @property
    def width(self) -> float:
        return self.drawn.outline.width()

    @property
    def height(self) -> float:
        return self.drawn.outline.height()

    def tracks(self) -> list[Track]:
        return [Track(t.net, t.y + self.y, t.left + self.x, t.right + self.x, t.width) for t in self.drawn.tracks]

    def box(self) -> db.DBox:
        return db.DBox(self.x, self.y, self.x + self.width, self.y + self.height)

    def bridge_x(self) -> float:
        """Return where the tracks of an array behind another rise to Metal3: halfway across the gap to it."""
        if self.side == "right":
            return self.x + self.width + self.bridge_gap / 2
        return self.x - self.bridge_gap / 2

    def region(self, name: str) -> db.Region:
        found = db.Region(self.cell.begin_shapes_rec(self.cell.layout().layer(*tech.layer(name))))
        return found.moved(tech.to_dbu(self.x), tech.to_dbu(self.y))


@dataclass
class Column:
    levels: list[list[Placed]]
    cover: Placed | None
    plate: bool
    x: float = 0.0
    width: float = 0.0
    height: float = 0.0

    def parts(self) -> list[Placed]:
        return [placed for level in self.levels for placed in level] + ([self.cover] if self.cover else [])


@dataclass
class Entry:
    """A track that enters a channel: from the column on the channel's left (origin left) or right."""

    placed: Placed
    raw: Track
    layer: str
    origin: str
    half: float
    start: float = 0.0
    end: float = 0.0

    @property
    def track(self) -> Track:
        t, x, y = self.raw, self.placed.x, self.placed.y
        return Track(t.net, t.y + y, t.left + x, t.right + x, t.width)

    @property
    def net(self) -> str:
        return self.track.net

    @property
    def y(self) -> float:
        return self.track.y


@dataclass
class Channel:
    x: float = 0.0
    width: float = 0.0
    drops: dict[str, bool] = field(default_factory=dict)
    trunks: dict[str, float] = field(default_factory=dict)
    entries: list[Entry] = field(default_factory=list)

    @property
    def right(self) -> float:
        return self.x + self.width


@dataclass
class Bus:
    net: str
    y: float | None
    width: float

    def box(self, outline: db.DBox) -> db.DBox:
        return db.DBox(outline.left, self.y - self.width / 2, outline.right, self.y + self.width / 2)


@dataclass(frozen=True)
class Row:
    """A level of arrays side by side, given left to right, whose tracks all leave on side.

    The tracks of each array farther from the channel cross the nearer arrays on Metal3.
    """

    arrays: tuple
    side: str = "right"

    def __post_init__(self):
        if self.side not in SIDES:
            raise ValueError(f"levels: a row leaves on {self.side!r}, not one of {SIDES}")
        if not isinstance(self.arrays, tuple) or len(self.arrays) < 2 or any(
                not hasattr(array, "place") for array in self.arrays):
            raise ValueError(f"levels: {self.arrays!r} is not a row of two or more arrays")

    def nearest_first(self) -> tuple:
        return tuple(reversed(self.arrays)) if self.side == "right" else self.arrays


class Floorplan:
    """Place arrays in columns, bottom up, with the tracks of each array leaving on one side.

    A level of a column holds one array, two side by side whose tracks leave to the left
    and to the right, or a Row of arrays whose tracks leave on one side. Each channel beside
    a column holds one Metal3 trunk per net that enters it. A capacitor grid can cover a
    column, with its tracks on Metal3 over the arrays and its wires in the channel on Metal4,
    and a plate on the ground net under it. Buses on Metal4 cross the whole cell and join the
    trunks of their net in every channel.
    """

    def __init__(self, ports: tuple[Port, ...], wide=(), ground: str = "VSS", gap: float = 1.0, plain=()):
        if isinstance(wide, str) or not all(isinstance(net, str) for net in wide):
            raise ValueError(f"wide: {wide!r} is not a collection of net names")
        for net in wide:
            check_name("wide", net)
        if isinstance(plain, str) or not all(isinstance(name, str) for name in plain):
            raise ValueError(f"plain: {plain!r} is not a collection of array names")
        check_name("ground", ground)
        if not isinstance(gap, (int, float)) or isinstance(gap, bool) or gap < 0:
            raise ValueError(f"gap: {gap!r} is not a space in um")
        self.ports = ports
        self.wide = frozenset(wide)
        # arrays that carry no RF or return current, whose tracks stay plain on wide nets too
        self.plain = frozenset(plain)
        self.ground = ground
        self.gap = gap
        self.columns: list[tuple[list, CapArray | None, str, bool]] = []
        self.buses: list[Bus] = []

    def column(self, *levels, cover: CapArray | None = None, cover_side: str = "left", plate: bool = False) -> None:
        """Add a column right of the others.

        A level is an array that leaves to the left, a pair (leaves left, leaves right)
        of which one may be None, or a Row.
        """
        if cover_side not in SIDES:
            raise ValueError(f"cover_side: {cover_side!r} is not one of {SIDES}")
        if cover is not None and not isinstance(cover, CapArray):
            raise ValueError(f"cover: {cover!r} is not a CapArray")
        if plate and cover is None:
            raise ValueError("plate: a plate needs a cover")
        if not levels:
            raise ValueError("levels: a column needs at least one array")
        for level in levels:
            if isinstance(level, Row):
                continue
            arrays = level if isinstance(level, tuple) else (level,)
            present = [array for array in arrays if array is not None]
            if len(arrays) not in (1, 2) or not present or any(not hasattr(array, "place") for array in present):
                raise ValueError(f"levels: {level!r} is not an array or a pair of arrays")
        self.columns.append((list(levels), cover, cover_side, plate))

    def bus(self, net: str, y: float | None = None, width: float = BUS_WIDTH) -> None:
        """Run net across the cell on Metal4 at y, or at the lowest free place when y is None."""
        if any(bus.net == net for bus in self.buses):
            raise ValueError(f"bus: {net} has a bus already")
        self.buses.append(Bus(net, y, width))

    def draw(self, cell: db.Cell) -> db.DBox:
        """Draw every array, trunk, bus and plate into cell and return the outline."""
        names = [array.name for levels, cover, _, _ in self.columns
                 for array in [a for level in levels for a in level_arrays(level)] + [cover] if array is not None]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ValueError(f"{cell.name}: arrays named {', '.join(repeated)} twice")
        unplaced = sorted(self.plain - set(names))
        if unplaced:
            raise ValueError(f"plain: {', '.join(unplaced)} is no array of {cell.name}")

        columns = [self._place_column(cell, *entry) for entry in self.columns]
        channels = [Channel() for _ in range(len(columns) + 1)]
        self._collect(columns, channels)
        entered = {entry.net for channel in channels for entry in channel.entries}
        unknown = sorted(self.wide - entered)
        if unknown:
            raise ValueError(f"wide: {', '.join(unknown)} enters no channel of {cell.name}")

        # size the channels and place the columns between them
        x = 0.0
        for index, channel in enumerate(channels):
            channel.x = x
            left = columns[index - 1] if index else None
            right = columns[index] if index < len(columns) else None
            channel.width = self._channel_width(channel, left, right)
            x += channel.width
            if right:
                right.x = x
                x += right.width
        for column in columns:
            self._move(cell, column)
        outline = db.DBox(0, 0, x, max(column.height for column in columns))

        # wire the channels
        for channel in channels:
            self._order_trunks(channel)
            for entry in channel.entries:
                self._enter(cell, channel, entry)

        # buses, plates and trunks
        self._check_buses(channels)
        for bus in self.buses:
            self._place_bus(bus, channels, columns, outline)
        outline = outline + db.DBox(0, min([0.0] + [bus.y - bus.width / 2 for bus in self.buses]),
                                    x, max([outline.top] + [bus.y + bus.width / 2 for bus in self.buses]))
        for bus in self.buses:
            devices.rect(cell, "Metal4", devices.box(outline.left, bus.y - bus.width / 2,
                                                     outline.right, bus.y + bus.width / 2))
        for column in columns:
            if column.plate:
                self._draw_plate(cell, column, outline)
        for index, channel in enumerate(channels):
            check_channel(channel, index, [(bus.net, bus.box(outline)) for bus in self.buses])
        self._draw_trunks(cell, channels, outline)
        return outline

    # placement

    def _place_column(self, cell, levels, cover, cover_side, plate) -> Column:
        placed_cover = self._draw_array(cell, cover, cover_side, "Metal3") if cover else None
        placed_levels = []
        for level in levels:
            if isinstance(level, Row):
                placed_levels.append([self._draw_array(cell, array, level.side) for array in level.nearest_first()])
                continue
            arrays = level if isinstance(level, tuple) else (level,)
            placed_levels.append([self._draw_array(cell, array, side) for array, side in zip(arrays, SIDES)
                                  if array is not None])

        # stack the levels, keeping wells apart
        column = Column(placed_levels, placed_cover, plate)
        y = 0.0
        previous: list[Placed] = []
        for level, given in zip(placed_levels, levels):
            if previous:
                y += max(outline_gap(lower.drawn.well, upper.drawn.well, self.gap)
                         for lower in previous for upper in level)
            width = sum(placed.width for placed in level)
            for nearer, farther in zip(level, level[1:]):
                width += outline_gap(nearer.drawn.well, farther.drawn.well, self.gap)
            column.width = max(column.width, width)
            for placed in level:
                placed.y = y
            if isinstance(given, Row):
                self._arrange_row(level, placed_cover)
            y = max(placed.y + placed.height for placed in level)
            previous = level
        column.height = y
        if placed_cover:
            column.width = max(column.width, placed_cover.width)
            column.height = max(column.height, placed_cover.height)
        return column

    def _arrange_row(self, level: list[Placed], cover: Placed | None) -> None:
        """Set each array of a row back from the channel, and lift it until its tracks clear the others'.

        The tracks of an array behind another cross it on Metal3 and enter the channel on
        Metal2, so they must keep the space from every track of the row and from the
        cover's tracks, which run on Metal3 over the arrays.
        """
        space = tech.rule("Mn_b")

        def lines(placed: Placed, y: float) -> list[tuple[str, float, float]]:
            return [(track.net, track.y + y, self._half(track)) for track in placed.drawn.tracks]

        taken = lines(level[0], level[0].y)
        covered = lines(cover, cover.y) if cover else []
        for nearer, placed in zip(level, level[1:]):
            placed.bridge_gap = outline_gap(nearer.drawn.well, placed.drawn.well, self.gap)
            placed.shift = nearer.shift + nearer.width + placed.bridge_gap
            base = placed.y
            steps = int(sum(other.height for other in level) / ROW_STEP)
            for step in range(steps + 1):
                placed.y = round(base + step * ROW_STEP, 3)
                own = lines(placed, placed.y)
                if not any(net != other and abs(y - other_y) < half + other_half + space - 1e-9
                           for net, y, half in own for other, other_y, other_half in taken + covered):
                    break
            else:
                raise ValueError(f"levels: the tracks of {placed.array.name} find no place clear of its row")
            taken += own

    def _draw_array(self, cell, array, side, layer="Metal2") -> Placed:
        part = cell.layout().create_cell(f"{cell.name}__{array.name}")
        wide = frozenset() if array.name in self.plain else self.wide
        if layer == "Metal2":
            drawn = array.place(part, 0, 0, wide)
        else:
            drawn = array.place(part, 0, 0, wide, layer)
        return Placed(array, side, drawn, part)

    def _collect(self, columns: list[Column], channels: list[Channel]) -> None:
        for index, column in enumerate(columns):
            for placed in column.parts():
                layer = "Metal4" if placed is column.cover else "Metal2"
                channel = channels[index if placed.side == "left" else index + 1]
                origin = "right" if placed.side == "left" else "left"
                for track in placed.drawn.tracks:
                    channel.entries.append(Entry(placed, track, layer, origin, self._half(track)))
                    if layer == "Metal4" or placed.bridge_gap is not None:
                        channel.drops[origin] = True

    @staticmethod
    def _half(track: Track) -> float:
        pad = devices.pad_side("Metal3", tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
        return max(track.width, pad) / 2

    def _trunk_width(self, net: str) -> float:
        return WIDE_WIDTH if net in self.wide else TRUNK_WIDTH

    def _channel_width(self, channel: Channel, left: Column | None, right: Column | None) -> float:
        nets = list(dict.fromkeys(entry.net for entry in channel.entries))
        width = 0.0
        if nets:
            width = sum(self._trunk_width(net) for net in nets) + TRUNK_SPACE * (len(nets) - 1) + 2 * CHANNEL_EDGE
            width += DROP * len(channel.drops)

        # keep the wells of facing arrays apart
        if left and right:
            facing = [outline_gap(a.drawn.well, b.drawn.well, self.gap) for a in left.parts() for b in right.parts()]
            width = max([width] + facing)
        return tech.to_dbu(width) * tech.DBU

    def _move(self, cell: db.Cell, column: Column) -> None:
        for level in column.levels:
            for placed in level:
                if placed.side == "left":
                    placed.x = column.x + placed.shift
                else:
                    placed.x = column.x + column.width - placed.width - placed.shift
        if column.cover:
            cover = column.cover
            cover.x = column.x if cover.side == "left" else column.x + column.width - cover.width
        for placed in column.parts():
            trans = db.Trans(tech.to_dbu(placed.x), tech.to_dbu(placed.y))
            cell.insert(db.CellInstArray(placed.cell.cell_index(), trans))

    # channels

    def _order_trunks(self, channel: Channel) -> None:
        """Put the nets that enter from the left first and those from the right last, so that few entries cross."""
        order = [port.name for port in self.ports]
        nets = sorted({entry.net for entry in channel.entries},
                      key=lambda net: (net not in order, order.index(net) if net in order else 0, net))
        origins = {net: {entry.origin for entry in channel.entries if entry.net == net} for net in nets}
        ranked = ([net for net in nets if origins[net] == {"left"}]
                  + [net for net in nets if len(origins[net]) == 2]
                  + [net for net in nets if origins[net] == {"right"}])
        x = channel.x + CHANNEL_EDGE + (DROP if channel.drops.get("left") else 0.0)
        for position, net in enumerate(ranked):
            width = self._trunk_width(net)
            if position:
                x += TRUNK_SPACE
            channel.trunks[net] = tech.to_dbu(x + width / 2) * tech.DBU
            x += width

    def _enter(self, cell: db.Cell, channel: Channel, entry: Entry) -> None:
        track = entry.track
        trunk_x = channel.trunks[entry.net]
        cuts = track_cuts(entry.net, self.wide) if entry.placed.array.name not in self.plain else 1
        entry.start, entry.end = (channel.x, trunk_x) if entry.origin == "left" else (trunk_x, channel.right)
        if entry.placed.bridge_gap is not None:
            self._bridge(cell, channel, entry, cuts)
            return
        if entry.layer == "Metal2":
            devices.rect(cell, "Metal2", devices.box(min(track.left, trunk_x), track.y - track.width / 2,
                                                     max(track.right, trunk_x), track.y + track.width / 2))
            rows = 1
            if entry.net in self.wide and track.width >= WIDE_WIDTH:
                # A wide net carries RF or a return current: it meets its trunk in a grid as wide as
                # the trunk and as tall as the track allows, within the rows that Vn.b1 leaves at Vn.b.
                cuts, rows = devices.cut_grid("Via2", self._trunk_width(entry.net), track.width)
            devices.via_stack(cell, "Metal2", "Metal3", trunk_x, track.y, cuts, rows)
            return

        # a cover's track drops to Metal4 at the channel's edge; a wide one in grids as wide as
        # the drop's band and the trunk, within the rows that Vn.b1 leaves at Vn.b
        drop_x = drop_at(channel, entry.origin)
        drop_cuts, rows = cuts, 1
        if entry.net in self.wide and track.width >= WIDE_WIDTH:
            drop_cuts, rows = devices.cut_grid("Via3", DROP, track.width)
            cuts, _ = devices.cut_grid("Via3", self._trunk_width(entry.net), track.width)
        devices.rect(cell, "Metal3", devices.box(min(track.left, drop_x), track.y - track.width / 2,
                                                 max(track.right, drop_x), track.y + track.width / 2))
        devices.via_stack(cell, "Metal3", "Metal4", drop_x, track.y, drop_cuts, rows)
        devices.rect(cell, "Metal4", devices.box(min(drop_x, trunk_x), track.y - track.width / 2,
                                                 max(drop_x, trunk_x), track.y + track.width / 2))
        devices.via_stack(cell, "Metal3", "Metal4", trunk_x, track.y, cuts, rows)
        entry.start, entry.end = (drop_x, trunk_x) if entry.origin == "left" else (trunk_x, drop_x)

    def _bridge(self, cell: db.Cell, channel: Channel, entry: Entry, cuts: int) -> None:
        """Carry the track of an array behind another over the nearer arrays on Metal3 and into the channel."""
        track = entry.track
        trunk_x = channel.trunks[entry.net]
        rise = devices.snap(entry.placed.bridge_x())
        drop_x = drop_at(channel, entry.origin)
        end = track.right if entry.origin == "left" else track.left
        half = track.width / 2
        devices.rect(cell, "Metal2", devices.box(end, track.y - half, rise, track.y + half))
        devices.via_stack(cell, "Metal2", "Metal3", rise, track.y, cuts)
        devices.rect(cell, "Metal3", devices.box(rise, track.y - half, drop_x, track.y + half))
        devices.via_stack(cell, "Metal2", "Metal3", drop_x, track.y, cuts)
        devices.rect(cell, "Metal2", devices.box(drop_x, track.y - half, trunk_x, track.y + half))
        devices.via_stack(cell, "Metal2", "Metal3", trunk_x, track.y, cuts)
        entry.start, entry.end = (drop_x, trunk_x) if entry.origin == "left" else (trunk_x, drop_x)

    # buses

    def _check_buses(self, channels: list[Channel]) -> None:
        buses = {bus.net for bus in self.buses}
        for bus in self.buses:
            if not any(bus.net in channel.trunks for channel in channels):
                raise ValueError(f"bus: {bus.net} enters no channel")
        nets = {net for channel in channels for net in channel.trunks}
        for net in sorted(nets - buses):
            holding = [index for index, channel in enumerate(channels) if net in channel.trunks]
            if len(holding) > 1:
                raise ValueError(f"{net} has trunks in channels {', '.join(map(str, holding))} but no bus to join them")

    def _keepouts(self, net: str, columns: list[Column], channels: list[Channel], outline: db.DBox) -> db.Region:
        """Return the Metal4 of other nets that a bus of net must clear."""
        found = db.Region()
        for column in columns:
            if column.cover:
                found += column.cover.region("Metal4")
                if column.plate and net != self.ground:
                    found += db.Region(devices.box(*box_corners(column.cover.box())))
        for channel in channels:
            for entry in channel.entries:
                if entry.layer == "Metal4" and entry.net != net:
                    found += db.Region(devices.box(entry.start, entry.y - entry.half, entry.end, entry.y + entry.half))
        for bus in self.buses:
            if bus.y is not None and bus.net != net:
                found += db.Region(devices.box(*box_corners(bus.box(outline))))
        return found.merged()

    def _place_bus(self, bus: Bus, channels, columns, outline: db.DBox) -> None:
        # keep the space of wide metal, because a plate is wider than the rule's 5 um
        blocked = self._keepouts(bus.net, columns, channels, outline)
        space = tech.rule("Mn_f")

        def free(y: float) -> bool:
            band = devices.box(outline.left, y - bus.width / 2 - space, outline.right, y + bus.width / 2 + space)
            return (blocked & db.Region(band)).is_empty()

        if bus.y is not None:
            if not free(bus.y):
                raise ValueError(f"bus: {bus.net} at y = {bus.y} um crosses Metal4 of another net")
            return

        # search upward in fixed steps, and go above the cell when no place is free
        steps = int(outline.height() / BUS_STEP)
        for step in range(steps + 1):
            y = round(bus.width / 2 + step * BUS_STEP, 3)
            if y + bus.width / 2 > outline.top:
                break
            if free(y):
                bus.y = y
                return
        top = max([outline.top] + [b.y + b.width / 2 for b in self.buses if b.y is not None])
        bus.y = tech.to_dbu(top + space + bus.width / 2) * tech.DBU

    # plates and trunks

    def _draw_plate(self, cell: db.Cell, column: Column, outline: db.DBox) -> None:
        """Draw the ground plate under a cover, clear of its stacks, and tie it to the ground tracks below."""
        cover = column.cover
        space = tech.to_dbu(tech.rule("Mn_b"))
        half_width = tech.to_dbu(tech.rule("Mn_a")) // 2 + tech.grid_nm()
        stacks = cover.region("Metal4")
        plate = db.Region(devices.box(*box_corners(cover.box()))) - hole_boxes(stacks.sized(space))
        wide_space = tech.to_dbu(tech.rule("Mn_f"))
        for bus in self.buses:
            if bus.net != self.ground:
                plate -= db.Region(devices.box(*box_corners(bus.box(outline)))).sized(wide_space)
        plate = plate.sized(-half_width).sized(half_width) & db.Region(devices.box(*box_corners(cover.box())))
        devices.shapes(cell, "Metal4").insert(plate)

        # tie the plate down to the ground tracks of the arrays under it
        # keep clear of the cover's tracks, also where they run on into the channel
        metal3 = cover.region("Metal3") + db.Region(devices.shapes(cell, "Metal3"))
        box = cover.box()
        ties = 0
        for placed in [p for level in column.levels for p in level]:
            for track in placed.tracks():
                if track.net != self.ground:
                    continue
                start = max(track.left, box.left) + TIE_END
                stop = min(track.right, box.right) - TIE_END
                count = int((stop - start) / TIE_PITCH) + 1 if stop > start else 0
                for index in range(count):
                    x = devices.snap(start + index * TIE_PITCH)
                    if self._tie_fits(plate, metal3, x, track.y):
                        devices.via_stack(cell, "Metal2", "Metal4", x, track.y)
                        ties += 1
        # a bus of the ground net across the plate ties it too
        for bus in self.buses:
            if bus.net == self.ground and not (plate & db.Region(devices.box(*box_corners(bus.box(outline))))).is_empty():
                ties += 1
        if not ties:
            raise ValueError(f"plate: the plate under {cover.array.name} finds no {self.ground} track to tie to")

    def _tie_fits(self, plate: db.Region, metal3: db.Region, x: float, y: float) -> bool:
        pad = devices.pad_side("Metal3", tech.rule("Vn_a") + 2 * tech.rule("Vn_c1"))
        pad_box = devices.centred(x, y, pad, pad)
        inside = (db.Region(pad_box) - plate).is_empty()
        clear = (db.Region(pad_box).sized(tech.to_dbu(tech.rule("Mn_b"))) & metal3).is_empty()
        return inside and clear

    def _draw_trunks(self, cell: db.Cell, channels: list[Channel], outline: db.DBox) -> None:
        labelled = set()
        bus_nets = {bus.net: bus for bus in self.buses}
        for channel in channels:
            for net, x in channel.trunks.items():
                entries = [entry for entry in channel.entries if entry.net == net]
                low = min(entry.y - entry.half for entry in entries)
                high = max(entry.y + entry.half for entry in entries)
                if net in bus_nets:
                    bus = bus_nets[net]
                    devices.via_stack(cell, "Metal3", "Metal4", x, bus.y, 2)
                    low = min(low, bus.y - bus.width / 2)
                    high = max(high, bus.y + bus.width / 2)
                high = max(high, low + MIN_TRUNK)
                width = self._trunk_width(net)
                trunk = devices.box(x - width / 2, low, x + width / 2, high)
                devices.rect(cell, "Metal3", trunk)
                fill_notches(cell, trunk)
                if net in bus_nets or net in labelled or all(port.name != net for port in self.ports):
                    continue
                devices.label(cell, "Metal3", net, trunk)
                labelled.add(net)

        # pin the ports with buses on their bus
        for port in self.ports:
            if port.name in bus_nets:
                bus = bus_nets[port.name]
                devices.label(cell, "Metal4", port.name, devices.box(outline.left, bus.y - bus.width / 2,
                                                                     outline.right, bus.y + bus.width / 2))
                labelled.add(port.name)
        missing = [port.name for port in self.ports if port.name not in labelled]
        if missing:
            raise ValueError(f"{cell.name}: ports {', '.join(missing)} reach no trunk")


def level_arrays(level) -> tuple:
    if isinstance(level, Row):
        return level.arrays
    return level if isinstance(level, tuple) else (level,)


def drop_at(channel: Channel, origin: str) -> float:
    """Return where a track that crosses the arrays on Metal3 changes layer, in the band at the channel's edge."""
    if origin == "left":
        return channel.x + CHANNEL_EDGE / 2 + DROP / 2
    return channel.right - CHANNEL_EDGE / 2 - DROP / 2


def fill_notches(cell: db.Cell, trunk: db.Box) -> None:
    """Join the via pads along a trunk that stand closer than M3.b, which would leave a notch between them."""
    space = tech.to_dbu(tech.rule("Mn_b"))
    reach = tech.to_dbu(WIDE_WIDTH / 2) if trunk.width() >= tech.to_dbu(WIDE_WIDTH) else tech.to_dbu(0.4)
    centre = trunk.center().x
    band = db.Region(db.Box(centre - reach, trunk.bottom - space, centre + reach, trunk.top + space))
    own = db.Region(devices.shapes(cell, "Metal3")) & band
    closed = own.sized(space // 2 + 1).sized(-(space // 2 + 1)) & band
    devices.shapes(cell, "Metal3").insert(closed - own)


def hole_boxes(holes: db.Region, rounds: int = 20) -> db.Region:
    """Grow holes to the boxes around each group that touches, so that the plate keeps no notch between them."""
    boxes = holes.merged()
    for _ in range(rounds):
        grown = db.Region([polygon.bbox() for polygon in boxes.each()]).merged()
        if grown.count() == boxes.count() and (grown ^ boxes).is_empty():
            return grown
        boxes = grown
    raise RuntimeError(f"plate: the holes did not settle into boxes in {rounds} rounds")


def box_corners(box: db.DBox) -> tuple[float, float, float, float]:
    return box.left, box.bottom, box.right, box.top


def check_channel(channel: Channel, index: int, buses: list[tuple[str, db.DBox]]) -> None:
    """Refuse two entries of different nets on one layer that come closer than the spacing rule."""
    space = tech.rule("Mn_b")
    pieces = [(entry.net, entry.layer, entry.start, entry.end, entry.y - entry.half, entry.y + entry.half)
              for entry in channel.entries]
    pieces += [(net, "Metal4", channel.x, channel.right, box.bottom, box.top) for net, box in buses]
    for first, (net, layer, left, right, low, high) in enumerate(pieces):
        for other, other_layer, other_left, other_right, other_low, other_high in pieces[first + 1:]:
            if other == net or other_layer != layer:
                continue
            apart_x = other_left >= right + space - 1e-9 or left >= other_right + space - 1e-9
            apart_y = other_low >= high + space - 1e-9 or low >= other_high + space - 1e-9
            if not (apart_x or apart_y):
                raise ValueError(f"channel {index}: {net} and {other} cross on {layer} near y = {low:.2f} um")
