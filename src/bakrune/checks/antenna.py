"""Antenna rules of built cells."""

import argparse
import os
import re
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from bakrune.build import laid_out_names
from bakrune.checks.klayout_lvs import empty_folder, run_deck

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
OUTPUT = "run_drc.out"
MARKER = "antenna marker"
TIMEOUT_S = 120
SHOWN_MARKERS = 20

# rules of the kit's antenna deck, in its order
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RULES = (("Ant.a", "Ant.c")
         + tuple(f"Ant.{kind}_{metal}" for metal in METALS for kind in "be")
         + tuple(f"Ant.{kind}_{via}" for via in VIAS for kind in "df")
         + ("Ant.g", "Ant.h", "Ant.i"))

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
SHAPES = ("polygon", "box", "edge", "edge-pair", "path", "text")


class ReportError(Exception):
    """The deck's report cannot be read."""


@dataclass(frozen=True)
class Marker:
    rule: str
    cell: str
    place: tuple[float, float, float, float] | None

    def describe(self, top: str) -> str:
        where = "at an unread place" if self.place is None else (
            "at ({:.3f}, {:.3f}) to ({:.3f}, {:.3f}) um".format(*self.place))
        inside = "" if self.cell == top else f" in subcell {self.cell}"
        return f"{self.rule}{inside} {where}"


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str
    markers: tuple[Marker, ...] = ()


def report_name(cell: str) -> str:
    """Return the name that the kit's runner gives the report of CELL.gds with top cell CELL."""
    return f"{cell}_{cell}_antenna.lyrdb"


def text_of(element: ElementTree.Element, tag: str) -> str | None:
    child = element.find(tag)
    if child is None:
        return None
    return (child.text or "").strip()


def marker_place(item: ElementTree.Element) -> tuple[float, float, float, float] | None:
    """Return the bounding box of the first shape value of an item, in um."""
    for value in item.iterfind("values/value"):
        kind, _, shape = (value.text or "").partition(":")
        if kind.strip() not in SHAPES:
            continue
        points = [(float(x), float(y)) for x, y in POINT.findall(shape)]
        if points:
            xs, ys = [x for x, _ in points], [y for _, y in points]
            return min(xs), min(ys), max(xs), max(ys)
    return None


