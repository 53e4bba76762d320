"""SPICE, CDL, GDS and LEF views shared by every cell."""

import klayout.db as db

from bakrune import tech
from bakrune.netlist import HEADER, Port

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LEF_DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_USES = {"signal": "SIGNAL", "analog": "ANALOG", "power": "POWER", "ground": "GROUND"}


def region(cell: db.Cell, name: str) -> db.Region:
    number, datatype = tech.layer(name)
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def pin_shapes(cell: db.Cell) -> dict[str, list[tuple[str, db.Box]]]:
    """Map each labelled net to its pin boxes, from the pin and text layers of every metal."""
    found: dict[str, list[tuple[str, db.Box]]] = {}
    layout = cell.layout()
    for metal in METALS:
        pins = region(cell, metal + ".pin")
        number, datatype = tech.layer(metal + ".text")
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        texts = cell.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = shape.text.trans.disp
                point = texts.trans() * point
                for polygon in pins.each():
                    if polygon.bbox().contains(point):
                        found.setdefault(shape.text.string, []).append((metal, polygon.bbox()))
            texts.next()
    return found


def lef(cell: db.Cell, ports: tuple[Port, ...]) -> str:
    dbu = cell.layout().dbu
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise ValueError(f"{cell.name}: the layout does not start at the origin")

    def um(value: int) -> str:
        return f"{value * dbu:.3f}"

    def rect(b: db.Box) -> str:
        return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"

    pins = pin_shapes(cell)
    lines = [f"# {HEADER[2:]}", "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;"]
    for port in ports:
        if port.name not in pins:
            raise ValueError(f"{cell.name}: port {port.name} has no labelled pin shape")
        lines += [f"  PIN {port.name}", f"    DIRECTION {LEF_DIRECTIONS[port.direction]} ;",
                  f"    USE {LEF_USES[port.use]} ;", "    PORT"]
        for metal, b in pins[port.name]:
            lines += [f"      LAYER {metal} ;", f"        {rect(b)}"]
        lines += ["    END", f"  END {port.name}"]

    # obstructions: every piece of metal that is not a pin
    lines.append("  OBS")
    for metal in METALS:
        pin_region = db.Region([b for boxes in pins.values() for layer, b in boxes if layer == metal])
        rest = (region(cell, metal) - pin_region).merged().decompose_trapezoids_to_region()
        boxes = sorted((polygon.bbox() for polygon in rest.each()), key=lambda b: (b.bottom, b.left))
        if not boxes:
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(b)}" for b in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_gds(cell: db.Cell, path) -> None:
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
