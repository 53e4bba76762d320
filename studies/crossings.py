"""Offset and settling at the crossings of the corners."""

import argparse
import csv
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import variant

SAMPLES = 30
CONFIG = "signoff/crossings.toml"
STEP_DECK = 'deck = "benches/step.sp"'
BOTH_STEPS_DECK = 'deck = "studies/step_both.sp"'


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str

    def corner(self) -> str:
        return (f'\n[[corner]]\nname = "{self.name}"\nprocess = "{self.process}"\nvdd = {self.vdd}\n'
                f'temp = {self.temp}\nres = "{self.passives}"\ncap = "{self.passives}"\n')


# The passive crossings keep the temperature of their transistor corner, so each differs
# from a locked corner in its resistors and capacitors alone.
CROSSINGS = (
    Crossing("ss_cold_low", "ss", 1.08, -40, "wcs"),
    Crossing("ff_hot_low", "ff", 1.08, 125, "bcs"),
    Crossing("ss_cold_bcs", "ss", 1.2, -40, "bcs"),
    Crossing("ff_hot_wcs", "ff", 1.2, 125, "wcs"),
)


def prepare(work: Path, crossings, extracted: bool = False) -> Path:
    """Copy the project and write a configuration that adds the crossings as corners.

    On the schematic both steps are timed, up and down. On the extracted top cell the bench's
    step up alone is timed, because both steps take twice as long and a simulated microsecond
    of the extracted cell costs several times the schematic's.
    """
    copy = variant.copy_project(work / "project")
    config = (copy / "signoff" / "meyer_detector.toml").read_text()
    if config.count(STEP_DECK) != 1:
        raise RuntimeError(f"expected one bench with {STEP_DECK} in the configuration")
    if extracted:
        config = variant.with_minutes(config)
        variant.rebuild(copy)
    else:
        config = config.replace(STEP_DECK, BOTH_STEPS_DECK)
    (copy / CONFIG).write_text(config + "".join(crossing.corner() for crossing in crossings))
    return copy


def limits(copy: Path) -> dict[str, dict]:
    """The locked rows by figure."""
    with open(copy / "signoff" / "meyer_detector.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"]: row for row in rows}


def offset_statistics(values_csv: str, corner: str) -> tuple[float, float]:
    """Mean and 3 sigma of the offset row at one corner, from signoff's mean - 3 sigma and mean + 3 sigma."""
    bounds = [float(row["value"]) for row in csv.DictReader(values_csv.splitlines())
              if row["row"] == "offset" and row["where"] == f"{corner}, 3sigma of {SAMPLES} samples"]
    if len(bounds) != 2:
        raise RuntimeError(f"expected mean - 3 sigma and mean + 3 sigma of {SAMPLES} samples at {corner}, "
                           f"found {len(bounds)} values")
    low, high = sorted(bounds)
    return (low + high) / 2, (high - low) / 2


def read_rows(output: str, values_csv: str, corners) -> dict[str, dict[str, float]]:
    dc, step = variant.figures(output, "dc"), variant.figures(output, "step")
    rows = {}
    for corner in corners:
        wanted = (("dc", dc, "supply_current_ua"), ("step", step, "settle_us"), ("step", step, "overshoot_pct"),
                  ("step", step, "settle_half_pct_us"))
        missing = [f"{bench}.{name}" for bench, found, name in wanted if name not in found.get(corner, {})]
        if missing:
            raise RuntimeError(f"no {', '.join(missing)} at {corner}")
        current = float(dc[corner]["supply_current_ua"])
        settle = {name: float(step[corner][name]) for name in ("settle_us", "overshoot_pct", "settle_half_pct_us")}
        mean, three_sigma = offset_statistics(values_csv, corner)
        rows[corner] = {"supply_current_ua": current, "offset_mean_mv": mean, "offset_3sigma_mv": three_sigma,
                        **settle}
    return rows


def misses(row: dict[str, float], locked: dict[str, dict]) -> list[str]:
    """The locked rows that one crossing misses."""
    found = []
    current = locked["dc.supply_current_ua"]
    if row["supply_current_ua"] > current["max"]:
        found.append("total current")
    offset = locked["dc.offset_mv"]
    low, high = row["offset_mean_mv"] - row["offset_3sigma_mv"], row["offset_mean_mv"] + row["offset_3sigma_mv"]
    if low < offset["min"] or high > offset["max"]:
        found.append("offset")
    if row["settle_us"] > locked["step.settle_us"]["max"]:
        found.append("settling")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("crossings", nargs="*", default=[crossing.name for crossing in CROSSINGS])
    parser.add_argument("--work", type=Path, default=variant.ROOT / "build" / "crossings")
    parser.add_argument("--extracted", action="store_true", help="run on the top cell's R/C extraction")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    known = {crossing.name: crossing for crossing in CROSSINGS}
    unknown = [name for name in args.crossings if name not in known]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}; known: {', '.join(known)}")
    crossings = [known[name] for name in args.crossings]
    args.work.mkdir(parents=True, exist_ok=True)

    print("copying the project", flush=True)
    copy = prepare(args.work, crossings, args.extracted)

    # Run dc with its Monte Carlo, then step without samples, which signoff would otherwise
    # repeat for every sample
    corners = ",".join(args.crossings)
    outputs = {}
    for bench, samples in (("dc", SAMPLES), ("step", 0)):
        command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", str(samples),
                   "-j", str(args.jobs), "--out", str(args.work / bench)] + ([] if args.extracted else ["--schematic"])
        print(f"simulating {bench} with {samples} samples: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        log = args.work / f"{bench}.txt"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RuntimeError(f"signoff sim {bench} failed with exit {result.returncode}; see {log}")
        outputs[bench] = result.stdout

    values = args.work / "dc" / "spec" / "values.csv"
    if not values.is_file():
        raise RuntimeError(f"{values} not found")
    try:
        rows = read_rows(outputs["dc"] + outputs["step"], values.read_text(), args.crossings)
    except RuntimeError as error:
        raise RuntimeError(f"{error}; see {args.work / 'dc.txt'} and {args.work / 'step.txt'}") from None

    locked = limits(copy)
    print("| Crossing | Process | VDD (V) | Temp (C) | R and C | Current (uA) | Offset mean (mV) | 3 sigma (mV) "
          "| settle_us | Overshoot (%) | 0.5 % settle (us) | Misses |")
    missed = False
    for crossing in crossings:
        row = rows[crossing.name]
        found = misses(row, locked)
        missed = missed or bool(found)
        print(f"| {crossing.name} | {crossing.process} | {crossing.vdd:g} | {crossing.temp:g} | {crossing.passives} "
              f"| {row['supply_current_ua']:.1f} | {row['offset_mean_mv']:.2f} | {row['offset_3sigma_mv']:.2f} "
              f"| {row['settle_us']:.3f} | {row['overshoot_pct']:.2f} | {row['settle_half_pct_us']:.3f} "
              f"| {', '.join(found) or 'none'} |")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
