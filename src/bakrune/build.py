"""Write every cell's views under build/."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from bakrune import views
from bakrune.blocks.meyer_detector import MeyerDetector


def cells():
    top = MeyerDetector()
    return top.children() + [top]


def build(out: Path) -> None:
    for folder in ("gds", "views"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for described in cells():
        print(f"building {described.name}", flush=True)
        for form in ("spice", "cdl"):
            (out / "views" / f"{described.name}.{form}").write_text(described.subcircuit(form))
        if not getattr(described, "has_layout", True):
            continue
        layout = db.Layout()
        cell = described.layout(layout)
        views.write_gds(cell, out / "gds" / f"{described.name}.gds")
        (out / "views" / f"{described.name}.lef").write_text(views.lef(cell, described.ports()))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