def read_report(path: Path, cell: str) -> list[Marker]:
    """Return every marker of the deck's report, which must hold every antenna rule for cell."""
    if not path.is_file():
        raise ReportError(f"report {path.name} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise ReportError(f"report {path.name} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise ReportError(f"report {path.name} is not a KLayout report database")

    # Check that the report is the whole run on this cell
    top = text_of(root, "top-cell")
    if top != cell:
        raise ReportError(f"report {path.name} is for top cell {top!r}, not {cell!r}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise ReportError(f"report {path.name} has no categories or no items section")
    written = {text_of(category, "name") for category in categories.iter("category")}
    missing = [rule for rule in RULES if rule not in written]
    if len(missing) == len(RULES):
        raise ReportError(f"report {path.name} holds no antenna rule")
    if missing:
        raise ReportError(f"report {path.name} lacks rule {', '.join(missing)}")

    # Collect the markers, whatever their category
    markers = []
    for item in items.iterfind("item"):
        rule = (text_of(item, "category") or "").strip("'")
        if not rule:
            raise ReportError(f"report {path.name} holds a marker without a rule")
        owner = (text_of(item, "cell") or cell).split(":")[0]
        markers.append(Marker(rule, owner, marker_place(item)))
    return markers


def check_cell(cell: str, gds_dir: Path, runs_dir: Path, deck: Path, timeout: float = TIMEOUT_S) -> Verdict:
    layout = gds_dir / f"{cell}.gds"
    run_dir = runs_dir / cell

    # Empty the run folder
    try:
        empty_folder(run_dir)
    except OSError as error:
        return Verdict(False, f"cannot empty the run folder: {error}")

    # Check the input
    if not layout.is_file():
        return Verdict(False, f"GDS {layout} not found")

    # Run the antenna deck alone, single-threaded
    command = [
        sys.executable, str(deck),
        f"--path={layout.resolve()}",
        f"--topcell={cell}",
        f"--run_dir={run_dir.resolve()}",
        "--run_mode=deep",
        "--antenna_only",
        "--density_thr=1",
    ]
    output = run_dir / OUTPUT
    try:
        code = run_deck(command, run_dir, output, timeout)
    except OSError as error:
        return Verdict(False, f"deck could not be run: {error}")

    # Judge the result
    if code is None:
        return Verdict(False, f"deck did not finish within {timeout:g} s and was stopped, see {OUTPUT}")
    if code < 0:
        return Verdict(False, f"deck killed by signal {-code}, see {OUTPUT}")
    try:
        markers = read_report(run_dir / report_name(cell), cell)
    except ReportError as error:
        exited = f"deck exited with code {code}, " if code else ""
        return Verdict(False, f"{exited}{error}, see {OUTPUT}")
    if markers:
        order = {rule: index for index, rule in enumerate(RULES)}
        rules = sorted({marker.rule for marker in markers}, key=lambda rule: (order.get(rule, len(RULES)), rule))
        count = f"{len(markers)} marker" + ("s" if len(markers) > 1 else "")
        return Verdict(False, f"{count} ({', '.join(rules)})", tuple(markers))
    if code != 0:
        return Verdict(False, f"deck exited with code {code} although its report holds no marker, see {OUTPUT}")
    return Verdict(True, f"no marker on {len(RULES)} rules")


def find_deck(pdk_root: str | None) -> Path:
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set and --pdk-root was not given")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise RuntimeError(f"DRC runner {deck} not found")
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout binary not found on PATH")
    return deck


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every laid-out cell of the build)")
    parser.add_argument("--gds", type=Path, required=True, help="folder of CELL.gds")
    parser.add_argument("--runs", type=Path, required=True, help="folder for the run folders")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--deck", type=Path, help="script to run in place of the kit's run_drc.py")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds each cell may take")
    args = parser.parse_args(argv)

    # Locate the deck and tools
    try:
        if args.deck is None:
            deck = find_deck(args.pdk_root)
        elif args.deck.is_file():
            deck = args.deck
        else:
            raise RuntimeError(f"DRC runner {args.deck} not found")
    except RuntimeError as error:
        print(f"FAIL antenna: {error}", flush=True)
        return 1
    if not args.timeout > 0:
        print(f"FAIL antenna: time-out {args.timeout:g} s is not positive", flush=True)
        return 1

    # Take the cells from the build, so that a cell whose GDS is missing fails
    cells = args.cells or laid_out_names()
    if not cells:
        print("FAIL antenna: no cell given and the build lists no laid-out cell", flush=True)
        return 1

    # Check each cell
    failed = []
    started = time.monotonic()
    for cell in cells:
        print(f"running the antenna rules on {cell}", flush=True)
        begun = time.monotonic()
        verdict = check_cell(cell, args.gds, args.runs, deck, args.timeout)
        took = time.monotonic() - begun
        for marker in verdict.markers[:SHOWN_MARKERS]:
            print(f"{MARKER}: {cell} {marker.describe(cell)}", flush=True)
        if len(verdict.markers) > SHOWN_MARKERS:
            print(f"{MARKER}: {cell} and {len(verdict.markers) - SHOWN_MARKERS} more in "
                  f"{args.runs / cell / report_name(cell)}", flush=True)
        word = "PASS" if verdict.passed else "FAIL"
        print(f"{word} {cell}: {verdict.reason} in {took:.1f} s (run folder {args.runs / cell})", flush=True)
        if not verdict.passed:
            failed.append(cell)

    total = time.monotonic() - started
    print(f"antenna: {len(cells) - len(failed)} of {len(cells)} cells pass in {total:.1f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
