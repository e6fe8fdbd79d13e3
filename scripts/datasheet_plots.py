#!/usr/bin/env python3
"""Curves of the datasheet from the read and noise benches' runs at each corner."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"tt": "C0", "slow": "C2", "fast": "C3"}


def read_step(runs, png):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        table = measure.read_table(Path(runs) / "read" / corner / "read.txt")
        times = measure.column(table, "time")
        values = measure.column(table, "v(vout)")
        kept = [(time, value) for time, value in zip(times, values) if 1.8e-6 <= time <= 3.5e-6]
        step, settle = measure.step_response(table, "v(vout)", 2e-6, 100e-9, 200e-9, 1e-3)
        axes.plot([(time - 2e-6) * 1e6 for time, value in kept], [value for time, value in kept], STYLE[corner],
                  label=f"{corner}: {step:.3f} V, {settle * 1e6:.2f} us to 0.1 %")
    axes.set_xlabel("time from the pixel's 100 mV fall (us)")
    axes.set_ylabel("vout (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(png)


def noise_spectrum(runs, png):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in CORNERS:
        table = measure.read_table(Path(runs) / "noise" / corner / "spectrum.txt")
        frequencies = measure.column(table, "frequency")
        total = [math.sqrt(value) * 1e9 for value in measure.column(table, "total2")]
        own = [math.sqrt(max(value, 0)) * 1e9 for value in measure.column(table, "own2")]
        axes.loglog(frequencies, total, STYLE[corner], label=f"{corner}, with the 10 kOhm source")
        axes.loglog(frequencies, own, STYLE[corner], linestyle="--", linewidth=0.8, label=f"{corner}, channel alone")
    axes.axvspan(1e3, 1e6, color="0.9", zorder=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="spec folder of 'signoff sim signoff/preamp.toml read noise'")
    parser.add_argument("--read", required=True, help="PNG of the read step")
    parser.add_argument("--noise", required=True, help="PNG of the noise spectrum")
    args = parser.parse_args(argv)
    read_step(args.runs, args.read)
    noise_spectrum(args.runs, args.noise)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"Error: {error}")
