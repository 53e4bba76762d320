"""Size of the filter's Miller capacitors."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db

import missing_caps
import variant

ROOT = variant.ROOT
sys.path.insert(0, str(ROOT / "src"))

from bakrune.blocks.gmc_filter import Section  # noqa: E402

SIZES = (4, 3, 2)
CORNERS = ("tt", "ss_cold", "ff_hot")
SECTIONS = ("P1", "P2")
UNITS_LINE = "    capacitor_units: int = 4"
LOCKED_CONFIG = "signoff/meyer_detector.toml"
CONFIG = "signoff/miller_size.toml"
NOISE_DECK = "studies/detector_noise.sp"
STEP_FIGURES = ("settle_us", "settle_half_pct_us", "overshoot_pct")
NOISE_FIGURES = ("noise_uv", "density_10k_nv", "density_1meg_nv", "noise_from_10hz_uv")
WINDOW_US = 3.2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MISMATCH = re.compile(rf"^dc (\w+) mismatch: .*\boffset_mv=({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
MISMATCH_LINE = re.compile(r"^dc (\w+) mismatch:.*$", re.MULTILINE)
SAMPLES = 30
LOOP_FIGURES = ("ugf_mhz", "phase_margin_deg", "gm1_us", "miller_pf", "pole_mhz")
PRINTED = re.compile(r"^(\w+) = (\S*)[ \t]*$", re.MULTILINE)


def settling_limit() -> float:
    """The settling row's limit in us, from the locked limits."""
    with open(ROOT / "signoff" / "meyer_detector.limits.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["figure"] == "step.settle_us"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise RuntimeError(f"expected one settling row with a max in the limits, found {len(rows)}")
    return float(rows[0]["max"])


def with_units(copy: Path, units: int) -> None:
    if units != 4:
        variant.replace_once(copy / "src" / "bakrune" / "blocks" / "gmc_filter.py", "^" + re.escape(UNITS_LINE) + "$",
                             f"    capacitor_units: int = {units}", "the Miller capacitor's unit count")


def prepare(units: int, target: Path, missing: str | None = None) -> Path:
    """Copy the project with every Miller capacitor at units units, and leave out one section's when asked."""
    copy = variant.copy_project(target)
    with_units(copy, units)
    if missing:
        variant.replace_once(copy / "src" / "bakrune" / "blocks" / "gmc_filter.py",
                             "^" + re.escape(missing_caps.LINE) + "$", missing_caps.without(missing),
                             "the line that adds the Miller capacitor")
    variant.rebuild(copy)

    # Add the noise deck as a bench of a configuration of the copy's own
    config = (copy / "signoff" / "meyer_detector.toml").read_text()
    (copy / CONFIG).write_text(config + f'\n[[bench]]\nname = "noise"\ndeck = "{NOISE_DECK}"\n')
    return copy


def simulate(copy: Path, config: str, bench: str, log: Path, jobs: int, extra=()) -> str:
    command = ["signoff", "sim", config, bench, "--schematic", "-j", str(jobs), "--out", str(log.with_suffix("")),
               *extra]
    print(f"running {' '.join(command)} in {copy}", flush=True)
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result.stdout + result.stderr


def output_of(copy: Path, bench: str, log: Path, jobs: int, reuse: bool, extra=()) -> str:
    if reuse and log.is_file():
        print(f"reading the earlier {bench} run from {log}", flush=True)
        return log.read_text()
    config = CONFIG if bench == "noise" else LOCKED_CONFIG
    return simulate(copy, config, bench, log, jobs, extra)


def loop(copy: Path, section: str, corner: str, folder: Path) -> dict[str, float]:
    """Run the section's loop in the copy, so that the section is described by the copy's own sources."""
    command = [sys.executable, "studies/section_loop.py", "--section", section, "--corner", corner,
               "--work", str(folder)]
    print(f"running {' '.join(command[1:])} in {copy}", flush=True)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(copy / "src"), "OMP_NUM_THREADS": "1"})
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the loop of {section} at {corner} failed; see {folder / 'loop.log'}")
    return read_printed(result.stdout, LOOP_FIGURES)


