"""The kit's antenna rules on the drawn GDS of every listed cell.

The sign-off's drc runs the kit's DRC with antennas aside, so no other step
runs the kit's antenna deck (rule_decks/antenna.drc, rules Ant.a to Ant.i):
finding R2 of the design review. This runs the kit's own runner, run_drc.py
--antenna_only, on each cell and reads the markers of its report.

    python3 -m ouray_tiles.antenna [--gds-dir DIR] [--run-dir DIR] [-j N] [CELL ...]

checks DIR/CELL.gds (DIR is $OURAY_BUILD/gds, build/gds by default) of every
cell of signoff/sar_core.toml that has a layout (or of the cells named), each
in its own folder RUN_DIR/CELL (RUN_DIR is $OURAY_BUILD/antenna, build/antenna
by default), N cells at once (4 by default); prints one line a cell, a line a
marker under a failing cell, then a markdown table of all cells, and exits 1
when any cell fails or cannot be checked, 2 on a bad command line. Method:
doc/cells.md, "Antenna rules (finding R2)".
"""

import os
import shutil
import signal
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import klayout.db as db  # also binds the geometry types that klayout.rdb returns
import klayout.rdb as rdb

from ouray_tiles import tech
from ouray_tiles.layout_check import LayoutCheckError, flat_regions, gds_arguments, listed_cells, read_gds

# the kit's DRC runner, under $PDK_ROOT
RUNNER = os.path.join(tech.KIT, "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# the categories that rule_decks/antenna.drc writes: a report lacking one did
# not run that rule
ANTENNA_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
ANTENNA_VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{r}_{m}" for m in ANTENNA_METALS for r in ("b", "e")]
         + [f"Ant.{r}_{v}" for v in ANTENNA_VIAS for r in ("d", "f")]
         + ["Ant.g", "Ant.h", "Ant.i"])

TIMEOUT_S = 600          # a run still going after this fails
JOBS = 4
# the runner's output quoted under a run that could not check: its first
# error lines and its last lines
LOG_ERROR_LINES = 4
LOG_TAIL_LINES = 4


class AntennaError(RuntimeError):
    """An antenna check that cannot run: no kit runner, a missing GDS, a runner
    that failed or timed out, a report missing, garbled or short of a rule."""


@dataclass
class Marker:
    cell: str           # the report's cell of the marker (the checked cell, or a cell below it)
    rule: str
    place: str          # bbox of the marker's shapes, um, in that cell's frame
    in_top: list = field(default_factory=list)   # the same in the checked cell's frame, a place a placement


@dataclass
class Result:
    cell: str
    run_dir: str
    rules: list = field(default_factory=list)
    markers: list = field(default_factory=list)
    gates: int = 0      # MOS gates in the cell: with none, the rules have nothing to judge
    error: str = ""     # why the check could not run; "" when it ran
    log_tail: list = field(default_factory=list)    # the runner's last lines, where it could not

    @property
    def passed(self):
        return not self.error and not self.markers


# running the kit's deck

def runner_path():
    """The kit's run_drc.py under $PDK_ROOT; AntennaError where there is none."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set: the kit's DRC runner cannot be found")
    path = os.path.join(root, RUNNER)
    if not os.path.isfile(path):
        raise AntennaError(f"the kit's DRC runner $PDK_ROOT/{RUNNER} does not exist")
    return path


def report_path(run_dir, cell):
    """Where run_drc.py writes the antenna report of DIR/CELL.gds, top cell CELL."""
    return os.path.join(run_dir, f"{cell}_{cell}_antenna.lyrdb")


def log_tail(log):
    """The runner's error lines (KLayout's own 'ERROR:' lines, which name the
    cause) and its last lines, or why there are none."""
    try:
        with open(log, errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        return [f"(no runner output: {e})"]
    errors = [t for t in lines if t.startswith("ERROR")][:LOG_ERROR_LINES]
    tail = [t for t in lines[-LOG_TAIL_LINES:] if t not in errors]
    return errors + (["..."] if errors and tail else []) + tail or ["(the runner printed nothing)"]


def run_antenna_deck(gds, cell, run_dir, timeout_s=TIMEOUT_S):
    """Run the kit's runner with --antenna_only on gds in run_dir (emptied
    first), one thread; its exit status. Its stdout and stderr go to
    run_dir/runner.log. KLAYOUT_PATH and KLAYOUT_HOME name an empty folder, so
    that nothing of the caller's KLayout set-up (the kit's PCell library among
    it) loads and the PCells are read as the GDS stores them, not redrawn by
    the kit; the runner's klayout -b runs no implicit macro (-rx) either."""
    runner = runner_path()
    empty_folder(run_dir)
    home = os.path.join(run_dir, "klayout_home")
    os.makedirs(home)
    env = dict(os.environ, KLAYOUT_PATH=home, KLAYOUT_HOME=home)
    # --density_thr sets the deck's $threads
    cmd = [sys.executable, runner, f"--path={os.path.abspath(gds)}", f"--topcell={cell}", "--antenna_only",
           f"--run_dir={os.path.abspath(run_dir)}", "--density_thr=1"]
    with open(os.path.join(run_dir, "runner.log"), "w") as log:
        proc = subprocess.Popen(cmd, cwd=run_dir, env=env, stdout=log, stderr=subprocess.STDOUT,
                                start_new_session=True)
        try:
            return proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            # the runner's klayout -b is a child of its own: end the whole group
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise AntennaError(f"the kit's antenna run did not end in {timeout_s} s") from None


