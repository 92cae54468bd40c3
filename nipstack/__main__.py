# ----------------------------------------------------------------------------------------------
# __main__.py  python -m nipstack build NAME
# ----------------------------------------------------------------------------------------------
"""python -m nipstack build NAME: build blocks/NAME/design.py into build/NAME/.

A block whose top cell bears its name (build/NAME/NAME.gds) gets a LEF too, NAME.lef beside the
GDS and a copy in build/lef/.
"""
from __future__ import annotations

import argparse
import importlib.util
import shutil
import sys
from pathlib import Path

from . import magic


def load_design(name: str, root: Path):
    path = root / "blocks" / name / "design.py"
    if not path.is_file():
        raise SystemExit(f"no block {name}: {path} does not exist")
    spec = importlib.util.spec_from_file_location(f"nipstack_block_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    # dataclasses look their module up in sys.modules
    sys.modules[spec.name] = mod
    spec.loader.exec_module(mod)
    return mod


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nipstack")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="build a block's layouts and netlists into build/NAME/")
    b.add_argument("name")
    b.add_argument("--root", default=".", help="the project's root")
    b.add_argument("--out", default=None, help="output folder (default build/NAME)")
    args = ap.parse_args(argv)
    root = Path(args.root).resolve()
    mod = load_design(args.name, root)
    out = Path(args.out) if args.out else root / "build" / args.name

    # A study build (--out) leaves build/lef alone.
    shared = None if args.out else root / "build" / "lef" / f"{args.name}.lef"
    if shared:
        shared.unlink(missing_ok=True)

    mod.build(out)

    # LEF of the top cell
    if (out / f"{args.name}.gds").is_file():
        lef = magic.write_lef(args.name, out)
        if shared:
            shared.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(lef, shared)
    return 0


if __name__ == "__main__":
    sys.exit(main())
