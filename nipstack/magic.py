# ----------------------------------------------------------------------------------------------
# magic.py  Magic in batch, from Tcl to .mag and GDS
# ----------------------------------------------------------------------------------------------
"""Magic in batch. An error line, a non-zero exit or a missing output raises MagicError."""
from __future__ import annotations

import os
import re
import shutil
import struct
import subprocess
from pathlib import Path

import klayout.db as kdb

from .kit import KIT
from .rules import GRID
from .tcl import Cell


class MagicError(RuntimeError):
    pass


# error lines of Magic's output
ERROR_PATTERNS = [
    re.compile(r"^Error", re.I),
    re.compile(r"error while reading", re.I),
    re.compile(r"^invalid command name"),
    re.compile(r"couldn't read file"),
    re.compile(r"^Unknown (layer|type|command)", re.I),
    re.compile(r"is not a valid (layer|type)", re.I),
    re.compile(r"Cannot find (the )?cell", re.I),
    re.compile(r"Bad parameter", re.I),
    re.compile(r"wrong # args"),
    re.compile(r"No label found", re.I),
    re.compile(r"not recognized", re.I),
    re.compile(r"^Usage:", re.I),
    re.compile(r"^Box must be present"),
]

TIMEOUT_S = 600

# GDS date stamp, 1970-01-01 00:00:00 with Magic run under TZ=UTC
DATESTAMP = 0
GDS_DATE = (70, 1, 1, 0, 0, 0)

# GDS record types
BGNLIB, ENDLIB, BGNSTR = 0x01, 0x04, 0x05

# LEF direction and use of a port, by name; a port that no pattern matches is INOUT SIGNAL
PIN_KINDS = [
    (re.compile(r"VDD\w*|VPWR|VCC"), "inout", "power"),
    (re.compile(r"VSS\w*|VGND|GND"), "inout", "ground"),
    (re.compile(r"OUT\w*"), "output", "signal"),
    (re.compile(r"IN\w*"), "input", "signal"),
]


def rcfile(kit: str = KIT) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError(f"PDK_ROOT is not set: Magic needs $PDK_ROOT/{kit}/libs.tech/magic/{kit}.magicrc")
    rc = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic rcfile for kit {kit!r} at {rc}")
    return rc


def run_tcl(tcl_file: Path, workdir: Path, magic: str = "magic", kit: str = KIT) -> str:
    """Run Magic in batch on tcl_file inside workdir; return its output, or raise MagicError."""
    rc = rcfile(kit)
    exe = shutil.which(magic)
    if exe is None:
        raise MagicError(f"`{magic}` is not on PATH: Magic is needed to draw the layouts")
    tcl_file = Path(tcl_file).resolve()
    if not tcl_file.is_file():
        raise MagicError(f"no Tcl file {tcl_file}")

    # Magic runs inside workdir, so a relative workdir would be taken twice.
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # A Tcl error in the script is caught and printed, then Magic quits.
    script = workdir / "_run.tcl"
    script.write_text(
        "if {[catch {source " + str(tcl_file) + "} msg]} {\n"
        "  puts \"Error: $msg\"\n  quit -noprompt\n}\n"
        "puts \"NIPSTACK-DONE\"\nquit -noprompt\n")
    # Magic turns a date stamp into local time, so TZ is fixed.
    try:
        proc = subprocess.run(
            [exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
            cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
            env={**os.environ, "TZ": "UTC"})
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic did not finish {tcl_file.name} in {TIMEOUT_S} s") from None

    # outcome
    out = proc.stdout + proc.stderr
    (workdir / f"{tcl_file.stem}.magic.out").write_text(out)
    bad = [ln for ln in out.splitlines() if any(p.search(ln.strip()) for p in ERROR_PATTERNS)]
    if bad:
        raise MagicError(f"Magic reported errors on {tcl_file.name}:\n" + "\n".join(bad[:20]))
    if proc.returncode != 0:
        raise MagicError(f"Magic exited {proc.returncode} on {tcl_file.name}:\n{out[-2000:]}")
    if "NIPSTACK-DONE" not in out:
        raise MagicError(f"Magic stopped before the end of {tcl_file.name}:\n{out[-2000:]}")
    return out


def fresh_folder(folder: Path) -> Path:
    """An empty build folder, so that every cell is written fresh: Magic's `load` paints over
    an old .mag of the same name."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def fix_gds_dates(gds: Path) -> None:
    """Write GDS_DATE into both dates of every BGNLIB and BGNSTR record of gds.

    Magic 8.3 takes the first date (creation) from `gds datestamp` but always writes the time of
    the run as the second (modification), so a build could never be repeated byte for byte.
    """
    data = bytearray(Path(gds).read_bytes())
    stamp = struct.pack(">6h", *GDS_DATE) * 2
    at = 0
    while at + 4 <= len(data):
        size, kind = struct.unpack_from(">HB", data, at)
        if size < 4 or at + size > len(data):
            raise MagicError(f"{gds}: broken GDS record at byte {at}")
        if kind in (BGNLIB, BGNSTR):
            if size != 28:
                raise MagicError(f"{gds}: date record of {size} bytes at byte {at}")
            if struct.unpack_from(">6h", data, at + 4) != GDS_DATE:
                raise MagicError(f"{gds}: creation date at byte {at} is not the date stamp "
                                 f"{GDS_DATE}; Magic ignored `gds datestamp`")
            data[at + 4:at + 28] = stamp
        if kind == ENDLIB:
            break
        at += size
    else:
        raise MagicError(f"{gds}: no ENDLIB record")
    Path(gds).write_bytes(bytes(data))


def gds_extent(gds: Path, cell: str) -> tuple[int, int, int, int]:
    """Bounding box (x0, y0, x1, y1) in nm of cell in gds, every layer included."""
    gds = Path(gds)
    if not gds.is_file():
        raise MagicError(f"no GDS {gds}")
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise MagicError(f"{gds} holds no cell {cell}")
    box = layout.cell(cell).bbox()
    if box.empty():
        raise MagicError(f"cell {cell} of {gds} is empty")
    unit = layout.dbu * 1000
    return tuple(round(v * unit) for v in (box.left, box.bottom, box.right, box.top))


def port_names(mag: Path) -> list[str]:
    """The port labels of a .mag file, in port index order."""
    found = re.findall(r"^[fr]label .* (\S+)\nport (\d+)", Path(mag).read_text(), re.M)
    return [text for text, _ in sorted(found, key=lambda pair: int(pair[1]))]


def pin_kind(port: str) -> tuple[str, str]:
    """LEF (direction, use) of a port, from PIN_KINDS."""
    for pattern, direction, use in PIN_KINDS:
        if pattern.fullmatch(port):
            return direction, use
    return "inout", "signal"


def lef_box(lef: Path) -> tuple[int, int, int, int]:
    """(x0, y0, x1, y1) in nm that a LEF's ORIGIN and SIZE give its first macro."""
    text = Path(lef).read_text()
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.M)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not origin or not size:
        raise MagicError(f"{lef} gives no ORIGIN and SIZE")
    ox, oy, width, height = (round(float(v) * 1000) for v in (*origin.groups(), *size.groups()))
    return -ox, -oy, width - ox, height - oy


