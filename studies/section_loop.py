"""Loop gain of one filter section."""

import argparse
import cmath
import math
import re
import sys
import tempfile
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from bakrune.analysis.meyer import CORNERS, model_header, run_ngspice  # noqa: E402
from bakrune.blocks.gmc_filter import GmcFilter, Section  # noqa: E402

FRONT_END = ("rf_input", "meyer_core", "bias_gen")
OUTPUTS = {"P1": "MIDP", "P2": "OUTP", "N1": "MIDN", "N2": "OUTN"}
INPUTS = {"P1": "INP", "P2": "MIDP", "N1": "INN", "N2": "MIDN"}
TEST_FREQUENCY = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^\s*({NUMBER}(?:\s+{NUMBER})*)\s*$")
LEAST_DC_GAIN = 10.0
MOST_DC_PHASE = 10.0


def front_end(views: Path) -> list[str]:
    """The detector's own calls of rf_input, meyer_core and bias_gen, read from its view."""
    text = (views / "meyer_detector.spice").read_text()
    calls = [line for line in text.splitlines() if line.upper().startswith("X")]
    kept = [line for line in calls if line.split()[-1] in FRONT_END]
    dropped = [line for line in calls if line not in kept]
    if len(kept) != len(FRONT_END) or len(dropped) != 1 or dropped[0].split()[-1] != "gmc_filter":
        raise RuntimeError(f"meyer_detector.spice does not hold one call each of {', '.join(FRONT_END)} "
                           f"and gmc_filter: {calls}")
    return kept


def broken_filter(section_name: str, feedback: str = "FB") -> tuple[list[str], Section, list[str]]:
    """The filter's devices with the inverting gates of one section moved onto the feedback net.

    The pair's devices are found by their nets rather than their names: the inverting ones have
    the gate on the section's output and the drain on its mirror diode, and the non-inverting
    ones, whose names are returned for reading gm1, the gate on its input.
    """
    gmc = GmcFilter()
    sections = {section.name: section for section in gmc.sections}
    if section_name not in sections:
        raise ValueError(f"section: {section_name!r} is not one of {', '.join(sections)}")
    section = sections[section_name]
    output, diode, first = OUTPUTS[section_name], f"{section_name}_Y", f"{section_name}_X"

    # Move the gates that the section's output drives into its own pair, and nothing else
    devices, moved, pair = [], 0, []
    for device in gmc.devices():
        if getattr(device, "g", None) == output and device.d == diode:
            device = replace(device, g=feedback)
            moved += 1
        elif getattr(device, "g", None) == INPUTS[section_name] and device.d == first:
            pair.append(device.name)
        devices.append(device)
    if moved != section.pair_units or len(pair) != section.pair_units:
        raise RuntimeError(f"found {moved} inverting and {len(pair)} non-inverting gates of {section_name}, "
                           f"expected {section.pair_units} of each")
    return [device.line("spice") for device in devices], section, pair


def loop_deck(views: Path, section_name: str, corner: str) -> str:
    lines, section, pair_names = broken_filter(section_name)
    output = OUTPUTS[section_name]
    includes = "\n".join(f".include {(views / (name + '.spice')).resolve()}" for name in FRONT_END)
    probe = Section("TEST", capacitor_units=section.capacitor_units).miller("CT", "VSS").devices()
    pair = [f"@n.x{name.lower()}.nsg13_lv_pmos[gm]" for name in pair_names]
    newline = "\n"
    return f"""* loop gain of section {section_name} at {corner}
{model_header(corner)}
{includes}
Vdd VDD 0 1.2
Vss VSS 0 0
Vrf rfsrc 0 0
Rsrc rfsrc RFIN 50
Vrfgnd RFGND 0 0
{newline.join(front_end(views))}
{newline.join(lines)}
Cloadp OUTP VSS 1p
Cloadn OUTN VSS 1p
* Break the loop at the inverting gates. Vinj carries the voltage injection and Iinj the
* current injection, and Vsense reads the current into the gates.
Vinj J {output} dc 0 ac 1
Vsense J FB dc 0
Iinj 0 J dc 0 ac 0
* Miller capacitor of the same size on its own, to read its value at this corner
{newline.join(device.line("spice") for device in probe)}
Vct CT 0 dc 0 ac 0
.nodeset v(pb)=0.66

.control
set numdgt=10
op
let gm1 = {" + ".join(pair)}
let output_dc = v({output})
print gm1
print output_dc
ac dec 50 1 1g
let tv = -v({output}) / v(j)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1 1g
let ia = i(vinj)
let ib = i(vsense)
wrdata loop.txt real(ac1.tv) imag(ac1.tv) real(ia) imag(ia) real(ib) imag(ib)
alter iinj acmag=0
alter vct acmag=1
ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}
let miller_c = -imag(i(vct)) / (2 * pi * {TEST_FREQUENCY:g})
print miller_c
.endc
.end
"""


