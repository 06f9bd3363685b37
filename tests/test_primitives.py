"""The pair and mirror cells' records: placement order, centroids, declared
end dummies, ratios, and their bad parameters."""

import pytest

from ouray_tiles.cells.current_mirror import current_mirror, mirror_order
from ouray_tiles.cells.diffpair_common_centroid import diffpair_common_centroid, row_pattern
from ouray_tiles.draw import mos_access
from ouray_tiles.record import RecordError, si_to_nm


def centre_of(dev):
    acc = mos_access(dev.kind, dev.params["w"], dev.params["l"], dev.params["ng"])
    a = acc["activ"]
    return dev.x + (a.x1 + a.x2) / 2, dev.y + (a.y1 + a.y2) / 2


def centroid(devices):
    pts = [centre_of(d) for d in devices]
    return sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)


def side(rec, drain):
    return [d for d in rec.devices if d.nets["d"] == drain and not d.name.startswith("MD")]


@pytest.mark.parametrize("units, pattern", [(1, "AB"), (2, "ABBA"), (3, "ABABAB"), (4, "ABBAABBA")])
def test_row_pattern(units, pattern):
    assert "".join(row_pattern(units)) == pattern


@pytest.mark.parametrize("form, units", [("1d", 2), ("1d", 4), ("2d", 2), ("2d", 4)])
def test_common_centroid_sides_share_their_centroid(form, units):
    rec = diffpair_common_centroid(form=form, units=units)
    a, b = centroid(side(rec, "d1")), centroid(side(rec, "d2"))
    assert len(side(rec, "d1")) == len(side(rec, "d2")) == units
    assert a == pytest.approx(b, abs=1.0)
    if form == "2d":
        ys = {round(centre_of(d)[1]) for d in rec.devices}
        assert len(ys) == 2   # two diffusions


def test_interdigitated_order_is_not_common_centroid():
    # a contrast for the centroid test: A B A B leaves A's centroid left of B's
    from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
    rec = diffpair_interdigitated()
    ax, _ = centroid(side(rec, "d1"))
    bx, _ = centroid(side(rec, "d2"))
    assert bx - ax > 100


def test_common_centroid_rows_declare_their_end_dummies():
    one = diffpair_common_centroid()
    assert [(r.name, r.end_dummies) for r in one.rows] == [("pair", ("MDL", "MDR"))]
    two = diffpair_common_centroid(form="2d")
    assert [(r.name, r.end_dummies) for r in two.rows] == [("upper", ("MDL1", "MDR1")), ("lower", ("MDL2", "MDR2"))]
    for rec in (one, two):
        for r in rec.rows:
            for name in r.end_dummies:
                d = next(d for d in rec.devices if d.name == name)
                assert d.dummy and set(d.nets[t] for t in "dgs") == {"s"}


@pytest.mark.parametrize("kwargs, words", [
    ({"units": 3}, "even number of units"),
    ({"units": 3, "form": "2d"}, "even number of units"),
    ({"form": "3d"}, "form '3d'"),
    ({"type": "xmos"}, "type 'xmos'"),
    ({"w": "2.01u"}, "does not split"),
])
def test_common_centroid_bad_parameters_fail(kwargs, words):
    with pytest.raises(ValueError) as e:
        diffpair_common_centroid(**kwargs)
    assert "cell diffpair_common_centroid" in str(e.value) and words in str(e.value)


# current mirror

@pytest.mark.parametrize("counts, order", [
    ((1, 2), [1, 0, 1]),
    ((2, 1), [0, 1, 0]),
    ((2, 2), [1, 0, 0, 1]),
    ((1, 4), [1, 1, 0, 1, 1]),
    ((4, 1), [0, 0, 1, 0, 0]),
])
def test_mirror_order(counts, order):
    assert mirror_order(counts) == order


@pytest.mark.parametrize("counts", [(1, 2, 4), (4, 2, 1), (3, 4), (4, 3), (2, 6, 2)])
def test_mirror_order_is_symmetric_and_counts_each_unit(counts):
    order = mirror_order(counts)
    assert order == list(reversed(order))
    assert [order.count(i) for i in range(len(counts))] == list(counts)


