# ----------------------------------------------------------------------------
# __init__.py   pownoise package
# ----------------------------------------------------------------------------
"""Noise-optimal sizing of a resistive TIA input stage on IHP SG13G2."""

__version__ = "0.1.0"
