from pathlib import Path

import pytest

from bakrune.analysis import meyer
from bakrune.blocks.meyer_core import MeyerCore

CASES = Path(__file__).parent / "cases"
REFERENCE = 0.5e-6
CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TIMEOUT = 120


def operating_point(tmp_path: Path, process: str, temp: int) -> dict[str, float]:
    netlist = tmp_path / "meyer_core.spice"
    netlist.write_text(MeyerCore().subcircuit("spice"))
    deck = (CASES / "meyer_core_op.sp").read_text().format(process=process, passives=PASSIVES[process], temp=temp,
                                                          netlist=netlist)
    values = meyer.run_ngspice(deck, tmp_path, timeout=TIMEOUT)
    names = ["vb_v", "op_v", "on_v", "nr_v", "vdd_i", "vss_i"]
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {missing}"
    return values


@pytest.mark.parametrize("process, temp", CORNERS)
def test_sinks_carry_four_times_the_reference(tmp_path, process, temp):
    print(f"simulating meyer_core at {process} {temp} C")
    point = operating_point(tmp_path, process, temp)

    # hand value: each sink mirrors 4 reference units, so the drains draw 2 * 4 * Iref
    drain_current = -point["vdd_i"]
    assert drain_current == pytest.approx(8 * REFERENCE, rel=0.05)
    assert abs(point["op_v"] - point["on_v"]) < 1e-6
    assert abs(point["op_v"] - point["nr_v"]) < 0.03
