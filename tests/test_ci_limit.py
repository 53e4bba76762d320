"""CI's time limit."""

import subprocess
from pathlib import Path

import pytest

LIMIT = Path(__file__).resolve().parent.parent / ".ci" / "limit"


def limited(*arguments: str) -> subprocess.CompletedProcess:
    print("running .ci/limit", " ".join(arguments))
    return subprocess.run([str(LIMIT), *arguments], capture_output=True, text=True, timeout=60)


def test_overrun_names_the_step():
    run = limited("1", "bash", "-c", 'echo "== views"; echo "== signoff"; sleep 20')
    assert run.returncode == 124
    assert "time limit of 1 s passed in step signoff; stopped" in run.stdout


def test_overrun_before_any_step():
    run = limited("1", "sleep", "20")
    assert run.returncode == 124
    assert "passed in step before the first step" in run.stdout


def test_run_inside_the_limit_keeps_its_status():
    assert limited("10", "bash", "-c", 'echo "== test"; sleep 0.2').returncode == 0
    failed = limited("10", "bash", "-c", 'echo "== test"; exit 3')
    assert failed.returncode == 3
    assert "time limit" not in failed.stdout


@pytest.mark.parametrize("arguments", [("0", "true"), ("ten", "true"), ("-5", "true"), ("10",), ()])
def test_bad_usage_fails(arguments):
    run = limited(*arguments)
    assert run.returncode == 2
    assert "usage" in run.stderr
