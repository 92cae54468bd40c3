# ----------------------------------------------------------------------------------------------
# tcl.py  Magic Tcl writer
# ----------------------------------------------------------------------------------------------
"""Magic Tcl writer.

A Cell holds painted rectangles, labels, ports and uses of other cells, in integer nanometres.
Every coordinate must lie on the 5 nm grid (x.1b), or a ValueError names it.  `tcl()` gives the
Magic commands that draw the cell, and every cell it uses first, each written fresh.
"""
from __future__ import annotations

import re
import reprlib
from dataclasses import dataclass, field

from .rules import GRID, um_text

# Magic layer types the library paints (sky130A tech file names).
LAYERS = {
    "mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvpsubdiff", "mvnsubdiff",
    "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont",
    "poly", "polycont", "uhrpoly", "xpc",
    "locali", "mcon", "metal1", "via", "metal2", "via2", "metal3", "nwell",
}
LABEL_LAYERS = {"locali": "li", "metal1": "m1", "metal2": "m2", "metal3": "m3"}
ORIENTS = {"N": "", "S": "180", "FN": "h", "FS": "v", "E": "90", "W": "270"}

# Names go bare into Tcl and SPICE, where a space, bracket, brace or $ would be read as syntax.
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
# Longest net name: far over the longest a block draws (5 characters), well under the 512
# characters of a GDS text string
NET_MAX = 64
GDS_LIMIT = 2**31 - 1  # a GDS coordinate is a signed 32-bit count of the 1 nm database unit


def size_tag(nm: int) -> str:
    """A size in nm as it appears in a cell name: 6500 -> '6p5', 10000 -> '10'."""
    return um_text(nm).replace(".", "p").replace("-", "m")


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}um"


