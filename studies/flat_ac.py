"""Flatness from 1 to 6 GHz estimated by an AC analysis of the extracted top cell.

The flat bench runs three transients of 1.6 us on the extracted cell, about ten minutes
a corner. At a fixed operating point the rectified output of M1 follows the mean square
of its gate-source voltage, so the spread of that mean square over the three frequencies
estimates the bench's flatness_db in seconds, while the layout is changed. It holds
the operating point fixed, so it leaves out the shift of M1's bias with the input, and
it reads the pair's unit terminals from Magic's netlist, so it needs an R/C extraction.

Give it the extracted netlist of meyer_detector from a signoff run on a configuration that
gives signoff the top cell's layout (build/signoff/meyer_detector/netlists/meyer_detector.spice).
"""

import argparse
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from bakrune.analysis.meyer import CORNERS, model_header, run_ngspice  # noqa: E402

# the flat bench's three frequencies, and the names the deck prints their levels under
FREQUENCIES = {"p_1g": 1e9, "p_2g4": 2.4e9, "p_6g": 6e9}
PAIR_MODEL = "sg13_lv_nmos"
PAIR_LENGTH = "l=2u"


def on(net: str, name: str) -> bool:
    """Whether an extracted node is a piece of net (Magic names the pieces NET__...)."""
    net, name = net.lower(), name.lower()
    return net == name or net.startswith(name + "__")


def m1_units(text: str) -> list[tuple[str, str]]:
    """The gate and source node of every device of M1: the pair's model on G1, with OP on one side."""
    units = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or PAIR_MODEL not in fields[5:6]:
            continue
        drain, gate, source = fields[1], fields[2], fields[3]
        if not on(gate, "G1") or PAIR_LENGTH not in fields:
            continue
        sides = [net for net in (source, drain) if on(net, "OP")]
        if not sides:
            raise ValueError(f"a device on G1 has no terminal on OP: {line.strip()}")
        units.append((gate, sides[0]))
    if not units:
        raise ValueError(f"no {PAIR_MODEL} device with {PAIR_LENGTH} on G1 in the netlist")
    return units


def flatness_db(levels: dict[str, float]) -> float:
    """The spread of the levels in dB of power, from the largest to the smallest."""
    if len(levels) < 2:
        raise ValueError(f"flatness needs two levels or more, got {len(levels)}")
    for name, level in levels.items():
        if not (isinstance(level, float) and math.isfinite(level) and level > 0):
            raise ValueError(f"level {name} is {level!r}, not a positive number")
    return 10 * math.log10(max(levels.values()) / min(levels.values()))


def deck(netlist: Path, corner: str, units: list[tuple[str, str]]) -> str:
    """An AC deck of the flat bench's source and loads, printing the mean |Vgs|^2 of M1's devices."""
    square = " + ".join(f"mag(v(xdut.{gate}) - v(xdut.{source}))^2" for gate, source in units)
    lines = ["Flatness estimate from M1's gate-source voltage", model_header(corner), f".include {netlist}",
             "Vdd vdd 0 1.2", "Vss vss 0 0", "Vrf rfsrc 0 dc 0 ac 1", "Rsrc rfsrc rfin 50",
             "xdut rfin outp outn vdd vss 0 meyer_detector", "Cloadp outp vss 1p", "Cloadn outn vss 1p",
             ".nodeset v(xdut.pb)=0.66", ".control"]
    for name, frequency in FREQUENCIES.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}", f"let level = ({square}) / {len(units)}",
                  f"let {name} = level", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def levels(printed: dict[str, float]) -> dict[str, float]:
    missing = [name for name in FREQUENCIES if name not in printed]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    return {name: printed[name] for name in FREQUENCIES}


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), required=True)
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    units = m1_units(netlist.read_text())
    print(f"{len(units)} devices of M1 in {netlist}")
    for corner in args.corner:
        with tempfile.TemporaryDirectory(prefix=f"flat_ac_{corner}_") as folder:
            found = levels(run_ngspice(deck(netlist, corner, units), Path(folder)))
        spread = flatness_db(found)
        shown = ", ".join(f"{name} = {value:.5g} V2" for name, value in found.items())
        print(f"{corner}: {shown}, flatness estimate {spread:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