def read_printed(text: str, names) -> dict[str, float]:
    """Every 'name = number' line of a run; a missing, repeated or garbled figure fails."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no {name} printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} = {found[name]} is out of range")
    return values


def numbers(found: dict[str, dict[str, str]], names, bench: str) -> dict[str, dict[str, float]]:
    """Figures of each corner as numbers; a missing corner, a missing figure or a garbled number fails."""
    table = {}
    for corner in CORNERS:
        if corner not in found:
            raise ValueError(f"{bench} printed no figures at {corner}")
        row = {}
        for name in names:
            if name not in found[corner]:
                raise ValueError(f"{bench} printed no {name} at {corner}")
            text = found[corner][name]
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{bench} printed {name} = {text!r} at {corner}, which is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{bench} printed {name} = {text} at {corner}, which is out of range")
            row[name] = value
        table[corner] = row
    return table


def read_step(output: str) -> dict[str, dict[str, float]]:
    return numbers(variant.figures(output, "step"), STEP_FIGURES, "step")


def read_noise(output: str) -> dict[str, dict[str, float]]:
    return numbers(variant.figures(output, "noise"), NOISE_FIGURES, "noise")


def offset_sigma(output: str, corner: str) -> float:
    """Offset sigma in mV at one corner, from dc's mismatch line."""
    lines = [found for found in MISMATCH_LINE.finditer(output) if found.group(1) == corner]
    if len(lines) != 1:
        raise ValueError(f"dc printed {len(lines)} mismatch lines at {corner}, expected one")
    parsed = MISMATCH.match(lines[0].group(0))
    if not parsed:
        raise ValueError(f"dc's mismatch line at {corner} holds no offset sigma: {lines[0].group(0)!r}")
    return float(parsed.group(4))


def offset_bounds(values_csv: str, corner: str) -> tuple[float, float]:
    """Mean - 3 sigma and mean + 3 sigma in mV at one corner, from signoff's values of the offset row."""
    bounds = [float(row["value"]) for row in csv.DictReader(values_csv.splitlines())
              if row.get("row") == "offset" and row.get("where") == f"{corner}, 3sigma of {SAMPLES} samples"]
    if len(bounds) != 2 or not all(math.isfinite(value) for value in bounds):
        raise ValueError(f"expected mean - 3 sigma and mean + 3 sigma of {SAMPLES} samples at {corner}, "
                         f"found {bounds}")
    low, high = sorted(bounds)
    return low, high


def worst(values: dict[str, float], largest: bool = True) -> str:
    """The corner of the largest value, or of the least one; a tie keeps the first corner in order."""
    if not values:
        raise ValueError("no values to pick the worst from")
    chosen = None
    for corner, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{corner}: {value} is out of range")
        if chosen is None or (value > values[chosen] if largest else value < values[chosen]):
            chosen = corner
    return chosen


def caught(settle_us: float, limit: float) -> bool:
    """A missing capacitor is caught when the settling row fails, which the window length always does."""
    return settle_us > limit


def array_area(units: int, columns: int | None = None) -> tuple[float, float]:
    """Width and height in um of one section's Miller array as the product places it."""
    array = Section("P1", capacitor_units=units).miller("P1_X", "MIDP")
    if columns is not None:
        array = replace(array, columns=columns)
    layout = db.Layout()
    cell = layout.create_cell("miller")
    outline = array.place(cell, 0, 0).outline
    if outline is None or outline.empty():
        raise RuntimeError(f"the array of {units} units has no outline")
    return outline.width(), outline.height()