def check_nm(what: str, value: int) -> None:
    """A length or coordinate in nm: an int on the 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} = {value!r} is not an integer number of nm")
    if value % GRID:
        raise ValueError(f"{what} = {value} nm is off the {GRID} nm grid (x.1b)")
    if abs(value) > GDS_LIMIT:
        raise ValueError(f"{what} = {value} nm is beyond the {GDS_LIMIT} nm a GDS coordinate "
                         f"can hold (32 bits of 1 nm)")


def shown(value) -> str:
    """A value as a refusal gives it: a cell or primitive by its class and name."""
    name = getattr(value, "name", None)
    if isinstance(name, str) and not isinstance(value, str):
        return f"{type(value).__name__} {name}"
    return reprlib.repr(value)


def check_net(what: str, value: str) -> None:
    """A net or label name: a letter, then letters, digits or underscores, NET_MAX at most."""
    if isinstance(value, str) and len(value) > NET_MAX:
        raise ValueError(f"{what} = {shown(value)} is {len(value)} characters long, over the "
                         f"{NET_MAX} that a net name may have")
    if not isinstance(value, str) or not NET.fullmatch(value):
        raise ValueError(f"{what} = {value!r} is not a net name: a letter, then letters, "
                         f"digits or _")


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: int | None = None  # port index in the subcircuit's order, or None for a plain label


@dataclass
class Use:
    cell: "Cell"
    x: int
    y: int
    orient: str = "N"
    name: str | None = None


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    uses: list[Use] = field(default_factory=list)

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not NAME.fullmatch(self.name):
            raise ValueError(f"cell name = {self.name!r} is not a cell name: a letter or _, then "
                             f"letters, digits or _")

    # drawing ---------------------------------------------------------------------------
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        if not isinstance(layer, str) or layer not in LAYERS:
            raise ValueError(f"box layer = {layer!r} is not one the library paints")
        for what, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
            check_nm(f"box {what}", value)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: x0, y0, x1, y1 = {x0}, {y0}, {x1}, {y1}, and "
                             f"x1 must exceed x0 and y1 exceed y0")
        r = Rect(layer, x0, y0, x1, y1)
        self.rects.append(r)
        return r

    def path(self, layer: str, width: int, points: list[tuple[int, int]]) -> list[Rect]:
        """A Manhattan wire of the given width through points, as boxes with square ends."""
        if not isinstance(layer, str) or layer not in LAYERS:
            raise ValueError(f"path layer = {layer!r} is not one the library paints")
        check_nm("path width", width)
        if width <= 0:
            raise ValueError(f"path width = {width} nm is not a positive width")
        if width % (2 * GRID):
            raise ValueError(f"path width {width} nm must be a multiple of {2 * GRID} nm")
        if not isinstance(points, (list, tuple)) or len(points) < 2:
            raise ValueError(f"path points = {points!r}: a path needs a list of two points or more")
        for i, point in enumerate(points):
            if not isinstance(point, (list, tuple)) or len(point) != 2:
                raise ValueError(f"path point {i} = {point!r} is not an (x, y) pair in nm")
            check_nm(f"path point {i} x", point[0])
            check_nm(f"path point {i} y", point[1])
        half = width // 2
        out = []
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"path segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            out.append(self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                                max(xa, xb) + half, max(ya, yb) + half))
        return out

    def label(self, text: str, layer: str, x0: int, y0: int, x1: int, y1: int,
              port: int | None = None) -> Label:
        check_net("label text", text)
        if not isinstance(layer, str) or layer not in LABEL_LAYERS:
            raise ValueError(f"label layer = {layer!r} is not one of {sorted(LABEL_LAYERS)}, "
                             f"the layers labels go on")
        for what, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
            check_nm(f"label {what}", value)
        if x1 < x0 or y1 < y0:
            raise ValueError(f"label {text} runs backwards: x0, y0, x1, y1 = {x0}, {y0}, {x1}, "
                             f"{y1}, and x1 must be x0 or more and y1 y0 or more")
        if port is not None:
            if isinstance(port, bool) or not isinstance(port, int) or port < 0:
                raise ValueError(f"port = {port!r} is not None or a port index, 0 or more")
            taken = [lab.text for lab in self.labels if lab.port == port and lab.text != text]
            if taken:
                raise ValueError(f"port = {port} of label {text} is already port {port} of "
                                 f"label {taken[0]}: each port index names one net")
        lab = Label(text, layer, Rect(layer, x0, y0, x1, y1), port)
        self.labels.append(lab)
        return lab

    def use(self, cell: "Cell", x: int, y: int, orient: str = "N", name: str | None = None) -> Use:
        if not isinstance(cell, Cell):
            raise ValueError(f"cell = {shown(cell)} is not a Cell: a use places a Cell")
        check_nm("use x", x)
        check_nm("use y", y)
        if not isinstance(orient, str) or orient not in ORIENTS:
            raise ValueError(f"orientation {orient!r} is not one of {sorted(ORIENTS)}")
        if name is not None and (not isinstance(name, str) or not NAME.fullmatch(name)):
            raise ValueError(f"use name = {name!r} is not None or an instance name: a letter "
                             f"or _, then letters, digits or _")
        u = Use(cell, x, y, orient, name)
        self.uses.append(u)
        return u

    # queries ---------------------------------------------------------------------------
    def shapes(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    def bbox(self) -> tuple[int, int, int, int]:
        xs0, ys0, xs1, ys1 = [], [], [], []
        for r in self.rects:
            xs0.append(r.x0); ys0.append(r.y0); xs1.append(r.x1); ys1.append(r.y1)
        for u in self.uses:
            b = u.cell.bbox()
            corners = [_transform(u, b[0], b[1]), _transform(u, b[2], b[3])]
            xs0.append(min(c[0] for c in corners)); ys0.append(min(c[1] for c in corners))
            xs1.append(max(c[0] for c in corners)); ys1.append(max(c[1] for c in corners))
        if not xs0:
            raise ValueError(f"cell {self.name} is empty")
        return min(xs0), min(ys0), max(xs1), max(ys1)

    def flat(self) -> list[Rect]:
        """Every rectangle of the cell and its uses, in this cell's coordinates."""
        out = list(self.rects)
        for u in self.uses:
            for r in u.cell.flat():
                (ax, ay), (bx, by) = _transform(u, r.x0, r.y0), _transform(u, r.x1, r.y1)
                out.append(Rect(r.layer, min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)))
        return out

    def cells(self) -> list["Cell"]:
        """This cell and every cell below it, children first, each once."""
        seen: dict[str, Cell] = {}

        def walk(c: Cell) -> None:
            for u in c.uses:
                walk(u.cell)
            if c.name in seen and seen[c.name] is not c and seen[c.name].tcl_body() != c.tcl_body():
                raise ValueError(f"two different cells are named {c.name}")
            seen.setdefault(c.name, c)
        walk(self)
        return list(seen.values())

    # Tcl -------------------------------------------------------------------------------
    def tcl_body(self) -> str:
        lines = [f"load {self.name} -silent", "box 0 0 0 0"]
        for r in self.rects:
            lines.append(f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}")
            lines.append(f"paint {r.layer}")
        for i, u in enumerate(self.uses):
            inst = u.name or f"{u.cell.name}_{i}"
            lines.append("box 0 0 0 0")
            orient = ORIENTS[u.orient]
            lines.append(f"getcell {u.cell.name} {orient} child 0 0 parent {_um(u.x)} {_um(u.y)}".replace("  ", " "))
            lines.append(f"identify {inst}")
        for lab in self.labels:
            r = lab.rect
            lines.append(f"box {_um(r.x0)} {_um(r.y0)} {_um(r.x1)} {_um(r.y1)}")
            lines.append(f"label {lab.text} c {LABEL_LAYERS[lab.layer]}")
        ports = sorted((lab for lab in self.labels if lab.port is not None), key=lambda l: l.port)
        for lab in ports:
            lines.append(f"findlabel {lab.text}")
            lines.append(f"port make {lab.port}")
        lines.append(f"save {self.name}")
        return "\n".join(lines) + "\n"

    def tcl(self) -> str:
        """Magic Tcl that draws this cell and all it uses; each cell once, children first."""
        head = "# written by nipstack.tcl; do not edit\ndrc off\nsnap internal\n"
        return head + "".join(c.tcl_body() for c in self.cells())


def _transform(u: Use, x: int, y: int) -> tuple[int, int]:
    o = u.orient
    if o == "N":
        tx, ty = x, y
    elif o == "S":
        tx, ty = -x, -y
    elif o == "FN":
        tx, ty = -x, y
    elif o == "FS":
        tx, ty = x, -y
    elif o == "E":
        tx, ty = y, -x
    else:  # W
        tx, ty = -y, x
    return u.x + tx, u.y + ty


def transform(use: Use, x: int, y: int) -> tuple[int, int]:
    """A point of a used cell in the coordinates of the cell that uses it."""
    return _transform(use, x, y)