def write_lef(name: str, folder: Path) -> Path:
    """Write folder/NAME.lef from folder/NAME.mag, sized to folder/NAME.gds.

    Ports become pins in their index order, each pin only its label, and every other piece of
    metal an obstruction (`lef write -pinonly`).
    """
    folder = Path(folder).resolve()
    mag = folder / f"{name}.mag"
    if not mag.is_file():
        raise MagicError(f"no {mag} to write a LEF from")
    ports = port_names(mag)
    if not ports:
        raise MagicError(f"{mag} has no port, so its LEF would have no pin")
    lef = folder / f"{name}.lef"
    lef.unlink(missing_ok=True)

    # Magic's own box leaves out the layers that grow on GDS output (the thick-oxide marker
    # hvi), so the macro is given the GDS extent. FIXED_BBOX reads bare numbers in lambda,
    # not in the internal units of `box values`, hence the um suffix.
    extent = gds_extent(folder / f"{name}.gds", name)
    corners = " ".join(f"{v / 1000:.3f}um" for v in extent)

    # script
    kinds = "\n".join(f"    {port} {{{' '.join(pin_kind(port))}}}" for port in ports)
    tcl = folder / f"{name}_lef.tcl"
    tcl.write_text(
        f"load {name}\nselect top cell\n"
        f"property FIXED_BBOX \"{corners}\"\n"
        f"foreach {{port kind}} {{\n{kinds}\n}} {{\n"
        "    port $port class [lindex $kind 0]\n"
        "    port $port use [lindex $kind 1]\n"
        "}\n"
        f"lef write {lef} -pinonly\n")
    run_tcl(tcl, folder)

    # outcome
    if not lef.is_file() or lef.stat().st_size == 0:
        raise MagicError(f"Magic wrote no {lef}")
    if any(abs(a - b) > GRID for a, b in zip(lef_box(lef), extent)):
        raise MagicError(f"{lef}: ORIGIN and SIZE give {lef_box(lef)} nm, not the GDS extent "
                         f"{extent} nm")
    text = lef.read_text()
    lef.write_text(f"# {name}.lef, generated by `python -m nipstack build {name}` (Magic's lef "
                   f"write); `make lef` copies it to lef/\n" + text)
    return lef


def build(cell: Cell, outdir: Path, gds: bool = True, lef: bool = False) -> dict[str, Path]:
    """Draw cell and its children fresh in outdir; write NAME.mag for each, NAME.gds (and with
    lef, NAME.lef) for the top."""
    if lef and not gds:
        raise ValueError("a LEF is sized to the GDS: lef=True needs gds=True")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    # Old .mag files are removed first, because `load` would paint over them.
    for c in cell.cells():
        (outdir / f"{c.name}.mag").unlink(missing_ok=True)

    # script
    tcl = outdir / f"{cell.name}.tcl"
    body = cell.tcl() + f"load {cell.name}\nselect top cell\n"
    if gds:
        (outdir / f"{cell.name}.gds").unlink(missing_ok=True)
        body += f"gds datestamp {DATESTAMP}\ngds write {cell.name}.gds\n"
    tcl.write_text(body)
    run_tcl(tcl, outdir)

    # outputs
    made = {"tcl": tcl}
    for c in cell.cells():
        p = outdir / f"{c.name}.mag"
        if not p.is_file():
            raise MagicError(f"Magic wrote no {p}")
        made[c.name] = p
    if gds:
        p = outdir / f"{cell.name}.gds"
        if not p.is_file() or p.stat().st_size == 0:
            raise MagicError(f"Magic wrote no {p}")
        fix_gds_dates(p)
        made["gds"] = p
    if lef:
        made["lef"] = write_lef(cell.name, outdir)
    return made
