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
are schematic figures (SKY130 transistors, junction areas and estimated wire loads, no extracted layout).

| Figure | Limit | slow_cold_high | fast_hot_low | slow_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| `read.step_v` (V) | 0.784 to 0.816 | 0.798 | 0.795 | 0.797 | 0.796 | 0.798 |
| `read.settle_us` (us) | 2.0 or less | 0.59 | 0.52 | 0.62 | 0.61 | 0.50 |
| `noise.noise_uvrms` (uV) | 40 or less | 15.1 | 19.5 | 18.5 | 17.0 | 17.2 |
| `noise.corner_khz` (kHz, stretch) | 20 or less | 99 | 53 | 58 | 76 | 74 |
| `loop.pm_deg` (deg) | 60 or more | 91.0 | 88.6 | 92.9 | 94.3 | 85.2 |
| `loop.pm_reset_deg` (deg) | 45 or more | 80.1 | 77.6 | 86.7 | 82.0 | 74.7 |
| `wake.wake_us` (us) | 5.0 or less | 0.92 | 1.04 | 1.35 | 0.98 | 0.94 |
| `wake.vref_peak_ua` (uA) | 50 or less | 24.7 | 26.1 | 23.1 | 23.8 | 24.1 |
| `wake.vref_charge_pc` (pC) | 5.0 or less | 1.92 | 3.51 | 3.50 | 2.03 | 2.68 |
| `sleep.sleep_na` (nA) | 200 or less | 0.2 | 1.6 | 0.3 | -0.4 | 0.2 |
| `chain.step_v` (V) | 0.784 to 0.816 | 0.798 | 0.795 | 0.797 | 0.796 | 0.798 |
| `chain.vref_peak_ua` (uA) | 50 or less | 22.7 | 20.2 | 10.5 | 25.7 | 17.6 |
| `chain.vref_charge_pc` (pC) | 5.0 or less | 1.23 | 1.31 | 1.55 | 1.28 | 1.27 |

Every row is met at every crossing. The 1/f corner misses its stretch row here as at the locked corners. Sleep
currents below about 0.5 nA in magnitude are at the resolution of the transient average.

The reset loop keeps 86.7 degrees at slow_hot_low, where the reset switch's resistance is highest, and its least
margin, 74.7 degrees, is at slow_passives_low, where small capacitors meet slow transistors. The reference charge
at wake-up is largest at the low supply and the hot end (3.5 pC against 5 pC), because there the second stage holds
the output near ground for longest before the op-amp brings it back in reset. The wake-up itself is slowest at
slow_hot_low (1.35 us against 5 us).