@pytest.mark.parametrize("counts, middle", [((3, 5), [0, 1]), ((5, 3), [0, 1])])
def test_mirror_order_with_two_odd_counts_puts_one_of_each_in_the_middle(counts, middle):
    # no palindrome has two odd counts: the odd units sit side by side in the middle
    order = mirror_order(counts)
    n = len(order)
    assert order[n // 2 - 1:n // 2 + 1] == middle
    assert [order.count(i) for i in range(len(counts))] == list(counts)


@pytest.mark.parametrize("counts", [(), (0, 2), (1, -1), ("a", 2), (1.5, 2)])
def test_mirror_order_garbled_counts_fail(counts):
    with pytest.raises(ValueError):
        mirror_order(counts)


@pytest.mark.parametrize("ratios", [(1, 2), (2, 1), (1, 1, 3)])
def test_mirror_widths_follow_the_ratios(ratios):
    rec = current_mirror(ratios=ratios)
    drains = ["ref"] + [f"out{k}" for k in range(1, len(ratios))]
    widths = [sum(si_to_nm(d.params["w"]) for d in rec.devices if d.nets["d"] == n and not d.dummy) for n in drains]
    assert widths == [1000 * r for r in ratios]
    for d in rec.devices:
        assert d.nets["g"] == ("VSS" if d.dummy else "ref") and d.nets["s"] == "VSS"
    assert [(r.name, r.end_dummies) for r in rec.rows] == [("mirror", ("MDL", "MDR"))]


def test_mirror_reference_is_diode_connected():
    rec = current_mirror()
    refs = [d for d in rec.devices if d.nets["d"] == "ref"]
    assert refs and all(d.nets["g"] == "ref" for d in refs)


@pytest.mark.parametrize("kwargs, words", [
    ({"ratios": (1,)}, "at least one output"),
    ({"type": "xmos"}, "type 'xmos'"),
    ({"w": "1.005u"}, "2 fingers"),
])
def test_mirror_bad_parameters_fail(kwargs, words):
    with pytest.raises(ValueError) as e:
        current_mirror(**kwargs)
    assert "cell current_mirror" in str(e.value) and words in str(e.value)


# inverter bank

from ouray_tiles.cells import inverter_bank as ib  # noqa: E402


def test_inverter_bank_example_shares_one_input_track_and_brings_each_output_to_the_top():
    cell = ib.example()
    cell.validate()
    assert cell.ports == ["a", "b", "y0", "y1", "y2", "lo", "hi", "VSS", "VDD"]
    bus = [s for s in cell.shapes if s.layer == "Metal4" and s.net == "a" and not s.pin]
    assert len(bus) == 1
    in_lines = [s.box for s in cell.shapes if s.layer == "Metal3" and s.net == "a"]
    assert len(in_lines) == 2 and all(bus[0].box.x1 <= b.x1 and b.x2 <= bus[0].box.x2 for b in in_lines)
    top = max(s.box.y2 for s in cell.shapes)
    for y in ("y0", "y1", "y2"):
        line = [s.box for s in cell.shapes if s.layer == "Metal3" and s.net == y and not s.pin]
        assert len(line) == 1 and line[0].y2 == top
    widths = {(d.kind, d.nets["d"]): d.params["w"] for d in cell.devices}
    assert widths[("nmos", "y1")] == "1u" and widths[("pmos", "y1")] == "2u" and widths[("pmos", "y0")] == "0.6u"


def test_inverter_bank_just_under_and_at_the_least_pitch():
    near = [ib.Inverter("0", "a", "y0", 0, "0.6u", "0.6u"),
            ib.Inverter("1", "a", "y1", ib.LINE_PITCH_MIN - 5, "0.6u", "0.6u")]
    with pytest.raises(RecordError, match="apart"):
        ib.inverter_bank("t", near)
    near[1].x = ib.LINE_PITCH_MIN
    ib.inverter_bank("t", near).validate()


def test_inverter_bank_refuses_no_inverters_a_shared_output_and_a_stray_bulk_line():
    with pytest.raises(RecordError, match="at least one"):
        ib.inverter_bank("t", [])
    twice = [ib.Inverter("0", "a", "y", 0, "0.6u", "0.6u"), ib.Inverter("1", "b", "y", 3040, "0.6u", "0.6u")]
    with pytest.raises(RecordError, match="share a name or an output"):
        ib.inverter_bank("t", twice)
    one = [ib.Inverter("0", "a", "y", 0, "0.6u", "0.6u")]
    with pytest.raises(RecordError, match="inside the rings"):
        ib.inverter_bank("t", one, nbulk_up=(500,))
