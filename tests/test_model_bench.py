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
    assert ".subckt colpreamp vdda vss vin vout vref ibias en rst clamp g4 g2" in deck
    assert f".include {ROOT / 'benches' / 'amplify_channel.cir'}" in deck
    assert "vdda vdda 0 {vdd}" in deck


def test_deck_with_a_schematic_outside_the_netlist_fails():
    with pytest.raises(model_bench.BenchError, match="preamp_opamp.spice"):
        model_bench.prepare_deck(CASES / "model_deck_schematic.sp", "h", "n")


def test_deck_runs_in_the_mode_given():
    deck = model_bench.prepare_deck(CASES / "model_deck_mode.sp", "h", "n", {"gmode": 2}).splitlines()
    assert ".param gmode=2" in deck and ".param gmode=8" not in deck
    assert ".param tstep=2u tedge=20n" in deck


@pytest.mark.parametrize("case", ["model_deck.sp", "model_deck_mode_twice.sp"])
def test_deck_without_exactly_one_mode_line_fails(case):
    with pytest.raises(model_bench.BenchError, match="gmode"):
        model_bench.prepare_deck(CASES / case, "h", "n", {"gmode": 4})


@pytest.mark.parametrize("text, gmode", [(None, 8), ("8", 8), ("4.0", 4), ("2", 2)])
def test_gain_mode_of_the_run(monkeypatch, text, gmode):
    if text is None:
        monkeypatch.delenv("SIGNOFF_GMODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GMODE", text)
    assert model_bench.gain_mode() == gmode


@pytest.mark.parametrize("text", ["3", "4.5", "four", "16"])
def test_unknown_gain_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_GMODE", text)
    with pytest.raises(model_bench.BenchError):
        model_bench.gain_mode()


def test_selects_of_each_mode():
    assert [model_bench.selects(gmode) for gmode in (8, 4, 2)] == [(0, 0), (1, 0), (1, 1)]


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


def spectrum(white, flicker, points=61, amp_white=0.0, amp_flicker=0.0, referred=1.0):
    frequencies = [100 * 10 ** (5 * index / (points - 1)) for index in range(points)]
    density = [white + flicker / frequency + referred ** 2 * (amp_white + amp_flicker / frequency)
               for frequency in frequencies]
    return frequencies, density, referred


TERMS = (1.7e-16, 1.5e-12, 5e-17, 1.8e-12)


def mode_spectra(terms=TERMS, gains=(1.2, 1.33, 1.6)):
    white, flicker, amp_white, amp_flicker = terms
    return [spectrum(white, flicker, amp_white=amp_white, amp_flicker=amp_flicker, referred=gain) for gain in gains]


def test_noise_fit_separates_the_op_amp_by_its_noise_gain():
    assert model_bench.fit_noise(mode_spectra()) == pytest.approx(TERMS, rel=1e-6)


def test_noise_fit_of_two_modes_is_enough():
    assert model_bench.fit_noise(mode_spectra(gains=(1.6, 1.2))) == pytest.approx(TERMS, rel=1e-6)


def test_noise_fit_uses_only_the_band():
    spectra = []
    for frequencies, density, referred in mode_spectra():
        density = [value * (10 if frequency < 900 else 1) for frequency, value in zip(frequencies, density)]
        spectra.append((frequencies, density, referred))
    assert model_bench.fit_noise(spectra) == pytest.approx(TERMS, rel=1e-6)


def test_noise_fit_holds_a_missing_flicker_at_zero():
    # no flicker at the pixel: the free fit would scatter around zero, the held one gives it back exactly
    terms = (1.7e-16, 0.0, 5e-17, 1.8e-12)
    fitted = model_bench.fit_noise(mode_spectra(terms))
    assert fitted[1] >= 0
    assert fitted == pytest.approx(terms, rel=1e-6, abs=1e-20)


def test_noise_fit_of_one_noise_gain_fails():
    with pytest.raises(model_bench.BenchError, match="two modes"):
        model_bench.fit_noise(mode_spectra(gains=(1.2, 1.2)))


def test_noise_fit_of_a_rising_spectrum_fails():
    frequencies, density, referred = spectrum(2.5e-16, 0)
    rising = [value * frequency / 1e3 for frequency, value in zip(frequencies, density)]
    with pytest.raises(model_bench.BenchError, match="not physical"):
        model_bench.fit_noise([(frequencies, rising, 1.2), (frequencies, rising, 1.6)])


def test_noise_fit_of_a_short_spectrum_fails():
    with pytest.raises(model_bench.BenchError, match="points"):
        model_bench.fit_noise([([1e3, 1e4], [1e-15, 1e-16], 1.2), ([1e3, 1e4], [1e-15, 1e-16], 1.6)])


def test_noise_fit_of_a_negative_density_fails():
    frequencies, density, referred = spectrum(2.5e-16, 4.4e-12)
    density[30] = -density[30]
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.fit_noise([(frequencies, density, 1.2), spectrum(2.5e-16, 4.4e-12, referred=1.6)])


