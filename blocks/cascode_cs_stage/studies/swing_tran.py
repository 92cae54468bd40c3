# ----------------------------------------------------------------------------------------------
# swing_tran.py  swing ends of cascode_cs_stage by a small sine
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_cs_stage/studies/swing_tran.py

Runs the swing bench on the schematic at tt, 27 C, 3.3 V, takes the two ends of its range
(out_left and out_right of its log), and runs swing_tran.sp with OUT at each, where the
gain should be 100 V/V.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from nipstack.bench import guard

ROOT = Path(__file__).resolve().parents[3]
CONFIG = "signoff/cascode_cs_stage.toml"
CONDITIONS = ["--schematic", "--corner", "tt", "--at", "temp=27", "--at", "vdd=3.3"]
POINT = "tt_temp_27.0_vdd_3.3"
MEASURE = re.compile(r"^(out_left|out_right)\s*=\s*(\S+)", re.M)


def sim(bench: str, out: str, *extra: str) -> Path:
    subprocess.run(["signoff", "sim", CONFIG, bench, *CONDITIONS, *extra, "-j", "2",
                    "--out", out], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return ROOT / out / "spec" / bench


def main() -> int:
    swing = sim("swing", "build/study/swing")
    ends = {name: float(value) for name, value in
            MEASURE.findall((swing / POINT / "run.log").read_text())}
    width = dict(guard.read_printed(swing / POINT / "post.log"))["swing_v"]
    levels = ",".join(f"{ends[name]:.5f}" for name in ("out_left", "out_right"))
    runs = sim("swing_tran", "build/study/swing_tran", "--at", f"target_out={levels}")

    print(f"swing bench: {width:.4f} V, from {ends['out_right']:.4f} to {ends['out_left']:.4f} V")
    print(f"{'OUT (V)':>9} {'gain (V/V)':>11}")
    for log in sorted(runs.glob("*/post.log")):
        figures = dict(guard.read_printed(log))
        print(f"{figures['out_v']:>9.4f} {figures['gain_tran']:>11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
