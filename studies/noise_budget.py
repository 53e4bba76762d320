"""Output noise of the detector by part."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from bakrune.analysis.meyer import detector_deck, run_ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BAND = "dec 20 1k 10meg"
SUMMARY = "noise2.txt"
AGREEMENT = 1e-3

# noise sources of each kind of leaf device, as ngspice names them after the device
MOS_SOURCES = {"flicker", "ibd", "ibs", "idid", "ididedge", "igd", "igig", "igs", "rbulk", "rdrain", "rgate",
               "rjund", "rjuns", "rsource", "rwell"}
RPPD_SOURCES = {"body 1/f noise", "body thermal noise", "end 1 parasitic shot noise",
                "end 1 resistance thermal noise", "end 2 parasitic shot noise", "end 2 resistance thermal noise"}
RESISTOR_SOURCES = {"thermal", "1overf"}
LEAVES = {"nsg13_lv_nmos": MOS_SOURCES, "nsg13_lv_pmos": MOS_SOURCES, "nr1": RPPD_SOURCES, "r1": RESISTOR_SOURCES}
TOP_DEVICES = {"rsrc": RESISTOR_SOURCES}
REPEATED_SOURCES = {"flicker": 2}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUMMARY_LINE = re.compile(rf"^(\S.*?) = ({NUMBER})$")
NESTED = re.compile(r"[a-z]\.((?:x[^.\s]+\.)+)(" + "|".join(sorted(LEAVES, key=len, reverse=True)) + r")(?:_(.+))?")

# parts and the instances they hold, with the filter's sections numbered along each chain
PARTS = (
    ("core pair", r"xdut\.xcore\.xm[12]_\d+"),
    ("core sinks and replica", r"xdut\.xcore\.xm(b[12]|s|v)_\d+"),
    ("rf_input", r"xdut\.xinput\.xr(b[12]|t|td)_\d+|rsrc"),
    ("bias_gen", r"xdut\.xbias\.x(mn[12]|mp[123]|ms[123]|r)_\d+"),
    ("filter input resistors", r"xdut\.xfilter\.xrin[pn]_\d+"),
    ("filter 1 pair", r"xdut\.xfilter\.xm[ab][pn]1_\d+"),
    ("filter 1 mirror", r"xdut\.xfilter\.xm[dm][pn]1_\d+_\d+"),
    ("filter 1 driver", r"xdut\.xfilter\.xmn[pn]1_\d+"),
    ("filter 1 tail and source", r"xdut\.xfilter\.xm[tp][pn]1_\d+"),
    ("filter 2 pair", r"xdut\.xfilter\.xm[ab][pn]2_\d+"),
    ("filter 2 mirror", r"xdut\.xfilter\.xm[dm][pn]2_\d+_\d+"),
    ("filter 2 driver", r"xdut\.xfilter\.xmn[pn]2_\d+"),
    ("filter 2 tail and source", r"xdut\.xfilter\.xm[tp][pn]2_\d+"),
    ("capacitor series resistance", r"xdut\.xcore\.xc[12]_\d+|xdut\.xinput\.xcc[12]_\d+|xdut\.xfilter\.xc[pn][12]_\d+"),
    ("dummies", r"xdut\.x(core|input|bias|filter)\.x\w+_dummy\d+"),
)


def noise_deck(views: Path, corner: str) -> str:
    body = f"""* Seed PB at its live level, as the benches do
.nodeset v(xdut.pb)=0.66
.option sparse
.control
set numdgt=10
noise v(outp, outn) vrf {BAND} 1
setplot noise2
print all > {SUMMARY}
let total = onoise_total * 1e6
echo "noise_uv = $&total"
.endc"""
    return detector_deck(views, corner, body)


def parse_summary(text: str) -> tuple[float, dict[tuple[str, str], float]]:
    """ngspice's onoise_total and the integrated output noise of every source, in V rms, by instance and source."""
    total = None
    sources = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue

        # Read one integrated figure
        found = SUMMARY_LINE.fullmatch(line.rstrip())
        if not found:
            raise ValueError(f"line {number} is not a readable noise figure: {line!r}")
        name, value = found.group(1), float(found.group(2))
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"line {number} holds a value out of range: {line!r}")
        if name.startswith("inoise_total"):
            continue
        if name == "onoise_total":
            if total is not None:
                raise ValueError(f"line {number} repeats onoise_total")
            total = value
            continue
        if not name.startswith("onoise_total_"):
            raise ValueError(f"line {number} names no output noise: {line!r}")

        # Keep the noise sources and skip the device lines. ngspice's device line of a
        # model loaded through OSDI does not hold the sum of its sources, so only the sources
        # are added up.
        instance, source = split_name(name.removeprefix("onoise_total_"), number)
        if source is None:
            continue
        # PSP names two of its sources flicker, so a repeat of that name gets its own key
        count = sum(1 for other, kept in sources if other == instance and kept.rstrip("'") == source)
        if count >= REPEATED_SOURCES.get(source, 1):
            raise ValueError(f"line {number} repeats the source {source} of {instance}")
        sources[(instance, source + "'" * count)] = value

    if total is None:
        raise ValueError("no onoise_total line")
    if not sources:
        raise ValueError("no noise source lines")
    return total, sources


