# ----------------------------------------------------------------------------------------------
# tcl.py  Magic Tcl writer
# ----------------------------------------------------------------------------------------------
"""Magic Tcl writer.

A Cell holds painted rectangles, labels, ports and uses of other cells, in integer nanometres.
Every coordinate must lie on the 5 nm grid (x.1b), or a ValueError names it.  `tcl()` gives the
Magic commands that draw the cell, and every cell it uses first, each written fresh.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .rules import GRID, um_text

# Magic layer types the library paints (sky130A tech file names).
LAYERS = {
    "mvndiff", "mvpdiff", "mvnmos", "mvpmos", "mvpsubdiff", "mvnsubdiff",
    "mvndiffc", "mvpdiffc", "mvpsubdiffcont", "mvnsubdiffcont",
    "poly", "polycont", "uhrpoly", "xpc",
    "locali", "mcon", "metal1", "via", "metal2", "nwell",
}
LABEL_LAYERS = {"locali": "li", "metal1": "m1", "metal2": "m2"}
ORIENTS = {"N": "", "S": "180", "FN": "h", "FS": "v", "E": "90", "W": "270"}


def size_tag(nm: int) -> str:
    """A size in nm as it appears in a cell name: 6500 -> '6p5', 10000 -> '10'."""
    return um_text(nm).replace(".", "p").replace("-", "m")


def _um(nm: int) -> str:
    return f"{nm / 1000:.3f}um"


def check_grid(*values: int, what: str = "coordinate") -> None:
    for v in values:
        if isinstance(v, bool) or not isinstance(v, int):
            raise ValueError(f"{what} {v!r} is not an integer number of nm")
        if v % GRID:
            raise ValueError(f"{what} {v} nm is off the {GRID} nm grid (x.1b)")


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

    # drawing ---------------------------------------------------------------------------
    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        if layer not in LAYERS:
            raise ValueError(f"layer {layer!r} is not one the library paints")
        check_grid(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty box on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
        r = Rect(layer, x0, y0, x1, y1)
        self.rects.append(r)
        return r

    def path(self, layer: str, width: int, points: list[tuple[int, int]]) -> list[Rect]:
        """A Manhattan wire of the given width through points, as boxes with square ends."""
        check_grid(width, what="path width")
        if width % (2 * GRID):
            raise ValueError(f"path width {width} nm must be a multiple of {2 * GRID} nm")
        if len(points) < 2:
            raise ValueError("a path needs two points or more")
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
        if layer not in LABEL_LAYERS:
            raise ValueError(f"labels go on {sorted(LABEL_LAYERS)}, not {layer!r}")
        check_grid(x0, y0, x1, y1)
        lab = Label(text, layer, Rect(layer, x0, y0, x1, y1), port)
        self.labels.append(lab)
        return lab

    def use(self, cell: "Cell", x: int, y: int, orient: str = "N", name: str | None = None) -> Use:
        check_grid(x, y)
        if orient not in ORIENTS:
            raise ValueError(f"orientation {orient!r} is not one of {sorted(ORIENTS)}")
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
