# Long runs of the channel model

These runs exercise the real-number model of the channel (`model/colpreamp_model.sv`) in Icarus at the corners
tt, slow and fast, in gain 8 and a lower gain, over far longer times than a transistor bench can cover. Every
figure below comes from the model, not from transistors, with its parameters read from `model/params` at the time
of the run. The SHA-256 prefix of each parameter file identifies the set that was used. Both targets were run
with `make -j2`, which runs two corners at once, and the raw samples stay in `build/model`.

## Noise in the amplify phase

`make model-noise` runs `model/model_noise_tb.sv` once at each corner and gain mode with the model's noise on. The
channel is enabled with the clamp open, the reset is released once and the pixel is held constant. The output is
sampled every 10 ns for 3.99 ms from 10 us after the release. A pixel fall of 100 mV at the end of the run measures
the gain, which refers the output to the input. The record is detrended, put under a Hann window and integrated
from 1 kHz to 1 MHz, and its rms is compared with the mode's .noise figure in the corner's parameter file. A run
fails when the two differ by more than 15 %. The model adds the part of the noise that is the same in every mode at
the pixel source, where the line and the loop roll it off towards 1 MHz as they roll off a signal, and the op-amp's
own part at its input, where only the loop rolls it off, while .noise refers the output noise back through the
signal's roll-off. Referred by the gain at DC, the model should therefore read below .noise, but here it reads from
5.4 % below to 0.9 % above it.

| Corner | Gain mode | Seed | Parameters (SHA-256) | Run time (s) | Measured gain | Model (uVrms) | .noise (uVrms) | Ratio | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 11 | bf83c376 | 322 | 7.8809 | 16.14 | 17.06 | 0.946 | met |
| slow | 8 | 12 | cfa0255f | 321 | 7.9073 | 14.46 | 15.00 | 0.964 | met |
| fast | 8 | 13 | 476f6c37 | 315 | 7.8478 | 18.91 | 19.73 | 0.959 | met |
| tt | 2 | 11 | bf83c376 | 321 | 1.9885 | 18.62 | 18.85 | 0.988 | met |
| slow | 2 | 12 | cfa0255f | 303 | 1.9908 | 16.63 | 16.49 | 1.009 | met |
| fast | 2 | 13 | 476f6c37 | 297 | 1.9853 | 21.84 | 21.90 | 0.997 | met |

The run's mean density over the claimed spectrum in each decade of the band shows whether the model's generators
give the spectrum they claim. The claimed spectrum is white_v2_hz + flicker_v2/f with the op-amp's amp_white_v2_hz
+ amp_flicker_v2/f added by the square of (Cin + Cf + Cp) / Cin of the mode. The lowest decade holds only 36
frequency bins of a run, so its ratio scatters by about 20 % from one seed to another.

| Corner | Gain mode | 1 kHz to 10 kHz | 10 kHz to 100 kHz | 100 kHz to 1 MHz |
|---|---|---|---|---|
| tt | 8 | 1.02 | 1.11 | 0.86 |
| slow | 8 | 1.50 | 1.05 | 0.89 |
| fast | 8 | 0.77 | 1.07 | 0.91 |
| tt | 2 | 1.07 | 1.11 | 0.94 |
| slow | 2 | 1.51 | 1.04 | 0.97 |
| fast | 2 | 0.79 | 1.07 | 0.99 |

The parameter files read at the run were marked: "Channel model parameters at fast, written by model/model_bench.py
from block runs of gains 8, 4 and 2; blocks: extracted"; "Channel model parameters at slow, written by
model/model_bench.py from block runs of gains 8, 4 and 2; blocks: extracted"; "Channel model parameters at tt,
written by model/model_bench.py from block runs of gains 8, 4 and 2; blocks: extracted".

![Histogram of the model's noise](plots/model_noise_histogram.png)

![Spectrum of the model's noise](plots/model_noise_spectrum.png)

## Gain linearity

`make model-linearity` runs `model/model_linearity_tb.sv` at each corner and gain mode with the model's noise off.
Every read is a reset of 5 us with the pixel at its level, a release, and 1 us later a pixel fall over 20 ns, as in
the read bench. The falls run from a few mV to a little past the fall that takes the output from its reset level to
out_high_v. The gain is the output step over the fall, from 0.5 us averages before the fall and at the end of the
read. The small-signal gain is that of the smallest fall, and the ranges end where the gain error crosses its
tolerance, interpolated between two reads.

| Corner | Gain mode | Parameters (SHA-256) | Run time (s) | Reads | Reset level (V) | Highest output (V) | out_high_v (V) | Small-signal gain | Within 0.1 % (mV) | Within 2 % (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | bf83c376 | 45 | 60 | 0.4475 | 1.6665 | 1.66647 | 7.87036 | 1 to 19.1 | 1 to 154.7 |
| slow | 8 | cfa0255f | 43 | 60 | 0.4485 | 1.4945 | 1.49449 | 7.90455 | 1 to 113.1 | 1 to 133.1 |
| fast | 8 | 476f6c37 | 45 | 60 | 0.4455 | 1.8384 | 1.83842 | 7.82427 | 1 to 8.1 | 1 to 176.3 |
| tt | 2 | bf83c376 | 45 | 60 | 0.4475 | 1.6665 | 1.66647 | 1.98768 | 1 to 560.8 | 1 to 625.8 |
| slow | 2 | cfa0255f | 45 | 60 | 0.4485 | 1.4945 | 1.49449 | 1.99027 | 1 to 480.1 | 1 to 536.3 |
| fast | 2 | 476f6c37 | 46 | 60 | 0.4455 | 1.8384 | 1.83842 | 1.98377 | 1 to 190.7 | 1 to 714.1 |

![Gain error of the model](plots/model_linearity.png)