def study_size(units: int, work: Path, jobs: int, reuse: bool, parts) -> dict:
    """Figures of one size by part; a part that fails holds its error instead."""
    folder = work / f"u{units}"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"building the views with {units} units per Miller capacitor", flush=True)
    copy = prepare(units, folder / "project")

    # Read each part, keeping its error when it cannot be read
    def attempt(name, read):
        if name not in parts:
            return
        try:
            result[name] = read()
        except (OSError, RuntimeError, ValueError) as error:
            print(f"{name} with {units} units failed: {error} (logs in {folder})", flush=True)
            result[name] = str(error)

    result = {}
    attempt("step", lambda: read_step(output_of(copy, "step", folder / "step.log", jobs, reuse)))
    if "dc" in parts:
        output = output_of(copy, "dc", folder / "dc.log", jobs, reuse, ("--samples", str(SAMPLES)))
        values_path = folder / "dc" / "spec" / "values.csv"
        values = values_path.read_text() if values_path.is_file() else ""
        result["dc"] = {}
        for corner in CORNERS:
            row = {}
            for name, read in (("sigma", lambda: offset_sigma(output, corner)),
                               ("bounds", lambda: offset_bounds(values, corner))):
                try:
                    row[name] = read()
                except ValueError as error:
                    print(f"dc with {units} units at {corner} failed: {error}", flush=True)
                    row[name] = str(error)
            result["dc"][corner] = row
    attempt("noise", lambda: read_noise(output_of(copy, "noise", folder / "noise.log", jobs, reuse)))
    attempt("loop", lambda: {(section, corner): loop(copy, section, corner, folder / f"loop_{section}_{corner}")
                             for corner in CORNERS for section in SECTIONS})
    return result


def study_missing(units: int, section: str, work: Path, jobs: int, reuse: bool) -> dict[str, float] | str:
    folder = work / "missing" / f"u{units}" / section
    folder.mkdir(parents=True, exist_ok=True)
    print(f"building the views with {units} units and C{section} left out", flush=True)
    copy = prepare(units, folder / "project", missing=section)
    try:
        steps = read_step(output_of(copy, "step", folder / "step.log", jobs, reuse))
    except ValueError as error:
        print(f"step with {units} units without C{section} failed: {error} (log {folder / 'step.log'})", flush=True)
        return str(error)
    return {corner: steps[corner]["settle_us"] for corner in CORNERS}


def table(title: str, header: str, rows) -> None:
    if not rows:
        return
    print(f"\n{title}\n{header}")
    for row in rows:
        print(row)


