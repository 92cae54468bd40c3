# ----------------------------------------------------------------------------------------------
# symbol.py  an xschem symbol's pins against a block's .subckt
# ----------------------------------------------------------------------------------------------
"""python -m nipstack.checks.symbol SYMBOL NETLIST [--cell NAME]: exit 0 when the symbol's pins,
in the order xschem lists them, are the ports of the .subckt with the project's pin kinds, 1 with
a list of faults, 2 when the check cannot run."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..magic import pin_kind
from . import lef

TIMEOUT_S = 60

# LEF direction of each xschem pin direction
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}

PROPERTY = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*?)\}\s*$", re.S)
TEXT = re.compile(r"^T \{([^}]*)\} (\S+) (\S+) ", re.M)

# lines of xschem's output that leave its netlist incomplete
XSCHEM_FAULTS = re.compile(r"Symbol not found|unable to open|IS MISSING|error", re.I)


class SymbolError(RuntimeError):
    """The check cannot run: a missing tool or file, or input that cannot be read."""


@dataclass
class SymbolPin:
    name: str
    x: float
    y: float
    properties: dict[str, str] = field(default_factory=dict)


@dataclass
class Symbol:
    header: dict[str, str]
    pins: list[SymbolPin]
    texts: list[tuple[str, float, float]]


def properties(text: str) -> dict[str, str]:
    return {key: value.strip('"') for key, value in PROPERTY.findall(text)}


# ----------------------------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------------------------
def read_symbol(path: Path) -> Symbol:
    """Global properties, pins in @pinlist order and drawn texts of an xschem .sym file.

    xschem lists the pins in file order, or by sim_pinnumber when every pin has one."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no symbol {path}")
    text = path.read_text()
    found = re.search(r"^K \{(.*?)\}\s*$", text, re.M | re.S)
    if not found:
        raise SymbolError(f"{path} has no K block of global properties")

    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = PIN_BOX.match(line)
        if not match:
            raise SymbolError(f"{path}: pin line cannot be read: {line}")
        box = [float(value) for value in match.groups()[:4]]
        attributes = properties(match[5])
        if "name" not in attributes:
            raise SymbolError(f"{path}: pin without a name: {line}")
        pins.append(SymbolPin(attributes["name"], (box[0] + box[2]) / 2, (box[1] + box[3]) / 2,
                              attributes))
    if not pins:
        raise SymbolError(f"{path} has no pins")
    if all("sim_pinnumber" in pin.properties for pin in pins):
        pins.sort(key=lambda pin: int(pin.properties["sim_pinnumber"]))

    texts = [(words, float(x), float(y)) for words, x, y in TEXT.findall(text)]
    return Symbol(properties(found[1]), pins, texts)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        return lef.subckt_ports(netlist, cell)
    except lef.LefError as error:
        raise SymbolError(str(error)) from None


def instance(text: str, cell: str) -> tuple[str, list[str]]:
    """(name, nets) of the one instance of cell in a SPICE netlist."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise SymbolError(f"the netlist holds {len(found)} instances of {cell}, not one")
    return found[0]


# ----------------------------------------------------------------------------------------------
# xschem
# ----------------------------------------------------------------------------------------------
def devices(xschem: str) -> Path:
    """xschem's own device library, beside the executable's share folder."""
    folder = Path(xschem).resolve().parents[1] / "share/xschem/xschem_library/devices"
    if not (folder / "vsource.sym").is_file():
        raise SymbolError(f"no xschem device library at {folder}")
    return folder


def netlist(schematic: Path, library: list[Path], folder: Path, xschem: str = "xschem") -> str:
    """The SPICE netlist that xschem writes of schematic, in batch, its symbols searched in
    library and then in xschem's devices.

    xschem reads ~/.xschem/xschemrc and makes ~/.xschem when it is missing, so it runs with a HOME
    of its own under folder. A symbol it cannot find is only noted in the netlist and on stderr,
    with exit code 0, so both are searched."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SymbolError(f"no schematic {schematic}")
    exe = shutil.which(xschem)
    if exe is None:
        raise SymbolError(f"`{xschem}` is not on PATH: xschem writes the netlist")

    # own HOME
    folder = Path(folder).resolve()
    home, output = folder / "home", folder / "netlist"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    output.mkdir(parents=True, exist_ok=True)
    path = ":".join(str(Path(entry).resolve()) for entry in [*library, devices(exe)])
    (home / ".xschem" / "xschemrc").write_text(f"set XSCHEM_LIBRARY_PATH {{{path}}}\n")

    # netlist
    command = [exe, "-n", "-s", "-q", "-x", "-r", "--netlist_path", str(output), str(schematic)]
    environment = {key: value for key, value in os.environ.items() if key != "DISPLAY"}
    environment["HOME"] = str(home)
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SymbolError(f"xschem did not netlist {schematic.name} in {TIMEOUT_S} s") from None
    written = output / f"{schematic.stem}.spice"
    if done.returncode != 0 or not written.is_file():
        raise SymbolError(f"xschem exited with {done.returncode} and wrote no "
                          f"{written.name}:\n{done.stderr}")
    text = written.read_text()
    faults = [line for line in (done.stdout + done.stderr + text).splitlines()
              if XSCHEM_FAULTS.search(line)]
    if faults:
        raise SymbolError(f"xschem netlisted {schematic.name} with faults:\n" + "\n".join(faults))
    return text


