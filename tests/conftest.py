# ============================================================================
# conftest.py    Import path for the tests
# ============================================================================
"""Lets the tests import blendt when pytest runs as `pytest` as well as `python3 -m pytest`."""
import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parents[1])
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
