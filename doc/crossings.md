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
come from the drawn core, extracted with its capacitance, and the bias mirror, the clamp and the sequencer on
their SKY130 transistor netlists, as in the sign-off.

| Figure | Limit | slow_cold_high | fast_hot_low | slow_hot_low | fast_passives_high | slow_passives_low |
|---|---|---|---|---|---|---|
| `read.step_v` (V) | 0.784 to 0.816 | 0.798 | 0.795 | 0.797 | 0.796 | 0.797 |
| `read.settle_us` (us) | 2.0 or less | 0.60 | 0.53 | 0.63 | 0.63 | 0.52 |
| `noise.noise_uvrms` (uV) | 40 or less | 15.0 | 19.9 | 18.9 | 17.1 | 17.4 |
| `noise.corner_khz` (kHz, stretch) | 20 or less | 36 | 24 | 25 | 30 | 30 |
| `loop.pm_deg` (deg) | 60 or more | 83.9 | 81.5 | 86.0 | 86.7 | 78.9 |
| `loop.pm_reset_deg` (deg) | 45 or more | 68.5 | 66.6 | 76.8 | 69.8 | 64.3 |
| `wake.wake_us` (us) | 5.0 or less | 1.00 | 1.06 | 1.35 | 1.01 | 1.01 |
| `wake.vref_peak_ua` (uA) | 50 or less | 27.6 | 23.2 | 19.9 | 25.8 | 24.2 |
| `wake.vref_charge_pc` (pC) | 5.0 or less | 2.89 | 3.64 | 3.61 | 2.72 | 3.73 |
| `sleep.sleep_na` (nA) | 200 or less | 0.3 | 1.6 | 0.4 | -0.3 | 0.3 |
| `chain.step_v` (V) | 0.784 to 0.816 | 0.798 | 0.795 | 0.797 | 0.796 | 0.797 |
| `chain.vref_peak_ua` (uA) | 50 or less | 19.8 | 16.6 | 9.9 | 19.5 | 16.6 |
| `chain.vref_charge_pc` (pC) | 5.0 or less | 1.02 | 1.15 | 1.39 | 1.10 | 1.09 |

Every row is met at every crossing. The 1/f corner misses its stretch row here as at the locked corners. Sleep
currents below about 0.5 nA in magnitude are at the resolution of the transient average.

The reset loop keeps 76.8 degrees at slow_hot_low, where the reset switch's resistance is highest, and its least
margin, 64.3 degrees, is at slow_passives_low, where small capacitors meet slow transistors. The reference charge
at wake-up is largest at slow_passives_low and at the hot end with the low supply (3.6 to 3.7 pC against 5 pC),
where the second stage holds the output near ground for longest before the op-amp brings it back in reset. The
wake-up itself is slowest at slow_hot_low (1.35 us against 5 us).
