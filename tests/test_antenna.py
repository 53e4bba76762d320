"""Antenna check."""

import time
from pathlib import Path

import klayout.db as db
import pytest

from bakrune import devices, examples, tech, views
from bakrune.build import laid_out_names
from bakrune.checks import antenna

CASES = Path(__file__).parent / "cases" / "antenna"
FAKE_DECK = CASES / "fake_deck.py"
NMOS = "sg13_lv_nmos"
LIMIT = 200.0


def run_check(capsys, gds: Path, runs: Path, *cells: str) -> tuple[int, str]:
    code = antenna.main(["--gds", str(gds), "--runs", str(runs), *cells])
    text = capsys.readouterr().out
    print(text)
    return code, text


def fake_inputs(folder: Path, *cells: str) -> Path:
    """Folder of placeholder GDS files, which only the fake deck accepts."""
    gds = folder / "gds"
    gds.mkdir(exist_ok=True)
    for cell in cells:
        (gds / f"{cell}.gds").write_text("placeholder\n")
    return gds


def run_fake(capsys, folder: Path, *arguments: str) -> tuple[int, str]:
    code = antenna.main(["--gds", str(folder / "gds"), "--runs", str(folder / "runs"),
                         "--deck", str(FAKE_DECK), *arguments])
    text = capsys.readouterr().out
    print(text)
    return code, text


def checked_cells(text: str) -> list[str]:
    prefix = "running the antenna rules on "
    return [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]


def net_area(cell: db.Cell, metals: tuple[str, ...], point: db.Point) -> float:
    """Return the merged area in um2 of the metal polygons under point."""
    area = 0
    for metal in metals:
        for polygon in db.Region(devices.shapes(cell, metal)).merged().each():
            if polygon.inside(point):
                area += polygon.area()
    return area * tech.DBU ** 2


