# dufcolumnpreamp: low-noise column preamplifier on SKY130

This is a hard macro for the readout chip of an infrared and visible image sensor. One channel sits at the foot
of each pixel column and amplifies the column line by a gain of 8, 4 or 2 with a capacitive-feedback amplifier
(4 pF in, 0.5, 1 or 2 pF feedback, a two-stage Miller op-amp with a pfet_01v8 input pair). It adds less noise than the pixel
itself, powers down between frames, and wakes into a settled reset state under a small SystemVerilog sequencer.
Correlated double sampling downstream removes the reset kT/C and the amplifier's offset.

The sign-off command `signoff` is a tool this project needs, next to ngspice 45, Magic, Netgen, KLayout, Yosys,
Icarus, and OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`. Only a run whose last line is SIGNOFF PASS is
signed off. CI runs `signoff run` on every configuration in `signoff/`: the whole channel with its model, logic and
flow on the three drawn leaves (`signoff/preamp.toml`), each drawn leaf on its own (`preamp_core.toml`,
`preamp_bias.toml`, `preamp_clamp.toml`) and the whole macro extracted flat with its LEF (`colpreamp.toml`). All
five end SIGNOFF PASS in the clean run recorded under Using the repository.

```
                    10 uA sink   en                               vdda
                         |       |                                  |
                    +---------+  |          core                    |
                    |  bias   |--+  vbp, sleep +----------------------------------+
                    | mirror  |--------------->|           rst     Cf 0.5 pF     |
                    +---------+                |            |   +----||----+     |
                                               |         +-[weak nfet]-+   |     |
 pixel SF   10 kOhm      vin      Cin 4 pF     |    inn  |          |  |   |     |
   o-------/\/\/\----+-------------||-----------|---------+----|\     |  |   |     |
                     |                         |              |  >----+--+---+-----|--+--o vout
                  2 pF line                    |   vref ------|+/  op-amp          |  |
                     |                         +----------------------------------+  |
                    vss                                      +-------+             1 pF sampler
                                                  vref ------| clamp |----------------+
                                                             +-------+
 clk --[and2, not pd]--> wake sequencer (SystemVerilog, vddd) --> en, rst, clamp, g4, g2, ready
 pd, row_rst, gsel ----->
