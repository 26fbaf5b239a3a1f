import json
import random
from dataclasses import replace
from pathlib import Path

import pytest

from fescue_sizer import files
from fescue_sizer.cells.ffota import Circuit, Mim, Mos, Resistor, from_record, netlist, to_record
from fescue_sizer.errors import FescueError
from fescue_sizer.size import ffota as size
from test_size import hand_data, lookup, passives, stand_in, table

ROOT = Path(__file__).resolve().parent.parent


def small_circuit():
    return Circuit(
        (Mos("M5P", "pfet_01v8_lvt", "OUTP", "x1p", "VDD", "VDD", 0.5, 9.87, 2, 3, "gm2", 21.3e-6, 11.2, 0.9, 0.0),
         Mos("M1P", "nfet_01v8_lvt", "x1p", "INP", "tail", "VSS", 0.3, 10.0, 1, 2, "pair", 50e-6, 18.0, 0.6, 0.2),
         Mos("MSS", "pfet_01v8", "dead", "ocm", "VDD", "VDD", 1.0, 4.0, 1, 1, "startup", 0.0, 0.0, 0.0, 0.0)),
        (Mim("CXP", "x1p", "VDD", 10.0, 10.0, 4), Mim("CXPT", "x1p", "VDD", 10.0, 3.5, 1)),
        (Resistor("RCP", size.RESISTOR, "gffp", "vbff", 2.85, 34.23, 2, 49.1e3),
         Resistor("RSP", "sky130_fd_pr__res_high_po", "OUTP", "ocm", 0.69, 33.335, 3, 50e3)),
        0.29)


def written(tmp_path, data):
    path = tmp_path / "ffota.json"
    files.write_json(path, data)
    return path


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# ROUND TRIP
def test_small_circuit_reads_back_to_the_same_netlist(tmp_path):
    circuit_ = small_circuit()
    back = from_record(written(tmp_path, to_record(circuit_)))
    assert netlist(back, "test") == netlist(circuit_, "test")
    # The record keeps each device's current over all its units
    for before, after in zip(circuit_.devices, back.devices):
        assert after.unit_a == pytest.approx(before.unit_a, rel=1e-12)
        assert replace(after, unit_a=before.unit_a) == before
    assert back.capacitors == circuit_.capacitors
    assert [replace(part, ohm=0.0) for part in back.resistors] == [replace(part, ohm=0.0) for part in circuit_.resistors]
    assert [part.ohm for part in back.resistors] == pytest.approx([part.ohm for part in circuit_.resistors], rel=1e-12)
    assert back.diffusion_um == 0.29


def test_size_record_reads_back_to_the_netlist_it_wrote(tmp_path, lookup, passives):
    circuit_, points, history = size.close(table(), hand_data(), lookup, passives,
                                           stand_in(lambda scale: 5.0e-3 * scale), 5, report=lambda text: None)
    data = size.record(table(), circuit_, points, history, lookup, ROOT / "build" / "lut", passives)
    text = netlist(from_record(written(tmp_path, data)), size.SOURCE)
    assert text == netlist(circuit_, size.SOURCE)
    assert len(device_lines(text)) > 100
    startup = data["devices"]["MSUP"]
    assert (startup["body"], startup["finger_um"]) == ("VSS", circuit_.device("MSUP").finger_um)
    assert data["resistors"]["RCN"]["plus"] == "gffn" and data["resistors"]["RCN"]["minus"] == "vbff"


# BAD RECORDS
def good(tmp_path):
    return json.loads(written(tmp_path, to_record(small_circuit())).read_text())


def fails(path, *words):
    with pytest.raises(FescueError) as error:
        from_record(path)
    text = str(error.value)
    assert str(path) in text and "\n" not in text
    for word in words:
        assert word in text
    return text


def test_missing_record_fails(tmp_path):
    fails(tmp_path / "ffota.json", "no size record")


