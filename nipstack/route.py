# ----------------------------------------------------------------------------------------------
# route.py  channel routing between ringed regions
# ----------------------------------------------------------------------------------------------
"""Channel routing of a block whose regions stand in two rows, one on each side of a channel.

Every pin is a point on metal 1 inside a region. A pin that lies far enough from the others
rises straight to the channel on metal 3 through a via stack; a group of close pins (the m1
columns of an array, 0.4 um apart) first climbs a staircase of metal-2 jogs that spreads them
to the metal-3 pitch. In the channel each net has a metal-2 track, and each metal-3 riser
meets its track with a via2. Metal 2 and metal 3 cross nothing but each other, and the rings
hold only metal 1, so risers leave every ring freely. A riser from the row below and one from
the row above may stand closer than the metal-3 pitch only where the upper one's track lies
above the lower one's, so that the two never overlap; order_tracks finds such an order.
"""
from __future__ import annotations

from dataclasses import dataclass

from .tcl import Cell

# ---- sizes (nm) --------------------------------------------------------------------------------
VIA1 = 260          # via contact area: 0.15 um cut and 0.055 um of m1 and m2 around it
VIA1_PAD = 320      # m1 under a via1, along the riser (via.5a)
VIA2 = 280          # via2 contact area: 0.2 um cut and 0.04 um around it
VIA2_PAD = 370      # m2 around a via2, 0.045 um more each way (via2.4a)
M2_WIRE = 260
M3_WIRE = 340       # covers a via2 with met3.4's 0.025 um each side
M3_PITCH = 700      # riser to riser: M3_WIRE, then met3.2's 0.3 um and a margin
JOG_PITCH = 500     # staircase jogs: M2_WIRE, then a via2 pad's overhang and m2.2
TRACK_WIDTH = 400
TRACK_PITCH = 650     # met3.2 0.3 um between the pads of a close pair on adjacent tracks


@dataclass(frozen=True)
class Pin:
    """A point on a region's metal 1 that carries a net, in the region's coordinates."""
    net: str
    x: int
    y: int


@dataclass(frozen=True)
class Riser:
    """A metal-3 riser's foot, in the top cell's coordinates."""
    net: str
    x: int
    y: int


