"""KLayout LVS check."""

import time
from pathlib import Path

import pytest

from bakrune.build import build, laid_out_names
from bakrune.checks import klayout_lvs

CASES = Path(__file__).parent / "cases" / "klayout_lvs"
FAKE_DECK = CASES / "fake_deck.py"
CELL = "meyer_core"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out)
    return out


def run_check(capsys, gds: Path, netlists: Path, runs: Path, *cells: str) -> tuple[int, str]:
    code = klayout_lvs.main(["--gds", str(gds), "--netlists", str(netlists), "--runs", str(runs), *cells])
    return code, capsys.readouterr().out


def fake_inputs(folder: Path, *cells: str) -> tuple[Path, Path]:
    """Folders of placeholder GDS and CDL files, which only the fake deck accepts."""
    gds, netlists = folder / "gds", folder / "views"
    gds.mkdir(exist_ok=True)
    netlists.mkdir(exist_ok=True)
    for cell in cells:
        (gds / f"{cell}.gds").write_text("placeholder\n")
        (netlists / f"{cell}.cdl").write_text("placeholder\n")
    return gds, netlists


def run_fake(capsys, folder: Path, *arguments: str) -> tuple[int, str]:
    code = klayout_lvs.main(["--gds", str(folder / "gds"), "--netlists", str(folder / "views"),
                             "--runs", str(folder / "runs"), "--deck", str(FAKE_DECK), *arguments])
    text = capsys.readouterr().out
    print(text)
    return code, text


def checked_cells(text: str) -> list[str]:
    prefix = "running KLayout LVS on "
    return [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]


def test_built_cell_passes(built, tmp_path, capsys):
    code, text = run_check(capsys, built / "gds", built / "views", tmp_path, CELL)
    assert code == 0, text
    assert f"PASS {CELL}" in text
    assert (tmp_path / CELL / klayout_lvs.OUTPUT).is_file()


def test_changed_width_fails(built, tmp_path, capsys):
    # Narrow the first device
    netlists = tmp_path / "views"
    netlists.mkdir()
    source = (built / "views" / f"{CELL}.cdl").read_text()
    assert "w=10u" in source
    (netlists / f"{CELL}.cdl").write_text(source.replace("w=10u", "w=9u", 1))

    code, text = run_check(capsys, built / "gds", netlists, tmp_path / "runs", CELL)
    assert code == 1
    assert "Status FAIL" in text


def test_missing_gds_fails(built, tmp_path, capsys):
    code, text = run_check(capsys, tmp_path, built / "views", tmp_path / "runs", CELL)
    assert code == 1
    assert "GDS" in text and "not found" in text


def test_missing_cdl_fails(built, tmp_path, capsys):
    code, text = run_check(capsys, built / "gds", tmp_path, tmp_path / "runs", CELL)
    assert code == 1
    assert "CDL" in text and "not found" in text


def test_garbled_gds_fails(built, tmp_path, capsys):
    (tmp_path / f"{CELL}.gds").write_bytes(b"\x00\x06junk")
    code, text = run_check(capsys, tmp_path, built / "views", tmp_path / "runs", CELL)
    assert code == 1
    assert "exited with code" in text


def test_garbled_cdl_fails(built, tmp_path, capsys):
    netlists = tmp_path / "views"
    netlists.mkdir()
    (netlists / f"{CELL}.cdl").write_text((CASES / "garbled.cdl").read_text())
    code, text = run_check(capsys, built / "gds", netlists, tmp_path / "runs", CELL)
    assert code == 1
    assert f"FAIL {CELL}: deck exited with code 1" in text


def test_empty_gds_folder_fails_every_listed_cell(built, tmp_path, capsys):
    code, text = run_check(capsys, tmp_path, built / "views", tmp_path / "runs")
    assert code == 1
    for cell in laid_out_names():
        assert f"FAIL {cell}: GDS {tmp_path / cell}.gds not found" in text
    assert f"0 of {len(laid_out_names())} cells pass" in text


def test_default_cells_are_the_builds_list(tmp_path, capsys):
    # Leave a GDS that the build does not list, which must not be checked
    fake_inputs(tmp_path, *laid_out_names(), "stale_cell")
    code, text = run_fake(capsys, tmp_path)
    assert code == 0
    assert checked_cells(text) == laid_out_names()


def test_missing_gds_of_a_listed_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(klayout_lvs, "laid_out_names", lambda: ["pass_a", "pass_b"])
    fake_inputs(tmp_path, "pass_a")
    (tmp_path / "views" / "pass_b.cdl").write_text("placeholder\n")
    code, text = run_fake(capsys, tmp_path)
    assert code == 1
    assert "PASS pass_a: netlists match" in text
    assert "FAIL pass_b: GDS" in text and "pass_b.gds not found" in text


