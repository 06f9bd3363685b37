"""Area of every cell listed in the sign-off, beside its bare devices or its parts.

    python3 scripts/area_report.py      (from the project's root; writes build/area/cells.txt)

For each cell of signoff/sar_core.toml that has devices of its own: the
array compiler's area of the cell (its drawn bounding box, placed alone),
and the area of the same devices as bare kit PCells in one row, placed by
the compiler with abutting bounding boxes: no guard rings, no wiring, no
shared diffusion. That row is a bare-device lower bound, not a DRC-clean
layout: it says how much of a cell goes to its rings and tracks.

For each block (a cell made only of instances of other cells, such as the
comparator, the CDACs and the core): its drawn area beside the sum of the
drawn areas of its instances' cells, each counted once an instance, so that
what the block's spacing and wiring add is seen.
"""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from ouray_tiles import array, tech  # noqa: E402
from ouray_tiles.config import CONFIG, read_config  # noqa: E402
from sar import GENERATORS  # noqa: E402

# the library's example cells and the core's blocks, by cell name
EXAMPLES = dict(GENERATORS)
from ouray_tiles.record import Cell, Device  # noqa: E402


def all_devices(rec):
    """The record's devices and those of the records it instances, each once an instance."""
    out = list(rec.devices)
    for inst in rec.instances:
        out += all_devices(inst.cell)
    return out


def bare_device_cells(rec):
    """Each device of a record and of its instances (dummies too) alone in a
    record of its own, at the origin, R0."""
    out = []
    for k, d in enumerate(all_devices(rec)):
        bare = Cell(f"{rec.name}__{k}_{d.name}", ports=[], nets=sorted(set(d.nets.values())))
        bare.devices.append(Device(d.name, d.kind, dict(d.params), dict(d.nets), dummy=d.dummy))
        out.append(bare)
    return out


def cell_area(rec, measure):
    """The compiler's area of one cell: the cell placed alone."""
    return array.place(rec.name, [[rec]], measure=measure)


def bare_row_area(rec, measure):
    """The record's devices as bare PCells, one row, bounding boxes abutting."""
    return array.place(f"{rec.name}__bare", [bare_device_cells(rec)], pitch="packed", measure=measure)


def parts_area_um2(rec, measure):
    """[(instance, cell, area um2)] of a block's instances, each its cell's drawn bounding box."""
    boxes = {}
    out = []
    for inst in rec.instances:
        if inst.cell.name not in boxes:
            boxes[inst.cell.name] = measure(inst.cell)
        b = boxes[inst.cell.name]
        out.append((inst.name, inst.cell.name, b.width * b.height / 1e6))
    return out


def block_table(blocks, run):
    lines = [
        "Blocks: the drawn area beside the sum of the drawn areas of the instances' cells",
        f"run: python3 scripts/area_report.py at commit {run}",
        "",
        f"{'block':<30} {'instances':>9} {'drawn_um2':>10} {'parts_um2':>10} {'added_um2':>10} {'drawn/parts':>11}",
    ]
    for name, drawn, parts in blocks:
        total = sum(a for _, _, a in parts)
        lines.append(f"{name:<30} {len(parts):>9} {drawn.area_um2:>10.2f} {total:>10.2f} "
                     f"{drawn.area_um2 - total:>10.2f} {drawn.area_um2 / total:>11.3f}")
        for inst, cell, a in parts:
            lines.append(f"  {inst:<28} {cell:<20} {a:>10.2f}")
    return "\n".join(lines) + "\n"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        return f"unknown ({e})"
    return head + (" with uncommitted changes" if dirty else "")


def table(rows, run):
    lines = [
        "Area of the cells listed in signoff/sar_core.toml",
        f"run: python3 scripts/area_report.py at commit {run}",
        "drawn: the cell's bounding box as drawn (every layer, guard rings' pSD and NWell included),",
        "       the box signoff measures as CELL.area_um2.",
        "bare:  the same devices as bare kit PCells side by side in one row, bounding boxes abutting.",
        "       This is a bare-device lower bound, not a DRC-clean layout: no guard rings, no wiring,",
        "       no shared diffusion (where the cell shares strips between devices, the bare row can be",
        "       longer than the cell's own devices).",
        "",
        f"{'cell':<30} {'devices':>7} {'drawn_w_um':>10} {'drawn_h_um':>10} {'drawn_um2':>10} "
        f"{'bare_w_um':>9} {'bare_h_um':>9} {'bare_um2':>9} {'drawn/bare':>10}",
    ]
    for name, n_dev, drawn, bare in rows:
        d, b = drawn.bbox, bare.bbox
        lines.append(f"{name:<30} {n_dev:>7} {d.width / 1e3:>10.3f} {d.height / 1e3:>10.3f} {drawn.area_um2:>10.4f} "
                     f"{b.width / 1e3:>9.3f} {b.height / 1e3:>9.3f} {bare.area_um2:>9.4f} "
                     f"{drawn.area_um2 / bare.area_um2:>10.2f}")
    return "\n".join(lines) + "\n"


def main():
    os.chdir(ROOT)
    cells, kit = read_config(CONFIG)
    tech.check_kit(kit)
    from ouray_tiles.draw import cell_bbox_nm

    def measure(rec):
        return cell_bbox_nm(rec, kit)

    unknown = [c for c in cells if c not in EXAMPLES]
    if unknown:
        raise SystemExit(f"no generator for listed cell(s): {', '.join(unknown)}")
    rows, blocks = [], []
    for name in cells:
        rec = EXAMPLES[name]()
        if rec.devices:
            rows.append((name, len(all_devices(rec)), cell_area(rec, measure), bare_row_area(rec, measure)))
        elif rec.instances:
            blocks.append((name, cell_area(rec, measure), parts_area_um2(rec, measure)))
        else:
            raise SystemExit(f"cell {name} has neither devices nor instances: nothing to measure")
    run = commit()
    text = table(rows, run) + "\n" + block_table(blocks, run)
    path = os.path.join(os.environ.get("OURAY_BUILD", "build"), "area", "cells.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)
    print(text, end="")
    print(f"written: {path}")


if __name__ == "__main__":
    main()
