# ---------------------------------------------------------------------------
# layout_picture.py  PNG of a block's GDS, drawn by KLayout
# ---------------------------------------------------------------------------
"""usage: python3 doc/layout_picture.py [--draft] NAME   (reads build/NAME/NAME.gds, writes doc/img/NAME_layout.png)"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
WIDTH = 1400

# GDS layer/datatype, fill colour, shown in this order
LAYERS = [
    ((64, 20), 0xd0e8ff, "nwell"),
    ((65, 20), 0x60c060, "diff"),
    ((65, 44), 0x208020, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x9060c0, "li"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff9030, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
]


def commit() -> str:
    """HEAD, refused while the sources that draw the block differ from it."""
    changed = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "nipstack"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if changed:
        raise SystemExit(f"the layout's sources differ from HEAD:\n{changed}")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def main(argv: list[str]) -> int:
    draft = "--draft" in argv
    argv = [a for a in argv if a != "--draft"]
    if len(argv) != 1:
        raise SystemExit(__doc__)
    name = argv[0]
    gds = ROOT / "build" / name / f"{name}.gds"
    if not gds.is_file():
        raise SystemExit(f"no {gds}: run `make` first")
    # a draft is for looking while the sources change, and is never committed
    at = "a working tree (draft)" if draft else commit()

    # view with the drawing layers only
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, label in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if label in ("nwell", "diff", "tap", "poly") else 5
        props.name = label
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    out = (Path("/tmp") if draft else ROOT / "doc" / "img") / f"{name}_layout.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, height)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um, from "
          f"build/{name}/{name}.gds at commit {at}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
