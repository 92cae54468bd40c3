# ----------------------------------------------------------------------------------------------
# guard_rings.py  ring around every mirror array, from GDS
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# ----------------------------------------------------------------------------------------------
# layers and names
# ----------------------------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
LICON = (66, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)

MIRROR_PREFIX = "nip_mirror_"
GDS_HEADER    = b"\x00\x06\x00\x02"

# ----------------------------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------------------------
# The project's rings are drawn at the least legal distance plus the array's side wiring of a
# few um, so a ring farther out than this on any side is not the array's own ring.
RING_REACH_UM = 5.0

# GuardRing places licon at a 0.34 um pitch, so 2 um of centre line without one is a run of
# contacts left out rather than a corner. It also keeps every point of the tap within 1 um
# of a contact.
RING_CONTACT_GAP_UM = 2.0

# A break in the right tap up to this wide is named a gap rather than a missing ring.
GAP_SEARCH_UM = 2.0

# ----------------------------------------------------------------------------------------------
# reasons for a miss
# ----------------------------------------------------------------------------------------------
NO_RING       = "no closed ring"
WRONG_KIND    = "wrong tap kind"
GAP           = "gap"
NOT_CONTACTED = "not contacted"
TOO_FAR       = "too far"
SHARED        = "shared with another array"
UNKNOWN_KIND  = "array kind unknown"

# ring each array kind needs
RING_TAP  = {"NMOS": "p+ tap outside nwell", "PMOS": "n+ tap in nwell"}
RING_NAME = {"NMOS": "p+ tap ring", "PMOS": "n+ tap ring"}
ARTICLE   = {"NMOS": "an", "PMOS": "a"}

# loop order, and the corner after each side
SIDES   = ("bottom", "right", "top", "left")
CORNERS = ("bottom-right", "top-right", "top-left", "bottom-left")


class RingCheckError(Exception):
    """A file that cannot be checked: missing, unreadable or not a usable GDS."""


@dataclass
class Array:
    cell: str
    origin: tuple[float, float]
    diff: kdb.Region


@dataclass
class Verdict:
    file: str
    cell: str
    origin: tuple[float, float]
    reason: str | None
    detail: str

    @property
    def passed(self) -> bool:
        return self.reason is None

    def line(self) -> str:
        x, y = self.origin
        where = f"{self.cell} at ({x:.3f}, {y:.3f}) in {self.file}"
        if self.passed:
            return f"ring ok: {where}: {self.detail}"
        return f"no guard ring around {where}: {self.reason}: {self.detail}"


# ----------------------------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------------------------
def read_gds(path: str | Path) -> kdb.Layout:
    path = Path(path)
    if not path.exists():
        raise RingCheckError(f"{path}: no such file")
    if not path.is_file():
        raise RingCheckError(f"{path}: not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingCheckError(f"{path}: cannot be read ({error.strerror})") from None

    # KLayout guesses the format and would read OASIS, CIF or DXF too, so look for GDS first
    if head != GDS_HEADER:
        raise RingCheckError(f"{path}: not a GDS file (it does not start with a HEADER record)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RingCheckError(f"{path}: garbled GDS ({message})") from None
    return layout


def flat(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int]) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.begin_shapes(cell.cell_index(), index)).merged()


# ----------------------------------------------------------------------------------------------
# mirror arrays
# ----------------------------------------------------------------------------------------------
def find_arrays(layout: kdb.Layout) -> list[Array]:
    """Every placement of a nip_mirror_ cell, in top-cell coordinates.

    The search stops at the first nip_mirror_ cell on each path, so a unit cell that shares the
    prefix is part of its array and not an array of its own.
    """
    top = layout.top_cell()
    dbu = layout.dbu
    arrays: list[Array] = []
    own_diff: dict[int, kdb.Region] = {}

    def place(cell: kdb.Cell, trans: kdb.ICplxTrans) -> None:
        if cell.cell_index() not in own_diff:
            own_diff[cell.cell_index()] = flat(layout, cell, DIFF)
        origin = (trans.disp.x * dbu, trans.disp.y * dbu)
        arrays.append(Array(cell.name, origin, own_diff[cell.cell_index()].transformed(trans)))

    def walk(cell: kdb.Cell, trans: kdb.ICplxTrans) -> None:
        for instance in cell.each_inst():
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if child.name.startswith(MIRROR_PREFIX):
                    place(child, placed)
                else:
                    walk(child, placed)

    # a mirror array written alone has no ring beside it, so it is checked and misses
    if top.name.startswith(MIRROR_PREFIX):
        place(top, kdb.ICplxTrans())
    else:
        walk(top, kdb.ICplxTrans())
    return arrays


