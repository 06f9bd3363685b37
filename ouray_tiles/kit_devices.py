"""Kit devices drawn afresh: the kit's SG13_dev PCells for the parameters
that the drawer's tags name, written as plain shapes for the layout check.

    python3 -m ouray_tiles.kit_devices SPECS.json OUT.gds

draws each tag of SPECS.json (a list of tech.PROP_DEVICE values) into the
top cell ref_N of OUT.gds (N its place in the list) and prints, as JSON, why
any tag could not be drawn. It runs in a process of its own: where the kit's
PCell library is registered, KLayout redraws every PCell of a GDS it reads
from the library, so the layout check, which must see the shapes that the
GDS holds, never registers it (doc/cells.md, "Kit devices as the kit draws
them").
"""

import json
import os
import re
import subprocess
import sys

import klayout.db as db

from ouray_tiles import tech

_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_TAG = re.compile(rf"^({_NAME})((?: {_NAME}=[^ =]+)*)$")


class KitDeviceError(RuntimeError):
    """Kit devices that cannot be drawn afresh: a garbled tag, or a drawing
    process that failed or wrote no readable result."""


def parse_device_tag(text):
    """(kind, {name: value}) of a tech.PROP_DEVICE value; KitDeviceError where garbled."""
    m = _TAG.match(str(text))
    if not m:
        raise KitDeviceError(f"garbled kit-device tag {text!r} (expected 'KIND NAME=VALUE ...')")
    params = dict(p.split("=", 1) for p in m.group(2).split())
    if len(params) != len(m.group(2).split()):
        raise KitDeviceError(f"kit-device tag {text!r} names a parameter twice")
    return m.group(1), params


def draw_references(tags, out_path):
    """Draw each tag's PCell into the static top cell ref_N of a new layout and
    write it with no PCell context; {N: why} for tags that could not be drawn."""
    from ouray_tiles import draw
    layout = draw.new_layout()
    errors = {}
    for n, tag in enumerate(tags):
        try:
            kind, params = parse_device_tag(tag)
            variant = draw.pcell_variant(layout, kind, params, owner=f"(kit device {tag})")
        except (KitDeviceError, draw.DrawError, RuntimeError) as e:
            errors[n] = str(e)
            continue
        layout.create_cell(f"ref_{n}").copy_shapes(variant)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out_path, options)
    return errors


def reference_devices(tags, run_dir, timeout_s=600):
    """{tag: {(layer, datatype): merged Region}} of each tag's PCell, drawn by
    a child process in run_dir, and {tag: why} for those it could not draw.
    KitDeviceError where the child fails or its output cannot be read."""
    tags = list(tags)
    os.makedirs(run_dir, exist_ok=True)
    specs, out = os.path.join(run_dir, "specs.json"), os.path.join(run_dir, "kit_devices.gds")
    if os.path.exists(out):
        os.remove(out)
    with open(specs, "w") as f:
        json.dump(tags, f)
    try:
        done = subprocess.run([sys.executable, "-m", "ouray_tiles.kit_devices", specs, out],
                              capture_output=True, text=True, timeout=timeout_s,
                              cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    except subprocess.TimeoutExpired:
        raise KitDeviceError(f"drawing {len(tags)} kit devices afresh did not end in {timeout_s} s") from None
    if done.returncode != 0:
        raise KitDeviceError(f"drawing the kit devices afresh failed (exit {done.returncode}): "
                             f"{(done.stderr or done.stdout).strip()[-1500:]}")
    try:
        errors = {tags[int(n)]: why for n, why in json.loads(done.stdout.strip().splitlines()[-1]).items()}
    except (ValueError, IndexError, KeyError) as e:
        raise KitDeviceError(f"the kit-device drawing printed no readable result ({e}): "
                             f"{done.stdout.strip()[-500:]}") from None
    layout = db.Layout()
    try:
        layout.read(out)
    except RuntimeError as e:
        raise KitDeviceError(f"the kit devices drawn afresh ({out}) cannot be read: {e}") from None
    refs = {}
    for n, tag in enumerate(tags):
        if tag in errors:
            continue
        cell = layout.cell(f"ref_{n}")
        if cell is None:
            raise KitDeviceError(f"the kit devices drawn afresh ({out}) lack ref_{n}, for {tag}")
        refs[tag] = layer_regions(layout, cell)
    return refs, errors


def layer_regions(layout, cell):
    """{(layer, datatype): merged Region} of every layer that holds a polygon in cell."""
    out = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            info = layout.get_info(index)
            out[(info.layer, info.datatype)] = region
    return out


def layer_name(spec):
    """The library's name of a (layer, datatype), else 'layer L/D'."""
    names = {v: k for k, v in tech.LAYERS.items()}
    return names.get(spec, f"layer {spec[0]}/{spec[1]}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ouray_tiles.kit_devices SPECS.json OUT.gds", file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        tags = json.load(f)
    if not isinstance(tags, list) or not all(isinstance(t, str) for t in tags):
        print(f"{argv[0]}: not a list of kit-device tags", file=sys.stderr)
        return 2
    print(json.dumps(draw_references(tags, argv[1])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
