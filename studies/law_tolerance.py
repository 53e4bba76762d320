"""Tolerance of the transient benches on the extracted top cell."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import variant

sys.path.insert(0, str(variant.ROOT / "src"))

from bakrune.analysis.law import LEVEL_LINE  # noqa: E402

LEVEL_LIMIT_DB = 0.05
SETTLE_LIMIT = 0.02
CORNERS = ("tt", "ss_cold", "ff_hot")
BOUNDS = ("40p", "60p")
CI_RELTOL = "1e-4"
OPTIONS = r'^(options = ".*?)reltol=([^\s"]+)(.*")$'
NOISE = re.compile(r"^\* Integrate the noise.*?(?=^\.endc$)", re.MULTILINE | re.DOTALL)
FIGURE_LINE = re.compile(r"^(\w+) = ([-+\d.eE]+)$", re.MULTILINE)
LEVEL_PAIRS = {"flat": (("out_1g_v", "out_off_v"), ("out_2g4_v", "out_off_v"), ("out_6g_v", "out_off_v")),
               "drift": (("out_cold_v", "off_cold_v"), ("out_room_v", "off_room_v"), ("out_hot_v", "off_hot_v"))}


@dataclass(frozen=True)
class Form:
    """One bench at one reltol with some of its parameters changed, judged against another form."""
    bench: str
    name: str
    reltol: str
    params: dict = field(default_factory=dict)
    against: str = "reference"

    @property
    def label(self) -> str:
        return f"{self.bench}_{self.name}"


def forms(bench: str) -> list[Form]:
    """A bench's forms: each bound at CI's reltol, a reference, and a long form held to the 40 ps form."""
    bounds = [Form(bench, f"b{bound}", CI_RELTOL, {"bound": bound}) for bound in BOUNDS]
    if bench == "law":
        return bounds + [Form(bench, "reference", "1e-6", {"bound": "10p"}, ""),
                         Form(bench, "long", CI_RELTOL, {"bound": "40p", "hold": "1.5u"}, "b40p")]
    if bench == "step":
        return bounds + [Form(bench, "reference", "1e-5", {"bound": "40p"}, ""),
                         Form(bench, "long", CI_RELTOL, {"bound": "40p", "tup": "1.3u", "after": "3u"}, "b40p")]
    if bench == "flat":
        fine = {"bound_1g": "10p", "bound_2g4": "10p", "bound_6g": "10p"}
        return [Form(bench, "bench", CI_RELTOL), Form(bench, "reference", "1e-6", fine, ""),
                Form(bench, "long", CI_RELTOL, {"settle": "1.6u"}, "bench")]
    if bench == "drift":
        return bounds + [Form(bench, "reference", "1e-6", {"bound": "10p"}, ""),
                         Form(bench, "long", CI_RELTOL, {"bound": "40p", "settle": "1.6u"}, "b40p")]
    raise ValueError(f"no forms for the bench {bench!r}")


def derive_deck(text: str, params: dict) -> str:
    """A bench with some of its .param values replaced and the law bench's noise analysis left out."""
    for name, value in params.items():
        pattern = rf"^\.param {name} = \S+$"
        count = len(re.findall(pattern, text, re.MULTILINE))
        if count != 1:
            raise RuntimeError(f"the bench holds {count} lines '.param {name} = ...', expected exactly one")
        text = re.sub(pattern, f".param {name} = {value}", text, flags=re.MULTILINE)

    # Leave out the noise analysis, which no figure of this study reads
    return NOISE.sub("", text)


def set_reltol(config: str, reltol: str) -> tuple[str, str]:
    """The configuration with another reltol in its [spice] options, and the reltol it had."""
    found = re.findall(OPTIONS, config, re.MULTILINE)
    if len(found) != 1:
        raise RuntimeError(f"the configuration holds {len(found)} options lines with a reltol, expected exactly one")
    return re.sub(OPTIONS, rf"\g<1>reltol={reltol}\g<3>", config, flags=re.MULTILINE), found[0][1]