def array_kind(diff: kdb.Region, nsdm: kdb.Region, psdm: kdb.Region) -> tuple[str | None, str]:
    if diff.is_empty():
        return None, "it draws no diffusion"
    under_n = not (diff & nsdm).is_empty()
    under_p = not (diff & psdm).is_empty()
    if under_n and under_p:
        return None, "its diffusion lies under both nsdm and psdm"
    if under_n and (diff - nsdm).is_empty():
        return "NMOS", ""
    if under_p and (diff - psdm).is_empty():
        return "PMOS", ""
    return None, "its diffusion is not wholly under nsdm or wholly under psdm"


# ----------------------------------------------------------------------------------------------
# ring geometry
# ----------------------------------------------------------------------------------------------
def enclosing_holes(tap: kdb.Region, diff: kdb.Region) -> list[tuple[kdb.Polygon, kdb.Polygon]]:
    """(ring polygon, hole) for every hole of the merged tap that holds all the diffusion."""
    extent = diff.bbox()
    found = []
    for polygon in tap.each():
        for n in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(n)))
            if not extent.inside(hole.bbox()):
                continue
            if (diff - kdb.Region(hole)).is_empty():
                found.append((polygon, hole))
    found.sort(key=lambda pair: pair[1].area())
    return found


def gap_width(tap: kdb.Region, diff: kdb.Region, search: int) -> int | None:
    """Width of the break that keeps the tap from closing around the diffusion, or None."""
    if tap.is_empty():
        return None

    # grow the closing until it closes, then narrow it down
    low, high = 0, None
    step = 3
    while step <= search:
        if enclosing_holes(tap.sized(step).sized(-step), diff):
            high = step
            break
        low = step
        step *= 2
    if high is None:
        if low < search and enclosing_holes(tap.sized(search).sized(-search), diff):
            high = search
        else:
            return None
    while high - low > 1:
        middle = (low + high) // 2
        if enclosing_holes(tap.sized(middle).sized(-middle), diff):
            high = middle
        else:
            low = middle

    def touches(x0, y0, x1, y1):
        return not (tap & kdb.Region(kdb.Box(x0, y0, x1, y1))).is_empty()

    # each bridge of the closing spans the gap between the two tap ends it touches
    widths = []
    for bridge in (tap.sized(high).sized(-high) - tap).each():
        box = bridge.bbox()
        if touches(box.left - 1, box.bottom, box.left, box.top) and \
                touches(box.right, box.bottom, box.right + 1, box.top):
            widths.append(box.width())
        if touches(box.left, box.bottom - 1, box.right, box.bottom) and \
                touches(box.left, box.top, box.right, box.top + 1):
            widths.append(box.height())
    return max(widths) if widths else 2 * high


def tap_description(ring: kdb.Region, nsdm: kdb.Region, psdm: kdb.Region,
                    nwell: kdb.Region) -> str:
    n_plus = not (ring & nsdm).is_empty()
    p_plus = not (ring & psdm).is_empty()
    implant = {(True, False): "n+", (False, True): "p+", (True, True): "n+ and p+",
               (False, False): "unimplanted"}[(n_plus, p_plus)]
    inside = not (ring & nwell).is_empty()
    outside = not (ring - nwell).is_empty()
    well = {(True, False): "in nwell", (False, True): "outside nwell",
            (True, True): "partly in nwell"}[(inside, outside)]
    return f"{implant} tap {well}"


def side_widths(ring: kdb.Polygon, hole: kdb.Box) -> dict[str, int]:
    """Tap width outward from the middle of each side of the hole."""
    outer = ring.bbox()
    region = kdb.Region(ring)
    middle = hole.center()
    probes = {
        "bottom": kdb.Box(middle.x, outer.bottom, middle.x + 1, hole.bottom),
        "right":  kdb.Box(hole.right, middle.y, outer.right, middle.y + 1),
        "top":    kdb.Box(middle.x, hole.top, middle.x + 1, outer.top),
        "left":   kdb.Box(outer.left, middle.y, hole.left, middle.y + 1),
    }
    widths = {}
    for side, probe in probes.items():
        width = 0
        for piece in (region & kdb.Region(probe)).each():
            box = piece.bbox()
            if side == "bottom" and box.top == hole.bottom:
                width = box.height()
            elif side == "top" and box.bottom == hole.top:
                width = box.height()
            elif side == "left" and box.right == hole.left:
                width = box.width()
            elif side == "right" and box.left == hole.right:
                width = box.width()
        widths[side] = width
    return widths


