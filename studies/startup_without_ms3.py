"""Start-up with the start-up device MS3 left out."""

import argparse
import subprocess
import sys
from pathlib import Path

import variant

CORNERS = ("tt", "ss_cold", "ff_hot")
COPIES = ("dead", "fast", "slow")
MS3 = r',\s*single\("kick", self\.start_kick, Terminals\("MS3",[^)]*\), "VSS"\)'


def prepare(work: Path) -> Path:
    """Copy the project into work and build bias_gen without MS3."""
    copy = variant.copy_project(work / "project")
    variant.replace_once(copy / "src" / "bakrune" / "blocks" / "bias_gen.py", MS3, "", "the device MS3")
    variant.rebuild(copy)

    # Check the rebuilt view, so a change of the device's name cannot leave MS3 in place
    view = (copy / "views" / "bias_gen.spice").read_text()
    if "XMS3" in view or "XMS1" not in view:
        raise RuntimeError(f"{copy / 'views' / 'bias_gen.spice'} is not the reference without MS3")
    return copy


def read_rows(output: str) -> dict[str, dict[str, float]]:
    found = variant.figures(output, "startup")
    names = ["started"] + [f"{copy}_current" for copy in COPIES]
    rows = {}
    for corner in CORNERS:
        values = found.get(corner, {})
        missing = [name for name in names if name not in values]
        if missing:
            raise RuntimeError(f"no {', '.join(missing)} at {corner} in the startup run")
        rows[corner] = {name: float(values[name]) for name in names}
    return rows


def caught_at(rows: dict[str, dict[str, float]]) -> list[str]:
    """The corners at which the bench reads started = 0."""
    for corner, values in rows.items():
        if values["started"] not in (0, 1):
            raise RuntimeError(f"started = {values['started']:g} at {corner}, expected 0 or 1")
    return [corner for corner, values in rows.items() if values["started"] == 0]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=variant.ROOT / "build" / "startup_without_ms3")
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)

    print("building the views without MS3", flush=True)
    copy = prepare(args.work)

    print("simulating the startup bench at three corners", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/meyer_detector.toml", "startup", "--schematic", "-j", "2",
                             "--out", str(args.work / "sim")], cwd=copy, capture_output=True, text=True)
    log = args.work / "startup.txt"
    log.write_text(result.stdout + result.stderr)
    try:
        rows = read_rows(result.stdout)
    except RuntimeError as error:
        raise RuntimeError(f"{error}; see {log}") from None

    print("| Corner | started | zero-current copy (uA) | 1 us ramp (uA) | 10 ms ramp (uA) |")
    for corner, values in rows.items():
        currents = " | ".join(f"{values[f'{copy}_current'] * 1e6:.4g}" for copy in COPIES)
        print(f"| {corner} | {values['started']:g} | {currents} |")

    # The startup row must catch the missing device at one corner at least
    caught = caught_at(rows)
    if not caught:
        print("the reference starts without MS3 at every corner, so the startup row cannot catch it")
        return 1
    print(f"the startup row catches the missing MS3 at {', '.join(caught)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
