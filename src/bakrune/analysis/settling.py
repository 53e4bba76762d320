"""Settling of the detector after a step."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

LOG_NAME = "run.log"
WAVE_NAME = "step.txt"
MIN_POINTS = 3
MIN_HOLD_S = 2.2e-6
AVERAGE_S = 100e-9
BAND = 0.01
HALF_BAND = 0.005
TAIL_WINDOW_S = 100e-9
TAIL_LIMIT = 0.001
MIN_COVER = 0.9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMES_LINE = re.compile(rf"step_times t_up=({NUMBER})(?: t_down=({NUMBER}))? t_end=({NUMBER})")
VALUE = re.compile(NUMBER)


@dataclass(frozen=True)
class Step:
    name: str
    start: float
    initial: float
    final: float
    settle_s: float
    half_settle_s: float
    overshoot_pct: float
    tail_change: float


def microseconds(seconds: float) -> str:
    return f"{seconds * 1e6:.4g} us"


def read_times(log_text: str) -> list[tuple[str, float, float]]:
    """Return the window of each step, as (name, start, end): an up step, and a down step when t_down is given."""
    times = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith("step_times"):
            continue

        # Read the step times
        found = TIMES_LINE.fullmatch(line.rstrip())
        if not found:
            raise ValueError(f"line {number} is not a readable step_times line: {line!r}")
        values = tuple(float(value) for value in found.groups() if value is not None)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number} holds a time out of range: {line!r}")
        times.append(values)

    if not times:
        raise ValueError("no step_times line in the log")
    if len(times) > 1:
        raise ValueError(f"{len(times)} step_times lines in the log, expected one")

    values = times[0]
    if not all(earlier < later for earlier, later in zip((0.0,) + values, values)):
        names = ("t_up", "t_down", "t_end") if len(values) == 3 else ("t_up", "t_end")
        shown = " ".join(f"{name}={value:g}" for name, value in zip(names, values))
        raise ValueError(f"step times {shown} are not increasing from zero")
    if len(values) == 2:
        return [("up", values[0], values[1])]
    return [("up", values[0], values[1]), ("down", values[1], values[2])]


def check_holds(windows: list[tuple[str, float, float]]) -> None:
    # Allow a picosecond for times that ngspice printed in decimal
    for name, start, end in windows:
        if end - start < MIN_HOLD_S - 1e-12:
            raise ValueError(f"the {name} level is held {microseconds(end - start)}, "
                             f"shorter than {microseconds(MIN_HOLD_S)}")


def read_wave(text: str) -> list:
    wave = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue

        # Read one sample. wrdata writes a time and a value for every vector, so refuse a
        # wave of several vectors rather than read its second time column as volts.
        if len(fields) > 2 and len(fields) % 2 == 0 and all(VALUE.fullmatch(field) for field in fields):
            raise ValueError(f"line {number} holds {len(fields)} columns, the wrdata output of "
                             f"{len(fields) // 2} vectors, expected one vector: {line!r}")
        if len(fields) != 2 or not all(VALUE.fullmatch(field) for field in fields):
            raise ValueError(f"line {number} is not a time and a value: {line!r}")
        time, volts = float(fields[0]), float(fields[1])
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise ValueError(f"line {number} holds a value out of range: {line!r}")

        # Drop a repeated sample, refuse a time that goes back
        if wave and time <= wave[-1][0]:
            if time == wave[-1][0] and volts == wave[-1][1]:
                continue
            raise ValueError(f"line {number} does not advance in time: {line!r}")
        wave.append((time, volts))

    if len(wave) < MIN_POINTS:
        raise ValueError(f"the wave holds {len(wave)} points, expected at least {MIN_POINTS}")
    return wave


def check_coverage(wave: list, t_up: float, t_end: float, average: float = AVERAGE_S) -> None:
    # A run cut short still leaves points in the last window, so its end is checked
    # against t_end, with a small margin for printed times.
    first, last = wave[0][0], wave[-1][0]
    if first > t_up - average:
        raise ValueError(f"the wave starts at {microseconds(first)}, after the level before the up step")
    if last < t_end * (1 - 1e-6):
        raise ValueError(f"the wave ends at {microseconds(last)}, before t_end = {microseconds(t_end)}")


def mean(wave: list, start: float, end: float) -> float:
    points = [(time, volts) for time, volts in wave if start <= time <= end]
    if not points:
        raise ValueError(f"no points between {microseconds(start)} and {microseconds(end)}")
    if len(points) == 1:
        return points[0][1]

    # Weight by time with trapezoids
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def step_levels(wave: list, start: float, end: float, average: float = AVERAGE_S) -> tuple:
    if not average > 0:
        raise ValueError(f"averaging time {average:g} s is not positive")
    if not end > start:
        raise ValueError(f"window from {microseconds(start)} to {microseconds(end)} is empty")

    # Require points across each average, so that a lone sample does not pass for a level
    return covered_mean(wave, start - average, start), covered_mean(wave, end - average, end)


def step_span(wave: list, start: float, end: float, average: float = AVERAGE_S) -> tuple:
    initial, final = step_levels(wave, start, end, average)

    # Compare with a tolerance, because the average of a flat output carries rounding residue
    if math.isclose(initial, final, rel_tol=1e-9):
        raise ValueError(f"no step at {microseconds(start)}, the output stays at {final:.6g} V")
    return initial, final


def covered_mean(wave: list, start: float, end: float) -> float:
    # Require points across most of the range. A lone sample, such as the one shared
    # with the next range, or a few at one side would otherwise pass for its mean.
    times = [time for time, volts in wave if start <= time <= end]
    if len(times) < 2 or times[-1] - times[0] < MIN_COVER * (end - start):
        covered = times[-1] - times[0] if times else 0.0
        count = "1 point covers" if len(times) == 1 else f"{len(times)} points cover"
        raise ValueError(f"{count} {covered * 1e9:.4g} ns between {microseconds(start)} "
                         f"and {microseconds(end)}, too little for a mean")
    return mean(wave, start, end)


def tail_change(wave: list, start: float, end: float, average: float = AVERAGE_S) -> float:
    """Difference of the means over the last two 100 ns of the window, as a fraction of the step."""
    if end - start < 2 * TAIL_WINDOW_S:
        raise ValueError(f"window from {microseconds(start)} to {microseconds(end)} is too short "
                         f"for two means of {microseconds(TAIL_WINDOW_S)}")
    initial, final = step_span(wave, start, end, average)
    earlier = covered_mean(wave, end - 2 * TAIL_WINDOW_S, end - TAIL_WINDOW_S)
    later = covered_mean(wave, end - TAIL_WINDOW_S, end)
    return abs(later - earlier) / abs(final - initial)


def settle_time(wave: list, start: float, end: float, band: float = BAND, average: float = AVERAGE_S,
                tail_limit: float = TAIL_LIMIT) -> float:
    if not band > 0:
        raise ValueError(f"band {band:g} is not positive")
    if not tail_limit > 0:
        raise ValueError(f"tail limit {tail_limit:g} is not positive")

    # Find the levels on each side of the step
    initial, final = step_span(wave, start, end, average)
    limit = band * abs(final - initial)

    # Read the window length while the output still moves at the end. The final value
    # would be short of the true one, and the band would close early.
    if tail_change(wave, start, end, average) > tail_limit:
        return end - start

    # Find the last sample outside the band
    window = [(time, volts) for time, volts in wave if start < time <= end]
    if not window:
        raise ValueError(f"no points after the step at {microseconds(start)}")
    outside = [index for index, (time, volts) in enumerate(window) if abs(volts - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(window) - 1:
        return end - start

    # Interpolate the entry into the band
    (time, volts), (later_time, later_volts) = window[last], window[last + 1]
    edge = final + math.copysign(limit, volts - final)
    entry = time + (later_time - time) * (edge - volts) / (later_volts - volts)
    return entry - start


def overshoot_pct(wave: list, start: float, end: float, average: float = AVERAGE_S) -> float:
    """Largest excursion past the final value in the step's direction, in percent of the step."""
    initial, final = step_span(wave, start, end, average)

    # Leave out the averaging window, whose samples straddle the final value by construction
    window = [volts for time, volts in wave if start < time <= end - average]
    if not window:
        raise ValueError(f"no points between the step at {microseconds(start)} and the final average")
    direction = math.copysign(1.0, final - initial)
    peak = max((volts - final) * direction for volts in window)
    return max(peak, 0.0) / abs(final - initial) * 100


