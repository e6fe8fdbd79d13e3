Design review of the column preamplifier plan
=============================================

The plan was reviewed against the specification and the locked limits before any design work, by hand
calculation from the kit's models and Liberty files. Each fault below was shown with a failing case, and the
plan was changed to remove it. The last column names the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Reset loop, every corner. A small, fast reset switch puts its Ron against the summing node's
       capacitance inside the reset loop, which leaves 18 to 42 degrees of margin against the 45 degree row.
     - High
     - The reset switch is weak on purpose (nfet_01v8, W 0.42 um, L 8 um, 117 kOhm at fast and 172 kOhm at
       slow), so Cf carries the feedback at the crossover in reset as in amplify. Row resets last at least
       1.5 us. The larger pedestal is removed by correlated double sampling and kept out of the read step.
     - ``loop.pm_reset_deg`` (row phase_margin_reset) at every corner, with the real switch, source network
       and sampler.
   * - Asleep at the fast corner with the clock running. Each kit flop draws about 0.25 uA from its clock pin,
       so seven or more clocked flops exceed the 200 nA sleep limit, and a sequencer modelled in d_cosim
       would draw nothing at all.
     - High
     - The clock is stopped at the sequencer's input by one static kit gate (clk and not pd), and every flop is
       held in asynchronous reset or set while pd is high. No latch clock gate is used. The sequencer is
       simulated on the kit's transistor netlists in the sleep, active, wake and chain benches.
     - ``sleep.sleep_na`` (row sleep) at every corner, clock running, sequencer on transistors.
   * - Amplify phase at the fast corner. The nfet_01v8 mirror has more flicker noise than the pfet pair, and a
       mirror sized only for offset gives 31 to 48 uV at the input.
     - High
     - The mirror is sized for noise (1536 um2 a device, W 96 um, L 16 um, Vov near 0.3 V), it has its own
       line in the noise budget, and the sizing sweep includes it.
     - ``noise.noise_uvrms`` (row noise) at every corner. ``make noise-shares`` prints the shares of the
       source, the pair, the mirror, the tail, the reference path and the rest on the schematic.
   * - Slow corner (ss, 1.62 V, -20 C), active. With both gates at 0.45 V, a long pfet_01v8 pair needs a Vsg
       near 1.2 V and pushes the tail into triode, so gain, bandwidth and noise all fall.
     - High
     - The pair is short and very wide (L 0.25 um, W 600 um), in weak to moderate inversion, and the slow
       corner binds the sizing sweep. The tail keeps about 0.2 V at slow.
     - The noise and loop benches print the tail's Vsd at every corner. Rows read_step, read_settle and noise
       at slow.
   * - Noise and loop decks with reset open, every corner. The summing node's only DC path is the switch's
       off conductance, far below ngspice's gmin, so the operating point puts the output at a false level
       and .noise and the loop probe measure a circuit that does not exist.
     - High
     - ``inn`` is a port of the core. The amplify-phase decks build the channel from the core, the bias
       mirror and the clamp, tie ``inn`` to the output through 10 GOhm (a 3 Hz high-pass, since 1 TOhm
       let the switch's junction leakage at 85 C move the node by 285 mV), lower the junction gmin to
       1e-15 S, print the operating point and fail when the output is more than 10 mV from the summing node.
     - The operating-point check in the noise, loop and gain decks, which voids a run with a false point.
   * - Wake at any corner. The wide tail and second-stage source put several pF on ``vbp``, which the 10 uA
       reference needs about 1 us to pull down, later than a clamp release at clock 8.
     - Medium
     - The clamp is released at clock 12.
     - ``wake.wake_us`` (row wake) at every corner. The wake bench prints the settling time of ``vbp``
       (``vbp_us``).
   * - Noise bench on the drawn core, every corner. The extracted netlist is flat and renumbers the devices,
       so a deck that names one inside the core (a device's noise term for the shares or the flicker split)
       stops ngspice, and the noise row and the 1/f corner lose their figures.
     - High
     - Decks that simulate the core name nets and bench elements only. The noise bench prints the total and
       takes the 1/f corner from the channel's own spectrum, the total less the source and tie resistors.
       The shares moved to ``make noise-shares``, which runs the schematic.
     - Rows noise and flicker_corner on the extracted core at every corner; ``make noise-shares`` on the
       schematic.
   * - Loop bench once the core is drawn. The core's schematics lose their wire loads, so a loop bench built
       from the schematic op-amp and feedback network would miss the second stage's input node load, which
       sets the non-dominant pole, and never see the layout.
     - Minor
     - The op-amp's output ``amp`` and the feedback node ``out`` are two pins of the core, joined in
       ``colpreamp``. The loop bench instantiates the core and puts its probe between them.
     - Rows phase_margin and phase_margin_reset on the extracted core at every corner.
   * - Wake-up at every corner. The second stage comes up ahead of the first, and a clamp of a few hundred
       ohms feeds the difference from ``vref``: 0.87 mA peak and 163 pC a column at tt (0.78 to 0.80 mA and up
       to 198 pC at slow and fast). Every column hangs on one ``vref`` line, so a few hundred columns ask
       amperes of the chip's reference.
     - High
     - The clamp is a minimum switch in series with 36 kOhm or more of high-resistance poly, so a full swing
       across it draws well under 50 uA. The op-amp may pull the output away for about 0.2 us after ``en``,
       and brings it back in reset long before the clamp is released at clock 12.
     - ``wake.vref_peak_ua`` and ``wake.vref_charge_pc`` (rows vref_wake_peak and vref_wake_charge) at every
       corner, from the release of ``pd`` to the end of the wake bench.
   * - Power-down during a read, every corner, with ``vout`` at 1.27 V. The clamp dumps the output into
       ``vref`` (0.70 mA at tt, 1.06 mA at fast), and the first-stage output and the tail node fall within a
       few nanoseconds and reach ``vref`` through the input pair's gate capacitance. No bench covered the event.
     - High
     - The same clamp. The bias mirror's pull-up on ``vbp`` and the pull-up of its sleep inverter are weak, so
       the tail node and the first-stage output fall over tens of nanoseconds.
     - ``chain.vref_peak_ua`` and ``chain.vref_charge_pc`` (rows vref_down_peak and vref_down_charge) at
       every corner. The chain bench powers down at 7.5 us, after its read, whose step is taken before then.
   * - Read step at tt, model against transistors. A model built as the input RC followed by the closed-loop
       pole settles in about 0.46 us against 0.55 us, 16 % early, because the loop loads the summing node
       near the input pole. With its noise generators on, the last exit from the 0.8 mV band also moves by
       tens of nanoseconds.
     - High
     - The model integrates the node equations of the source resistor, the line, Cin, Cf, the summing-node
       capacitance and the op-amp as a one-pole integrator that saturates at its slew rate, all together in
       0.5 ns steps, with its parameters from .op, .ac, .noise and a slew run of the blocks. Its noise is off
       for the comparison.
     - ``model.settle_error_pct`` (row model_settle) at every corner: 2.4, 1.6 and 2.9 % at tt,
       slow and fast in the clean CI run, with the three leaves extracted.
   * - A circuit fault that must move the model. A slip that halves the op-amp's bandwidth slows the model and
       the transistors alike, so ``settle_error_pct`` stays under 10 % and nothing fails. A slip in the drawn
       core's schematic reaches only LVS, because every bench simulates the layout.
     - High
     - The planted fault is a bias diode a quarter as wide, in the bias mirror. With the mirror on its
       schematic it moved the model's op-amp bandwidth from 52 to 154 MHz at tt and the active current from
       358 uA to 1.11 mA. Now that the mirror is drawn, the fault patches its schematic and its layout script
       together, so the benches simulate it and LVS still passes, and the active current goes from 370 uA to
       1.26 mA. The model bench prints the bandwidth (``gbw_mhz``).
     - The ``[[fault]]`` entry tests/faults/bias_diode_quarter_width.patch, which fails row active in CI.

The channel as a macro for an array
-----------------------------------

With every row of the specification met, the landed netlists, layout script and benches were read again as a
macro that a readout chip places tens to hundreds of times, and later the plan for the macro and the gain modes.
Rows marked open stay open until the part named in them is built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Sampler noise, tt, amplify phase. The closed loop runs to about 5 MHz, and the sampler integrates all of
       it: 44.0 uV at the input over 1 kHz to 100 MHz on the schematic, against 40 uV in the specification's
       own band.
     - High
     - The Miller capacitor is 7.7 pF as drawn (6.8 pF at cap low), a cap_mim_m3_2 over a cap_mim_m3_1 on one
       footprint, chosen at the fast corner by ``make miller``. Rows of our own bound the input-referred noise
       over 1 kHz to 100 MHz at 40 uV and the read settling at 1.5 us at every corner.
     - Rows noise_wide and read_settle_margin of ``signoff/preamp.toml`` on the three leaves extracted, row
       noise_wide of ``signoff/preamp_core.toml`` and row read_settle_margin of ``signoff/colpreamp.toml``:
       24.6 to 35.4 uV (fast binds) and 0.75 to 0.83 us (slow binds) in ``make signoff``.
   * - One ``vref`` line for a row of columns. The gain from ``vref`` to the output is about 9, and 640 columns
       draw 16 mA and 2.1 nC from it at each wake-up. Nothing told an integrator how to size its driver.
     - High
     - The datasheet's table "What the chip supplies" gives, for rows of 256 and 640 columns, the peak current
       and charge on ``vref`` at wake-up, power-down and a row reset's release, and the noise that ``vref`` and
       the ``ibias`` sink may have, from the feed bench's gains. A row reset's release has its own rows,
       vref_release_peak (50 uA or less) and vref_release_charge (5 pC or less).
     - Rows vref_wake_peak, vref_wake_charge, vref_down_peak, vref_down_charge, vref_release_peak and
       vref_release_charge, on the extracted leaves and on the whole macro extracted, and the feed bench's
       ``vref_gain`` and ``ibias_input_kohm``. At tt in the clean CI run a wake-up drew 25.3 uA at peak and
       3.08 pC, a power-down 19.1 uA and 1.08 pC, and a row reset's release 18.4 uA and 0.0049 pC, with a
       ``vref_gain`` of 9.19.
   * - Supply straps. 640 columns at 358 uA draw 229 mA, and the core's only rails were 1.7 um strips of
       metal 1, about 4.7 Ohm across one column.
     - High
     - ``vdda`` and ``vss`` are metal5 straps across the whole width at the bottom of the macro (4.4 and 3.2 um
       by the LEF), pinned in the LEF and joined by abutment, and each also has a metal4 pin at the bottom edge
       of every column (see the supplies' two rows below). The datasheet's table "What the chip supplies"
       gives each strap's resistance across one column and the current a column draws.
     - ``signoff/colpreamp.toml``: LVS of the macro and of four abutted columns, and the LEF check.
   * - Pitch. At 64 um a column, 640 columns span 41 mm.
     - High
     - The core is redrawn 32.0 um wide and taller, with the nine MIM units as 12.2 by 20 um rectangles two
       wide, and the macro takes its width from the core, so 640 columns span 20.5 mm.
     - The macro's size in the LEF check of ``signoff/colpreamp.toml`` and the datasheet's size table, both
       from the LEF: 32.0 by 497.58 um.
   * - Input range at gain 8, slow, 1.62 V. The output rests near 0.46 V and meets the rail near 1.6 V, so the
       gain stays within 0.5 % only up to a fall of about 130 mV.
     - Medium
     - The range bench measures the input range at gain 8 at every corner: the largest fall whose gain stays
       within 0.5 % of a small fall's, with the pedestal already on the output. The datasheet's table "Input
       range" states it. Open: the gain modes 4 and 2 take 200 and 400 mV falls.
     - The range bench's ``range_mv`` at every corner, 156 mV at tt, 135 mV at slow and 176 mV at fast in the
       clean CI run.
   * - A short row reset, slow. A ``row_rst`` pulse of 0.2 us leaves 162 mV of the last read on Cf, because the
       sequencer passes ``row_rst`` straight to ``rst`` and the weak switch drains Cf slowly.
     - Medium
     - ``rst`` is a flop's output. A row reset starts when ``row_rst`` is high at two successive clock edges,
       and the wake counter holds ``rst`` for 15 clocks or more, so a glitch never closes the switch and a
       0.2 us pulse still drains Cf.
     - The logic bench's cases "0.2 us row reset", "30 ns glitch between edges", "30 ns glitch across an
       edge", "80 ns pulse across an edge" and "second pulse during the count", with 0 failed checks of 646
       and 0 unknown outputs on the RTL and on the netlist. The flow and every transistor bench run the new
       netlist.
   * - Reset pedestal, which follows ``vddd``: 13.8 mV at slow, 21.7 at tt and 31.7 at fast on the core alone.
       It moves the output in the signal's direction, so it costs input range.
     - Minor
     - Correlated double sampling removes it. The macro's wiring from ``rst`` may add to it, so the macro has a
       pedestal row. A half-size dummy switch is weighed with the core's redraw (open).
     - The read bench prints ``pedestal_mv`` wherever it runs. Row pedestal (35 mV or less) on the whole
       macro extracted: 22.0, 14.3 and 31.7 mV at tt, slow and fast in the clean CI run.
   * - A low-pass on ``vbp`` that only the wake-up bypasses, fast. The filter's capacitor holds the core on
       after ``en`` falls and moves 13 pC or more through ``vref``.
     - High
     - Any such filter is bypassed whenever ``en`` is low, with the pull-up on the core's side of its resistor,
       and the chain bench's power-down window is five filter time constants or longer. No filter is built
       yet (open with that attempt at the 1/f corner).
     - Rows vref_down_peak and vref_down_charge, rerun on that attempt.
   * - The clamp's own row, fast. A full rail across the closed clamp (1.98 V) draws 54 uA through a sound
       clamp, which never meets that case.
     - Medium
     - The row holds ``vref`` at its value and sweeps ``out`` from 0 to vdda and back with the clamp closed.
     - The clamp's row in ``signoff/preamp_clamp.toml``: 11.0, 10.1 and 16.8 uA at tt, slow and fast in the clean CI run.
   * - Pin edges. The core is as wide as the pitch and had ``vin``, ``inn``, ``out`` and ``amp`` on one edge and
       the controls on the other, so no wire could reach the planned pin edges without crossing the array.
     - High
     - The macro turns the core upside down, so its array and ``vin`` face the top edge. The core's script
       moved ``out`` and ``amp`` to the op-amp's edge in metal3 lanes of their own and names the lane and
       metal of every net that crosses the core. ``rst`` runs in metal3 over the op-amp, never over the
       array.
     - ``signoff/colpreamp.toml``: LVS of the macro and of four abutted columns, and the pedestal row.
   * - The macro's wiring simulated only in the read. ``vbp`` and ``sleep`` run inside the macro, so a slow
       ``vbp`` or a ``sleep`` line coupled to the clock would pass every row.
     - Medium
     - ``signoff/colpreamp.toml`` runs the wake and chain benches on the whole macro extracted, and the chain
       prints the lowest and highest ``sleep``.
     - Rows wake, vref_wake_peak, vref_wake_charge, vref_down_peak and vref_down_charge of
       ``signoff/colpreamp.toml``: ``sleep`` stays between -0.13 and 1.89 V at tt, -0.11 and 1.69 V at slow and -0.16 and 2.09 V at fast in the clean CI run.
   * - The supplies reach a column only from a row's ends. Both supplies were metal5 straps with metal4 under
       one obstruction, so the centre of a 640-column row fed from both ends dropped volts, and a feed every
       30 columns still left 10 mV.
     - High
     - ``vdda`` and ``vss`` each reach the bottom edge of every column as a metal4 pin, which meets its own
       strap only (``vdda``'s runs under the ``vss`` strap) and runs on over the clamp to the core's supply
       pins. The LEF's metal4 obstruction is opened over them. The datasheet's "Feeding a row" gives the drop
       of a 640-column row fed at every column, the widest feed spacing for 10 mV, each stub's resistance and
       the resistance from each pin to the devices it feeds.
     - The LEF check and LVS of ``signoff/colpreamp.toml``, its planted fault
       ``tests/faults/macro_vref_feed_on_vss_strap.patch`` (LVS), the row's deck that ``make datasheet`` runs
       (``scripts/row_drop.py``, tested by ``tests/test_row_drop.py``) and ``make pin-resistance``.
   * - ``vref`` reaches a column only from a row's ends: a 2 um metal2 rail under the ``vss`` strap, 4 Ohm a
       column and 2.56 kOhm across 640 columns, with 640 pF of pair gates on it.
     - High
     - ``vref`` also has a metal4 pin at the bottom edge of every column, joined to its rail by two via stacks.
       The datasheet gives the drop on ``vref`` of a 640-column row fed that way with every column at its
       wake-up peak at once, and the resistance from the pin to the pair's gates.
     - As the row above. The planted fault joins this pin to the ``vss`` strap, and LVS finds the short.
   * - Records older than the drawn leaves. ``model/params``, ``doc/crossings.md`` and ``doc/model_runs.md``
       came from runs made before the leaves were drawn, and the README and datasheet gave the macro's size
       and straps by hand.
     - Minor
     - The three were rerun on the drawn leaves of the 32 um core, and each figure names its run. The datasheet
       takes the size, the pin layers and widths and the straps from the LEF, and the README gives none of
       them by hand.
     - ``make datasheet`` (checked in CI against the committed datasheet), ``make model-params``,
       ``make model-noise``, ``make model-linearity`` and ``make crossings``.
   * - The height budget of the 32 um core. Two square units do not fit in 32 um, and three mirror units with
       the old dummies spanned 31.05 um against the script's fit check.
     - Medium
     - The units are 12.2 by 20 um rectangles, the mirror has three units a row between W 0.42 um dummies in
       eight rows, and its fit check takes that row. The core's script prints its height (457.4 um), and the
       datasheet gives the bank's height from the LEF.
     - The LEF check's size and the datasheet's size table.
   * - A 6 pF Miller capacitor leaves no noise margin at fast: 39.98 uV against the 40 uV row.
     - Minor
     - 7.7 pF as drawn, 6.8 pF at cap low.
     - Row noise_wide at every corner: 35.4 uV at fast in ``make signoff``, and ``make miller``'s sweep on the
       schematic, which gives 40.2 uV at 6 pF.
   * - One reset switch cannot serve every gain mode. At gain 2 (Cf 2 pF) the W 0.42 um, L 8 um switch,
       saturated with 0.8 V across it, keeps 12 % of a full-scale read after the 1.5 us row reset at slow,
       while a switch short enough to drain it (L 3.4 um or less) leaves 41 to 43 degrees of reset margin at
       gain 8 at fast.
     - High
     - The L 8 um switch stays for gain 8, and a second switch of L 3 um in parallel has ``rst`` and (``g4`` or
       ``g2``) on its gate, from an OAI21 and an inverter in the core, so it is off and carries no channel
       charge at gain 8. With its gate held low on the schematic, gain 2 at slow keeps 97.8 mV (12.2 %).
     - Rows reset_residue (every mode, every corner) and mode_phase_margin_reset (gains 4 and 2) in
       ``signoff/preamp.toml``, on the extracted leaves, with phase_margin_reset for gain 8.
