#!/usr/bin/env python3
"""Logic bench and reset test of the wake sequencer in Icarus, with their figures for the sign-off."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd")
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


class BenchError(Exception):
    pass


def figure(text, name):
    """The single count printed as 'name = N' in a bench's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if not found:
        raise BenchError(f"no '{name} = N' in the output, so the bench did not run to its end")
    if len(found) > 1:
        raise BenchError(f"'{name}' is printed {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"'{name} = {value}' is not a count")
    return int(value)


def logic_figures(text):
    """Checks and failures of the logic bench, which must agree with its FAIL lines."""
    checks, failures = figure(text, "checks"), figure(text, "failures")
    if checks == 0:
        raise BenchError("the logic bench made no checks")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise BenchError(f"the logic bench counts {failures} failures but prints {listed} FAIL lines")
    return checks, failures


def logic_misses(text):
    """Listed misses of the logic bench: checks that the model is known to fail, each printed with its reason."""
    misses = figure(text, "misses")
    lines = re.findall(r"^MISS .*$", text, re.M)
    if len(lines) != misses:
        raise BenchError(f"the logic bench counts {misses} listed misses but prints {len(lines)} MISS lines")
    if any("(listed: " not in line for line in lines):
        raise BenchError("a MISS line of the logic bench gives no reason")
    return lines


def run(command, log, environment=None):
    """Runs a tool, keeps its output in log, and returns its standard output."""
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def simulate(folder, name, top, sources, plusargs=(), defines=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} does not exist")
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(program), *map(str, sources)],
        folder / f"{name}.compile.log")
    return run(["vvp", "-n", str(program), *plusargs], folder / f"{name}.log")


def synthesise(folder, rtl, pdk_root):
    """Gate-level netlist of the sequencer on the kit's cells, by the project's Yosys script."""
    netlist = folder / "wake_sequencer.v"
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp", PDK_ROOT=str(pdk_root), SEQUENCER_RTL=str(rtl),
                       SEQUENCER_NETLIST=str(netlist), SEQUENCER_LIBERTY=str(pdk_root / LIBERTY))
    run(["yosys", "-q", "-c", str(ROOT / "scripts" / "synth_sequencer.tcl")], folder / "synth.log", environment)
    if not netlist.is_file():
        raise BenchError("Yosys wrote no netlist")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "wake_sequencer.sv"))
    parser.add_argument("--model", default=str(ROOT / "model" / "colpreamp_model.sv"))
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--bench", default=str(ROOT / "rtl" / "logic_tb.sv"))
    parser.add_argument("--reset-bench", default=str(ROOT / "rtl" / "logic_reset_tb.sv"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args(argv)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl, params, pdk_root = Path(args.rtl).resolve(), Path(args.params).resolve(), Path(args.pdk_root)
    errors = []

    # Logic bench on the RTL, with the channel model
    try:
        if not params.is_file():
            raise BenchError(f"{params} does not exist")
        output = simulate(folder, "logic", "logic_tb", [rtl, args.model, args.bench],
                          plusargs=[f"+colpreamp_params={params}"])
        for line in output.splitlines():
            if line.startswith("FAIL ") or line.startswith("MISS "):
                print(line, file=sys.stderr)
        checks, failures = logic_figures(output)
        misses = logic_misses(output)
        print(f"checks = {checks}")
        print(f"failures = {failures}")
        print(f"listed_misses = {len(misses)}")
    except BenchError as error:
        errors.append(f"logic bench: {error}")

    # Reset test on the RTL and on the gate-level netlist, where X propagates as it would in silicon
    unknown = {}
    try:
        output = simulate(folder, "reset_rtl", "logic_reset_tb", [rtl, args.reset_bench])
        unknown["rtl"] = figure(output, "unknown_outputs")
    except BenchError as error:
        errors.append(f"reset test on the RTL: {error}")
    try:
        netlist = synthesise(folder, rtl, pdk_root)
        models = pdk_root / CELLS / "verilog"
        output = simulate(folder, "reset_gates", "logic_reset_tb",
                          [models / "primitives.v", models / "sky130_fd_sc_hd.v", netlist, args.reset_bench],
                          defines=["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"])
        unknown["gates"] = figure(output, "unknown_outputs")
    except BenchError as error:
        errors.append(f"reset test on the netlist: {error}")
    for kind, count in unknown.items():
        print(f"unknown_outputs_{kind} = {count}")
    if len(unknown) == 2:
        print(f"unknown_outputs = {sum(unknown.values())}")

    for error in errors:
        print(f"Error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
