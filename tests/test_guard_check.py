"""Guard-ring rule check."""

import os
import random
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from bakrune import devices, examples, tech, views
from bakrune.checks import guard_ring
from bakrune.netlist import Port

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GRID = tech.grid_nm()


def drawn(described) -> tuple[db.Layout, db.Cell, tuple[Port, ...]]:
    layout = db.Layout()
    return layout, described.layout(layout), described.ports()


def write(folder: Path, cell: db.Cell, ports: tuple[Port, ...]) -> None:
    # move an edited cell back to the origin, which the LEF writer demands
    outline = cell.bbox()
    cell.transform(db.Trans(-outline.left, -outline.bottom))

    (folder / "gds").mkdir(exist_ok=True)
    (folder / "views").mkdir(exist_ok=True)
    views.write_gds(cell, folder / "gds" / f"{cell.name}.gds")
    (folder / "views" / f"{cell.name}.lef").write_text(views.lef(cell, ports))


def run_check(capsys, folder: Path, *cells: str) -> tuple[int, str]:
    code = guard_ring.main(["--gds", str(folder / "gds"), "--lef", str(folder / "views"), *cells])
    return code, capsys.readouterr().out


def edit(cell: db.Cell, name: str, change) -> None:
    shapes = devices.shapes(cell, name)
    kept = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(kept)


def ring(cell: db.Cell) -> tuple[db.Box, db.Box]:
    """Return the outer and inner box of the only Activ polygon with a hole."""
    rings = [polygon for polygon in db.Region(devices.shapes(cell, "Activ")).merged().each() if polygon.holes()]
    assert len(rings) == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    return rings[0].bbox(), hole.bbox()


def with_uses(ports: tuple[Port, ...], **uses: str) -> tuple[Port, ...]:
    return tuple(replace(port, use=uses.get(port.name, port.use)) for port in ports)


def add_outer_ring(cell: db.Cell, net: str) -> None:
    """Draw a second ptap ring around the whole cell and label it net on Metal1."""
    width = 0.36
    outer = devices.tap_ring(cell, cell.bbox().enlarged(1000, 1000), width, "ptap")
    side = db.Box(outer.left, outer.bottom, outer.left + tech.to_dbu(width), outer.top)
    devices.label(cell, "Metal1", net, side)


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_clean_pair_passes(model, tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(model, "at_finger"))
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 0, text
    assert f"PASS {cell.name}: 6 gates checked, 1 ring found" in text
    assert guard_ring.MISSING not in text


def test_one_grid_gap_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    outer, inner = ring(cell)
    middle = inner.center().y // GRID * GRID
    edit(cell, "Activ", lambda shapes: shapes - db.Region(db.Box(outer.left, middle, inner.left, middle + GRID)))
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert text.count(f"{guard_ring.MISSING}: {cell.name} nmos gate at") == 6
    assert "no closed ptap ring around it" in text


def test_ring_without_implant_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    edit(cell, "pSD", lambda shapes: db.Region())
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert f"{guard_ring.MISSING}: {cell.name} nmos gate" in text
    assert "no closed ptap ring around it" in text


def test_nmos_in_ntap_ring_fails(tmp_path, capsys):
    # turn the ptap ring into an ntap ring in NWell, with the nmos inside the well
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    edit(cell, "pSD", lambda shapes: db.Region())
    devices.rect(cell, "NWell", cell.bbox())
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert "1 ring found (0 ptap, 1 ntap)" in text
    assert f"{guard_ring.MISSING}: {cell.name} nmos gate" in text
    assert "it lies in NWell" in text


def test_pmos_in_ptap_ring_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    _, inner = ring(cell)
    devices.rect(cell, "NWell", inner.enlarged(-300, -300))
    devices.rect(cell, "pSD", inner.enlarged(-300, -300))
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert f"{guard_ring.MISSING}: {cell.name} pmos gate" in text
    assert "no closed ntap ring around it, only ptap" in text


def test_pmos_in_own_well_fails(tmp_path, capsys):
    # part the devices' well from the ring's well by a band of substrate
    layout, cell, ports = drawn(examples.pair(PMOS, "at_finger"))
    _, inner = ring(cell)
    band = db.Region(inner.enlarged(-50, -50)) - db.Region(inner.enlarged(-250, -250))
    edit(cell, "NWell", lambda shapes: shapes - band)
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert text.count(f"{guard_ring.MISSING}: {cell.name} pmos gate") == 6
    assert "its ntap ring lies in another NWell" in text


def test_ring_joined_to_signal_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    outer, inner = ring(cell)
    middle = inner.center().y
    devices.label(cell, "Metal1", "S", db.Box(outer.left, middle - 100, inner.left, middle + 100))
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert text.count(guard_ring.MISSING) == 6
    assert "its ptap ring is on S+VSS, which is not a supply net" in text


def test_deleted_ring_fails(tmp_path, capsys):
    layout, cell, ports = drawn(replace(examples.pair(NMOS, "at_finger"), guard_ring=False))
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert "0 rings found" in text
    assert text.count(guard_ring.MISSING) == 6


def test_device_outside_ring_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    right = cell.bbox().right * layout.dbu
    devices.place_mos(cell, NMOS, 0.3, 0.13, right + 2.0, 0.0)
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    misses = [line for line in text.splitlines() if guard_ring.MISSING in line]
    assert len(misses) == 1
    x = float(misses[0].split(" at (")[1].split(",")[0])
    assert x > right + 2.0
    assert "nmos gate" in misses[0] and "no closed ptap ring around it" in misses[0]
    assert f"FAIL {cell.name}: 1 of 7 gates unguarded" in text