def test_empty_build_list_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(klayout_lvs, "laid_out_names", lambda: [])
    fake_inputs(tmp_path, "pass_a")
    code, text = run_fake(capsys, tmp_path)
    assert code == 1
    assert "the build lists no laid-out cell" in text


@pytest.mark.parametrize("cells", [("pass_cell", "fail_cell"), ("fail_cell", "pass_cell")])
def test_one_failing_cell_fails_the_run_in_either_order(tmp_path, capsys, cells):
    fake_inputs(tmp_path, *cells)
    code, text = run_fake(capsys, tmp_path, *cells)
    assert code == 1
    assert checked_cells(text) == list(cells)
    assert "PASS pass_cell: netlists match" in text
    assert "FAIL fail_cell: deck reports Status FAIL" in text
    assert "1 of 2 cells pass" in text


def test_no_status_with_exit_zero_fails(tmp_path, capsys):
    fake_inputs(tmp_path, "no_status_cell")
    code, text = run_fake(capsys, tmp_path, "no_status_cell")
    assert code == 1
    assert "FAIL no_status_cell: no Status line in the deck output" in text


def test_kill_by_signal_fails(tmp_path, capsys):
    fake_inputs(tmp_path, "killed_cell")
    code, text = run_fake(capsys, tmp_path, "killed_cell")
    assert code == 1
    assert "FAIL killed_cell: deck killed by signal 9" in text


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
    code = klayout_lvs.main(["--gds", str(tmp_path / "gds"), "--netlists", str(tmp_path / "views"),
                             "--runs", str(tmp_path / "runs"), "--deck", str(tmp_path / "nodeck.py"), "pass_cell"])
    assert code == 1
    assert "nodeck.py not found" in capsys.readouterr().out


def test_missing_deck_fails(built, tmp_path, capsys):
    code = klayout_lvs.main(["--gds", str(built / "gds"), "--netlists", str(built / "views"),
                             "--runs", str(tmp_path), "--pdk-root", str(tmp_path / "nokit")])
    assert code == 1
    assert "not found" in capsys.readouterr().out


def test_stale_run_folder_is_emptied(built, tmp_path, capsys):
    stale = tmp_path / "runs" / CELL / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("left from an earlier run\n")
    code, text = run_check(capsys, tmp_path, built / "views", tmp_path / "runs", CELL)
    assert code == 1
    assert not stale.exists()


@pytest.mark.parametrize("case, passed", [
    ("pass", True),
    ("fail", False),
    ("no_status", False),
    ("two_status", False),
    ("unreadable", False),
    ("undecided", False),
])
def test_read_status(case, passed):
    verdict = klayout_lvs.read_status((CASES / f"{case}.txt").read_text())
    assert verdict.passed is passed, verdict.reason


def write_cdl(folder: Path, name: str, body: str) -> None:
    (folder / f"{name}.cdl").write_text(f".subckt {name} A B\n{body}.ends\n")


def test_gathered_netlist_holds_called_cells_at_any_depth(tmp_path):
    write_cdl(tmp_path, "top", "Xleft A B middle\nXright B A middle\n")
    write_cdl(tmp_path, "middle", "Xunit A B leaf m=1\nRr A B VSS rppd w=1u l=2u b=0\n")
    write_cdl(tmp_path, "leaf", "MN A B A A sg13_lv_nmos w=1u l=1u\n")
    text = klayout_lvs.gather_netlist("top", tmp_path)
    print(text)
    assert [line for line in text.splitlines() if line.startswith(".subckt")] == [
        ".subckt top A B", ".subckt middle A B", ".subckt leaf A B"]


def test_gathered_netlist_leaves_kit_devices(tmp_path):
    write_cdl(tmp_path, "cell", "Xc A B cap_cmim w=5u l=5u\n")
    assert klayout_lvs.gather_netlist("cell", tmp_path) == (tmp_path / "cell.cdl").read_text()


def test_unreadable_called_netlist_fails(tmp_path):
    write_cdl(tmp_path, "top", "Xbroken\n")
    with pytest.raises(ValueError, match="unreadable instance line"):
        klayout_lvs.gather_netlist("top", tmp_path)

    # a called cell whose netlist is not text
    write_cdl(tmp_path, "top", "Xchild A B child\n")
    (tmp_path / "child.cdl").write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(ValueError):
        klayout_lvs.gather_netlist("top", tmp_path)
