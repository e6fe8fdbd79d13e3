# dufcolumnpreamp: low-noise column preamplifier on SKY130

This is a hard macro for the readout chip of an infrared and visible image sensor. One channel sits at the foot
of each pixel column and amplifies the column line by a gain of 8 with a capacitive-feedback amplifier (4 pF in,
0.5 pF feedback, a two-stage Miller op-amp with a pfet_01v8 input pair). It adds less noise than the pixel
itself, powers down between frames, and wakes into a settled reset state under a small SystemVerilog sequencer.
Correlated double sampling downstream removes the reset kT/C and the amplifier's offset.

The sign-off command `signoff` is a tool this project needs, next to ngspice 45, Magic, Netgen, KLayout, Yosys,
OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, and Icarus. Only a run whose last line is SIGNOFF PASS is signed off. The drawn core is signed off: `signoff run
signoff/preamp_core.toml` ends SIGNOFF PASS. The channel is not signed off yet: `signoff run signoff/preamp.toml`
ends SIGNOFF OPEN, because the datasheet and the long runs on the model, listed in `signoff/pending`, are not
built.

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
 clk --[and2, not pd]--> wake sequencer (SystemVerilog, vddd) --> en, rst, clamp, ready
 pd, row_rst ----------->
```

## Results

The figures below come from two runs at the three corners of the locked limits: tt (27 C, 1.8 V), slow (ss,
-20 C, 1.62 V, high resistors and capacitors) and fast (ff, 85 C, 1.98 V, low resistors and capacitors). The
extracted columns are `signoff run signoff/preamp.toml`, with the drawn core extracted (capacitance only) and the
bias mirror, the clamp and the sequencer on their SKY130 transistor netlists. The sign-off labels these rows "on
the schematic", because those three blocks have no layout. The schematic columns are `signoff sim
signoff/preamp.toml read noise loop offset gain wake sleep active chain --corner tt,slow,fast --schematic`, with
the core's schematic in its place. No figure comes from the model yet.

| Row | Limit | Extracted tt | slow | fast | Schematic tt | slow | fast |
|---|---|---|---|---|---|---|---|
| Read step for a 100 mV fall (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | 0.797 | 0.798 | 0.796 |
| Read settling to 0.1 % (us) | 2.0 or less | 0.57 | 0.61 | 0.53 | 0.53 | 0.57 | 0.49 |
| Input-referred noise, 1 kHz to 1 MHz (uVrms) | 40 or less | 17.2 | 15.1 | 19.9 | 16.9 | 14.9 | 19.5 |
| Input offset sigma, 30 samples (mV) | 1.5 or less | 0.65 | | | 0.66 | | |
| Phase margin, gain of 8 (deg) | 60 or more | 82.6 | 83.8 | 81.4 | 83.9 | 84.9 | 82.9 |
| Phase margin, reset (deg) | 45 or more | 66.9 | 74.1 | 60.4 | 68.2 | 75.3 | 61.8 |
| Wake to 0.1 % from pd release (us) | 5.0 or less | 1.01 | 1.21 | 0.88 | 0.91 | 1.11 | 0.79 |
| Sleep current, clock running (nA) | 200 or less | below 0.1 | below 0.1 | 3.3 | below 0.1 | below 0.1 | 3.2 |
| Active current (uA) | 500 or less | 356 | | | 369 | | |
| Whole channel with the sequencer, read step (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | 0.797 | 0.798 | 0.796 |
| Reference current at wake-up, peak (uA, own row) | 50 or less | 25.3 | 20.6 | 30.1 | 24.5 | 21.4 | 31.6 |
| Reference charge at wake-up (pC, own row) | 5.0 or less | 3.14 | 3.08 | 3.30 | 2.45 | 2.19 | 2.94 |
| Reference current at power-down, peak (uA, own row) | 50 or less | 18.5 | 8.3 | 28.4 | 21.1 | 10.8 | 35.8 |
| Reference charge at power-down (pC, own row) | 5.0 or less | 1.09 | 1.29 | 0.99 | 1.01 | 1.20 | 0.92 |
| Gain mismatch sigma/mean, 30 samples (stretch) | 0.1 % or less | 0.033 % | | | 0.025 % | | |
| 1/f corner of the channel's own noise (stretch, kHz) | 20 or less | 30.1 | 35.7 | 24.3 | 31.0 | 36.8 | 24.9 |
| Sequencer after the stock flow, routing and DRC violations | 0 | 0 | | | | | |
| Sequencer after the stock flow, worst setup or hold slack (ns) | 0 or more | | 0.67 | 0.20 | | | |
| Model settling against transistors, logic bench, reset test | | not built | | | | | |

Every binding row is met, extracted and on the schematic. The four reference rows are the project's own, outside
the locked limits, because every column of the array hangs on one `vref` line. The 1/f corner misses its stretch
row after three attempts (`doc/notes.md`). The model, the logic bench and the reset test are not built. The
sequencer's figures in the table (wake, sleep, active, the whole channel and the reference rows) were taken with
its Yosys netlist, before the benches moved to the routed one (next section).

The noise figure is an estimate from `.noise` in the amplify phase, since ngspice has no periodic noise
analysis. It includes the 10 kOhm source and excludes the reset kT/C. The source alone gives 12.9 uV at tt. The
1/f corner is where the channel's own noise density (the total less the source and the bench's tie resistor) is
twice its floor. `make noise-shares` prints the shares of the device groups on the schematic: at tt the pair gives
6.3 uV, the mirror 6.3 uV and the bias reference path 6.1 uV. At tt and slow the sleep current is below the
resolution of the transient average, which reads between -0.1 and 0.1 nA. The same benches at five crossings of
the specification's ranges (`make crossings`) are in `doc/crossings.md`, where every row is met.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdda` | supply | analog supply, 1.62 to 1.98 V |
| `vss` | supply | ground |
| `vin` | input | column line, AC-coupled through Cin |
| `vout` | output | amplified column signal, drives a 1 pF sampler |
| `vref` | input | reset reference, 0.45 V |
| `ibias` | input | 10 uA bias current, sunk by the chip's reference |
| `en` | input | bias enable from the sequencer |
| `rst` | input | reset switch, high closes it |
| `clamp` | input | output clamp to `vref`, high closes it |

