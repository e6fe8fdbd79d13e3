import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_deck_takes_the_netlist_in_place_of_the_blocks():
    deck = model_bench.prepare_deck(CASES / "model_deck.sp", "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[:3] == ["* Deck of a model bench test: blocks, the channel and a bench file",
                        ".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("preamp_core.spice" in line or "colpreamp.spice" in line for line in deck)
    assert ".subckt colpreamp vdda vss vin vout vref ibias en rst clamp" in deck
    assert f".include {ROOT / 'benches' / 'amplify_channel.cir'}" in deck
    assert "vdda vdda 0 {vdd}" in deck


def test_deck_with_a_schematic_outside_the_netlist_fails():
    with pytest.raises(model_bench.BenchError, match="preamp_opamp.spice"):
        model_bench.prepare_deck(CASES / "model_deck_schematic.sp", "h", "n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.prepare_deck(tmp_path / "absent.sp", "h", "n")


def test_figures_are_read_by_name():
    text = "Circuit: x\ncin_f               =  4.200133e-12\ncin_f = 4.2001330000e-12\ngain = -3.5E+01\nnoise\n"
    assert model_bench.read_figures(text, ["cin_f", "gain"]) == {"cin_f": 4.200133e-12, "gain": -35.0}


def test_a_missing_figure_fails():
    with pytest.raises(model_bench.BenchError, match="no value for gbw_hz"):
        model_bench.read_figures("cin_f = 1e-12\n", ["cin_f", "gbw_hz"])


def test_a_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("gbw_hz = 5.2e+07.3\n", ["gbw_hz"])


def spectrum(white, flicker, points=61):
    frequencies = [100 * 10 ** (5 * index / (points - 1)) for index in range(points)]
    return frequencies, [white + flicker / frequency for frequency in frequencies]


def test_noise_fit_recovers_white_and_flicker():
    white, flicker = model_bench.fit_noise(*spectrum(2.5e-16, 4.4e-12))
    assert white == pytest.approx(2.5e-16, rel=1e-6)
    assert flicker == pytest.approx(4.4e-12, rel=1e-6)


def test_noise_fit_uses_only_the_band():
    frequencies, density = spectrum(2.5e-16, 4.4e-12)
    density = [value * (10 if frequency < 900 else 1) for frequency, value in zip(frequencies, density)]
    white, flicker = model_bench.fit_noise(frequencies, density)
    assert flicker == pytest.approx(4.4e-12, rel=1e-6)


def test_noise_fit_of_a_rising_spectrum_fails():
    frequencies, density = spectrum(2.5e-16, 0)
    with pytest.raises(model_bench.BenchError, match="not physical"):
        model_bench.fit_noise(frequencies, [value * frequency / 1e3 for frequency, value in zip(frequencies, density)])


def test_noise_fit_of_a_short_spectrum_fails():
    with pytest.raises(model_bench.BenchError, match="points"):
        model_bench.fit_noise([1e3, 1e4], [1e-15, 1e-16])


def test_band_rms_of_white_and_flicker():
    assert model_bench.band_rms(1e-16, 0) == pytest.approx(math.sqrt(1e-16 * 999e3))
    assert model_bench.band_rms(0, 1e-12) == pytest.approx(math.sqrt(1e-12 * math.log(1000)))


def falling_gain(level):
    """Gain of 1000 in mid-range that falls tenfold every 0.1 V below 0.3 V and above 1.5 V."""
    return 1000 * 10 ** (-max(0, 0.3 - level) / 0.1 - max(0, level - 1.5) / 0.1)


def test_output_range_edges_where_gain_falls_to_a_tenth():
    curve = [(level / 100, falling_gain(level / 100)) for level in range(5, 196, 5)]
    low, high = model_bench.output_range(curve, 0.45)
    assert low == pytest.approx(0.2, abs=1e-9)
    assert high == pytest.approx(1.6, abs=1e-9)


def test_output_range_is_measured_from_the_centre():
    curve = [(level / 100, falling_gain(level / 100)) for level in range(5, 196, 5)]
    low, high = model_bench.output_range(curve, 0.25)
    assert low == pytest.approx(0.15, abs=1e-9)
    assert high == pytest.approx(1.65, abs=1e-9)


def test_output_range_without_a_centre_fails():
    with pytest.raises(model_bench.BenchError, match="misses the centre"):
        model_bench.output_range([(0.5, 1e3), (0.6, 1e3), (0.7, 1e3)], 0.45)


def test_gain_curve_is_sorted_and_drops_repeated_levels():
    assert model_bench.gain_curve([("1.8", "4e-8"), ("0.5", "900"), ("1.8", "1e-7"), ("1.2", "1000")]) == [
        (0.5, 900.0), (1.2, 1000.0), (1.8, 4e-8)]


def test_garbled_gain_curve_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_curve([("0.5", "x")])
