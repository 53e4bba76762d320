import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bakrune import tech
from bakrune.blocks.meyer_core import MeyerCore

CASES = Path(__file__).parent / "cases"
REFERENCE = 0.5e-6
CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
TIMEOUT = 120


def operating_point(tmp_path: Path, process: str, temp: int) -> dict[str, float]:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "meyer_core.spice"
    netlist.write_text(MeyerCore().subcircuit("spice"))
    deck = tmp_path / "op.sp"
    deck.write_text((CASES / "meyer_core_op.sp").read_text().format(process=process, passives=PASSIVES[process], temp=temp, netlist=netlist))
    # run on one thread, and let a failed operating point stop the run instead of falling back on a transient
    init = (tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(init + "\nset num_threads=1\noptran 1 1 1 0 1u 0\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice took more than {TIMEOUT} s")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "aborted" not in run.stdout + run.stderr, run.stdout + run.stderr
    values = dict(re.findall(r"^(\S+) = (\S+)$", run.stdout, re.MULTILINE))
    names = ["v(vb)", "v(op)", "v(on)", "v(xcore.nr)", "i(vdd)", "i(vss)"]
    missing = [name for name in names if name not in values]
    assert not missing, f"ngspice printed no {missing}:\n{run.stdout}"
    return {name: float(values[name]) for name in names}


@pytest.mark.parametrize("process, temp", CORNERS)
def test_sinks_carry_four_times_the_reference(tmp_path, process, temp):
    print(f"simulating meyer_core at {process} {temp} C")
    point = operating_point(tmp_path, process, temp)

    # hand value: each sink mirrors 4 reference units, so the drains draw 2 * 4 * Iref
    drain_current = -point["i(vdd)"]
    assert drain_current == pytest.approx(8 * REFERENCE, rel=0.05)
    assert abs(point["v(op)"] - point["v(on)"]) < 1e-6
    assert abs(point["v(op)"] - point["v(xcore.nr)"]) < 0.03
