"""Write every cell's views under build/."""

import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from bakrune import examples, views
from bakrune.blocks.meyer_detector import MeyerDetector

FOLDERS = ("gds", "views")


def cells() -> list:
    top = MeyerDetector()
    return top.children() + [top] + examples.cells()


def laid_out(described) -> bool:
    return getattr(described, "has_layout", True)


def laid_out_names() -> list[str]:
    return [described.name for described in cells() if laid_out(described)]


def write_views(described, folder: Path) -> None:
    for form in ("spice", "cdl"):
        (folder / "views" / f"{described.name}.{form}").write_text(described.subcircuit(form))
    if not laid_out(described):
        return
    layout = db.Layout()
    cell = described.layout(layout)
    views.write_gds(cell, folder / "gds" / f"{described.name}.gds")
    (folder / "views" / f"{described.name}.lef").write_text(views.lef(cell, described.ports()))


def build(out: Path) -> None:
    """Build every cell into a fresh folder, then put its gds and views in place of the old ones."""
    described = cells()
    names = [cell.name for cell in described]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cells: {', '.join(repeated)} built twice")

    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=out))
    try:
        for folder in FOLDERS:
            (staging / folder).mkdir()
        for cell in described:
            print(f"building {cell.name}", flush=True)
            write_views(cell, staging)

        # swap the finished folders in
        for folder in FOLDERS:
            target = out / folder
            if target.is_dir() and not target.is_symlink():
                shutil.rmtree(target)
            elif target.exists() or target.is_symlink():
                target.unlink()
            (staging / folder).rename(target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--list", action="store_true", help="print the names of the laid-out cells and stop")
    args = parser.parse_args(argv)
    if args.list:
        print("\n".join(laid_out_names()))
        return 0
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
