# ----------------------------------------------------------------------------------------------
# __init__.py  the layout primitives
# ----------------------------------------------------------------------------------------------
from .device import Device
from .guard_ring import GuardRing
from .mirror_array import MirrorArray
from .res_array import ResArray
from .stacked_pair import StackedPair

__all__ = ["StackedPair", "Device", "MirrorArray", "ResArray", "GuardRing"]
