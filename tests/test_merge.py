import os
import re

import pytest

from layout import merge

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(tmp_path, case):
    out = tmp_path / "out.spice"
    status = merge.main(["merge", os.path.join(CASES, case), str(out)])
    return status, out.read_text().splitlines()


def device(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    fields = line.split()
    params = dict(item.split("=") for item in fields[6:])
    return fields[1:6], params


def test_fingers_merge_with_sizes_summed(tmp_path):
    status, lines = run(tmp_path, "merge_fingers.spice")
    assert status == 0
    nets, params = device(lines, "X0")
    assert nets == ["d", "g", "s", "b", "sg13_hv_nmos"]
    assert params["w"] == "4u" and params["ng"] == "2" and params["l"] == "1u"
    # X1 runs the other way: its as is X0's ad side
    assert params["ad"] == "2p" and params["as"] == "4p"
    assert params["pd"] == "6u" and params["ps"] == "8u"
    assert not any(line.startswith("X1 ") for line in lines)


def test_series_and_other_lengths_stay_apart(tmp_path):
    _, lines = run(tmp_path, "merge_fingers.spice")
    assert device(lines, "X2")[1]["w"] == "2u"
    assert device(lines, "X3")[1]["l"] == "2u"
    mos = [line for line in lines if re.search(r"\bsg13_hv_nmos\b", line)]
    assert len(mos) == 3


def test_capacitors_and_resistors_kept(tmp_path):
    _, lines = run(tmp_path, "merge_fingers.spice")
    assert "X4 d s cap_cmim l=5u w=5u" in lines
    assert "X6 d a_10_20# b rppd l=2u w=2u b=0" in lines
    assert "C0 d s 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_resistor_named_by_its_nets(tmp_path):
    _, lines = run(tmp_path, "merge_fingers.spice")
    assert "Xrppd_d_e e d b rppd l=1u w=2u b=0" in lines
    assert not any(line.startswith("X5 ") for line in lines)


@pytest.mark.parametrize("case", ["merge_garbled.spice", "merge_multiplier.spice"])
def test_unreadable_device_fails(tmp_path, case):
    with pytest.raises(merge.NetlistError):
        run(tmp_path, case)


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(tmp_path, "no_such_netlist.spice")


def test_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair d s\nC0 d s 1f\n.ends pair\n")
    with pytest.raises(merge.NetlistError):
        merge.main(["merge", str(empty), str(tmp_path / "out.spice")])
