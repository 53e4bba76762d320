"""KLayout LVS of built cells."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bakrune.build import laid_out_names

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
OUTPUT = "run_lvs.out"
MATCH = "PASS (netlists match)"
TIMEOUT_S = 1800


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str


def summary_values(log_text: str, key: str) -> list[str | None]:
    """Return the value of every summary row named key, or None where a row cannot be read."""
    marker = re.compile(rf"\|\s*{key}\s*\|")
    row = re.compile(rf".*?\|\s*{key}\s*\|\s*([^|]*?)\s*\|")
    values = []
    for line in log_text.splitlines():
        if not marker.search(line):
            continue
        found = row.fullmatch(line.rstrip())
        values.append(found.group(1) if found and found.group(1) else None)
    return values


def read_status(log_text: str) -> Verdict:
    statuses = summary_values(log_text, "Status")
    if not statuses:
        return Verdict(False, "no Status line in the deck output")
    if len(statuses) > 1:
        return Verdict(False, f"{len(statuses)} Status lines in the deck output")
    if statuses[0] is None:
        return Verdict(False, "unreadable Status line in the deck output")
    if statuses[0] != "PASS":
        return Verdict(False, f"deck reports Status {statuses[0]}")

    # Demand the match in the Outcome row too. The deck prints Status PASS for any
    # outcome text that contains PASS, including its own "no explicit PASS/FAIL
    # signature found" message.
    outcomes = summary_values(log_text, "Outcome")
    if len(outcomes) != 1 or outcomes[0] is None or MATCH not in outcomes[0]:
        return Verdict(False, "deck reports Status PASS but no netlist match in its Outcome line")
    return Verdict(True, "netlists match")


def empty_folder(run_dir: Path) -> None:
    if run_dir.is_dir() and not run_dir.is_symlink():
        shutil.rmtree(run_dir)
    elif run_dir.exists() or run_dir.is_symlink():
        run_dir.unlink()
    run_dir.mkdir(parents=True)


def run_deck(command: list[str], run_dir: Path, output: Path, timeout: float) -> int | None:
    """Run the deck in its own process group and return its exit code, or None when it ran out of time."""
    with output.open("w") as stream:
        process = subprocess.Popen(command, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            # Stop KLayout too, which the deck starts as a child of its own
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def instances(text: str) -> list[str]:
    """Names of the subcircuits that the X lines of a CDL netlist call."""
    called = []
    for line in text.splitlines():
        if line[:1] not in ("X", "x"):
            continue
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) < 2:
            raise ValueError(f"unreadable instance line {line!r}")
        called.append(fields[-1])
    return called


def gather_netlist(cell: str, netlist_dir: Path) -> str:
    """The cell's CDL with the CDL of every cell of the folder that it calls, at any depth."""
    texts, queue = {}, [cell]
    while queue:
        name = queue.pop(0)
        if name in texts:
            continue
        texts[name] = (netlist_dir / f"{name}.cdl").read_text()
        queue += [called for called in instances(texts[name])
                  if called not in texts and (netlist_dir / f"{called}.cdl").is_file()]
    return "\n".join(texts.values())


def check_cell(cell: str, gds_dir: Path, netlist_dir: Path, runs_dir: Path, deck: Path,
               timeout: float = TIMEOUT_S) -> Verdict:
    layout = gds_dir / f"{cell}.gds"
    netlist = netlist_dir / f"{cell}.cdl"
    run_dir = runs_dir / cell

    # Empty the run folder
    try:
        empty_folder(run_dir)
    except OSError as error:
        return Verdict(False, f"cannot empty the run folder: {error}")

    # Check the inputs
    if not layout.is_file():
        return Verdict(False, f"GDS {layout} not found")
    if not netlist.is_file():
        return Verdict(False, f"CDL {netlist} not found")

    # add the netlists of the cells it calls, for a cell built of other cells
    try:
        gathered = gather_netlist(cell, netlist_dir)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return Verdict(False, f"CDL {netlist} could not be read: {error}")
    if gathered != netlist.read_text():
        netlist = run_dir / f"{cell}.gathered.cdl"
        netlist.write_text(gathered)

    # Run the deck
    command = [
        sys.executable, str(deck),
        f"--layout={layout.resolve()}",
        f"--netlist={netlist.resolve()}",
        f"--topcell={cell}",
        f"--run_dir={run_dir.resolve()}",
        "--run_mode=deep",
    ]
    output = run_dir / OUTPUT
    try:
        code = run_deck(command, run_dir, output, timeout)
        log_text = output.read_text(errors="replace")
    except OSError as error:
        return Verdict(False, f"deck could not be run: {error}")

    # Judge the result
    if code is None:
        return Verdict(False, f"deck did not finish within {timeout:g} s and was stopped, see {OUTPUT}")
    if code < 0:
        return Verdict(False, f"deck killed by signal {-code}, see {OUTPUT}")
    if code != 0:
        return Verdict(False, f"deck exited with code {code}, see {OUTPUT}")
    return read_status(log_text)


def find_deck(pdk_root: str | None) -> Path:
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set and --pdk-root was not given")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise RuntimeError(f"LVS deck {deck} not found")
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout binary not found on PATH")
    return deck


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every laid-out cell of the build)")
    parser.add_argument("--gds", type=Path, required=True, help="folder of CELL.gds")
    parser.add_argument("--netlists", type=Path, required=True, help="folder of CELL.cdl")
    parser.add_argument("--runs", type=Path, required=True, help="folder for the run folders")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--deck", type=Path, help="LVS script to run in place of the kit's run_lvs.py")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds each cell may take")
    args = parser.parse_args(argv)

    # Locate the deck and tools
    try:
        if args.deck is None:
            deck = find_deck(args.pdk_root)
        elif args.deck.is_file():
            deck = args.deck
        else:
            raise RuntimeError(f"LVS deck {args.deck} not found")
    except RuntimeError as error:
        print(f"FAIL klayout-lvs: {error}", flush=True)
        return 1
    if not args.timeout > 0:
        print(f"FAIL klayout-lvs: time-out {args.timeout:g} s is not positive", flush=True)
        return 1

    # Take the cells from the build, so that a cell whose GDS is missing fails
    cells = args.cells or laid_out_names()
    if not cells:
        print("FAIL klayout-lvs: no cell given and the build lists no laid-out cell", flush=True)
        return 1

    # Check each cell
    failed = []
    for cell in cells:
        print(f"running KLayout LVS on {cell}", flush=True)
        verdict = check_cell(cell, args.gds, args.netlists, args.runs, deck, args.timeout)
        word = "PASS" if verdict.passed else "FAIL"
        print(f"{word} {cell}: {verdict.reason} (run folder {args.runs / cell})", flush=True)
        if not verdict.passed:
            failed.append(cell)

    print(f"klayout-lvs: {len(cells) - len(failed)} of {len(cells)} cells pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
