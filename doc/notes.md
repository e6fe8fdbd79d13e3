# Design notes

The first section gives the reasons behind the device sizes. Every later entry is a failure met while designing
the channel, with its cause and the fix. Figures come from
`signoff sim signoff/preamp.toml BENCH --corner NAME` on the schematic unless an entry says otherwise.

## Reasons behind the device sizes

The netlists in `circuits/` give each device one short line. The longer reasons, from the sizing sweeps and the
failures below, are kept here.

| Device | Size | Reason |
|---|---|---|
| op-amp tail | W 300 um, L 1 um, 15 units | 15 times the bias diode (150 uA). L 1 um for output resistance, and wide so that it stays saturated with the 0.22 V that the pair leaves it at slow. |
| input pair | W 600 um, L 0.25 um | On the flat floor of the sizing sweep (0.55 pF at the summing node against Cin = 4 pF), short for headroom (0.23 V left to the tail at slow). No wider, because the bias noise on the tail couples into the summing node through the pair's gate capacitance (see "Wider pair gave more noise in the channel"). |
| mirror load | W 96 um, L 16 um | 1536 um2 a device for the 1/f corner. A W/L of 6 keeps Vov near 0.3 V and gm_n/gm_p at 0.36, and the systematic offset where a shorter, narrower mirror put it. |
| second stage | nfet W 40 um, L 1 um; pfet W 400 um, L 1 um | 200 uA. L 1 um keeps the x1 node light for the non-dominant pole. |
| Miller capacitor and nulling resistor | 7.7 pF, a cap_mim_m3_2 of 23.8 by 80 um over a cap_mim_m3_1 of 24 by 80 um; about 1 kOhm | A sampler behind the channel integrates the whole closed-loop band, and the op-amp's share of that noise goes as kT over Cc. At the fast corner, where the cap-low corner makes the drawn capacitor 11 % smaller (6.8 pF), it leaves 35.4 uV over 1 kHz to 100 MHz against 40 uV (`make miller`: 40.2 uV at 6 pF on the schematic). Stacked on one footprint, because its value and not its matching counts. The resistor is about 1/gm of the second stage. |
| sleep switch on x1 | W 1 um, L 0.15 um | Pulls the first-stage output low, so the second stage is off. |
| Cin and Cf | nine 0.5 pF MIM units, 12.2 by 20 um | Eight for Cin and one for Cf, so the ratio is set by matching alone. Rectangles, because two square units need 33.1 um of metal3 side by side and the pitch is 32 um. Cf sits alone in the middle row, on the centroid of the eight Cin units. Top plates on the summing node, bottom plates on the driven nodes. |
| reset switch | W 0.42 um, L 8 um | Weak on purpose: Ron is 117 kOhm at fast and 172 kOhm at slow (Ron Cf 86 ns), so Cf and not the switch carries the feedback at the loop's crossover in reset too. |
| bias diode | W 20 um, L 1 um | One unit of the tail (15 units) and of the second-stage source (20 units) at 10 uA. |
| bias reference switch | W 4 um, L 0.5 um | Wide enough that its drop leaves the chip's sink in saturation. |
| vbp pull-up | W 0.42 um, L 0.15 um | Weak, so that vbp rises over about 30 ns at power-down, since a faster fall of the tail node reaches vref through the input pair's gate. |
| sleep inverter | pfet L 8 um, nfet W 0.5 um, L 0.5 um | The long pull-up makes sleep rise slowly at power-down, since a fast fall of the first-stage output reaches vref through the pair's gate-drain capacitance (see "Reference inrush at wake-up and power-down"). |
| sleep hold capacitor | 6 um square MIM, about 80 fF | The edges of en and rst, coupled through the inverter's long pull-up and 12 fF of the core's wiring, then move sleep by 0.2 V at most and forward-bias no junction (see "Kicks on the sleep line"). |
| clamp switch | W 0.42 um, L 0.15 um | Minimum, on the output side, so that the node between switch and resistor rests at vref and dumps no charge into it when the clamp closes. Above vref its source rides up on the resistor, which limits the current to 4 uA at slow and 17 uA at fast for a full swing. |
| clamp resistor | 36 um of high-resistance poly, W 0.35 um | Two straight 18 um segments, which halve the drawn cell's height for one more contact end. 37 kOhm with the switch at fast and 49 kOhm at slow, so that a column never draws more than 50 uA from the shared vref line, and the op-amp can still pull the output away and bring it back at wake-up. |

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

## Flicker corner, second and third attempts

The 1/f corner is now read from the channel's own spectrum (the total less the source and the tie), as the
frequency at which that density is twice its floor. For the circuit of the first attempt this gives 54.7, 67.5
and 41.2 kHz at tt, slow and fast, against the stretch row's 20 kHz.

