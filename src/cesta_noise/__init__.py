# ========================================================================
# __init__.py  cesta-noise package
# ========================================================================
"""Device sizing of biopotential front ends from their noise budget."""

__version__ = "0.1.0"
