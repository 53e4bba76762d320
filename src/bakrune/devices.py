"""SG13_dev devices through klayout.db."""

import math
import shutil
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from bakrune import tech

MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MAX_MODEL_LENGTH = 10.0
MIN_LENGTH = 0.13
MIN_WIDTH = 0.15


def _load_library() -> None:
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    base = tech.klayout_dir() / "python"
    for path in (base / "pycell4klayout-api" / "source" / "python", base):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    # The kit preprocesses its modules into the temporary folder under fixed names, so
    # builds that run at the same time race on those files. Give this one its own.
    shared = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="bakrune-pycells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev library did not register")


def pcell(layout: db.Layout, name: str, params: dict) -> db.Cell:
    _load_library()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def um(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def box(x1: float, y1: float, x2: float, y2: float) -> db.Box:
    return db.Box(tech.to_dbu(min(x1, x2)), tech.to_dbu(min(y1, y2)),
                  tech.to_dbu(max(x1, x2)), tech.to_dbu(max(y1, y2)))


def centred(x: float, y: float, width: float, height: float) -> db.Box:
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def shapes(cell: db.Cell, name: str) -> db.Shapes:
    number, datatype = tech.layer(name)
    return cell.shapes(cell.layout().layer(number, datatype))


def rect(cell: db.Cell, name: str, b: db.Box) -> None:
    shapes(cell, name).insert(b)


def label(cell: db.Cell, metal: str, name: str, b: db.Box) -> None:
    rect(cell, metal + ".pin", b)
    number, datatype = tech.layer(metal + ".text")
    text = db.Text(name, db.Trans(b.center()))
    cell.shapes(cell.layout().layer(number, datatype)).insert(text)


@dataclass(frozen=True)
class MosGeometry:
    """Where a transistor drawn by place_mos keeps its terminals, in um from its origin.

    Stripes are listed left to right; the first is the source, and source and drain
    alternate along the device. Gate i lies between stripes i and i + 1.
    """

    stripes: tuple[float, ...]
    stripe_width: float
    stripe_top: float
    gate_lefts: tuple[float, ...]
    gates: tuple[float, ...]
    gate_y: float
    gate_top: float
    width: float
    height: float

    @property
    def gate_x(self) -> float:
        """Return the pad of the first gate, the only one of a single finger."""
        return self.gates[0]


def layer_boxes(cell: db.Cell, name: str) -> list[db.DBox]:
    layout = cell.layout()
    found = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()), key=lambda b: (b.left, b.bottom))


def snap(value: float) -> float:
    return round(value / tech.rule("grid")) * tech.rule("grid")


def kit_mos(layout: db.Layout, model: str, width: float, length: float, fingers: int) -> db.Cell:
    """Return the kit's transistor of width um in all, split into fingers gates."""
    return pcell(layout, MOS_MODELS[model], {"w": um(width), "l": um(length), "ng": fingers})


