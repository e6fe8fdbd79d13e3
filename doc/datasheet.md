# Column preamplifier for SKY130: datasheet

The column preamplifier is a hard macro for the readout chip of an infrared and visible image sensor on SKY130.
One channel sits at the foot of each pixel column. It amplifies the column line by a gain of 8 with a
capacitive-feedback amplifier (Cin 4 pF, Cf 0.5 pF, both built from nine equal MIM units), adds at most 20 uVrms
of input-referred noise from 1 kHz to 1 MHz with the pixel's 10 kOhm source included, and powers down to a few
nanoamperes between frames. A small sequencer on the digital supply wakes it into a settled reset state in 16
clocks. Correlated double sampling downstream removes the reset kT/C, the pedestal and the offset.

## How it is used

A chip places one channel a column. The drawn core (op-amp, feedback capacitors and reset switch) is 64.0 um wide
and 234.4 um tall, with `vdda` along its top edge, `vss` along its bottom edge and its signal pins on both, so
channels abut at the column pitch. The bias mirror, the clamp and the sequencer are delivered as SPICE
subcircuits and SystemVerilog. The sequencer has been through the kit's stock OpenROAD flow as a 60 um square
block. Every figure below is for one channel with its own sequencer.

The chip supplies:

- `vdda` from 1.62 to 1.98 V and the sequencer's `vddd` on the same range;
- a 0.45 V reset reference `vref`, shared by all columns, which must take up to 30 uA and 3.3 pC from each
  column at a wake-up (see the reference current below);
- 10 uA sunk from `ibias` by a quiet current sink (see bias current below);
- a 10 MHz clock, `pd` to power the channel down, and `row_rst` to reset each row;
- a sampler of about 1 pF on `vout`, read once before and once after the pixel's signal.

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| `vdda` | channel | supply | analog supply, 1.62 to 1.98 V |
| `vss` | channel, sequencer | supply | ground |
| `vin` | channel | input | column line, AC-coupled through Cin |
| `vout` | channel | output | amplified column signal, for a 1 pF sampler |
| `vref` | channel | input | reset reference, 0.45 V |
| `ibias` | channel | input | 10 uA bias current, sunk by the chip |
| `en` | channel | input | bias enable, from the sequencer |
| `rst` | channel | input | reset switch, high closes it, from the sequencer |
| `clamp` | channel | input | output clamp to `vref`, high closes it, from the sequencer |
| `vddd` | sequencer | supply | digital supply, 1.62 to 1.98 V |
| `clk` | sequencer | input | 10 MHz clock |
| `pd` | sequencer | input | power-down, asynchronous, high asleep |
| `row_rst` | sequencer | input | row reset, high resets the amplifier once ready |
| `ready` | sequencer | output | high once the channel is awake and settled |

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
1.98 V, low resistors and capacitors). The source "extracted" means the drawn core extracted with capacitance
only, with the bias mirror and the clamp on their SKY130 schematics and the sequencer on the kit's cell netlists
of its routed block. The sign-off prints these rows as "on the schematic", because the bias mirror, the clamp and
the sequencer have no layout of their own. Every figure of the table below comes from one command,

    signoff sim signoff/preamp.toml read noise loop offset gain wake sleep active chain model logic flow --corner tt,slow,fast

and the clean CI run (`signoff run signoff/preamp.toml` in `.ci/run`, which ended SIGNOFF PASS) gave the same
figures. The bench of each row is given in its last column.

