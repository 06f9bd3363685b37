"""The figures a bench prints, read back from the sign-off's run folders.

    runs = sim("noise", "tt")                  # signoff sim, then one dict a run
    runs = sim("offset", "tt", samples=40)     # one dict a mismatch sample, in sample order

A figure is a line "name = number" of a run's log (the benches' echo and meas
lines). A run whose log is missing or holds no figure, or a line "name = x"
whose x is no number, fails: nothing is read as zero or skipped.
"""

import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CONFIG = os.path.join("signoff", "sar_core.toml")

_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*) = (\S+)\s*$")


class FigureError(RuntimeError):
    """A bench's run that cannot be read."""


def read_figures(path):
    """The figures of one run's log, {name: float}."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such run log")
    out = {}
    with open(path) as f:
        for line in f:
            m = _LINE.match(line)
            if not m:
                continue
            try:
                value = float(m.group(2))
            except ValueError:
                raise FigureError(f"{path}: figure {m.group(1)} is {m.group(2)!r}, not a number") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise FigureError(f"{path}: figure {m.group(1)} is {m.group(2)}")
            out[m.group(1)] = value
    if not out:
        raise FigureError(f"{path}: the run printed no figure")
    return out


def run_logs(bench, corner, samples=None, root=ROOT, log_name="run.log"):
    """The run logs that signoff sim leaves for a bench at a corner (a deck's
    run.log; a command bench's is command.log)."""
    base = os.path.join(root, "build", "signoff", "sar_core.sim." + bench, "spec", bench)
    if not samples:
        return [os.path.join(base, corner, log_name)]
    return [os.path.join(base, f"{corner}_sample_{k}", log_name) for k in range(1, samples + 1)]


def sim(bench, corner, schematic=False, samples=None, root=ROOT, log_name="run.log", rows_may_miss=False):
    """Run a bench with signoff sim and return the figures of each run.
    signoff sim exits 1 where a row is missed; with rows_may_miss (a fault's
    run, which must miss) that exit is taken where every line it prints of
    a row says met or missed, and the logs are read as always."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples or 0)]
    if schematic:
        cmd.append("--schematic")
    done = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    rows = re.findall(r"^row \S+, (\w+)", done.stdout, re.M)
    missed_only = done.returncode == 1 and "missed" in rows and set(rows) <= {"met", "missed"}
    if done.returncode != 0 and not (rows_may_miss and missed_only):
        raise FigureError(f"{' '.join(cmd)} failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return [read_figures(p) for p in run_logs(bench, corner, samples, root, log_name)]


def commit_name(root=ROOT, generated=()):
    """The commit a generated document names: the short hash of HEAD, with
    "(with uncommitted changes)" where tracked files differ from it, other
    than the files in generated (paths from the root: the outputs of the same
    make target, which an earlier step of it may have rewritten). Fails
    where git cannot name it."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=root)
    if done.returncode != 0 or not done.stdout.strip():
        raise FigureError("git rev-parse failed: the run cannot be named")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                           text=True, cwd=root)
    if dirty.returncode != 0:
        raise FigureError("git status failed: the run cannot be named")
    changed = [line[3:] for line in dirty.stdout.splitlines() if line.strip()]
    inputs = [path for path in changed if path not in generated]
    return done.stdout.strip() + (" (with uncommitted changes)" if inputs else "")


def write_doc(folder, name, text):
    """Write a generated document into doc/ and echo it."""
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)
    print(text, end="")
