"""The placement record's own checks (no KLayout): each bad input fails naming
the cell and the fault, and each rule value the record checks is tried on
both sides of its limit."""

import pytest

from ouray_tiles import tech
from ouray_tiles.record import (Box, Cell, Device, DeviceRow, MatchedSet, RecordError, Via, cut_array, si_to_nm,
                                via_layers)


def nmos(name="M1", w="1u", l="0.13u", ng="1", nets=None, **extra):
    params = {"w": w, "l": l, "ng": ng}
    params.update(extra)
    return Device(name, "nmos", params, nets or {"d": "d", "g": "g", "s": "s", "b": "VSS"})


def cmim(name="C1", w="1.6u", l="1.6u"):
    return Device(name, "cmim", {"w": w, "l": l}, {"top": "top", "bottom": "bot"})


def cell_with(*devices, ports=("d", "g", "s", "VSS")):
    c = Cell("tcell", ports=list(ports))
    c.add_net("top", "bot")
    for d in devices:
        c.devices.append(d)
    for k, p in enumerate(c.ports):
        c.shape("Metal1", Box(0, 1000 * k, 500, 1000 * k + 300), p)
    return c


def refused(cell, *words):
    with pytest.raises(RecordError) as e:
        cell.validate()
    msg = str(e.value)
    assert msg.startswith("cell tcell:"), msg
    for w in words:
        assert w in msg, msg
    return msg


def judged(cell, ok, *words):
    """A cell on the passing side of a limit validates; on the failing side it is refused."""
    if ok:
        cell.validate()
    else:
        refused(cell, *words)


# bad inputs of the issue

def test_terminal_on_unknown_net_fails():
    refused(cell_with(nmos(nets={"d": "d", "g": "nowhere", "s": "s", "b": "VSS"})), "unknown net nowhere")


def test_two_devices_of_one_name_fail():
    refused(cell_with(nmos("M1"), nmos("M1")), "two devices", "M1")


def test_port_on_no_shape_fails():
    c = cell_with(nmos())
    c.shapes = [s for s in c.shapes if s.net != "g"]
    refused(c, "port g is on no metal shape")


def test_port_on_a_non_metal_shape_only_fails():
    c = cell_with(nmos())
    c.shapes = [s for s in c.shapes if s.net != "g"]
    c.shape("GatPoly", Box(0, 0, 500, 300), "g")
    refused(c, "port g is on no metal shape")


def test_width_with_a_unit_suffix_the_kit_refuses_fails():
    refused(cell_with(nmos(w="2um")), "device M1", "'2um'")


def test_finger_under_the_kit_minimum_fails():
    refused(cell_with(nmos(w="0.145u")), "finger of 145 nm", "150")


def test_a_good_record_passes():
    assert cell_with(nmos(), cmim()).validate().name == "tcell"


# just past each limit the record checks

@pytest.mark.parametrize("w, ok", [("0.15u", True), ("0.145u", False)])
def test_finger_width_limit(w, ok):
    judged(cell_with(nmos(w=w)), ok, "least finger width")


@pytest.mark.parametrize("w, ok", [("0.3u", True), ("0.29u", False)])
def test_finger_width_limit_with_two_fingers(w, ok):
    # the limit is on each finger: 0.3u in two is 150 nm each, 0.29u is 145 nm each
    judged(cell_with(nmos(w=w, ng="2")), ok, "finger of 145 nm")


@pytest.mark.parametrize("l, ok", [("0.13u", True), ("0.125u", False)])
def test_gate_length_limit(l, ok):
    judged(cell_with(nmos(l=l)), ok, "least gate length")


@pytest.mark.parametrize("w, ok", [("0.29u", True), ("0.295u", False), ("0.3u", True), ("0.305u", True)])
def test_fine_finger_step(w, ok):
    # under 300 nm a finger must be a multiple of 10 nm; from 300 nm the 5 nm grid serves
    judged(cell_with(nmos(w=w)), ok, "multiple of 10 nm")


def test_unequal_fingers_fail():
    refused(cell_with(nmos(w="1.005u", ng="2")), "equal fingers")


@pytest.mark.parametrize("w, l, ok, words", [
    ("1.14u", "1.145u", True, ()),
    ("1.135u", "1.2u", False, ("MIM.a",)),
    ("1.2u", "1.135u", False, ("MIM.a",)),
    ("1.14u", "1.14u", False, ("MIM.f",)),     # 1.2996 um2 is under 1.3 um2
])
def test_mim_side_and_area_limits(w, l, ok, words):
    judged(cell_with(cmim(w=w, l=l)), ok, *words)


def test_multiplier_other_than_one_fails():
    refused(cell_with(nmos(m="2")), "m='2'")


# garbled inputs

@pytest.mark.parametrize("text", ["", "abc", "2um", "1.5x", "-1u", "u"])
def test_garbled_lengths_fail(text):
    with pytest.raises(ValueError):
        si_to_nm(text)


@pytest.mark.parametrize("text, nm", [("2u", 2000), ("130n", 130), ("0.13u", 130), ("2e-6", 2000), ("1.6u", 1600)])
def test_lengths_read(text, nm):
    assert si_to_nm(text) == nm


def test_missing_parameter_fails():
    d = nmos()
    del d.params["l"]
    refused(cell_with(d), "parameter l is missing")


def test_garbled_finger_count_fails():
    refused(cell_with(nmos(ng="two")), "ng='two'")


def test_unconnected_terminal_fails():
    refused(cell_with(nmos(nets={"d": "d", "g": "g", "s": "s"})), "terminal b is not connected")


