"""Square-law error of the detector."""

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


def deviations_db(levels: dict) -> dict:
    check_levels(levels)

    # Remove the no-input output
    rectified = {}
    for power in POWERS_DBM:
        out = levels[power] - levels[OFF]
        if not out > 0:
            raise ValueError(f"rectified output at {label(power)} is {out:.4g} V, so the law cannot be judged")
        rectified[power] = out

    # Fit out = K * Vin^2 through the origin
    squares = {power: 2 * SOURCE_OHM * 10 ** ((power - 30) / 10) for power in POWERS_DBM}
    slope = sum(rectified[power] * squares[power] for power in POWERS_DBM) / sum(
        squares[power] ** 2 for power in POWERS_DBM
    )
    if not slope > 0:
        raise ValueError(f"fitted slope is {slope:.4g} /V, so the law cannot be judged")

    # Take 10 log10, not 20, because the output follows input power
    return {power: 10 * math.log10(rectified[power] / (slope * squares[power])) for power in POWERS_DBM}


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
        levels = parse_levels(path.read_text(errors="replace"))
        deviations = deviations_db(levels)
    except (OSError, ValueError) as error:
        print(f"law: {error}", file=sys.stderr, flush=True)
        return 1

    # Report each level on stderr. Signoff judges every "name = number" line on stdout,
    # so only the figure goes there.
    print(f"law: read {len(levels)} levels from {path}", file=sys.stderr)
    for power, deviation in deviations.items():
        rectified = levels[power] - levels[OFF]
        print(f"law: {label(power)} rectified {rectified:.4g} V, {deviation:+.4f} dB from the fit", file=sys.stderr)
    sys.stderr.flush()

    print(f"law_error_db = {max(abs(deviation) for deviation in deviations.values()):.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
