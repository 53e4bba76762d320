"""Rows of unit transistors with dummies, channels and a guard ring."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices, tech
from bakrune.netlist import Mos, Unit
from bakrune.primitives.base import check_name, check_type
from bakrune.primitives.guard_ring import GuardRing

DUMMY = "D"
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
TRACK_SPACE = TRACK_PITCH - TRACK_WIDTH
WIDE_WIDTH = 2.0
UNIT_GAP = 0.8
CLEARANCE = 0.6
GATE_STUB = 0.2


@dataclass(frozen=True)
class Terminals:
    name: str
    d: str
    g: str
    s: str


@dataclass(frozen=True)
class Track:
    net: str
    y: float
    left: float
    right: float
    width: float = TRACK_WIDTH


@dataclass
class Drawn:
    """What an array leaves for the level above: its tracks and its outline, in um."""

    tracks: list[Track] = field(default_factory=list)
    outline: db.DBox | None = None
    well: str | None = None


def track_width(net: str, wide) -> float:
    """Return the width of a track: RF nets get wide straps."""
    return WIDE_WIDTH if net in wide else TRACK_WIDTH


def track_cuts(net: str, wide) -> int:
    return 2 if net in wide else 1


def spread(nets, start: float, wide=(), direction: int = 1) -> tuple[dict[str, float], float]:
    """Place tracks side by side from the centre start, and return their centres and where a plain last one would sit.

    Plain tracks keep TRACK_PITCH. A wide track keeps its near edge where a plain one
    would have it, and pushes the tracks after it out.
    """
    edge = start - direction * TRACK_WIDTH / 2
    centres = {}
    for index, net in enumerate(nets):
        width = track_width(net, wide)
        if index:
            edge += direction * TRACK_SPACE
        centres[net] = edge + direction * width / 2
        edge += direction * width
    return centres, edge - direction * TRACK_WIDTH / 2


def draw_tracks(cell: db.Cell, tracks: list, layer: str = "Metal2") -> None:
    for track in tracks:
        devices.rect(cell, layer, devices.box(track.left, track.y - track.width / 2, track.right,
                                              track.y + track.width / 2))


def outline_gap(lower: str | None, upper: str | None, gap: float) -> float:
    """Return the space to keep between the outlines of two arrays whose NWells are on nets lower and upper.

    An outline holds its array's well, so wells of one net keep NW.b, wells of two nets keep
    NW.b1 of PWell between them, and a well keeps NW.f from the substrate tie of a ptap ring.
    """
    if lower and upper:
        return max(gap, tech.rule("NW_b" if lower == upper else "NW_b1"))
    if lower or upper:
        return max(gap, tech.rule("NW_f"))
    return gap


def stack(cell: db.Cell, arrays: list, x0: float, y0: float, gap: float) -> list[Drawn]:
    """Place arrays bottom up from (x0, y0), at least gap apart and with their wells kept apart."""
    placed: list[Drawn] = []
    y = y0
    for array in arrays:
        well = getattr(array, "well", None)
        if placed:
            y = placed[-1].outline.top + outline_gap(placed[-1].well, well, gap)
        placed.append(array.place(cell, x0, y))
    return placed


def bulk_use(unit: Unit) -> str:
    """Return the LEF use of an array's bulk pin: the ground of an nmos array, the supply of a pmos one."""
    return "power" if unit.ring == "ntap" else "ground"


def parse_pattern(field_name: str, pattern: str, labels: set[str], counts: dict[str, int]) -> tuple[str, ...]:
    if not isinstance(pattern, str) or not pattern:
        raise ValueError(f"{field_name}: {pattern!r} is not a pattern string")
    rows = tuple(pattern.split("/"))
    if any(not row for row in rows):
        raise ValueError(f"{field_name}: {pattern!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{field_name}: the rows of {pattern!r} differ in length")
    letters = "".join(rows)
    unknown = sorted(set(letters) - labels)
    if unknown:
        raise ValueError(f"{field_name}: {pattern!r} names {''.join(unknown)}, which is no device here")
    for label, count in counts.items():
        found = letters.count(label)
        if found != count:
            raise ValueError(f"{field_name}: {pattern!r} places {found} units of {label}, not {count}")
    return rows


