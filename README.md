# dufcolumnpreamp: low-noise column preamplifier on SKY130

This is a hard macro for the readout chip of an infrared and visible image sensor. One channel sits at the foot
of each pixel column and amplifies the column line by a gain of 8 with a capacitive-feedback amplifier (4 pF in,
0.5 pF feedback, a two-stage Miller op-amp with a pfet_01v8 input pair). It adds less noise than the pixel
itself, powers down between frames, and wakes into a settled reset state under a small SystemVerilog sequencer.
Correlated double sampling downstream removes the reset kT/C and the amplifier's offset.

The sign-off command `signoff` is a tool this project needs, next to ngspice 45, Yosys and Icarus. Only a run
whose last line is SIGNOFF PASS is signed off. The channel is not signed off yet: `signoff run
signoff/preamp.toml` ends SIGNOFF OPEN, because the rows and parts listed in `signoff/pending` are not built.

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

Every figure below comes from one run of `signoff run signoff/preamp.toml` on the schematic netlists (SKY130
transistors, junction areas and estimated wire loads, no layout yet), at the three corners of the locked limits:
tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V) and fast (ff, 85 C, 1.98 V). No figure comes from the model or from an
extracted layout yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Read step for a 100 mV fall (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | met |
| Read settling to 0.1 % (us) | 2.0 or less | 0.55 | 0.59 | 0.52 | met |
| Input-referred noise, 1 kHz to 1 MHz (uVrms) | 40 or less | 17.0 | 15.1 | 19.5 | met |
| Input offset sigma, 30 samples (mV) | 1.5 or less | 0.75 | | | met |
| Phase margin, gain of 8 (deg) | 60 or more | 89.6 | 91.2 | 88.3 | met |
| Phase margin, reset (deg) | 45 or more | 78.2 | 84.6 | 72.3 | met |
| Wake to 0.1 % from pd release (us) | 5.0 or less | 1.40 | 1.37 | 1.43 | met |
| Sleep current, clock running (nA) | 200 or less | below 0.1 | below 0.1 | 3.2 | met |
| Active current (uA) | 500 or less | 369 | | | met |
| Whole channel with the sequencer, read step (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | met |
| Gain mismatch sigma/mean, 30 samples (stretch) | 0.1 % or less | 0.027 % | | | met |
| 1/f corner of the channel's own noise (stretch, kHz) | 20 or less | 75 | 97 | 53 | missed |
| Model settling against transistors, logic bench, reset test, flow | | | | | not built |

The noise figure is an estimate from `.noise` in the amplify phase, since ngspice has no periodic noise
analysis. It includes the 10 kOhm source and excludes the reset kT/C. The source alone gives 12.9 uV at tt. The
noise bench also prints the shares of the input pair (6.3 uV at tt), the mirror (7.4 uV) and the rest, mostly the
bias path (5.5 uV). At tt and slow the sleep current is below the resolution of the transient average, which
reads between -0.1 and 0.1 nA.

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
upward by 8 times the fall. The bias current on `ibias` must be quiet. Its flicker noise reaches the summing node,
and the figures above assume a source as quiet as an nfet of W 20 um, L 10 um at 10 uA.

## Using the repository

On a fresh machine with the PDK at `$PDK_ROOT`, these two commands do all set-up and run the main job (the whole
channel with the sequencer on transistors, at tt) and the tests:

```
make tt
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does: it builds everything from source, runs
the tests, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. A clean run of
`.ci/run` on a fresh clone took 196 s on 8 cores, of which the sign-off run took 183 s. `make sizing` and
`make polarity` run the input-pair sizing sweep and the comparison of the two pair polarities, which write
`doc/plots/sizing.png` and `doc/plots/polarity.png`.

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE subcircuits, one block a file |
| `benches/` | ngspice decks of the sign-off rows, and `measure.py` for the figures taken from waveforms |
| `rtl/` | the wake sequencer |
| `scripts/` | Yosys synthesis of the sequencer and its conversion to a SPICE subcircuit on kit cells |
| `sweeps/` | the sizing and polarity studies |
| `signoff/` | configuration, locked limits and the list of open items |
| `doc/` | design review, design notes and plots |
| `tests/` | tests of the project's own scripts and of the sequencer RTL |

## The input pair

The input pair is sized against the 4 pF input capacitor for minimum referred noise. White noise falls as the
inverse square root of drain current in weak inversion but only as the inverse fourth root in strong inversion,
and flicker noise falls with gate area, while a larger pair raises the summing node's capacitance and with it the
noise gain. The sizing sweep (`make sizing`) runs the first stage at 75 uA a side over W and L at tt and slow.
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
- `signoff/pending`: every row not yet met and every part not yet built.