The sequencer (`rtl/wake_sequencer.sv`, on the digital supply vddd) takes `clk` (10 MHz), `pd` and `row_rst` and
drives `en`, `rst`, `clamp` and `ready`.

## Operation

| State | en | clamp | rst | ready | Output |
|---|---|---|---|---|---|
| Asleep (`pd` high) | 0 | 1 | 1 | 0 | held at `vref` by the clamp |
| Waking, clocks 0 to 11 after the synchronised release | 1 | 1 | 1 | 0 | bias and op-amp come up in reset |
| Waking, clocks 12 to 15 | 1 | 0 | 1 | 0 | op-amp alone holds `vref` plus its offset |
| Ready | 1 | 0 | `row_rst` | 1 | reset level, then amplify |

`pd` asserts asynchronously and applies all three controls at once. Its release passes a two-stage
synchroniser. The clock is stopped at the sequencer's input by one static kit gate, and every flop is held in
reset while `pd` is high, so nothing toggles in sleep. After `ready` the column controller resets each row with
`row_rst` for at least 1.5 us, because the reset switch is weak on purpose (Ron of 117 kOhm or more). Releasing
reset stores the pedestal (about 20 mV) and the offset on Cf, and a pixel's fall on `vin` then moves `vout`
upward by 8 times the fall.

The clamp is a minimum switch in series with 36 kOhm or more of high-resistance poly, so that a column moves at
most a few tens of microamperes and a few picocoulombs through the shared `vref` line in any event. At wake-up
the op-amp pulls the output away from `vref` for about 0.3 us and brings it back in reset, well before the clamp
is released. At power-down the Miller capacitor hangs on the output too, and the output returns to within 1 % of
`vref` in 0.4 to 0.8 us. The bias current on `ibias` must be quiet. Its flicker noise reaches the summing node,
and the figures above assume a source as quiet as an nfet of W 20 um, L 10 um at 10 uA.

## Logic bench

The logic bench (`benches/logic_tb.sv`) runs the sequencer's RTL in Icarus with the channel model on its outputs,
as the chip's column controller would. It follows sleep with the clock running, the wake edge by edge, row resets,
reads of a 100 mV pixel fall, a power-down in mid-read with the clock stopped, pd pulses shorter than a clock and
`row_rst` toggling through a wake. Its levels come from the inputs and the model's own parameters, so the
parameter file can be regenerated without touching it. The reset test (`benches/logic_reset_tb.sv`) starts the
sequencer with every flop and input unknown, asserts pd once and counts the samples in which an output is X or Z
through a wake, a row reset and a read. It runs on the RTL and on the Yosys netlist of kit cells, because only
the netlist propagates X as the silicon would. `signoff sim signoff/preamp.toml logic` gives 0 failed checks out
of 573 and 0 unknown outputs (0 on the RTL, 0 on the netlist), and each of the model's three reads a step of
0.7997 V settled to 0.1 % in 568 ns.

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