def read_loop(text: str) -> list[tuple[float, complex]]:
    """Loop gain against frequency, from the wrdata pairs of Tv, the gate side's and the output side's currents."""
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = ROW.fullmatch(line)
        if not found:
            raise ValueError(f"line {number} is not a row of numbers: {line!r}")
        fields = [float(value) for value in line.split()]

        # wrdata writes the frequency before every vector
        if len(fields) != 12:
            raise ValueError(f"line {number} holds {len(fields)} columns, expected 12: {line!r}")
        frequency = fields[0]
        if any(not math.isclose(fields[index], frequency, rel_tol=1e-9) for index in (2, 4, 6, 8, 10)):
            raise ValueError(f"line {number} holds unequal frequencies: {line!r}")
        if not all(math.isfinite(value) for value in fields):
            raise ValueError(f"line {number} holds a value out of range: {line!r}")
        if points and frequency <= points[-1][0]:
            raise ValueError(f"line {number} does not advance in frequency: {line!r}")
        voltage_gain = complex(fields[1], fields[3])
        gate_side = complex(fields[9], fields[11])
        if gate_side == 0:
            raise ValueError(f"line {number} has no current into the gates")
        current_gain = complex(fields[5], fields[7]) / gate_side
        points.append((frequency, combined(voltage_gain, current_gain)))
    if len(points) < 3:
        raise ValueError(f"the sweep holds {len(points)} points, expected at least 3")
    return points


def combined(voltage_gain: complex, current_gain: complex) -> complex:
    """Loop gain from the voltage and current injection ratios at one break (Middlebrook's double injection)."""
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise ValueError("the injection ratios cancel, so the loop gain is undefined")
    return (voltage_gain * current_gain - 1) / denominator


def margin(points: list[tuple[float, complex]]) -> tuple[float, float]:
    """Unity-gain frequency in Hz and phase margin in degrees, at the first crossing of |T| = 1 from above."""
    frequency, gain = points[0]
    if abs(gain) < LEAST_DC_GAIN:
        raise ValueError(f"the loop gain is {abs(gain):.3g} at {frequency:g} Hz, under {LEAST_DC_GAIN:g}")
    phases = unwrapped([math.degrees(cmath.phase(gain)) for _, gain in points])
    if abs(phases[0]) > MOST_DC_PHASE:
        raise ValueError(f"the loop gain's phase is {phases[0]:.1f} deg at {frequency:g} Hz, so the feedback "
                         f"is not negative there")

    # Interpolate on log magnitude against log frequency
    for index in range(1, len(points)):
        (low_f, low_gain), (high_f, high_gain) = points[index - 1], points[index]
        if abs(high_gain) < 1 <= abs(low_gain):
            fraction = math.log(abs(low_gain)) / (math.log(abs(low_gain)) - math.log(abs(high_gain)))
            crossing = math.exp(math.log(low_f) + fraction * (math.log(high_f) - math.log(low_f)))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return crossing, 180 + phase
    raise ValueError(f"the loop gain never falls to 1 up to {points[-1][0]:g} Hz")


def unwrapped(degrees: list[float]) -> list[float]:
    result = [degrees[0]]
    for value in degrees[1:]:
        step = value - result[-1]
        result.append(value - 360 * round(step / 360))
    return result


def measure(views: Path, section_name: str, corner: str, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    printed = run_ngspice(loop_deck(views, section_name, corner), folder)
    missing = [name for name in ("gm1", "output_dc", "miller_c") if name not in printed]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)} in {folder}")
    unity, phase_margin = margin(read_loop((folder / "loop.txt").read_text()))
    pole = printed["gm1"] / (2 * math.pi * printed["miller_c"])
    return {"ugf_mhz": unity / 1e6, "phase_margin_deg": phase_margin, "gm1_us": printed["gm1"] * 1e6,
            "miller_pf": printed["miller_c"] * 1e12, "pole_mhz": pole / 1e6, "output_v": printed["output_dc"]}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", type=Path, default=ROOT / "views")
    parser.add_argument("--section", choices=sorted(OUTPUTS), default="P1")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = args.work or Path(scratch)
        print(f"simulating the loop of {args.section} at {args.corner}", flush=True)
        result = measure(args.views, args.section, args.corner, folder)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