def centroid(rows: tuple[str, ...], label: str) -> tuple[float, float]:
    points = [(x, y) for y, row in enumerate(rows) for x, letter in enumerate(row) if letter == label]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def check_common_centroid(field_name: str, rows: tuple[str, ...], labels: list[str]) -> None:
    centres = {label: centroid(rows, label) for label in labels}
    first = centres[labels[0]]
    for label, centre in centres.items():
        if abs(centre[0] - first[0]) > 1e-9 or abs(centre[1] - first[1]) > 1e-9:
            raise ValueError(f"{field_name}: {label} is centred at {centre}, {labels[0]} at {first}")


@dataclass(frozen=True)
class UnitArray:
    """Unit transistors in rows; each letter of rows is a key of terminals or a dummy."""

    name: str
    unit: Unit
    rows: tuple[str, ...]
    terminals: tuple[tuple[str, Terminals], ...]
    bulk: str
    dummy_net: str
    guard_ring: bool = True

    def __post_init__(self):
        check_array_fields(self)

    def devices(self) -> list[Mos]:
        nets = dict(self.terminals)
        counts: dict[str, int] = {}
        result = []
        for row in self.rows:
            for letter in row:
                counts[letter] = counts.get(letter, 0) + 1
                if letter == DUMMY:
                    net = self.dummy_net
                    result.append(Mos(f"{self.name}_dummy{counts[letter]}", self.unit, net, net, net, self.bulk))
                else:
                    t = nets[letter]
                    result.append(Mos(f"{t.name}_{counts[letter]}", self.unit, t.d, t.g, t.s, self.bulk))
        return result

    def nets(self) -> list[str]:
        seen = []
        for device in self.devices():
            for net in (device.d, device.g, device.s, device.b):
                if net not in seen:
                    seen.append(net)
        return seen

    @property
    def well(self) -> str | None:
        """Return the net of the NWell around a pmos array, or None for an nmos array."""
        return self.bulk if self.unit.ring == "ntap" else None

    def place(self, cell: db.Cell, x0: float, y0: float, wide=()) -> Drawn:
        """Draw the array with the lower left corner of its outline at (x0, y0) and return its tracks.

        Tracks of the nets in wide are wide straps with two cuts per via.
        """
        nets = dict(self.terminals)
        unit = self.unit
        geometry = devices.mos_geometry(unit.model, unit.w, unit.l, unit.fingers)
        pitch_x = geometry.width + UNIT_GAP
        ring = GuardRing(net=self.bulk, kind=unit.ring) if self.guard_ring else None
        inset = (ring.width + CLEARANCE) if ring else CLEARANCE
        drawn = Drawn(well=self.well)

        # keep the ring's well or implant inside the outline
        margin = devices.tap_margin(unit.ring) if ring else 0.0
        left, bottom = x0 + margin, y0 + margin

        # stack rows from the bottom; the first pattern row is the top one
        y = bottom + inset
        for index, row in enumerate(reversed(self.rows)):
            sd_nets, gate_nets = [], []
            for letter in row:
                t = nets.get(letter)
                pins = (self.dummy_net,) * 3 if t is None else (t.d, t.g, t.s)
                for net in (pins[2], pins[0]):
                    if net not in sd_nets:
                        sd_nets.append(net)
                if pins[1] not in gate_nets:
                    gate_nets.append(pins[1])
            if ring and index == 0 and ring.net not in sd_nets:
                sd_nets.insert(0, ring.net)

            sd_y, sd_last = spread(reversed(sd_nets), y, wide)
            device_y = sd_last + CLEARANCE
            gate_base = device_y + geometry.gate_top + CLEARANCE
            gate_y, gate_last = spread(gate_nets, gate_base, wide)

            spans: dict[float, list[float]] = {}
            pads: dict[float, float] = {}
            for column, letter in enumerate(row):
                x = left + inset + column * pitch_x
                t = nets.get(letter)
                shape = devices.place_mos(cell, unit.model, unit.w, unit.l, x, device_y, unit.fingers)
                pins = (self.dummy_net,) * 3 if t is None else (t.d, t.g, t.s)

                # sources and drains alternate along the stripes, each down to its track
                for position, stripe_x in enumerate(shape.stripes):
                    net = pins[2] if position % 2 == 0 else pins[0]
                    track_y = sd_y[net]
                    devices.rect(cell, "Metal1", devices.box(x + stripe_x - shape.stripe_width / 2, track_y,
                                                             x + stripe_x + shape.stripe_width / 2,
                                                             device_y + shape.stripe_top))
                    pads[track_y] = devices.via_stack(cell, "Metal1", "Metal2", x + stripe_x, track_y,
                                                      track_cuts(net, wide))["Metal2"]
                    spans.setdefault(track_y, []).append(x + stripe_x)

                # gate pads up to their track
                track_y = gate_y[pins[1]]
                for pad_x in shape.gates:
                    gate_x = x + pad_x
                    devices.rect(cell, "Metal1", devices.box(gate_x - GATE_STUB / 2, device_y + shape.gate_y,
                                                             gate_x + GATE_STUB / 2, track_y))
                    pads[track_y] = devices.via_stack(cell, "Metal1", "Metal2", gate_x, track_y,
                                                      track_cuts(pins[1], wide))["Metal2"]
                    spans.setdefault(track_y, []).append(gate_x)

            for track_y, side in pads.items():
                join_pads(cell, spans[track_y], track_y, side)
            for net, track_y in list(sd_y.items()) + list(gate_y.items()):
                drawn.tracks.append(Track(net, track_y, x0, max(spans.get(track_y, [left + inset])) + 0.3,
                                          track_width(net, wide)))
            y = gate_last + CLEARANCE + TRACK_PITCH

        width = inset * 2 + len(self.rows[0]) * pitch_x - UNIT_GAP
        top = y - TRACK_PITCH + inset - CLEARANCE
        if ring:
            inner = devices.box(left + ring.width, bottom + ring.width, left + width - ring.width, top - ring.width)
            ring.draw(cell, inner)
            tie_x = left + ring.width / 2
            for track in drawn.tracks:
                if track.net == ring.net:
                    devices.via_stack(cell, "Metal1", "Metal2", tie_x, track.y)
        draw_tracks(cell, drawn.tracks)
        drawn.outline = db.DBox(x0, y0, left + width + margin, top + margin)

        # one well under every unit of a pmos array without a ring
        if self.well and not ring:
            devices.rect(cell, "NWell", devices.box(x0, y0, drawn.outline.right, drawn.outline.top))
        return drawn


