# ----------------------------------------------------------------------------------------------
# lef.py  a block's LEF against its GDS, through OpenROAD
# ----------------------------------------------------------------------------------------------
"""python -m nipstack.checks.lef LEF GDS [--spice NETLIST]: exit 0 when OpenROAD reads the LEF
with the kit's technology LEF and its macro agrees with the GDS, 1 with a list of faults, 2 when
the check cannot run."""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..kit import KIT, KitError, kit_file
from ..magic import pin_kind

# ----------------------------------------------------------------------------------------------
# kit and limits
# ----------------------------------------------------------------------------------------------
TECH_LEF     = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TOLERANCE_NM = 5
TIMEOUT_S    = 120

# sky130 GDS layer number of each metal, by its LEF name
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
DRAWING, LABEL, PIN = 20, 5, 16
# the cut from metal number n - 1 up to n is drawn as (n - 1)/44
CUT = 44


def nm_box(box: kdb.Box, unit: float) -> tuple[int, int, int, int]:
    """A box in database units as (x0, y0, x1, y1) in nm; unit is nm per database unit."""
    return tuple(round(v * unit) for v in (box.left, box.bottom, box.right, box.top))


class LefError(RuntimeError):
    """The check cannot run: a missing tool or file, or input that cannot be read."""


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shapes: list[tuple[str, int, int, int, int]] = field(default_factory=list)


@dataclass
class Macro:
    name: str
    kind: str
    box: tuple[int, int, int, int]
    pins: list[Pin]


@dataclass
class Port:
    name: str
    layer: str
    box: tuple[int, int, int, int]


# ----------------------------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------------------------
def tech_lef(kit: str = KIT) -> Path:
    try:
        return kit_file(TECH_LEF, "technology LEF", kit)
    except KitError as error:
        raise LefError(str(error)) from None


OPENROAD_SCRIPT = """\
read_lef {tech}
read_lef {lef}
foreach lib [[ord::get_db] getLibs] {
  set unit [$lib getDbUnitsPerMicron]
  foreach master [$lib getMasters] {
    set origin [$master getOrigin]
    puts "MACRO [$master getName] [$master getType] $unit [lindex $origin 0] [lindex $origin 1] \\
[$master getWidth] [$master getHeight]"
    foreach term [$master getMTerms] {
      puts "PIN [$term getName] [$term getIoType] [$term getSigType]"
      foreach pin [$term getMPins] {
        foreach box [$pin getGeometry] {
          puts "SHAPE [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }
      }
    }
  }
}
"""


def read_macro(lef: Path, cell: str, tech: Path | None = None, openroad: str = "openroad") -> Macro:
    """The macro named cell, as OpenROAD reads it from lef over the technology LEF."""
    lef = Path(lef).resolve()
    tech = Path(tech).resolve() if tech else tech_lef()
    for what, path in (("LEF", lef), ("technology LEF", tech)):
        if not path.is_file():
            raise LefError(f"no {what} {path}")
    exe = shutil.which(openroad)
    if exe is None:
        raise LefError(f"`{openroad}` is not on PATH: OpenROAD reads the LEF")

    # run
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(OPENROAD_SCRIPT.replace("{tech}", f"{{{tech}}}")
                          .replace("{lef}", f"{{{lef}}}"))
        try:
            proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                                  capture_output=True, text=True, timeout=TIMEOUT_S,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise LefError(f"OpenROAD did not read {lef.name} in {TIMEOUT_S} s") from None
    out = proc.stdout + proc.stderr
    errors = [line for line in out.splitlines() if "[ERROR" in line or line.startswith("Error")]
    if proc.returncode != 0 or errors:
        raise LefError(f"OpenROAD could not read {lef} (exit {proc.returncode}):\n"
                       + "\n".join(errors[:10] or out.splitlines()[-10:]))

    # parse
    macros: list[Macro] = []
    unit = 1.0
    for line in proc.stdout.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) == 8:
            unit = 1000 / int(words[3])
            ox, oy, width, height = (round(int(v) * unit) for v in words[4:8])
            macros.append(Macro(words[1], words[2], (-ox, -oy, width - ox, height - oy), []))
        elif words[0] == "PIN" and len(words) == 4 and macros:
            macros[-1].pins.append(Pin(words[1], words[2], words[3]))
        elif words[0] == "SHAPE" and len(words) == 6 and macros and macros[-1].pins:
            macros[-1].pins[-1].shapes.append((words[1], *(round(int(v) * unit) for v in words[2:6])))
    found = [m for m in macros if m.name == cell]
    if len(found) != 1:
        raise LefError(f"{lef} holds {len(found)} macros named {cell} "
                       f"(macros read: {' '.join(m.name for m in macros) or 'none'})")
    return found[0]