@pytest.mark.parametrize("use", ["analog", "signal"])
def test_ring_on_signal_net_fails(use, tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    write(tmp_path, cell, with_uses(ports, VSS=use))

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert text.count(guard_ring.MISSING) == 6
    assert "its ptap ring is on VSS, which is not a supply net" in text


@pytest.mark.parametrize("inner_use, outer_use, passes", [
    ("ground", "analog", True),
    ("analog", "ground", True),
    ("analog", "analog", False),
])
def test_two_rings(inner_use, outer_use, passes, tmp_path, capsys):
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    add_outer_ring(cell, "GUARD")
    ports = with_uses(ports + (Port("GUARD"),), VSS=inner_use, GUARD=outer_use)
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert "2 rings found (2 ptap, 0 ntap)" in text
    if passes:
        assert code == 0, text
    else:
        assert code == 1
        assert text.count(guard_ring.MISSING) == 6
        assert "its ptap rings are on GUARD and VSS, none of them a supply net" in text


def test_cell_without_mos_passes(tmp_path, capsys):
    described = examples.caps()
    layout, cell, ports = drawn(described)
    write(tmp_path, cell, ports)
    (tmp_path / "views" / f"{cell.name}.spice").write_text(described.subcircuit("spice"))

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 0, text
    assert "no MOS gate to check" in text


def test_gates_missing_from_layout_fail(tmp_path, capsys):
    # the caps cell's layout under the pair's name and netlist
    described = examples.pair(NMOS, "at_finger")
    layout, cell, ports = drawn(examples.caps())
    cell.name = described.name
    write(tmp_path, cell, ports)
    (tmp_path / "views" / f"{cell.name}.spice").write_text(described.subcircuit("spice"))

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert "cannot check: the layout has no MOS gate, but its netlist holds 6 MOS" in text


def test_cell_without_gates_or_netlist_fails(tmp_path, capsys):
    layout, cell, ports = drawn(examples.caps())
    write(tmp_path, cell, ports)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert "cannot check: netlist" in text and "not found" in text


@pytest.fixture
def clean(tmp_path) -> str:
    layout, cell, ports = drawn(examples.pair(NMOS, "at_finger"))
    write(tmp_path, cell, ports)
    return cell.name


def test_missing_gds_fails(clean, tmp_path, capsys):
    (tmp_path / "gds" / f"{clean}.gds").unlink()

    code, text = run_check(capsys, tmp_path, clean)
    assert code == 1
    assert f"FAIL {clean}: cannot check: GDS" in text and "not found" in text


def test_garbled_gds_fails(clean, tmp_path, capsys):
    (tmp_path / "gds" / f"{clean}.gds").write_bytes(random.Random(1).randbytes(4096))

    code, text = run_check(capsys, tmp_path, clean)
    assert code == 1
    assert f"FAIL {clean}: cannot check: GDS" in text and "cannot be read" in text


def test_cell_not_in_gds_fails(clean, tmp_path, capsys):
    (tmp_path / "gds" / f"{clean}.gds").rename(tmp_path / "gds" / "other.gds")
    (tmp_path / "views" / f"{clean}.lef").rename(tmp_path / "views" / "other.lef")
    lef = tmp_path / "views" / "other.lef"
    lef.write_text(lef.read_text().replace(clean, "other"))

    code, text = run_check(capsys, tmp_path, "other")
    assert code == 1
    assert "has no cell other" in text


def test_missing_lef_fails(clean, tmp_path, capsys):
    (tmp_path / "views" / f"{clean}.lef").unlink()

    code, text = run_check(capsys, tmp_path, clean)
    assert code == 1
    assert f"FAIL {clean}: cannot check: LEF" in text and "not found" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(line for line in text.splitlines() if "PIN" not in line), "has no PIN"),
    (lambda text: text.replace("USE GROUND ;", "USE GRUND ;"), "unreadable USE line of pin VSS"),
    (lambda text: text.replace("END VSS\n", ""), "pin VSS has no END VSS"),
    (lambda text: text.replace("MACRO ", "MACRO x"), "holds 0 MACRO"),
])
def test_garbled_lef_fails(change, message, clean, tmp_path, capsys):
    lef = tmp_path / "views" / f"{clean}.lef"
    lef.write_text(change(lef.read_text()))

    code, text = run_check(capsys, tmp_path, clean)
    assert code == 1
    assert message in text


@pytest.mark.parametrize("netlist", ["", ".subckt other A\n.ends other\n", ".subckt example_caps A\nX1 A\n.ends\n"])
def test_garbled_netlist_fails(netlist, tmp_path, capsys):
    layout, cell, ports = drawn(examples.caps())
    write(tmp_path, cell, ports)
    (tmp_path / "views" / f"{cell.name}.spice").write_text(netlist)

    code, text = run_check(capsys, tmp_path, cell.name)
    assert code == 1
    assert f"FAIL {cell.name}: cannot check: netlist" in text


def test_missing_kit_fails(clean, tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "bakrune.checks.guard_ring", "--gds", str(tmp_path / "gds"),
                             "--lef", str(tmp_path / "views"), clean], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "FAIL guard-check: no ihp-sg13g2 kit under" in result.stdout


def test_one_bad_cell_fails_the_run(clean, tmp_path, capsys):
    code, text = run_check(capsys, tmp_path, clean, "absent")
    assert code == 1
    assert f"PASS {clean}" in text
    assert "guard-check: 1 of 2 cells pass" in text