@pytest.mark.parametrize("content, words", [
    (random.Random(7).randbytes(512), "not UTF-8 text"),
    (b'{"devices": {}\x00}', "not JSON"),
    (b"\x00", "not JSON"),
    (b'{"devices": {"M1P": "\xff\xfe"}}', "not UTF-8 text"),
    (b'{"devices": ', "not JSON"),
    (b"", "not JSON"),
    (b"[1, 2]", "not a JSON object"),
], ids=["random", "nul_inside", "nul_alone", "invalid_utf8", "cut_short", "empty", "list"])
def test_garbled_record_fails(tmp_path, content, words):
    path = tmp_path / "ffota.json"
    path.write_bytes(content)
    fails(path, words)


@pytest.mark.parametrize("keys", [
    ("devices", "M5P", "body"),
    ("devices", "MSS", "finger_um"),
    ("devices", "M1P", "vds_v"),
    ("capacitors", "CXPT", "units"),
    ("resistors", "RCP", "plus"),
    ("resistors", "RSP", "minus"),
    ("diffusion_um",),
    ("netlist_order",),
    ("resistors",),
])
def test_record_with_a_missing_key_fails(tmp_path, keys):
    data = good(tmp_path)
    group = data
    for key in keys[:-1]:
        group = group[key]
    del group[keys[-1]]
    fails(written(tmp_path, data), f"key '{'.'.join(keys)}'", "missing")


@pytest.mark.parametrize("keys, value, words", [
    (("devices", "M5P", "l_um"), "0.5", "not a number above zero"),
    (("devices", "M5P", "l_um"), 0, "not a number above zero"),
    (("devices", "M5P", "fingers"), 0, "not a whole number of at least 1"),
    (("devices", "M5P", "fingers"), 2.0, "not a whole number of at least 1"),
    (("devices", "M5P", "units"), True, "not a whole number of at least 1"),
    (("devices", "M1P", "vsb_v"), None, "not a number"),
    (("devices", "M5P", "body"), 0, "not a name"),
    (("devices", "M5P", "body"), "", "not a name"),
    (("devices", "M5P"), "M5P", "not a table"),
    (("capacitors", "CXP", "w_um"), [10.0], "not a number above zero"),
    (("resistors", "RCP", "kohm"), "49.1k", "not a number above zero"),
    (("diffusion_um",), -0.29, "not a number above zero"),
], ids=["string_length", "zero_length", "zero_fingers", "float_fingers", "bool_units", "null_vsb", "number_net",
        "empty_net", "device_not_a_table", "list_width", "string_ohm", "negative_diffusion"])
def test_record_with_a_value_of_the_wrong_kind_fails(tmp_path, keys, value, words):
    data = good(tmp_path)
    group = data
    for key in keys[:-1]:
        group = group[key]
    group[keys[-1]] = value
    fails(written(tmp_path, data), f"key '{'.'.join(keys)}'", words)


def test_record_with_a_number_that_is_not_finite_fails(tmp_path):
    path = written(tmp_path, good(tmp_path))
    path.write_text(path.read_text().replace('"diffusion_um": 0.29', '"diffusion_um": NaN'))
    fails(path, "key 'diffusion_um'", "not a number above zero")


@pytest.mark.parametrize("order", [["M5P", "M1P"], ["M5P", "M1P", "MSS", "MSS"], ["M5P", "M1P", "MSS", "M7P"],
                                   ["M5P", "M1P", 3]],
                         ids=["one_left_out", "one_twice", "one_unknown", "not_a_name"])
def test_record_whose_order_does_not_name_each_device_once_fails(tmp_path, order):
    data = good(tmp_path)
    data["netlist_order"]["devices"] = order
    fails(written(tmp_path, data), "key 'netlist_order.devices'", "each of the 3 devices once")


def test_record_whose_width_is_not_its_fingers_fails(tmp_path):
    data = good(tmp_path)
    data["devices"]["M5P"]["w_um"] = 2 * 9.87 * 1.001
    fails(written(tmp_path, data), "key 'devices.M5P.w_um'", "finger_um times fingers")
