# ----------------------------------------------------------------------------------------------
# symbol_check.py  legs through the xschem symbol against the block's netlist
# ----------------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from nipstack.bench import guard, wrdata
from nipstack.kit import KIT, KitError, kit_file

# ----------------------------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------------------------
SECTION    = "tt"
TEMP_C     = 27
VDD        = 3.3
VDD_MV     = 1.0        # the supply at the end of the run, from VDD at most
OPTIONS    = "klu itl2=200 trtol=1"   # signoff/cascode_bias.toml, [spice]
LEGS       = 4
TOLERANCE  = 0.1        # %, a leg through the symbol against the same leg instantiated directly
TIMEOUT_S  = 120

# the guard's nets and bounds, as signoff/cascode_bias.toml gives them
NETS       = ("vbn", "vcas", "vbp", "vbr", "vr", "vst", "vbpc")
BOUNDS     = guard.Bounds(nets=NETS, under={"vr": 1.0}, ranges={"leg_ua": (2.0, 40.0)},
                          required=("leg_ua",))

# The decks load the combined library, as sign-off does. The kit's libs.tech/ngspice library
# holds other models (12.0 uA a leg at tt and 27 C, against 9.41 uA) and takes three times as
# long to read.
MODELS     = "libs.tech/combined/sky130.lib.spice"

# the circuit of tests/cases/cascode_bias_symbol/tb_symbol.sch, with the instance written directly
DIRECT = """\
Xdut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias
VDD VDD 0 PWL(0 0 1u 3.3)
VSS VSS 0 0
VOUT0 OUT0 0 2.0
VOUT1 OUT1 0 2.0
VOUT2 OUT2 0 2.0
VOUT3 OUT3 0 2.0
"""

# A fresh operating point of the block can land on a false state, so each deck reaches it as
# mc.sp does: the supply ramps from 0 V in 1 us with the bias nets held at 0 V by .ic, and the legs
# are read 20 us later. The guard then checks the run before any current is compared.
DECK = """\
{title}
.lib {models} {section}
.include {block}
.option {options}
.option method=gear
.temp {temp}
{body}
.ic {hold}
.control
set wr_singlescale
set wr_vecnames
tran 0.1u 21u 0 0.1u
let vdd = v(VDD)
{nets}
wrdata nets.dat vdd {names}
let last = length(time) - 1
let vdd_end = vdd[last]
print vdd_end > measured.txt
foreach k 0 1 2 3
  let current = -i(VOUT$k)
  let leg_ua = current[last] * 1e6
  meas tran early$k find current at=16u
  let drift_pct = 100 * (current[last] - early$k) / current[last]
  print leg_ua >> measured.txt
  print drift_pct >> measured.txt
end
.endc
.end
"""

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set numdgt=10
"""

# lines of an ngspice log that make its results worthless
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|Unable to open|Too (few|many) parameters|"
                    r"unknown subckt|no such (command|variable|vector)|non-existent node|"
                    r"measure .* failed", re.I | re.M)


class BenchError(RuntimeError):
    """A run that failed, or that ended in a state no powered block reaches."""


# ----------------------------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------------------------
def models(kit: str = KIT) -> Path:
    try:
        return kit_file(MODELS, "model library", kit)
    except KitError as error:
        raise BenchError(str(error)) from None


def circuit(netlist: str) -> str:
    """The element lines of xschem's netlist of the test schematic, without its .end."""
    lines = [line for line in netlist.splitlines() if line.strip().lower() != ".end"]
    control = [line for line in lines if re.match(r"\s*\.(lib|include|control|subckt|model)\b",
                                                   line, re.I)]
    if control:
        raise BenchError("the schematic's netlist brings its own cards: " + "; ".join(control))
    return "\n".join(lines)


def deck(title: str, body: str, instance: str, block: Path, kit: str = KIT) -> str:
    """A bench of body, whose block instance is named instance."""
    block = Path(block).resolve()
    if not block.is_file():
        raise BenchError(f"no block netlist {block}: `make` builds it")
    hold = " ".join(f"v({instance}.{net})=0" for net in NETS)
    nets = "\n".join(f"let {net} = v({instance}.{net})" for net in NETS)
    return DECK.format(title=title, models=models(kit), section=SECTION, block=block,
                       options=OPTIONS, temp=TEMP_C, body=body.strip(), hold=hold, nets=nets,
                       names=" ".join(NETS))


# ----------------------------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------------------------
def simulate(decks: dict[str, str], folder: Path,
             ngspice: str = "ngspice") -> dict[str, list[float]]:
    """Leg currents in uA of each deck by name, the decks run side by side, one thread each.

    A run whose nets leave the rails, whose legs lie outside the guard's bounds, that has not
    settled, or whose supply is not at VDD raises BenchError, and no current is returned."""
    exe = shutil.which(ngspice)
    if exe is None:
        raise BenchError(f"`{ngspice}` is not on PATH")

    # start
    runs = {}
    for name, text in decks.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        (place / "bench.sp").write_text(text)
        (place / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(place))
        log = open(place / "ngspice.log", "w")
        runs[name] = (place, log, subprocess.Popen([exe, "-b", "bench.sp"], cwd=place,
                                                   env=environment, stdout=log,
                                                   stderr=subprocess.STDOUT,
                                                   stdin=subprocess.DEVNULL))

    # finish
    legs, problems = {}, []
    for name, (place, log, process) in runs.items():
        try:
            code = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            code = None
        log.close()
        if code is None:
            problems.append(f"{name}: ngspice ran past {TIMEOUT_S} s")
            continue
        try:
            legs[name] = read_run(place, code)
        except BenchError as error:
            problems.append(f"{name}: {error}")
    if problems:
        raise BenchError("\n".join(problems))
    return legs


def read_run(place: Path, code: int) -> list[float]:
    text = (place / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if code != 0 or errors:
        raise BenchError(f"ngspice exited with {code}, see {place / 'ngspice.log'}\n"
                         + "\n".join(errors[:10]))

    # state
    try:
        columns = guard.read_nets(place / "nets.dat", NETS)
        measured = guard.read_measured(place / "measured.txt")
    except wrdata.DataError as error:
        raise BenchError(str(error)) from None
    problems = guard.check_nets(columns, BOUNDS) + guard.check_measured(measured, BOUNDS)
    supply = [value for name, value in measured if name == "vdd_end"]
    if len(supply) != 1:
        problems.append(f"{len(supply)} vdd_end lines, not one")
    elif abs(supply[0] - VDD) * 1e3 > VDD_MV:
        problems.append(f"the supply ends at {supply[0]:g} V, not {VDD} V")
    legs = [value for name, value in measured if name == "leg_ua"]
    if len(legs) != LEGS:
        problems.append(f"{len(legs)} legs read, not {LEGS}")
    if problems:
        raise BenchError("no leg is compared from this state:\n" + "\n".join(problems))
    return legs


def leg_faults(symbol: list[float], direct: list[float], tolerance: float = TOLERANCE) -> list[str]:
    """Each leg through the symbol against the same leg instantiated directly."""
    if len(symbol) != len(direct):
        return [f"{len(symbol)} legs through the symbol, {len(direct)} direct"]
    return [f"OUT{k}: {a:.6g} uA through the symbol, {b:.6g} uA direct, "
            f"{100 * (a / b - 1):+.4f} %"
            for k, (a, b) in enumerate(zip(symbol, direct)) if abs(a / b - 1) * 100 > tolerance]