def report(sizes: dict[int, dict], missing: dict, limit: float) -> bool:
    """Print the tables and return whether every figure was read."""
    failed = []

    def part(units, name):
        found = sizes[units].get(name)
        if isinstance(found, str):
            failed.append(f"{name} with {units} units: {found}")
            return None
        return found

    rows = []
    for units in sizes:
        step = part(units, "step")
        if step:
            rows += [f"| {units} | {corner} | {step[corner]['settle_us']:.4g} | {step[corner]['settle_half_pct_us']:.4g} | "
                     f"{step[corner]['overshoot_pct']:.3g} |" for corner in CORNERS]
            slowest = worst({corner: step[corner]["settle_half_pct_us"] for corner in CORNERS})
            margin = limit - step[worst({corner: step[corner]["settle_us"] for corner in CORNERS})]["settle_us"]
            rows.append(f"| {units} | slowest at 0.5 %: {slowest} | margin to {limit:g} us: {margin:.3g} us | | |")
    table("Step bench", "| Units | Corner | settle_us | settle_half_pct_us | overshoot_pct |", rows)

    rows = []
    for units in sizes:
        loops = part(units, "loop")
        if loops:
            rows += [f"| {units} | {corner} | {section} | {row['ugf_mhz']:.3f} | {row['phase_margin_deg']:.1f} | "
                     f"{row['gm1_us']:.2f} | {row['miller_pf']:.3f} | {row['pole_mhz']:.3f} | "
                     f"{row['ugf_mhz'] / row['pole_mhz']:.2f} |" for (section, corner), row in loops.items()]
            least = worst({f"{section} at {corner}": row["phase_margin_deg"]
                           for (section, corner), row in loops.items()}, largest=False)
            rows.append(f"| {units} | least phase margin: {least} | | | | | | | |")
    table("Section loops", "| Units | Corner | Section | UGF (MHz) | PM (deg) | gm1 (uS) | C (pF) | gm1/2piC (MHz) | "
          "UGF / (gm1/2piC) |", rows)

    rows = []
    for units in sizes:
        offsets = sizes[units].get("dc") or {}
        for corner, row in offsets.items():
            for name, value in row.items():
                if isinstance(value, str):
                    failed.append(f"offset {name} with {units} units at {corner}: {value}")
            sigma = "not measured" if isinstance(row["sigma"], str) else f"{row['sigma']:.3g}"
            bounds = ("not given", "not given") if isinstance(row["bounds"], str) else \
                tuple(f"{value:.3f}" for value in row["bounds"])
            rows.append(f"| {units} | {corner} | {sigma} | {bounds[0]} | {bounds[1]} |")
    table("Offset, 30 samples", "| Units | Corner | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |", rows)

    rows = []
    for units in sizes:
        noise = part(units, "noise")
        if noise:
            rows += [f"| {units} | {corner} | {noise[corner]['noise_uv']:.1f} | {noise[corner]['noise_from_10hz_uv']:.1f} | "
                     f"{noise[corner]['density_10k_nv']:.1f} | {noise[corner]['density_1meg_nv']:.1f} |"
                     for corner in CORNERS]
    table("Output noise, OUTP - OUTN", "| Units | Corner | 1 kHz to 10 MHz (uV rms) | 10 Hz to 10 MHz (uV rms) | "
          "10 kHz (nV/rtHz) | 1 MHz (nV/rtHz) |", rows)

    rows = []
    for (units, section), values in missing.items():
        if isinstance(values, str):
            failed.append(f"step with {units} units without C{section}: {values}")
            rows.append(f"| {units} | C{section} | not measured | | | |")
            continue
        every = all(caught(values[corner], limit) for corner in CORNERS)
        rows.append(f"| {units} | C{section} | {values['tt']:.4g} | {values['ss_cold']:.4g} | {values['ff_hot']:.4g} | "
                    f"{'yes' if every else 'no'} |")
    if missing:
        table(f"Missing capacitors (settle_us, caught above {limit:g} us)",
              "| Units | Missing | tt (us) | ss_cold (us) | ff_hot (us) | Caught at every corner |", rows)

    for line in failed:
        print(f"not measured: {line}")
    return not failed


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", type=int, nargs="*", default=list(SIZES))
    parser.add_argument("--parts", default="area,step,dc,noise,loop",
                        help="comma-separated among area, step, dc, noise and loop")
    parser.add_argument("--missing", type=int, nargs="*", default=[],
                        help="unit counts at which to leave out each Miller capacitor in turn")
    parser.add_argument("--sections", nargs="*", default=list(missing_caps.SECTIONS))
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "miller_size")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read a bench's earlier log in the work folder if any")
    args = parser.parse_args(argv)
    parts = set(filter(None, args.parts.split(",")))
    unknown = parts - {"area", "step", "dc", "noise", "loop"}
    if unknown:
        parser.error(f"unknown parts: {', '.join(sorted(unknown))}")
    limit = settling_limit()

    # Place one section's array as the product draws it, and an odd count also in one row, without its dummy
    if "area" in parts:
        print("\n| Units | Columns | Width (um) | Height (um) | One array (um2) | Four arrays (um2) |")
        for units in args.units:
            for columns in (None, units) if units % 2 else (None,):
                width, height = array_area(units, columns)
                label = "as drawn" if columns is None else str(columns)
                print(f"| {units} | {label} | {width:.2f} | {height:.2f} | {width * height:.1f} | "
                      f"{4 * width * height:.1f} |", flush=True)
    sizes = {units: study_size(units, args.work, args.jobs, args.reuse, parts - {"area"}) for units in args.units
             if parts - {"area"}}
    missing = {(units, section): study_missing(units, section, args.work, args.jobs, args.reuse)
               for units in args.missing for section in args.sections}
    return 0 if report(sizes, missing, limit) else 1


if __name__ == "__main__":
    sys.exit(main())
