# ----------------------------------------------------------------------------------------------
# __init__.py  the layout primitives
# ----------------------------------------------------------------------------------------------
from .device import Device
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .mirror_array import MirrorArray
from .res_array import ResArray
from .stacked_pair import StackedPair

__all__ = ["StackedPair", "Device", "MirrorArray", "DiffPair", "ResArray", "GuardRing"]
