"""The project's reader of its sign-off configuration: which cells are listed
and which kit is named. scripts/build.py, scripts/area_report.py and the
layout check all take the cell list from here."""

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
    cells = list(conf.get("library", {}).get("cells", []))
    cells += [c["name"] for c in conf.get("cell", []) if c["name"] not in cells]
    if kit is None:
        raise SystemExit(f"{path}: no kit is named")
    return cells, kit
