import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "wake_sequencer.sv"


def tools_present():
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", text, re.M)}


def run_runner(tmp_path, capsys, *options):
    status = logic_bench.main(["--folder", str(tmp_path / "run"), *options])
    captured = capsys.readouterr()
    return status, figures(captured.out), captured.out, captured.err


# Reading the figures

def test_figures_from_a_bench_output():
    checks, failures = logic_bench.logic_figures((CASES / "logic_output.txt").read_text())
    assert (checks, failures) == (412, 2)


def test_output_without_failures_fails():
    with pytest.raises(logic_bench.BenchError, match="did not run to its end"):
        logic_bench.logic_figures((CASES / "logic_output_stopped.txt").read_text())


def test_count_that_disagrees_with_the_fail_lines_fails():
    text = (CASES / "logic_output.txt").read_text().replace("failures = 2", "failures = 1")
    with pytest.raises(logic_bench.BenchError, match="prints 2 FAIL lines"):
        logic_bench.logic_figures(text)


@pytest.mark.parametrize("line", ["failures = 2x", "failures = -2", "failures =", "failures = 2.0"])
def test_garbled_figure_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(f"checks = 5\n{line}\n", "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError, match="2 times"):
        logic_bench.figure("unknown_outputs = 0\nunknown_outputs = 3\n", "unknown_outputs")


# Whole runs

def test_clean_sequencer(tmp_path, capsys):
    tools_present()
    status, found, _, err = run_runner(tmp_path, capsys)
    assert status == 0, err
    assert found["failures"] == 0
    assert found["checks"] > 500
    # listed misses are printed with their count, whatever it is
    assert "listed_misses" in found
    assert found["unknown_outputs_rtl"] == 0
    assert found["unknown_outputs_gates"] == 0
    assert found["unknown_outputs"] == 0


def test_planted_late_clamp_is_caught(tmp_path, capsys):
    tools_present()
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl")
    patch = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / "late_clamp.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    status, found, _, err = run_runner(tmp_path, capsys, "--rtl", str(copy / "rtl" / "wake_sequencer.sv"))
    assert status == 0, err
    assert found["failures"] > 0
    assert "clamp released 12 edges after en, seen 13" in err
    assert found["unknown_outputs"] == 0


MODE_LOAD = "assign mode_load = en && rst && !rst_release && gsel != 2'b10;"


@pytest.mark.parametrize("original, mutant, message", [
    ("RowLast = 4'd14", "RowLast = 4'd13", "0.2 us row reset: rst high for 14 clocks, at least 15"),
    ("row_rst && row_seen;", "row_rst;", "30 ns glitch across an edge: rst never moves"),
    (MODE_LOAD, "assign mode_load = en && rst && gsel != 2'b10;",
     "gain 8 set just before the release: 1 mode changes, none wanted"),
    (MODE_LOAD, "assign mode_load = en && !rst_release && gsel != 2'b10;", "gain 4: gsel waits for the reset"),
    (MODE_LOAD, "assign mode_load = en && rst && !rst_release;", "g2 high without g4 14 times"),
    ("g2 <= gsel[1] && g4;", "g2 <= gsel[1];", "gain 2 from gain 8, through gain 4: 1 mode changes, 2 wanted"),
    ("g4 <= gsel[0] || g2;\n            g2 <= gsel[1] && g4;", "g4 <= gsel[1];\n            g2 <= gsel[0];",
     "gain 4 after the wake: the model sees g4=0 g2=1"),
])
def test_sequencer_faults_are_caught(tmp_path, capsys, original, mutant, message):
    tools_present()
    changed = tmp_path / "wake_sequencer.sv"
    text = RTL.read_text()
    assert original in text
    changed.write_text(text.replace(original, mutant))
    status, found, _, err = run_runner(tmp_path, capsys, "--rtl", str(changed))
    assert found["failures"] > 0
    assert message in err


def test_reset_test_counts_unknown_outputs(tmp_path):
    # The stand-in's clamp is unknown in both sleeps of 2 us: 40 clock edges each, the sample just after
    # the first pd and the output change at the second.
    tools_present()
    output = logic_bench.simulate(tmp_path, "reset", "logic_reset_tb",
                                  [CASES / "sequencer_unknown_clamp.sv", ROOT / "rtl" / "logic_reset_tb.sv"])
    assert logic_bench.figure(output, "unknown_outputs") == 82


def test_reset_test_counts_unknown_gain_selects(tmp_path):
    # The same count from g4, unknown in the first sleep, and g2, unknown in the second
    tools_present()
    output = logic_bench.simulate(tmp_path, "reset", "logic_reset_tb",
                                  [CASES / "sequencer_unknown_gain.sv", ROOT / "rtl" / "logic_reset_tb.sv"])
    assert logic_bench.figure(output, "unknown_outputs") == 82
    assert len(re.findall(r"^UNKNOWN .* g4=x g2=0 ", output, re.M)) == 41
    assert len(re.findall(r"^UNKNOWN .* g4=0 g2=x ", output, re.M)) == 41


@pytest.mark.parametrize("bench", ["logic_tb_stops_early.sv", "logic_tb_fatal.sv", "logic_tb_garbled.sv"])
def test_bench_that_stops_early_gives_no_figure(tmp_path, capsys, bench):
    tools_present()
    status, found, _, err = run_runner(tmp_path, capsys, "--bench", str(CASES / bench))
    assert status != 0
    assert "failures" not in found and "checks" not in found
    assert "logic bench" in err


def test_missing_parameter_file_fails(tmp_path, capsys):
    tools_present()
    status, found, _, err = run_runner(tmp_path, capsys, "--params", str(tmp_path / "none.txt"))
    assert status != 0
    assert "failures" not in found
    assert "none.txt does not exist" in err


def test_missing_sequencer_fails_everything(tmp_path, capsys):
    tools_present()
    status, found, _, err = run_runner(tmp_path, capsys, "--rtl", str(tmp_path / "none.sv"))
    assert status != 0
    assert found == {}
    assert "none.sv" in err


def test_command_line_exit_status(tmp_path):
    tools_present()
    result = subprocess.run([sys.executable, str(ROOT / "rtl" / "logic_bench.py"), "--folder", str(tmp_path),
                             "--bench", str(CASES / "logic_tb_fatal.sv")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "failures" not in result.stdout


# Listed misses

def test_listed_misses_are_read_with_their_reasons():
    text = ("checks = 9\nfailures = 0\nMISS 41001000: output at the reset level (listed: the model lacks a pull)\n"
            "MISS 52000000: second (listed: another reason)\nmisses = 2\n")
    lines = logic_bench.logic_misses(text)
    assert len(lines) == 2 and "another reason" in lines[1]
    assert logic_bench.logic_misses("checks = 9\nfailures = 0\nmisses = 0\n") == []


@pytest.mark.parametrize("text, message", [
    ("MISS 1: a (listed: r)\nmisses = 2\n", "prints 1 MISS lines"),
    ("MISS 1: a (listed: r)\nMISS 2: b (listed: r)\nmisses = 1\n", "prints 2 MISS lines"),
    ("MISS 1: a check with no reason\nmisses = 1\n", "no reason"),
    ("MISS 1: a (listed: r)\n", "did not run to its end"),
    ("misses = one\n", "not a count"),
])
def test_garbled_or_inconsistent_misses_fail(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.logic_misses(text)