def contact_check(ring: kdb.Polygon, hole: kdb.Polygon,
                  licon: kdb.Region) -> tuple[str | None, float, str]:
    """(side with no licon or None, longest stretch of centre line without licon, its place).

    The centre line is the rectangle half a tap width outside the hole. Each licon on the ring
    covers its extent, projected onto every side whose band of tap it lies in.
    """
    inner = hole.bbox()
    width = side_widths(ring, inner)
    x0, y0 = inner.left - width["left"], inner.bottom - width["bottom"]
    x1, y1 = inner.right + width["right"], inner.top + width["top"]
    left, right = inner.left - width["left"] / 2, inner.right + width["right"] / 2
    bottom, top = inner.bottom - width["bottom"] / 2, inner.top + width["top"] / 2
    across, up = right - left, top - bottom
    perimeter = 2 * (across + up)
    bands = {
        "bottom": kdb.Box(x0, y0, x1, inner.bottom),
        "right":  kdb.Box(inner.right, y0, x1, y1),
        "top":    kdb.Box(x0, inner.top, x1, y1),
        "left":   kdb.Box(x0, y0, inner.left, y1),
    }

    # a side is contacted by a licon beside the hole, not by one in a corner square
    beside = {
        "bottom": kdb.Box(inner.left, y0, inner.right, inner.bottom),
        "right":  kdb.Box(inner.right, inner.bottom, x1, inner.top),
        "top":    kdb.Box(inner.left, inner.top, inner.right, y1),
        "left":   kdb.Box(x0, inner.bottom, inner.left, inner.top),
    }

    # licon extents as stretches of the loop, counter-clockwise from the bottom-left corner
    stretches = []
    contacted = {side: False for side in SIDES}
    for piece in (licon & kdb.Region(ring)).each():
        box = piece.bbox()
        for side, band in bands.items():
            if not box.overlaps(band):
                continue
            if side in ("bottom", "top"):
                low, high = max(box.left, left), min(box.right, right)
            else:
                low, high = max(box.bottom, bottom), min(box.top, top)
            if high <= low:
                continue
            contacted[side] = contacted[side] or box.overlaps(beside[side])
            if side == "bottom":
                stretches.append((low - left, high - left))
            elif side == "right":
                stretches.append((across + low - bottom, across + high - bottom))
            elif side == "top":
                stretches.append((across + up + right - high, across + up + right - low))
            else:
                stretches.append((2 * across + up + top - high, 2 * across + up + top - low))

    for side in SIDES:
        if not contacted[side]:
            return side, perimeter, side

    stretches.sort()
    longest, bare = 0.0, (0.0, 0.0)
    reach = stretches[0][1]
    for start, end in stretches[1:]:
        if start - reach > longest:
            longest, bare = start - reach, (reach, start)
        reach = max(reach, end)
    wrap = perimeter - reach + stretches[0][0]
    if wrap > longest:
        longest, bare = wrap, (reach, stretches[0][0] + perimeter)

    # where the bare stretch lies
    ends = (across, across + up, 2 * across + up, perimeter)

    def side_at(position: float) -> int:
        position %= perimeter
        return next(i for i, end in enumerate(ends) if position <= end)

    first, last = side_at(bare[0]), side_at(bare[1])
    if first == last:
        place = f"on the {SIDES[first]} side"
    elif (first + 1) % 4 == last:
        place = f"around the {CORNERS[first]} corner"
    else:
        place = f"from the {SIDES[first]} side to the {SIDES[last]} side"
    return None, longest, place