```

## Results

Every binding row of the specification is met at tt, slow and fast, with the core, the bias mirror and the
clamp drawn and extracted (capacitance only) and the sequencer on the kit's cell netlists of its routed block.
The whole macro, extracted flat, meets the read rows and the project's own rows for its wiring. Gains 4 and 2
meet their own rows at every corner: step, settling, phase margin in amplify and reset, the residue of a row
reset, noise in both bands and input range, and the whole macro's read rows at gain 2. The main figures,
from the sign-off of the clean CI run recorded under Using the repository, are:

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Input-referred noise, 1 kHz to 1 MHz (uVrms) | 40 or less | 17.0 | 14.9 | 19.7 |
| Input-referred noise, 1 kHz to 100 MHz, the sampler's band (uVrms) | 40 or less (own) | 29.3 | 24.6 | 35.4 |
| Read settling to 0.1 % for a 100 mV fall (us) | 2 or less; 1.5 or less (own) | 0.80 | 0.84 | 0.75 |
| Gain 2: noise, 1 kHz to 100 MHz (uVrms) | 160 or less (own) | 64.5 | 53.1 | 78.8 |
| Gain 2: input range, pedestal included (mV) | 400 or more (own) | 650 | 564 | 723 |
| Gain 4: phase margin in reset (deg) | 45 or more (own) | 61.5 | 72.8 | 52.7 |
| Active current, both supplies and the reference (uA) | 500 or less at tt | 370 | | |

The datasheet, [`doc/datasheet.md`](doc/datasheet.md), gives the macro's size and pitch from its LEF, the pins,
what the chip supplies (currents, the `vref` driver's load for rows of 256 and 640 columns, the noise that `vref`
and the bias sink may have, the straps' resistance, and the drops of a row fed from below), the input range,
the timing, and every figure with its limit, its value at each corner, its source and its bench.
`make datasheet` writes its tables from the last `make signoff`, and CI fails when the committed datasheet
differs from what it writes. The 1/f corner of the channel's own noise, a stretch row, is missed after three
attempts (`doc/notes.md`), and it is the only item of `signoff/pending`.

## Model

`model/colpreamp_model.sv` is a real-number SystemVerilog model of one channel, with the column's 10 kOhm source
and 2 pF line. It integrates the node equations of the line, the summing node and the output together in 0.5 ns
steps, with the op-amp as an integrator that saturates at its slew rate and whose DC gain follows the output
level, so that the loop loads the line near the input pole as it does on transistors. The share of the input
pair's current that passes the nfet mirror lags by the mirror's pole (4.3 to 4.5 MHz), which gives the op-amp the
pole and zero that set its phase at the loop's crossover. `g4` and `g2` add their feedback units to Cf and their
select switches to the summing node, and either of them closes the L 3 um reset switch beside the L 8 um one
while `rst` is high, so the feedback factor, the loop's rate and the noise gain follow the mode, `g2` alone
included (Cf 1.5 pF). The bias comes up after `en` by the diode node's equation, the clamp pulls the output to
`vref`, and seeded white and flicker generators add the noise of `.noise`: the part that is the same in every mode
at the pixel source and the op-amp's own part at its input. It carries no pedestal and no mismatch, and its reset
switches are linear, so a full-scale read drains faster than on transistors, where the switch saturates.

The model bench (`model/model_bench.py`, bench `model`) runs `.op`, `.ac` and `.noise` of the blocks in gains 8,
4 and 2 and a slew run at gain 8, at each corner through the sign-off's header and netlist. It reads the
capacitances of the feedback network and the summing node in each mode, the op-amp's gain against the output level
and its open-loop response (fitted with the mirror's pole and zero), the slew rate, both reset switches, the bias
node and the clamp from transfer functions and node voltages. The three modes' input-referred spectra are fitted
together, the op-amp's part scaled by (Cin + Cf + Cp) / Cin. The bench writes the parameter file, runs the model's
read in Icarus with its noise off and the transistor read itself, both in the mode of the run (gain 8, or
SIGNOFF_GMODE), and prints `settle_error_pct`. Rows `model_settle` and `mode_model_settle` hold it to 10 % in
every mode. With the leaves extracted it is 4.1, 3.7 and 5.2 % at tt, slow and fast at gain 8, and 1.0 to
2.9 % at gains 4 and 2 (`make model-params`). The summing node's capacitance depends on frequency, since the tail bootstraps the input pair's
gate capacitance at low frequency: 0.09 pF at 10 kHz, where the gain from `vref` is measured, and 0.32 pF at
1 MHz near the loop's crossover, where the bench reads it (schematic, tt). `make model-params` copies the
parameter files into `model/params`, where the logic bench and the long runs read them, and marks each with the
view it came from (`MODEL_VIEW=schematic` while the drawn core is older than its schematic); the committed files
come from the extracted leaves.

## Logic bench

The logic bench (`rtl/logic_tb.sv`) runs the sequencer's RTL in Icarus with the channel model on its outputs,
as the chip's column controller would. It follows sleep with the clock running, the wake edge by edge, row resets,
reads of a 100 mV pixel fall, a power-down in mid-read with the clock stopped, pd pulses shorter than a clock and
`row_rst` toggling through a wake. Each gain mode is taken from `gsel` in a reset and must reach the model's `g4`
and `g2`, a change in mid-read or at the edge that ends a reset must wait for the next row reset, the invalid
code must keep the last mode, and `g2` must never be high without `g4`. Its levels come from the inputs and the model's own parameters, so the
parameter file can be regenerated without touching it. The reset test (`rtl/logic_reset_tb.sv`) starts the
sequencer with every flop and input unknown, asserts pd once and counts the samples in which an output is X or Z
through a wake, a row reset and a read. It runs on the RTL and on the Yosys netlist of kit cells, because only
the netlist propagates X as the silicon would. `signoff sim signoff/preamp.toml logic` gives 0 failed checks out
of 904 and 0 unknown outputs (0 on the RTL, 0 on the netlist), with the model's parameters at tt from the
extracted leaves (`make signoff`). The five reads at gain 8 step by 0.7881 V and settle to 0.1 % in 762 ns, the
read at gain 4 by 0.3946 V in 584 ns and the read at gain 2 by 0.1989 V in 509 ns (a 100 mV fall in every mode). One check is a listed miss of the model, printed
with its reason and counted apart: after a power-down pulse of about 40 ns that follows a full-scale read, the
model's output one clock before `ready` is 0.50 mV from the reset level against a 0.5 mV band, since its op-amp
sleeps at once without the Miller capacitor's pull on the output. The transistors, in the chain deck edited for
that pulse, stand 0.014 mV from it (`doc/notes.md`).

## Sequencer flow

`make flow`, part of `make build`, runs the stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, platform
sky130hd) on `rtl/wake_sequencer.sv` with `flow/config.mk` and `flow/constraint.sdc`, and leaves its results,
reports and logs in `build/flow`. The flow repairs timing at the kit's ss corner (-40 C, 1.60 V) and ff corner
(-40 C, 1.95 V) once the clock tree is built, and it may not use nor2b or a latch clock gate, so the clock gate
stays one static and2 with `clk` on a true input. After the flow, `flow/final_netlist.tcl` checks the routed
database for exactly one gate between `clk` and the CLK pin of every flop, and fails otherwise. It then writes the
netlist with every cell, taps and fill included, which `scripts/verilog_to_spice.py` turns into
`build/flow/wake_sequencer.spice`. The wake, sleep, active and chain benches include that file. The Yosys-only
netlist of `make sequencer` is kept for the tests.

The routed block is 60 um square. It holds the 49 cells of synthesis (12 flops), three clock buffers from the
clock tree, ten port buffers and one placement buffer, twelve hold buffers (buf_2) on `row_rst`, `gsel` and the
gain flops' inputs, 30 taps and 267 fill cells. The flow keeps
the kit's delay cells out of its repairs, because the ss model of their long pfets leaks tens to hundreds of
nanoamperes in sleep (see `doc/notes.md`). `signoff sim
signoff/preamp.toml flow` times it with OpenSTA at each corner alone (`flow/flow_bench.py`), with the flow's SPEF
and a 5 % derate, and adds the router's violations to those of KLayout's DRC of the GDS. It prints 0 violations
and a worst slack of 0.31 ns at slow and 0.08 ns at fast, both on hold paths from `gsel` to the gain flops. The
flow took 86 s on one core in `make flow FLOW_JOBS=1`. With the
routed netlist and the leaves extracted, the sign-off of the clean CI run gives a sleep current of 0.26 nA at tt, 0.17 nA at slow
and 7.13 nA at fast.

## Using the repository

On a fresh machine with the PDK at `$PDK_ROOT`, these two commands do all set-up and run the main job (the whole
channel with the sequencer on transistors, at tt) and the tests:

```
make tt
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source (the
layouts, the macro and its LEF, and the sequencer's flow), runs the tests, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`. A clean run of `.ci/run` on a fresh clone with an empty
HOME took 1074 s on 8 cores, against the 30 minutes that CI aims at: the 434 tests 136 s, the whole macro's rows
304 s and its two faults 17 s, the channel's rows in every gain mode 309 s and its four faults 167 s, and the
three leaves under a minute together; the flow took about 90 s of the build. Every configuration ended SIGNOFF
PASS, and the committed datasheet matched what `make datasheet` wrote from that sign-off. The clone had no locked
limits beside it, so the sign-off's lock item was not applicable there. It passed in `make signoff` in the working tree.
`make sizing` and `make polarity` run the input-pair sizing sweep and the comparison of the two pair
polarities, which write `doc/plots/sizing.png` and `doc/plots/polarity.png`. `make miller` sweeps the Miller
capacitor at the fast corner: it runs the read, noise, loop and wake benches through `signoff sim
sweeps/miller.toml` on copies of the schematic in which the stacked capacitor is replaced by one square
cap_mim_m3_1 of 3 to 10 pF, checks that each run simulated its own copy, and draws `doc/plots/miller.png`. It
takes about four minutes on three cores. `make pin-resistance` extracts the macro's resistance with Magic and
prints the resistance from each bottom supply pin to the devices that it feeds, which `make datasheet` runs
first. `make noise-shares` prints the
noise of the device groups on the schematic, and `make crossings` runs the channel's benches at the crossings
of the specification's ranges. `make model-noise` and `make model-linearity` run the channel's real-number
model in Icarus at tt, slow and fast in gains 8 and 2: a noise record of 4 ms compared with the mode's .noise
figure in each corner's parameter file, and a sweep of pixel falls up to and past the output's limit. They read
`model/params` at run time, take about five and a half minutes and 50 s a run, run two at once with `make -j2`,
and write their
figures to `doc/model_runs.md` with plots in `doc/plots`. `make model-noise` fails when the model's noise
differs from .noise by more than 15 %.

The benches are limited by their count of time points, never by seconds. The table gives each bench's points and
wall time at tt, run alone with `signoff sim CONFIG BENCH --corner tt` on the extracted leaves (the whole macro
runs the read, wake and chain decks again, extracted flat). The wake and chain runs carry the sequencer's clock,
whose edges set their count at about 1350 points a microsecond. Why their counts were not halved is in
`doc/notes.md`.

| Bench | Configuration | Analysis | Points | Seconds |
|---|---|---|---|---|
| read | preamp, colpreamp | transient | 3057 | 9.5 |
| noise | preamp, preamp_core | .op, .noise and one .ac point | 504 frequencies | 7.4 |
| loop | preamp | .ac, amplify and reset | 482 frequencies | 8.9 |
| offset | preamp | .op, 30 mismatch samples | 30 | 8.6 |
| gain | preamp | one .ac point, 30 mismatch samples | 30 | 9.8 |
| wake | preamp, colpreamp | transient | 8394 | 88.5 |
| sleep | preamp | transient | 2190 | 21.1 |
| active | preamp | transient | 5708 | 71.3 |
| chain | preamp, colpreamp | transient | 11914 | 151.2 |
| range | preamp | transient, a staircase of 25 falls of 10 mV | 13700 | 23.3 |
| feed | preamp | .op and three .ac points at 10 kHz | 3 | 5.5 |
| pins | colpreamp | eight .op runs with one .ac point each, extracted flat | 8 | 6.3 |
| model | preamp | .ac, .noise, two transients (6643 and 3057 points), Icarus | | 41.2 |
| start | preamp_bias | transient | 1563 | 7.9 |
| clamp_sweep | preamp_clamp | transient | 897 | 2.1 |

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE subcircuits, one block a file, and the macro's blackbox Verilog view |
| `benches/` | ngspice decks of the channel's rows and the script that takes figures from their outputs |
| `layout/` | the Magic scripts of the core, the bias mirror, the clamp and the macro |
| `model/` | the real-number model of the channel, its bench against the transistors, its long runs and its parameters at each corner |
| `rtl/` | the wake sequencer, its logic bench, reset test and testbench |
| `scripts/` | Yosys synthesis of the sequencer and its conversion to a SPICE subcircuit on kit cells, the datasheet's tables and plots, and the layout pictures |
| `flow/` | configuration and constraints of the sequencer's stock OpenROAD flow, its final check and its bench |
| `sweeps/` | the sizing and polarity studies, and the configurations of the crossings and the noise shares |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
| `tests/` | tests of the project's own scripts and of the sequencer RTL |

## Layout of the core

The core (op-amp, the twelve 0.5 pF MIM units of the feedback network and its switches) is drawn by
`layout/preamp_core.tcl`, a Magic script that places the kit's device generators and paints the wiring. It is
32.0 um wide, so channels sit side by side at a 32 um column pitch, and the script prints its height. From the
vin edge, the twelve MIM units (12.2 by 20 um) stand in two columns of six rows. Cf and the gain-4 unit sit on
one diagonal of the two middle rows and the two gain-2 units on the other, so that Cf with the gain-4 unit and
all four feedback units share the centroid of the eight Cin units. The switch band follows: the two reset
switches, the select switches, the ties of the unused top plates to `out`, and the gain logic (two inverters, an
OAI21 and an inverter for the second reset switch's gate), with `g4` and `g2` in lanes of their own that reach it
down the pair's edge, never over the array. Then come the input pair in four rows (ABBA down and across, each row ending in a
dummy finger) in its own n-well on the common source, then the mirror's 24 units (W 8 um, L 16 um) in eight rows
of three, interdigitated from row to row between narrow dummies, with the second stage, the nulling resistor and
the sleep switch in one ring of substrate taps. The Miller capacitor comes next, a cap_mim_m3_2 over a
cap_mim_m3_1 on one footprint with the metal4 between them as the shared plate (cz) and the outer plates on the
op-amp's output, and the tail and the second-stage source close the stack in two rows of one n-well on `vdda`.
Every net that crosses the core runs in a lane of its own, on metal3 over the devices and on metal2 under the
Miller capacitor, and the script names the lane of each. `vdda`, `vss`, `rst`, `g4`, `g2`, `sleep`, `vbp`,
`vref`, `amp` and `out` all arrive at the op-amp's edge, and `vss` leaves the nfets by a metal3 plane over them and a metal2 plane
under the Miller capacitor.
`make layout` writes `build/layout/preamp_core.gds` and `make layout-png` draws the pictures below.

The bias mirror (`layout/preamp_bias.tcl`, 15.0 by 22.4 um) has its reference diode drawn as one unit of the
tail's shape (one finger of W 20 um, L 1 um, same orientation), the reference switch, the pull-up on `vbp`, the
sleep inverter and the 80 fF hold capacitor on `sleep`. The clamp (`layout/preamp_clamp.tcl`, 7.5 by 24.4 um)
is the minimum switch and 36 um of high-resistance poly in two straight segments. Each leaf has its pins on
metal3 at its top and bottom edges, and each has its own configuration with one row: `vbp` reaches 0.1 % of its
final value within 1.2 us of `en` into the extracted core, before the clamp lets go at clock 12, and the closed
clamp passes 50 uA or less with `vref` at its value and `out` swept from 0 to vdda and back.

## The macro

`layout/colpreamp.tcl` places the three drawn cells as instances and wires them into the macro. Its width is the
core's, which sets the column pitch, and the datasheet takes the size from the LEF. The script reads each cell's
size and pin rectangles from its GDS and paints only straight wires, vias and labels, so a redrawn cell moves
nothing by hand. The core is turned upside down, so its MIM array and `vin` face the top edge, and its op-amp
edge faces the clamp and the bias mirror, which sit side by side below it. `vbp` and `sleep` run from the mirror
to the core on short metal2 jogs, `amp` joins `out` on another, and `out`'s lane runs down to the `vout` pin
with the clamp joined on the way. `rst`, `g4` and `g2` reach the switch band in metal3 over the op-amp, and no
control line crosses the MIM array.

Along the bottom, the reference rail and the five control rails (`en`, `rst`, `clamp`, `g4`, `g2`) cross the whole width on metal2 under two metal5 straps, one of `vss`
and one of `vdda`, so columns abut with nothing drawn between them. `vdda`, `vss` and `vref` also each have a
metal4 pin at the bottom edge of every column, which runs up to its own strap or rail, so that a chip can feed a
bank from buses below it at every column (see the datasheet's "Feeding a row"). The feeds of `vdda` and `vss`
continue up over the clamp to the core's supply pins. The LEF (`build/layout/colpreamp.lef`, written by Magic in
the same run) is CLASS BLOCK with SYMMETRY X Y, so a bank below the pixel array can be flipped to face it. Its
pins carry their direction and use, and every other metal from metal1 to metal4 lies under one obstruction a
layer, with cut-outs only where a pin is reached, so the chip's router never runs over the MIM array. Metal5 is
free but for the bottom straps and the Miller capacitor's upper plate. The same script, run a second time, writes
four abutted columns (`build/layout/colpreamp_array4.gds`), which `signoff/colpreamp.toml` checks for DRC and LVS
as a cell of its own.

| Core | Macro | Four columns |
|---|---|---|
| ![Core layout](doc/plots/preamp_core_layout.png) | ![Macro layout](doc/plots/colpreamp_layout.png) | ![Four abutted columns](doc/plots/colpreamp_array4_layout.png) |

| Bias mirror | Clamp |
|---|---|
| ![Bias mirror layout](doc/plots/preamp_bias_layout.png) | ![Clamp layout](doc/plots/preamp_clamp_layout.png) |

## The input pair

The input pair is sized against the 4 pF input capacitor for minimum referred noise. White noise falls as the
inverse square root of drain current in weak inversion but only as the inverse fourth root in strong inversion,
and flicker noise falls with gate area, while a larger pair raises the summing node's capacitance and with it the
noise gain. The sizing sweep (`make sizing`) runs the first stage at 75 uA a side over W and L at tt and slow, with the
first cut's mirror (W 48 um, L 8 um), before the mirror grew for the 1/f corner.
Its floor is flat from W 600 to 1000 um at L 0.25 um (15.9 uV at tt). We use W 600 um, L 0.25 um, which leaves
0.23 V to the tail at slow, because in the channel a wider pair couples more of the bias noise into the summing
node. At that size and current the pfet_01v8 pair gives 5.0 uVrms from 1 kHz to 1 MHz with a 1/f corner of
86 kHz, and an nfet_01v8 pair sized alike gives 11.2 uVrms with a corner near 1 MHz (`make polarity`, tt). An
nfet pair also has no room for its tail below a 0.45 V input.

![Input pair sizing](doc/plots/sizing.png)

![Pair polarity](doc/plots/polarity.png)

## Documents

- `doc/datasheet.md`: the datasheet, with every figure, its source and its run.
- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/notes.md`: each design failure met so far, with its cause and fix.
- `doc/crossings.md`: the channel's figures at the crossings of the specification's ranges.
- `doc/model_runs.md`: the long noise and gain-linearity runs of the channel model.
- `signoff/pending`: every row not yet met and every part not yet built.
