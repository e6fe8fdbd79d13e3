import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wake_sequencer.sv"
BENCH = ROOT / "rtl" / "wake_sequencer_tb.sv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def run_bench(tmp_path, sources, *defines):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog or vvp is not on PATH"
    program = tmp_path / "bench.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", *defines, "-s", "wake_sequencer_tb", "-o", str(program),
         *map(str, sources), str(BENCH)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=300)
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.M)
    assert counts, f"no pass/fail count in the bench output:\n{result.stdout}{result.stderr}"
    passed, failed = map(int, counts[-1])
    return result, passed, failed


def test_rtl(tmp_path):
    result, passed, failed = run_bench(tmp_path, [RTL])
    assert failed == 0, result.stdout
    assert result.returncode == 0
    assert passed >= 150
    assert "unknown outputs: 0" in result.stdout


def test_gate_level_netlist(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    netlist = tmp_path / "wake_sequencer.v"
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(PDK_ROOT), SEQUENCER_RTL=str(RTL),
                       SEQUENCER_NETLIST=str(netlist), SEQUENCER_LIBERTY=str(LIBERTY))
    synthesis = subprocess.run(["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_sequencer.tcl")],
                               capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr

    # The kit models need FUNCTIONAL under Icarus. The bench samples 1 ns after
    # each clock edge, so the unit delay is set to 100 ps to fit a few cells in.
    result, passed, failed = run_bench(
        tmp_path,
        [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", netlist],
        "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1",
    )
    assert failed == 0, result.stdout
    assert result.returncode == 0
    assert passed >= 150


def test_bench_catches_an_early_clamp(tmp_path):
    early = tmp_path / "wake_sequencer.sv"
    text = RTL.read_text()
    assert "ClampLast = 4'd11" in text
    early.write_text(text.replace("ClampLast = 4'd11", "ClampLast = 4'd10"))
    result, passed, failed = run_bench(tmp_path, [early])
    assert failed > 0
    assert result.returncode != 0
    assert "FAIL" in result.stdout


def test_bench_without_the_design_fails(tmp_path):
    program = tmp_path / "bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode != 0
    assert "wake_sequencer" in build.stderr + build.stdout


MODE_LOAD = "assign mode_load = en && rst && !rst_release && gsel != 2'b10;"


@pytest.mark.parametrize("original, mutant, message", [
    ("RowLast = 4'd14", "RowLast = 4'd13", "FAIL"),
    ("row_rst && row_seen;", "row_rst;", "FAIL"),
    (MODE_LOAD, "assign mode_load = en && rst && gsel != 2'b10;",
     "change before the edge that ends the reset: 1 mode changes, 0 wanted"),
    (MODE_LOAD, "assign mode_load = rst && !rst_release && gsel != 2'b10;", "second wake: g4 on the edge after en"),
    (MODE_LOAD, "assign mode_load = en && rst && !rst_release;", "g2 high without g4"),
    ("g4 <= gsel[0] || g2;", "g4 <= gsel[0];", "gain 8 from gain 2, through gain 4: 1 mode changes, 2 wanted"),
])
def test_bench_catches_a_sequencer_fault(tmp_path, original, mutant, message):
    changed = tmp_path / "wake_sequencer.sv"
    text = RTL.read_text()
    assert original in text
    changed.write_text(text.replace(original, mutant))
    result, passed, failed = run_bench(tmp_path, [changed])
    assert failed > 0
    assert result.returncode != 0
    assert message in result.stdout
