"""Hand analysis of the Meyer detector."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from bakrune.blocks.meyer_core import MeyerCore
from bakrune.netlist import Mos

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_OHMS = 50.0
FREQUENCY = 2.4e9
STEP = 5e-3
CORNERS = {"tt": ("tt", "typ", 27.0), "ss_cold": ("ss", "wcs", -40.0), "ff_hot": ("ff", "bcs", 125.0)}
VIEWS = ("rf_input", "meyer_core", "bias_gen", "gmc_filter", "meyer_detector")
TIMEOUT_S = 600
NO_TRANSIENT_OP = "optran 1 1 1 0 1u 0"
PRINTED = re.compile(r"^(\w+) = (\S*)[ \t]*$", re.MULTILINE)
FAILURES = ("error", "no such command", "transient op started")


@dataclass(frozen=True)
class Analysis:
    corner: str
    thermal_voltage: float
    source_transconductance: float
    curvature: float
    gate_ratio: float

    @property
    def n_e(self) -> float:
        return self.source_transconductance / (self.thermal_voltage * self.curvature)

    @property
    def k(self) -> float:
        return 1.0 / (4.0 * self.n_e * self.thermal_voltage)

    @property
    def slope(self) -> float:
        """Volts of OUTP - OUTN per square volt of amplitude at the terminated input."""
        return self.k * self.gate_ratio ** 2

    def square_law_limit_dbm(self) -> float:
        """Input power where V_T ln I0(V_gs / (sqrt(n_e) V_T)) falls 1 dB under its square law."""
        x = square_law_limit_argument(1.0)
        gate_amplitude = x * math.sqrt(self.n_e) * self.thermal_voltage
        input_amplitude = gate_amplitude / self.gate_ratio
        return power_dbm(input_amplitude)


def bessel_i0(x: float) -> float:
    term, total, k = 1.0, 1.0, 0
    while term > 1e-17 * total:
        k += 1
        term *= (x / (2 * k)) ** 2
        total += term
    return total


def law_shortfall_db(x: float) -> float:
    """How far ln I0(x) lies under x^2 / 4, in dB of power."""
    return -10.0 * math.log10(math.log(bessel_i0(x)) / (x * x / 4.0))


def square_law_limit_argument(shortfall_db: float) -> float:
    low, high = 1e-3, 20.0
    if law_shortfall_db(high) < shortfall_db:
        raise ValueError(f"shortfall_db: {shortfall_db} dB is never reached")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if law_shortfall_db(middle) < shortfall_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def power_dbm(amplitude: float) -> float:
    return 10.0 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3)


def amplitude(power: float) -> float:
    """Amplitude at the terminated input for an available power in dBm."""
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (power / 10))


def thermal_voltage(celsius: float) -> float:
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def check_corner(corner: str) -> None:
    if corner not in CORNERS:
        raise ValueError(f"corner: {corner!r} is not one of {', '.join(sorted(CORNERS))}")


def model_header(corner: str) -> str:
    check_corner(corner)
    process, passives, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}",
                      f".lib {models}/cornerRES.lib res_{passives}",
                      f".lib {models}/cornerCAP.lib cap_{passives}",
                      f".temp {temp}", ".option reltol=1e-5"])


def failure_lines(text: str) -> list[str]:
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in FAILURES)]


def run_ngspice(deck: str, folder: Path, timeout: float = TIMEOUT_S) -> dict[str, float]:
    """Run a deck in batch mode and return every 'name = value' it prints."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    init = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"{init} not found")

    # Hold ngspice to one thread. It takes its thread count from num_threads, never from
    # OMP_NUM_THREADS, and runs two by default. Switch its transient fallback off, so that a
    # failed operating point stops the run as it does in the sign-off runs.
    (folder / ".spiceinit").write_text(init.read_text() + f"\n{NO_TRANSIENT_OP}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"ngspice did not finish within {timeout:g} s in {folder}") from error

    # Void the run on an error line or a transient fallback of the operating point. ngspice
    # writes most errors to stderr and still exits with 0.
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited with code {run.returncode} in {folder}:\n"
                           f"{run.stdout[-2000:]}{run.stderr[-2000:]}")
    failures = failure_lines(run.stdout + "\n" + run.stderr)
    if failures:
        raise RuntimeError(f"ngspice failed in {folder}: {'; '.join(failures[:5])}")

    # Read the printed figures
    values = {}
    for name, text in PRINTED.findall(run.stdout):
        try:
            value = float(text)
        except ValueError:
            raise RuntimeError(f"ngspice printed {name} = {text!r}, which is not a number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"ngspice printed {name} = {text}, which is out of range")
        if name in values:
            raise RuntimeError(f"ngspice printed {name} twice")
        values[name] = value
    return values


def pair_units() -> str:
    """M1's units as the MeyerCore description sizes them, on nodes vdd, g, s and ground."""
    pair = MeyerCore().pair
    return "\n".join(Mos(f"{pair.a.name}_{index}", pair.unit, "vdd", "g", "s", "0").line("spice")
                     for index in range(1, pair.units + 1))


def detector_deck(views: Path, corner: str, body: str, source: str = "Vrf rfsrc 0 dc 0 ac 1") -> str:
    cells = "\n".join(f".include {(views / (name + '.spice')).resolve()}" for name in VIEWS)
    return f"""* detector analysis at {corner}
{model_header(corner)}
{cells}
Vdd vdd 0 1.2
{source}
Rsrc rfsrc rfin {SOURCE_OHMS}
xdut rfin outp outn vdd 0 0 meyer_detector
Cloadp outp 0 1p
Cloadn outn 0 1p
{body}
.end
"""


def analyse(views: Path, corner: str = "tt", work: Path | None = None) -> Analysis:
    check_corner(corner)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work or scratch)
        folder.mkdir(parents=True, exist_ok=True)

        # Find M1's terminal voltages and the gate ratio at 2.4 GHz
        point = run_ngspice(detector_deck(views, corner, f""".control
set numdgt=12
op
let gate = v(xdut.g1)
let source = v(xdut.op)
print gate
print source
ac lin 1 {FREQUENCY} {FREQUENCY}
let ratio = mag((v(xdut.g1) - v(xdut.op)) / v(rfin))
print ratio
.endc"""), folder)
        for name in ("gate", "source", "ratio"):
            if name not in point:
                raise RuntimeError(f"ngspice printed no {name}")

        # Differentiate a copy of M1 held at those voltages
        gate, source = point["gate"], point["source"]
        settings = {"centre": (gate, source), "gate_up": (gate + STEP, source), "gate_down": (gate - STEP, source),
                    "source_up": (gate, source + STEP), "source_down": (gate, source - STEP)}
        control = []
        for name, (gate_volts, source_volts) in settings.items():
            control += [f"alter vg dc = {gate_volts}", f"alter vs dc = {source_volts}", "op",
                        f"let {name} = -i(vdd)", f"print {name}"]
        newline = "\n"
        derivatives = run_ngspice(f"""* M1 derivatives at {corner}
{model_header(corner)}
Vdd vdd 0 1.2
Vg g 0 {gate}
Vs s 0 {source}
{pair_units()}
.control
set numdgt=12
{newline.join(control)}
.endc
.end
""", folder)
        missing = [name for name in settings if name not in derivatives]
        if missing:
            raise RuntimeError(f"ngspice printed no {', '.join(missing)}")

    curvature = (derivatives["gate_up"] + derivatives["gate_down"] - 2 * derivatives["centre"]) / STEP ** 2
    source_transconductance = (derivatives["source_down"] - derivatives["source_up"]) / (2 * STEP)
    if curvature <= 0 or source_transconductance <= 0:
        raise RuntimeError(f"M1 is not in weak or moderate inversion: I_GG {curvature}, g_ms {source_transconductance}")
    return Analysis(corner, thermal_voltage(CORNERS[corner][2]), source_transconductance, curvature, point["ratio"])


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", type=Path, default=Path("views"))
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    args = parser.parse_args(argv)
    result = analyse(args.views, args.corner)
    print(f"corner {result.corner}: V_T {result.thermal_voltage * 1e3:.3f} mV, g_ms {result.source_transconductance * 1e6:.3f} uS, "
          f"I_GG {result.curvature * 1e3:.4f} mA/V2, n_e {result.n_e:.4f}, K {result.k:.4f} /V, "
          f"|Vgs/Vin| {result.gate_ratio:.4f}, slope {result.slope:.4f} /V, "
          f"square-law limit {result.square_law_limit_dbm():.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
