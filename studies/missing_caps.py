"""Settling with each filter capacitor left out."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import variant

ROOT = variant.ROOT
SECTIONS = ("P1", "P2", "N1", "N2")
CONFIG = "signoff/meyer_detector.toml"
LINE = '        parts["miller"] = self.miller(f"{self.name}_X", signal_out)'


def without(section: str) -> str:
    """The line that adds the Miller capacitor, kept for every section but one."""
    return f'        if self.name != "{section}":\n    {LINE}'


def prepare(section: str, work: Path, extracted: bool = False) -> Path:
    """Copy the project into work and leave out one section's Miller capacitor, from its netlist and its layout."""
    copy = variant.copy_project(work / section)
    variant.replace_once(copy / "src" / "bakrune" / "blocks" / "gmc_filter.py", "^" + re.escape(LINE) + "$",
                         without(section), "the line that adds the Miller capacitor")
    variant.rebuild(copy)
    if extracted:
        config = copy / CONFIG
        config.write_text(variant.with_minutes(config.read_text()))
    return copy


def run(section: str, work: Path, extracted: bool = False, jobs: int = 2) -> dict[str, str]:
    print(f"building the views without C{section}", flush=True)
    copy = prepare(section, work, extracted)

    # On the extracted top cell, signoff builds the layout and extracts it first
    command = ["signoff", "sim", CONFIG, "step", "-j", str(jobs)] + ([] if extracted else ["--schematic"])
    print(f"simulating the step bench without C{section}: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    (work / f"{section}.txt").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^step (\w+): .*?settle_us=([-\d.e+]+)", result.stdout, re.MULTILINE))
    missing = [corner for corner in ("tt", "ss_cold", "ff_hot") if corner not in found]
    if missing:
        raise RuntimeError(f"no settle_us for {section} at {', '.join(missing)}; see {work / (section + '.txt')}")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sections", nargs="*", default=list(SECTIONS))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "missing_caps")
    parser.add_argument("--extracted", action="store_true", help="run on the top cell's R/C extraction")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    rows = {section: run(section, args.work, args.extracted, args.jobs) for section in args.sections}
    print("| Missing | tt (us) | ss_cold (us) | ff_hot (us) |")
    for section, values in rows.items():
        print(f"| C{section} | {values['tt']} | {values['ss_cold']} | {values['ff_hot']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
