"""Shared set-up of the tests: the project's root on sys.path. The drawing
tests need the kit's SG13_dev PCells under $PDK_ROOT, which must be set."""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
