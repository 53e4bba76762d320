"""Settling with each filter capacitor left out."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SECTIONS = ("P1", "P2", "N1", "N2")
LINE = "        return devices + self.miller(first, signal_out).devices()"


def prepare(section: str, work: Path) -> Path:
    """Copy the tracked sources into work and leave out one section's Miller capacitor."""
    copy = work / section
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)

    source = copy / "src" / "bakrune" / "blocks" / "gmc_filter.py"
    text = source.read_text()
    if text.count(LINE) != 1:
        raise RuntimeError(f"{source} no longer has the line that adds the Miller capacitor")
    source.write_text(text.replace(LINE, f'        if prefix == "{section}":\n            return devices\n' + LINE))
    subprocess.run(["make", "update-views", f"PYTHON={sys.executable}"], cwd=copy, check=True,
                   stdout=subprocess.DEVNULL)
    return copy


def run(section: str, work: Path) -> dict[str, str]:
    copy = prepare(section, work)
    print(f"simulating the step bench without C{section}", flush=True)
    result = subprocess.run(["signoff", "sim", "signoff/meyer_detector.toml", "step", "--schematic"],
                            cwd=copy, capture_output=True, text=True)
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
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    rows = {section: run(section, args.work) for section in args.sections}
    print("| Missing | tt (us) | ss_cold (us) | ff_hot (us) |")
    for section, values in rows.items():
        print(f"| C{section} | {values['tt']} | {values['ss_cold']} | {values['ff_hot']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
