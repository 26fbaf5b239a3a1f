import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from fescue_sizer import files
from fescue_sizer.cells.ffota import PORTS, Mim, Resistor, instance_names, to_record
from fescue_sizer.errors import FescueError
from fescue_sizer.layout import ffota, magic, rules
from fescue_sizer.layout.magic import Rect
from fescue_sizer.layout.probe import Drawn
from fescue_sizer.size import ffota as size
from test_size import hand_data, lookup, passives, stand_in, table  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit(lookup, passives):  # noqa: F811
    return size.close(table(), hand_data(), lookup, passives, stand_in(lambda scale: 5.0e-3 * scale), 5,
                      report=lambda text: None)[0]


def pieces(groups):
    return [piece for group in groups for row in group.rows for piece in row.pieces]


def resized(circuit_, units=None, fingers=None, capacitors=None):
    devices = tuple(replace(device, units=(units or {}).get(device.name, device.units),
                            fingers=(fingers or {}).get(device.name, device.fingers))
                    for device in circuit_.devices)
    parts = tuple(replace(part, units=(capacitors or {}).get(part.name, part.units)) for part in circuit_.capacitors)
    return replace(circuit_, devices=devices, capacitors=parts)


# THE FLOORPLAN
def test_every_finger_of_the_schematic_is_drawn_once(circuit):
    groups = ffota.plan(circuit)
    drawn = {}
    for piece in pieces(groups):
        if piece.dummy or piece.resistor:
            continue
        drawn.setdefault(piece.name, 0.0)
        drawn[piece.name] += piece.parameters["w"] * piece.parameters["nf"]
    for device in circuit.devices:
        names = instance_names(device.name, device.units)
        total = sum(width for name, width in drawn.items() if name in names or name.rsplit("_", 1)[0] in names)
        assert total == pytest.approx(magic.snap(device.finger_um) * device.fingers * device.units, rel=1e-9), device.name


def test_dummies_sit_on_their_rings_rail(circuit):
    for group in ffota.plan(circuit):
        dummies = [piece for row in group.rows for piece in row.pieces if piece.dummy]
        assert len(dummies) >= 2 * len(group.rows)
        assert all(set(piece.nets) | {piece.gate} == {group.rail} for piece in dummies)


def test_pair_is_a_cross_quad(circuit):
    groups = {group.name: group for group in ffota.plan(circuit)}
    first, second = ([piece.name for piece in row.pieces if not piece.dummy] for row in groups["pair"].rows)
    assert first == ["M1P_1", "M1N_1"]
    assert second == ["M1N_2", "M1P_2"]


def test_feedforward_row_is_abba_about_the_axis(circuit):
    groups = {group.name: group for group in ffota.plan(circuit)}
    sides = [piece.name[:3] for piece in groups["feedforward"].rows[0].pieces if not piece.dummy]
    assert sides[:4] == ["M7P", "M7N", "M7N", "M7P"]
    assert sides == sides[::-1]


def test_interleaving_keeps_each_set_in_order_either_way_round():
    first = [ffota.Piece(f"A{index}", "g", {}, "", []) for index in range(4)]
    second = [ffota.Piece(f"B{index}", "g", {}, "", []) for index in range(4)]
    assert [p.name for p in ffota.interleaved(first, second)] == ["A0", "B0", "B1", "A1", "A2", "B2", "B3", "A3"]
    assert [p.name for p in ffota.interleaved(second, first)] == ["B0", "A0", "A1", "B1", "B2", "A2", "A3", "B3"]
    with pytest.raises(FescueError, match="have 4 and 3 fingers"):
        ffota.interleaved(first, second[:3])


def test_resistor_chain_folds_at_alternate_heads():
    segments = ffota.segments_of(Resistor("RCP", size.RESISTOR, "gffp", "vbff", 2.85, 34.23, 4, 49e3))
    assert [piece.nets for piece in segments] == [["gffp", "rcp_1"], ["rcp_2", "rcp_1"], ["rcp_2", "rcp_3"],
                                                  ["vbff", "rcp_3"]]
    assert all(piece.generator == "sky130_fd_pr__res_xhigh_po_2p85" for piece in segments)


def test_missing_or_extra_device_fails(circuit):
    short = replace(circuit, devices=tuple(device for device in circuit.devices if device.name != "MB"))
    with pytest.raises(FescueError, match="lacks MB"):
        ffota.plan(short)
    extra = replace(circuit, devices=circuit.devices + (replace(circuit.devices[0], name="MX"),))
    with pytest.raises(FescueError, match="no place for MX"):
        ffota.plan(extra)