def settle_us(wave: list, windows: list[tuple[str, float, float]]) -> float:
    return max(settle_time(wave, start, end) for _, start, end in windows) * 1e6


def time_steps(wave: list, windows: list[tuple[str, float, float]]) -> list[Step]:
    steps = []
    for name, start, end in windows:
        initial, final = step_levels(wave, start, end)
        steps.append(Step(name, start, initial, final, settle_time(wave, start, end),
                          settle_time(wave, start, end, band=HALF_BAND), overshoot_pct(wave, start, end),
                          tail_change(wave, start, end)))
    return steps


def figures(steps: list[Step]) -> dict[str, float]:
    """The bench's figures, each the worst of the steps."""
    return {"settle_us": max(step.settle_s for step in steps) * 1e6,
            "overshoot_pct": max(step.overshoot_pct for step in steps),
            "settle_half_pct_us": max(step.half_settle_s for step in steps) * 1e6}


def run_folder(args: list[str]) -> Path:
    if len(args) > 1:
        raise ValueError(f"expected at most one run folder, got {len(args)} arguments")
    if args:
        return Path(args[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set and no run folder was given")
    return Path(folder)


def read_file(path: Path) -> str:
    if not path.is_file():
        raise ValueError(f"{path} not found")
    return path.read_text(errors="replace")


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)

    # Read the run and time each step
    try:
        folder = run_folder(args)
        windows = read_times(read_file(folder / LOG_NAME))
        check_holds(windows)
        wave = read_wave(read_file(folder / WAVE_NAME))
        check_coverage(wave, windows[0][1], windows[-1][2])
        steps = time_steps(wave, windows)
    except (OSError, ValueError) as error:
        print(f"step: {error}", file=sys.stderr, flush=True)
        return 1

    # Report each step on stderr. Signoff judges every "name = number" line on stdout,
    # so only the figures go there.
    print(f"step: read {len(wave)} points from {folder / WAVE_NAME}", file=sys.stderr)
    for step in steps:
        print(f"step: {step.name} at {microseconds(step.start)} from {step.initial:.4g} V to {step.final:.4g} V, "
              f"settled to 1 % in {microseconds(step.settle_s)} and to 0.5 % in {microseconds(step.half_settle_s)}, "
              f"overshoot {step.overshoot_pct:.3g} %", file=sys.stderr)
        if step.tail_change > TAIL_LIMIT:
            print(f"step: {step.name} not settled within the window: last two {TAIL_WINDOW_S * 1e9:.3g} ns "
                  f"means differ by {step.tail_change * 100:.3g} % of the step", file=sys.stderr)
    sys.stderr.flush()

    for name, value in figures(steps).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
