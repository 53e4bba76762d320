"""Guard-ring rule check of built cells."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bakrune import tech

MISSING = "guard ring missing"
SUPPLY_USES = ("POWER", "GROUND")
LEF_USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "TIEOFF", "SCAN", "RESET")
CONDUCTORS = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RESISTOR_MARKERS = ("PolyRes", "RES")
LAYERS = ("Activ", "GatPoly", "pSD", "NWell") + RESISTOR_MARKERS + CONDUCTORS + tuple(metal + ".text" for metal in METALS)
WELL_TAP = {"nmos": "ptap", "pmos": "ntap"}


class CheckError(Exception):
    """The check cannot judge the cell."""


@dataclass(frozen=True)
class Ring:
    kind: str
    holes: db.Region
    well: db.Region
    labels: frozenset[str]
    supplies: frozenset[str]

    @property
    def net(self) -> str:
        return "+".join(sorted(self.labels)) or "an unlabelled net"

    @property
    def tied(self) -> bool:
        return bool(self.labels) and self.labels <= self.supplies


@dataclass
class Report:
    cell: str
    gates: int = 0
    rings: list[Ring] = field(default_factory=list)
    misses: list[str] = field(default_factory=list)
    note: str = ""

    @property
    def passed(self) -> bool:
        return not self.misses


def read_pins(lef_path: Path, cell: str) -> dict[str, str]:
    """Return the LEF use of every pin of the macro named cell."""
    if not lef_path.is_file():
        raise CheckError(f"LEF {lef_path} not found")
    try:
        lines = lef_path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"LEF {lef_path} cannot be read: {error}") from None

    # find the macro
    words = [line.split() for line in lines]
    starts = [index for index, tokens in enumerate(words) if tokens[:2] == ["MACRO", cell]]
    if len(starts) != 1:
        raise CheckError(f"LEF {lef_path} holds {len(starts)} MACRO {cell} blocks, not 1")
    ends = [index for index, tokens in enumerate(words) if index > starts[0] and tokens == ["END", cell]]
    if not ends:
        raise CheckError(f"LEF {lef_path}: MACRO {cell} has no END {cell}")

    # read each pin block
    pins: dict[str, str] = {}
    pin = None
    for number in range(starts[0] + 1, ends[0]):
        tokens = words[number]
        if pin is None:
            if tokens[:1] == ["PIN"]:
                if len(tokens) != 2 or tokens[1] in pins:
                    raise CheckError(f"LEF {lef_path} line {number + 1}: unreadable or repeated PIN line")
                pin = tokens[1]
                pins[pin] = "SIGNAL"
            continue
        if tokens == ["END", pin]:
            pin = None
        elif tokens[:1] == ["PIN"]:
            raise CheckError(f"LEF {lef_path}: pin {pin} has no END {pin}")
        elif tokens[:1] == ["USE"]:
            if len(tokens) != 3 or tokens[2] != ";" or tokens[1] not in LEF_USES:
                raise CheckError(f"LEF {lef_path} line {number + 1}: unreadable USE line of pin {pin}")
            pins[pin] = tokens[1]
    if pin is not None:
        raise CheckError(f"LEF {lef_path}: pin {pin} has no END {pin}")
    if not pins:
        raise CheckError(f"LEF {lef_path}: MACRO {cell} has no PIN")
    return pins


def read_cell(gds_path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    if not gds_path.is_file():
        raise CheckError(f"GDS {gds_path} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"GDS {gds_path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"GDS {gds_path} has no cell {cell_name}")
    cell.flatten(-1, True)
    return layout, cell


def mos_count(netlist_dir: Path, cell: str, seen: tuple[str, ...] = ()) -> int:
    """Count the MOS devices that a cell's SPICE view calls, through the views of its subcells."""
    path = netlist_dir / f"{cell}.spice"
    if not path.is_file():
        raise CheckError(f"netlist {path} not found")
    if cell in seen:
        raise CheckError(f"netlist {path} calls itself through {' -> '.join(seen)}")

    # join continuation lines
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"netlist {path} cannot be read: {error}") from None
    statements: list[str] = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)

    # count inside the subcircuit
    count = 0
    inside = False
    found = False
    for statement in statements:
        tokens = statement.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            names = [token for token in tokens[1:] if "=" not in token]
            if len(names) < 2:
                raise CheckError(f"netlist {path}: unreadable device line {statement.strip()!r}")
            model = names[-1]
            if "nmos" in model.lower() or "pmos" in model.lower():
                count += 1
            elif keyword[0] == "x" and (netlist_dir / f"{model}.spice").is_file():
                count += mos_count(netlist_dir, model, seen + (cell,))
    if not found:
        raise CheckError(f"netlist {path} has no subcircuit {cell}")
    return count