| Figure | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Read step for a 100 mV fall (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | extracted | read |
| Read settling to 0.1 % (us) | 2.0 or less | 0.57 | 0.61 | 0.53 | extracted | read |
| Input-referred noise, 1 kHz to 1 MHz (uVrms) | 40 or less | 17.2 | 15.1 | 19.9 | extracted, .noise | noise |
| of which the 10 kOhm source (uVrms) | | 12.9 | 11.8 | 14.1 | extracted, .noise | noise |
| Input offset sigma, 30 samples (mV) | 1.5 or less | 0.65 | | | extracted | offset |
| Systematic input offset (mV) | | -2.45 | -1.40 | -4.39 | extracted | noise |
| Phase margin, gain of 8 (deg) | 60 or more | 82.6 | 83.8 | 81.4 | extracted | loop |
| Phase margin, reset (deg) | 45 or more | 66.9 | 74.1 | 60.4 | extracted | loop |
| Wake to 0.1 % from the release of `pd` (us) | 5.0 or less | 1.01 | 1.21 | 0.88 | extracted | wake |
| Sleep current, both supplies, clock running (nA) | 200 or less | 0.2 | 0.1 | 7.4 | extracted | sleep |
| Active current, both supplies and the reference (uA) | 500 or less at tt | 358 | 348 | 365 | extracted | active |
| Whole channel with the sequencer, read step (V) | 0.784 to 0.816 | 0.797 | 0.798 | 0.796 | extracted | chain |
| Reference current at wake-up, peak (uA) | 50 or less (own) | 25.3 | 20.5 | 30.1 | extracted | wake |
| Reference charge at wake-up (pC) | 5.0 or less (own) | 3.14 | 3.08 | 3.30 | extracted | wake |
| Reference current at power-down, peak (uA) | 50 or less (own) | 18.7 | 8.6 | 28.6 | extracted | chain |
| Reference charge at power-down (pC) | 5.0 or less (own) | 1.09 | 1.29 | 0.99 | extracted | chain |
| Gain mismatch sigma over mean, 30 samples (stretch) | 0.1 % or less | 0.033 % | | | extracted | gain |
| 1/f corner of the channel's own noise (stretch, kHz) | 20 or less | 30.1 | 35.7 | 24.3 | extracted, .noise | noise |
| Model settling against transistors (%) | 10 or less | 3.4 | 2.4 | 4.2 | model and extracted | model |
| Sequencer bench around the model, failed checks | 0 | 0 of 573 | | | model and RTL | logic |
| Unknown sequencer outputs after reset | 0 | 0 | | | RTL and gate netlist | logic |
| Sequencer routing and DRC violations | 0 | 0 | | | routed block | flow |
| Sequencer worst slack, 5 % derate (ns) | 0 or more | | 0.67 | 0.20 | routed block | flow |

The limits marked "own" are the project's, outside the specification, because every column of an array hangs on
one `vref` line. The active current row of the specification holds at tt only, and the other corners are given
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
with the core extracted, and compares the model's read with the transistors'. `make model-params` copies its
parameter files into `model/params`.

| Parameter | tt | slow | fast |
|---|---|---|---|
| Op-amp gain-bandwidth (MHz) | 52.0 | 52.8 | 52.2 |
| Loop gain at the reset level (dB) | 46.1 | 49.2 | 42.1 |
| Feedback factor Cf / (Cin + Cf + Cp) | 0.102 | 0.102 | 0.100 |
| Summing-node capacitance Cp (pF) | 0.43 | 0.45 | 0.43 |
| Slew rate, rising output (V/us) | 31.4 | 27.3 | 35.0 |
| Input-referred white noise (nV/rtHz) | 16.3 | 14.4 | 18.9 |
| Wake time constant of the bias node (us) | 0.025 | 0.024 | 0.027 |
| Output range, gain above a tenth of its reset-level value (V) | 0.19 to 1.67 | 0.18 to 1.50 | 0.21 to 1.84 |
| Read settling, model against transistors (us) | 0.588 / 0.569 | 0.622 / 0.607 | 0.553 / 0.530 |

The planted fault of the bias diode a quarter as wide raises the model's gain-bandwidth to 154 MHz at tt, and
the active row fails it at 1.11 mA.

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

The 1/f corner of the channel's own noise misses its stretch row of 20 kHz at 30.1, 35.7 and 24.3 kHz at tt,
slow and fast. Three attempts are recorded in the design notes: a first cut at 55 kHz at tt, a mirror four times
larger, which brought it to 31 kHz and was kept, and a longer input pair (29 kHz, but 0.16 V left to the tail at
slow), which was reverted. What is left is shared about equally by the input pair, the mirror and the bias path
through `vbp`. The row gates nothing, and the noise row that it serves is met with half its limit
to spare. Every binding row of the specification is met.

## Layout of the core

![Core layout](plots/preamp_core_layout.png)
