import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "verilog_to_spice.py"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def convert(netlist, output, *extra):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(netlist), "-o", str(output), "--cell-dir", str(CELL_DIR), *extra],
        capture_output=True, text=True,
    )


def spice_lines(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_kit_is_installed():
    assert (CELL_DIR / "sky130_fd_sc_hd.spice").is_file(), f"no sky130_fd_sc_hd SPICE files in {CELL_DIR}"


def test_port_order_follows_the_kit(tmp_path):
    output = tmp_path / "cells.spice"
    result = convert(CASES / "v2s_cells.v", output)
    assert result.returncode == 0, result.stderr
    assert spice_lines(output) == [
        ".subckt cells a b clk reset_n q y bus_1_ bus_0_ vddd vss",
        "xu_inv a vss vss vddd vddd n_1_inv sky130_fd_sc_hd__inv_1",
        "xu_nand n_1_inv b vss vss vddd vddd y sky130_fd_sc_hd__nand2_1",
        "xu_flop clk y reset_n vss vss vddd vddd q sky130_fd_sc_hd__dfrtp_1",
        "xu_flop_tied clk vddd reset_n vss vss vddd vddd bus_1_ sky130_fd_sc_hd__dfrtp_1",
        "vtie0 bus_0_ vss 0",
        ".ends cells",
    ]


def test_kit_netlists_are_not_copied(tmp_path):
    output = tmp_path / "cells.spice"
    assert convert(CASES / "v2s_cells.v", output).returncode == 0
    text = output.read_text().lower()
    assert text.count(".subckt") == 1
    assert "sky130_fd_pr__" not in text


def test_rail_names_can_be_chosen(tmp_path):
    output = tmp_path / "cells.spice"
    result = convert(CASES / "v2s_cells.v", output, "--supply", "vdda", "--ground", "vssa")
    assert result.returncode == 0, result.stderr
    assert "xu_inv a vssa vssa vdda vdda n_1_inv sky130_fd_sc_hd__inv_1" in spice_lines(output)


def check_fails(tmp_path, netlist, message):
    output = tmp_path / "out.spice"
    result = convert(netlist, output)
    assert result.returncode != 0
    assert "verilog_to_spice: error:" in result.stderr
    assert message in result.stderr, result.stderr
    assert not output.exists()


def test_garbled_netlist_fails(tmp_path):
    check_fails(tmp_path, CASES / "v2s_garbled.v", "v2s_garbled.v:8: ERROR: syntax error")


def test_unknown_cell_fails(tmp_path):
    check_fails(tmp_path, CASES / "v2s_unknown_cell.v", "sky130_fd_sc_hd__nand7_1' referenced in module")


def test_cell_of_another_library_fails(tmp_path):
    check_fails(tmp_path, CASES / "v2s_wrong_kit.v", "nokit__inv_1' referenced in module")


def test_missing_pin_fails(tmp_path):
    check_fails(tmp_path, CASES / "v2s_missing_pin.v", "pin 'B' of 'u_nand'")


def test_missing_netlist_fails(tmp_path):
    check_fails(tmp_path, tmp_path / "absent.v", "absent.v' not found")


def test_wrong_cell_folder_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / "v2s_cells.v"), "-o", str(output),
         "--cell-dir", str(tmp_path / "nokit")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "verilog_to_spice: error:" in result.stderr and "No such file" in result.stderr
    assert not output.exists()


def test_routed_netlist(tmp_path):
    output = tmp_path / "routed.spice"
    result = convert(CASES / "v2s_routed.v", output)
    assert result.returncode == 0, result.stderr
    assert spice_lines(output) == [
        ".subckt routed clk d q tie vddd vss",
        "xTAP_0 vss vddd sky130_fd_sc_hd__tapvpwrvgnd_1",
        "xFILLER_0 vss vss vddd vddd sky130_fd_sc_hd__decap_3",
        "xFILLER_1 vss vss vddd vddd sky130_fd_sc_hd__fill_1",
        "xANTENNA_0 d vss vss vddd vddd sky130_fd_sc_hd__diode_2",
        "xclkbuf_0 clk vss vss vddd vddd clk_buffered sky130_fd_sc_hd__clkbuf_1",
        "xflop clk_buffered d vss vss vddd vddd q sky130_fd_sc_hd__dfxtp_1",
        "xtie_cell vss vss vddd vddd tie tie_cell_LO_open sky130_fd_sc_hd__conb_1",
        "xspare vss vss vss vddd vddd spare_Y_open sky130_fd_sc_hd__inv_1",
        ".ends routed",
    ]


def test_port_order_can_be_chosen(tmp_path):
    output = tmp_path / "routed.spice"
    result = convert(CASES / "v2s_routed.v", output, "--ports", "tie q d clk")
    assert result.returncode == 0, result.stderr
    assert spice_lines(output)[0] == ".subckt routed tie q d clk vddd vss"


def test_port_order_missing_a_port_fails(tmp_path):
    output = tmp_path / "out.spice"
    result = convert(CASES / "v2s_routed.v", output, "--ports", "clk d q")
    assert result.returncode != 0
    assert "the ports are clk d q tie, not clk d q" in result.stderr
    assert not output.exists()


def test_sequencer_netlist(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    netlist = tmp_path / "wake_sequencer.v"
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT),
                       SEQUENCER_RTL=str(ROOT / "rtl" / "wake_sequencer.sv"),
                       SEQUENCER_NETLIST=str(netlist), SEQUENCER_LIBERTY=str(LIBERTY))
    result = subprocess.run(["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_sequencer.tcl")],
                            capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr

    output = tmp_path / "wake_sequencer.spice"
    result = convert(netlist, output)
    assert result.returncode == 0, result.stderr
    lines = spice_lines(output)
    assert lines[0] == ".subckt wake_sequencer clk pd row_rst gsel_1_ gsel_0_ en rst clamp g4 g2 ready vddd vss"
    assert lines[-1] == ".ends wake_sequencer"

    instances = [line.split() for line in lines[1:-1]]
    flops = [words for words in instances if "__df" in words[-1]]
    assert 10 <= len(flops) <= 12
    on_clk = [words for words in instances if "clk" in words[1:-1]]
    assert len(on_clk) == 1 and "__and2" in on_clk[0][-1]
    gated = on_clk[0][-2]
    assert all(words[1] == gated for words in flops)