def region(cell: db.Cell, name: str) -> db.Region:
    index = cell.layout().find_layer(*tech.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def find_rings(cell: db.Cell, supplies: frozenset[str]) -> list[Ring]:
    """Return every tap polygon with a hole, with its NWell and the labels of the net it is tied to."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name: str) -> db.Region:
        index = layout.find_layer(*tech.layer(name))
        return l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

    # tap diffusion of each type
    tap = drawn("Activ") - drawn("GatPoly")
    well = drawn("NWell")
    implant = drawn("pSD")
    taps = {"ptap": (tap & implant) - well, "ntap": (tap & well) - implant}
    for kind, shapes in taps.items():
        l2n.register(shapes, kind)

    # connectivity up the metal stack, with the metal labels
    conductors = [drawn(name) for name in CONDUCTORS]
    for shapes in conductors:
        l2n.connect(shapes)
    for shapes in taps.values():
        l2n.connect(shapes, conductors[0])
    for lower, upper in zip(conductors, conductors[1:]):
        l2n.connect(lower, upper)
    labels = []
    for metal in METALS:
        index = layout.find_layer(*tech.layer(metal + ".text"))
        if index is None:
            continue
        texts = l2n.make_text_layer(index, metal + "_text")
        l2n.connect(conductors[CONDUCTORS.index(metal)], texts)
        labels.append(texts)
    l2n.extract_netlist()

    # tap pieces and labels of each net
    circuit = l2n.netlist().circuit_by_name(cell.name)
    nets = {kind: [] for kind in taps}
    for net in circuit.each_net() if circuit is not None else ():
        names = frozenset(text.string for texts in labels for text in l2n.shapes_of_net(net, texts, True).each())
        for kind, shapes in taps.items():
            pieces = l2n.shapes_of_net(net, shapes, True)
            if not pieces.is_empty():
                nets[kind].append((pieces, names))

    # each ring with its net
    wells = region(cell, "NWell")
    rings = []
    for kind, shapes in taps.items():
        for polygon in shapes.merged().each():
            if polygon.holes() == 0:
                continue
            outline = db.Region(polygon)
            holes = db.Region([db.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
            names = frozenset().union(*(found for pieces, found in nets[kind]
                                        if not pieces.interacting(outline).is_empty()))
            rings.append(Ring(kind, holes, wells.interacting(outline), names, supplies))
    return rings


def gate_kind(gate: db.Region, well: db.Region, implant: db.Region) -> tuple[str, str]:
    """Return the device type of a gate and why no ring can guard it, or an empty reason."""
    under_implant = not gate.inside(implant).is_empty()
    clear_of_implant = not gate.outside(implant).is_empty()
    in_well = not gate.inside(well).is_empty()
    out_of_well = not gate.outside(well).is_empty()

    # name the device by its implant, as the kit's LVS does, and demand the matching well
    if not under_implant and not clear_of_implant:
        return ("pmos" if in_well else "nmos"), "its gate straddles the pSD edge"
    kind = "pmos" if under_implant else "nmos"
    if not in_well and not out_of_well:
        return kind, "its gate straddles the NWell edge"
    if kind == "nmos" and in_well:
        return kind, "it lies in NWell, where no ptap ring can guard it"
    if kind == "pmos" and out_of_well:
        return kind, "it lies outside NWell, where no ntap ring can guard it"
    return kind, ""


def judge(gate: db.Region, kind: str, rings: list[Ring]) -> str:
    """Return why no ring guards the gate, or an empty reason."""
    around = [ring for ring in rings if not gate.inside(ring.holes).is_empty()]
    wanted = WELL_TAP[kind]
    typed = [ring for ring in around if ring.kind == wanted]

    # an ntap ring must tie the well that the pmos sits in
    matching = [ring for ring in typed if kind == "nmos" or not gate.inside(ring.well).is_empty()]
    if any(ring.tied for ring in matching):
        return ""
    if len(matching) == 1:
        return f"its {wanted} ring is on {matching[0].net}, which is not a supply net"
    if matching:
        nets = " and ".join(sorted(ring.net for ring in matching))
        return f"its {wanted} rings are on {nets}, none of them a supply net"
    if typed:
        return f"its {wanted} ring lies in another NWell"
    if around:
        return f"no closed {wanted} ring around it, only {' and '.join(sorted({ring.kind for ring in around}))}"
    return f"no closed {wanted} ring around it"


def check_cell(cell: str, gds_dir: Path, lef_dir: Path) -> Report:
    pins = read_pins(lef_dir / f"{cell}.lef", cell)
    supplies = frozenset(name for name, use in pins.items() if use in SUPPLY_USES)
    layout, drawn = read_cell(gds_dir / f"{cell}.gds", cell)
    report = Report(cell)

    # gates
    resistors = db.Region()
    for marker in RESISTOR_MARKERS:
        resistors += region(drawn, marker)
    gates = (region(drawn, "GatPoly") & region(drawn, "Activ")) - resistors
    report.rings = find_rings(drawn, supplies)
    report.gates = gates.count()

    # a cell without gates must hold no MOS in its netlist
    if report.gates == 0:
        count = mos_count(lef_dir, cell)
        if count:
            raise CheckError(f"the layout has no MOS gate, but its netlist holds {count} MOS")
        report.note = "no MOS gate to check, and its netlist holds none"
        return report

    # judge each gate
    well = region(drawn, "NWell")
    implant = region(drawn, "pSD")
    if not supplies:
        report.note = "the LEF names no POWER or GROUND pin"
    for polygon in sorted(gates.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)):
        gate = db.Region(polygon)
        kind, reason = gate_kind(gate, well, implant)
        reason = reason or judge(gate, kind, report.rings)
        if reason:
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            report.misses.append(f"{MISSING}: {cell} {kind} gate at ({centre.x:.3f}, {centre.y:.3f}) um: {reason}")
    return report


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every laid-out cell of the build)")
    parser.add_argument("--gds", type=Path, required=True, help="folder of CELL.gds")
    parser.add_argument("--lef", type=Path, required=True, help="folder of CELL.lef and CELL.spice")
    args = parser.parse_args(argv)

    # look up every layer in the kit's table
    try:
        for name in LAYERS:
            tech.layer(name)
    except (RuntimeError, OSError, KeyError) as error:
        print(f"FAIL guard-check: {error}", flush=True)
        return 1

    # Take the cells from the build, so that a cell whose GDS is missing fails. Import the
    # build only here, because its cell descriptions read the kit's rules on import.
    from bakrune.build import laid_out_names
    cells = args.cells or laid_out_names()
    if not cells:
        print("FAIL guard-check: no cell given and the build lists no laid-out cell", flush=True)
        return 1

    # check each cell
    failed = []
    for cell in cells:
        try:
            report = check_cell(cell, args.gds, args.lef)
        except CheckError as error:
            print(f"FAIL {cell}: cannot check: {error}", flush=True)
            failed.append(cell)
            continue
        for line in report.misses:
            print(line, flush=True)
        kinds = [ring.kind for ring in report.rings]
        rings = f"{counted(len(kinds), 'ring')} found ({kinds.count('ptap')} ptap, {kinds.count('ntap')} ntap)"
        note = f", {report.note}" if report.note else ""
        if report.passed:
            gates = f"{counted(report.gates, 'gate')} checked, " if report.gates else ""
            print(f"PASS {cell}: {gates}{rings}{note}", flush=True)
        else:
            print(f"FAIL {cell}: {len(report.misses)} of {report.gates} gates unguarded, {rings}{note}", flush=True)
            failed.append(cell)

    print(f"guard-check: {len(cells) - len(failed)} of {len(cells)} cells pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
