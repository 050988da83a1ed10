import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case():
    return (CASES / "fingers.spice").read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X") and "sg13_" in line}


def test_nine_switch_fingers_become_one_device_with_m():
    merged = devices(merge_fingers.merge(case()))
    assert merged["X0"] == "X0 out gate_n vss vss sg13_lv_nmos ad=1p pd=6u as=0.5p ps=6.5u w=5u l=0.13u pre_layout=0 m=9"
    assert not {f"X{index}" for index in range(1, 9)} & set(merged)


def test_fingers_drawn_the_other_way_join_only_with_their_areas_exchanged():
    lines = case()
    reversed_first = [line for line in lines if not line.startswith("X")][:3]
    reversed_first += [line for line in lines if line.startswith("X")][::-1] + [line for line in lines if not line.startswith("X")][3:]
    merged = devices(merge_fingers.merge(reversed_first))
    # X23 now comes first; the switch group starts at X8, whose drain is out
    assert merged["X8"].endswith("m=9")
    without_exchange = [line.replace("ad=0.5p pd=6.5u as=1p ps=6u", "ad=1p pd=6u as=0.5p ps=6.5u") for line in lines]
    split = devices(merge_fingers.merge(without_exchange))
    assert split["X0"].endswith("m=6") and split["X1"].endswith("m=3")


def test_a_driver_of_three_fingers_becomes_one_device():
    merged = devices(merge_fingers.merge(case()))
    assert merged["X10"].endswith("m=3")
    assert "X11" not in merged and "X12" not in merged


def test_fingers_on_a_kept_net_keep_a_line_each():
    lines = case()
    merged = merge_fingers.merge(lines, keep=("gate_x",))
    assert [line for line in merged if " gate_x vdd vdd " in line] == [line for line in lines if " gate_x vdd vdd " in line]
    assert devices(merged)["X0"].endswith("m=9")


def test_fingers_that_differ_in_gate_length_bulk_or_area_stay_apart():
    merged = devices(merge_fingers.merge(case()))
    assert {"X20", "X21", "X22", "X23"} <= set(merged)
    assert not any(merged[name].endswith("m=1") for name in merged)


def test_other_lines_are_kept_in_order():
    lines = case()
    merged = merge_fingers.merge(lines)
    others = [line for line in lines if not (line.startswith("X") and "sg13_" in line)]
    assert [line for line in merged if not (line.startswith("X") and "sg13_" in line)] == others


def test_a_mos_without_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        merge_fingers.merge([".subckt core a b", "X0 a g b vss sg13_lv_nmos l=0.13u", ".ends"])


def test_a_mos_with_too_few_nets_fails():
    with pytest.raises(NetlistError, match="four nets"):
        merge_fingers.merge([".subckt core a b", "X0 a g vss sg13_lv_nmos w=1u l=0.13u", ".ends"])


def test_a_mos_with_m_already_fails():
    with pytest.raises(NetlistError, match="has m already"):
        merge_fingers.merge([".subckt core a b", "X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2", ".ends"])


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "core.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "fingers.spice"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* groups of parallel MOS fingers")
    assert sum(1 for line in text.splitlines() if "sg13_lv_" in line) == 6
