"""Square-law error and noise floor of the detector."""

import math
import os
import re
import sys
from pathlib import Path

OFF = "off"
POWERS_DBM = (-40.0, -35.0, -30.0, -25.0, -20.0)
SOURCE_OHM = 50.0
LOG_NAME = "run.log"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL_LINE = re.compile(rf"law_level power_dbm=(off|{NUMBER}) out_v=({NUMBER})")
NOISE_LINE = re.compile(rf"law_noise out_v=({NUMBER})")


def label(power) -> str:
    if power == OFF:
        return "no input"
    return f"{power:g} dBm" if isinstance(power, (int, float)) else repr(power)


def listed(powers) -> str:
    def staircase(power):
        return (power != OFF, power if isinstance(power, (int, float)) else math.inf)

    return ", ".join(label(power) for power in sorted(powers, key=staircase))


def check_levels(levels: dict) -> None:
    expected = {OFF, *POWERS_DBM}
    missing = expected - levels.keys()
    extra = levels.keys() - expected
    problems = []
    if missing:
        problems.append("missing " + listed(missing))
    if extra:
        problems.append("extra " + listed(extra))
    if problems:
        raise ValueError("law levels " + " and ".join(problems))


def parse_levels(text: str) -> dict:
    levels = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("law_level"):
            continue

        # Read one level
        found = LEVEL_LINE.fullmatch(line.rstrip())
        if not found:
            raise ValueError(f"line {number} is not a readable law_level line: {line!r}")
        power = OFF if found.group(1) == OFF else float(found.group(1))
        out = float(found.group(2))
        if not math.isfinite(out) or (power != OFF and not math.isfinite(power)):
            raise ValueError(f"line {number} holds a value out of range: {line!r}")
        if power in levels:
            raise ValueError(f"line {number} repeats the {label(power)} level")
        levels[power] = out

    check_levels(levels)
    return levels


def parse_noise(text: str) -> float:
    """The rms noise of OUTP - OUTN in volts, from the one law_noise line."""
    noise = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("law_noise"):
            continue

        # Read the noise
        found = NOISE_LINE.fullmatch(line.rstrip())
        if not found:
            raise ValueError(f"line {number} is not a readable law_noise line: {line!r}")
        value = float(found.group(1))
        if not math.isfinite(value):
            raise ValueError(f"line {number} holds a value out of range: {line!r}")
        if noise is not None:
            raise ValueError(f"line {number} repeats the law_noise line")
        noise = value

    if noise is None:
        raise ValueError("no law_noise line, so the noise floor cannot be judged")
    if not noise > 0:
        raise ValueError(f"noise is {noise:.4g} V, so the noise floor cannot be judged")
    return noise


def input_square(power: float) -> float:
    """Square of the amplitude at the terminated input, in V^2, for an available power in dBm."""
    return 2 * SOURCE_OHM * 10 ** ((power - 30) / 10)


def fit(levels: dict) -> tuple[dict, float]:
    """The rectified output at each level, and the slope K of out = K * Vin^2 through the origin."""
    check_levels(levels)

    # Remove the no-input output
    rectified = {}
    for power in POWERS_DBM:
        out = levels[power] - levels[OFF]
        if not out > 0:
            raise ValueError(f"rectified output at {label(power)} is {out:.4g} V, so the law cannot be judged")
        rectified[power] = out

    # Fit out = K * Vin^2 through the origin
    slope = sum(rectified[power] * input_square(power) for power in POWERS_DBM) / sum(
        input_square(power) ** 2 for power in POWERS_DBM
    )
    if not slope > 0:
        raise ValueError(f"fitted slope is {slope:.4g} /V, so the law cannot be judged")
    return rectified, slope


def deviations_db(levels: dict) -> dict:
    rectified, slope = fit(levels)

    # Take 10 log10, not 20, because the output follows input power
    return {power: 10 * math.log10(rectified[power] / (slope * input_square(power))) for power in POWERS_DBM}


def floor_dbm(levels: dict, noise: float) -> float:
    """Available input power whose rectified output on the fitted law equals the rms noise."""
    _, slope = fit(levels)
    if not (math.isfinite(noise) and noise > 0):
        raise ValueError(f"noise is {noise:.4g} V, so the noise floor cannot be judged")

    # Solve K * 2 R P = noise for P, in dBm
    floor = 10 * math.log10(noise / (slope * 2 * SOURCE_OHM) / 1e-3)

    # Refuse a floor above the top level, where the law was never measured
    top = max(POWERS_DBM)
    if floor > top:
        raise ValueError(f"noise floor of {floor:.4g} dBm lies above {label(top)}, past the measured law")
    return floor


def law_error_db(levels: dict) -> float:
    return max(abs(deviation) for deviation in deviations_db(levels).values())


def log_path(args: list[str]) -> Path:
    if len(args) > 1:
        raise ValueError(f"expected at most one log file, got {len(args)} arguments")
    if args:
        return Path(args[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set and no log file was given")
    return Path(folder) / LOG_NAME


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)

    # Read and judge the log
    try:
        path = log_path(args)
        if not path.is_file():
            raise ValueError(f"log {path} not found")
        text = path.read_text(errors="replace")
        levels = parse_levels(text)
        deviations = deviations_db(levels)
        noise = parse_noise(text)
        floor = floor_dbm(levels, noise)
    except (OSError, ValueError) as error:
        print(f"law: {error}", file=sys.stderr, flush=True)
        return 1

    # Report each level on stderr. Signoff judges every "name = number" line on stdout,
    # so only the figures go there.
    print(f"law: read {len(levels)} levels from {path}", file=sys.stderr)
    for power, deviation in deviations.items():
        rectified = levels[power] - levels[OFF]
        print(f"law: {label(power)} rectified {rectified:.4g} V, {deviation:+.4f} dB from the fit", file=sys.stderr)
    print(f"law: slope {fit(levels)[1]:.6g} /V, noise {noise * 1e6:.6g} uV rms", file=sys.stderr)
    sys.stderr.flush()

    print(f"law_error_db = {max(abs(deviation) for deviation in deviations.values()):.6g}", flush=True)
    print(f"floor_dbm = {floor:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