def join_pads(cell: db.Cell, centres: list[float], y: float, side: float) -> None:
    """Fill the Metal2 between via pads on one track that stand closer than M2.b, which would leave a notch."""
    centres = sorted(centres)
    for first, second in zip(centres, centres[1:]):
        if second - first - side < tech.rule("Mn_b") - 1e-9:
            devices.rect(cell, "Metal2", devices.box(first, y - side / 2, second, y + side / 2))


def check_array_fields(array: UnitArray) -> None:
    check_name("name", array.name)
    check_type("unit", array.unit, Unit)
    for field_name in ("bulk", "dummy_net"):
        check_name(field_name, getattr(array, field_name))
    if not isinstance(array.guard_ring, bool):
        raise ValueError(f"guard_ring: {array.guard_ring!r} is not True or False")

    # terminals: one Terminals per letter, never the dummy letter
    if not isinstance(array.terminals, tuple) or not array.terminals:
        raise ValueError(f"terminals: {array.terminals!r} is not a tuple of (letter, Terminals)")
    letters = []
    for entry in array.terminals:
        if (not isinstance(entry, tuple) or len(entry) != 2 or not isinstance(entry[0], str) or len(entry[0]) != 1
                or not isinstance(entry[1], Terminals)):
            raise ValueError(f"terminals: {entry!r} is not a (letter, Terminals) pair")
        letter, terminals = entry
        if letter == DUMMY:
            raise ValueError(f"terminals: {DUMMY} marks a dummy and cannot name a device")
        for net in (terminals.name, terminals.d, terminals.g, terminals.s):
            check_name("terminals", net)
        letters.append(letter)
    if len(set(letters)) != len(letters):
        raise ValueError(f"terminals: a letter of {''.join(letters)} is given twice")

    # rows: equal lengths, known letters, every device placed
    if not isinstance(array.rows, tuple) or not array.rows or not all(isinstance(row, str) for row in array.rows):
        raise ValueError(f"rows: {array.rows!r} is not a tuple of strings")
    pattern = "/".join(array.rows)
    parse_pattern("rows", pattern, set(letters) | {DUMMY}, {})
    unused = [letter for letter in letters if letter not in pattern]
    if unused:
        raise ValueError(f"rows: {pattern!r} places no unit of {''.join(unused)}")