def test_noise_of_a_mode_adds_the_op_amp_by_its_noise_gain():
    expected = math.sqrt((1e-16 + 4 * 2e-16) * 999e3 + (1e-12 + 4 * 3e-12) * math.log(1000))
    assert model_bench.mode_noise_rms((1e-16, 1e-12, 2e-16, 3e-12), 2.0) == pytest.approx(expected)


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


# Op-amp

def open_loop(gbw, share, pole, dc_gain=1500.0, points=121):
    """v(amp) / v(inn) of an op-amp with a mirror pole and zero, from 10 Hz to 10 MHz."""
    frequencies = [10 * 10 ** (6 * index / (points - 1)) for index in range(points)]
    real, imag = [], []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * gbw
        gain = -omega / (s + omega / dc_gain) * ((1 - share) + share / (1 + s / (2 * math.pi * pole)))
        real.append(gain.real)
        imag.append(gain.imag)
    return frequencies, real, imag


@pytest.mark.parametrize("gbw, share, pole", [(22.2e6, 0.51, 4.5e6), (18e6, 0.375, 2.0e6), (25e6, 0.6, 8e6)])
def test_open_loop_fit_recovers_the_mirror(gbw, share, pole):
    fitted = model_bench.fit_open_loop(*open_loop(gbw, share, pole), 1500.0)
    assert fitted == pytest.approx((gbw, share, 1 / (2 * math.pi * pole)), rel=0.01)


def test_open_loop_fit_of_a_plain_integrator_fails():
    # no mirror pole inside or near the band: nothing for the fit to find
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_open_loop(*open_loop(22e6, 0.0, 1e9), 1500.0)


def test_open_loop_fit_far_from_the_data_fails():
    frequencies, real, imag = open_loop(22e6, 0.5, 4e6)
    # a second pole at 3 MHz that the model's op-amp cannot follow
    for index, frequency in enumerate(frequencies):
        gain = complex(real[index], imag[index]) / (1 + 1j * frequency / 3e6) ** 2
        real[index], imag[index] = gain.real, gain.imag
    with pytest.raises(model_bench.BenchError, match="departs from the fit|not physical|no mirror pole"):
        model_bench.fit_open_loop(frequencies, real, imag, 1500.0)


def test_open_loop_fit_of_a_short_sweep_fails():
    frequencies, real, imag = open_loop(22e6, 0.5, 4e6, points=7)
    with pytest.raises(model_bench.BenchError, match="points"):
        model_bench.fit_open_loop(frequencies, real, imag, 1500.0)


# Feedback network

def blocks(cf=(0.5e-12, 1.0e-12, 2.0e-12), cp=(0.32e-12, 0.323e-12, 0.328e-12), ron=(130e3, 36e3, 36e3)):
    return {gmode: {"cf_f": c, "cp_f": p, "ron_ohm": r} for gmode, c, p, r in zip((8, 4, 2), cf, cp, ron)}


def test_feedback_network_takes_each_select_from_the_modes():
    network = model_bench.feedback_network(blocks())
    assert network["cf_f"] == pytest.approx(0.5e-12)
    assert network["cf_g4_f"] == pytest.approx(0.5e-12)
    assert network["cf_g2_f"] == pytest.approx(1.0e-12)
    assert network["cp_g4_f"] == pytest.approx(3e-15)
    assert network["cp_g2_f"] == pytest.approx(5e-15)
    assert network["ron_ohm"] == pytest.approx(130e3)
    assert 1 / network["ron_ohm"] + 1 / network["ron_fast_ohm"] == pytest.approx(1 / 36e3)


def test_feedback_capacitances_of_each_mode_add_up():
    network = model_bench.feedback_network(blocks())
    values = dict(network, cin_f=4e-12)
    assert model_bench.mode_capacitances(values, 4) == pytest.approx((1.0e-12, 0.323e-12))
    assert model_bench.mode_capacitances(values, 2) == pytest.approx((2.0e-12, 0.328e-12))
    assert model_bench.referred_gain(values, 2) == pytest.approx((4e-12 + 2e-12 + 0.328e-12) / 4e-12)


@pytest.mark.parametrize("cf", [(0.5e-12, 0.5e-12, 1.5e-12), (0.5e-12, 1.0e-12, 0.9e-12)])
def test_select_that_adds_no_capacitance_fails(cf):
    with pytest.raises(model_bench.BenchError, match="add"):
        model_bench.feedback_network(blocks(cf=cf))


def test_second_reset_switch_that_does_not_close_fails():
    with pytest.raises(model_bench.BenchError, match="conduct no better"):
        model_bench.feedback_network(blocks(ron=(130e3, 130e3, 130e3)))


@pytest.mark.parametrize("ron", [(130e3, 36e3, 40e3), (130e3, 40e3, 36e3)])
def test_reset_switches_that_differ_between_gains_4_and_2_fail(ron):
    with pytest.raises(model_bench.BenchError, match="at gain 4"):
        model_bench.feedback_network(blocks(ron=ron))
