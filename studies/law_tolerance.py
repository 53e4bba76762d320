"""Law bench at a tighter tolerance."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import variant

sys.path.insert(0, str(variant.ROOT / "src"))

from bakrune.analysis.law import LEVEL_LINE  # noqa: E402

LIMIT_DB = 0.05
FINE_RELTOL = "1e-6"
FINE_STEP = "10p"
BENCH = "law_tolerance"
TRAN = r"^tran (\S+) (\S+) 0 (\S+)$"
MEASURE = re.compile(r"^meas tran (\w+) avg detected from=(\S+) to=(\S+)$", re.MULTILINE)
OPTIONS = r'^(options = ".*?)reltol=([^\s"]+)(.*")$'
KEPT = ("off", "m40")


def derive_deck(text: str, step: str | None) -> str:
    """The law bench cut at the end of its -40 dBm level, at a largest step of step (the bench's own if None)."""
    measures = {found.group(1): found for found in MEASURE.finditer(text)}
    missing = [name for name in KEPT if name not in measures]
    if missing:
        raise RuntimeError(f"the law bench has no averaging line for {', '.join(missing)}")
    end = measures["m40"].group(3)

    # Stop the transient where the -40 dBm average ends
    tran = re.findall(TRAN, text, re.MULTILINE)
    if len(tran) != 1:
        raise RuntimeError(f"the law bench holds {len(tran)} tran lines of the form 'tran STEP STOP 0 MAX', "
                           "expected exactly one")
    step = step or tran[0][2]
    text = re.sub(TRAN, f"tran {step} {end} 0 {step}", text, flags=re.MULTILINE)

    # Drop the later levels, whose averages would fail in a run that stops early
    for name, found in measures.items():
        if name in KEPT:
            continue
        text = text.replace(found.group(0) + "\n", "")
        echoes = re.findall(rf"^echo .*\$&{name}\b.*\n", text, re.MULTILINE)
        if len(echoes) != 1:
            raise RuntimeError(f"the law bench prints the level {name} in {len(echoes)} lines, expected one")
        text = text.replace(echoes[0], "")
    return text


def set_reltol(config: str, reltol: str) -> tuple[str, str]:
    """The configuration with another reltol in its [spice] options, and the reltol it had."""
    found = re.findall(OPTIONS, config, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the configuration holds {len(found)} options lines with a reltol, expected exactly one")
    return re.sub(OPTIONS, rf"\g<1>reltol={reltol}\g<3>", config, flags=re.MULTILINE), found[0][1]


def rectified(log: str) -> float:
    """The -40 dBm level less the no-input level, from a run's log."""
    levels = {}
    for line in log.splitlines():
        if line.startswith("law_level"):
            found = LEVEL_LINE.fullmatch(line.rstrip())
            if not found or found.group(1) in levels:
                raise RuntimeError(f"unreadable or repeated level line {line!r}")
            levels[found.group(1)] = float(found.group(2))
    if set(levels) != {"off", "-40"}:
        raise RuntimeError(f"the run printed the levels {sorted(levels)}, expected off and -40")
    value = levels["-40"] - levels["off"]
    if not (math.isfinite(value) and value > 0):
        raise RuntimeError(f"the rectified -40 dBm level is {value:g} V")
    return value


def difference_db(coarse: float, fine: float) -> float:
    return abs(10 * math.log10(fine / coarse))


def prepare(work: Path) -> tuple[Path, str]:
    """Copy the project and write a coarse and a fine configuration, each with its cut deck."""
    copy = variant.copy_project(work / "project")
    bench = (copy / "benches" / "law.sp").read_text()
    config = (copy / "signoff" / "meyer_detector.toml").read_text()
    fine_config, reltol = set_reltol(config, FINE_RELTOL)

    # Write each deck and its configuration
    for name, text, step in (("coarse", config, None), ("fine", fine_config, FINE_STEP)):
        (copy / "benches" / f"{BENCH}_{name}.sp").write_text(derive_deck(bench, step))
        entry = f'\n[[bench]]\nname = "{BENCH}"\ndeck = "benches/{BENCH}_{name}.sp"\n'
        (copy / "signoff" / f"{BENCH}_{name}.toml").write_text(text + entry)
    return copy, reltol


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=variant.ROOT / "build" / "law_tolerance")
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    copy, reltol = prepare(args.work)

    # Run both at once, one core each
    print(f"simulating the law bench to the end of -40 dBm at tt: reltol {reltol} with the bench's step, "
          f"and reltol {FINE_RELTOL} with a {FINE_STEP} step", flush=True)
    runs = {}
    for name in ("coarse", "fine"):
        command = ["signoff", "sim", f"signoff/{BENCH}_{name}.toml", BENCH, "--schematic", "--corner", "tt",
                   "-j", "1", "--out", str(args.work / name)]
        with open(args.work / f"{name}.txt", "w") as log:
            runs[name] = subprocess.Popen(command, cwd=copy, stdout=log, stderr=subprocess.STDOUT)

    # Read each run's levels
    values = {}
    for name, process in runs.items():
        process.wait()
        folder = args.work / name / "spec" / BENCH / "tt"
        if process.returncode != 0 or not (folder / "run.log").is_file():
            raise RuntimeError(f"the {name} run failed; see {args.work / (name + '.txt')}")
        header = (folder / "run.sp").read_text()
        wanted = FINE_RELTOL if name == "fine" else reltol
        if f"reltol={wanted}" not in header:
            raise RuntimeError(f"{folder / 'run.sp'} does not set reltol={wanted}")
        values[name] = rectified((folder / "run.log").read_text())
        print(f"{name}: -40 dBm less no input = {values[name] * 1e6:.4f} uV", flush=True)

    difference = difference_db(values["coarse"], values["fine"])
    print(f"difference = {difference:.4f} dB (at most {LIMIT_DB} dB)")
    return 0 if difference <= LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
