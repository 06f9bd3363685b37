"""The functional run of sar_control: iverilog + vvp of
sar/logic/sar_control_tb.v (every code 0 .. 1023) on a design file, with the
kit's sg13g2_stdcell Verilog models and typical delays from the kit's liberty
(sar/logic/typical_sdf.py, annotated with $sdf_annotate).

    python3 -m sar.logic.testbench sar/logic/sar_control.v

Prints the bench's FAIL lines and its counts; exits non-zero on any failure,
on a missing tool or file, on a compile error or SDF trouble, or when the
bench ends without its counts line.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

from sar.logic import spice, typical_sdf

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "sar_control_tb.v")
TOP = "sar_control"
SDF_NAME = "sar_control.sdf"          # the name the bench annotates
COUNTS = re.compile(r"^conversions = (\d+), codes_right = (\d+), failures = (\d+), "
                    r"valid_pulses = (\d+), clkc_pulses = (\d+)$", re.M)
TIMES = re.compile(r"^settle_wait_min_ns = ([\d.]+), settle_wait_max_ns = ([\d.]+), "
                   r"tenth_valid_max_ns = ([\d.]+)$", re.M)
# iverilog's notes on the kit's specify blocks, which it reads only in part
KNOWN_NOISE = ("sorry: ifnone with an edge-sensitive path is not supported",
               "warning: Timing checks are not supported")


class BenchError(Exception):
    """The bench could not run or gave no verdict (never a pass)."""


def kit_verilog():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's Verilog models cannot be read")
    lib = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    files = [os.path.join(lib, "sg13g2_stdcell.v"), os.path.join(lib, "sg13g2_udp.v")]
    for f in files:
        if not os.path.isfile(f):
            raise BenchError(f"the kit's file {f} is missing")
    return files


def run(design, workdir):
    """Run the bench on design in workdir; returns {"counts": {..}, "fails": [..], "log": text}."""
    if not os.path.isfile(design):
        raise BenchError(f"no such design file: {design}")
    tools = {t: shutil.which(t) for t in ("iverilog", "vvp")}
    for t, path in tools.items():
        if path is None:
            raise BenchError(f"{t} is not on PATH")
    models = kit_verilog()
    try:
        kit = spice.kit_files()
        cells = spice.kit_subckts(kit["spice"])
        _, instances = spice.netlist(spice.yosys_module(design, TOP, kit["liberty"]), cells)
        sdf = typical_sdf.sdf_text(TOP, instances, cells, kit["liberty"],
                                   "sar/logic/typical_sdf.py from the kit's typ liberty")
    except spice.NetlistError as e:
        raise BenchError(f"typical delays of {design}: {e}")
    with open(os.path.join(workdir, SDF_NAME), "w") as f:
        f.write(sdf)
    vvp_file = os.path.join(workdir, "sar_control_tb.vvp")
    done = subprocess.run([tools["iverilog"], "-g2012", "-gspecify", "-o", vvp_file,
                           BENCH, os.path.abspath(design)] + models,
                          capture_output=True, text=True, cwd=workdir)
    said = [l for l in (done.stdout + done.stderr).splitlines()
            if l.strip() and not any(n in l for n in KNOWN_NOISE)]
    if done.returncode != 0 or not os.path.isfile(vvp_file):
        raise BenchError(f"iverilog failed (exit {done.returncode}): " + " | ".join(said[-3:]))
    done = subprocess.run([tools["vvp"], "-n", vvp_file], capture_output=True, text=True,
                          cwd=workdir, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"vvp failed (exit {done.returncode}): {log[-500:]}")
    sdf_trouble = [l for l in log.splitlines() if "SDF" in l and ("ERROR" in l or "WARNING" in l)]
    if sdf_trouble:
        raise BenchError(f"the typical delays were not all annotated: {sdf_trouble[0]}")
    m = COUNTS.search(log)
    if not m:
        raise BenchError("the bench ended without its counts line: " + log[-500:])
    t = TIMES.search(log)
    if not t:
        raise BenchError("the bench ended without its timing line: " + log[-500:])
    keys = ("conversions", "codes_right", "failures", "valid_pulses", "clkc_pulses")
    return {"counts": dict(zip(keys, map(int, m.groups()))),
            "times_ns": dict(zip(("settle_wait_min", "settle_wait_max", "tenth_valid_max"),
                                 map(float, t.groups()))),
            "fails": [l for l in log.splitlines() if l.startswith("FAIL")],
            "log": log}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("design", nargs="?", default=os.path.join(HERE, "sar_control.v"))
    args = ap.parse_args(argv)
    with tempfile.TemporaryDirectory() as tmp:
        try:
            got = run(args.design, tmp)
        except BenchError as e:
            print(f"sar.logic.testbench: {e}", file=sys.stderr)
            return 2
    for line in got["fails"]:
        print(line)
    print(", ".join(f"{k}_ns = {v}" for k, v in got["times_ns"].items()))
    c = got["counts"]
    print(", ".join(f"{k} = {v}" for k, v in c.items()))
    ok = c["failures"] == 0 and not got["fails"] and c["codes_right"] == c["conversions"] == 1024
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
