#-------------------------------------------------------------------------------
# test_merge_fingers.py   parallel fingers of the extracted core
#-------------------------------------------------------------------------------

import pytest

import merge_fingers
from merge_fingers import NetlistError, merge, parse_device

FINGER = "sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0"


def devices(lines):
    """{name: (nets, parameters)} of the MOS lines."""
    found = {}
    for line in lines:
        device = parse_device(line)
        if device:
            name, nets, _, parameters = device
            found[name] = (tuple(nets), parameters)
    return found


def netlist(*body):
    return [".subckt cell d g s b", *body, "C0 d s 1.5f", ".ends"]


# known answer
def test_three_fingers_become_one_device():
    lines = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}", f"X2 d g s b {FINGER}"))
    found = devices(lines)
    assert list(found) == ["X0"]
    nets, parameters = found["X0"]
    assert nets == ("d", "g", "s", "b")
    assert merge_fingers.value(parameters["w"]) == pytest.approx(15e-6)
    assert parameters["ng"] == "3"
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(2.85e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(5.1e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(16.14e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(32.04e-6)
    assert parameters["l"] == "0.3u" and parameters["pre_layout"] == "0"


def test_other_lines_are_kept_in_place():
    lines = merge(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}"))
    assert lines[0] == ".subckt cell d g s b"
    assert lines[2:] == ["C0 d s 1.5f", ".ends"]


# a finger drawn the other way round
def test_swapped_finger_keeps_its_areas_on_its_own_nets():
    swapped = "X1 s g d b sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0"
    lines = merge(netlist(f"X0 d g s b {FINGER}", swapped))
    (nets, parameters), = devices(lines).values()
    assert nets == ("d", "g", "s", "b")
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.9e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(3.4e-12)
    assert parameters["ng"] == "2"


def test_drain_named_after_source_is_ordered():
    lines = merge(netlist(f"X0 s g d b {FINGER}"))
    (nets, parameters), = devices(lines).values()
    assert nets == ("d", "g", "s", "b")
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(1.7e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(0.95e-12)


# devices that differ stay apart
@pytest.mark.parametrize("other", [
    f"X1 d g2 s b {FINGER}",
    f"X1 d g s vss {FINGER}",
    "X1 d g s b " + FINGER.replace("l=0.3u", "l=1u"),
    "X1 d g s b " + FINGER.replace("sg13_lv_nmos", "sg13_hv_nmos"),
])
def test_unlike_devices_are_not_merged(other):
    for order in ([f"X0 d g s b {FINGER}", other], [other, f"X0 d g s b {FINGER}"]):
        assert len(devices(merge(netlist(*order)))) == 2


def test_subcircuits_are_merged_apart():
    lines = merge(netlist(f"X0 d g s b {FINGER}") + netlist(f"X1 d g s b {FINGER}"))
    assert list(devices(lines)) == ["X0", "X1"]


def test_fingers_already_grouped_add_up():
    lines = merge(netlist(f"X0 d g s b {FINGER} ng=4", f"X1 d g s b {FINGER}"))
    (_, parameters), = devices(lines).values()
    assert parameters["ng"] == "5"


# garbled and missing input
def test_missing_area_fails():
    with pytest.raises(NetlistError, match="ad"):
        merge(netlist("X0 d g s b sg13_lv_nmos w=5u l=0.3u pd=1u as=1p ps=1u"))


def test_garbled_number_fails():
    with pytest.raises(NetlistError, match="not a number"):
        merge(netlist("X0 d g s b " + FINGER.replace("w=5u", "w=5q")))


def test_parameter_without_value_fails():
    with pytest.raises(NetlistError, match="without a value"):
        merge(netlist(f"X0 d g s b {FINGER} ng"))


def test_command_refuses_missing_and_empty_files(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_fingers.main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(netlist(f"X0 d g s b {FINGER}", f"X1 d g s b {FINGER}")) + "\n")
    target = tmp_path / "out.spice"
    assert merge_fingers.main([str(source), str(target)]) == 0
    assert len(devices(target.read_text().splitlines())) == 1
