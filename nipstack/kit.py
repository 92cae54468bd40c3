# ----------------------------------------------------------------------------------------------
# kit.py  model bins of the thick-oxide devices
# ----------------------------------------------------------------------------------------------
"""The largest length and width each device's model bins cover, read from the kit's models."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from decimal import Decimal
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
MODELS = Path("libs.tech/combined/continuous/models_fet.spice")

# SPICE scale suffixes
SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
          "n": "1e-9", "p": "1e-12", "f": "1e-15"}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
BOUND = re.compile(r"(?<![\w.])(lmax|wmax)\s*=\s*(\S+)", re.I)
INLINE_COMMENT = re.compile(r"(;|\s\$).*$")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bins:
    """Bounds over every bin of one device's subcircuit, in nm."""
    device: str
    source: Path
    count: int
    lmax: Decimal
    wmax: Decimal

    @property
    def lmax_um(self) -> str:
        return um_text(self.lmax)

    @property
    def wmax_um(self) -> str:
        return um_text(self.wmax)


def um_text(value_nm: Decimal) -> str:
    return format((value_nm / 1000).normalize(), "f")


def kit_file(relative: Path | str, what: str, kit: str = KIT) -> Path:
    """$PDK_ROOT/kit/relative, which must be a file; `what` names it in the errors."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set: the {what} is $PDK_ROOT/{kit}/{relative}")
    path = Path(root) / kit / relative
    if not path.is_file():
        raise KitError(f"no {what} for kit {kit!r} at {path}")
    return path


def models_file(kit: str = KIT) -> Path:
    return kit_file(MODELS, "model file", kit)


def bins(device: str, kit: str = KIT) -> Bins:
    """Bounds of device from the kit's models under $PDK_ROOT."""
    return read_bins(models_file(kit), device)


@lru_cache(maxsize=None)
def read_bins(path: Path, device: str) -> Bins:
    """Largest lmax and wmax over the .model bins inside `.subckt device` of path."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no model file {path}")
    statements = logical_lines(path)

    # the device's subcircuit
    starts = [i for i, (_, text) in enumerate(statements)
              if text.lower().split()[:2] == [".subckt", device.lower()]]
    if not starts:
        raise KitError(f"no subckt {device} in {path}")
    if len(starts) > 1:
        lines = ", ".join(str(statements[i][0]) for i in starts)
        raise KitError(f"subckt {device} is defined more than once in {path} (lines {lines})")
    first = starts[0] + 1
    last = next((i for i in range(first, len(statements))
                 if statements[i][1].lower().startswith(".ends")), None)
    if last is None:
        raise KitError(f"subckt {device} at line {statements[starts[0]][0]} of {path} "
                       f"has no .ends")

    # bounds of each bin
    lmax, wmax, count = None, None, 0
    for line, text in statements[first:last]:
        if not text.lower().startswith(".model"):
            continue
        found = {key.lower(): value for key, value in BOUND.findall(text)}
        for key in ("lmax", "wmax"):
            if key not in found:
                raise KitError(f"model bin at line {line} of {path} ({device}) has no {key}")
        bin_l = metres_to_nm(found["lmax"], "lmax", line, path)
        bin_w = metres_to_nm(found["wmax"], "wmax", line, path)
        lmax = bin_l if lmax is None else max(lmax, bin_l)
        wmax = bin_w if wmax is None else max(wmax, bin_w)
        count += 1
    if count == 0:
        raise KitError(f"subckt {device} in {path} holds no model bins (.model with lmax, wmax)")
    return Bins(device, path, count, lmax, wmax)


def logical_lines(path: Path) -> list[tuple[int, str]]:
    """(first line number, text) of each statement, continuation lines joined, comments dropped."""
    out: list[tuple[int, str]] = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for number, raw in enumerate(handle, start=1):
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            text = INLINE_COMMENT.sub("", text).strip()
            if text.startswith("+"):
                if not out:
                    raise KitError(f"continuation line {number} of {path} follows no statement")
                out[-1] = (out[-1][0], out[-1][1] + " " + text[1:])
            elif text:
                out.append((number, text))
    return out


def metres_to_nm(text: str, key: str, line: int, path: Path) -> Decimal:
    match = NUMBER.fullmatch(text)
    if match is None:
        raise KitError(f"{key} = {text} at line {line} of {path} is not a number")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= Decimal(SCALES[match.group(2).lower()])
    if value <= 0:
        raise KitError(f"{key} = {text} at line {line} of {path} is not a positive size")
    return value * Decimal("1e9")
