"""Stand-in for the kit's LVS script."""

import argparse
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

CASES = Path(__file__).parent

parser = argparse.ArgumentParser()
parser.add_argument("--layout", required=True)
parser.add_argument("--netlist", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--run_mode", required=True)
args = parser.parse_args()
cell = args.topcell
print(f"fake deck on {cell}", flush=True)

# Act as the cell's name asks
if cell.startswith("fail"):
    print((CASES / "fail.txt").read_text(), flush=True)
elif cell.startswith("no_status"):
    print((CASES / "no_status.txt").read_text(), flush=True)
elif cell.startswith("killed"):
    os.kill(os.getpid(), signal.SIGKILL)
elif cell.startswith("slow"):
    # Start a child, as the real script starts KLayout, and record its id for the test
    child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(600)"])
    (Path(args.run_dir) / "child.pid").write_text(f"{child.pid}\n")
    time.sleep(600)
else:
    print((CASES / "pass.txt").read_text(), flush=True)
