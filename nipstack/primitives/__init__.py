"""The layout primitives: one module each, each with its SPICE template in nipstack/templates/."""
from .guard_ring import GuardRing
from .stacked_pair import StackedPair

__all__ = ["StackedPair", "GuardRing"]