def test_start_up_devices_may_be_absent(circuit):
    without = replace(circuit, devices=tuple(device for device in circuit.devices if device.name not in ffota.STARTUP))
    names = {piece.name for piece in pieces(ffota.plan(without))}
    assert not names & set(ffota.STARTUP)
    assert "MB" in names


def test_odd_pair_cannot_make_a_cross_quad(circuit):
    with pytest.raises(FescueError, match="even and equal"):
        ffota.plan(resized(circuit, units={"M1P": 3, "M1N": 3}))


# CAPACITOR STACKS
@pytest.mark.parametrize("units, arrays", [
    (33, [(3, 11)]),
    (34, [(3, 9), (1, 7)]),
    (27, [(3, 9)]),
    (29, [(2, 10), (1, 9)]),
    (11, [(1, 11)]),
    (12, [(2, 6)]),
    (9, [(1, 9)]),
    (1, [(1, 1)]),
])
def test_stack_splits_units_into_even_columns_and_a_rest_beside(units, arrays, monkeypatch):
    monkeypatch.setattr(rules, "MIM_ROWS", 11)
    stack = ffota.stack_of([Mim("CXP", "x1p", "VDD", 10.0, 10.0, units)])
    assert [(array.columns, array.rows) for array in stack.arrays] == arrays
    assert sum(array.columns * array.rows for array in stack.arrays) == units
    assert all(array.rows <= rules.MIM_ROWS for array in stack.arrays)
    assert [array.beside for array in stack.arrays] == [False] + [True] * (len(arrays) - 1)


def test_stack_keeps_its_trim_above():
    stack = ffota.stack_of([Mim("CCP", "gffp", "INN", 10.0, 10.0, 9), Mim("CCPT", "gffp", "INN", 10.0, 7.02, 1)])
    assert [(array.name, array.l) for array in stack.arrays] == [("CCP", 10.0), ("CCPT", 7.02)]


def test_stack_of_two_nets_or_two_widths_fails():
    with pytest.raises(FescueError, match="does not share the nets"):
        ffota.stack_of([Mim("CCP", "gffp", "INN", 10.0, 10.0, 9), Mim("CCPT", "gffp", "INP", 10.0, 7.02, 1)])
    with pytest.raises(FescueError, match="2 widths"):
        ffota.stack_of([Mim("CCP", "gffp", "INN", 10.0, 10.0, 9), Mim("CCPT", "gffp", "INN", 8.0, 7.02, 1)])


def test_unknown_capacitor_fails(circuit):
    extra = replace(circuit, capacitors=circuit.capacitors + (Mim("CQ", "a", "b", 10.0, 10.0, 1),))
    with pytest.raises(FescueError, match="the size record holds"):
        ffota.stacks(extra)


# TRACKS
def row_with(taps):
    row = ffota.Row("test", [], "VSS")
    row.taps = lambda: taps
    return row


def test_nets_apart_share_a_track_height():
    gap = rules.TRACK_SHARE + 2 * rules.TRACK_END
    row = row_with([("below", "a", 0.0), ("below", "a", 5.0), ("below", "b", 5.0 + gap + 0.01)])
    row.plan_tracks({})
    assert len(row.slots["below"]) == 1


def test_nets_just_too_close_take_two_track_heights():
    gap = rules.TRACK_SHARE + 2 * rules.TRACK_END
    for order in (1, -1):
        taps = [("below", "a", 0.0), ("below", "a", 5.0), ("below", "b", 5.0 + gap - 0.01)]
        row = row_with(taps[::order])
        row.plan_tracks({})
        assert len(row.slots["below"]) == 2


def test_p_and_n_tracks_take_mirrored_slots_either_order():
    for order in (1, -1):
        taps = [("above", "gffp", 0.0), ("above", "gffn", 1.0), ("above", "OUTP", 0.5), ("above", "OUTN", 2.0),
                ("above", "VSS", 3.0)]
        row = row_with(taps[::order])
        row.plan_tracks({})
        slots = [[track.net for track in slot] for slot in row.slots["above"]]
        assert len(slots) == 5
        assert slots[2] == ["VSS"]
        assert {slots[0][0], slots[4][0]} in ({"gffp", "gffn"}, {"OUTP", "OUTN"})
        assert {slots[1][0], slots[3][0]} in ({"gffp", "gffn"}, {"OUTP", "OUTN"})
        # Each p net sits as deep from its end as its n net from the other
        depth = {slot[0]: min(index, 4 - index) for index, slot in enumerate(slots)}
        assert depth["gffp"] == depth["gffn"] and depth["OUTP"] == depth["OUTN"]


