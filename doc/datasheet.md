# Column preamplifier for SKY130: datasheet

The column preamplifier is a hard macro for the readout chip of an infrared and visible image sensor on SKY130.
One channel sits at the foot of each pixel column. It amplifies the column line by a gain of 8 with a
capacitive-feedback amplifier (Cin 4 pF, Cf 0.5 pF, both built from nine equal MIM units), adds at most 20 uVrms
of input-referred noise from 1 kHz to 1 MHz with the pixel's 10 kOhm source included, and powers down to a few
nanoamperes between frames. A small sequencer on the digital supply wakes it into a settled reset state in 16
clocks. Correlated double sampling downstream removes the reset kT/C, the pedestal and the offset.

## How it is used

A chip places one channel a column. The channel is a drawn macro, 64.0 um wide (the column pitch) and 278.2 um
tall, with its LEF (CLASS BLOCK, SYMMETRY X Y). `vin` is the only pin on its top edge, `vout` and `ibias` are on
its bottom edge, the reference and the three controls are metal2 rails across the whole width at the bottom, and
`vdda` and `vss` are metal5 straps across the whole width at both ends, so columns abut with nothing drawn
between them. The sequencer is delivered as SystemVerilog and has been through the kit's stock OpenROAD flow as
a 60 um square block. Every figure below is for one channel with its own sequencer.

The chip supplies:

- `vdda` from 1.62 to 1.98 V and the sequencer's `vddd` on the same range;
- a 0.45 V reset reference `vref`, shared by all columns, which must take up to 30 uA and 3.3 pC from each
  column at a wake-up (see the reference current below);
- 10 uA sunk from `ibias` by a quiet current sink (see bias current below);
- a 10 MHz clock, `pd` to power the channel down, and `row_rst` to reset each row;
- a sampler of about 1 pF on `vout`, read once before and once after the pixel's signal.

## Pins

| Pin | Block | Direction | Edge and layer | Description |
|---|---|---|---|---|
| `vdda` | channel | supply | metal5 straps, 3 um, across the width at both ends | analog supply, 1.62 to 1.98 V |
| `vss` | channel, sequencer | supply | metal5 straps, 3 um, across the width at both ends | ground |
| `vin` | channel | input | top edge, metal3, 2 um | column line, AC-coupled through Cin |
| `vout` | channel | output | bottom edge, metal3, 0.8 um | amplified column signal, for a 1 pF sampler |
| `vref` | channel | input | metal2 rail, 2 um, bottom | reset reference, 0.45 V |
| `ibias` | channel | input | bottom edge, metal3, 0.5 um | 10 uA bias current, sunk by the chip |
| `en` | channel | input | metal2 rail, 1 um, bottom | bias enable, from the sequencer |
| `rst` | channel | input | metal2 rail, 1 um, bottom | reset switch, high closes it, from the sequencer |
| `clamp` | channel | input | metal2 rail, 1 um, bottom | output clamp to `vref`, high closes it, from the sequencer |
| `vddd` | sequencer | supply | | digital supply, 1.62 to 1.98 V |
| `clk` | sequencer | input | | 10 MHz clock |
| `pd` | sequencer | input | | power-down, asynchronous, high asleep |
| `row_rst` | sequencer | input | | row reset, high resets the amplifier once ready |
| `ready` | sequencer | output | | high once the channel is awake and settled |

## Operation and timing

| State | en | clamp | rst | ready | Output |
|---|---|---|---|---|---|
| Asleep (`pd` high) | 0 | 1 | 1 | 0 | held at `vref` by the clamp |
| Waking, clocks 0 to 11 after `en` | 1 | 1 | 1 | 0 | bias and op-amp come up in reset |
| Waking, clocks 12 to 15 after `en` | 1 | 0 | 1 | 0 | op-amp alone holds `vref` plus its offset |
| Ready | 1 | 0 | `row_rst` | 1 | reset level, then amplify |

A wake-up starts when `pd` falls. The release passes a two-stage synchroniser, so `en` rises on the second
rising clock edge after it (the first, if `pd` falls while the clock is high). The clamp opens 12 clocks and
`ready` rises 16 clocks after `en`, 1.7 to 1.8 us after the release at 10 MHz. The output is within 0.1 % of its
reset level 0.9 to 1.2 us after the release, well before `ready`.

