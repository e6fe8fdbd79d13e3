import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import pin_resistance  # noqa: E402
from pin_resistance import PinError  # noqa: E402


def netlist(name="pin_resistance_netlist.spice"):
    return pin_resistance.read_netlist((CASES / name).read_text())


# the flattened cell's labels

def test_only_the_pins_at_the_bottom_edge_stay_ports():
    text, kept, unit = pin_resistance.keep_bottom_pins((CASES / "pin_resistance_cell.mag").read_text(),
                                                      pin_resistance.NETS)
    assert unit == 0.005
    assert kept["vdda"] == [("metal4", 10.0, 0.0, 12.0, 9.8)]
    assert kept["vss"] == [("metal5", 0.0, 0.6, 32.0, 3.8)]
    assert kept["vref"] == [("metal2", 0.0, 0.6, 32.0, 2.6)]
    labels = [line for line in text.splitlines() if "label" in line]
    assert not any(" vdda" in line and "metal5" in line for line in labels)
    assert sum(line.startswith("port ") for line in text.splitlines()) == 3
    assert "xcore.vdda" in text and "<< metal5 >>" in text


def test_two_stubs_at_the_bottom_edge_both_stay(tmp_path):
    text = (CASES / "pin_resistance_cell.mag").read_text().replace(
        "rlabel metal4 s 2000 0 2400 1960 4 vdda\nport 1 nsew\n",
        "rlabel metal4 s 2000 0 2400 1960 4 vdda\nport 1 nsew\nrlabel metal4 s 4000 0 4400 1960 4 vdda\nport 1 nsew\n")
    _, kept, _ = pin_resistance.keep_bottom_pins(text, pin_resistance.NETS)
    assert [rect[1] for rect in kept["vdda"]] == [10.0, 20.0]


def test_a_cell_without_a_pin_or_a_scale_fails():
    text = (CASES / "pin_resistance_cell.mag").read_text()
    with pytest.raises(PinError, match="no port label of vss"):
        pin_resistance.keep_bottom_pins(text.replace("port 2 nsew\n", ""), pin_resistance.NETS)
    with pytest.raises(PinError, match="no magscale"):
        pin_resistance.keep_bottom_pins(text.replace("magscale 1 2\n", ""), pin_resistance.NETS)


# a few lines in the form of Magic's resistance extraction (.res.ext), written for this test
RES_EXT = """scale 1000 1 500000
rnode "vdda.n0" 0 1859 8000 7962 0
rnode "vdda" 0 1890.5 2000 0 0
rnode "vss" 0 12.5 0 120 0
rnode "vref" 0 3.2 0 120 0
resist "vdda.n0" "vdda" 0.1
"""


def test_each_kept_pin_is_one_drive_point():
    text = RES_EXT
    kept = {"vdda": [("metal4", 10.0, 0.0, 12.0, 9.8)], "vss": [("metal5", 0, 0.6, 32, 3.8)]}
    assert pin_resistance.drive_points(text, kept) == {"vdda": [(2000, 0)], "vss": [(0, 120)]}
    with pytest.raises(PinError, match="2 drive points named vdda, not 1"):
        pin_resistance.drive_points(text + 'rnode "vdda" 0 17311.3 0 55279 0\n', kept)
    with pytest.raises(PinError, match="cannot be read"):
        pin_resistance.drive_points(text + 'rnode "vss.n2" 0 1.0 x 5 0\n', kept)


# the extracted netlist

def test_netlist_joins_continuations_and_keeps_resistors_and_devices():
    resistors, devices = netlist()
    assert len(resistors) == 9 and ("vdda", "vdda.n1", 1.0) in resistors
    assert devices[1] == ("X2", ["vdda.t2", "vbp", "vout.t1", "vdda.t3"], "sky130_fd_pr__pfet_01v8")


def test_bodies_are_not_sinks_but_gates_and_plates_are():
    _, devices = netlist()
    assert pin_resistance.terminals(devices, "vdda") == {"vdda.t1", "vdda.t2"}
    assert pin_resistance.terminals(devices, "vss") == {"vss.t1", "vss.t3"}
    assert pin_resistance.terminals(devices, "vref") == {"vref.t0"}


@pytest.mark.parametrize("net, ohms", [("vdda", 1.0 + 2.0 / 2), ("vss", 1 / (1 / 3.0 + 1 / 0.2)), ("vref", 7.5)])
def test_known_resistance_from_the_pin_to_its_devices(tmp_path, net, ohms):
    resistors, devices = netlist()
    value, count = pin_resistance.resistance(resistors, devices, net, tmp_path)
    assert value == pytest.approx(ohms, rel=1e-6)
    assert count == len(pin_resistance.terminals(devices, net))


def test_a_garbled_or_empty_netlist_fails():
    with pytest.raises(PinError, match="resistor that cannot be read"):
        netlist("pin_resistance_netlist_garbled.spice")
    with pytest.raises(PinError, match="no resistor"):
        pin_resistance.read_netlist("* empty\n.subckt a b\n.ends\n")
    with pytest.raises(PinError, match="line that cannot be read"):
        pin_resistance.read_netlist("R0 a b 1.0\nQ1 a b c npn\n")


def test_a_net_whose_pin_reaches_no_device_fails(tmp_path):
    resistors, devices = netlist()
    cut = [resistor for resistor in resistors if resistor[:2] != ("vref", "vref.t0")] + [("vref", "vref.n5", 1.0)]
    with pytest.raises(PinError, match="no device terminal of vref is reached"):
        pin_resistance.resistance(cut, devices, "vref", tmp_path)
    with pytest.raises(PinError, match="no device terminal is on vin"):
        pin_resistance.resistance(resistors, devices, "vin", tmp_path)


def test_a_resistor_between_two_nets_fails(tmp_path):
    resistors, devices = netlist()
    with pytest.raises(PinError, match="joins vdda.n1 of vdda to vss"):
        pin_resistance.resistance(resistors + [("vdda.n1", "vss", 1.0)], devices, "vdda", tmp_path)


def test_a_missing_gds_or_magic_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="does not exist"):
        pin_resistance.main(["--gds", str(tmp_path / "none.gds"), "--folder", str(tmp_path)])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PinError, match="magic is not on PATH"):
        pin_resistance.magic(tmp_path, "flatten", "quit -noprompt\n", ["colpreamp_flat.mag"])