def test_p_and_n_tracks_apart_share_a_slot():
    row = row_with([("below", "x1p", -30.0), ("below", "x1n", 30.0)])
    row.plan_tracks({})
    assert [[track.net for track in slot] for slot in row.slots["below"]] == [["x1p", "x1n"]]


def test_track_reaches_its_risers():
    row = row_with([("above", "a", 1.0)])
    row.plan_tracks({"a": [-20.0, 30.0]})
    assert row.tracks[("above", "a")].span == (-20.0 - rules.TRACK_END, 30.0 + rules.TRACK_END)


# LATCH-UP REACH
def group_with(bodies):
    group = ffota.Group("test", [ffota.Row("test", [], "VSS")], "VSS")
    for index, body in enumerate(bodies):
        piece = ffota.Piece(f"D{index}", "sky130_fd_pr__nfet_01v8", {}, "", [])
        piece.drawn = Drawn(body, {"diffusion": [body]})
        group.rows[0].pieces.append(piece)
    group.ring = Rect(0.0, 0.0, 100.0, 40.0)
    group.sides = [0.3, 99.7]
    group.ribs = []
    return group


def test_farthest_point_from_a_tap_is_the_worst_of_all_pieces_either_order():
    near = Rect(2.0, 2.0, 4.0, 4.0)
    far = Rect(40.0, 14.0, 60.0, 26.0)
    for bodies in ((near, far), (far, near)):
        assert group_with(bodies).farthest_from_tap() == pytest.approx(19.7, abs=0.01)


def test_diffusion_just_inside_and_just_past_the_reach():
    inside = rules.LATCHUP_REACH - 0.1
    past = rules.LATCHUP_REACH + 0.1
    assert group_with([Rect(20.0, 0.3 + inside - 1.0, 22.0, 0.3 + inside)]).farthest_from_tap() <= rules.LATCHUP_REACH
    assert group_with([Rect(20.0, 0.3 + past - 1.0, 22.0, 0.3 + past)]).farthest_from_tap() > rules.LATCHUP_REACH
    group_with([Rect(20.0, 0.3 + inside - 1.0, 22.0, 0.3 + inside)]).check_reach()
    with pytest.raises(FescueError, match="past the latch-up reach"):
        group_with([Rect(20.0, 0.3 + past - 1.0, 22.0, 0.3 + past)]).check_reach()


def test_resistor_has_no_diffusion_to_reach():
    group = group_with([Rect(2.0, 2.0, 4.0, 4.0)])
    resistor = ffota.Piece("R0", "sky130_fd_pr__res_xhigh_po_1p41", {}, "", [])
    resistor.drawn = Drawn(Rect(40.0, 14.0, 60.0, 26.0), {})
    group.rows[0].pieces.append(resistor)
    assert resistor.resistor
    assert group.farthest_from_tap() == pytest.approx(3.7, abs=0.01)


# DRAWN BY MAGIC
def drawn_layout(circuit_, folder):
    record = folder / "ffota.json"
    files.write_json(record, to_record(circuit_))
    script = ffota.build_script({}, "tests/test_layout_ffota.py", record=record, folder=folder / "probe")
    (folder / "ffota.tcl").write_text(script.finish("ffota.gds"))
    magic.run((folder / "ffota.tcl").resolve(), folder)
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(folder / "ffota.gds"))
    return layout


def texts(layout):
    found = set()
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def instance_names_in(layout):
    return {instance.property(61) for instance in layout.top_cell().each_inst()}


@pytest.mark.parametrize("change", [
    {},
    {"units": {"M5P": 9, "M5N": 9}, "fingers": {"M7P": 3, "M7N": 3}, "capacitors": {"CXP": 34, "CXN": 34}},
])
def test_layout_draws_every_device_and_label(circuit, tmp_path, change):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    circuit_ = resized(circuit, **change)
    layout = drawn_layout(circuit_, tmp_path)
    assert set(PORTS) | set(ffota.INNER) <= texts(layout)
    names = instance_names_in(layout)
    for device in circuit_.devices:
        for name in instance_names(device.name, device.units):
            assert name in names or f"{name}_1" in names, name