def via1(cell: Cell, x: int, y: int) -> None:
    """m1 pad, via and m2 pad at (x, y), each pad longer along y (via.5a, m2.5)."""
    cell.box("metal1", x - VIA1 // 2, y - VIA1_PAD // 2, x + VIA1 // 2, y + VIA1_PAD // 2)
    cell.box("via", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)
    cell.box("metal2", x - VIA1 // 2, y - VIA1_PAD // 2, x + VIA1 // 2, y + VIA1_PAD // 2)


def via2(cell: Cell, x: int, y: int) -> None:
    """m2 pad, via2 and m3 pad at (x, y)."""
    half = VIA2_PAD // 2
    cell.box("metal2", x - half, y - half, x + half, y + half)
    cell.box("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    cell.box("metal3", x - M3_WIRE // 2, y - M3_WIRE // 2, x + M3_WIRE // 2, y + M3_WIRE // 2)


def stack(cell: Cell, pin: Pin) -> Riser:
    """via1 and via2 on a pin, the riser's foot."""
    via1(cell, pin.x, pin.y)
    via2(cell, pin.x, pin.y)
    return Riser(pin.net, pin.x, pin.y)


def staircase(cell: Cell, pins: list[Pin], floor: int, spread_x0: int,
              exits: dict[str, int] | None = None) -> list[Riser]:
    """Close pins, left to right, each climbing on m2 to its own jog and across to its riser.

    The leftmost pin jogs highest, so every jog passes over the lower pins' ends and under the
    higher jogs' via2 pads; the risers stand from spread_x0 on, M3_PITCH apart. A net in exits
    runs on along its jog to that x (a port on the cell's edge) with no riser, and its entry in
    the list gives the jog's end.
    """
    exits = exits or {}
    pins = sorted(pins, key=lambda p: p.x)
    if spread_x0 <= pins[-1].x:
        raise ValueError(f"the risers start at {spread_x0} nm, not right of the last pin at "
                         f"{pins[-1].x} nm")
    last = spread_x0 + (len(pins) - 1) * M3_PITCH + VIA2_PAD // 2
    for net, x in exits.items():
        if x <= last:
            raise ValueError(f"{net} exits at {x} nm, not right of the last riser's pad at {last} nm")
    risers = []
    for j, pin in enumerate(pins):
        height = floor + (len(pins) - 1 - j) * JOG_PITCH
        x = spread_x0 + j * M3_PITCH
        via1(cell, pin.x, pin.y)
        if pin.net in exits:
            cell.path("metal2", M2_WIRE, [(pin.x, pin.y), (pin.x, height), (exits[pin.net], height)])
            risers.append(Riser(pin.net, exits[pin.net], height))
            continue
        cell.path("metal2", M2_WIRE, [(pin.x, pin.y), (pin.x, height), (x, height)])
        via2(cell, x, height)
        risers.append(Riser(pin.net, x, height))
    return risers


def close_pairs(risers: list[Riser], base: int) -> list[tuple[Riser, Riser]]:
    """(lower, upper) for every riser from below and riser from above closer than M3_PITCH."""
    below = [r for r in risers if r.y < base]
    above = [r for r in risers if r.y >= base]
    return [(b, a) for b in below for a in above if abs(a.x - b.x) < M3_PITCH]


def order_tracks(risers: list[Riser], base: int, preferred: list[str]) -> list[str]:
    """Tracks from the lowest up: preferred's order, bent where a close pair needs it.

    Risers under base come from below, the others from above. Raises ValueError where a close
    pair holds one net, or where the pairs ask for a cycle.
    """
    after: dict[str, set[str]] = {net: set() for net in preferred}
    for lower, upper in close_pairs(risers, base):
        for net in (lower.net, upper.net):
            if net not in after:
                raise ValueError(f"riser of {net} has no track among {preferred}")
        if lower.net == upper.net:
            raise ValueError(f"risers of {lower.net} at x = {lower.x} and {upper.x} nm meet "
                             f"from both sides closer than {M3_PITCH} nm")
        after[lower.net].add(upper.net)

    # Kahn's order, the earliest preferred net first
    order: list[str] = []
    waiting = {net: sum(net in later for later in after.values()) for net in preferred}
    while len(order) < len(preferred):
        ready = [net for net in preferred if net not in order and waiting[net] == 0]
        if not ready:
            left = [net for net in preferred if net not in order]
            raise ValueError(f"the close risers ask for a cycle among {left}")
        order.append(ready[0])
        for later in after[ready[0]]:
            waiting[later] -= 1
    return order


def channel(cell: Cell, risers: list[Riser], tracks: list[str], base: int,
            right_edge: dict[str, int] | None = None,
            left_edge: dict[str, int] | None = None) -> dict[str, tuple[int, int, int, int]]:
    """Each net's m2 track from base up, TRACK_PITCH apart, and every riser on to it.

    A riser under base rises to its track, one over the top track falls to it, and one between
    is refused. right_edge and left_edge name nets whose track runs on to an x (a port on the
    cell's edge). Returns the m2 rectangle of each track.
    """
    right_edge = right_edge or {}
    left_edge = left_edge or {}
    y_of = {net: base + i * TRACK_PITCH for i, net in enumerate(tracks)}
    top = base + (len(tracks) - 1) * TRACK_PITCH
    for r in risers:
        if base <= r.y <= top:
            raise ValueError(f"riser of {r.net} at x = {r.x} nm starts inside the channel")

    # spacing of the risers, each side apart, then the close pairs across
    for side in ([r for r in risers if r.y < base], [r for r in risers if r.y > top]):
        xs = sorted(r.x for r in side)
        for a, b in zip(xs, xs[1:]):
            if b - a < M3_PITCH and b != a:
                raise ValueError(f"risers at x = {a} and {b} nm are closer than {M3_PITCH} nm")
        if len(set(xs)) != len(xs):
            raise ValueError("two risers stand at one x")
    for lower, upper in close_pairs(risers, base):
        if lower.net not in y_of or upper.net not in y_of:
            continue
        if y_of[upper.net] <= y_of[lower.net]:
            raise ValueError(f"risers of {lower.net} and {upper.net} at x = {lower.x} and "
                             f"{upper.x} nm overlap: {upper.net}'s track is not above")

    out = {}
    for net in tracks:
        mine = [r for r in risers if r.net == net]
        if not mine:
            raise ValueError(f"track {net} has no riser")
        y = y_of[net]
        for r in mine:
            cell.box("metal3", r.x - M3_WIRE // 2, min(r.y, y) - M3_WIRE // 2 * (r.y < y),
                     r.x + M3_WIRE // 2, max(r.y, y) + M3_WIRE // 2 * (r.y > y))
            via2(cell, r.x, y)
        x0 = min([r.x - VIA2_PAD // 2 for r in mine] + [left_edge.get(net, 10**12)])
        x1 = max([r.x + VIA2_PAD // 2 for r in mine] + [right_edge.get(net, -10**12)])
        out[net] = (x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
        cell.box("metal2", *out[net])
    unknown = sorted({r.net for r in risers} - set(tracks))
    if unknown:
        raise ValueError(f"risers of {unknown} have no track")
    return out