def split_name(name: str, number: int) -> tuple[str, str | None]:
    """The instance and the noise source of one of ngspice's names, the source None on a device line."""
    for device, known in TOP_DEVICES.items():
        if name == device:
            return device, None
        if name.startswith(device + "_"):
            source = name.removeprefix(device + "_")
            if source not in known:
                raise ValueError(f"line {number} names an unknown noise source {source!r} of {device}")
            return device, source

    found = NESTED.fullmatch(name)
    if not found or found.group(2) not in LEAVES:
        raise ValueError(f"line {number} names an unknown device {name!r}")
    instance, leaf, source = found.group(1).rstrip("."), found.group(2), found.group(3)
    if source is not None and source not in LEAVES[leaf]:
        raise ValueError(f"line {number} names an unknown noise source {source!r} of {instance}")
    return instance, source


def part_of(instance: str) -> str:
    matches = [name for name, pattern in PARTS if re.fullmatch(pattern, instance)]
    if len(matches) != 1:
        where = "no part" if not matches else "the parts " + ", ".join(matches)
        raise ValueError(f"instance {instance} falls in {where}")
    return matches[0]


def budget(total: float, sources: dict[tuple[str, str], float]) -> dict[str, float]:
    """Noise of each part in V rms, in the order of PARTS; fails when the parts do not add up to total."""
    power = {name: 0.0 for name, _ in PARTS}
    for (instance, _), value in sources.items():
        power[part_of(instance)] += value ** 2

    # Check the parts against ngspice's own total
    summed = math.sqrt(sum(power.values()))
    if not math.isclose(summed, total, rel_tol=AGREEMENT):
        raise ValueError(f"the parts add up to {summed * 1e6:.4f} uV, but ngspice's total is {total * 1e6:.4f} uV")
    return {name: math.sqrt(value) for name, value in power.items()}


def table(corner: str, parts: dict[str, float], total: float, bench: float) -> str:
    lines = [f"| Part at {corner} | Noise (uV rms) | Share of power (%) |", "|---|---|---|"]
    for name, value in parts.items():
        lines.append(f"| {name} | {value * 1e6:.2f} | {100 * (value / total) ** 2:.1f} |")
    summed = math.sqrt(sum(value ** 2 for value in parts.values()))
    lines.append(f"| quadrature sum | {summed * 1e6:.2f} | {100 * (summed / total) ** 2:.1f} |")
    lines.append(f"| noise_uv | {bench:.2f} | |")
    return "\n".join(lines)


def run(views: Path, corner: str, folder: Path) -> tuple[dict[str, float], float, float]:
    folder.mkdir(parents=True, exist_ok=True)
    print(f"running the noise analysis at {corner} in {folder}", flush=True)
    printed = run_ngspice(noise_deck(views, corner), folder)
    if "noise_uv" not in printed:
        raise RuntimeError(f"ngspice printed no noise_uv in {folder}")
    summary = folder / SUMMARY
    if not summary.is_file():
        raise RuntimeError(f"ngspice wrote no {summary}")
    total, sources = parse_summary(summary.read_text())
    return budget(total, sources), total, printed["noise_uv"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", type=Path, default=ROOT / "views")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "noise_budget")
    args = parser.parse_args(argv)

    for corner in args.corner or CORNERS:
        try:
            parts, total, bench = run(args.views, corner, args.work / corner)
        except (OSError, RuntimeError, ValueError) as error:
            print(f"noise budget: {error}", file=sys.stderr)
            return 1
        print(table(corner, parts, total, bench) + "\n", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
