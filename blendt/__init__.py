# ============================================================================
# __init__.py    Blendt simulation and measurement package
# ============================================================================
"""Blendt PLL: shared simulation runner (ngspice) and measurement library (measure)."""
