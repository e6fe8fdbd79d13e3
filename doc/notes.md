# Design notes

Each entry is a failure met while designing the channel, with its cause and the fix. Figures come from
`signoff sim signoff/preamp.toml BENCH --corner NAME` on the schematic unless an entry says otherwise.

## False operating point in the amplify phase

The first noise run put `vout` at 0.895 V with the summing node at 0.447 V, so .noise measured a circuit with
the output at twice its real level. The summing node's only DC paths were the 1 TOhm bench tie to the output and
ngspice's junction gmin (1e-12 S) to the substrate, which formed a divider of one half. We set `gmin=1e-15` in the
amplify-phase decks. At the fast corner (85 C) the reset switch's junction then leaked about 0.3 pA through the
tie and moved the node by 285 mV, which the decks' own check caught. The tie is now 10 GOhm (a 3 Hz high-pass).
Its noise is left in the figure and adds about 0.1 uV at tt.

## Bias reference noise

With a small bench sink (nfet W 4 um, L 2 um) the noise was 20.2 uV at tt and the 1/f corner 390 kHz. The flicker
noise of the 10 uA reference reaches `vbp` and from there the second-stage source and the tail. The tail's share
reaches the summing node through the pair's gate capacitance, because the pair's n-well is tied to its source.
The bench sink is now W 20 um, L 10 um, which gives 17 uV at tt and a 1/f corner near 75 kHz. A chip that uses
the macro must feed `ibias` from a similarly quiet source.

## Wider pair gave more noise in the channel

The sizing sweep (ideal tail) finds its minimum at W 1000 um, L 0.25 um, 15.9 uV, against 15.9 uV for W 600 um.
In the channel the wider pair gave 18.1 uV at tt against 17.0 uV, because the tail noise coupling above grows with
the pair's gate capacitance. The pair stays at W 600 um, L 0.25 um.

## Mirror flicker noise

With the mirror at W 25 um, L 4 um (100 um2) its share was 10.6 uV of 20.2 uV at tt. At W 48 um, L 8 um
(384 um2, gm_n/gm_p of 0.36) it is 7.4 uV, and the phase margin fell from 98 to 90 degrees at tt.

## Output dip at wake-up

When `en` rises the first stage is not yet in control, the second-stage nfet sinks more than the clamp can
supply from `vref`, and `vout` dips to 0.22 V at tt (0.16 V at slow) for about 0.3 us while the clamp is still on. It is back at
`vref` well before the clamp is released at clock 12, so the wake row is met (1.37 to 1.43 us over the corners). The clamp is not
made stronger for it, since the output is not sampled during wake-up. That reasoning missed the current the
clamp draws from `vref` meanwhile (next entry), and the clamp is now far weaker.

## Sequencer miscounts on transistors

On the kit's cell netlists the sequencer raised `ready` 32 clocks after `en` at tt instead of 16, and at the
fast corner it released the clamp after 5.5 clocks, with the counter stepping on falling clock edges. Its RTL and
its gate-level netlist in Icarus were right. The cause is numerical. With the trapezoidal rule and ngspice's
default truncation-error factor, the 2 ns step lets a flop's internal nodes (a few fF) settle wrongly around a
clock edge. The transient decks that carry the sequencer now use `.option method=gear trtol=1`, and the wake and
chain benches check (`measure.py sequence`) that the clamp is released 12 clocks and `ready` raised 16 clocks
after `en`, and fail otherwise. A 0.05 ns maximum step also gave the right counts, at about ten times the run time.

## Reference inrush at wake-up and power-down

Every column hangs on one `vref` line, so a column may move at most 50 uA and 5 pC through it in one event. The
first cut's clamp (nfet W 4 um, L 0.15 um, a few hundred ohms) fed the second stage's inrush at wake-up and dumped
the output's charge at power-down. The wake and chain benches now print the peak and the charge (the integral of
|i(vref)|) of each event, and four rows of our own bound them. With the first cut's clamp and bias mirror,
`signoff sim signoff/preamp.toml wake --corner tt,slow,fast` and the same for `chain` gave on the schematic:

| Event | tt | slow | fast |
|---|---|---|---|
| Wake-up, peak (uA) | 874 | 782 | 803 |
| Wake-up, charge (pC) | 163 | 155 | 198 |
| Power-down during a read, peak (uA) | 699 | 316 | 1058 |
| Power-down during a read, charge (pC) | 1.88 | 1.93 | 1.87 |

The clamp is now a minimum nfet switch on the output side in series with 36 um of high-resistance poly (W 0.35
um) to `vref`, 36 kOhm at fast and 47 kOhm at slow. With the switch on the `vref` side instead, the node between
them sat at the output's level while the clamp was open and dumped its charge into `vref` when it closed (123 uA
for well under a nanosecond at fast). At wake-up the op-amp now pulls the output up to about 1.1 V and then down to
about 0.05 V within 0.3 us, and brings it back to `vref` in reset. The wake row is met with more margin than before
(0.87 to 1.11 us), because the output no longer waits for a dip to recover through a stiff clamp.

At power-down the resistive clamp alone still gave 75 uA at fast. The bias mirror's sleep inverter pulled the
first-stage output down in about 2 ns, and its `vbp` pull-up turned the tail off about as fast, and both steps
reach `vref` through the input pair's gate, which is on `vref`. The pull-up on `vbp` is now W 0.42 um (from 2 um)
and the inverter's pull-up W 0.42 um, L 8 um (from W 1 um, L 0.5 um). A weaker `vbp` pull-up on its own raised the
charge, since the second stage then outlasted the first and pulled the output to ground. The same
commands now give:

| Event | tt | slow | fast |
|---|---|---|---|
| Wake-up, peak (uA) | 24.4 | 21.1 | 31.4 |
| Wake-up, charge (pC) | 2.30 | 2.12 | 2.95 |
| Power-down during a read, peak (uA) | 21.3 | 13.4 | 36.2 |
| Power-down during a read, charge (pC) | 1.27 | 1.40 | 1.21 |

The plan expected the clamp to settle about 1.5 pF on the output in about 50 ns at power-down. In sleep the
first-stage output is held at vss, so the 3 pF Miller capacitor also hangs on the output, about 4.5 pF in all.
After its power-down from 1.27 V, the chain bench's output reaches `vref` within 1 % of the swing in 0.43 us at fast, 0.55 us at tt
and 0.84 us at slow. No row depends on it, since the wake-up holds the clamp for 1.2 us before it is released.
