import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bakrune import tech

ROOT = Path(__file__).parent.parent
SAMPLE = Path(__file__).parent / "fixtures" / "dc_sample_157"
TIMEOUT = 60

# live state of the sample, from its op with the bench's nodeset and from a supply ramp
LIVE_CURRENT_UA = 26.46
LIVE_OFFSET_MV = 1.662

RAMP = """.control
tran 100n 30u 0 1u uic
let current = -i(vdd) * 1e6
let offset = (v(outp) - v(outn)) * 1e3
meas tran supply_current_ua find current at=30u
meas tran offset_mv find offset at=30u
.endc
"""


def project_init() -> list[str]:
    config = tomllib.loads((ROOT / "signoff" / "meyer_detector.toml").read_text())
    return config["spice"]["init"]


def bench_nodesets() -> list[str]:
    lines = (ROOT / "benches" / "dc.sp").read_text().splitlines()
    return [line for line in lines if line.lower().startswith(".nodeset")]


def frozen_deck() -> str:
    deck = (SAMPLE / "run.sp").read_text().replace("$PDK_ROOT", str(tech.kit_root().parent))
    assert deck.count("\n.control\n") == 1 and deck.count("\n.endc\n") == 1, "the frozen deck has no single control section"
    assert deck.count("\nVdd vdd 0 {vdd}\n") == 1, "the frozen deck has no supply line"
    return deck


def run_deck(folder: Path, deck: str) -> str:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    # write the start-up file as the sign-off runs see it
    init = (tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\n".join(["set num_threads=1", *project_init()]) + "\n")
    (folder / "run.sp").write_text(deck)
    shutil.copy(SAMPLE / "cells.spice", folder / "cells.spice")

    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice took more than {TIMEOUT} s on the frozen sample")
    return f"exit code {run.returncode}\n{run.stdout}{run.stderr}"


def figure(log: str, name: str) -> float | None:
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    return float(match[1]) if match else None


def assert_live(log: str):
    assert "exit code 0\n" in log and "aborted" not in log and "Transient op" not in log, log
    current = figure(log, "supply_current_ua")
    offset = figure(log, "offset_mv")
    assert current is not None and offset is not None, log
    print(f"supply_current_ua = {current}, offset_mv = {offset}")
    assert current == pytest.approx(LIVE_CURRENT_UA, abs=0.05)
    assert offset == pytest.approx(LIVE_OFFSET_MV, abs=0.01)


def test_failed_operating_point_gives_no_figure(tmp_path):
    print("running sample 157 of the dc bench as it was written")
    log = run_deck(tmp_path, frozen_deck())

    assert "op simulation(s) aborted" in log, log
    assert "Transient op" not in log, log
    assert figure(log, "supply_current_ua") is None, log
    assert figure(log, "offset_mv") is None, log


def test_bench_nodeset_reaches_the_live_state(tmp_path):
    nodesets = bench_nodesets()
    assert nodesets, "benches/dc.sp sets no node"

    print(f"running sample 157 of the dc bench with {' '.join(nodesets)}")
    deck = frozen_deck().replace("\n.control\n", "\n" + "\n".join(nodesets) + "\n.control\n")
    assert_live(run_deck(tmp_path, deck))


def test_supply_ramp_reaches_the_live_state(tmp_path):
    print("running sample 157 from a 10 us supply ramp")
    deck = frozen_deck().replace("\nVdd vdd 0 {vdd}\n", "\nVdd vdd 0 pwl(0 0 10u {vdd})\n")
    deck = re.sub(r"(?ms)^\.control$.*?^\.endc$\n", lambda match: RAMP, deck)
    assert_live(run_deck(tmp_path, deck))
