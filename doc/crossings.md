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
| `read.step_v` (V) | 0.784 to 0.816 | 0.797 | 0.794 | 0.796 | 0.795 | 0.796 |
| `read.settle_us` (us) | 2.0 or less, 1.5 with margin | 0.82 | 0.76 | 0.92 | 0.91 | 0.70 |
| `noise.noise_uvrms` (uV) | 40 or less | 14.9 | 19.7 | 18.7 | 16.9 | 17.2 |
| `noise.noise_wide_uvrms` (uV) | 40 or less | 24.9 | 35.2 | 29.9 | 27.2 | 32.0 |
| `noise.corner_khz` (kHz, stretch) | 20 or less | 38 | 25 | 26 | 32 | 31 |
| `loop.pm_deg` (deg) | 60 or more | 102.4 | 94.8 | 99.7 | 102.2 | 94.4 |
| `loop.pm_reset_deg` (deg) | 45 or more | 70.3 | 63.2 | 76.1 | 67.9 | 63.5 |
| `wake.wake_us` (us) | 5.0 or less | 1.32 | 1.40 | 1.91 | 1.54 | 1.32 |
| `wake.vref_peak_ua` (uA) | 50 or less | 28.3 | 23.8 | 20.8 | 26.6 | 24.9 |
| `wake.vref_charge_pc` (pC) | 5.0 or less | 3.88 | 4.38 | 4.23 | 3.71 | 4.77 |
| `sleep.sleep_na` (nA) | 200 or less | 1.1 | 25.3 | 1.5 | 2.4 | 1.1 |
| `chain.step_v` (V) | 0.784 to 0.816 | 0.797 | 0.794 | 0.796 | 0.795 | 0.796 |
| `chain.vref_peak_ua` (uA) | 50 or less | 17.8 | 15.2 | 9.6 | 17.7 | 14.6 |
| `chain.vref_charge_pc` (pC) | 5.0 or less | 1.11 | 1.35 | 1.55 | 1.36 | 1.16 |
| `chain.release_vref_peak_ua` (uA) | 50 or less | 20.2 | 16.0 | 10.1 | 20.8 | 15.9 |
| `chain.release_vref_charge_pc` (pC) | 5.0 or less | 0.0074 | 0.0058 | 0.0052 | 0.0065 | 0.0066 |

The rows of gains 4 and 2 at the same crossings:

| Figure | Gain | Limit | slow_cold_high | fast_hot_low | slow_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|---|
| `read.step_v` (V) | 4 | 0.784 to 0.816 | 0.795 | 0.792 | 0.794 | 0.794 | 0.794 |
| `read.step_v` (V) | 2 | 0.784 to 0.816 | 0.799 | 0.798 | 0.799 | 0.798 | 0.799 |
| `read.settle_us` (us) | 4 | 1.5 or less | 0.64 | 0.56 | 0.68 | 0.67 | 0.54 |
| `read.settle_us` (us) | 2 | 1.5 or less | 0.55 | 0.48 | 0.57 | 0.57 | 0.47 |
| `noise.noise_uvrms` (uV) | 4 | 40 or less | 15.3 | 20.4 | 19.3 | 17.5 | 17.7 |
| `noise.noise_uvrms` (uV) | 2 | 40 or less | 16.3 | 21.9 | 20.8 | 18.8 | 19.0 |
| `loop.pm_deg` (deg) | 4 | 60 or more | 92.7 | 86.2 | 91.9 | 94.3 | 84.3 |
| `loop.pm_deg` (deg) | 2 | 60 or more | 85.6 | 77.4 | 83.2 | 86.1 | 76.0 |
| `loop.pm_reset_deg` (deg) | 4 | 45 or more | 66.4 | 58.7 | 72.4 | 65.5 | 57.8 |
| `loop.pm_reset_deg` (deg) | 2 | 45 or more | 77.1 | 68.6 | 77.8 | 76.5 | 67.5 |
| `noise.noise_wide_uvrms` (uV) | 4 | 80 or less | 35.1 | 51.2 | 43.7 | 39.0 | 46.1 |
| `noise.noise_wide_uvrms` (uV) | 2 | 160 or less | 53.2 | 78.7 | 67.8 | 59.9 | 70.4 |

Every row is met at every crossing, in every gain mode. The table is a run of `make crossings` on the core
redrawn with the twelve feedback units and their switches, and on the routed sequencer with its gain select. An
earlier run of the crossings on the 32 um core missed the sleep row at the three crossings with slow devices
(624.8 nA at slow_cold_high, against 200 nA), through the flow's hold buffer on `row_rst` (Design notes, "Sleep
current at slow from one hold buffer"); the flow keeps the delay cells out since. The 1/f corner misses its
stretch row here as at the locked corners. Sleep currents below about 0.5 nA in magnitude are at the resolution
of the transient average. The sleep current is largest at fast_hot_low (25.3 nA against 4.0 nA before the gain
modes), where the hot junctions of the switch band and the gain logic leak. The residue bench is not among the
crossings' benches.

The read settles within 0.70 to 0.92 us at gain 8, slowest at slow_hot_low, and faster at the low gains, so it
keeps the 1.5 us margin at every crossing. The wide-band noise comes closest to its limit at fast_hot_low
(35.2 uV against 40 uV at gain 8; 51.2 and 78.7 uV against 80 and 160 uV at gains 4 and 2). The amplify loop keeps
94 to 102 degrees at gain 8 and 76 to 94 at the low gains. The reset loop has its least margin at gain 4, at
slow_passives_low (57.8 degrees) and fast_hot_low (58.7 degrees). The reference charge at wake-up is largest at
slow_passives_low (4.77 pC against 5 pC), the nearest any met row comes to its limit. It moves while the op-amp
comes up against the closed clamp and swings the output down to near ground and back, as at the locked corners.
The wake-up itself is slowest at slow_hot_low (1.91 us against 5 us).
