#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# compare.py  Verilog-A model against the extracted block
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_bias/model/compare.py [--osdi FILE] [--out FOLDER] [-j CORES]

Runs the model in ngspice and the extracted netlist's dc and knee benches at tt, 3.3 V and its
supply ramp to 3.63 V, at -40, 27 and 125 C, prints each figure of both with its deviation and
limit, and the time of one sweep of leg 0 on each. Exits 1 if a figure is out of its limit. Runs
go to build/signoff/cascode_bias_model_compare.
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reference  # noqa: E402

ROOT   = reference.ROOT
OSDI   = ROOT / "build" / "cascode_bias" / "cascode_bias.osdi"
TIMEOUT_S = 120         # one model run takes milliseconds
OUT    = ROOT / "build" / "signoff" / "cascode_bias_model_compare"
TEMPS  = (-40, 27, 125)
VDD    = 3.3
LEGS   = 4

# figure: (kind of deviation, limit)
TOLERANCES = {
    "ileg_ua":     ("%", 2.0),
    "rout_mohm":   ("%", 25.0),
    "overhead_ua": ("%", 5.0),
    "knee_v":      ("V", 0.1),
}
MODEL_FIGURES = {"overhead_ua": 1, "ileg_ua": LEGS, "rout_mohm": LEGS}

# supply ramp: each curve where the extracted block is within NEAR of its final value, in % of
# that value, and the VDD of its 90 % point
NEAR = 0.1
RAMP_TOLERANCES = {
    "leg_ramp_ua":    ("%", 2.0),
    "supply_ramp_ua": ("%", 2.0),
    "leg_on_v":       ("V", 0.1),
    "supply_on_v":    ("V", 0.1),
}

DECK = """\
cascode_bias Verilog-A model at tt, {temp} C, {vdd} V
.temp {temp}
Ndut VDD VSS OUT0 OUT1 OUT2 OUT3 cascode_bias_tt
.model cascode_bias_tt cascode_bias
VDD VDD 0 {vdd}
VSS VSS 0 0
VOUT0 OUT0 0 DC {vhold} AC 0
VOUT1 OUT1 0 DC {vhold} AC 0
VOUT2 OUT2 0 DC {vhold} AC 0
VOUT3 OUT3 0 DC {vhold} AC 0
.control
set wr_singlescale
set wr_vecnames

* leg 0 swept and timed as in the knee bench
shell 'date +%s.%N > sweep_start.txt'
dc VOUT0 0.1 3.0 0.01
shell 'date +%s.%N > sweep_end.txt'
shell 'date +%s.%N > sweep_after.txt'
let leg0 = -i(VOUT0)
wrdata knee.dat leg0

* overhead and legs at {vhold} V
op
let overhead = -i(VDD) * 1e6
echo "overhead_ua = $&overhead" > measured.txt
foreach k 0 1 2 3
  let current = -i(VOUT$k) * 1e6
  echo "ileg_ua = $&current" >> measured.txt
end

* R_out = 1 / Re(Y) at 1 Hz, as in the dc bench
foreach k 0 1 2 3
  alter VOUT$k acmag = 1
  ac lin 1 1 1
  let rout = 1 / real(-i(VOUT$k)) / 1e6
  echo "rout_mohm = $&rout" >> measured.txt
  alter VOUT$k acmag = 0
end

* legs and supply against VDD, as the extracted block's supply ramp
dc VDD 0 {top} 0.005
let vdd = v(VDD)
let leg0 = -i(VOUT0)
let leg1 = -i(VOUT1)
let leg2 = -i(VOUT2)
let leg3 = -i(VOUT3)
let supply = -i(VDD)
setscale vdd
wrdata supply.dat leg0 leg1 leg2 leg3 supply
.endc
.end
"""


class CompareError(reference.ReferenceError):
    pass


