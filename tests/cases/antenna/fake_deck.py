"""Stand-in for the kit's DRC runner."""

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

CASES = Path(__file__).parent

parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--run_mode", required=True)
parser.add_argument("--antenna_only", action="store_true", required=True)
parser.add_argument("--density_thr", type=int, required=True)
args = parser.parse_args()
cell = args.topcell
print(f"fake deck on {cell}", flush=True)
report = Path(args.run_dir) / f"{Path(args.path).stem}_{cell}_antenna.lyrdb"


def write(case: str) -> None:
    report.write_text((CASES / f"{case}.lyrdb").read_text().replace("case_cell", cell))


# Act as the cell's name asks, with the runner's exit code: 1 on markers
if cell.startswith("marker_exit_zero"):
    write("markers")
elif cell.startswith("marker"):
    write("markers")
    sys.exit(1)
elif cell.startswith("no_report"):
    pass
elif cell.startswith("garbled_report"):
    write("garbled")
elif cell.startswith("short_report"):
    write("missing_rule")
elif cell.startswith("aborted"):
    write("aborted")
elif cell.startswith("crash_after_report"):
    write("clean")
    sys.exit(1)
elif cell.startswith("crash"):
    raise RuntimeError("fake deck crashed")
elif cell.startswith("killed"):
    os.kill(os.getpid(), signal.SIGKILL)
elif cell.startswith("slow"):
    # Start a child, as the real runner starts KLayout, and record its id for the test
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(600)"])
    (Path(args.run_dir) / "child.pid").write_text(f"{child.pid}\n")
    time.sleep(600)
else:
    write("clean")