def rectified(log: str) -> dict[str, float]:
    """Each level of the law bench less its no-input level, from a run's log."""
    levels = {}
    for line in log.splitlines():
        if line.startswith("law_level"):
            found = LEVEL_LINE.fullmatch(line.rstrip())
            if not found or found.group(1) in levels:
                raise RuntimeError(f"unreadable or repeated level line {line!r}")
            levels[found.group(1)] = float(found.group(2))
    if "off" not in levels or len(levels) < 2:
        raise RuntimeError(f"the run printed the levels {sorted(levels)}, expected off and at least one power")
    values = {power: value - levels["off"] for power, value in levels.items() if power != "off"}
    for power, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise RuntimeError(f"the rectified {power} dBm level is {value:g} V")
    return values


def printed(log: str, names: tuple[str, ...]) -> dict[str, float]:
    """Figures printed once each as 'name = number'."""
    found = {}
    for name, value in FIGURE_LINE.findall(log):
        if name in names:
            if name in found:
                raise RuntimeError(f"the figure {name} is printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RuntimeError(f"the run printed no finite {', '.join(missing)}")
    return found


def figures(form: Form, log: str, output: str, corner: str) -> dict[str, float]:
    """The figures that a form is judged by: levels in V, settling in us, spreads in dB.

    The law bench's levels come from its run's log, the others from what signoff prints.
    """
    bench = form.bench
    if bench == "law":
        return {f"{power} dBm": value for power, value in rectified(log).items()}
    shown = variant.figures(output, form.label).get(corner, {})
    text = "\n".join(f"{name} = {value}" for name, value in shown.items())
    if bench == "step":
        return printed(text, ("settle_us",))
    pairs = LEVEL_PAIRS[bench]
    spread = {"flat": "flatness_db", "drift": "drift_db"}[bench]
    values = printed(text, tuple(sorted({name for pair in pairs for name in pair})) + (spread,))
    result = {signal: values[signal] - values[off] for signal, off in pairs}
    for name, value in result.items():
        if not value > 0:
            raise RuntimeError(f"the level {name} less its no-input level is {value:g} V")
    result[spread] = values[spread]
    return result


def difference_db(coarse: float, fine: float) -> float:
    return abs(10 * math.log10(fine / coarse))


def compare(bench: str, found: dict[str, float], reference: dict[str, float]) -> dict[str, tuple[float, bool]]:
    """Each figure's distance from the reference, in dB or as a fraction, and whether it lies within its limit."""
    if set(found) != set(reference):
        raise RuntimeError(f"the figures {sorted(found)} and {sorted(reference)} differ")
    result = {}
    for name, value in found.items():
        if name == "settle_us":
            distance = abs(value - reference[name]) / reference[name]
            result[name] = (distance, distance <= SETTLE_LIMIT)
        elif name.endswith("_db"):
            distance = abs(value - reference[name])
            result[name] = (distance, distance <= LEVEL_LIMIT_DB)
        else:
            distance = difference_db(value, reference[name])
            result[name] = (distance, distance <= LEVEL_LIMIT_DB)
    return result


def largest_bound(holds: dict[str, bool]) -> str | None:
    """The largest bound whose figures all held, or None."""
    held = [bound for bound, ok in holds.items() if ok]
    return max(held, key=lambda bound: float(bound.rstrip("p"))) if held else None


def prepare(work: Path, benches: list[str]) -> Path:
    """Copy the project, build its views and write one configuration per reltol with every form's deck."""
    copy = variant.copy_project(work / "project")
    variant.rebuild(copy)
    config = variant.with_minutes((copy / "signoff" / "meyer_detector.toml").read_text())
    posts = {"step": 'post = "python3 benches/step_post.py"\n'}

    # Write each form's deck into the configuration of its reltol
    entries: dict[str, str] = {}
    for bench in benches:
        text = (copy / "benches" / f"{bench}.sp").read_text()
        for form in forms(bench):
            (copy / "benches" / f"{form.label}.sp").write_text(derive_deck(text, form.params))
            entries.setdefault(form.reltol, "")
            entries[form.reltol] += (f'\n[[bench]]\nname = "{form.label}"\ndeck = "benches/{form.label}.sp"\n'
                                     f"minutes = 240\n{posts.get(bench, '')}")
    for reltol, entry in entries.items():
        (copy / "signoff" / f"tolerance_{reltol}.toml").write_text(set_reltol(config, reltol)[0] + entry)
    return copy


def run(copy: Path, work: Path, form: Form, corner: str) -> dict[str, float]:
    out = work / form.label / corner
    command = ["signoff", "sim", f"signoff/tolerance_{form.reltol}.toml", form.label, "--corner", corner,
               "-j", "1", "--out", str(out)]
    print(f"start {form.label} at {corner}", flush=True)
    result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    (work / f"{form.label}_{corner}.txt").write_text(result.stdout + result.stderr)
    folder = out / "spec" / form.label / corner
    if result.returncode != 0 or not (folder / "run.log").is_file():
        raise RuntimeError(f"{form.label} at {corner} failed; see {work / (form.label + '_' + corner + '.txt')}")
    if f"reltol={form.reltol}" not in (folder / "run.sp").read_text():
        raise RuntimeError(f"{folder / 'run.sp'} does not set reltol={form.reltol}")
    found = figures(form, (folder / "run.log").read_text(), result.stdout, corner)
    print(f"done {form.label} at {corner}: " + ", ".join(f"{name} {value:.6g}" for name, value in found.items()),
          flush=True)
    return found


def report(bench: str, corners: list[str], results: dict) -> tuple[list[str], bool]:
    """Table rows of one bench, and whether the bench holds its tolerance at one of the bounds."""
    lines, ok, holds = [], True, {}
    for form in forms(bench):
        if not form.against:
            continue

        # Compare the form with its own reference at every corner
        held = True
        for corner in corners:
            found = compare(bench, results[(bench, form.name, corner)], results[(bench, form.against, corner)])
            for name, (distance, within) in found.items():
                shown = f"{distance * 100:.3f} %" if name == "settle_us" else f"{distance:.4f} dB"
                lines.append(f"| {bench} | {form.name} | {form.against} | {corner} | {name} | {shown} | "
                             f"{'yes' if within else 'NO'} |")
                held = held and within
        if "bound" in form.params and form.against == "reference":
            holds[form.params["bound"]] = held
        else:
            ok = ok and held

    # Take the largest bound that holds
    if holds:
        bound = largest_bound(holds)
        lines.append(f"| {bench} | largest bound that holds | | | | {bound or 'none'} | |")
        ok = ok and bound is not None
    return lines, ok


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=variant.ROOT / "build" / "law_tolerance")
    parser.add_argument("--benches", default="law,step,flat,drift")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    benches, corners = args.benches.split(","), args.corners.split(",")
    args.work.mkdir(parents=True, exist_ok=True)
    copy = prepare(args.work, benches)

    # Run every form at every corner, one core each, the slowest first
    jobs = [(form, corner) for bench in benches for form in forms(bench) for corner in corners]
    jobs.sort(key=lambda job: job[0].name != "reference")
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {(form.bench, form.name, corner): pool.submit(run, copy, args.work, form, corner)
                   for form, corner in jobs}
    results = {key: future.result() for key, future in futures.items()}

    # Compare each form with its reference
    lines = ["| bench | form | held to | corner | figure | distance | within |", "|---|---|---|---|---|---|---|"]
    ok = True
    for bench in benches:
        rows, held = report(bench, corners, results)
        lines += rows
        ok = ok and held
    table = "\n".join(lines)
    (args.work / "table.md").write_text(table + "\n")
    print(table)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