def gate_on_wire(folder: Path, name: str, metal: str, ratio: float) -> tuple[float, db.DPoint]:
    """Draw a 1/1 um nmos whose gate pad feeds a 2 um wide wire on metal, with no diode.

    Return the ratio of the wire's net metal, up to metal, to the gate area, and the gate's centre.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    geometry = devices.place_mos(cell, NMOS, 1.0, 1.0, 0.0, 0.0)
    x, y = geometry.gate_x, geometry.gate_y
    if metal == "Metal2":
        devices.via_stack(cell, "Metal1", "Metal2", x, y)

    # run the wire up from the pad's centre
    width = 2.0
    gate = db.Region(devices.shapes(cell, "GatPoly")) & db.Region(devices.shapes(cell, "Activ"))
    gate_area = gate.area() * tech.DBU ** 2
    devices.rect(cell, metal, devices.box(x - width / 2, y, x + width / 2, y + ratio * gate_area / width))
    views.write_gds(cell, folder / f"{name}.gds")

    metals = ("Metal1",) if metal == "Metal1" else ("Metal1", "Metal2")
    drawn = net_area(cell, metals, db.Point(tech.to_dbu(x), tech.to_dbu(y))) / gate_area
    return drawn, gate.bbox().center().to_dtype(tech.DBU)


def marker_places(text: str, cell: str, rule: str) -> list[tuple[float, ...]]:
    prefix = f"{antenna.MARKER}: {cell} {rule} at ("
    places = []
    for line in text.splitlines():
        if line.startswith(prefix):
            numbers = line[len(prefix):].replace(") to (", ", ").split(")")[0]
            places.append(tuple(float(number) for number in numbers.split(", ")))
    return places


def test_clean_pair_passes(tmp_path, capsys):
    layout = db.Layout()
    cell = examples.pair(NMOS, "at_finger").layout(layout)
    views.write_gds(cell, tmp_path / f"{cell.name}.gds")

    code, text = run_check(capsys, tmp_path, tmp_path / "runs", cell.name)
    assert code == 0, text
    assert f"PASS {cell.name}: no marker on {len(antenna.RULES)} rules" in text
    assert (tmp_path / "runs" / cell.name / antenna.report_name(cell.name)).is_file()


@pytest.mark.parametrize("metal, ratio, first_rule", [
    ("Metal1", 2 * LIMIT, "Ant.b_Metal1"),
    ("Metal2", 1.01 * LIMIT, "Ant.b_Metal2"),
])
def test_gate_on_long_wire_fails(tmp_path, capsys, metal, ratio, first_rule):
    cell = f"gate_on_{metal.lower()}"
    drawn, gate = gate_on_wire(tmp_path, cell, metal, ratio)
    assert ratio <= drawn < ratio + 1, f"drawn ratio {drawn:.2f}"

    code, text = run_check(capsys, tmp_path, tmp_path / "runs", cell)
    assert code == 1
    assert f"FAIL {cell}: " in text

    # Markers from the wire's own metal up to TopMetal2, each on the gate
    rules = [f"Ant.b_{name}" for name in antenna.METALS]
    expected = rules[rules.index(first_rule):]
    for rule in rules:
        places = marker_places(text, cell, rule)
        assert len(places) == (rule in expected), f"{rule}: {places}"
        for left, bottom, right, top in places:
            assert left < gate.x < right and bottom < gate.y < top
    assert f"FAIL {cell}: {len(expected)} markers ({', '.join(expected)})" in text


def test_gate_just_inside_the_limit_passes(tmp_path, capsys):
    cell = "gate_inside"
    drawn, _ = gate_on_wire(tmp_path, cell, "Metal2", 0.99 * LIMIT)
    assert 0.99 * LIMIT <= drawn < LIMIT, f"drawn ratio {drawn:.2f}"

    code, text = run_check(capsys, tmp_path, tmp_path / "runs", cell)
    assert code == 0, text
    assert f"PASS {cell}: no marker" in text


def test_missing_gds_fails(tmp_path, capsys):
    code, text = run_check(capsys, tmp_path, tmp_path / "runs", "example_caps")
    assert code == 1
    assert f"FAIL example_caps: GDS {tmp_path / 'example_caps.gds'} not found" in text


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "garbled_cell.gds").write_bytes(b"\x00\x06junk")
    code, text = run_check(capsys, tmp_path, tmp_path / "runs", "garbled_cell")
    assert code == 1
    assert "FAIL garbled_cell: deck exited with code 1, report garbled_cell_garbled_cell_antenna.lyrdb not found" in text


def test_gds_without_the_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    cell = examples.caps().layout(layout)
    views.write_gds(cell, tmp_path / "other_cell.gds")
    code, text = run_check(capsys, tmp_path, tmp_path / "runs", "other_cell")
    assert code == 1
    assert "FAIL other_cell: deck exited with code 1" in text


def test_default_cells_are_the_builds_list(tmp_path, capsys):
    # Leave a GDS that the build does not list, which must not be checked
    fake_inputs(tmp_path, *laid_out_names(), "stale_cell")
    code, text = run_fake(capsys, tmp_path)
    assert code == 0
    assert checked_cells(text) == laid_out_names()
    assert f"antenna: {len(laid_out_names())} of {len(laid_out_names())} cells pass" in text


def test_missing_gds_of_a_listed_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(antenna, "laid_out_names", lambda: ["pass_a", "pass_b"])
    fake_inputs(tmp_path, "pass_a")
    code, text = run_fake(capsys, tmp_path)
    assert code == 1
    assert "PASS pass_a: no marker" in text
    assert "FAIL pass_b: GDS" in text and "pass_b.gds not found" in text


def test_empty_build_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(antenna, "laid_out_names", lambda: [])
    fake_inputs(tmp_path, "pass_a")
    code, text = run_fake(capsys, tmp_path)
    assert code == 1
    assert "the build lists no laid-out cell" in text


@pytest.mark.parametrize("cells", [("pass_cell", "marker_cell"), ("marker_cell", "pass_cell")])
def test_one_failing_cell_fails_the_run_in_either_order(tmp_path, capsys, cells):
    fake_inputs(tmp_path, *cells)
    code, text = run_fake(capsys, tmp_path, *cells)
    assert code == 1
    assert checked_cells(text) == list(cells)
    assert "PASS pass_cell: no marker" in text
    assert "FAIL marker_cell: 6 markers (Ant.b_Metal2, " in text
    assert "1 of 2 cells pass" in text


@pytest.mark.parametrize("cell, reason", [
    ("marker_exit_zero_cell", "6 markers"),
    ("no_report_cell", "report no_report_cell_no_report_cell_antenna.lyrdb not found"),
    ("garbled_report_cell", "report garbled_report_cell_garbled_report_cell_antenna.lyrdb cannot be read"),
    ("short_report_cell", "lacks rule Ant.i"),
    ("aborted_cell", "holds no antenna rule"),
    ("crash_cell", "deck exited with code 1, report crash_cell_crash_cell_antenna.lyrdb not found"),
    ("crash_after_report_cell", "deck exited with code 1 although its report holds no marker"),
    ("killed_cell", "deck killed by signal 9"),
])
def test_unusable_run_fails(tmp_path, capsys, cell, reason):
    fake_inputs(tmp_path, cell)
    code, text = run_fake(capsys, tmp_path, cell)
    assert code == 1
    assert f"FAIL {cell}: " in text
    assert reason in text


def test_many_markers_are_cut_short(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(antenna, "SHOWN_MARKERS", 4)
    fake_inputs(tmp_path, "marker_cell")
    code, text = run_fake(capsys, tmp_path, "marker_cell")
    assert code == 1
    assert text.count(f"{antenna.MARKER}: marker_cell Ant.") == 4
    assert f"{antenna.MARKER}: marker_cell and 2 more in" in text


def gone(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return True
    return stat.rsplit(")", 1)[1].split()[0] == "Z"


def test_time_out_fails_and_stops_the_deck(tmp_path, capsys):
    fake_inputs(tmp_path, "slow_cell", "pass_cell")
    started = time.monotonic()
    code, text = run_fake(capsys, tmp_path, "--timeout", "2", "slow_cell", "pass_cell")
    assert time.monotonic() - started < 60
    assert code == 1
    assert "FAIL slow_cell: deck did not finish within 2 s and was stopped" in text
    assert "PASS pass_cell" in text

    # Wait for the deck's own child to be gone too
    child = int((tmp_path / "runs" / "slow_cell" / "child.pid").read_text())
    for _ in range(50):
        if gone(child):
            break
        time.sleep(0.1)
    assert gone(child), f"process {child} of the stopped deck is still running"


def test_time_out_must_be_positive(tmp_path, capsys):
    fake_inputs(tmp_path, "pass_cell")
    code, text = run_fake(capsys, tmp_path, "--timeout", "0", "pass_cell")
    assert code == 1
    assert "time-out 0 s is not positive" in text


def test_missing_fake_deck_fails(tmp_path, capsys):
    fake_inputs(tmp_path, "pass_cell")
    code = antenna.main(["--gds", str(tmp_path / "gds"), "--runs", str(tmp_path / "runs"),
                         "--deck", str(tmp_path / "nodeck.py"), "pass_cell"])
    assert code == 1
    assert "nodeck.py not found" in capsys.readouterr().out


def test_missing_kit_fails(tmp_path, capsys):
    fake_inputs(tmp_path, "pass_cell")
    code = antenna.main(["--gds", str(tmp_path / "gds"), "--runs", str(tmp_path / "runs"),
                         "--pdk-root", str(tmp_path / "nokit"), "pass_cell"])
    assert code == 1
    assert "FAIL antenna: DRC runner" in capsys.readouterr().out


def test_stale_run_folder_is_emptied(tmp_path, capsys):
    # A report left from an earlier run must not be read as this run's
    fake_inputs(tmp_path, "no_report_cell")
    stale = tmp_path / "runs" / "no_report_cell" / antenna.report_name("no_report_cell")
    stale.parent.mkdir(parents=True)
    stale.write_text((CASES / "clean.lyrdb").read_text().replace("case_cell", "no_report_cell"))
    code, text = run_fake(capsys, tmp_path, "no_report_cell")
    assert code == 1
    assert not stale.exists()


def test_markers_are_read_with_their_places():
    markers = antenna.read_report(CASES / "markers.lyrdb", "case_cell")
    assert [marker.rule for marker in markers] == [f"Ant.b_{metal}" for metal in antenna.METALS[1:]]
    assert {marker.place for marker in markers} == {(0.34, 0.0, 1.34, 1.0)}
    assert {marker.cell for marker in markers} == {"case_cell"}


@pytest.mark.parametrize("case, markers", [("clean", 0), ("unknown_rule", 1)])
def test_read_report(case, markers):
    assert len(antenna.read_report(CASES / f"{case}.lyrdb", "case_cell")) == markers


@pytest.mark.parametrize("case, reason", [
    ("absent", "not found"),
    ("garbled", "cannot be read"),
    ("not_rdb", "is not a KLayout report database"),
    ("other_top", "is for top cell 'other_cell', not 'case_cell'"),
    ("no_items", "has no categories or no items section"),
    ("missing_rule", "lacks rule Ant.i"),
    ("aborted", "holds no antenna rule"),
    ("unnamed_marker", "holds a marker without a rule"),
])
def test_unreadable_report_is_refused(case, reason):
    with pytest.raises(antenna.ReportError, match=reason):
        antenna.read_report(CASES / f"{case}.lyrdb", "case_cell")
