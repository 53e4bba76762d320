"""KLayout LVS check."""

import shutil
from pathlib import Path

import pytest

from bakrune.build import build
from bakrune.checks import klayout_lvs

CASES = Path(__file__).parent / "cases" / "klayout_lvs"
CELL = "meyer_core"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build(out)
    return out


def run_check(capsys, gds: Path, netlists: Path, runs: Path, *cells: str) -> tuple[int, str]:
    code = klayout_lvs.main(["--gds", str(gds), "--netlists", str(netlists), "--runs", str(runs), *cells])
    return code, capsys.readouterr().out


def test_built_cell_passes(built, tmp_path, capsys):
    code, text = run_check(capsys, built / "gds", built / "views", tmp_path)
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


def test_no_cells_fails(built, tmp_path, capsys):
    code, text = run_check(capsys, tmp_path, built / "views", tmp_path / "runs")
    assert code == 1
    assert "no GDS found" in text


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