def test_unknown_kind_fails():
    refused(cell_with(Device("X1", "resistor", {"w": "1u", "l": "1u"}, {})), "kind 'resistor'")


def test_off_grid_shape_fails():
    c = cell_with(nmos())
    c.shape("Metal1", Box(0, 0, 502, 300), "d")
    refused(c, "off the 5 nm grid")


def test_unknown_layer_fails():
    c = cell_with(nmos())
    c.shape("Metal9", Box(0, 0, 500, 300), "d")
    refused(c, "unknown layer Metal9")


def test_unknown_kit_fails():
    with pytest.raises(tech.KitError) as e:
        tech.check_kit("nokit")
    assert "nokit" in str(e.value) and "ihp-sg13g2" in str(e.value)
    assert tech.check_kit("ihp-sg13g2") == "ihp-sg13g2"


# via stacks: cut size, space and the array space

@pytest.mark.parametrize("side, ok", [(190, True), (185, False)])
def test_via1_fits_only_a_whole_cut(side, ok):
    box = Box(0, 0, side, side)
    if ok:
        assert len(cut_array(box, "Via1")) == 1
    else:
        with pytest.raises(ValueError):
            cut_array(box, "Via1")


def test_via1_two_cuts_need_their_space():
    # V1.a 190 + V1.b 220 + 190 = 600 nm for two cuts in a row
    assert len(cut_array(Box(0, 0, 600, 190), "Via1")) == 2
    assert len(cut_array(Box(0, 0, 595, 190), "Via1")) == 1


def _least_space(boxes):
    gaps = []
    for a in boxes:
        for b in boxes:
            if a is not b and a.y1 == b.y1 and b.x1 > a.x1:
                gaps.append(b.x1 - a.x2)
    return min(gaps)


def test_via1_large_array_keeps_the_wider_space():
    # room for 4 x 4 at V1.b (220 nm) is 1420 nm; V1.b1 asks 290 nm there,
    # so the array falls back to 3 x 3 at 290 nm
    cuts = cut_array(Box(0, 0, 1420, 1420), "Via1")
    assert len(cuts) == 9 and _least_space(cuts) >= 290
    cuts = cut_array(Box(0, 0, 1010, 1010), "Via1")   # 3 x 3 at 220 nm is allowed
    assert len(cuts) == 9 and _least_space(cuts) == 220


def test_via_enclosures_follow_the_endcap_axis():
    v = Via("Metal1", "Metal2", Box(0, 0, 190, 190), "n", {"Metal1": "y"})
    layers = dict((layer, boxes) for layer, boxes in via_layers(v))
    m1 = layers["Metal1"][0]
    # V1.c 10 nm on the sides, V1.c1 50 nm on the endcap axis (y)
    assert (m1.x1, m1.x2, m1.y1, m1.y2) == (-10, 200, -50, 240)
    m2 = layers["Metal2"][0]
    # M2.c 5 nm, M2.c1 50 nm at the ends (x by default); M2.a widens the short side to 200 nm
    assert m2.width == 290 and m2.height == 200


def test_via_upside_down_fails():
    c = cell_with(nmos())
    c.via("Metal2", "Metal1", Box(0, 0, 190, 190), "d")
    refused(c, "via Metal2-Metal1", "top layer must lie above")


def test_snap_rounds_to_the_grid():
    assert [tech.snap(v) for v in (0, 2, 3, 7, -3, 12.4)] == [0, 0, 5, 5, -5, 10]


# matched sets of a device row

def row_cell(*sets, b_params=None):
    """A row MDL MA MB MDR (MB with b_params if given) declaring the matched sets given."""
    devs = [nmos("MDL"), nmos("MA", ng="2", w="2u"), nmos("MB", ng="2", w="2u"), nmos("MDR")]
    if b_params:
        devs[2].params = dict(b_params)
    c = cell_with(*devs)
    c.rows.append(DeviceRow("pair", [d.name for d in devs], ("MDL", "MDR"), matched=list(sets)))
    return c


def test_matched_sets_of_alike_units_pass():
    row_cell(MatchedSet("units", ("MA", "MB")), MatchedSet("ends", ("MDL", "MDR"), ("MDR",))).validate()


@pytest.mark.parametrize("ms, words", [
    (MatchedSet("units", ("MA",)), ["two or more units"]),
    (MatchedSet("units", ("MA", "MA")), ["two or more units"]),
    (MatchedSet("units", ("MA", "MX")), ["MX", "does not have"]),
    (MatchedSet("units", ("MA", "MB"), ("MDR",)), ["mirrored unit MDR"]),
    (MatchedSet("two words", ("MA", "MB")), ["plain identifier"]),
    (MatchedSet("units", ("MA", "MDL")), ["MDL", "not drawn alike with MA"]),
    (MatchedSet("units", ("MDL", "MA")), ["MA", "not drawn alike with MDL"]),
])
def test_bad_matched_sets_fail(ms, words):
    refused(row_cell(ms), "matched set", *words)


def test_unit_in_two_matched_sets_fails():
    refused(row_cell(MatchedSet("a", ("MA", "MB")), MatchedSet("b", ("MB", "MA"))), "MA", "two matched sets")


def test_matched_units_of_other_lengths_fail():
    refused(row_cell(MatchedSet("units", ("MA", "MB")), b_params={"w": "2u", "l": "0.5u", "ng": "2"}),
            "MB", "not drawn alike with MA")


def test_capacitor_in_a_matched_set_fails():
    c = cell_with(nmos("MA"), cmim("C1"))
    c.rows.append(DeviceRow("r", ["MA", "C1"], ("MA", "C1"), matched=[MatchedSet("u", ("MA", "C1"))]))
    refused(c, "C1", "not a MOS unit")
