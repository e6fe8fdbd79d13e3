#!/usr/bin/env python3
"""Pin capacitances of the extracted column preamplifier: each pin driven in turn by a small AC source."""

import argparse
import math
import re
import sys
from pathlib import Path

from measure import MeasureError as BenchError, environment, run_ngspice

FREQUENCY = 100e3
MIN_PHASE_DEG = 85.0
SUMMING_NODE_BAND = 0.05
TIE_ERROR = 0.01

# pin, state, then en, rst, clamp, g4, g2 (high or low) and what vout carries: the sampler in the read state, or
# the drive with the sampler taken off. Each control pin is taken at both levels with the others as in a read at
# gain 8, except g2, which is taken with g4 set because the sequencer never sets g2 alone.
# The output is taken powered down with the clamp and the reset switch open. A closed clamp puts 37 kOhm to vref
# on it, far above its susceptance at 100 kHz, and adds only a few fF to the latter. A closed reset switch hangs
# Cin on it through some 170 kOhm, so that the reading would depend on the frequency.
MEASUREMENTS = (
    ("en", "high", "high", "low", "low", "low", "low", "sampler"),
    ("en", "low", "low", "low", "low", "low", "low", "sampler"),
    ("rst", "low", "high", "low", "low", "low", "low", "sampler"),
    ("rst", "high", "high", "high", "low", "low", "low", "sampler"),
    ("clamp", "low", "high", "low", "low", "low", "low", "sampler"),
    ("clamp", "high", "high", "low", "high", "low", "low", "sampler"),
    ("g4", "low", "high", "low", "low", "low", "low", "sampler"),
    ("g4", "high", "high", "low", "low", "high", "low", "sampler"),
    ("g2", "low", "high", "low", "low", "high", "low", "sampler"),
    ("g2", "high", "high", "low", "low", "high", "high", "sampler"),
    ("vin", "read", "high", "low", "low", "low", "low", "sampler"),
    ("vout", "down", "low", "low", "low", "low", "low", "drive"),
)

CONTROLS = ("en", "rst", "clamp", "g4", "g2")

SOURCES = {"en": "ven", "rst": "vrst", "clamp": "vclamp", "g4": "vg4", "g2": "vg2", "vin": "vvin", "vout": "vvout"}

DECK_TOP = """\
* Pin capacitances of the column preamplifier, whole macro extracted, one pin at a time at {frequency:g} Hz
.include {header}
.include {netlist}

.param vpix={{vdd - 0.7}}

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vref vref 0 {{vref}}

* bias sink: the bench's own 10 uA reference, mirrored by a large, quiet nfet into ibias
vbench vbench 0 {{vdd}}
iref vbench nref 10u
xsink_d nref nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* controls straight from sources, since the buffers' own capacitance is not the pin's
ven en 0 dc {{vddd}} ac 0
vrst rst 0 dc 0 ac 0
vclamp clamp 0 dc 0 ac 0
vg4 g4 0 dc 0 ac 0
vg2 g2 0 dc 0 ac 0

* column line at the pixel's level
vvin vin 0 dc {{vpix}} ac 0

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp

* The sampler (1 pF on MIM) and the output drive each hang on a resistor that is switched between 1 mOhm and
* 1 TOhm, so that vout carries the sampler while the channel drives it and the drive alone when it is measured.
xsampler sampler 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
rsampler vout sampler 1e-3
vvout drive 0 dc {{vref}} ac 0
rdrive drive vout 1e12

* With reset open the summing node has no DC path but the switches' off conductance. 10 GOhm to the output
* sets it where a reset leaves it, and is 30 times Cf's impedance at the measuring frequency. The switches'
* junctions leak a few pA at 85 C, tens of mV across the resistor, so a 1 TH inductor in parallel carries the DC
* and is open at the measuring frequency.
rtie xdut.inn vout 10G
ltie xdut.inn vout 1T
.option gmin=1e-15

* Powered down, the op-amp's internal nodes and the gain logic's series node hang on leakage alone, and the
* operating point search ends in a transient start at the slow corner. 1e-15 S from every node to ground finds
* the point directly, and is 1e-7 of a 50 fF pin's susceptance at the measuring frequency.
.option rshunt=1e15

.control
op
let digital_v = v(vddd)
set digital = $&digital_v
"""

DECK_POINT = """
* {pin} {state}
alter ven dc={en}
alter vrst dc={rst}
alter vclamp dc={clamp}
alter vg4 dc={g4}
alter vg2 dc={g2}
alter ven acmag={ac_en}
alter vrst acmag={ac_rst}
alter vclamp acmag={ac_clamp}
alter vg4 acmag={ac_g4}
alter vg2 acmag={ac_g2}
alter vvin acmag={ac_vin}
alter vvout acmag={ac_vout}
alter rsampler resistance={sampler}
alter rdrive resistance={drive}
op
let inn_v = v(xdut.inn)
let out_v = v(vout)
echo operating {pin} {state} $&inn_v $&out_v
ac lin 1 {frequency:g} {frequency:g}
let f_hz = real(frequency)
let i_re = real(i({source}))
let i_im = imag(i({source}))
let v_re = real(v({pin}))
let v_im = imag(v({pin}))
echo point {pin} {state} $&f_hz $&i_re $&i_im $&v_re $&v_im
"""

DECK_END = """.endc
.end
"""


