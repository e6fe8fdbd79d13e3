# Long runs of the channel model

These runs exercise the real-number model of the channel (`model/colpreamp_model.sv`) in Icarus at the corners
tt, slow and fast, over far longer times than a transistor bench can cover. Every figure below comes from the
model, not from transistors, with its parameters read from `model/params` at the time of the run. The SHA-256
prefix of each parameter file identifies the set that was used. Both targets were run with `make -j2`, which runs
two corners at once, and the raw samples stay in `build/model`.

## Noise in the amplify phase

`make model-noise` runs `model/model_noise_tb.sv` once at each corner with the model's noise on. The channel is
enabled with the clamp open, the reset is released once and the pixel is held constant. The output is sampled every
10 ns for 3.99 ms from 10 us after the release. A pixel fall of 100 mV at the end of the run measures the gain,
which refers the output to the input. The record is detrended, put under a Hann window and integrated from 1 kHz to
1 MHz, and its rms is compared with the .noise figure of the corner's parameter file. A corner fails when the two
differ by more than 15 %. The model adds its noise at the pixel source, so the line and the loop roll it off
towards 1 MHz as they roll off a signal, while .noise refers the output noise back through that roll-off. Referred
by the gain at DC, the model therefore reads a few per cent below .noise.

| Corner | Seed | Parameters (SHA-256) | Run time (s) | Gain | Model (uVrms) | .noise (uVrms) | Ratio | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 733ff7f1 | 242 | 7.9911 | 16.31 | 17.23 | 0.946 | met |
| slow | 12 | 55d54988 | 237 | 7.9922 | 14.27 | 15.14 | 0.943 | met |
| fast | 13 | 7a7fb41a | 223 | 7.9806 | 19.36 | 19.92 | 0.972 | met |

The run's mean density over the claimed spectrum (white_v2_hz + flicker_v2/f) in each decade of the band shows
whether the model's generators give the spectrum they claim. The lowest decade holds only 36 frequency bins of a
run, so its ratio scatters by about 20 % from one seed to another.

| Corner | 1 kHz to 10 kHz | 10 kHz to 100 kHz | 100 kHz to 1 MHz |
|---|---|---|---|
| tt | 0.96 | 0.92 | 0.89 |
| slow | 0.64 | 0.94 | 0.89 |
| fast | 1.01 | 0.98 | 0.93 |

The parameter files read at the run were marked: "Channel model parameters at fast, written by
benches/model_bench.py from block runs"; "Channel model parameters at slow, written by benches/model_bench.py from
block runs"; "Channel model parameters at tt, written by benches/model_bench.py from block runs".

![Histogram of the model's noise](plots/model_noise_histogram.png)

![Spectrum of the model's noise](plots/model_noise_spectrum.png)

## Gain linearity

`make model-linearity` runs `model/model_linearity_tb.sv` at each corner with the model's noise off. Every read
is a reset of 5 us with the pixel at its level, a release, and 1 us later a pixel fall over 20 ns, as in the read
bench. The falls run from a few mV to a little past the fall that takes the output from its reset level to
out_high_v. The gain is the output step over the fall, from 0.5 us averages before the fall and at the end of the
read. The small-signal gain is that of the smallest fall, and the ranges end where the gain error crosses its
tolerance, interpolated between two reads.

| Corner | Parameters (SHA-256) | Run time (s) | Reads | Reset level (V) | Highest output (V) | out_high_v (V) | Small-signal gain | Within 0.1 % (mV) | Within 2 % (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 733ff7f1 | 37 | 60 | 0.4476 | 1.6674 | 1.66738 | 7.98062 | 1 to 19.3 | 1 to 152.7 |
| slow | 55d54988 | 37 | 60 | 0.4486 | 1.4958 | 1.49583 | 7.98997 | 1 to 112.1 | 1 to 131.8 |
| fast | 7a7fb41a | 37 | 60 | 0.4456 | 1.8388 | 1.83882 | 7.95705 | 1 to 8.1 | 1 to 173.4 |

![Gain error of the model](plots/model_linearity.png)
