"""cap_array: the pitch, and each group's extracted fringe against a second
calculation of it.

The fringe cross-check builds the example array (4 x 4 active units in groups
of 1, 1, 2, 4 and 8 units, a ring of dummies around them), extracts it with
`signoff extract`, and compares the wiring capacitance between each group and
the bottom plate with fringe_to_bottom(), which applies the coefficients of the
kit's Magic extraction rules (section "topmetal1->metal5" of its extract tech
file) to the drawn shapes of the record: TopMetal1 over Metal5 outside the MIM,
the fringe of each TopMetal1 edge down onto the bottom plate beyond it, and of
each bottom-plate edge up onto TopMetal1 beyond it. It follows the group's
position kinds: a side that faces a dummy sees a VSS plate and adds nothing to
the bottom net, a side that faces another group's unit adds the edge of that
unit's plate, a side that faces the same group adds a TopMetal1 bridge.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from bisect import bisect_left

import pytest

from ouray_tiles.cells import cap_array as ca
from ouray_tiles.record import RecordError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# the kit's Magic extract rules, section "topmetal1->metal5", in aF/um2 and aF/um
OVERLAP = 42.708          # defaultoverlap allm6 metal6 allm5 metal5
SIDE_TM1_TO_M5 = 65.859   # defaultsideoverlap allm6 metal6 allm5 metal5
SIDE_M5_TO_TM1 = 36.377   # defaultsideoverlap allm5 metal5 allm6 metal6
SIDEHALO_UM = 8.0         # sidehalo 8


def test_least_pitch_is_set_by_topmetal1_and_a_pitch_under_it_fails():
    geom = ca.unit_geometry("1.6u")
    assert (geom["mim"].width, geom["metal5"].width) == (1600, 2800)
    assert ca.min_pitch_nm("1.6u") == 3280       # pad 1.64 um + TM1.b 1.64 um
    grid = [["a", "b"], ["a", "b"]]
    with pytest.raises(RecordError, match="under the least 3280"):
        ca.cap_array("cap_x", assignment=grid, pitch_nm=3275)
    cell = ca.cap_array("cap_x", assignment=grid, pitch_nm=3280)
    assert len(cell.devices) == 16 and sum(d.dummy for d in cell.devices) == 12


# the second calculation of the fringe

def _frac(d_near, d_far):
    """Magic's share of a sideoverlap coefficient that falls on conductor
    from d_near to d_far um beyond the edge: (2/pi)(atan(m d_far) - atan(m
    d_near)), m the overlap coefficient x 0.02 (its fringe shape)."""
    m = OVERLAP * 0.02
    return (2 / math.pi) * (math.atan(m * d_far) - math.atan(m * d_near))


class Plane:
    """Axis-aligned boxes on a compressed grid: layer masks per cell."""

    def __init__(self, boxes):
        self.xs = sorted({v for b in boxes for v in (b.x1, b.x2)})
        self.ys = sorted({v for b in boxes for v in (b.y1, b.y2)})
        self.nx, self.ny = len(self.xs) - 1, len(self.ys) - 1

    def mask(self, boxes):
        m = [[False] * self.ny for _ in range(self.nx)]
        for b in boxes:
            for i in range(bisect_left(self.xs, b.x1), bisect_left(self.xs, b.x2)):
                for j in range(bisect_left(self.ys, b.y1), bisect_left(self.ys, b.y2)):
                    m[i][j] = True
        return m


def _regions(cell, geom):
    tm1, m5, mim = {}, {}, []
    for d in cell.devices:
        for key in ("mim", "metal5", "tm1"):
            box = geom[key].moved(d.x, d.y)
            if key == "mim":
                mim.append(box)
            elif key == "metal5":
                m5.setdefault(d.nets["bottom"], []).append(box)
            else:
                tm1.setdefault(d.nets["top"], []).append(box)
    for s in cell.shapes:
        if s.layer == "TopMetal1":
            tm1.setdefault(s.net, []).append(s.box)
        elif s.layer == "Metal5":
            m5.setdefault(s.net, []).append(s.box)
    return tm1, m5, mim


def _edge_rays(plane, src, walk_on, stop, coeff):
    """Sum over every edge of mask src, outward in all four directions, of the
    edge length x coeff x _frac over the cells of walk_on met before the first
    cell of stop (or the side halo). Lengths in um, result in aF."""
    total = 0.0
    xs, ys = plane.xs, plane.ys
    for horizontal in (True, False):
        n_along, n_across = (plane.nx, plane.ny) if horizontal else (plane.ny, plane.nx)
        size_along = [(xs if horizontal else ys)[k + 1] - (xs if horizontal else ys)[k] for k in range(n_along)]
        size_across = [(ys if horizontal else xs)[k + 1] - (ys if horizontal else xs)[k] for k in range(n_across)]

        def at(mask, a, c):
            return mask[a][c] if horizontal else mask[c][a]

        for c in range(n_across):
            length = size_across[c] / 1000
            for a in range(n_along):
                if not at(src, a, c):
                    continue
                for step in (1, -1):
                    b = a + step
                    if 0 <= b < n_along and at(src, b, c):
                        continue
                    dist = 0.0
                    while 0 <= b < n_along and dist < SIDEHALO_UM and not at(stop, b, c):
                        w = size_along[b] / 1000
                        if at(walk_on, b, c):
                            total += coeff * length * _frac(dist, min(dist + w, SIDEHALO_UM))
                        dist += w
                        b += step
    return total


def fringe_to_bottom(cell, group, bottom="bot"):
    """aF between a group's top plate and the bottom net, outside the MIM
    devices, from the drawn shapes of the record."""
    geom = ca.unit_geometry(cell.devices[0].params["w"])
    tm1, m5, mim = _regions(cell, geom)
    if group not in tm1 or bottom not in m5:
        raise KeyError(f"{cell.name}: no TopMetal1 of {group} or no Metal5 of {bottom}")
    every = [b for boxes in list(tm1.values()) + list(m5.values()) for b in boxes] + mim
    plane = Plane(every)
    g = plane.mask(tm1[group])
    other_tm1 = plane.mask([b for n, boxes in tm1.items() if n != group for b in boxes])
    mim_m = plane.mask(mim)
    bot = plane.mask(m5[bottom])
    any_m5 = plane.mask([b for boxes in m5.values() for b in boxes])
    # the bottom plate where no MIM lies on it (under a MIM it is the device)
    bot_open = [[bot[i][j] and not mim_m[i][j] for j in range(plane.ny)] for i in range(plane.nx)]
    overlap = sum((plane.xs[i + 1] - plane.xs[i]) * (plane.ys[j + 1] - plane.ys[j]) / 1e6
                  for i in range(plane.nx) for j in range(plane.ny) if g[i][j] and bot_open[i][j])
    down = _edge_rays(plane, g, bot_open, other_tm1, SIDE_TM1_TO_M5)
    up = _edge_rays(plane, bot, g, any_m5, SIDE_M5_TO_TM1)
    return OVERLAP * overlap + down + up


def test_fringe_model_of_a_lone_unit_matches_the_hand_sum():
    """One active unit in its dummy ring: a 1.64 um pad over the Metal5
    plate's 0.58 um margin on four sides, plus its overhang over the MIM."""
    cell = ca.cap_array("cap_x", assignment=[["a", "b"], ["c", "d"]])
    # unit a faces b and c (active plates beyond a 0.48 um gap, up to their
    # pads at 1.64 um) and two dummies
    pad, margin = 1.64, 0.58
    own = 4 * pad * SIDE_TM1_TO_M5 * _frac(0, margin)
    overhang = OVERLAP * (pad ** 2 - 1.6 ** 2)
    neighbour = 2 * pad * SIDE_TM1_TO_M5 * _frac(1.06, 1.64)
    hand = own + overhang + neighbour
    assert hand == pytest.approx(161.6, abs=0.1)        # 126.5 + 5.5 + 2 x 14.8
    assert fringe_to_bottom(cell, "a") == pytest.approx(hand, rel=1e-3)