# ----------------------------------------------------------------------------------------------
# one array
# ----------------------------------------------------------------------------------------------
class LayoutCheck:
    def __init__(self, layout: kdb.Layout, file: str):
        self.layout = layout
        self.file = file
        self.dbu = layout.dbu
        top = layout.top_cell()
        self.nwell = flat(layout, top, NWELL)
        self.nsdm = flat(layout, top, NSDM)
        self.psdm = flat(layout, top, PSDM)
        self.licon = flat(layout, top, LICON)
        self.tap = flat(layout, top, TAP)
        self.right_tap = {
            "NMOS": ((self.tap & self.psdm) - self.nwell).merged(),
            "PMOS": ((self.tap & self.nsdm) & self.nwell).merged(),
        }
        self.arrays = find_arrays(layout)

    def um(self, value: float) -> float:
        return value * self.dbu

    def to_dbu(self, value_um: float) -> int:
        return round(value_um / self.dbu)

    def verdicts(self) -> list[Verdict]:
        return [self.check(array) for array in self.arrays]

    def check(self, array: Array) -> Verdict:
        def verdict(reason: str | None, detail: str) -> Verdict:
            return Verdict(self.file, array.cell, array.origin, reason, detail)

        kind, why = array_kind(array.diff, self.nsdm, self.psdm)
        if kind is None:
            return verdict(UNKNOWN_KIND, f"{why}, so the ring it needs is unknown")

        holes = enclosing_holes(self.right_tap[kind], array.diff)
        if holes:
            first = None
            for ring, hole in holes:
                result = self.judge(array, kind, ring, hole)
                if result[0] is None:
                    return verdict(*result)
                first = first or result
            return verdict(*first)

        others = enclosing_holes(self.tap, array.diff)
        if others:
            found = tap_description(kdb.Region(others[0][0]), self.nsdm, self.psdm, self.nwell)
            return verdict(WRONG_KIND, f"the closed tap ring around it is {found}, "
                                       f"{ARTICLE[kind]} {kind} array needs {RING_TAP[kind]}")

        width = gap_width(self.right_tap[kind], array.diff, self.to_dbu(GAP_SEARCH_UM / 2))
        if width is not None:
            return verdict(GAP, f"the {RING_NAME[kind]} around it is open by a gap of "
                                f"{self.um(width):.3f} um")

        return verdict(NO_RING, f"no {RING_TAP[kind]} closes around its diffusion")

    def judge(self, array: Array, kind: str, ring: kdb.Polygon,
              hole: kdb.Polygon) -> tuple[str | None, str]:
        inside = kdb.Region(hole)
        shared = [a for a in self.arrays
                  if a is not array and not (a.diff & inside).is_empty()]
        if shared:
            names = ", ".join(f"{a.cell} at ({a.origin[0]:.3f}, {a.origin[1]:.3f})" for a in shared)
            return SHARED, f"its {RING_NAME[kind]} also holds {names}"

        extent, inner = array.diff.bbox(), hole.bbox()
        distances = {"bottom": extent.bottom - inner.bottom, "right": inner.right - extent.right,
                     "top": inner.top - extent.top, "left": extent.left - inner.left}
        far_side = max(SIDES, key=lambda s: distances[s])
        farthest = distances[far_side]
        if farthest > self.to_dbu(RING_REACH_UM):
            return TOO_FAR, (f"its {RING_NAME[kind]} is {self.um(farthest):.3f} um from the diffusion "
                             f"on the {far_side} side, beyond {RING_REACH_UM:g} um")

        if not hole.is_box():
            return NOT_CONTACTED, ("the inner edge of its ring is not a rectangle, "
                                   "so its contacts cannot be measured")
        bare_side, longest, place = contact_check(ring, hole, self.licon)
        if bare_side is not None:
            return NOT_CONTACTED, f"no licon on the {bare_side} side of its {RING_NAME[kind]}"
        if longest > self.to_dbu(RING_CONTACT_GAP_UM):
            return NOT_CONTACTED, (f"{self.um(longest):.3f} um of its {RING_NAME[kind]} {place} "
                                   f"has no licon, over {RING_CONTACT_GAP_UM:g} um")

        nearest = min(distances.values())
        return None, (f"{RING_NAME[kind]}, {self.um(nearest):.2f} to {self.um(farthest):.2f} um "
                      f"from the diffusion")


# ----------------------------------------------------------------------------------------------
# files and command
# ----------------------------------------------------------------------------------------------
def check_layout(layout: kdb.Layout, file: str) -> list[Verdict]:
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"{file}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise RingCheckError(f"{file}: the layout has {len(tops)} top cells ({names}), expected one")
    return LayoutCheck(layout, file).verdicts()


def check_file(path: str | Path) -> list[Verdict]:
    return check_layout(read_gds(path), str(path))


def main(argv: list[str] | None = None) -> int:
    """Exit 0 when every array has its ring, 1 on a miss, 2 when the input cannot be checked."""
    files = sys.argv[1:] if argv is None else list(argv)
    if not files:
        print("usage: python3 -m nipstack.checks.guard_rings FILE.gds [FILE.gds ...]",
              file=sys.stderr)
        return 2

    errors, verdicts = 0, []
    for name in files:
        try:
            found = check_file(name)
        except RingCheckError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1
            continue
        except Exception as error:
            # a crash fails the run rather than passing it
            print(f"error: {name}: the check failed ({type(error).__name__}: {error})",
                  file=sys.stderr)
            errors += 1
            continue
        if not found:
            print(f"no mirror array in {name}")
        for v in found:
            print(v.line())
        verdicts.extend(found)

    missed = sum(not v.passed for v in verdicts)
    if not verdicts:
        print(f"error: no mirror array ({MIRROR_PREFIX}*) in any file given", file=sys.stderr)
        return 2
    print(f"guard rings: {len(verdicts)} mirror arrays, {missed} without their ring")
    if errors:
        return 2
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
