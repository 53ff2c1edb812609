"""Fault copy tests."""

import pytest

from tallycheck import config, faults

NETLIST = """* two stacks
.subckt pair A B Y Z VPWR VGND VNB
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 Z A n2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
"""


@pytest.mark.parametrize("terminals", [("Y", "n1"), ("n1", "Y"), ("y", "N1")])
def test_gate_moves_to_the_supply(terminals):
    text, name = faults.stuck_on(NETLIST, "A", terminals, "sky130_fd_pr__nfet_01v8", "VPWR")
    print(f"stuck on: {name}")
    assert name == "X1"
    assert "X1 Y VPWR n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert text.count("VPWR") == NETLIST.count("VPWR") + 1


# the same pair as an RC extraction names its nodes
RC_NETLIST = """* two stacks with wire resistance
.subckt pair A B Y Z VPWR VGND VNB
X1 Y__label0xt1 A__label1xt0 n1__a_10_20t0 VNB__label2xt0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 n1 B__label3xt0 VGND__label4xt0 VNB__label2xt1 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 Y1__label5xt0 A__label1xt1 n1__a_10_20t1 VNB__label2xt2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Rw0 A A__label1xt0 120.5
Rw1 n1 n1__a_10_20t0 39.6
.ends
"""


def test_gate_moves_to_the_supply_on_rc_nodes():
    text, name = faults.stuck_on(RC_NETLIST, "A", ("Y", "n1"), "sky130_fd_pr__nfet_01v8", "VPWR")
    print(f"stuck on: {name}")
    assert name == "X1"
    assert "X1 Y__label0xt1 VPWR n1__a_10_20t0 VNB__label2xt0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert "Rw0 A A__label1xt0 120.5" in text


def test_rc_node_of_a_longer_net_name_is_not_matched():
    with pytest.raises(config.ConfigError, match="0 sky130_fd_pr__nfet_01v8 devices with gate A between Y1 and n"):
        faults.stuck_on(RC_NETLIST, "A", ("Y1", "n"), "sky130_fd_pr__nfet_01v8", "VPWR")


def test_missing_device_fails():
    with pytest.raises(config.ConfigError, match="0 sky130_fd_pr__nfet_01v8 devices with gate B between Y and n1"):
        faults.stuck_on(NETLIST, "B", ("Y", "n1"), "sky130_fd_pr__nfet_01v8", "VPWR")


def test_two_matches_fail():
    text = NETLIST.replace("X3 Z A n2", "X3 Y A n1")
    with pytest.raises(config.ConfigError, match="2 sky130_fd_pr__nfet_01v8 devices"):
        faults.stuck_on(text, "A", ("Y", "n1"), "sky130_fd_pr__nfet_01v8", "VPWR")


def test_garbled_netlist_fails():
    with pytest.raises(config.ConfigError, match="0 sky130_fd_pr__nfet_01v8 devices"):
        faults.stuck_on("X1 Y A\n", "A", ("Y", "n1"), "sky130_fd_pr__nfet_01v8", "VPWR")


def test_study_refuses_a_netlist_without_the_device(tmp_path, monkeypatch):
    from tallycheck import studies
    netlist = tmp_path / "decoder.spice"
    netlist.write_text(".subckt tc_bdec3_1 C0 C1 C2 CP D0 D1 D2 D3 D4 D5 D6 D7 VPWR VGND VPB VNB\n.ends\n")
    monkeypatch.setattr(config, "build_dir", lambda: tmp_path / "build")
    with pytest.raises(config.ConfigError, match="0 sky130_fd_pr__nfet_01v8 devices with gate C0 between D2 and S2_1"):
        studies.stuck_on(netlist, 1)
