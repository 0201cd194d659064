#-------------------------------------------------------------------------------
# test_merge_fingers.py   parallel fingers, DAC units and MIM plates
#-------------------------------------------------------------------------------

import pytest

import merge_fingers
from merge_fingers import NetlistError, merge, parse_device, parse_plate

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


def test_length_written_two_ways_is_one_length():
    other = "X1 d g s b " + FINGER.replace("l=0.3u", "l=0.30u")
    assert len(devices(merge(netlist(f"X0 d g s b {FINGER}", other)))) == 1


def test_fingers_already_grouped_add_up():
    lines = merge(netlist(f"X0 d g s b {FINGER} ng=4", f"X1 d g s b {FINGER}"))
    (_, parameters), = devices(lines).values()
    assert parameters["ng"] == "5"


# units of DAC groups
UNIT_MIRROR  = "sg13_lv_nmos ad=1.4725p pd=8.13u as=1.4725p ps=8.13u w=7.75u l=2u pre_layout=0"
UNIT_CASCODE = "sg13_lv_nmos ad=1.4725p pd=8.13u as=1.4725p ps=8.13u w=7.75u l=1u pre_layout=0"


def dac(*body):
    return [".subckt dac vdd vss isink", *body, ".ends"]


def test_units_of_one_group_join():
    lines = merge(dac(
        f"X0 base_md mirror_gate vss vss {UNIT_MIRROR}",
        f"X7 base_hv base_gate base_md vss {UNIT_CASCODE}",
        f"X12 vss mirror_gate base_md vss {UNIT_MIRROR}",
        f"X30 base_md base_gate base_hv vss {UNIT_CASCODE}",
        f"X41 base_md mirror_gate vss vss {UNIT_MIRROR}",
        f"X55 base_hv base_gate base_md vss {UNIT_CASCODE}"))
    found = devices(lines)
    assert sorted(found) == ["X0", "X7"]
    for name, length in (("X0", "2u"), ("X7", "1u")):
        _, parameters = found[name]
        assert parameters["ng"] == "3"
        assert merge_fingers.value(parameters["w"]) == pytest.approx(23.25e-6)
        assert merge_fingers.value(parameters["as"]) == pytest.approx(3 * 1.4725e-12)
        assert parameters["l"] == length


def test_units_of_two_groups_stay_apart():
    lines = merge(dac(
        f"X0 bit0_md mirror_gate vss vss {UNIT_MIRROR}",
        f"X1 bit0_hv bit0_gate bit0_md vss {UNIT_CASCODE}",
        f"X2 bit1_md mirror_gate vss vss {UNIT_MIRROR}",
        f"X3 bit1_md mirror_gate vss vss {UNIT_MIRROR}",
        f"X4 bit1_hv bit1_gate bit1_md vss {UNIT_CASCODE}",
        f"X5 bit1_hv bit1_gate bit1_md vss {UNIT_CASCODE}"))
    found = devices(lines)
    assert sorted(found) == ["X0", "X1", "X2", "X4"]
    assert [found[name][1]["ng"] for name in ("X0", "X1", "X2", "X4")] == ["1", "1", "2", "2"]


def test_cascodes_on_one_source_with_other_gates_stay_apart():
    for first, second in (("bit0_gate", "bit1_gate"), ("bit1_gate", "bit0_gate")):
        lines = merge(dac(f"X0 hv {first} md vss {UNIT_CASCODE}", f"X1 hv {second} md vss {UNIT_CASCODE}"))
        assert len(devices(lines)) == 2


# MIM plates
def plates(lines):
    """{name: (top, bottom, w, l)} of the cap_cmim lines."""
    found = {}
    for line in lines:
        plate = parse_plate(line)
        if plate:
            name, (top, bottom), parameters = plate
            found[name] = (top, bottom, merge_fingers.value(parameters["w"]),
                           merge_fingers.value(parameters["l"]))
    return found


def test_plates_on_the_same_nets_join():
    lines = merge(dac("X30 isink vss cap_cmim l=30u w=30u",
                      "X31 isink vss cap_cmim l=30u w=30u",
                      "X32 isink vss cap_cmim l=20u w=10u",
                      "C5 isink vss 2f"))
    (top, bottom, width, length), = plates(lines).values()
    assert (top, bottom) == ("isink", "vss")
    assert width * length == pytest.approx(2 * 900e-12 + 200e-12, rel=1e-9)
    assert 2 * (width + length) == pytest.approx(2 * 120e-6 + 60e-6, rel=1e-9)
    assert width > length
    assert "C5 isink vss 2f" in lines


def test_single_plate_is_kept_as_written():
    line = "X6 vbn vss cap_cmim l=20u w=20u"
    assert merge(dac(line, "X45 iref vss cap_cmim l=20u w=20u"))[1:3] == [line, "X45 iref vss cap_cmim l=20u w=20u"]


def test_plates_on_other_nets_stay():
    lines = merge(dac("X1 bit0_gate vss cap_cmim l=26u w=26u",
                      "X2 bit1_gate vss cap_cmim l=26u w=26u",
                      "X3 bit0_gate vss cap_cmim l=26u w=26u",
                      "X4 bit1_gate vdd cap_cmim l=26u w=26u"))
    found = plates(lines)
    assert sorted(found) == ["X1", "X2", "X4"]
    assert found["X1"][2] * found["X1"][3] == pytest.approx(2 * 676e-12)
    assert found["X2"][2] * found["X2"][3] == pytest.approx(676e-12)


def test_plate_orientation_counts():
    for first, second in (("a b", "b a"), ("b a", "a b")):
        lines = merge(dac(f"X1 {first} cap_cmim l=26u w=26u", f"X2 {second} cap_cmim l=26u w=26u"))
        found = plates(lines)
        assert [found[name][:2] for name in ("X1", "X2")] == [tuple(first.split()), tuple(second.split())]


def test_plates_and_transistors_on_the_same_nets_stay_apart():
    lines = merge(netlist(f"X0 d g s b {FINGER}", "X1 d g cap_cmim l=26u w=26u", "X2 d g cap_cmim l=26u w=26u"))
    assert len(devices(lines)) == 1
    (_, _, width, length), = plates(lines).values()
    assert width * length == pytest.approx(2 * 676e-12)


def test_mim_count_is_reported(tmp_path, capsys):
    source = tmp_path / "dac.spice"
    source.write_text("\n".join(dac(*[f"X{index} isink vss cap_cmim l=30u w=30u" for index in range(30)],
                                     f"X40 md g vss vss {UNIT_MIRROR}", f"X41 md g vss vss {UNIT_MIRROR}")) + "\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert capsys.readouterr().out.endswith("MOS 2 to 1, MIM 30 to 1\n")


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


def test_plate_without_width_fails():
    with pytest.raises(NetlistError, match="no w on a MIM plate"):
        merge(dac("X1 isink vss cap_cmim l=30u"))


def test_garbled_plate_fails():
    with pytest.raises(NetlistError, match="not a number"):
        merge(dac("X1 isink vss cap_cmim l=30u w=3O0u"))
    with pytest.raises(NetlistError, match="without a value"):
        merge(dac("X1 isink vss cap_cmim l=30u w="))
    with pytest.raises(NetlistError, match="without two nets"):
        merge(dac("X1 isink cap_cmim l=30u w=30u"))


def test_mos_line_short_of_a_net_fails():
    with pytest.raises(NetlistError, match="without four nets"):
        merge(netlist(f"X0 d g s {FINGER}"))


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
