import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(*devices):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell a y vdd vss", *devices,
                      "Cw0 a y 1e-15", ".ends"]) + "\n"


def devices_of(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("X"):
            rows.append(merge_fingers.parse_device(line))
    return rows


def test_two_fingers_sharing_a_drain_become_one_device():
    text = netlist(f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.6 ps=5 w=2 l=0.5",
                   f"X1 vss a y vss {NFET} ad=0.6 pd=5 as=0.3 ps=2.5 w=2 l=0.5")
    merged = devices_of(merge_fingers.merge(text))
    assert len(merged) == 1
    device = merged[0]
    assert (device["drain"], device["gate"], device["source"], device["body"]) == ("y", "a", "vss", "vss")
    params = device["params"]
    assert params["w"] == pytest.approx(4)
    assert params["nf"] == 2
    # the second finger is turned, so its source area is the merged drain's
    assert params["ad"] == pytest.approx(0.6)
    assert params["as"] == pytest.approx(1.2)
    assert params["pd"] == pytest.approx(5)
    assert params["ps"] == pytest.approx(10)


def test_capacitors_and_lines_are_kept():
    text = netlist(f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5")
    merged = merge_fingers.merge(text)
    assert "Cw0 a y 1e-15" in merged
    assert ".subckt cell a y vdd vss" in merged
    assert merged.rstrip().endswith(".ends")


def test_unequal_widths_gates_or_models_stay_apart():
    text = netlist(f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5",
                   f"X1 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=3 l=0.5",
                   f"X2 y y vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5",
                   f"X3 y a vdd vdd {PFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5",
                   f"X4 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=1")
    assert len(devices_of(merge_fingers.merge(text))) == 5


def test_fingers_of_a_multi_finger_device_add_up():
    text = netlist(f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=4 l=0.5 nf=2",
                   f"X1 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5")
    # a 4 um device of two fingers is not the same size as a 2 um finger, so both stay
    assert len(devices_of(merge_fingers.merge(text))) == 2
    text = netlist(f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=4 l=0.5 nf=2",
                   f"X1 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=4 l=0.5 nf=2")
    device = devices_of(merge_fingers.merge(text))[0]
    assert device["params"]["w"] == pytest.approx(8)
    assert device["params"]["nf"] == 4


@pytest.mark.parametrize("broken", [
    f"X0 y a vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2 l=0.5",
    f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 l=0.5",
    f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3 ps=2.5 w=2u l=0.5",
    f"X0 y a vss vss {NFET} ad=0.3 pd=2.5 as=0.3\n+ ps=2.5 w=2 l=0.5",
])
def test_a_garbled_device_fails(broken):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(broken))


def test_a_netlist_without_a_subcircuit_or_devices_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("* empty\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist())


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
