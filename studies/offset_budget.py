"""Offset sigma added by each part of the detector."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("rf_input", "meyer_core", "bias_gen", "gmc_filter", "meyer_detector")

# instance name patterns of each part, in the cell that holds it
PARTS = {
    "core pair M1, M2": ("meyer_core", r"^XM[12]_"),
    "core sinks": ("meyer_core", r"^XM(B[12]|S)_"),
    "filter input pairs": ("gmc_filter", r"^XM[AB]"),
    "filter mirrors": ("gmc_filter", r"^XM[DM]"),
    "filter drivers and sources": ("gmc_filter", r"^XM[NPT]"),
    "everything": (None, r"."),
}


def variant(work: Path, cell: str | None, pattern: str) -> Path:
    """Write views in which every transistor outside the part has its mismatch switched off."""
    folder = work / re.sub(r"\W+", "_", pattern + "_" + str(cell))
    views = folder / "views"
    views.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        lines = []
        for line in (ROOT / "views" / f"{name}.spice").read_text().splitlines():
            device = line.startswith("X") and " sg13_lv_" in line
            inside = (cell is None or name == cell) and re.match(pattern, line)
            lines.append(line + " mm_ok=0" if device and not inside else line)
        (views / f"{name}.spice").write_text("\n".join(lines) + "\n")

    config = (ROOT / "signoff" / "meyer_detector.toml").read_text()
    config = config.replace('schematic = "views/{cell}.spice"', f'schematic = "{views.relative_to(ROOT)}/{{cell}}.spice"')
    target = folder / "budget.toml"
    target.write_text(config)
    return target


def sigma(config: Path, corner: str) -> float:
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "dc", "--schematic",
                             "--corner", corner, "--samples", "30"], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"offset_mv=\S+\(sigma ([\d.e+-]+)\)", result.stdout)
    if not found:
        raise RuntimeError(f"no offset sigma in the run of {config}:\n{result.stdout}{result.stderr}")
    return float(found.group(1))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "offset_budget")
    args = parser.parse_args(argv)
    if args.work.exists():
        shutil.rmtree(args.work)
    print(f"| Part with mismatch | sigma at {args.corner} (mV) |")
    for label, (cell, pattern) in PARTS.items():
        print(f"| {label} | {sigma(variant(args.work, cell, pattern), args.corner):.3f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
