# ----------------------------------------------------------------------------------------------
# wire.py  cascode_cs_stage with its input cascode replaced by a wire
# ----------------------------------------------------------------------------------------------
"""usage: build/venv/bin/python blocks/cascode_cs_stage/studies/wire.py

The reference's comparison (Cascode circuits, section 2.3) for this stage. A copy of the built
netlist in build/study/wire/ loses the input stack's M2, its drain and source joined, and keeps
every bias part; the hand and ac benches run on it and on the product at tt, 27 C, 3.3 V.
The copy is a study alone, never the product.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import hand_check  # noqa: E402
from nipstack import analysis  # noqa: E402

ROOT = hand_check.ROOT
BUILT = ROOT / "build/cascode_cs_stage/cascode_cs_stage.spice"
WIRE = "build/study/wire"
STACK = "nip_stack_n_w20_l1_lc4"
FREQUENCY = 1e6            # Hz, where the ac bench reads C_in


def wire_netlist(text: str) -> str:
    """The netlist with the input stack's cascode removed and its middle node on D."""
    lines, inside, removed = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", STACK]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words[:1] == ["XM2"]:
            removed += 1
            continue
        elif inside and words[:1] == ["XM1"]:
            line = " ".join(["XM1", "D", *words[2:]])
        lines.append(line)
    if removed != 1:
        raise ValueError(f"{BUILT}: {removed} cascodes in {STACK}, not one")
    return "\n".join(lines) + "\n"


def common_source(hand: dict[str, float], ac: dict[str, float]) -> list[hand_check.Row]:
    """Gain, C_in and the input pole of the wired stage by the reference's forms, A(0), and
    with the Miller gain at the frequency read, A(f), since OUT's own pole with 1 pF lies
    near 80 kHz and has taken most of the gain by 1 MHz."""
    m1 = hand_check.device(hand, "m1", "hand")
    rout_p = hand_check.load_rout(hand, "hand")
    gain = analysis.cs_gain(m1["gm"], 1 / m1["gds"], rout_p)
    cin = analysis.input_cap(m1["cgs"], m1["cgd"], gain)
    output_pole = analysis.pole_hz(gain / m1["gm"],
                                   hand_check.CLOAD + hand["cout_ff"] * 1e-15)
    def cin_at(frequency):
        return analysis.input_cap(m1["cgs"], m1["cgd"],
                                  gain / (1 + (frequency / output_pole) ** 2))

    pole = hand["input_pole_mhz"] * 1e6
    return [
        hand_check.Row("gain", "dB", 20 * math.log10(gain), ac["gain_db"]),
        hand_check.Row("cin, A(0)", "fF", cin * 1e15, ac["cin_ff"]),
        hand_check.Row("cin, A(1MHz)", "fF", cin_at(FREQUENCY) * 1e15, ac["cin_ff"]),
        hand_check.Row("pole, A(0)", "MHz", analysis.pole_hz(hand_check.RSOURCE, cin) / 1e6,
                       hand["input_pole_mhz"]),
        hand_check.Row("pole, A(f)", "MHz",
                       analysis.pole_hz(hand_check.RSOURCE, cin_at(pole)) / 1e6,
                       hand["input_pole_mhz"]),
    ]


def main() -> int:
    folder = ROOT / WIRE
    folder.mkdir(parents=True, exist_ok=True)
    (folder / BUILT.name).write_text(wire_netlist(BUILT.read_text()))

    # cascode is a parameter of the hand deck alone, and signoff refuses it for ac
    cascode = hand_check.run_benches("build/study/hand_check")
    wire_hand = hand_check.run_benches(f"{WIRE}/hand", ("hand",), "-D", f"built={WIRE}",
                                       "--at", "cascode=0")
    wire_ac = hand_check.run_benches(f"{WIRE}/ac", ("ac",), "-D", f"built={WIRE}")
    logs = {}
    for name, hand, ac in (("cascode", cascode, cascode), ("wire", wire_hand, wire_ac)):
        logs[name] = hand_check.read_logs(hand_check.post_log(hand, "hand"),
                                          hand_check.post_log(ac, "ac"))

    for name, rows in (("cascode", hand_check.compare(*logs["cascode"])),
                       ("wire", common_source(*logs["wire"]))):
        print(f"{name}, in_v {logs[name][0]['in_v']:.4f} V")
        print(hand_check.table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
