"""Matched layout primitives for IHP SG13G2 and the clock blocks built from them."""

__version__ = "0.1.0"