@lru_cache(maxsize=None)
def mos_geometry(model: str, width: float, length: float, fingers: int = 1) -> MosGeometry:
    """Read the kit's transistor and place a contacted gate pad above each of its gates."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    device = kit_mos(layout, model, width, length, fingers)
    activ = layer_boxes(device, "Activ")
    gates = layer_boxes(device, "GatPoly")
    stripes = layer_boxes(device, "Metal1")
    cuts = layer_boxes(device, "Cont")
    if len(gates) != fingers or len(stripes) != fingers + 1:
        raise RuntimeError(f"the kit's {model} of {width}/{length} um in {fingers} fingers has {len(gates)} gates "
                           f"and {len(stripes)} Metal1 stripes, not {fingers} and {fingers + 1}")

    # A finger the kit cannot contact comes back with bare diffusion heads.
    for stripe in stripes:
        if not any(stripe.contains(cut.center()) for cut in cuts):
            raise RuntimeError(f"the kit left the {model} of {width}/{length} um without source or drain contacts")

    stripe_top = max(stripe.top for stripe in stripes)
    diffusion = activ[0]
    for part in activ[1:]:
        diffusion += part
    contact = tech.rule("Cnt_a")
    metal_side = pad_side("Metal1", contact + 2 * tech.rule("M1_c1"))
    poly_side = contact + 2 * tech.rule("Cnt_d")
    centres = tuple(snap(gate.center().x) for gate in gates)

    # Lift the cuts clear of the diffusion, and also clear of the stripes when a pad's
    # metal comes closer to them sideways than M1.b allows.
    cut_bottom = diffusion.top + tech.rule("Cnt_e")
    sideways = min(min(centre - metal_side / 2 - left.right, right.left - centre - metal_side / 2)
                   for centre, left, right in zip(centres, stripes, stripes[1:]))
    if sideways < tech.rule("M1_b") - 1e-9:
        cut_bottom = max(cut_bottom, stripe_top + tech.rule("M1_b") + (metal_side - contact) / 2)
    gate_y = tech.to_dbu(cut_bottom) * tech.DBU + contact / 2
    return MosGeometry(
        stripes=tuple(stripe.center().x for stripe in stripes),
        stripe_width=stripes[0].width(),
        stripe_top=stripe_top,
        gate_lefts=tuple(gate.left for gate in gates),
        gates=centres,
        gate_y=gate_y,
        gate_top=gate_y + max(metal_side, poly_side) / 2,
        width=diffusion.width(),
        height=diffusion.top,
    )


def place_mos(cell: db.Cell, model: str, width: float, length: float, x: float, y: float,
              fingers: int = 1) -> MosGeometry:
    """Flatten one kit transistor into cell at (x, y) and give each of its gates a contacted pad on top."""
    geometry = mos_geometry(model, width, length, fingers)
    layout = cell.layout()
    device = kit_mos(layout, model, width, length, fingers)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(y))))
    cell.flatten(1, True)

    # gate strips up from the channel, widened above the diffusion to hold their cuts
    contact = tech.rule("Cnt_a")
    poly_side = contact + 2 * tech.rule("Cnt_d")
    metal_side = pad_side("Metal1", contact + 2 * tech.rule("M1_c1"))
    for gate_left, gate_x in zip(geometry.gate_lefts, geometry.gates):
        left = x + gate_left
        rect(cell, "GatPoly", box(left, y + geometry.height, left + length, y + geometry.gate_y + poly_side / 2))
        if length < poly_side:
            rect(cell, "GatPoly", centred(x + gate_x, y + geometry.gate_y, poly_side, poly_side))
        rect(cell, "Cont", centred(x + gate_x, y + geometry.gate_y, contact, contact))
        rect(cell, "Metal1", centred(x + gate_x, y + geometry.gate_y, metal_side, metal_side))
    return geometry


def tap_margin(kind: str) -> float:
    """Return how far the implant of a ptap ring or the well of an ntap ring reaches past its outer edge."""
    return tech.rule("pSD_c1") if kind == "ptap" else tech.rule("NW_e")


def tap_ring(cell: db.Cell, inner: db.Box, ring_width: float, kind: str) -> db.Box:
    """Draw a closed ring of plain tap diffusion around inner and return its outer box."""
    w = tech.to_dbu(ring_width)
    outer = inner.enlarged(w, w)
    ring = db.Region(outer) - db.Region(inner)
    for name in ("Activ", "Metal1"):
        shapes(cell, name).insert(ring)
    margin = tech.to_dbu(tap_margin(kind))
    if kind == "ptap":
        implant = db.Region(outer.enlarged(margin, margin)) - db.Region(inner.enlarged(-margin, -margin))
        shapes(cell, "pSD").insert(implant)
    else:
        shapes(cell, "NWell").insert(outer.enlarged(margin, margin))

    # contacts along each side, clear of the corners
    contact = tech.to_dbu(tech.rule("Cnt_a"))
    pitch = contact + tech.to_dbu(tech.rule("Cnt_b"))
    half = w // 2
    cuts = shapes(cell, "Cont")
    corners = [(outer.left + half, outer.bottom + half), (outer.right - half, outer.bottom + half),
               (outer.right - half, outer.top - half), (outer.left + half, outer.top - half)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x2 - x1) + abs(y2 - y1)
        usable = length - 2 * pitch
        if usable < 0:
            continue
        count = usable // pitch + 1
        grid = tech.grid_nm()
        start = pitch + (usable - (count - 1) * pitch) // 2 // grid * grid
        dx = (x2 > x1) - (x2 < x1)
        dy = (y2 > y1) - (y2 < y1)
        for index in range(count):
            step = start + index * pitch
            cx, cy = x1 + dx * step, y1 + dy * step
            cuts.insert(db.Box(cx - contact // 2, cy - contact // 2, cx + contact // 2, cy + contact // 2))
    return outer


METAL_STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_STACK = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


def cut_rules(cut: str) -> tuple[float, float, float]:
    """Return the side of one cut and the enclosures it needs from its lower and upper metal."""
    if cut == "TopVia1":
        return tech.rule("TV1_a"), tech.rule("TV1_c"), tech.rule("TV1_d")
    if cut == "Via1":
        return tech.rule("V1_a"), tech.rule("V1_c1"), tech.rule("Vn_c1")
    return tech.rule("Vn_a"), tech.rule("Vn_c1"), tech.rule("Vn_c1")


def cut_space(cut: str) -> float:
    return {"TopVia1": tech.rule("TV1_b"), "Via1": tech.rule("V1_b")}.get(cut, tech.rule("Vn_b"))


def pad_side(metal: str, least: float) -> float:
    """Return the side of the smallest square pad of at least least um that meets the width and area rules of metal."""
    if metal == "Metal1":
        width, area = tech.rule("M1_a"), tech.rule("M1_d")
    elif metal == "TopMetal1":
        width, area = tech.rule("TM1_a"), 0.0
    else:
        width, area = tech.rule("Mn_a"), tech.rule("Mn_d")
    side = max(least, width, math.sqrt(area))

    # keep the half side on the grid, so that a pad centred on the grid stays on it
    step = 2 * tech.rule("grid")
    return math.ceil(side / step - 1e-9) * step


def cuts_across(cut: str, width: float, enclosure: float) -> int:
    """Return how many cuts fit in a row across width um of metal with the given enclosure, at least one."""
    size = cut_rules(cut)[0]
    return max(1, int((width - 2 * enclosure - size) / cut_pitch(cut) + 1e-9) + 1)


def cut_grid(cut: str, width: float, height: float) -> tuple[int, int]:
    """Return the cuts and rows of a grid of cut on metal width um wide and height um tall.

    The rows stop at the count that V1.b1 and Vn.b1 allow at the plain spacing (three in the
    kit), past which a larger array needs a wider space between its cuts.
    """
    if cut == "Via1":
        enclosure, most = tech.rule("V1_c1"), tech.rule("V1_b1_nr")
    elif cut in ("Via2", "Via3", "Via4"):
        enclosure, most = tech.rule("Vn_c1"), tech.rule("Vn_b1_nr")
    else:
        raise ValueError(f"cut: {cut!r} is not one of Via1 to Via4")
    return cuts_across(cut, width, enclosure), min(cuts_across(cut, height, enclosure), int(most))


def cut_pitch(cut: str) -> float:
    """Return the centre distance of two cuts in a row, kept even on the grid so that both centres stay on it."""
    size = cut_rules(cut)[0]
    step = 2 * tech.rule("grid")
    return math.ceil((size + cut_space(cut)) / step - 1e-9) * step


def via_stack(cell: db.Cell, lower: str, upper: str, x: float, y: float, cuts: int = 1,
              rows: int = 1) -> dict[str, float]:
    """Stack a grid of rows by cuts cuts of every via from metal lower up to metal upper, centred at (x, y).

    Return the height of each metal's pad; a pad of one cut is square.
    """
    first, last = METAL_STACK.index(lower), METAL_STACK.index(upper)
    if first >= last:
        raise ValueError(f"upper: {upper} is not above {lower}")
    for name, count in (("cuts", cuts), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{name}: {count!r} is not a positive count")

    # cuts, and the enclosure each metal needs
    spans: dict[str, tuple[float, float]] = {}
    for index in range(first, last):
        cut = CUT_STACK[index]
        size, below, above = cut_rules(cut)
        pitch = cut_pitch(cut)
        for row in range(rows):
            for position in range(cuts):
                offset_x = (position - (cuts - 1) / 2) * pitch
                offset_y = (row - (rows - 1) / 2) * pitch
                rect(cell, cut, centred(x + offset_x, y + offset_y, size, size))
        for metal, enclosure in ((METAL_STACK[index], below), (METAL_STACK[index + 1], above)):
            width = (cuts - 1) * pitch + size + 2 * enclosure
            height = (rows - 1) * pitch + size + 2 * enclosure
            old_width, old_height = spans.get(metal, (0.0, 0.0))
            spans[metal] = (max(old_width, width), max(old_height, height))

    # pads, square for one cut
    heights = {}
    for metal, (width, height) in spans.items():
        side = pad_side(metal, min(width, height))
        heights[metal] = max(side, pad_side(metal, height))
        rect(cell, metal, centred(x, y, max(side, pad_side(metal, width)), heights[metal]))
    return heights
