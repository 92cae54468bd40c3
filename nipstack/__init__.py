# ----------------------------------------------------------------------------------------------
# __init__.py  the nipstack package
# ----------------------------------------------------------------------------------------------
"""nipstack: layout primitives for the sky130 thick-oxide devices, built around the cascode."""
__version__ = "0.1.0"
