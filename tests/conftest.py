"""Shared set-up of the tests: the project's root on sys.path, and the run of
a small deck on the kit's models. The drawing tests need the kit's SG13_dev
PCells under $PDK_ROOT, which must be set."""

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def run_kit_deck(tmp_path, case):
    """Run the deck tests/cases/CASE with the kit's ngspice models (MODELS in
    it) and PSP devices, in tmp_path; its stdout. PDK_ROOT must be set."""
    import subprocess
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AssertionError("PDK_ROOT is not set: the kit's models cannot be read")
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice")
    deck = open(os.path.join(ROOT, "tests", "cases", case)).read()
    (tmp_path / "d.sp").write_text(deck.replace("MODELS", os.path.join(lib, "models")))
    osdi = os.path.join(lib, "osdi")
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {os.path.join(osdi, f)}\n"
                                                 for f in ("psp103.osdi", "psp103_nqs.osdi")))
    done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr[-2000:]
