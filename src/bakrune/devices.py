"""SG13_dev devices through klayout.db."""

import math
import shutil
import sys
import tempfile
from dataclasses import dataclass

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


def via(cell: db.Cell, lower: str, cut: str, upper: str, x: float, y: float) -> None:
    """Draw one cut with square landings on both metals."""
    size = {"Via1": tech.rule("V1_a"), "Via2": tech.rule("Vn_a")}[cut]
    landing = size + 2 * max(tech.rule("V1_c1"), tech.rule("Vn_c1"))
    rect(cell, cut, centred(x, y, size, size))
    rect(cell, lower, centred(x, y, landing, landing))
    rect(cell, upper, centred(x, y, landing, landing))


def label(cell: db.Cell, metal: str, name: str, b: db.Box) -> None:
    rect(cell, metal + ".pin", b)
    number, datatype = tech.layer(metal + ".text")
    text = db.Text(name, db.Trans(b.center()))
    cell.shapes(cell.layout().layer(number, datatype)).insert(text)


@dataclass(frozen=True)
class MosGeometry:
    """Where a unit drawn by place_mos keeps its terminals, in um from its origin."""

    left_x: float
    right_x: float
    stripe_width: float
    gate_x: float
    gate_top: float
    width: float
    height: float


def mos_geometry(length: float, width: float) -> MosGeometry:
    contact = tech.rule("Cnt_a")
    cut_space = tech.rule("Cnt_e")
    poly_enclosure = tech.rule("Cnt_d")
    stripe = contact
    gate_left = tech.rule("Cnt_c") + contact + tech.rule("Cnt_f")
    diffusion = 2 * gate_left + length
    pad_top = width + cut_space + contact + poly_enclosure
    return MosGeometry(
        left_x=tech.rule("Cnt_c") + stripe / 2,
        right_x=diffusion - tech.rule("Cnt_c") - stripe / 2,
        stripe_width=stripe,
        gate_x=gate_left + length / 2,
        gate_top=pad_top,
        width=diffusion,
        height=width,
    )


def place_mos(cell: db.Cell, model: str, width: float, length: float, x: float, y: float) -> MosGeometry:
    """Flatten one kit transistor into cell at (x, y) and give it a contacted gate pad on top."""
    layout = cell.layout()
    device = pcell(layout, MOS_MODELS[model], {"w": um(width), "l": um(length), "ng": 1})
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(tech.to_dbu(x), tech.to_dbu(y))))
    cell.flatten(1, True)

    geometry = mos_geometry(length, width)
    contact = tech.rule("Cnt_a")
    gate_left = x + geometry.gate_x - length / 2

    # gate pad above the channel
    rect(cell, "GatPoly", box(gate_left, y + width, gate_left + length, y + geometry.gate_top))
    cut_y = y + width + tech.rule("Cnt_e") + contact / 2
    rect(cell, "Cont", centred(x + geometry.gate_x, cut_y, contact, contact))
    enclosure = tech.rule("M1_c1")
    rect(cell, "Metal1", centred(x + geometry.gate_x, cut_y, contact + 2 * enclosure, contact + 2 * enclosure))
    return geometry


def tap_ring(cell: db.Cell, inner: db.Box, ring_width: float, kind: str) -> db.Box:
    """Draw a closed ring of plain tap diffusion around inner and return its outer box."""
    w = tech.to_dbu(ring_width)
    outer = inner.enlarged(w, w)
    ring = db.Region(outer) - db.Region(inner)
    for name in ("Activ", "Metal1"):
        shapes(cell, name).insert(ring)
    if kind == "ptap":
        implant = tech.to_dbu(tech.rule("pSD_c1"))
        shapes(cell, "pSD").insert(db.Region(outer.enlarged(implant, implant)) - db.Region(inner.enlarged(-implant, -implant)))
    else:
        well = tech.to_dbu(tech.rule("NW_e"))
        shapes(cell, "NWell").insert(outer.enlarged(well, well))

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


def via_stack(cell: db.Cell, lower: str, upper: str, x: float, y: float) -> dict[str, float]:
    """Stack one cut of every via from metal lower up to metal upper at (x, y) and return each pad's side."""
    first, last = METAL_STACK.index(lower), METAL_STACK.index(upper)
    if first >= last:
        raise ValueError(f"upper: {upper} is not above {lower}")

    # cuts, and the enclosure each metal needs
    needed: dict[str, float] = {}
    for index in range(first, last):
        size, below, above = cut_rules(CUT_STACK[index])
        rect(cell, CUT_STACK[index], centred(x, y, size, size))
        for metal, enclosure in ((METAL_STACK[index], below), (METAL_STACK[index + 1], above)):
            needed[metal] = max(needed.get(metal, 0.0), size + 2 * enclosure)

    # square pads
    sides = {metal: pad_side(metal, least) for metal, least in needed.items()}
    for metal, side in sides.items():
        rect(cell, metal, centred(x, y, side, side))
    return sides
