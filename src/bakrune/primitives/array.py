"""Rows of unit transistors with dummies, channels and a guard ring."""

from dataclasses import dataclass, field

import klayout.db as db

from bakrune import devices, tech
from bakrune.netlist import Mos, Unit
from bakrune.primitives.guard_ring import GuardRing

DUMMY = "D"
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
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


@dataclass
class Drawn:
    """What an array leaves for the level above: its tracks and its outline, in um."""

    tracks: list[Track] = field(default_factory=list)
    outline: db.DBox | None = None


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

    def place(self, cell: db.Cell, x0: float, y0: float) -> Drawn:
        """Draw the array with its lower left corner at (x0, y0) and return its tracks."""
        nets = dict(self.terminals)
        unit = self.unit
        geometry = devices.mos_geometry(unit.l, unit.w)
        pitch_x = geometry.width + UNIT_GAP
        ring = GuardRing(net=self.bulk, kind=unit.ring) if self.guard_ring else None
        inset = (ring.width + CLEARANCE) if ring else CLEARANCE
        drawn = Drawn()

        # stack rows from the bottom; the first pattern row is the top one
        y = y0 + inset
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

            sd_y = {net: y + k * TRACK_PITCH for k, net in enumerate(reversed(sd_nets))}
            device_y = y + (len(sd_nets) - 1) * TRACK_PITCH + CLEARANCE
            gate_base = device_y + geometry.gate_top + CLEARANCE
            gate_y = {net: gate_base + k * TRACK_PITCH for k, net in enumerate(gate_nets)}

            spans: dict[float, list[float]] = {}
            for column, letter in enumerate(row):
                x = x0 + inset + column * pitch_x
                devices.place_mos(cell, unit.model, unit.w, unit.l, x, device_y)
                t = nets.get(letter)
                pins = (self.dummy_net,) * 3 if t is None else (t.d, t.g, t.s)

                # source on the left stripe, drain on the right, both down to their tracks
                for net, stripe_x in ((pins[2], geometry.left_x), (pins[0], geometry.right_x)):
                    track_y = sd_y[net]
                    devices.rect(cell, "Metal1", devices.box(x + stripe_x - geometry.stripe_width / 2, track_y,
                                                             x + stripe_x + geometry.stripe_width / 2, device_y))
                    devices.via(cell, "Metal1", "Via1", "Metal2", x + stripe_x, track_y)
                    spans.setdefault(track_y, []).append(x + stripe_x)

                # gate pad up to its track
                gate_x = x + geometry.gate_x
                track_y = gate_y[pins[1]]
                devices.rect(cell, "Metal1", devices.box(gate_x - GATE_STUB / 2, device_y + unit.w,
                                                         gate_x + GATE_STUB / 2, track_y))
                devices.via(cell, "Metal1", "Via1", "Metal2", gate_x, track_y)
                spans.setdefault(track_y, []).append(gate_x)

            for net, track_y in list(sd_y.items()) + list(gate_y.items()):
                drawn.tracks.append(Track(net, track_y, x0, max(spans.get(track_y, [x0 + inset])) + 0.3))
            y = gate_base + (len(gate_nets) - 1) * TRACK_PITCH + CLEARANCE + TRACK_PITCH

        width = inset * 2 + len(self.rows[0]) * pitch_x - UNIT_GAP
        top = y - TRACK_PITCH + inset - CLEARANCE
        if ring:
            inner = devices.box(x0 + ring.width, y0 + ring.width, x0 + width - ring.width, top - ring.width)
            ring.draw(cell, inner)
            tie_x = x0 + ring.width / 2
            for track in drawn.tracks:
                if track.net == ring.net:
                    devices.via(cell, "Metal1", "Via1", "Metal2", tie_x, track.y)
        for track in drawn.tracks:
            devices.rect(cell, "Metal2", devices.box(track.left, track.y - TRACK_WIDTH / 2,
                                                     track.right, track.y + TRACK_WIDTH / 2))
        drawn.outline = db.DBox(x0, y0, x0 + width, top)
        return drawn
