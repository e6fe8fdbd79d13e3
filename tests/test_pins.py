import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pins  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log(name="pins_log.txt"):
    return (CASES / name).read_text()


def test_known_capacitances_from_a_log():
    levels, points = pins.read_log(log())
    values = pins.figures(pins.pin_capacitances(points))
    expected = {"en_high_ff": 40, "en_low_ff": 55, "en_ff": 55, "rst_high_ff": 80, "rst_low_ff": 60, "rst_ff": 80,
                "clamp_high_ff": 12, "clamp_low_ff": 14, "clamp_ff": 14, "g4_high_ff": 30, "g4_low_ff": 25,
                "g4_ff": 30, "g2_high_ff": 35, "g2_low_ff": 45, "g2_ff": 45, "vin_ff": 4000, "vout_ff": 3500}
    assert values.keys() == expected.keys()
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-4), name
    assert levels[("vin", "read")] == [0.44749, 0.4475]


def test_capacitance_divides_by_the_pin_voltage_and_omega():
    omega = 2 * math.pi * 1e6
    voltage = complex(0.5, 0.1)
    value, phase = pins.capacitance(1e6, -1j * omega * 2e-12 * voltage, voltage)
    assert value == pytest.approx(2e-12, rel=1e-9)
    assert phase == pytest.approx(90.0)


def test_a_current_of_the_wrong_sign_fails():
    levels, points = pins.read_log(log())
    frequency, current, voltage = points[("rst", "high")]
    points[("rst", "high")] = (frequency, -current, voltage)
    with pytest.raises(pins.BenchError, match="rst high"):
        pins.pin_capacitances(points)


def test_a_resistive_pin_fails():
    levels, points = pins.read_log(log("pins_log_resistive.txt"))
    with pytest.raises(pins.BenchError, match="vin read.*not capacitive"):
        pins.pin_capacitances(points)


@pytest.mark.parametrize("name, message", [("pins_log_missing.txt", "no point line for clamp high"),
                                           ("pins_log_garbled.txt", "cannot read the numbers"),
                                           ("pins_log_twice.txt", "point rst low is there twice")])
def test_a_missing_or_garbled_log_fails(name, message):
    with pytest.raises(pins.BenchError, match=message):
        pins.read_log(log(name))


def test_an_empty_log_fails():
    with pytest.raises(pins.BenchError, match="no operating line for en high"):
        pins.read_log("")


def test_the_summing_node_must_sit_near_vref_while_enabled():
    levels, points = pins.read_log(log())
    pins.check_levels(levels, 0.45)
    with pytest.raises(pins.BenchError, match="vin read.*not near vref"):
        pins.check_levels(pins.read_log(log("pins_log_summing_low.txt"))[0], 0.45)


def test_the_summing_node_must_follow_the_output():
    levels, points = pins.read_log(log())
    levels[("rst", "high")] = [0.45, 0.47]
    with pytest.raises(pins.BenchError, match="rst high.*from the output"):
        pins.check_levels(levels, 0.45)


def test_vout_wiring_from_the_netlist():
    text = (CASES / "pins_netlist.spice").read_text()
    assert pins.net_capacitance(text, "colpreamp", "vout") == pytest.approx(14.0, rel=1e-9)
    assert pins.net_capacitance(text, "preamp_clamp", "out") == pytest.approx(100.0, rel=1e-9)


def test_a_garbled_or_wrong_netlist_fails():
    with pytest.raises(pins.BenchError, match="8x-15"):
        pins.net_capacitance((CASES / "pins_netlist_garbled.spice").read_text(), "colpreamp", "vout")
    text = (CASES / "pins_netlist.spice").read_text()
    with pytest.raises(pins.BenchError, match="no subcircuit nocell"):
        pins.net_capacitance(text, "nocell", "vout")
    with pytest.raises(pins.BenchError, match="no extracted capacitor on sampler"):
        pins.net_capacitance(text, "colpreamp", "sampler")


def test_the_deck_drives_one_pin_at_a_time():
    deck = pins.write_deck("/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    for name in ("{vdd}", "{vddd}", "{vref}"):
        assert name in deck
    blocks = deck.split("\n* ")[-len(pins.MEASUREMENTS):]
    for block, (pin, state, *rest) in zip(blocks, pins.MEASUREMENTS):
        assert block.startswith(f"{pin} {state}\n")
        driven = [line.split()[1] for line in block.splitlines() if line.startswith("alter") and "acmag=1" in line]
        assert driven == [pins.SOURCES[pin]]
        assert f"echo point {pin} {state} " in block
    down = blocks[-1]
    assert "alter rsampler resistance=1e12" in down and "alter rdrive resistance=1e-3" in down
    assert "alter ven dc=0" in down
    for block, (pin, state, *rest) in zip(blocks, pins.MEASUREMENTS):
        g4_set = "alter vg4 dc=$digital" in block
        g2_set = "alter vg2 dc=$digital" in block
        assert g4_set == (pin == "g2" or (pin, state) == ("g4", "high")), (pin, state)
        assert g2_set == ((pin, state) == ("g2", "high")), (pin, state)


def test_a_simulated_capacitor_reads_back(tmp_path):
    shutil.copy(CASES / "pins_rc.sp", tmp_path)
    levels, points = pins.read_log(pins.run_ngspice(tmp_path, "pins_rc.sp"), [("en", "high")])
    value, phase = pins.capacitance(*points[("en", "high")])
    assert value == pytest.approx(40e-15, rel=1e-4)
    assert 85 < phase < 90
    assert levels[("en", "high")] == pytest.approx([0.45, 0.45])


def test_the_bench_needs_the_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(pins.BenchError, match="SIGNOFF_DIR"):
        pins.main([])