Second attempt, kept. The mirror went from W 48 um, L 8 um (384 um2 a device) to W 96 um, L 16 um (1536 um2) at
the same W/L. The corner fell to 31.0, 36.8 and 24.9 kHz and the noise moved from 17.0 to 16.9 uV at tt. The
phase margin fell from 89.6 to 83.5 degrees at tt (67.6 in reset, 61.1 at fast), and settling stayed at 0.49 to
0.57 us. A first try at W 48 um, L 16 um gave 35.8 kHz at tt but moved the systematic offset from -2.3 to
-7.8 mV, because the mirror's Vgs no longer matched the second stage's.

Third attempt, reverted. A pair of L 0.35 um in place of 0.25 um gave 29.3, 34.3 and 23.9 kHz, a 6 % gain, but
left the tail 0.16 V at slow (0.22 V before) and raised the noise slightly at tt. A bias diode of W 80 um, L 4 um
(16 times the area at the same W/L) was tried at tt alone and reverted at once: its threshold differs from the
tail's at L 1 um, and the active current rose from 369 to 517 uA against the 500 uA row.

What is left is shared about equally by the pair (6.3 uV at tt), the mirror (6.3 uV) and the reference path
through `vbp` (6.1 uV, mostly the bench's sink and the bias diode), by `make noise-shares`. A further step needs
a filter on `vbp` with a bypass for the wake-up, or a larger pair with less coupling from the tail, so the row
stays open with 31 kHz at tt as its best figure.

## Latch-up tap distance in the core layout

The first drawn core failed Magic's LU.2 and LU.3 rules (`signoff run signoff/preamp_core.toml --only drc`):
125 markers on p-diffusion of the lower pair row and the lower half of the 20 um pfet fingers, and 8 on the
mirror's 24 um fingers and the reset switch. Every diffusion must lie within 15 um of a tap of its well, and the
first cut had one n-tap a well and the substrate ring alone around the mirror. Each n-well now has a tap strip
along its top and its bottom edge (the pair's both on `tail`), a row of substrate taps runs between the second
stage and the mirror (and between mirror rows, if the mirror wraps), and a short substrate tap sits under the
reset switch.

## Metal1 area on the sleep switch's gate pad

The kit's generator draws the poly contact of a 0.15 um gate with a metal1 pad of 0.29 by 0.23 um
(0.067 um2), under the 0.083 um2 minimum, and the pad that carries no wire failed met1.6 in both decks. The layout
script extends that pad. The pads of the 0.25 um pair fingers are joined by metal1 bars for the same reason.

## Coupling across Cf in the extracted core

The extraction (`signoff run signoff/preamp_core.toml --only pex`) lists 23.8 fF between `inn` and `out`, far
over the 2 fF that moves the gain by 0.4 %. It is the fringe of the MIM unit itself, top plate to the bottom
plate's rim, which Magic adds beside each device: `inn` to `vin` carries 188 fF, 23.5 fF for each of the eight
Cin units. The ratio keeps, and the excess across Cf over one unit's share is 0.26 fF (0.05 %). On the
extracted core at tt the read step is 0.797 V (0.797 V on the schematic), settling 0.59 us (0.55 us), the phase
margin 89.5 and 78.1 degrees (89.6 and 78.2), and the noise 17.2 uV (17.0 uV), from the read, loop and noise
decks with the core's layout in place of its schematic and, for noise, without the device shares.

## Stale layout after a script error

Magic exits 0 when the layout script stops on an error, so `make layout` once kept the previous GDS and the
sign-off judged it. The make rule now removes the GDS before Magic runs and fails when none is written.

## Mirror of L 16 um in the core layout

With the mirror at W 96 um, L 16 um a device, `make layout` stopped with "mirror units do not fit the core". The
units were drawn with the channel length across the core, and at L 16 um a unit is 16.6 um wide, so no more than
one fitted a row between its dummies in the 64 um width. The units are now turned a quarter turn, so that L runs
up the core. Each device is 12 units of W 8 um, and four rows of ABABAB (the next row starting with B) lie between
narrow dummies, with a row of substrate taps between rows. Units narrower than 7 um would leave the model bin of
the schematic's 16 um fingers (W 7 to 100 um at L 16 um) and move the extracted mirror away from the schematic. The substrate ring was widened to the left to make room for the rows.

The core grew from 64 by 187.9 um to 64 by 234.4 um (`make layout`), and its wiring from 1343 to 1512 fF
(`signoff run signoff/preamp_core.toml --only pex`). On the extracted core the noise is 17.2, 15.1 and 19.9 uV at
tt, slow and fast, and the 1/f corner 30.1 kHz at tt against 31.0 kHz on the schematic
(`signoff run signoff/preamp_core.toml`).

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
The release of each row reset also moves about 18 uA through `vref` for a few nanoseconds at tt (the chain bench
at the release of its row reset), because the pedestal step on the summing node reaches `vref` through the input pair. It is within the
budget of 50 uA a column, and no row bounds it.

## Kicks on the sleep line

With the long pull-up in the sleep inverter, the chain bench on the extracted core at fast showed `sleep` at
2.33 V (0.35 V above vdda) when `en` rose, and at -0.47 V when `rst` fell at the end of the row reset. The first
is the rising edge of `en` through the pull-up's gate capacitance, and the second is 12 fF between the `rst` and
`sleep` wires, which run side by side down the core. The node had only a few femtofarads of its own, so both
edges forward-biased a junction for a few nanoseconds. A MIM capacitor of about 80 fF from `sleep` to vss in the
bias mirror brings them to 2.11 V and -0.20 V (`signoff sim signoff/preamp.toml chain --corner fast`, with
`v(xdut.sleep)` saved in the run's deck). The reference rows and the wake row did not move by more than 1.5 uA,
0.05 pC and 0.01 us.

## Slew rate read from the step's feedthrough

The first model bench took the slew rate as the steepest slope of the output after a 600 mV step of the line,
and read 125 V/us at tt. That slope was the step itself, coupled through Cin and Cf onto the output within the
1 ns edge. The bench now takes the slope between 30 % and 70 % of the output's swing from rail to rail, 31 V/us
at tt, 27 at slow and 35 at fast (`signoff sim signoff/preamp.toml model`, extracted core).

## Open-loop gain depends on the output level

The op-amp's DC gain is 1980 at the reset level (0.45 V) but 2930 near 0.95 V at tt, and falls to a tenth of its
reset-level value at 0.19 V and 1.67 V, where the second stage's devices leave saturation. A model with one gain
would read 0.1 % too high at the top of a read and show a flat gain over the whole output range. The model bench
now sweeps the output level by a DC shift in the summing node's tie, takes the gain at 10 Hz at each level, and
the model interpolates that curve. Its read step at tt is 0.799 V against 0.797 V on the transistors.

## Logic bench, first runs

The first whole run (`signoff sim signoff/preamp.toml logic`, RTL with the model) then gave 4
failed checks of 571, all of them "rst follows row_rst in its time step", and the sequencer was right in every
one. Three compared the time stamped at the change of `rst` with `$realtime - 1ps` taken 1 ps later, and the
real arithmetic in nanoseconds did not give back the same value. The bench now keeps the time at which it sets
`row_rst`. The fourth was a row reset started while `row_rst` was still high from the wake, so `rst` had no edge
to follow. That scenario now lowers `row_rst` first. The run then gave 0 failed checks of 573.

## Port order of the routed sequencer

The netlist that OpenROAD writes from the routed database lists the ports by name (clamp, clk, en, pd, ready,
row_rst, rst), while the benches instantiate `wake_sequencer` in the RTL's order (clk, pd, row_rst, en, rst,
clamp, ready). Converted as it stood, the subcircuit would have put the bench's clock on `clamp`. The conversion
in `make flow` now names the order with `--ports`, and fails if that list and the netlist's ports differ. With it,
`signoff sim signoff/preamp.toml wake --corner tt` counts 12 and 16 clocks and gives 1.01 us, as with the Yosys
netlist.

## Physical cells left out of the routed netlist

The flow's `6_final.v` drops every physical-only cell, here 30 taps and 266 fill cells, so its subcircuit would
have differed from the layout. The kit's Liberty has no tap or fill cell either, so Yosys could not read them as
blackboxes from it. `flow/final_netlist.tcl` now writes the netlist with every cell from `6_final.odb`, and the
converter reads the kit's blackbox Verilog with power pins, which has all 437 cells of the kit's SPICE. ngspice
runs them as empty subcircuits (taps and fill have no devices), and
`signoff sim signoff/preamp.toml sleep --corner fast` gives 7.4 nA with them.

## Clock-gate check stopped at a dummy clock load

The first run of the check after the flow stopped with a Tcl error. The clock tree adds a dummy load
(`clkload0`, a clkbuf_1 whose output is left open) to balance a leaf, and the check tried to follow that open
output. An open output now ends the walk. On a copy of the routed database with the gate swapped for an or2, the
check fails and names the cell.

## Bias start-up bench without the clamp

The first start-up bench of the drawn bias mirror drove the extracted core in reset without the clamp. The
output then floated to about 1.27 V in sleep, and after `en` rose the op-amp held it low for about 0.9 us while
`inn` drained through the weak reset switch. `vbp` followed the output through the second stage's source, so
it settled in 1.19 us at tt and 1.34 us at slow, against the 1.2 us before the clamp is released. In the channel
the clamp holds the output at `vref` until clock 12, so the bench now has the clamp closed as well. `vbp` then
settles in 0.49, 0.55 and 0.45 us at tt, slow and fast (`signoff sim signoff/preamp_bias.toml start`, both
drawn and extracted).

## A fault that LVS caught instead of its row

The first bias layout joined the inverter's pfet source and the pull-up's terminals to the diode's strips at
fixed heights that only a 20 um finger reaches. The planted diode of a quarter width then opened those nets, and
LVS caught the fault before the active row could. The diode's lower end is now fixed, the vdda links end on the
tap strip and the pull-up's drain reaches the `vbp` lane on metal3, so the narrow diode is drawn correctly and
only the active row fails (1255 uA against 500 uA at tt).

## Unused gate contacts under metal1's minimum area

Magic's full DRC flagged met1.6 on the bias mirror's pull-up and on the clamp's switch. A one-finger nfet or
pfet from the kit's generator has a contact at both ends of its gate, and the unused one has a metal1 pad of
0.067 um2, under the 0.083 um2 minimum. The clamp's switch is drawn with `topc 0`, and the bias script grows the
pull-up's unused pad. The generator's two-finger nfet also does not join its gates (the contacts alternate
between the ends), which the strong clamp of the planted fault joins with a poly bar.

## Resistor implant lost in the second GDS of a session

The four-column array first failed LVS with every high-resistance poly resistor read as generic poly. The macro
and the array were written by one Magic run, one `gds write` after the other, and only the first file carried the
resistor implant layer (86/20). The same happens with one cell written twice. The macro's script now writes one
view a run, and `make layout` runs it twice, once for the macro and its LEF and once for the array.

## Via4 spacing on the macro's side lines

The first macro put two via4 cuts at each crossing of a side line and a supply strap, 0.32 um apart against the
0.42 um that the rules ask between drawn via4 (KLayout and Magic both flagged them). One via4 a crossing carries
the column's current with a wide margin, so each crossing now has one.

## Active current with the bias diode as one tail unit

The bias diode was two fingers of 10 um and is now one finger of W 20 um, L 1 um, the same unit as the tail's
and the second-stage source's, so the mirror copies the same shape. The active current at tt rose from 358 to
370 uA (`signoff sim signoff/preamp.toml active --corner tt`, with the bias on its schematic and drawn alike),
against the 500 uA row.

## Run length of the wake and chain benches

The wake and chain benches were the longest runs of CI, and both now run on the whole macro as well, so their
count of time points was cut where nothing happens. The sleep before the release of `pd` fell from 2 us (wake)
and 1 us (chain) to 0.5 us, since the sleep state is static from the operating point, and the wake run now ends
5.5 us after the release instead of 7 us. With KLU as the solver, wake went from 12039 to 8638 accepted points at
tt and chain from 12618 to 12191, with every figure within 0.2 % and the clock counts at 12 and 16 at every
corner. Neither count could be halved without easing a row or breaking the sequencer:

| Variant tried (tt unless named) | Points | Outcome |
|---|---|---|
| `trtol=3` in place of 1, wake | 8376 | the clamp is released 13 clocks after `en`, not 12 |
| 10 ns maximum step, wake and chain | 6581 and 9164 | the wake's reference peak reads 1.2 % low at slow, and only 12 % of the iterations are saved |
| 0.1 ns clock edges at the source | unchanged | the sleep current reads 9.56 nA at fast against 7.43 nA |
| wake ending 3 us after the release | 5167 | a wake-up longer than the row's 5 us would read as under 3 us |

The chain's 9 us hold the wake-up (1.75 us to `ready`), a row reset of 1.5 us or more, 1 us to the pixel's edge,
the read (the settling row allows 2 us) and a 1.5 us tail after the power-down, over which the charge through
`vref` is still growing (1.046 pC after 1.0 us against 1.089 pC after 1.5 us). Awake, the sequencer's clock sets
the count at about 1350 points a microsecond, since each clock edge takes about 45 steps of 10 to 20 ps with
`trtol=1`. The sleep bench's 20-period window stays too, because 10-period windows differed by 0.1 nA at tt.

## Control edges on the macro's rails

The first macro ran its four metal2 rails side by side in the order `vref`, `clamp`, `rst`, `en`. On the whole
macro extracted flat (`signoff sim signoff/colpreamp.toml wake chain --corner tt`), the peak current through
`vref` was 104 uA at wake-up and 71 uA at power-down, against 25 and 19 uA with the leaves extracted apart and
the 50 uA rows. The cause was 4.2 fF between the `vref` and `clamp` rails: each edge of `clamp`, driven in
0.2 ns, put a spike of that size into the reference. `vref` now lies under the vss strap with a vss shield
between it and `rst`, and a second shield separates `rst` from `clamp`, which had 3.8 fF between them. The
coupling from `clamp` fell to 0.5 fF to `vref` and under 0.2 fF to `rst`, and the peaks to 25.4 and 16.4 uA.

The wake figure on the macro stays at 1.35 us at tt against 1.00 us on the leaves. The clamp's release dips the
output by about 1 mV for 0.3 ns, through the switch's gate overlap and 0.26 fF of the macro's wiring, and that
dip is the output's last exit from the 0.45 mV band. Apart from it the output is within the band 1.0 us after
the release, as on the leaves. The bench drives the clamp line of one column from a kit buffer, so its edge is
far faster than on a chip's line across hundreds of columns. Narrowing the `vout` trunk where it crosses the
rails (2.4 to 0.8 um) halved its coupling to each rail and left the dip as it was, so we keep the figure as the
bench gives it.

## Model bench read the amp-out coupling as feedback capacitance

With `out` and `amp` in neighbouring lanes of the core, the first full run gave the model a Cf of 0.875 pF, a
feedback factor of 0.17 and a read step of 0.478 V against 0.797 V on the transistors (settling still within
7.4 %). The model bench measures Cf as the current into the held output for a drive on the summing node, with
the op-amp's output behind a 1 MH break. The two lanes share 12 fF, and the free op-amp output swung by its
open-loop gain times the drive, so that coupling read as 350 fF more of Cf. In the channel `amp` and `out` are one
net and the coupling does not exist. The bench now holds the op-amp's output too while it measures the
capacitances and the reset switch, and lets it go for the gain, the bias node and the output range. At tt the
model then gives Cf 0.524 pF and a read step of 0.7968 V against 0.7968 V, and settles within 2.4 %
(`signoff sim signoff/preamp.toml model --corner tt`).

## A short row reset left the last read on Cf

The sequencer passed `row_rst` straight to `rst`, so a 0.2 us pulse from the column controller closed the weak
reset switch for 0.2 us, and at slow 162 mV of the last read stayed on Cf. The switch needs about 1.5 us to drain
it there. `rst` is now a flop's output: a row reset starts when `row_rst` is high at two successive clock edges,
and the wake counter then holds `rst` for 15 clocks, or longer while `row_rst` stays high. A glitch or a pulse
shorter than a clock period is seen at one edge at most and leaves `rst` low. The logic bench's cases "0.2 us row
reset", "30 ns glitch between edges", "30 ns glitch across an edge", "80 ns pulse across an edge" and "second
pulse during the count" check both (`signoff sim signoff/preamp.toml logic --corner tt`: 0 failed checks of 646).

## Dummy inverter on the gated clock

With the row reset filter the sequencer has 10 flops, and the flow's clock tree added a dummy load to balance its
two branches, this time a clkinv_1 whose output is left open. The clock-gate check walks only buffers, so it
stopped at `clkload0` and `make flow` failed. An inverter on the gated clock only burns clock power in a block
this small, so the flow now passes the tree its stock arguments with `-dont_use_dummy_load`. The check then finds
10 flops behind one and2, and `signoff sim signoff/preamp.toml flow --corner tt` gives 0 violations and
0.695 and 0.208 ns of slack at slow and fast.

## Pin levels set before the first analysis

The pin capacitance bench first set each control's level with `alter ... dc=$digital`, taken from `v(vddd)`
before any analysis had run. The vector was empty then, so the controls sat at 0 V and the bench measured the
wrong state. The bench now runs an operating point first and reads `vddd` from it.

## Datasheet figures from benches that no row ran

The datasheet's input range, `vref` gains and pin capacitances came from the range, feed and pins benches, which
`signoff sim` runs on request. `signoff run` runs only the benches that a row reads, so after a full sign-off
`make datasheet` found no run of the pins bench and stopped. Each of the three benches now has a row of its own
with a limit that a chip relies on: the input range at gain 8 is 100 mV or more (the read rows' fall), the gain
from `vref` to the output is 9.5 or less (the noise gain, which bounds the summing node's parasitic), and `rst`
loads its driver with 100 fF a column or less.

## Sleep current at slow from one hold buffer

After the flow's hold repair put a delay buffer (sky130_fd_sc_hd__dlygate4sd3_1) on `row_rst`, the sleep row read
37.9 nA at slow against 0.26 nA at tt. With the clock stopped the slow operating point still draws 38 nA from
vddd, and 37.7 nA of it flows through one pfet_01v8_hvt of W 0.42 um and L 0.5 um in that buffer, whose gate sits
at its source. A lone device of that size at the kit's ss corner leaks 38 nA at -20 C and 140 nA at 27 C with no
gate drive, against 1.8 pA at tt, and the same device at L 0.15 um leaks 2.3 pA at ss. That ss model bin fails
ngspice's parameter check (Dsub and Pclm negative), which the sign-off's runs switch off. A finer time step, a
tighter tolerance and a later window all give 37.8 to 38.1 nA, so the figure is the model's and not the
integration's. The row holds it against 200 nA, so the sequencer first kept the buffer.

The crossings run on the 32 um core then read 625, 390 and 465 nA at slow_cold_high, slow_hot_low and
slow_passives_low, against 200 nA, nearly all of it through the same device at a higher supply or temperature.
The flow now keeps the kit's delay cells (dlygate4sd, clkdlybuf4s and clkinvlp, the cells whose pfets are long)
out of its repairs, so the hold repair puts five buf_2 on `row_rst` instead. The routed block still meets hold
with 0.42 ns at slow and 0.14 ns at fast, and the sleep row reads 0.17 nA at slow
(`signoff sim signoff/preamp.toml sleep --corner slow`).

## The core at a 32 um pitch

The core was redrawn 32 um wide by the same script. The first passes failed as follows.

- Three mirror units of 8 um a row with the script's 1.5 um end dummies span 31.05 um, over the 29.0 um that the
  substrate ring leaves. The dummies are now W 0.42 um, the narrowest the kit allows (W 0.42 um at L 16 um has
  its own model bin), and a row spans 28.89 um. The fit check now takes three units a row and an even number
  of rows, so that d1 and x1 alternate from row to row.
- The pair in four rows and the pfets in two rows each put fingers more than 15 um from an n-tap (LU.3). A tap
  strip now runs between the pair's second and third rows and between the two pfet rows.
- The out lane beside the array was 0.38 um from the array's metal3, which is wider than 3 um and needs 0.4 um
  (met3.3d). The lane moved to x 29.75 um.
- LVS found the Miller capacitor with both plates on amp. The nulling resistor's upper contact, which climbs to
  the middle plate (cz), landed on the second stage's drain track on metal2. The resistor is now moved until
  its centre sits between the drain and source tracks, so that each contact clears both.
- LVS then found vdda shorted to vbp. The metal1 that joins the two pfet rows' gate bars crossed the new tap
  strip between the rows. The strip now stops at the tail's end.
- The schematic kept the square 15.66 um units after the layout drew 12.2 by 20 um rectangles, and LVS passed,
  since the two shapes differ by 0.5 % in area and netgen compares capacitors within its tolerance. Only the
  schematic runs saw the old shape. `circuits/preamp_feedback.spice` now gives the drawn size.
- The first macro had the d1 lane end at the mirror's first row, since the old core had the mirror above the
  pair, and the second stage's drain track end at the amp lane, which left two of its fingers open. Both now
  run the whole length.

## A LEF pin cut short at a via

The first LEF of the macro gave the vss feed at the bottom edge as 1.6 um wide (x 4.6 to 6.21 um) although its
metal4 is 4.4 um wide. Magic's LEF writer takes the pin as the metal under the label up to the first contact,
and the clamp's vss drop had its via3 and via4 there. The clamp now joins the feed above the strap, and the
feed meets its strap through a via4 beside the pin, so the pin holds no contact and the LEF gives all of it.

## Clamp pull-back at slow outran the model bench

With the 7.7 pF Miller capacitor the model bench failed at slow: its slew deck found no 1/e point of the
clamp's pull-back after power-down within its 1.5 us. When the channel powers down, the sleep switch holds x1
low, so the Miller capacitor hangs on the output beside the sampler's 1 pF. At slow the clamp's minimum switch,
with its source riding up on the resistor, passes about 4 uA from a full-scale output, and the pull-back from
1.62 V took 1.69 us to 1/e, against well under 1 us with 3 pF. The deck now runs 3.5 us past power-down. The
chain bench's power-down rows still hold, because the clamp moves the output and not `vref`.

## Model settling error after the larger Miller capacitor

With the 7.7 pF Miller capacitor the model bench's `settle_error_pct` rose from 2.4, 1.6 and 2.9 % to 5.3, 3.6
and 6.7 % at tt, slow and fast, and the first parameter files it wrote gave a Cin / Cf of 7.83 at tt, so the
model's read step was 0.780 V where the transistors give 0.799 V. The logic bench then failed its three reads
against 8 times within 2 %. The bench reads Cf as the current into the held output for a drive on the summing
node, with the op-amp's output held as well, and in that run the first stage's nodes swing by its gain. In the
32 um core the mirror's d1 and x1 tracks ran on under the out lane, and the sleep lane ran 0.35 um beside it over
the whole height. Magic's extraction of the flattened core gave 3.5 fF from d1 to out, 0.8 fF from x1 and 12.3 fF
from sleep. The tracks now stop at the x1 lane and the sleep lane sits 0.95 um from out, which leaves 2.0, 0.04
and 6.6 fF. The bench then reads Cf as 0.525 pF, and the model's step is 0.792 V against 0.799 V at tt
(`make model-params`).

The settling error stays at 6.2, 4.3 and 7.9 % (the same run), within the 10 % row. The bench also reads the
summing node's capacitance as 0.37 pF at tt, although the gain from `vref` (9.19 at tt, 1 + (Cin + Cp) / Cf)
gives about 0.1 pF, and the lower feedback factor slows the model's read. How much of that reading comes from the
held output, which through the larger capacitor now also loads the first stage's output, has not been traced.
The method is left as it is for now, because the row is met and a new one needs its own tests against the
transistors.

## Logic bench after the slower clamp pull-back

With the new parameter files the logic bench failed its checks of the power-down in mid-read: the output was
not yet half way back to `vref` 0.5 us after the power-down, nor within 2 mV of it 3 us after. The clamp's time
constant that the model takes from the transistors is now 0.73 us at tt against 0.36 us before, because the
Miller capacitor hangs on the output once the channel sleeps. The checks now wait one clamp time constant for
the half-way check and then ln(2 x deviation / 2 mV) time constants more, from the model's own parameter.

## Floating node between the second reset switch and its enables

The first schematic of the gain modes put the L 3 um reset switch in series with two enables on `g4` and `g2`,
on the summing node's side. In gain 8 the node between them floats with both enables off, and in the noise and
loop benches at fast the operating point failed its own check: the output stood 40 to 50 mV from the summing
node (`signoff sim signoff/preamp.toml noise --corner fast --schematic`). The switch's gate is now `rst` and (`g4` or `g2`), from an OAI21 and an inverter in the core, and the
switch runs straight from `inn` to `out`, so no node of the network floats in any mode.

## Junction leakage on the summing node against the bench's tie

With the select switches the summing node carries about 1.1 um2 of n+ junction against 0.12 um2 before, and at
fast it leaks a few pA. Across the benches' 10 GOhm tie from `inn` to the output that is 20 to 30 mV, and the
noise and loop benches stopped on their false-operating-point check (the same runs, on the schematic). The leak is real but small in a read (3 pA
for 2 us on 0.5 pF is 12 uV at the output). The AC benches now carry the DC by a 1 TH inductor beside the
resistor, noiseless and open above a hertz, so the operating point is the reset level again.

## A residue bench that undid the read

The first residue bench brought the pixel back to its reset level as the row reset began. That undoes the read
through the loop, and the bench left under 1 uV even with the second reset switch's gate tied low. The pixel now
stays at its fallen level through the reset, so the switches alone drain Cf from 0.8 V. With the second switch's
gate tied low on the schematic, gain 2 at slow then leaves 97.8 mV (12.2 % of the read), the failing case of the
plan's review, and with it working 0.9 uV (`signoff sim signoff/preamp.toml residue --corner slow --schematic`).

## Gain flops clocked in their recovery time

A release of `pd` in the clock's high phase makes a rising edge on the gated clock, and the first gain flops
took `gsel` on it while their asynchronous reset was still recovering. The mode now loads only once `en` is
high, so that edge leaves both flops at gain 8, and the wake's own reset loads them from the next edge.

## g2 alone for one flop's delay

With both gain flops loaded on the same edge, a change between gain 8 and gain 2 moved `g4` and `g2` together,
and whichever flop was slower left `g2` high alone (gain 2.67) for its delay. A change between gain 8 and gain
2 now passes through gain 4 for one clock, so the two flops never switch on the same edge. The logic bench
checks that `g2` is never high without `g4` over the whole run.

## Hold repair on the gain select

The stock flow's hold repair now pads `gsel` as well as `row_rst`, with 12 buf_2 against 5 before, and the hold
slack at fast fell from 0.135 to 0.081 ns, still positive (`signoff sim signoff/preamp.toml flow`). No delay
cell is used, so the sleep current stays under a nanoampere (0.296 nA at slow with the schematic's leaves).

## Model settling once it carried the mode

With Cf, the summing node and the reset switches following the mode, the model settled 5 to 9.6 % later than
the transistors on the schematic, gains 8 and 4 at fast close to the 10 % row. The one-pole op-amp lacked the
mirror's pole and zero at 4.3 to 4.5 MHz, so the model's loop was more damped than the transistors'. The model
bench now fits the mirror's share and time constant to the op-amp's open-loop response (about 1 % fit error),
and the model's settling is within 0.8 to 3.3 % of the transistors' in every mode on the schematic.

## The summing node's capacitance, traced

The model bench read the summing node as 0.37 pF at tt while the gain from `vref` gave about 0.1 pF. Both are
right at their own frequency. The input pair has about 0.6 pF of gate capacitance (Cgs 0.37 pF and Cgb
0.24 pF, its well on the tail), and below the tail node's pole, near 300 kHz, the tail follows `inn` (0.94 at
10 kHz), so little of it counts. On the schematic at tt with the output held, Cp reads 0.09 pF up to 100 kHz,
0.14 pF at 316 kHz, 0.32 pF at 1 MHz and 0.44 pF at 3 MHz. The model takes the 1 MHz figure, with which its
closed-loop response matches the transistors' within 0.5 % up to 3 MHz (fast, gain 8), against 1.5 % with the
10 kHz figure and 2.4 % with the 3 MHz one. The model's larger settling error had come from the missing mirror
pole above, not from Cp.

## Model deck at fast with the gain selects

The model's block deck stopped at fast on a false operating point, the output 20.6 mV from the summing node, for
the same junction leakage across its 10 GOhm tie as the AC benches. It has the same 1 TH inductor beside the tie.

## Off capacitance across Cf in each mode

A deselected group's top plate is tied to `out`, so whatever couples it to the summing node lies across Cf and
lowers the gain by that capacitance over Cf (1 fF is 0.2 % at gain 8). Magic's extraction of the drawn core
(capacitance only) gives 0.83 fF from `inn` to n4, 1.73 fF to n2 and 4.9 fF from n4 to n2, beside the 23.45 fF
from `inn` to `out` that one unit's own fringe has in both the old and the new core. Over that fringe, about
0.8 fF lies across Cf at gain 8 (0.16 %), 7.3 fF at gain 4 (0.73 %, n2 against n4 and `inn`) and 4.6 fF at gain
2 (0.23 %). The gain 4 step at tt reads 0.7939 V with the leaves extracted, 0.76 % low, as the estimate says.

The first drawing ran n4's lane beside n2 and `out`, 6.2 fF across Cf at gain 4 from n4 alone. The middle rows
were swapped so that n4 takes the inner lane, with a `vin` guard on metal4 beside it, which leaves 4.9 fF.
n4 and n2 still run 45 to 70 um from the middle rows up to the switch band, since the switches cannot sit inside
the array. They are kept off every control line, with 0.08 to 0.12 fF to `g4`, `g2` and their complements.

## Drawing the switch band

- A Tcl helper of the core script named `switch` replaced Tcl's own command and broke the kit's device
  generators without an error (wrong devices, missing lanes). It is named `single` now.
- The band's vss via sat under 1.34 um from the top units' capm (capm.11), so the band starts 1.2 um above the
  array.
- Lanes 0.3 um apart collided through their 0.5 um via pads, so lanes are 0.4 um apart.
- In the gain logic the nfet and pfet gate contacts came 0.1 um apart (poly.2), so the pfet row is raised.
- The logic's vdda lane beside `rst` raised the `rst` pin to 99.6 fF against its 100 fF row. It has a lane of
  its own now, and `rst` reads 87.2 fF.
- The `g4` and `g2` lanes first ran over the middle of the pair along the `inn` gate fingers (0.7 fF to `inn`),
  and at the core's edge they would face the next column's `rst`. They now run down the pair's right edge only,
  0.04 fF to `inn`. In the four-column array the `g2` lane still passes 0.8 um from the next column's `rst` lane
  over the pair's height, about 3.6 fF more on `rst` a column, which the single macro's pin bench does not see.

## Pin bench with the gain selects

At slow the pin bench's powered-down operating point fell into a transient start, and at fast the select
switches' junction leakage moved `inn` 20.6 mV from the output across the 10 GOhm tie. The bench has the same
1 TH inductor beside the tie as the AC benches, and `rshunt=1e15`.

## A wake after a short power-down, on the model

With the model's parameters from the extracted leaves, one check of the logic bench missed: after a pd pulse
of about 40 ns that follows a full-scale read, the model's output one clock before `ready` stood 0.50 mV from
the reset level against a 0.5 mV band (0.4 mV at `ready`, which passes). With the parameters from the schematic
it had passed by a few microvolts. The model's op-amp sleeps at once and its output follows the clamp alone, so
it starts the wake near the read's level (1.19 V at `en`) and clips on the way down. On transistors the sleep
switch pulls the first stage low and the Miller capacitor carries the output down with it, to 0.63 V at `en`.
The same sequence on the transistors (the chain deck edited for a 40 ns pulse after its read, leaves extracted,
tt) leaves 0.014 mV one clock before `ready` and 0.001 mV at `ready`. The check stays in the bench as a listed
miss of the model, printed with its reason and counted apart from the failures (`logic.listed_misses`). Modelling
the Miller capacitor's pull at power-down would need its own block run and is not done.

## Sleep current at fast with the gain logic

The sleep row at fast reads 46.9 nA with the gain modes, against 7.1 nA before (`make signoff`, leaves
extracted), and 25.3 nA at the crossing fast_hot_low. The rise is at 85 C only; tt and slow stay under 1 nA. The
new devices that stay biased asleep are the two inverters, the OAI21 and its inverter, all of L 0.15 um on vdda,
and the junctions of the switch band; the share of each has not been traced. The row is met with 150 nA to
spare, so the gain logic keeps its minimum length for now. Longer devices there would cut the leak at the cost
of a taller switch band.