# reading its report

def _categories(categories):
    """Every category of the report, sub-categories too."""
    for cat in categories:
        yield cat
        yield from _categories(cat.each_sub_category())


def _value_box(value):
    """The bbox (um) of a marker's shape, or None for a value with no shape (a ratio)."""
    for test, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge", "edge"),
                      ("is_edge_pair", "edge_pair"), ("is_path", "path"), ("is_text", "text")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def _um_box(box):
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def _top_boxes(report, cell, box):
    """box (in cell's frame) in the frame of the report's top cell, once a
    placement of cell, by the report's references up to the top."""
    refs = list(cell.each_reference())
    if not refs:
        return [box]
    out = []
    for ref in refs:
        out += _top_boxes(report, report.cell_by_id(ref.parent_cell_id), box.transformed(ref.trans))
    return out


def read_marker(report, item, rule):
    """A marker of the report: its rule, cell and place."""
    box = None
    for value in item.each_value():
        b = _value_box(value)
        if b is not None:
            box = b if box is None else box + b
    cell = report.cell_by_id(item.cell_id())
    name = cell.name() if cell is not None else "?"
    if box is None:
        return Marker(name, rule, "no shape in the report")
    if cell is None or name == report.top_cell_name:
        return Marker(name, rule, _um_box(box))
    return Marker(name, rule, _um_box(box), [_um_box(b) for b in _top_boxes(report, cell, box)])


def read_report(path, cell):
    """(rules in the report, markers) of the runner's antenna report; AntennaError
    where it is missing, cannot be read, is for another cell or lacks a rule of RULES."""
    if not os.path.isfile(path):
        raise AntennaError(f"the runner wrote no report {os.path.basename(path)}")
    report = rdb.ReportDatabase("")
    try:
        report.load(path)
    except RuntimeError as e:
        raise AntennaError(f"the report {os.path.basename(path)} cannot be read: {e}") from None
    if report.top_cell_name != cell:
        raise AntennaError(f"the report {os.path.basename(path)} is for top cell {report.top_cell_name!r}")
    names = {cat.rdb_id(): cat.name() for cat in _categories(report.each_category())}
    missing = [r for r in RULES if r not in names.values()]
    if missing:
        raise AntennaError(f"the report {os.path.basename(path)} has no category {', '.join(missing)}: "
                           f"the deck did not run {'that rule' if len(missing) == 1 else 'those rules'}")
    markers = [read_marker(report, item, names.get(item.category_id(), "?")) for item in report.each_item()]
    return sorted(names.values()), markers


def count_gates(gds, cell):
    """MOS gates in the cell, as the deck takes them: GatPoly over Activ,
    merged, read by the layout check's own reader."""
    try:
        layout, top = read_gds(gds, cell)
        # the regions read the layout's shapes when used: keep it alive till then
        R = flat_regions(layout, top)
        return (R["GatPoly"] & R["Activ"]).merged().count()
    except LayoutCheckError as e:
        raise AntennaError(f"its gates cannot be counted: {e}") from None


def empty_folder(path):
    """Remove path and all it holds, so that no report of an earlier run is read."""
    if os.path.lexists(path):
        shutil.rmtree(path)


def check_cell(gds_dir, cell, run_root, timeout_s=TIMEOUT_S):
    """The antenna check of gds_dir/CELL.gds, run in run_root/CELL."""
    run_dir = os.path.join(run_root, cell)
    result = Result(cell, run_dir)
    gds = os.path.join(gds_dir, cell + ".gds")
    empty_folder(run_dir)
    try:
        if not os.path.isfile(gds):
            raise AntennaError(f"{gds} does not exist (build it first)")
        status = run_antenna_deck(gds, cell, run_dir, timeout_s)
        try:
            result.rules, result.markers = read_report(report_path(run_dir, cell), cell)
        except AntennaError as e:
            raise AntennaError(f"{e} (runner exit status {status})") from None
        if status != 0 and not result.markers:
            raise AntennaError(f"the runner exited with status {status} and no marker in its report")
        result.gates = count_gates(gds, cell)
    except AntennaError as e:
        result.error = f"cell {cell}: {e}"
        result.rules, result.markers = [], []
        if os.path.isdir(run_dir):
            result.log_tail = log_tail(os.path.join(run_dir, "runner.log"))
    return result