def test_record_missing_fails(tmp_path):
    with pytest.raises(FescueError, match="no size record"):
        ffota.build_script({}, "test", record=tmp_path / "none.json", folder=tmp_path / "probe")


def test_record_garbled_fails(tmp_path):
    path = tmp_path / "ffota.json"
    path.write_bytes(b"\x00\xff{not json")
    with pytest.raises(FescueError, match="not UTF-8|not JSON"):
        ffota.build_script({}, "test", record=path, folder=tmp_path / "probe")


# SHIELDING
def net_regions(layout, names):
    """Metal 1, 2 and 3 of each named net, traced from its metal 3 label.

    Traced no higher than metal 3: a via3 on a MIM top plate stands over the bottom plate's metal 3
    sheet, and without capm it would join the two."""
    import klayout.db as db
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
    stack = [("li1", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via1", 68, 44), ("met2", 69, 20),
             ("via2", 69, 44), ("met3", 70, 20)]
    layers = {name: l2n.make_layer(layout.layer(number, purpose), name) for name, number, purpose in stack}
    label = l2n.make_text_layer(layout.layer(70, 5), "met3_label")
    for name in layers:
        l2n.connect(layers[name])
    for (lower, _, _), (upper, _, _) in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["met3"], label)
    l2n.extract_netlist()
    top = l2n.netlist().top_circuit()
    found = {}
    for name in names:
        net = top.net_by_name(name)
        if net is None:
            raise AssertionError(f"no net {name} in the layout")
        found[name] = {metal: l2n.shapes_of_net(net, layers[metal], True) for metal in ("met1", "met2", "met3")}
    return found


@pytest.mark.xfail(strict=True, reason="listed miss misses:ffota_shielding: no grounded metal 1 or metal 3 is drawn "
                                       "along the input and gff tracks, which other nets' metal 3 risers cross")
def test_input_and_gff_routes_are_shielded(circuit, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    shielded = ("INP", "INN", "gffp", "gffn")
    regions = net_regions(drawn_layout(circuit, tmp_path), shielded + ("VSS",))
    ground = regions["VSS"]
    for name in shielded:
        route = regions[name]
        assert not route["met2"].is_empty(), name
        bare_above = route["met2"] - route["met3"] - ground["met3"]
        bare_below = route["met2"] - route["met1"] - ground["met1"]
        assert bare_above.is_empty() and bare_below.is_empty(), name


# COMMON CENTROID
def centroid(layout, prefix):
    boxes = [instance.dbbox() for instance in layout.top_cell().each_inst()
             if (instance.property(61) or "").startswith(prefix)]
    if not boxes:
        raise AssertionError(f"no instance named {prefix}*")
    area = sum(box.area() for box in boxes)
    return (sum(box.center().x * box.area() for box in boxes) / area,
            sum(box.center().y * box.area() for box in boxes) / area)


def test_rc_sides_share_a_centroid(circuit, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    layout = drawn_layout(circuit, tmp_path)
    assert centroid(layout, "RCP") == pytest.approx(centroid(layout, "RCN"), abs=0.01)


@pytest.mark.xfail(strict=True, reason="listed miss misses:ffota_cc_cz_centroid: Cc and CZ of the two sides are "
                                       "mirrored stacks either side of the axis, not common-centroid pairs")
def test_cc_and_cz_sides_share_a_centroid(circuit, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    layout = drawn_layout(circuit, tmp_path)
    for p, n in (("CCP", "CCN"), ("CZP", "CZN")):
        assert centroid(layout, p) == pytest.approx(centroid(layout, n), abs=0.01), p


# STACKS AS DRAWN
def test_trim_lines_up_with_the_inner_column_above_it(circuit, tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    # Two full columns over a one-unit trim: a trim centred under them would run its stub up
    # between the columns, across the bottom plate's met4
    circuit_ = resized(circuit, capacitors={"CXP": 26, "CXN": 26})
    assert {"CXPT", "CXNT"} <= {part.name for part in circuit_.capacitors}
    layout = drawn_layout(circuit_, tmp_path)
    boxes = {instance.property(61): instance.dbbox() for instance in layout.top_cell().each_inst()}
    assert boxes["CXP"].width() > boxes["CXPT"].width()
    assert boxes["CXPT"].right == pytest.approx(boxes["CXP"].right, abs=0.01)
    assert boxes["CXNT"].left == pytest.approx(boxes["CXN"].left, abs=0.01)
    assert boxes["CXPT"].top < boxes["CXP"].bottom and boxes["CXNT"].top < boxes["CXN"].bottom
