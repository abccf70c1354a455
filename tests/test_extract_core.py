# ----------------------------------------------------------------------------
# test_extract_core.py  finger merge of the core extraction
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import extract_core

CASE = Path(__file__).parent / "cases" / "extract_core_fingers.spice"
PORTS = ["IN", "OUT", "VDD", "VSS"]


@pytest.fixture(scope="module")
def netlist():
    text, summary = extract_core.rewrite(CASE.read_text(), "amp", PORTS)
    devices = {}
    for line in text.splitlines():
        if line.startswith("X"):
            device = extract_core.read_instance(line)
            devices[device["name"]] = device
    return text, summary, devices


def number(device, key):
    return extract_core.value(device["params"][key])


def test_ports_in_schematic_order(netlist):
    text, _, _ = netlist
    assert ".subckt amp IN OUT VDD VSS" in text.splitlines()


def test_two_fingers_merged(netlist):
    _, _, devices = netlist
    assert "X1" not in devices
    nmos = devices["X0"]
    assert nmos["nets"] == ["OUT", "IN", "VSS", "VSS"]
    assert number(nmos, "w") == pytest.approx(4e-6)
    assert nmos["params"]["ng"] == "2"
    assert number(nmos, "ad") == pytest.approx(0.76e-12)
    assert number(nmos, "as") == pytest.approx(1.36e-12)
    assert nmos["params"]["pre_layout"] == "0"


def test_swapped_fingers_merged(netlist):
    _, _, devices = netlist
    assert "X3" not in devices
    pmos = devices["X2"]
    assert pmos["nets"] == ["OUT", "a_100_200", "VDD", "VDD"]
    assert number(pmos, "w") == pytest.approx(8e-6)
    assert pmos["params"]["ng"] == "2"
    assert number(pmos, "ad") == pytest.approx(0.76e-12)
    assert number(pmos, "as") == pytest.approx(1.36e-12)
    assert number(pmos, "pd") == pytest.approx(4.76e-6)
    assert number(pmos, "ps") == pytest.approx(9.36e-6)


def test_different_length_not_merged(netlist):
    _, _, devices = netlist
    assert number(devices["X4"], "l") == pytest.approx(2e-6)
    assert number(devices["X4"], "w") == pytest.approx(2e-6)
    assert devices["X4"]["params"]["ng"] == "1"


def test_shorted_dummy_dropped(netlist):
    _, summary, devices = netlist
    assert "X5" not in devices
    assert summary["dummies_dropped"] == 1
    assert summary["mos_fingers"] == 6
    assert summary["mos_merged"] == 3


def test_passives_and_capacitors_kept(netlist):
    text, summary, devices = netlist
    assert devices["X6"]["model"] == "cap_cmim"
    assert devices["X7"]["model"] == "rppd"
    lines = text.splitlines()
    for capacitor in ("C0 IN OUT 1.7f", "C1 OUT VSS 2.25f", "C2 VSS a_100_200 400a",
                      "C3 VSS a_300_40 5.3f"):
        assert capacitor in lines
    assert summary["capacitors"] == 4


def test_order_of_the_extraction_does_not_matter():
    text = CASE.read_text().splitlines()
    body = [index for index, line in enumerate(text) if line[:1] in "XC"]
    shuffled = list(text)
    for index, source in zip(body, reversed(body)):
        shuffled[index] = text[source]
    first, _ = extract_core.rewrite(CASE.read_text(), "amp", PORTS)
    second, _ = extract_core.rewrite("\n".join(shuffled) + "\n", "amp", PORTS)
    assert first == second


def test_zero_capacitor_dropped(netlist):
    text, summary, _ = netlist
    assert summary["zero_capacitors_dropped"] == 1
    assert not any(line.startswith("C5 ") for line in text.splitlines())


def test_capacitor_only_net_gets_a_leak(netlist):
    text, summary, _ = netlist
    assert summary["floating"] == 1
    assert "Rleak0 a_300_40 VSS 1e15" in text.splitlines()


def test_missing_port_label_fails():
    with pytest.raises(SystemExit, match="no label for EN"):
        extract_core.rewrite(CASE.read_text(), "amp", PORTS + ["EN"])


def test_extra_port_fails():
    with pytest.raises(SystemExit, match="not in the schematic: VDD"):
        extract_core.rewrite(CASE.read_text(), "amp", ["IN", "OUT", "VSS"])


def test_mim_units_kept_and_dummy_dropped():
    units = Path(__file__).parent / "cases" / "extract_core_units.spice"
    text, summary = extract_core.rewrite(units.read_text(), "amp", PORTS)
    devices = [extract_core.read_instance(line) for line in text.splitlines() if line.startswith("X")]
    mims = [device for device in devices if device["model"] == "cap_cmim"]
    assert [device["nets"] for device in mims] == [["Z", "OUT"], ["Z", "OUT"]]
    assert summary["dummies_dropped"] == 1


def test_schematic_nets_hold_inner_nets():
    schematic = Path(__file__).parent / "cases" / "extract_core_schematic.spice"
    nets = extract_core.schematic_nets(schematic.read_text(), "amp")
    assert nets == {"IN", "OUT", "VDD", "VSS", "Z"}
