import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "merge_units.py"
spec = importlib.util.spec_from_file_location("merge_units", SCRIPT)
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)

UNIT = "sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=2u pre_layout=0"


def netlist(*devices):
    return "\n".join(["* cp_core, extracted by Magic", ".subckt cp_core A B VDD", *devices,
                      "Cw0 A VDD 1.5e-15", ".ends cp_core", ""])


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_identical_units_become_one_device_of_their_count():
    text = merge_units.merge(netlist(*(f"X{n} A B VDD VDD {UNIT}" for n in range(3))))
    assert len(device_lines(text)) == 1
    assert device_lines(text)[0].endswith(" m=3")
    assert "Cw0 A VDD 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends cp_core"


def test_a_finger_drawn_the_other_way_round_joins_its_device():
    forward = "X0 A B VDD VDD sg13_hv_pmos ad=1p as=2p pd=3u ps=4u w=8u l=2u"
    backward = "X1 VDD B A VDD sg13_hv_pmos ad=2p as=1p pd=4u ps=3u w=8u l=2u"
    lines = device_lines(merge_units.merge(netlist(forward, backward)))
    assert len(lines) == 1 and lines[0].endswith(" m=2")


def test_units_of_other_sizes_or_nets_stay_apart():
    lines = device_lines(merge_units.merge(netlist(f"X0 A B VDD VDD {UNIT}", f"X1 A A VDD VDD {UNIT}",
                                                   f"X2 A B VDD VDD {UNIT.replace('w=8u', 'w=4u')}")))
    assert len(lines) == 3


def test_an_existing_multiplier_is_counted():
    lines = device_lines(merge_units.merge(netlist(f"X0 A B VDD VDD {UNIT} m=2", f"X1 A B VDD VDD {UNIT}")))
    assert lines[0].endswith(" m=3")


def test_a_shorted_dummy_is_left_out():
    lines = device_lines(merge_units.merge(netlist(f"X0 VDD VDD VDD VDD {UNIT}", f"X1 A B VDD VDD {UNIT}")))
    assert len(lines) == 1 and " A B VDD VDD " in lines[0]


def test_a_garbled_device_fails():
    with pytest.raises(merge_units.MergeError):
        merge_units.merge(netlist("X0 A B VDD VDD sg13_hv_pmos w=8u l=2u garbage"))
    with pytest.raises(merge_units.MergeError):
        merge_units.merge(netlist("X0 A B VDD VDD some_other_cell w=8u"))
    with pytest.raises(merge_units.MergeError):
        merge_units.merge("X0 A B VDD VDD " + UNIT + "\n")


def test_other_kit_devices_pass_through_unchanged():
    cap = "X7 DN VSS cap_cmim w=2.06u l=2.06u"
    text = merge_units.merge(netlist(cap, f"X0 A B VDD VDD {UNIT}", f"X1 A B VDD VDD {UNIT}"))
    assert cap in text.splitlines()
    assert text.splitlines().index(cap) < text.splitlines().index(".ends cp_core")
    assert len([line for line in device_lines(text) if "sg13_hv_pmos" in line]) == 1
    with pytest.raises(merge_units.MergeError):
        merge_units.merge(netlist("X7 DN VSS cap_cmim w=2.06u l=2.06u garbage"))


def test_a_dummy_shorted_on_its_own_net_is_dropped_whatever_its_bulk():
    dummy = "X5 TAIL TAIL TAIL VSS sg13_hv_nmos ad=3.5p as=68p l=1u pd=19u ps=0.86m w=18.75u"
    text = merge_units.merge(netlist(dummy, f"X0 A B VDD VDD {UNIT}"))
    assert not [line for line in device_lines(text) if "TAIL" in line]
    assert len(device_lines(text)) == 1