# ----------------------------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------------------------
def pin_faults(nets: list[str], ports: list[str]) -> list[str]:
    """Each port against the net on the instance line, for a schematic that names every net
    after the pin it is drawn on."""
    if len(nets) != len(ports):
        return [f"the instance has {len(nets)} nets, the .subckt {len(ports)} ports"]
    return [f"port {index} ({port}) is on net {net}"
            for index, (port, net) in enumerate(zip(ports, nets)) if port != net]


def symbol_faults(path: Path, ports: list[str]) -> list[str]:
    """The symbol's pins against the ports: order, direction, supply mark and drawn name, and the
    global properties that make xschem write one instance line and no .subckt."""
    symbol = read_symbol(path)
    found = pin_faults([pin.name for pin in symbol.pins], ports)

    # pin kinds, as the LEF has them
    for pin in symbol.pins:
        direction, use = pin_kind(pin.name)
        given = pin.properties.get("dir", "none")
        if DIRECTIONS.get(given) != direction:
            found.append(f"pin {pin.name} has dir {given}, not {direction}")
        supply = pin.properties.get("supply", "signal")
        if supply != use:
            found.append(f"pin {pin.name} is marked {supply}, not {use}")

    # drawn names
    names = {pin.name for pin in symbol.pins}
    labels = [(words, x, y) for words, x, y in symbol.texts if words in names]
    for pin in symbol.pins:
        if not labels:
            found.append("no pin name is drawn")
            break
        nearest = min(labels, key=lambda label: (label[1] - pin.x) ** 2 + (label[2] - pin.y) ** 2)
        if nearest[0] != pin.name:
            found.append(f"pin {pin.name} at ({pin.x:g}, {pin.y:g}) is drawn as {nearest[0]}")

    # global properties
    header = symbol.header
    if header.get("type") != "subcircuit":
        found.append(f"type is {header.get('type')}, not subcircuit")
    if header.get("format", "").split() != ["@name", "@pinlist", "@symname"]:
        found.append(f"format is '{header.get('format')}', not '@name @pinlist @symname'")
    # Without spice_primitive xschem writes an empty .subckt of the cell when it finds no
    # schematic, and that would stand beside the block's own.
    if header.get("spice_primitive") != "true":
        found.append("spice_primitive is not true")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m nipstack.checks.symbol", description=__doc__)
    parser.add_argument("symbol")
    parser.add_argument("netlist", help="netlist whose .subckt line gives the pin order")
    parser.add_argument("--cell", help="the .subckt (default the symbol's file name)")
    args = parser.parse_args(argv)
    cell = args.cell or Path(args.symbol).stem
    try:
        found = symbol_faults(Path(args.symbol), subckt_ports(Path(args.netlist), cell))
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for fault in found:
        print(f"FAIL  {fault}")
    print(f"symbol: {args.symbol} against .subckt {cell}, {len(found)} faults")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