def check_cells(gds_dir, cells, run_root, jobs=JOBS, timeout_s=TIMEOUT_S):
    """{cell: Result} of the antenna check of every cell, at most jobs runs at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(check_cell, gds_dir, cell, run_root, timeout_s) for cell in cells}
    out = {}
    for cell, future in futures.items():
        try:
            out[cell] = future.result()
        except Exception as e:  # a crash of the check itself is a check that cannot run
            out[cell] = Result(cell, os.path.join(run_root, cell),
                               error=f"cell {cell}: the check crashed: {type(e).__name__}: {e}")
    return out


# output

def _rule_counts(markers):
    counts = {}
    for m in markers:
        counts[m.rule] = counts.get(m.rule, 0) + 1
    return ", ".join(f"{r} x {n}" for r, n in sorted(counts.items()))


def cell_lines(result):
    """The cell's line and, under it, a line a marker or the runner's last lines."""
    run = f"(run {result.run_dir})" if os.path.isdir(result.run_dir) else "(not run)"
    if result.error:
        lines = [f"antenna {result.cell}: FAIL: cannot run: {result.error} {run}"]
        lines += [f"  | {t}" for t in result.log_tail]
        return lines
    if not result.markers:
        return [f"antenna {result.cell}: pass: {len(result.rules)} rules, no marker; {gates_text(result.gates)} {run}"]
    lines = [f"antenna {result.cell}: FAIL: {len(result.markers)} markers in {len(result.rules)} rules "
             f"({_rule_counts(result.markers)}) {run}"]
    lines += [f"  {marker_line(result.cell, m)}" for m in result.markers]
    return lines


def gates_text(gates):
    if not gates:
        return "no MOS gate (no net for the rules to judge)"
    return f"{gates} MOS gate{'s' if gates > 1 else ''}"


def marker_line(top, m):
    """A marker as a line: cell, rule, place; for a marker in a cell below the
    checked one, its place in the checked cell too (the first placement)."""
    line = f"cell {m.cell}: {m.rule} at {m.place}"
    if m.in_top:
        more = f" (and {len(m.in_top) - 1} more placements)" if len(m.in_top) > 1 else ""
        line += f", in {top} at {m.in_top[0]}{more}"
    return line


def table(results):
    """The markdown table of all cells (doc/cells.md)."""
    rows = ["| cell | result | rules run | markers |", "|---|---|---|---|"]
    for r in results:
        if r.error:
            rows.append(f"| {r.cell} | **cannot run** | not run | not read |")
        elif r.markers:
            rows.append(f"| {r.cell} | **FAIL** | {len(r.rules)} | {len(r.markers)} ({_rule_counts(r.markers)}) |")
        else:
            rows.append(f"| {r.cell} | pass{'' if r.gates else ' (no MOS gate)'} | {len(r.rules)} | none |")
    return "\n".join(rows)


# command line

def parse_arguments(argv):
    """(gds_dir, run_dir, jobs, cells) of the command line; None, after saying
    why on stderr, for a line that is not one."""
    argv = list(argv)
    run_dir = os.path.join(os.environ.get("OURAY_BUILD", "build"), "antenna")
    jobs = JOBS
    for opt in ("--run-dir", "-j"):
        if opt not in argv:
            continue
        i = argv.index(opt)
        if i + 1 >= len(argv):
            print(f"antenna: {opt} needs {'a folder' if opt == '--run-dir' else 'a number'}", file=sys.stderr)
            return None
        value = argv[i + 1]
        del argv[i:i + 2]
        if opt == "--run-dir":
            run_dir = value
        elif value.isdigit() and int(value) >= 1:
            jobs = int(value)
        else:
            print(f"antenna: -j needs a whole number of runs, at least 1 (not {value!r})", file=sys.stderr)
            return None
    parsed = gds_arguments(argv, "antenna")
    if parsed is None:
        return None
    gds_dir, cells = parsed
    return gds_dir, run_dir, jobs, list(dict.fromkeys(cells))


def main(argv=None):
    parsed = parse_arguments(sys.argv[1:] if argv is None else argv)
    if parsed is None:
        return 2
    gds_dir, run_root, jobs, cells = parsed
    try:
        cells = cells or listed_cells()
    except tech.KitError as e:
        print(f"antenna: FAIL: {e}")
        return 1
    if not cells:
        print("antenna: FAIL: no cells to check")
        return 1
    results = list(check_cells(gds_dir, cells, run_root, jobs).values())
    for result in results:
        print("\n".join(cell_lines(result)))
    print("antenna: the kit's antenna rules (rule_decks/antenna.drc) on each cell:")
    print(table(results))
    failed = sum(not r.passed for r in results)
    print(f"antenna: {len(results)} cells checked, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