def _extract_example(tmp_path, cell="cap_array"):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH: the fringe cross-check cannot run")
    env = dict(os.environ, OURAY_BUILD=str(tmp_path / "build"))
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "build.py"), cell],
                   cwd=ROOT, env=env, check=True)
    conf = tmp_path / "cap.toml"
    conf.write_text(f'include = "{ROOT}/signoff/sar_core.limits.toml"\n[library]\ncells = ["{cell}"]\n'
                    f'layout = "{tmp_path}/build/gds/{{cell}}.gds"\n'
                    f'schematic = "{tmp_path}/build/spice/{{cell}}.spice"\n')
    run = subprocess.run(["signoff", "extract", str(conf), cell], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return (tmp_path / "build" / "extracted" / f"{cell}.spice").read_text()


_CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$")


def wiring_caps(text):
    """{frozenset(net_a, net_b): F} of the C lines of an extracted netlist;
    a C line that does not parse fails."""
    out = {}
    for line in text.splitlines():
        if line[:1] in ("C", "c"):
            m = _CAP.match(line)
            if not m:
                raise ValueError(f"unparsed capacitor line: {line!r}")
            key = frozenset((m.group(1), m.group(2)))
            out[key] = out.get(key, 0.0) + float(m.group(3))
    return out


def test_reading_the_wiring_caps_fails_on_a_garbled_line():
    assert wiring_caps("Cw0 bot c0 1.5e-16\nCw1 c0 bot 0.5e-16\n") == {frozenset(("bot", "c0")): 2e-16}
    with pytest.raises(ValueError, match="unparsed"):
        wiring_caps("Cw0 bot c0 lots\n")


def outside(rows, tol=0.10):
    """The (group, extracted, model) rows whose extracted value differs from
    the model by more than tol of the model; a model of zero or less fails."""
    out = []
    for g, got, model in rows:
        if model <= 0:
            raise ValueError(f"{g}: the model gives {model} aF")
        if abs(got / model - 1) > tol:
            out.append((g, got, model))
    return out


def test_the_10_percent_bound_just_inside_and_just_past_in_both_senses():
    assert outside([("a", 109.9, 100.0), ("b", 90.1, 100.0)]) == []
    assert outside([("a", 110.1, 100.0), ("b", 89.9, 100.0)]) == [("a", 110.1, 100.0), ("b", 89.9, 100.0)]
    with pytest.raises(ValueError):
        outside([("a", 1.0, 0.0)])


# Groups whose extracted fringe is outside 10 % of the model are listed here
# with both figures and stay in as misses; none is listed at present.
MISSES = {}


def test_each_groups_extracted_fringe_is_within_10_percent_of_the_model(tmp_path):
    cell = ca.example()
    caps = wiring_caps(_extract_example(tmp_path))
    groups = [p for p in cell.ports if p not in ("bot", "VSS")]
    assert sorted(groups) == ["c0", "c1", "c2", "c3", "c4"]
    rows = []
    for g in groups:
        key = frozenset((g, "bot"))
        assert key in caps, f"no wiring capacitance between {g} and bot in the extracted netlist"
        got = caps[key] * 1e18
        model = fringe_to_bottom(cell, g)
        rows.append((g, got, model))
    print("\n".join(f"{g}: extracted {got:.1f} aF, model {model:.1f} aF ({got / model - 1:+.1%})"
                    for g, got, model in rows))
    bad = [r for r in outside(rows) if r[0] not in MISSES]
    assert not bad, bad