@dataclass
class Row:
    temp: float
    figure: str
    leg: int | None
    model: float
    extracted: float
    deviation: float
    unit: str
    limit: float
    at: float | None = None

    @property
    def passed(self) -> bool:
        return abs(self.deviation) <= self.limit

    def __str__(self) -> str:
        leg = "" if self.leg is None else f" leg {self.leg}"
        verdict = "ok" if self.passed else "OUT"
        digits = 3 if self.unit == "%" else 4
        where = "" if self.at is None else f"  at {self.at:.4f} V"
        return (f"{self.temp:>5g} C  {self.figure + leg:<18} model {self.model:>10.5g}  "
                f"extracted {self.extracted:>10.5g}  {self.deviation:+8.{digits}f} {self.unit:<2}"
                f"(limit {self.limit:g})  {verdict}{where}")


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------
def run_model(osdi: Path, temp: float, folder: Path, vdd: float = VDD,
              ngspice: str = "ngspice") -> dict[str, object]:
    """The model's figures at one temperature, from one ngspice run in `folder`."""
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise CompareError(f"no compiled model {osdi} (make builds it)")
    program = shutil.which(ngspice)
    if program is None:
        raise CompareError(f"{ngspice} is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset numdgt=10\nosdi '{osdi}'\n")
    deck = folder / "model.sp"
    deck.write_text(DECK.format(temp=temp, vdd=vdd, vhold=reference.VHOLD,
                                top=reference.SUPPLY_TOP))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([program, "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CompareError(f"ngspice did not finish {deck} in {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "model.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise CompareError(f"ngspice exited {done.returncode} on {deck}: "
                           f"{errors[0] if errors else log[-500:]}")
    return read_model(folder)


def read_model(folder: Path) -> dict[str, object]:
    figures = reference.read_figures(folder / "measured.txt", MODEL_FIGURES)
    volts, amps = reference.read_sweep(folder / "knee.dat")
    return {
        "ileg_ua":     figures["ileg_ua"],
        "rout_mohm":   figures["rout_mohm"],
        "overhead_ua": figures["overhead_ua"][0],
        "knee_v":      reference.knee_voltage(volts, amps),
        "sweep_s":     reference.sweep_seconds(folder),
        "ramp":        reference.read_ramp(folder / "supply.dat"),
    }


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------
def deviation(figure: str, model: float, extracted: float) -> float:
    unit, _ = TOLERANCES[figure]
    if unit == "%":
        if extracted == 0:
            raise CompareError(f"{figure} of the extracted block is 0, so no deviation in %")
        return 100 * (model / extracted - 1)
    return model - extracted


def judge(model: dict, extracted: dict) -> list[Row]:
    """One row a figure, leg and temperature of `extracted`, each model figure against it."""
    rows = []
    for temp, expected in extracted.items():
        if temp not in model:
            raise CompareError(f"the model has no run at {temp:g} C")
        for figure, (unit, limit) in TOLERANCES.items():
            if figure not in expected or figure not in model[temp]:
                side = "extracted block" if figure not in expected else "model"
                raise CompareError(f"the {side} has no {figure} at {temp:g} C")
            wanted, found = expected[figure], model[temp][figure]
            if isinstance(wanted, list) != isinstance(found, list):
                raise CompareError(f"{figure} at {temp:g} C: one value against a list of legs")
            if isinstance(wanted, list):
                if len(wanted) != len(found):
                    raise CompareError(f"{figure} at {temp:g} C: {len(found)} legs in the "
                                       f"model, {len(wanted)} extracted")
                pairs = list(enumerate(zip(found, wanted)))
            else:
                pairs = [(None, (found, wanted))]
            for leg, (value, target) in pairs:
                rows.append(Row(temp, figure, leg, value, target,
                                deviation(figure, value, target), unit, limit))
    return rows


def judge_ramp(model: dict, extracted: dict) -> list[Row]:
    """Per temperature of `extracted`, a row for each leg and the supply of the worst deviation
    along the ramp, and one of the 90 % point's VDD."""
    rows = []
    for temp, expected in extracted.items():
        if temp not in model:
            raise CompareError(f"the model has no run at {temp:g} C")
        for side, figures in (("extracted block", expected), ("model", model[temp])):
            if "ramp" not in figures:
                raise CompareError(f"the {side} has no supply ramp at {temp:g} C")
        wanted, found = expected["ramp"], model[temp]["ramp"]
        for curve in reference.CURVES:
            kind, leg = ("supply", None) if curve == "supply" else ("leg", int(curve[3:]))
            ramp_limit = RAMP_TOLERANCES[f"{kind}_ramp_ua"][1]
            on_limit = RAMP_TOLERANCES[f"{kind}_on_v"][1]
            rows.append(worst_along(temp, f"{kind}_ramp_ua", leg, ramp_limit,
                                    found["vdd"], found[curve], wanted["vdd"], wanted[curve]))
            model_on = reference.crossing(found["vdd"], found[curve])
            extracted_on = reference.crossing(wanted["vdd"], wanted[curve])
            rows.append(Row(temp, f"{kind}_on_v", leg, model_on, extracted_on,
                            model_on - extracted_on, "V", on_limit))
    return rows


def worst_along(temp, figure, leg, limit, model_volts, model_amps, volts, amps) -> Row:
    """The extracted point within NEAR of the final current where the model is furthest off,
    in % of the final current; currents in uA."""
    final = amps[-1]
    if not final > 0:
        raise CompareError(f"{figure} at {temp:g} C: the extracted final current is {final:g} A")
    worst = None
    for volt, amp in zip(volts, amps):
        if abs(amp - final) > NEAR * final:
            continue
        value = reference.interpolate(model_volts, model_amps, volt)
        share = 100 * (value - amp) / final
        if worst is None or abs(share) > abs(worst[0]):
            worst = (share, volt, value, amp)
    share, volt, value, amp = worst
    return Row(temp, figure, leg, value * 1e6, amp * 1e6, share, "%", limit, volt)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None) -> int:
    usage = __doc__.strip().split("\n")[0].removeprefix("usage: ")
    parser = argparse.ArgumentParser(prog="compare.py", usage=usage)
    parser.add_argument("--osdi", type=Path, default=OSDI)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("-j", dest="cores", type=int, default=6)
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()

    try:
        extracted = reference.collect(out / "extracted", TEMPS, VDD, arguments.cores)
        model = {temp: run_model(arguments.osdi, temp, out / "model" / f"temp_{temp:g}")
                 for temp in TEMPS}
        rows = judge(model, extracted) + judge_ramp(model, extracted)
    except reference.ReferenceError as error:
        print(f"compare.py: {error}", file=sys.stderr)
        return 1

    for row in rows:
        print(row)
    print("\none sweep of leg 0, 0.1 to 3.0 V in 10 mV steps")
    for temp in TEMPS:
        slow, fast = extracted[temp]["sweep_s"], model[temp]["sweep_s"]
        print(f"{temp:>5g} C  extracted {slow:.4g} s  model {fast:.4g} s  "
              f"ratio {slow / fast:.4g}")
    failed = [row for row in rows if not row.passed]
    print(f"\n{len(rows) - len(failed)} of {len(rows)} figures within their limits")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
