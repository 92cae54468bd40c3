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

from .kit import KIT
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
]

TIMEOUT_S = 600

# GDS date stamp, 1970-01-01 00:00:00 with Magic run under TZ=UTC
DATESTAMP = 0
GDS_DATE = (70, 1, 1, 0, 0, 0)

# GDS record types
BGNLIB, ENDLIB, BGNSTR = 0x01, 0x04, 0x05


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


def build(cell: Cell, outdir: Path, gds: bool = True, lef: bool = False) -> dict[str, Path]:
    """Draw cell and its children fresh in outdir; write NAME.mag for each, NAME.gds for the top."""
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
    if lef:
        (outdir / f"{cell.name}.lef").unlink(missing_ok=True)
        body += f"lef write {cell.name}.lef\n"
    tcl.write_text(body)
    run_tcl(tcl, outdir)

    # outputs
    made = {"tcl": tcl}
    for c in cell.cells():
        p = outdir / f"{c.name}.mag"
        if not p.is_file():
            raise MagicError(f"Magic wrote no {p}")
        made[c.name] = p
    for kind, on in (("gds", gds), ("lef", lef)):
        if on:
            p = outdir / f"{cell.name}.{kind}"
            if not p.is_file() or p.stat().st_size == 0:
                raise MagicError(f"Magic wrote no {p}")
            made[kind] = p
    if gds:
        fix_gds_dates(made["gds"])
    return made