Once `ready` is high, `rst` follows `row_rst`. A row reset must last at least 1.5 us, because the reset switch is
weak on purpose (Ron of 130 kOhm at tt and 170 kOhm at slow), so that it keeps the reset loop stable. Releasing
the reset stores the pedestal (about 20 mV on the transistors) and the offset on Cf. The chip then samples the
reset level, the pixel falls, and `vout` rises by 8 times the fall and settles to 0.1 % within 0.61 us at every
corner. The read below is a 100 mV fall in 20 ns through the 10 kOhm source and the 2 pF line.

`pd` acts asynchronously, with no clock. It lowers `en` and `ready` and raises `clamp` and `rst` at once, stops
the clock at the sequencer's input with one static gate, and holds every flop in reset, so nothing toggles in
sleep. The Miller capacitor hangs on the output while the clamp pulls it back, and the output is within 1 % of
`vref` 0.4 to 0.8 us after a power-down from a read's level.

![Read step at the three corners](plots/read_step.png)

## Electrical characteristics

The corners are tt (27 C, 1.8 V), slow (ss, -20 C, 1.62 V, high resistors and capacitors) and fast (ff, 85 C,
1.98 V, low resistors and capacitors). The source "extracted" means the core, the bias mirror and the clamp drawn
and extracted with capacitance only, each on its own, with the sequencer on the kit's cell netlists of its routed
block. "Macro" means the whole channel drawn and extracted flat, wiring between the leaves included. The sign-off
prints the rows of `signoff/preamp.toml` as "on the schematic", because those benches carry kit standard cells
(the bench's drivers and the sequencer), which are simulated from the kit's netlists. Every figure of the table
below comes from the clean CI run (`signoff run` on each configuration in `.ci/run`, every one SIGNOFF PASS). The
bench of each row is given in its last column.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Read step for a 100 mV fall (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | extracted | read |
| Read settling to 0.1 % (us) | 2.0 or less | 0.56 | 0.60 | 0.53 | extracted | read |
| Reset pedestal, 1 us after the release (mV) | | 22.7 | 14.9 | 32.6 | extracted | read |
| Input-referred noise, 1 kHz to 1 MHz (uVrms) | 40 or less | 17.1 | 15.0 | 19.8 | extracted, .noise | noise |
| of which the 10 kOhm source (uVrms) | | 12.9 | 11.8 | 14.1 | extracted, .noise | noise |
| Input-referred noise, 1 kHz to 100 MHz (uVrms) | | 43.7 | 35.6 | 53.5 | extracted, .noise | noise |
| Input offset sigma, 30 samples (mV) | 1.5 or less | 0.77 | | | extracted | offset |
| Systematic input offset (mV) | | -2.53 | -1.45 | -4.52 | extracted | noise |
| Phase margin, gain of 8 (deg) | 60 or more | 82.2 | 83.4 | 81.0 | extracted | loop |
| Phase margin, reset (deg) | 45 or more | 67.0 | 74.1 | 60.6 | extracted | loop |
| Wake to 0.1 % from the release of `pd` (us) | 5.0 or less | 1.00 | 1.20 | 0.88 | extracted | wake |
| Sleep current, both supplies, clock running (nA) | 200 or less | 0.2 | 0.1 | 7.4 | extracted | sleep |
| Active current, both supplies and the reference (uA) | 500 or less at tt | 370 | | | extracted | active |
| Whole channel with the sequencer, read step (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | extracted | chain |
| Reference current at wake-up, peak (uA) | 50 or less (own) | 25.3 | 20.7 | 30.1 | extracted | wake |
| Reference charge at wake-up (pC) | 5.0 or less (own) | 3.08 | 3.03 | 3.24 | extracted | wake |
| Reference current at power-down, peak (uA) | 50 or less (own) | 19.3 | 9.5 | 29.0 | extracted | chain |
| Reference charge at power-down (pC) | 5.0 or less (own) | 1.08 | 1.30 | 0.98 | extracted | chain |
| Gain mismatch sigma over mean, 30 samples (stretch) | 0.1 % or less | 0.032 % | | | extracted | gain |
| 1/f corner of the channel's own noise (stretch, kHz) | 20 or less | 30.7 | 36.6 | 24.7 | extracted, .noise | noise |
| Model settling against transistors (%) | 10 or less | 2.4 | 1.6 | 2.9 | model and extracted | model |
| Sequencer bench around the model, failed checks | 0 | 0 of 573 | | | model and RTL | logic |
| Unknown sequencer outputs after reset | 0 | 0 | | | RTL and gate netlist | logic |
| Sequencer routing and DRC violations | 0 | 0 | | | routed block | flow |
| Sequencer worst slack, 5 % derate (ns) | 0 or more | | 0.67 | 0.20 | routed block | flow |
| Whole macro: read step (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | macro | read |
| Whole macro: read settling to 0.1 % (us) | 2.0 or less | 0.56 | 0.60 | 0.53 | macro | read |
| Whole macro: reset pedestal (mV) | 35 or less (own) | 22.0 | 14.3 | 31.7 | macro | read |
| Whole macro: wake to 0.1 % (us) | 5.0 or less (own) | 1.35 | 1.20 | 1.35 | macro | wake |
| Whole macro: reference at wake-up, peak (uA) and charge (pC) | 50 and 5.0 or less (own) | 25.4, 3.08 | 20.8, 3.03 | 30.1, 3.24 | macro | wake |
| Whole macro: reference at power-down, peak (uA) and charge (pC) | 50 and 5.0 or less (own) | 15.4, 1.09 | 9.0, 1.30 | 24.8, 0.98 | macro | chain |
| Whole macro: lowest and highest `sleep` over the chain (V) | | -0.13, 1.89 | -0.11, 1.69 | -0.16, 2.09 | macro | chain |
| Bias mirror: `vbp` to 0.1 % after `en`, into the core (us) | 1.2 or less (own) | 0.49 | 0.55 | 0.45 | extracted | start |
| Clamp: largest current with `out` swept over the supply (uA) | 50 or less (own) | 11.0 | 10.1 | 16.8 | extracted | clamp_sweep |

The limits marked "own" are the project's, outside the specification: the reference rows because every column
of an array hangs on one `vref` line, the macro's rows because its own wiring couples `rst` into the summing
node and the controls into `vref` and `vout`, and the leaves' rows because each leaf is signed off on its own.
The wake figure of the whole macro is set by a dip of about 1 mV for 0.3 ns that the clamp's release couples into
the output, and the bench's driver gives that line a far faster edge than a chip's line across hundreds of
columns. The `sleep` line goes up to 0.11 V past the rails at the edges of `en` and `rst`, which forward-biases no
junction. The wide-band noise is printed for the sampler that integrates the whole closed-loop band, and no row
holds it yet. The active current row of the specification holds at tt only, and the other corners are given
for the chip's budget. The offset and the gain mismatch are taken at tt with 30 fixed-seed mismatch samples. The
logic rows have no process corner, and the flow's slacks are those of the kit's Liberty at ss, -40 C, 1.60 V and
at ff, -40 C, 1.95 V, both on hold paths. At tt and slow the sleep current is at the resolution of the transient
average, which reads between -0.1 and 0.1 nA with no current at all.

The noise is an estimate from `.noise` in the amplify phase, because ngspice has no periodic noise analysis. It
includes the 10 kOhm source and excludes the reset kT/C, which correlated double sampling removes. The 1/f corner
is where the channel's own noise density (the total less the source and the bench's 10 GOhm tie) is twice its
floor.

![Input-referred noise spectrum](plots/noise_spectrum.png)

## Model of the channel

`model/colpreamp_model.sv` is a real-number SystemVerilog model of one channel with its column's source
resistance and line. It integrates the node equations of the line, the summing node and the output together in
0.5 ns steps, with the op-amp as a one-pole integrator that saturates at its slew rate and whose DC gain follows
the output level. The bias comes up after `en` by the diode node's own equation, the clamp pulls the output to
`vref`, and seeded generators add the input-referred white and flicker noise of `.noise` at the pixel source. It
carries no pedestal at the reset's release and no mismatch.

The model bench takes the parameters from `.op`, `.ac`, `.noise` and a slew run of the blocks at each corner,
with the three leaves extracted, and compares the model's read with the transistors'. The table comes from its
runs in the clean CI run. `make model-params` copies its parameter files into `model/params`, which the logic
bench and the long runs read. The files there were written before the leaves were drawn and before the bench
held the op-amp's output for its capacitances, so they give a summing-node capacitance of 0.43 pF where the
table gives 0.17 pF at tt.

| Parameter | tt | slow | fast |
|---|---|---|---|
| Op-amp gain-bandwidth (MHz) | 53.9 | 54.8 | 53.9 |
| Loop gain at the reset level (dB) | 46.4 | 49.4 | 42.4 |
| Feedback factor Cf / (Cin + Cf + Cp) | 0.107 | 0.107 | 0.107 |
| Summing-node capacitance Cp (pF) | 0.17 | 0.20 | 0.15 |
| Slew rate, rising output (V/us) | 32.5 | 28.4 | 35.8 |
| Input-referred white noise (nV/rtHz) | 16.2 | 14.3 | 18.8 |
| Wake time constant of the bias node (us) | 0.025 | 0.024 | 0.027 |
| Output range, gain above a tenth of its reset-level value (V) | 0.20 to 1.67 | 0.18 to 1.49 | 0.22 to 1.84 |
| Read settling, model against transistors (us) | 0.578 / 0.564 | 0.612 / 0.602 | 0.542 / 0.527 |

The planted fault of the bias diode a quarter as wide, drawn and in the schematic alike, fails the active row at
1.26 mA at tt.

## Input range and linearity

The output starts from its reset level near `vref` and rises with the pixel's fall. The model's gain stays within
2 % of its small-signal value for falls up to 153 mV at tt, 132 mV at slow and 173 mV at fast, where the output
reaches the top of its range and the gain drops quickly. Below that, the gain rises by about 0.3 % over the swing,
because the op-amp's open-loop gain is lower at the reset level (about 2000) than in mid-range (about 2900). These
figures come from the model (`make model-linearity`, recorded in `doc/model_runs.md`), whose gain curve was
measured on the extracted core.

![Gain error of the model against the pixel's fall](plots/model_linearity.png)

A 4 ms noise record of the model at each corner (`make model-noise`) gives 16.3, 14.3 and 19.4 uVrms from 1 kHz
to 1 MHz at tt, slow and fast, against 17.2, 15.1 and 19.9 uVrms from `.noise`, with a Gaussian distribution.

![Histogram of the model's noise](plots/model_noise_histogram.png)

## Reference current

The clamp is a minimum switch in series with 36 kOhm or more of high-resistance poly. A column moves at most
30 uA and 3.3 pC through `vref` at a wake-up, and 29 uA and 1.3 pC at a power-down from a read's level. A chip of
N columns must hold `vref` against N times these figures, spread over the first microsecond of a wake-up.

## Bias current

The chip sinks 10 uA from `ibias` through a transistor output. The pin sits at 0.68 V at tt, 0.42 V at slow and
0.95 V at fast, so the sink must stay in saturation down to 0.4 V. Its flicker noise reaches the summing node
through the tail, and the noise figures above assume a sink as quiet as an nfet_01v8 of W 20 um, L 10 um at
10 uA.

## Rows not met

The 1/f corner of the channel's own noise misses its stretch row of 20 kHz at 30.7, 36.6 and 24.7 kHz at tt,
slow and fast. Three attempts are recorded in the design notes: a first cut at 55 kHz at tt, a mirror four times
larger, which brought it to 31 kHz and was kept, and a longer input pair (29 kHz, but 0.16 V left to the tail at
slow), which was reverted. What is left is shared about equally by the input pair, the mirror and the bias path
through `vbp`. The row gates nothing, and the noise row that it serves is met with half its limit
to spare. Every binding row of the specification is met.

## Layout

The core, the bias mirror and the clamp are drawn by their own Magic scripts, and the macro's script places them
from their GDS: the core upside down with its MIM array and `vin` at the top, the bias mirror and the clamp
below its op-amp, and the rails and straps across the bottom. The four columns on the right are the array that
the sign-off checks for DRC and LVS, so that columns abut cleanly.

| Core | Macro | Four columns |
|---|---|---|
| ![Core layout](plots/preamp_core_layout.png) | ![Macro layout](plots/colpreamp_layout.png) | ![Four abutted columns](plots/colpreamp_array4_layout.png) |