def write_deck(header, netlist, frequency=FREQUENCY):
    levels = {"high": "$digital", "low": "0"}
    deck = DECK_TOP.format(header=header, netlist=netlist, frequency=frequency)
    for pin, state, en, rst, clamp, g4, g2, output in MEASUREMENTS:
        drives = {name: int(name == pin) for name in SOURCES}
        deck += DECK_POINT.format(
            pin=pin, state=state, en=levels[en], rst=levels[rst], clamp=levels[clamp], g4=levels[g4], g2=levels[g2],
            ac_en=drives["en"], ac_rst=drives["rst"], ac_clamp=drives["clamp"], ac_g4=drives["g4"],
            ac_g2=drives["g2"], ac_vin=drives["vin"], ac_vout=drives["vout"],
            sampler="1e-3" if output == "sampler" else "1e12",
            drive="1e-3" if output == "drive" else "1e12", frequency=frequency, source=SOURCES[pin])
    return deck + DECK_END


def read_numbers(words, count, line):
    if len(words) != count:
        raise BenchError(f"expected {count} numbers in '{line.strip()}'")
    try:
        numbers = [float(word) for word in words]
    except ValueError:
        raise BenchError(f"cannot read the numbers in '{line.strip()}'")
    if not all(map(math.isfinite, numbers)):
        raise BenchError(f"a number is not finite in '{line.strip()}'")
    return numbers


def read_log(text, expected=None):
    """The operating levels (summing node, output) and AC points (frequency, current, pin voltage) by (pin, state),
    each of which must be there exactly once for every measurement (or every expected pair)."""
    levels, points = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("operating", "point"):
            continue
        if len(words) < 3:
            raise BenchError(f"cannot read '{line.strip()}'")
        key = (words[1], words[2])
        table = levels if words[0] == "operating" else points
        if key in table:
            raise BenchError(f"{words[0]} {key[0]} {key[1]} is there twice")
        if words[0] == "operating":
            table[key] = read_numbers(words[3:], 2, line)
        else:
            frequency, i_re, i_im, v_re, v_im = read_numbers(words[3:], 5, line)
            table[key] = (frequency, complex(i_re, i_im), complex(v_re, v_im))
    for pin, state in expected or [(pin, state) for pin, state, *rest in MEASUREMENTS]:
        for name, table in (("operating", levels), ("point", points)):
            if (pin, state) not in table:
                raise BenchError(f"no {name} line for {pin} {state}")
    return levels, points


def capacitance(frequency, current, voltage):
    """Capacitance and phase (degrees) of the admittance that a source sees, from ngspice's source current,
    which flows from the node into the source's positive terminal."""
    if frequency <= 0:
        raise BenchError(f"the frequency {frequency:g} Hz is not positive")
    if abs(voltage) == 0:
        raise BenchError("the pin has no AC voltage")
    admittance = -current / voltage
    return admittance.imag / (2 * math.pi * frequency), math.degrees(math.atan2(admittance.imag, admittance.real))


def check_levels(levels, vref):
    """With the channel enabled, the summing node must sit at the output and near vref, as a reset leaves it."""
    for pin, state, en, *rest in MEASUREMENTS:
        if en != "high":
            continue
        summing, output = levels[(pin, state)]
        if abs(summing - output) > TIE_ERROR:
            raise BenchError(f"{pin} {state}: the summing node is {abs(summing - output) * 1e3:.3g} mV from the output")
        if abs(summing - vref) > SUMMING_NODE_BAND:
            raise BenchError(f"{pin} {state}: the summing node sits at {summing:.4g} V, not near vref {vref:.4g} V")


def pin_capacitances(points, min_phase=MIN_PHASE_DEG):
    """Capacitance in fF of each measured state, which must look capacitive."""
    result = {}
    for key, (frequency, current, voltage) in points.items():
        value, phase = capacitance(frequency, current, voltage)
        if phase < min_phase or phase > 180 - min_phase:
            raise BenchError(f"{key[0]} {key[1]}: the phase is {phase:.3g} degrees, so the pin is not capacitive")
        if value <= 0:
            raise BenchError(f"{key[0]} {key[1]}: the capacitance {value:.3g} F is not positive")
        result[key] = value * 1e15
    return result


def figures(capacitances):
    """Figures by name: each state of a control pin, and the larger of its two states under the pin's name."""
    result = {}
    for pin in CONTROLS:
        high, low = capacitances[(pin, "high")], capacitances[(pin, "low")]
        result[f"{pin}_high_ff"], result[f"{pin}_low_ff"] = high, low
        result[f"{pin}_ff"] = max(high, low)
    result["vin_ff"] = capacitances[("vin", "read")]
    result["vout_ff"] = capacitances[("vout", "down")]
    return result


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.lower())
    if not match:
        raise BenchError(f"cannot read the value '{word}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def net_capacitance(text, cell, net):
    """Sum in fF of the extracted capacitors of cell that touch net, to any other net."""
    total, count, inside, found = 0.0, 0, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"cannot read the capacitor '{line.strip()}'")
            if (words[1] == net) != (words[2] == net):
                total += spice_number(words[3])
                count += 1
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    if count == 0:
        raise BenchError(f"{cell} has no extracted capacitor on {net}")
    return total * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    vref = float(environment("SIGNOFF_VREF"))

    (folder / "pins.sp").write_text(write_deck(header, netlist))
    levels, points = read_log(run_ngspice(folder, "pins.sp"))
    check_levels(levels, vref)
    values = figures(pin_capacitances(points))
    values["vout_wire_ff"] = net_capacitance(Path(netlist).read_text(), "colpreamp", "vout")
    values["summing_node_v"] = levels[("vin", "read")][0]

    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"Error: {error}")