def read_gds(gds: Path, cell: str | None = None) -> tuple[str, tuple, list[Port], kdb.Layout]:
    """(cell, bounding box in nm, ports, layout) of a GDS; a port is a metal label text inside a
    pin shape of the same metal in the top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"no GDS {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds} is not readable GDS: {error}") from None
    if cell is None:
        tops = [c.name for c in layout.top_cells()]
        if len(tops) != 1:
            raise LefError(f"{gds} has {len(tops)} top cells ({' '.join(tops)}): name the cell")
        cell = tops[0]
    if not layout.has_cell(cell):
        raise LefError(f"{gds} holds no cell {cell}")
    top, unit = layout.cell(cell), layout.dbu * 1000
    if top.bbox().empty():
        raise LefError(f"cell {cell} of {gds} is empty")

    # ports
    ports = []
    for number, metal in METALS.items():
        pin_layer, label_layer = layout.find_layer(number, PIN), layout.find_layer(number, LABEL)
        if pin_layer is None or label_layer is None:
            continue
        pins = [shape.bbox() for shape in top.shapes(pin_layer).each() if not shape.is_text()]
        for shape in top.shapes(label_layer).each():
            if not shape.is_text():
                continue
            at = shape.text.trans.disp
            pin = next((box for box in pins if box.contains(at)), None)
            if pin is not None:
                ports.append(Port(shape.text.string, metal, nm_box(pin, unit)))
    return cell, nm_box(top.bbox(), unit), ports, layout


def subckt_ports(spice: Path, cell: str) -> list[str]:
    """Ports of .subckt cell in a SPICE netlist, in order."""
    spice = Path(spice)
    if not spice.is_file():
        raise LefError(f"no netlist {spice}")
    text = re.sub(r"\n\+", " ", spice.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise LefError(f"{spice} has no .subckt {cell}")
    return [word for word in match[1].split() if "=" not in word]


class Nets:
    """The metal nets of a GDS cell, li1 to met5 through their cuts."""

    def __init__(self, layout: kdb.Layout, cell: str):
        self.unit = layout.dbu * 1000
        # Nets drawn wholly inside a turned subcell read as off their pins when traced through
        # the hierarchy, so the cell is traced flat.
        flat = kdb.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(cell)
        top.copy_tree(layout.cell(cell))
        top.flatten(True)
        self.flat = flat
        self.tracer = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(flat, top, []))
        self.metals = {}
        below = None
        for number, metal in METALS.items():
            self.metals[metal] = self.tracer.make_layer(flat.layer(number, DRAWING), metal)
            self.tracer.connect(self.metals[metal])
            if below is not None:
                cut = self.tracer.make_layer(flat.layer(number - 1, CUT), f"cut{number}")
                self.tracer.connect(below, cut)
                self.tracer.connect(cut, self.metals[metal])
            below = self.metals[metal]
        self.tracer.extract_netlist()

    def box(self, nm) -> kdb.Box:
        return kdb.Box(*(round(v / self.unit) for v in nm))

    def holds(self, port: Port, layer: str, shape) -> bool:
        """True when shape (nm) on layer lies wholly on the metal of port's net."""
        net = self.tracer.probe_net(self.metals[port.layer], self.box(port.box).center())
        if net is None:
            return False
        area = kdb.Region(self.box(shape))
        return (area - self.tracer.shapes_of_net(net, self.metals[layer], True)).is_empty()


# ----------------------------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------------------------
def um(box) -> str:
    return "(" + ", ".join(f"{v / 1000:g}" for v in box) + ")"


def covers(outer, inner) -> bool:
    """True when box outer (x0, y0, x1, y1) holds box inner."""
    return all(o <= i for o, i in zip(outer[:2], inner[:2])) and \
        all(o >= i for o, i in zip(outer[2:], inner[2:]))


def faults(lef: Path, gds: Path, spice: Path | None = None, cell: str | None = None,
           tech: Path | None = None) -> list[str]:
    """Every way the LEF's macro differs from the GDS (and the netlist's port order); [] when it
    agrees. Raises LefError when a file or tool is missing or unreadable."""
    cell, box, ports, layout = read_gds(gds, cell)
    macro = read_macro(lef, cell, tech)
    found = []

    # class and box
    if macro.kind != "BLOCK":
        found.append(f"CLASS {macro.kind}, not BLOCK")
    if any(abs(a - b) > TOLERANCE_NM for a, b in zip(macro.box, box)):
        found.append(f"ORIGIN and SIZE give {um(macro.box)} um, and the GDS box is {um(box)} um "
                     f"(within {TOLERANCE_NM} nm)")

    # names and order
    pins = {pin.name: pin for pin in macro.pins}
    labels = list(dict.fromkeys(port.name for port in ports))
    if not pins:
        found.append("the macro has no PIN")
    if spice and (wanted := subckt_ports(spice, cell)) != list(pins):
        found.append(f"pins {' '.join(pins)}, and the .subckt line has {' '.join(wanted)}")
    found += [f"port {name} has no PIN" for name in labels if name not in pins]
    found += [f"PIN {name} is no port of the GDS" for name in pins if name not in labels]

    # layer, net, direction and use
    nets = Nets(layout, cell)
    for port in ports:
        if (pin := pins.get(port.name)) is None:
            continue
        if not any(layer == port.layer and covers(shape, port.box) for layer, *shape in pin.shapes):
            found.append(f"PIN {pin.name} does not cover its label on {port.layer} at "
                         f"{um(port.box)} um")
        # A well in a supply pin is legal, so only metal is traced.
        found += [f"PIN {pin.name} has {layer} at {um(shape)} um off its net"
                  for layer, *shape in pin.shapes
                  if layer in nets.metals and not nets.holds(port, layer, shape)]
    for pin in macro.pins:
        direction, use = (v.upper() for v in pin_kind(pin.name))
        if (pin.direction, pin.use) != (direction, use):
            found.append(f"PIN {pin.name} is {pin.direction} {pin.use}, not {direction} {use}")

    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nipstack.checks.lef", description=__doc__)
    parser.add_argument("lef")
    parser.add_argument("gds")
    parser.add_argument("--spice", help="netlist whose .subckt line gives the pin order")
    parser.add_argument("--cell", help="the macro and GDS cell (default the GDS's top cell)")
    parser.add_argument("--tech", help=f"technology LEF (default $PDK_ROOT/{KIT}/{TECH_LEF})")
    args = parser.parse_args(argv)
    try:
        found = faults(Path(args.lef), Path(args.gds), args.spice and Path(args.spice), args.cell,
                       args.tech and Path(args.tech))
    except LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for fault in found:
        print(f"FAIL  {fault}")
    print(f"lef: {args.lef} against {args.gds}, {len(found)} faults")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
