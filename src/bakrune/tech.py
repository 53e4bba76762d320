"""SG13G2 layers and rules."""

import json
import os
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

DBU = 0.001


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def klayout_dir() -> Path:
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    path = klayout_dir() / "tech" / "sg13g2.lyp"
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        number, _, datatype = source.split("@")[0].partition("/")
        table[name.strip()] = (int(number), int(datatype or 0))
    if "Activ.drawing" not in table:
        raise RuntimeError(f"{path} has no Activ.drawing layer")
    return table


def layer(name: str) -> tuple[int, int]:
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"layer {key} is not in the kit's layer table") from None


@lru_cache(maxsize=None)
def rules() -> dict[str, float]:
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    return {key: value for key, value in params.items() if isinstance(value, (int, float))}


def rule(name: str) -> float:
    try:
        return rules()[name]
    except KeyError:
        raise KeyError(f"rule {name} is not in the kit's technology file") from None


def grid_nm() -> int:
    return round(rule("grid") / DBU)


def to_dbu(um: float) -> int:
    """Return a length in database units, snapped up to the manufacturing grid."""
    grid = grid_nm()
    return -(-round(um / DBU) // grid) * grid


def on_grid(um: float) -> bool:
    return abs(um / rule("grid") - round(um / rule("grid"))) < 1e-6