The routed block is 60 um square. It holds the 25 cells of synthesis, three clock buffers and a dummy clock load
from the clock tree, six port buffers, 30 taps and 266 fill cells. `signoff sim signoff/preamp.toml flow` times
it with OpenSTA at each corner alone (`flow/flow_bench.py`), with the flow's SPEF and a 5 % derate, and adds the
router's violations to those of KLayout's DRC of the GDS. It prints 0 violations and a worst slack of 0.67 ns at
slow and 0.20 ns at fast, both on hold paths. The flow took 60 to 73 s on 3 cores. With the routed netlist the
sleep current at fast is 7.4 nA (3.3 nA with the Yosys netlist, the rest being the leakage of the buffers the
flow adds), the wake-up at tt is 1.01 us, the whole channel's read step at tt is 0.797 V and the active
current at tt is 358 uA (356 uA), all on the schematic.

## Using the repository

On a fresh machine with the PDK at `$PDK_ROOT`, these two commands do all set-up and run the main job (the whole
channel with the sequencer on transistors, at tt) and the tests:

```
make tt
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
the tests, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. A clean run of
`.ci/run` on a fresh clone took 203 s on 8 cores, nearly all of it in the two sign-off runs (the channel's
rows took 112 s and its planted fault 70 s). The sequencer's flow, added to `make build` since, takes about a minute more. `make sizing` and
`make polarity` run the input-pair sizing sweep and the comparison of the two pair polarities, which write
`doc/plots/sizing.png` and `doc/plots/polarity.png`. `make noise-shares` prints the noise of the device groups on
the schematic, and `make crossings` runs the channel's benches at the crossings of the specification's ranges.
`make model-noise` and `make model-linearity` run the channel's real-number model in Icarus at tt, slow and fast:
a noise record of 4 ms compared with the .noise figure of each corner's parameter file, and a sweep of pixel falls
up to and past the output's limit. They read `model/params` at run time, take about three minutes and 20 s a
corner, run two corners at once with `make -j2`, and write their figures to `doc/model_runs.md` with plots in
`doc/plots`. `make model-noise` fails when the model's noise differs from .noise by more than 15 %.

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE subcircuits, one block a file |
| `benches/` | ngspice decks of the sign-off rows, the model bench, Icarus benches of the channel model and the sequencer, and the scripts that take figures from their outputs |
| `layout/` | the Magic script of the core's layout |
| `model/` | the real-number model of the channel, and its parameters at each corner |
| `rtl/` | the wake sequencer |
| `scripts/` | Yosys synthesis of the sequencer and its conversion to a SPICE subcircuit on kit cells |
| `flow/` | configuration and constraints of the sequencer's stock OpenROAD flow, its final check and its bench |
| `sweeps/` | the sizing and polarity studies, and the configurations of the crossings and the noise shares |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
| `tests/` | tests of the project's own scripts and of the sequencer RTL |

## Layout of the core

The core (op-amp, the nine 0.5 pF MIM units and the reset switch) is drawn by `layout/preamp_core.tcl`, a Magic
script that places the kit's device generators and paints the wiring. It is 64.0 um wide and 234.4 um tall, so
channels sit side by side at the column pitch. From the top, the tail and the second-stage source share an n-well
on `vdda`, the input pair sits in its own n-well on the common source as a common centroid (ABBA over BAAB) with
end dummies, the mirror's 24 units (W 8 um, L 16 um) are interdigitated in four rows between dummies in a ring of
substrate taps with the second stage, and the Miller capacitor and the 3 by 3 MIM array close the stack, with Cf
in the centre of the array. Every port is a labelled pin on metal, `vdda` along the top and `vss` along the
bottom, and the op-amp's output `amp` and the feedback node `out` are separate pins that `colpreamp` joins.
`make layout` writes `build/layout/preamp_core.gds` and `make layout-png` draws the picture below.

![Core layout](doc/plots/preamp_core_layout.png)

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

- `doc/design_review.rst`: the faults found in the plan, their fixes and the runs that cover them.
- `doc/notes.md`: each design failure met so far, with its cause and fix.
- `doc/crossings.md`: the channel's figures at the crossings of the specification's ranges.
- `doc/model_runs.md`: the long noise and gain-linearity runs of the channel model.
- `signoff/pending`: every row not yet met and every part not yet built.
