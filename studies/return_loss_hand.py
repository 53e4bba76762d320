"""Input return loss by hand from the extracted wiring of RFIN and its grounds, RFGND and VSS."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 2.4e9
SOURCE_OHM = 50.0
# Rt's unit and the branch of Cc and the gate network, from the schematic's Zin at tt
# (49.04 - 6.23j ohm: 49.83 ohm in parallel with 169 fF)
RT_UNIT_OHM = 4 * 49.83
BRANCH_F = 169e-15
# the ports that are ground at RF: the input's own ground landings and the block's VSS
GROUNDS = ("RFGND", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text: str) -> float:
    text = text.lower()
    if text[-1:] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def on(net: str, name: str) -> bool:
    return net == name or net.startswith(name + "__")


def grounded(net: str) -> bool:
    return any(on(net, name) for name in GROUNDS)


def network(text: str) -> dict:
    """The wires of RFIN and its grounds, the capacitors on RFIN, and the Rt and Cc units that touch it."""
    found = {"wires": [], "caps": [], "rt": [], "cc": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "RCX":
            continue
        name = fields[0]
        if name.startswith("Rw") and len(fields) >= 4:
            a, b = fields[1], fields[2]
            if (on(a, "RFIN") and on(b, "RFIN")) or any(on(a, name) and on(b, name) for name in GROUNDS):
                found["wires"].append((a, b, value(fields[3])))
        elif name.startswith("C") and len(fields) >= 4 and on(fields[1], "RFIN") != on(fields[2], "RFIN"):
            inner, outer = (fields[1], fields[2]) if on(fields[1], "RFIN") else (fields[2], fields[1])
            found["caps"].append((inner, outer if grounded(outer) else "0", value(fields[3])))
        elif name.startswith("X") and " rppd " in f" {line} ":
            ends = [net for net in fields[1:3] if on(net, "RFIN")]
            if ends:
                found["rt"].append((ends[0], next(net for net in fields[1:3] if not on(net, "RFIN"))))
        elif name.startswith("X") and " cap_cmim " in f" {line} ":
            ends = [net for net in fields[1:3] if on(net, "RFIN")]
            if ends:
                found["cc"].append(ends[0])
    if not found["rt"]:
        raise ValueError("no rppd unit of Rt touches RFIN in the netlist")
    if not any("RFIN" in (a, b) for a, b, _ in found["wires"]) and not any(net == "RFIN" for net, _ in found["rt"]):
        raise ValueError("the port RFIN reaches no wire and no Rt unit")
    return found


def input_impedance(parts: dict, frequency: float = FREQUENCY) -> complex:
    """Zin at the port RFIN, with the ports RFGND and VSS as ground and every other net as AC ground."""
    nets = {"RFIN"}
    for a, b, _ in parts["wires"]:
        nets |= {a, b}
    nets |= {net for net, _, _ in parts["caps"]} | {net for net, _ in parts["rt"]} | set(parts["cc"])
    nets |= {end for _, end in parts["rt"]}
    nets -= set(GROUNDS) | {"0"}
    index = {net: position for position, net in enumerate(sorted(nets))}
    matrix = np.zeros((len(index), len(index)), complex)

    def join(a: str, b: str, admittance: complex) -> None:
        for net, other in ((a, b), (b, a)):
            if net in index:
                matrix[index[net], index[net]] += admittance
                if other in index:
                    matrix[index[net], index[other]] -= admittance

    omega = 2 * math.pi * frequency
    for a, b, ohm in parts["wires"]:
        join(a, b, 1 / ohm)
    for inner, outer, farad in parts["caps"]:
        join(inner, outer, 1j * omega * farad)
    for inner, outer in parts["rt"]:
        join(inner, outer, 1 / RT_UNIT_OHM)
    for inner in parts["cc"]:
        join(inner, "0", 1j * omega * BRANCH_F / len(parts["cc"]))

    current = np.zeros(len(index), complex)
    current[index["RFIN"]] = 1.0
    return complex(np.linalg.solve(matrix, current)[index["RFIN"]])


def return_loss_db(impedance: complex) -> float:
    return -20 * math.log10(abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/meyer_detector.spice"))
    args = parser.parse_args(argv)
    try:
        parts = network(args.netlist.read_text())
        impedance = input_impedance(parts)
    except (OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"return loss: {error}", file=sys.stderr)
        return 1

    # Report the parts and the figure
    wiring = sum(farad for _, _, farad in parts["caps"])
    print(f"{len(parts['wires'])} wires of RFIN, RFGND and VSS, {wiring * 1e15:.1f} fF on RFIN, "
          f"{len(parts['rt'])} Rt units, {len(parts['cc'])} Cc units")
    print(f"Zin = {impedance.real:.2f} {impedance.imag:+.2f}j ohm, return loss {return_loss_db(impedance):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
