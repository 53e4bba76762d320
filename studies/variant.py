"""Copies of the project for the studies."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_LINE = re.compile(r"^(\w+) (\w+): (.*)$", re.MULTILINE)
FIGURE = re.compile(r"(\w+)=([-+\w.]+)")


def copy_project(target: Path) -> Path:
    """Copy the working tree into target, tracked files and new files that git does not ignore."""
    if target.exists():
        shutil.rmtree(target)
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")

    # Copy what the working tree holds; a tracked file deleted there stays out of the copy
    for name in filter(None, listed):
        source = ROOT / name
        if not source.is_file():
            continue
        destination = target / name
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, destination)
    return target


def replace_once(path: Path, pattern: str, replacement: str, what: str) -> None:
    """Replace the one match of a regular expression, and fail when there is none or more than one."""
    text = path.read_text()
    count = len(re.findall(pattern, text, re.MULTILINE))
    if count != 1:
        raise RuntimeError(f"{path} holds {count} matches for {what}, expected exactly one")
    path.write_text(re.sub(pattern, lambda _: replacement, text, flags=re.MULTILINE))


TOP_SCHEMATIC_ONLY = '[[cell]]\nname = "meyer_detector"\nlayout = ""\nlef = []\n'
BENCH_HEADER = re.compile(r'^\[\[bench\]\]\nname = "(\w+)"\n', re.MULTILINE)


def with_minutes(config: str, minutes: int = 120) -> str:
    """Give every bench of a configuration a time-out of minutes, for runs slower than CI's."""
    if config.count(TOP_SCHEMATIC_ONLY):
        raise RuntimeError("the configuration keeps the top cell to its schematic")
    if "\nminutes = " in config:
        raise RuntimeError("the configuration already sets a bench's minutes")
    config, count = BENCH_HEADER.subn(lambda found: found.group(0) + f"minutes = {minutes}\n", config)
    if not count:
        raise RuntimeError("the configuration holds no bench")
    return config


def rebuild(copy: Path) -> None:
    """Rebuild the views of a copy and put them in place of its committed ones."""
    subprocess.run(["make", "update-views", f"PYTHON={sys.executable}"], cwd=copy, check=True,
                   stdout=subprocess.DEVNULL)


def figures(output: str, bench: str) -> dict[str, dict[str, str]]:
    """Read the figures that `signoff sim` prints for one bench, by corner."""
    found = {}
    for name, corner, rest in SIGNOFF_LINE.findall(output):
        if name == bench:
            found[corner] = dict(FIGURE.findall(rest))
    return found
