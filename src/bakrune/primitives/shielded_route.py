"""Shielded signal routes."""

import math
import re
from dataclasses import dataclass, replace
from typing import NamedTuple

import klayout.db as db

from bakrune import devices, tech
from bakrune.netlist import Port, check_size
from bakrune.primitives.base import Described, check_name

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
ROUTE_LAYERS = METALS[1:-1]
WIDTH_RULES = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
WIDE_SPACE_RULES = {"Metal1": "M1_f", "TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}

# side, space, enclosure by the metal below and by the metal above
CUT_RULES = {
    "Via1": ("V1_a", "V1_b", "V1_c1", "Vn_c1"),
    "Via2": ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    "Via3": ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    "Via4": ("Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    "TopVia1": ("TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    "TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d"),
}
TIE_PITCH = 5.0
TIE_CUTS = 2
GROUND = re.compile(r"(VSS|GND)[A-Za-z0-9_]*")


class Ends(NamedTuple):
    """The tips of a drawn route's signal, in um."""

    first: db.DPoint
    last: db.DPoint


@dataclass(frozen=True)
class Cut:
    name: str
    side: int
    pitch: int
    below: int
    above: int

    @property
    def half_row(self) -> int:
        """Return half the length of a row of tie cuts, from its centre to the far edge of an end cut."""
        return ((TIE_CUTS - 1) * self.pitch + self.side) // 2


def nm(um: float) -> int:
    return round(um / tech.DBU)


def grid_up(value: float) -> int:
    grid = tech.grid_nm()
    return math.ceil(value / grid - 1e-9) * grid


def cut(name: str) -> Cut:
    side, space, below, above = (tech.rule(rule) for rule in CUT_RULES[name])
    step = 2 * tech.grid_nm()
    pitch = math.ceil(nm(side + space) / step) * step
    return Cut(name, nm(side), pitch, nm(below), nm(above))


def is_ground(net: str) -> bool:
    return GROUND.fullmatch(net) is not None


def width_rule(metal: str) -> float:
    return tech.rule(WIDTH_RULES.get(metal, "Mn_a"))


def least_space(layer: str, widest: float) -> float:
    """Return the space that the layer's rules ask between lines of which the widest is widest um wide."""
    if layer == "TopMetal1":
        return tech.rule("TM1_b")
    if widest > tech.rule("Mn_f_w") + 1e-9:
        return tech.rule("Mn_f")
    if widest > tech.rule("Mn_e_w") + 1e-9:
        return tech.rule("Mn_e")
    return tech.rule("Mn_b")


def check_step(field: str, value: float, least: float) -> None:
    """Check a width whose half must stay on the grid, because the route is drawn about its centreline."""
    check_size(field, value, least)
    step = 2 * tech.grid_nm()
    if nm(value) % step:
        raise ValueError(f"{field}: {value} um is not a multiple of {step * tech.DBU:.3f} um, "
                         "so its half is off the grid")


def segment_gap(first: tuple, second: tuple) -> float:
    """Return the least distance between two Manhattan segments, each given as ((x1, y1), (x2, y2))."""
    (ax1, ay1), (ax2, ay2) = first
    (bx1, by1), (bx2, by2) = second
    dx = max(0, max(min(ax1, ax2), min(bx1, bx2)) - min(max(ax1, ax2), max(bx1, bx2)))
    dy = max(0, max(min(ay1, ay2), min(by1, by2)) - min(max(ay1, ay2), max(by1, by2)))
    return math.hypot(dx, dy)


def direction(start: tuple[int, int], end: tuple[int, int]) -> tuple[int, int]:
    return ((end[0] > start[0]) - (end[0] < start[0]), (end[1] > start[1]) - (end[1] < start[1]))


def trimmed(path: list[tuple[int, int]], lead: int) -> list[tuple[int, int]]:
    """Return the path with lead nm taken off each end."""
    result = list(path)
    dx, dy = direction(path[0], path[1])
    result[0] = (path[0][0] + dx * lead, path[0][1] + dy * lead)
    dx, dy = direction(path[-1], path[-2])
    result[-1] = (path[-1][0] + dx * lead, path[-1][1] + dy * lead)
    return result


def band(path: list[tuple[int, int]], half: int) -> db.Region:
    """Return the band of half nm each side of a Manhattan path, square at its corners and flat at its ends."""
    found = db.Region()
    last = len(path) - 2
    for index, (start, end) in enumerate(zip(path, path[1:])):
        dx, dy = direction(start, end)
        back = half if index > 0 else 0
        ahead = half if index < last else 0
        x1, y1 = start[0] - dx * back, start[1] - dy * back
        x2, y2 = end[0] + dx * ahead, end[1] + dy * ahead
        found.insert(db.Box(min(x1, x2) - abs(dy) * half, min(y1, y2) - abs(dx) * half,
                            max(x1, x2) + abs(dy) * half, max(y1, y2) + abs(dx) * half))
    return found.merged()


def closed(found: db.Region, metal: str) -> db.Region:
    """Fill the gaps under the metal's wide space between two legs of one shield, which would break that rule."""
    reach = grid_up(nm(tech.rule(WIDE_SPACE_RULES.get(metal, "Mn_f"))) / 2)
    return found.sized(reach).sized(-reach).merged()


def offset_path(path: list[tuple[int, int]], offset: int) -> list[tuple[int, int]]:
    """Return the path moved offset nm to its left, negative to its right, corners included."""
    normals = []
    for start, end in zip(path, path[1:]):
        dx, dy = direction(start, end)
        normals.append((-dy, dx))
    moved = []
    for index, (x, y) in enumerate(path):
        around = normals[max(index - 1, 0):index + 1]
        moved.append((x + offset * sum(n[0] for n in around), y + offset * sum(n[1] for n in around)))
    return moved


@dataclass(frozen=True)
class ShieldedRoute(Described):
    """A signal on one metal between grounded neighbours, with grounded plates on the metals below and above.

    The shields stop lead um short of each end of points, so that the signal can be reached there on its own layer.
    """

    name: str
    net: str
    points: tuple[tuple[float, float], ...]
    layer: str = "Metal3"
    shield: str = "VSS"
    width: float = 2.0
    space: float = 1.0
    neighbour_width: float = 1.0
    plate_width: float | None = None
    lead: float = 2.0

    def __post_init__(self):
        check_name("name", self.name)
        check_name("net", self.net)
        check_name("shield", self.shield)
        if self.shield == self.net:
            raise ValueError(f"shield: {self.shield} is the routed net")
        if not is_ground(self.shield):
            raise ValueError(f"shield: {self.shield} is not a ground net (VSS or GND, or a name that starts so)")
        if is_ground(self.net):
            raise ValueError(f"net: {self.net} is a ground net, which needs no shield")
        if not isinstance(self.layer, str) or self.layer not in ROUTE_LAYERS:
            raise ValueError(f"layer: {self.layer!r} is not one of {', '.join(ROUTE_LAYERS)}, "
                             "the metals with a metal below and above")

        # sizes from the layer's rules
        check_step("width", self.width, width_rule(self.layer))
        check_step("neighbour_width", self.neighbour_width, self.least_neighbour())
        check_size("space", self.space, least_space(self.layer, max(self.width, self.neighbour_width)))
        least_plate = self.least_plate()
        if self.plate_width is not None:
            check_step("plate_width", self.plate_width, least_plate)
        if nm(self.plate()) > nm(tech.rule("Slt_c")):
            raise ValueError(f"plate_width: {self.plate():.3f} um is over the {tech.rule('Slt_c')} um "
                             "that the kit allows without slits")
        check_size("lead", self.lead, self.space)
        object.__setattr__(self, "points", self.checked_points(self.points))

    # layers and sizes

    def metals(self) -> tuple[str, str]:
        """Return the metals of the lower and the upper plate."""
        index = METALS.index(self.layer)
        return METALS[index - 1], METALS[index + 1]

    def cuts(self) -> tuple[Cut, Cut]:
        """Return the cuts from the lower plate to the neighbours and from the neighbours to the upper plate."""
        index = METALS.index(self.layer)
        return cut(CUTS[index - 1]), cut(CUTS[index])

    def least_neighbour(self) -> float:
        lower, upper = self.cuts()
        least = max(nm(width_rule(self.layer)), lower.side + 2 * lower.above, upper.side + 2 * upper.below)
        step = 2 * tech.grid_nm()
        return math.ceil(least / step) * step * tech.DBU

    def tie_offset(self) -> int:
        """Return the distance from the signal's centreline to the ties, at the middle of each neighbour."""
        return nm(self.width) // 2 + nm(self.space) + nm(self.neighbour_width) // 2

    def least_plate(self) -> float:
        """Return the least plate width: over both neighbours, and enclosing the tie cuts."""
        lower, upper = self.cuts()
        half = max(nm(self.width) // 2 + nm(self.space) + nm(self.neighbour_width),
                   self.tie_offset() + lower.side // 2 + lower.below,
                   self.tie_offset() + upper.side // 2 + upper.above,
                   *(nm(width_rule(metal)) / 2 for metal in self.metals()))
        step = 2 * tech.grid_nm()
        return math.ceil(2 * half / step - 1e-9) * step * tech.DBU

    def plate(self) -> float:
        return self.least_plate() if self.plate_width is None else self.plate_width

    def length(self) -> float:
        """Return the length of the signal's centreline, leads included, in um."""
        path = [(nm(x), nm(y)) for x, y in self.points]
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(path, path[1:])) / round(1 / tech.DBU)

    # points

    def checked_points(self, points) -> tuple[tuple[float, float], ...]:
        """Return points as a tuple of (x, y) after checking that they make a Manhattan path that the shield fits."""
        if not isinstance(points, (tuple, list)) or len(points) < 2:
            raise ValueError(f"points: {points!r} is not a path of two or more (x, y) points")
        path = []
        for point in points:
            if not isinstance(point, (tuple, list)) or len(point) != 2:
                raise ValueError(f"points: {point!r} is not an (x, y) point")
            for value in point:
                if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                    raise ValueError(f"points: {point!r} is not an (x, y) point in um")
                if not tech.on_grid(value):
                    raise ValueError(f"points: {tuple(point)} is off the {tech.rule('grid')} um grid")
            path.append((nm(point[0]), nm(point[1])))

        # every segment runs along x or y and turns at each inner point
        segments = list(zip(path, path[1:]))
        for index, (start, end) in enumerate(segments):
            if start == end:
                raise ValueError(f"points: segment {index} has no length")
            if start[0] != end[0] and start[1] != end[1]:
                raise ValueError(f"points: segment {index} from {points[index]} to {points[index + 1]} "
                                 "is not Manhattan")
            if index and (direction(*segments[index - 1])[0] == 0) == (direction(start, end)[0] == 0):
                raise ValueError(f"points: {tuple(points[index])} turns by no right angle")

        # the shielded part of every segment is at least as long as the plate is wide
        lead = nm(self.lead)
        plate = nm(self.plate())
        for index, (start, end) in enumerate(segments):
            run = abs(end[0] - start[0]) + abs(end[1] - start[1])
            run -= lead * ((index == 0) + (index == len(segments) - 1))
            if run < plate:
                raise ValueError(f"points: segment {index} has {run * tech.DBU:.3f} um under its shield, "
                                 f"under the plate width of {plate * tech.DBU:.3f} um")

        # legs that are not joined keep at least a plate width apart
        for first in range(len(segments)):
            for second in range(first + 2, len(segments)):
                gap = segment_gap(segments[first], segments[second])
                if gap < plate:
                    raise ValueError(f"points: segments {first} and {second} come within {gap * tech.DBU:.3f} um, "
                                     f"under the plate width of {plate * tech.DBU:.3f} um")
        return tuple((x * tech.DBU, y * tech.DBU) for x, y in path)

    # views

    def ports(self) -> tuple[Port, ...]:
        return (Port(self.net, "inout", "analog"), Port(self.shield, "inout", "ground"))

    def devices(self) -> list:
        return []

    def draw(self, cell: db.Cell) -> None:
        self.place(cell, pins=True)

    def leads(self, points=None) -> tuple[db.DBox, db.DBox]:
        """Return the open ends of the signal along points (the route's own when None), from each tip to the shield."""
        route = self if points is None else replace(self, points=points)
        path = [(nm(x), nm(y)) for x, y in route.points]
        shielded = trimmed(path, nm(route.lead))
        half = nm(route.width) // 2
        return tuple(db.Box(*route._span(tip, end, half)).to_dtype(tech.DBU)
                     for tip, end in ((path[0], shielded[0]), (path[-1], shielded[-1])))

    def place(self, cell: db.Cell, points=None, pins: bool = False) -> Ends:
        """Draw the route into cell along points (the route's own when None) and return the tips of the signal.

        With pins, both leads carry a pin of the net and the upper plate one of the shield.
        """
        route = self if points is None else replace(self, points=points)
        return route._draw(cell, pins)

    def _draw(self, cell: db.Cell, pins: bool) -> Ends:
        path = [(nm(x), nm(y)) for x, y in self.points]
        shielded = trimmed(path, nm(self.lead))
        half = nm(self.width) // 2
        lower, upper = self.metals()

        # signal and neighbours
        signal = band(path, half)
        outer = closed(band(shielded, half + nm(self.space) + nm(self.neighbour_width)), self.layer)
        neighbours = outer - signal.sized(nm(self.space))
        devices.shapes(cell, self.layer).insert(signal)
        devices.shapes(cell, self.layer).insert(neighbours)

        # plates
        plate_half = nm(self.plate()) // 2
        for metal in (lower, upper):
            devices.shapes(cell, metal).insert(closed(band(shielded, plate_half), metal))

        # tie both neighbours to both plates
        placed = {level.name: db.Region() for level in self.cuts()}
        for side in (1, -1):
            if not self._tie(cell, offset_path(shielded, side * self.tie_offset()), placed):
                raise RuntimeError(f"{self.name}: no tie fits on the {'left' if side > 0 else 'right'} neighbour")

        if pins:
            for tip, end in ((path[0], shielded[0]), (path[-1], shielded[-1])):
                devices.label(cell, self.layer, self.net, db.Box(*self._span(tip, end, half)))
            devices.label(cell, upper, self.shield, db.Box(*self._span(shielded[0], shielded[1], plate_half)))
        return Ends(db.DPoint(path[0][0] * tech.DBU, path[0][1] * tech.DBU),
                    db.DPoint(path[-1][0] * tech.DBU, path[-1][1] * tech.DBU))

    @staticmethod
    def _span(start: tuple[int, int], end: tuple[int, int], half: int) -> tuple[int, int, int, int]:
        dx, dy = direction(start, end)
        return (min(start[0], end[0]) - abs(dy) * half, min(start[1], end[1]) - abs(dx) * half,
                max(start[0], end[0]) + abs(dy) * half, max(start[1], end[1]) + abs(dx) * half)

    def _tie(self, cell: db.Cell, line: list[tuple[int, int]], placed: dict[str, db.Region]) -> int:
        """Drop rows of cuts to the lower plate and up to the upper plate along a neighbour's centreline.

        Skip a row that would come closer than the cut space to one in placed, where two legs of the route
        face each other, and return how many rows were drawn.
        """
        levels = self.cuts()
        grid = tech.grid_nm()

        # keep clear of the shield's ends and of the ties round a corner
        inset = grid_up(max(level.half_row + max(level.below, level.above, level.side // 2 + level.pitch - level.side)
                            for level in levels))
        pitch = nm(TIE_PITCH)
        closest = max(2 * level.half_row + level.pitch - level.side for level in levels) + grid
        drawn = 0
        for start, end in zip(line, line[1:]):
            dx, dy = direction(start, end)
            run = abs(end[0] - start[0]) + abs(end[1] - start[1]) - 2 * inset
            if run < 0:
                continue
            count = min(math.ceil(run / pitch), run // closest) + 1
            for index in range(count):
                step = round(run * index / (count - 1) / grid) * grid if count > 1 else run // 2 // grid * grid
                x = start[0] + dx * (inset + step)
                y = start[1] + dy * (inset + step)

                # one row of cuts at each level, along the neighbour
                rows = {}
                for level in levels:
                    rows[level.name] = db.Region()
                    for position in range(TIE_CUTS):
                        shift = (2 * position - (TIE_CUTS - 1)) * level.pitch // 2
                        centre = db.Point(x + dx * shift, y + dy * shift)
                        rows[level.name].insert(db.Box(centre, centre).enlarged(level.side // 2, level.side // 2))
                if any(not (rows[level.name].sized(level.pitch - level.side - 1) & placed[level.name]).is_empty()
                       for level in levels):
                    continue
                for level in levels:
                    devices.shapes(cell, level.name).insert(rows[level.name])
                    placed[level.name] += rows[level.name]
                drawn += 1
        return drawn
