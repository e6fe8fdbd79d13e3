# Long runs of the channel model

These runs exercise the real-number model of the channel (`model/colpreamp_model.sv`) in Icarus at the corners
tt, slow and fast, over far longer times than a transistor bench can cover. Every figure below comes from the
model, not from transistors, with its parameters read from `model/params` at the time of the run. The SHA-256
prefix of each parameter file identifies the set that was used. Both targets were run with `make -j2`, which runs
two corners at once, and the raw samples stay in `build/model`.

## Noise in the amplify phase

`make model-noise` runs `benches/model_noise_tb.sv` once at each corner with the model's noise on. The channel is
enabled with the clamp open, the reset is released once and the pixel is held constant. The output is sampled every
10 ns for 3.99 ms from 10 us after the release. A pixel fall of 100 mV at the end of the run measures the gain,
which refers the output to the input. The record is detrended, put under a Hann window and integrated from 1 kHz to
1 MHz, and its rms is compared with the .noise figure of the corner's parameter file. A corner fails when the two
differ by more than 15 %. The model adds its noise at the pixel source, so the line and the loop roll it off
towards 1 MHz as they roll off a signal, while .noise refers the output noise back through that roll-off. Referred
by the gain at DC, the model therefore reads a few per cent below .noise.

| Corner | Seed | Parameters (SHA-256) | Run time (s) | Gain | Model (uVrms) | .noise (uVrms) | Ratio | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | 6e47eaf7 | 149 | 7.9964 | 16.79 | 17.20 | 0.976 | met |
| slow | 12 | 698f340a | 150 | 7.9977 | 14.52 | 15.10 | 0.962 | met |
| fast | 13 | 817aefd6 | 144 | 7.9971 | 19.29 | 19.90 | 0.969 | met |

The run's mean density over the claimed spectrum (white_v2_hz + flicker_v2/f) in each decade of the band shows
whether the model's generators give the spectrum they claim. The lowest decade holds only 36 frequency bins of a
run, so its ratio scatters by about 20 % from one seed to another.

| Corner | 1 kHz to 10 kHz | 10 kHz to 100 kHz | 100 kHz to 1 MHz |
|---|---|---|---|
| tt | 0.76 | 0.88 | 0.96 |
| slow | 0.84 | 0.90 | 0.93 |
| fast | 0.98 | 1.13 | 0.91 |

The parameter files read at the run were marked: "provisional parameters, entered by hand until the model bench
writes this file".

![Histogram of the model's noise](plots/model_noise_histogram.png)

![Spectrum of the model's noise](plots/model_noise_spectrum.png)

## Gain linearity

`make model-linearity` runs `benches/model_linearity_tb.sv` at each corner with the model's noise off. Every read
is a reset of 5 us with the pixel at its level, a release, and 1 us later a pixel fall over 20 ns, as in the read
bench. The falls run from a few mV to a little past the fall that takes the output from its reset level to
out_high_v. The gain is the output step over the fall, from 0.5 us averages before the fall and at the end of the
read. The small-signal gain is that of the smallest fall, and the ranges end where the gain error crosses its
tolerance, interpolated between two reads.

| Corner | Parameters (SHA-256) | Run time (s) | Reads | Reset level (V) | Highest output (V) | out_high_v (V) | Small-signal gain | Within 0.1 % (mV) | Within 2 % (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6e47eaf7 | 15 | 60 | 0.4510 | 1.5005 | 1.5 | 7.99731 | 1 to 131.3 | 1 to 133.8 |
| slow | 698f340a | 15 | 60 | 0.4510 | 1.5005 | 1.5 | 7.99731 | 1 to 131.3 | 1 to 133.8 |
| fast | 817aefd6 | 15 | 60 | 0.4510 | 1.5005 | 1.5 | 7.99731 | 1 to 131.3 | 1 to 133.8 |

![Gain error of the model](plots/model_linearity.png)
