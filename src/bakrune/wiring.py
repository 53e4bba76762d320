"""Vertical Metal3 trunks that join the tracks of every array in a cell."""

import klayout.db as db

from bakrune import devices
from bakrune.netlist import Port
from bakrune.primitives.array import TRACK_WIDTH, Track

TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
MIN_TRUNK = 1.0


def trunks(cell: db.Cell, tracks: list[Track], ports: tuple[Port, ...], right: float) -> None:
    """Run one trunk per net left of x = right, join its tracks, and pin the ports on them."""
    nets = [port.name for port in ports]
    nets += sorted({track.net for track in tracks} - set(nets))
    missing = [port.name for port in ports if not any(track.net == port.name for track in tracks)]
    if missing:
        raise ValueError(f"{cell.name}: ports {', '.join(missing)} reach no track")

    for index, net in enumerate(nets):
        own = [track for track in tracks if track.net == net]
        if not own:
            continue
        x = right - (index + 1) * TRUNK_PITCH
        for track in own:
            devices.rect(cell, "Metal2", devices.box(x - 0.15, track.y - TRACK_WIDTH / 2,
                                                     track.left, track.y + TRACK_WIDTH / 2))
            devices.via_stack(cell, "Metal2", "Metal3", x, track.y)
        low = min(track.y for track in own) - 0.3
        high = max(max(track.y for track in own) + 0.3, low + MIN_TRUNK)
        trunk = devices.box(x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        devices.rect(cell, "Metal3", trunk)
        if any(port.name == net for port in ports):
            devices.label(cell, "Metal3", net, trunk)
