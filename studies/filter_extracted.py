"""The filter-alone decks on the schematic and on signoff's extracted filter."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ("filter_ac.sp", "filter_step.sp")
CORNERS = {
    "tt": {"mos": "mos_tt", "cap": "cap_typ", "res": "res_typ", "temp": 27},
    "ss_cold": {"mos": "mos_ss", "cap": "cap_wcs", "res": "res_wcs", "temp": -40},
}
STEP_START_US = 0.2
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)", re.MULTILINE)
NEEDED = {"filter_ac.sp": ("peak", "f3"), "filter_step.sp": ("final", "peak", "t1")}


def netlists(extracted: Path) -> dict[str, Path]:
    return {"schematic": ROOT / "views" / "gmc_filter.spice", "extracted": extracted}


def deck_for(deck: str, corner: str, filter_netlist: Path) -> str:
    """Return the deck with the corner's models and temperature and the given filter netlist."""
    settings = CORNERS[corner]
    text = (ROOT / "studies" / deck).read_text()
    replacements = [(r"^\.lib cornerMOSlv\.lib mos_tt$", f".lib cornerMOSlv.lib {settings['mos']}"),
                    (r"^\.lib cornerCAP\.lib cap_typ$", f".lib cornerCAP.lib {settings['cap']}"),
                    (r"^\.lib cornerRES\.lib res_typ$", f".lib cornerRES.lib {settings['res']}"),
                    (r"^\.include \.\./views/bias_gen\.spice$", f".include {ROOT / 'views' / 'bias_gen.spice'}"),
                    (r"^\.include \.\./views/gmc_filter\.spice$", f".include {filter_netlist}")]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, lambda _: replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise RuntimeError(f"studies/{deck}: {count} lines match {pattern!r}, expected one")
    return text.replace("\n.option", f"\n.temp {settings['temp']}\n.option", 1)


def figures(deck: str, output: str) -> dict[str, float]:
    """Read the deck's measures and return the figures of the comparison."""
    found = {name: float(value) for name, value in MEASURE.findall(output)}
    missing = [name for name in NEEDED[deck] if name not in found]
    if missing:
        raise ValueError(f"{deck}: no {', '.join(missing)} in the ngspice output")
    if deck == "filter_ac.sp":
        return {"f3_mhz": found["f3"] / 1e6, "peaking_db": found["peak"]}

    # the later of the last crossings of the 1 % band, on either side
    crossings = [found[name] for name in ("t1", "tlast", "tlast2") if name in found]
    return {"overshoot_pct": max(found["peak"], 0.0), "settle_us": max(crossings) * 1e6 - STEP_START_US}


def run(deck: str, corner: str, netlist: Path, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    (folder / deck).write_text(deck_for(deck, corner, netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {folder / deck}; see {folder / 'run.log'}")
    return figures(deck, result.stdout)


def kit_spiceinit() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise RuntimeError(f"no {path}")
    return path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "filter_extracted")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "gmc_filter.spice",
                        help="written by: signoff extract signoff/meyer_detector.toml gmc_filter")
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        raise SystemExit(f"no {args.extracted}; run signoff extract signoff/meyer_detector.toml gmc_filter")

    rows = []
    for corner in CORNERS:
        for deck in DECKS:
            for view, netlist in netlists(args.extracted.resolve()).items():
                print(f"running {deck} at {corner} on the {view} filter", flush=True)
                values = run(deck, corner, netlist, args.work / corner / deck.removesuffix(".sp") / view)
                rows.append((corner, deck, view, values))
                print("  " + ", ".join(f"{name} = {value:.4g}" for name, value in values.items()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
