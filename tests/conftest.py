"""Shared set-up of the tests: the project's root on sys.path, and the kit's
PDK_ROOT (the drawing tests need the kit's SG13_dev PCells)."""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
