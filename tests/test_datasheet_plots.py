import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots  # noqa: E402
import measure  # noqa: E402


def fake_runs(folder, corners=("tt", "slow", "fast")):
    for corner in corners:
        read = folder / "read" / corner
        read.mkdir(parents=True)
        times = [index * 2e-9 for index in range(3001)]
        values = [0.47 + (0.8 * (1 - math.exp(-(time - 2e-6) / 80e-9)) if time > 2e-6 else 0) for time in times]
        read.joinpath("read.txt").write_text("time v(vout)\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(times, values)))
        noise = folder / "noise" / corner
        noise.mkdir(parents=True)
        frequencies = [100 * 10 ** (index / 20) for index in range(101)]
        noise.joinpath("spectrum.txt").write_text("frequency own2 total2\n" + "".join(
            f"{f:.6e} {1e-16 + 4e-12 / f:.6e} {2.7e-16 + 4e-12 / f:.6e}\n" for f in frequencies))


def test_both_plots_are_written(tmp_path):
    fake_runs(tmp_path)
    datasheet_plots.main([str(tmp_path), "--read", str(tmp_path / "read.png"), "--noise", str(tmp_path / "noise.png")])
    assert (tmp_path / "read.png").stat().st_size > 1000
    assert (tmp_path / "noise.png").stat().st_size > 1000


def test_a_missing_corner_fails(tmp_path):
    fake_runs(tmp_path, corners=("tt", "slow"))
    with pytest.raises(measure.MeasureError, match="fast"):
        datasheet_plots.main([str(tmp_path), "--read", str(tmp_path / "r.png"), "--noise", str(tmp_path / "n.png")])
