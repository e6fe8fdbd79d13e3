# The channel at the crossings of the specification's ranges

The locked corners pair slow devices with the cold end and the low supply, and fast devices with the hot end and
the high supply. The specification's ranges also allow the crossings below, where a block can stop working
although every locked corner passes. We run the shortest bench of each block there once, outside CI. The
configuration `sweeps/crossings.toml` includes `signoff/preamp.toml` and adds these corners, with `vddd` equal to
the corner's supply and `vref` at 0.45 V:

| Crossing | Devices | Temperature (C) | Supply (V) | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold_high | ss | -20 | 1.98 | high |
| fast_hot_low | ff | 85 | 1.62 | low |
| slow_hot_low | ss | 85 | 1.62 | high |
| fast_passives_high | ff | 27 | 1.8 | high |
| slow_passives_low | ss | 27 | 1.8 | low |

`make crossings` runs

```
signoff sim sweeps/crossings.toml read noise loop wake sleep chain --corner slow_cold_high,fast_hot_low,slow_hot_low,fast_passives_high,slow_passives_low -j 3
```

and leaves its table in `build/signoff/crossings.sim.read+noise+loop+wake+sleep+chain/spec/`. All figures below
come from that run, on transistors as in the sign-off. The core is the 32 um redraw with the stacked 7.7 pF Miller
capacitor, extracted with its capacitance, and the bias mirror and the clamp are extracted alike. The wake, sleep
and chain benches run the sequencer on the kit's cell netlists of its routed block.

| Figure | Limit | slow_cold_high | fast_hot_low | slow_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| `read.step_v` (V) | 0.784 to 0.816 | 0.799 | 0.797 | 0.798 | 0.798 | 0.799 |
| `read.settle_us` (us) | 2.0 or less, 1.5 with margin | 0.82 | 0.75 | 0.92 | 0.90 | 0.70 |
| `noise.noise_uvrms` (uV) | 40 or less | 14.9 | 19.7 | 18.7 | 16.9 | 17.2 |
| `noise.noise_wide_uvrms` (uV) | 40 or less | 24.9 | 35.2 | 29.9 | 27.2 | 32.0 |
| `noise.corner_khz` (kHz, stretch) | 20 or less | 38 | 25 | 26 | 32 | 31 |
| `loop.pm_deg` (deg) | 60 or more | 102.3 | 94.6 | 99.5 | 102.0 | 94.2 |
| `loop.pm_reset_deg` (deg) | 45 or more | 69.9 | 62.8 | 75.8 | 67.6 | 63.1 |
| `wake.wake_us` (us) | 5.0 or less | 1.32 | 1.40 | 1.90 | 1.54 | 1.31 |
| `wake.vref_peak_ua` (uA) | 50 or less | 28.3 | 23.8 | 20.7 | 26.6 | 24.9 |
| `wake.vref_charge_pc` (pC) | 5.0 or less | 3.89 | 4.39 | 4.24 | 3.71 | 4.77 |
| `sleep.sleep_na` (nA) | 200 or less | 0.7 | 4.0 | 0.6 | -0.02 | 0.8 |
| `chain.step_v` (V) | 0.784 to 0.816 | 0.799 | 0.797 | 0.798 | 0.798 | 0.799 |
| `chain.vref_peak_ua` (uA) | 50 or less | 19.2 | 16.4 | 9.8 | 19.3 | 15.7 |
| `chain.vref_charge_pc` (pC) | 5.0 or less | 1.12 | 1.36 | 1.56 | 1.38 | 1.17 |
| `chain.release_vref_peak_ua` (uA) | 50 or less | 22.8 | 18.1 | 11.5 | 23.5 | 17.9 |
| `chain.release_vref_charge_pc` (pC) | 5.0 or less | 0.0083 | 0.0065 | 0.0058 | 0.0073 | 0.0074 |

Every row is met at every crossing. The first run of the crossings on the 32 um core missed the sleep row at the
three crossings with slow devices (624.8 nA at slow_cold_high, 389.9 nA at slow_hot_low and 464.6 nA at
slow_passives_low, against 200 nA). Nearly all of that current flowed through the flow's hold buffer on
`row_rst` (sky130_fd_sc_hd__dlygate4sd3_1), whose long pfet_01v8_hvt leaks far more under the kit's ss model
than under tt (Design notes, "Sleep current at slow from one hold buffer"). The flow now keeps the delay cells out
of its repairs, and the table above is a second run of `make crossings` on the new routed block and on the core
with its mirror tracks kept short of the out lane. The 1/f corner misses its stretch row here as at the locked
corners. Sleep currents below about 0.5 nA in magnitude are at the resolution of the transient average.

The read settles within 0.70 to 0.92 us, slowest at slow_hot_low, so it keeps the 1.5 us margin at every crossing.
The wide-band noise comes closest to its limit at fast_hot_low (35.2 uV against 40 uV). The amplify loop keeps 94
to 102 degrees, with its crossover between 2.0 and 3.0 MHz. The reset loop has its least margin at fast_hot_low
(62.8 degrees) and slow_passives_low (63.1 degrees), and its most at slow_hot_low (75.8 degrees). The reference
charge at wake-up is largest at slow_passives_low (4.77 pC against 5 pC), the nearest any met row comes to its
limit. It moves while the op-amp comes up against the closed clamp and swings the output down to near ground and
back, as at the locked corners. The wake-up itself is slowest at slow_hot_low
(1.90 us against 5 us).
