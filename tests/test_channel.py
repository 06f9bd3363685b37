"""ouray_tiles.channel on small columns of the library's cells: trunks in the
channel and over the column, a net with a trunk on each side, and the
columns it must refuse (a port no cell brings out, an unconnected port of a
cell, trunks closer than their pitch, a ring on a net whose trunk is not in
the right channel, a pin whose run would pass another net's Metal2). And
mos_row's refusal of a one-finger gate bar with no room for M1.d."""

import pytest

from ouray_tiles import channel, draw
from ouray_tiles.cells.cmos_switch import cmos_switch
from ouray_tiles.cells.diffpair_interdigitated import diffpair_interdigitated
from ouray_tiles.mos_row import Unit, ringed_row
from ouray_tiles.record import Box, Cell, bounding


def shapes_box(rec):
    """A stand-in for the drawn bounding box: the record's own shapes and rings."""
    boxes = [s.box for s in rec.shapes] + [r.outer() for r in rec.rings]
    return bounding(boxes)


def pair(name="p1"):
    return diffpair_interdigitated(name, "nmos", w="1u", l="0.13u", fingers=2)


PAIR_NETS = {"d1": "a", "d2": "b", "g1": "ga", "g2": "gb", "s": "s", "VSS": "VSS"}


def test_a_column_of_two_pairs_gets_one_trunk_a_net():
    col = channel.stack_and_route("t", ["a", "b", "VSS"], [("X1", pair("p1"), PAIR_NETS),
                                                           ("X2", pair("p2"), PAIR_NETS)], 1000, shapes_box)
    assert set(col.trunks) == {"a", "b", "ga", "gb", "s", "VSS"}
    assert all(len(t) == 1 for t in col.trunks.values())
    xs = sorted(t[0].x1 for t in col.trunks.values())
    assert xs[0] > col.column_box.x2 and all(b - a >= channel.TRUNK_PITCH for a, b in zip(xs, xs[1:]))
    # a's trunk spans a's pins in both cells
    ys = [b.cy for inst in col.instances for b, n in channel._child_boxes(inst)[0] if n == "a"]
    assert len(ys) == 2 and col.trunks["a"][0].y1 < min(ys) < max(ys) < col.trunks["a"][0].y2
    col.cell.validate()


def test_trunks_over_the_column_and_a_net_on_both_sides():
    col = channel.stack_and_route("t", ["VSS"], [("X1", pair("p1"), PAIR_NETS)], 1000, shapes_box,
                                  over={"a": -600, "b": 600, "s": (-1200, 1200)}, align="centre")
    assert [round(t.cx) for t in col.trunks["a"]] == [-600]
    assert sorted(round(t.cx) for t in col.trunks["s"]) == [-1200, 1200]
    assert -col.column_box.x1 == pytest.approx(col.column_box.x2, abs=10)


def test_a_port_that_no_cell_brings_out_is_refused():
    with pytest.raises(channel.ChannelError, match="port nowhere"):
        channel.stack_and_route("t", ["nowhere"], [("X1", pair(), PAIR_NETS)], 1000, shapes_box)


def test_an_unconnected_port_of_a_cell_is_refused():
    nets = {k: v for k, v in PAIR_NETS.items() if k != "g2"}
    with pytest.raises(channel.ChannelError, match="g2"):
        channel.stack_and_route("t", [], [("X1", pair(), nets)], 1000, shapes_box)


@pytest.mark.parametrize("gap, ok", [(channel.TRUNK_PITCH, True), (channel.TRUNK_PITCH - 5, False)])
def test_trunks_at_their_pitch_pass_and_closer_are_refused(gap, ok):
    run = lambda: channel.stack_and_route("t", [], [("X1", pair(), PAIR_NETS)], 1000, shapes_box,
                                          over={"a": 0, "b": gap}, align="centre")
    if ok:
        run()
    else:
        with pytest.raises(channel.ChannelError, match="closer than"):
            run()


def test_a_ring_on_a_net_over_the_column_is_refused():
    with pytest.raises(channel.ChannelError, match="ring"):
        channel.stack_and_route("t", [], [("X1", pair(), PAIR_NETS)], 1000, shapes_box, over={"VSS": 0})


def test_a_run_across_another_nets_metal2_is_refused():
    """cmos_switch has its NMOS and PMOS rows side by side, their gate tracks
    (clk, clkb) at one height: clk's run to the right channel would cross clkb's."""
    nets = {p: p for p in ["a", "b", "clk", "clkb", "VDD", "VSS"]}
    with pytest.raises(channel.ChannelError, match="M2.b"):
        channel.stack_and_route("t", [], [("X1", cmos_switch("sw"), nets)], 1000, shapes_box)


def test_a_one_finger_gate_bar_between_neighbours_without_room_is_refused():
    """Two one-finger units of minimum length side by side: each bar would
    need to grow into the other's half for M1.d's area."""
    rec = Cell("t", ports=["a", "b", "c", "g1", "g2", "VSS"])
    units = [Unit("M1", 1, ["a", "b"], "g1"), Unit("M2", 1, ["b", "c"], "g2")]
    with pytest.raises(ValueError, match="two fingers"):
        ringed_row(rec, draw.mos_access, "nmos", 300, "0.13u", units, ["g1", "g2"], ["a", "b", "c"], "VSS")
