# Long runs of the channel model

These runs exercise the real-number model of the channel (`model/colpreamp_model.sv`) in Icarus at the corners
tt, slow and fast, over far longer times than a transistor bench can cover. Every figure below comes from the
model, with its parameters read from `model/params` at the time of the run, except the .noise figures, which the
parameter files carry over from the transistors. The SHA-256 prefix of each parameter file identifies the set that
was used. Both targets were run with `make -j2`, which runs two corners at once, and the raw samples stay in
`build/model`.

The sets d105b319 (tt), 2af9ecd0 (slow) and 3ecca991 (fast) were written by `make model-params`, which runs the
model bench with `signoff sim signoff/preamp.toml model --corner tt,slow,fast`. Its block runs and its .noise run
are on transistors, with the core, the bias mirror and the clamp drawn and extracted (capacitance only). The core
is the 32 um redraw with the stacked 7.7 pF Miller capacitor, which gives the op-amp a gain-bandwidth of 21.2, 21.5
and 21.1 MHz and a slew rate of 16.2, 14.6 and 15.9 V/us at tt, slow and fast. In the same run the transistors'
read gives a step of 0.799, 0.799 and 0.798 V and the model's read 0.792, 0.794 and 0.789 V, so the model's gain
lies 0.6 to 1.1 % under the transistors'. The model's settling time differs from the transistors' by 6.2, 4.3 and
7.9 %, within the limit of 10 % (see the design notes on the model's summing-node capacitance).

## Noise in the amplify phase

`make model-noise` runs `model/model_noise_tb.sv` once at each corner with the model's noise on. The channel is
enabled with the clamp open, the reset is released once and the pixel is held constant. The output is sampled every
10 ns for 3.99 ms from 10 us after the release. A pixel fall of 100 mV at the end of the run measures the gain,
which refers the output to the input. The record is detrended, put under a Hann window and integrated from 1 kHz to
1 MHz, and its rms is compared with the .noise figure of the corner's parameter file. A corner fails when the two
differ by more than 15 %. The model adds its noise at the pixel source, so the line and the loop roll it off
towards 1 MHz as they roll off a signal, while .noise refers the output noise back through that roll-off. Referred
by the gain at DC, the model therefore reads below .noise, here by 5.8 to 8.8 %.

| Corner | Seed | Parameters (SHA-256) | Run time (s) | Gain | Model (uVrms) | .noise (uVrms) | Ratio | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 11 | d105b319 | 269 | 7.9245 | 15.62 | 17.06 | 0.916 | met |
| slow | 12 | 2af9ecd0 | 270 | 7.9417 | 13.67 | 15.00 | 0.912 | met |
| fast | 13 | 3ecca991 | 266 | 7.8916 | 18.57 | 19.72 | 0.942 | met |

The run's mean density over the claimed spectrum (white_v2_hz + flicker_v2/f) in each decade of the band shows
whether the model's generators give the spectrum they claim. The lowest decade holds only 36 frequency bins of a
run, so its ratio scatters by about 20 % from one seed to another.

| Corner | 1 kHz to 10 kHz | 10 kHz to 100 kHz | 100 kHz to 1 MHz |
|---|---|---|---|
| tt | 0.96 | 0.92 | 0.82 |
| slow | 0.64 | 0.94 | 0.82 |
| fast | 1.01 | 0.98 | 0.87 |

The parameter files read at the run were marked: "Channel model parameters at fast, written by model/model_bench.py
from block runs"; "Channel model parameters at slow, written by model/model_bench.py from block runs"; "Channel
model parameters at tt, written by model/model_bench.py from block runs".

![Histogram of the model's noise](plots/model_noise_histogram.png)

![Spectrum of the model's noise](plots/model_noise_spectrum.png)

## Gain linearity

`make model-linearity` runs `model/model_linearity_tb.sv` at each corner with the model's noise off. Every read is
a reset of 5 us with the pixel at its level, a release, and 1 us later a pixel fall over 20 ns, as in the read
bench. The falls run from a few mV to a little past the fall that takes the output from its reset level to
out_high_v. The gain is the output step over the fall, from 0.5 us averages before the fall and at the end of the
read. The small-signal gain is that of the smallest fall, and the ranges end where the gain error crosses its
tolerance, interpolated between two reads.

| Corner | Parameters (SHA-256) | Run time (s) | Reads | Reset level (V) | Highest output (V) | out_high_v (V) | Small-signal gain | Within 0.1 % (mV) | Within 2 % (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | d105b319 | 46 | 60 | 0.4475 | 1.6665 | 1.66647 | 7.91377 | 1 to 18.9 | 1 to 153.9 |
| slow | 2af9ecd0 | 53 | 60 | 0.4485 | 1.4945 | 1.4945 | 7.93917 | 1 to 112.6 | 1 to 132.5 |
| fast | 3ecca991 | 44 | 60 | 0.4455 | 1.8379 | 1.83793 | 7.86805 | 1 to 8.1 | 1 to 175.4 |

![Gain error of the model](plots/model_linearity.png)
