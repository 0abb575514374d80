import pytest

from runeye_meas import MeasurementError
from runeye_meas.netlist import core_groups, cut_gates, mos_terminals, net_capacitance, subcircuit

CASES = __import__("pathlib").Path(__file__).parent / "cases"
CUTS = {
    "gate_sig": ("m1g_sig", ("in_sig", "out_sig")),
    "gate_rep": ("m1g_rep", ("in_rep", "out_rep")),
}


def devices_on(text, gate):
    _, lines = subcircuit(text, "rgc_core_open")
    return [t for t in map(mos_terminals, lines) if t and t[1] == gate]


# SCHEMATIC FORM
def test_schematic_core_is_cut_once_a_side():
    netlist = (CASES / "core_schematic.spice").read_text()
    opened, moved = cut_gates(netlist, "rgc_core", CUTS)
    assert moved == {"gate_sig": 1, "gate_rep": 1}
    assert opened.splitlines()[0].split()[-4:] == ["gate_sig", "m1g_sig", "gate_rep", "m1g_rep"]
    assert [t[:3] for t in devices_on(opened, "m1g_sig")] == [("out_sig", "m1g_sig", "in_sig")]
    # the booster still drives gate_sig, and nothing else moved
    assert devices_on(opened, "gate_sig") == []
    assert "XRBS2 rb_mid_sig gate_sig vss" in opened


# EXTRACTED FORM
def test_extracted_fingers_are_all_cut_whatever_their_names_and_order():
    netlist = (CASES / "core_extracted.spice").read_text()
    opened, moved = cut_gates(netlist, "rgc_core", CUTS)
    assert moved == {"gate_sig": 4, "gate_rep": 4}
    assert len(devices_on(opened, "m1g_sig")) == 4
    assert len(devices_on(opened, "m1g_rep")) == 4
    # a wire capacitance on the gate net stays on the booster side
    assert "C3 gate_sig vss 2.1f" in opened


def test_continuation_lines_are_joined():
    _, lines = subcircuit((CASES / "core_extracted.spice").read_text(), "rgc_core")
    joined = [line for line in lines if line.startswith("X7 ")]
    assert len(joined) == 1 and "w=10" in joined[0] and "l=0.15" in joined[0]


def test_mos_terminals_ignores_other_elements():
    assert mos_terminals("C1 in_sig vss 3f") is None
    assert mos_terminals("XR1 vdd out_sig vss sky130_fd_pr__res_high_po w=1.41 l=3.95") is None
    assert mos_terminals("X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1") == ("a", "b", "c", "d", "sky130_fd_pr__nfet_01v8")


# FAILURES
def test_device_on_the_gate_net_with_another_channel_fails():
    netlist = (CASES / "core_schematic.spice").read_text()
    wrong = netlist.replace("XM1S out_sig gate_sig in_sig vss", "XM1S out_sig gate_sig boost_sig vss")
    with pytest.raises(MeasurementError, match="channel"):
        cut_gates(wrong, "rgc_core", CUTS)


def test_missing_m1_fails():
    netlist = (CASES / "core_schematic.spice").read_text()
    gone = "\n".join(line for line in netlist.splitlines() if not line.startswith("XM1R"))
    with pytest.raises(MeasurementError, match="gate_rep"):
        cut_gates(gone, "rgc_core", CUTS)


def test_missing_or_repeated_subcircuit_fails():
    netlist = (CASES / "core_schematic.spice").read_text()
    with pytest.raises(MeasurementError, match="0 times"):
        cut_gates(netlist.replace("rgc_core", "other_core"), "rgc_core", CUTS)
    with pytest.raises(MeasurementError, match="2 times"):
        cut_gates(netlist + netlist, "rgc_core", CUTS)


def test_truncated_subcircuit_fails():
    netlist = (CASES / "core_schematic.spice").read_text()
    with pytest.raises(MeasurementError):
        cut_gates(netlist.split(".ends")[0], "rgc_core", CUTS)


# NOISE GROUPS
def test_core_groups_of_the_schematic_form():
    groups = core_groups((CASES / "core_schematic.spice").read_text())
    assert groups == {
        "xm1s": "m1", "xmbs": "booster", "xrbs1": "booster", "xrbs2": "booster", "xmss": "input_sink",
        "xm1r": "m1", "xmbr": "booster", "xrbr1": "booster", "xrbr2": "booster", "xmsr": "input_sink",
    }


def test_core_groups_of_the_extracted_form():
    groups = core_groups((CASES / "core_extracted.spice").read_text())
    assert [groups[f"x{i}"] for i in range(8)] == ["m1"] * 8
    assert [groups[f"x{i}"] for i in range(8, 12)] == ["booster"] * 4
    assert groups["x12"] == "dummy"
    assert all(groups[f"x{i}"] == "booster" for i in range(13, 17))
    assert "c0" not in groups


def test_core_groups_reject_an_unknown_net():
    netlist = (CASES / "core_schematic.spice").read_text().replace("XRBS1 vdd rb_mid_sig", "XRBS1 vdd a_12_34#")
    with pytest.raises(MeasurementError, match="xrbs1"):
        core_groups(netlist)


# WIRING CAPACITANCE
def test_net_capacitance_adds_both_ends_of_every_capacitor():
    total = net_capacitance((CASES / "core_extracted.spice").read_text())
    assert total["in_sig"] == pytest.approx(21.4e-15)
    assert total["gate_sig"] == pytest.approx(3.4e-15)
    assert total["out_sig"] == pytest.approx(1.3e-15)
    assert total["vss"] == pytest.approx((21.4 + 21.6 + 2.1) * 1e-15)


def test_net_capacitance_rejects_a_garbled_or_empty_netlist():
    netlist = (CASES / "core_extracted.spice").read_text()
    with pytest.raises(MeasurementError):
        net_capacitance(netlist.replace("C3 gate_sig vss 2.1f", "C3 gate_sig vss"))
    with pytest.raises(MeasurementError, match="not a number"):
        net_capacitance(netlist.replace("C3 gate_sig vss 2.1f", "C3 gate_sig vss 2.1pico"))
    with pytest.raises(MeasurementError, match="no wiring"):
        net_capacitance((CASES / "core_schematic.spice").read_text())
