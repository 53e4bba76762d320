"""Set-up checks of the Makefile."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MAKE = shutil.which("make")
TOOLS = ("signoff", "ngspice", "magic", "netgen", "klayout")


@pytest.fixture
def project(tmp_path):
    """A folder with the project's Makefile, a kit, a bin of stand-in tools and a Python 3.11 or newer."""
    if MAKE is None:
        pytest.fail("make is not on PATH")
    folder = tmp_path / "project"
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    (tmp_path / "pdk" / "ihp-sg13g2").mkdir(parents=True)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for tool in TOOLS:
        stand_in = bin_folder / tool
        stand_in.write_text("#!/bin/sh\nexit 0\n")
        stand_in.chmod(0o755)
    (bin_folder / "python3").symlink_to(sys.executable)
    return folder


def run_make(project: Path, *goals: str, drop: tuple[str, ...] = (), pdk_root: str | None = None) -> subprocess.CompletedProcess:
    for tool in drop:
        (project.parent / "bin" / tool).unlink()
    env = {"PATH": str(project.parent / "bin"), "HOME": str(project.parent)}
    if pdk_root is None:
        env["PDK_ROOT"] = str(project.parent / "pdk")
    elif pdk_root:
        env["PDK_ROOT"] = pdk_root
    print(f"make {' '.join(goals)} without {', '.join(drop) or 'nothing'}")
    return subprocess.run([MAKE, "--no-print-directory", *goals], cwd=project, env=env, capture_output=True, text=True,
                          timeout=60)


def error_lines(run: subprocess.CompletedProcess) -> list[str]:
    return [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]


def test_dry_run_passes_with_every_tool(project):
    run = run_make(project, "-n", "check")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "-m venv .venv" in run.stdout


@pytest.mark.parametrize("tool", TOOLS)
def test_missing_tool_stops_check_before_any_work(project, tool):
    run = run_make(project, "check", drop=(tool,))
    assert run.returncode != 0
    lines = error_lines(run)
    assert len(lines) == 1, lines
    assert f"missing tool: {tool} is not on PATH" in lines[0]
    assert not (project / ".venv").exists() and not (project / "build").exists()


def test_views_need_no_simulator(project):
    run = run_make(project, "-n", "views", drop=("ngspice", "signoff", "magic", "netgen", "klayout"))
    assert run.returncode == 0, run.stdout + run.stderr


def test_test_needs_ngspice(project):
    run = run_make(project, "-n", "test", drop=("ngspice",))
    assert run.returncode != 0
    assert "missing tool: ngspice" in run.stderr


@pytest.mark.parametrize("pdk_root, reason", [("", "PDK_ROOT is not set"), ("nokit", "ihp-sg13g2 not found")],
                         ids=["unset", "no-kit"])
def test_missing_kit_stops_the_build(project, pdk_root, reason):
    root = str(project.parent / pdk_root) if pdk_root else ""
    run = run_make(project, "views", pdk_root=root)
    assert run.returncode != 0
    lines = error_lines(run)
    assert len(lines) == 1 and reason in lines[0], lines


def test_missing_python_stops_the_build(project):
    run = run_make(project, "views", drop=("python3",))
    assert run.returncode != 0
    lines = error_lines(run)
    assert len(lines) == 1 and "missing tool: Python 3.11 or newer" in lines[0], lines


def test_given_python_skips_the_environment(project):
    run = run_make(project, "-n", "views", "PYTHON=python3")
    assert run.returncode == 0, run.stderr
    assert "venv" not in run.stdout
    assert "python3 -m bakrune.build" in run.stdout


def fake_python(path: Path, log: Path) -> None:
    """Write a Python stand-in that passes the version check and records every other call."""
    path.write_text(f"""#!/bin/sh
case "$1" in
    -c) exit 0 ;;
    --version) echo "Python 3.11.0" ;;
    *) echo "$@" >> {log}; exit 1 ;;
esac
""")
    path.chmod(0o755)


def test_environment_is_kept_while_pyproject_stays(project):
    log = project.parent / "calls.txt"
    (project.parent / "bin" / "python3").unlink()
    fake_python(project.parent / "bin" / "python3", log)
    for tool in ("sha256sum", "cut", "cat", "rm"):
        (project.parent / "bin" / tool).symlink_to(shutil.which(tool))

    # mark an environment as made for this pyproject.toml
    venv = project / ".venv"
    (venv / "bin").mkdir(parents=True)
    fake_python(venv / "bin" / "python", log)
    digest = subprocess.run(["sha256sum", "pyproject.toml"], cwd=project, capture_output=True, text=True).stdout
    (venv / ".installed").write_text(digest.split()[0] + "\n")

    # the build runs on the kept environment
    run = run_make(project, "views")
    assert log.read_text().splitlines() == ["-m bakrune.build --out build"]
    assert run.returncode != 0

    # a changed pyproject.toml makes it again
    (project / "pyproject.toml").write_text((project / "pyproject.toml").read_text() + "\n# changed\n")
    run = run_make(project, "views")
    assert "setting up .venv failed" in run.stdout
    assert log.read_text().splitlines()[-1] == "-m venv .venv"
    assert not venv.exists()
