import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

LEF = ROOT / "build" / "layout" / "colpreamp.lef"


def verilog_ports(path, tmp_path):
    out = tmp_path / "view.json"
    subprocess.run(["yosys", "-q", "-p", f"read_verilog {path}; write_json {out}"], check=True)
    module = json.loads(out.read_text())["modules"]["colpreamp"]
    return [(name, port["direction"]) for name, port in module["ports"].items()]


def schematic_ports():
    text = (ROOT / "circuits" / "colpreamp.spice").read_text()
    return re.search(r"^\.subckt colpreamp (.*)$", text, re.M).group(1).split()


def test_blackbox_ports_follow_the_schematic(tmp_path):
    ports = verilog_ports(ROOT / "circuits" / "colpreamp.v", tmp_path)
    assert [name for name, direction in ports] == schematic_ports()


def test_blackbox_directions_follow_the_lef(tmp_path):
    assert LEF.is_file(), "the LEF is built by make layout, which make test runs first"
    ports = dict(verilog_ports(ROOT / "circuits" / "colpreamp.v", tmp_path))
    pins = datasheet.read_lef(LEF)["pins"]
    assert set(pins) == set(ports)
    for name, pin in pins.items():
        assert ports[name] == pin["direction"].lower(), name
