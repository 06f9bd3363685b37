"""The project's reader of its sign-off configuration: which cells are listed
with a layout, which have none yet, and which kit is named. scripts/build.py,
scripts/area_report.py and the layout check all take the cell list from here."""

import os
import tomllib

CONFIG = os.path.join("signoff", "sar_core.toml")


def read_config(path):
    """The listed cells and the kit of a sign-off configuration and what it includes."""
    with open(path, "rb") as f:
        conf = tomllib.load(f)
    kit = conf.get("kit")
    inc = conf.get("include")
    for name in ([inc] if isinstance(inc, str) else inc or []):
        with open(os.path.join(os.path.dirname(os.path.dirname(path)) or ".", name), "rb") as f:
            kit = kit or tomllib.load(f).get("kit")
    unlaid = schematic_only(conf)
    cells = [c for c in conf.get("library", {}).get("cells", []) if c not in unlaid]
    cells += [c["name"] for c in conf.get("cell", []) if c["name"] not in cells + unlaid]
    if kit is None:
        raise SystemExit(f"{path}: no kit is named")
    return cells, kit


def schematic_only(conf):
    """The cells that a read configuration lists with layout = "" (no layout
    yet: the sign-off holds their schematics to the rows)."""
    return [c["name"] for c in conf.get("cell", []) if c.get("layout") == ""]


def read_schematic_only(path):
    """schematic_only() of the configuration at path."""
    with open(path, "rb") as f:
        return schematic_only(tomllib.load(f))
