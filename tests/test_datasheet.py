import hashlib
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def signed_off(root, name="preamp", verdict="PASS", rows="", runs=None, config=None):
    """A sign-off folder of one configuration under root/build/signoff, with its inputs hashed."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / f"{name}.toml").write_text(config or (
        '[[spec]]\nname = "read_settle"\nfigure = "read.settle_us"\nmax = 2.0\n'
        '[[corner]]\nname = "tt"\nvdd = 1.8\n'))
    source = root / "benches" / "read.sp"
    source.parent.mkdir(exist_ok=True)
    source.write_text("* Read bench\n")
    folder = root / "build" / "signoff" / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + rows)
    for (bench, corner), text in (runs or {}).items():
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "run.log").write_text(text)
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "inputs": {"benches/read.sp": digest}}))
    return root / "build" / "signoff"


# figures as the tables write them

@pytest.mark.parametrize("value, text", [(0.79685, "0.797"), (17.088, "17.1"), (1234.5, "1234"), (-2.5285, "-2.53"),
                                         (0.000123456, "0.000123"), (0, "0"), (358.0, "358"),
                                         (0.99999, "1.00"), (-9.9996, "-10.0"), (999.7, "1000")])
def test_number_keeps_three_digits(value, text):
    assert datasheet.number(value) == text


def test_number_refuses_nan():
    with pytest.raises(DatasheetError):
        datasheet.number(float("nan"))


def test_limit_text_marks_own_and_stretch_rows():
    assert datasheet.limit_text({"min": 0.784, "max": 0.816, "own": False}) == "0.784 to 0.816"
    assert datasheet.limit_text({"max": 50.0, "own": True}) == "50 or less (own)"
    assert datasheet.limit_text({"min": 60, "own": False, "corners": ["tt"]}) == "60 or more at tt"
    assert datasheet.limit_text({"max": 0.001, "own": False, "stretch": True, "statistic": "sigma/mean",
                                 "samples": 30}) == "0.001 or less, sigma/mean of 30 samples (stretch)"


# what the benches printed

def test_printed_figures_are_read_and_ambiguous_ones_dropped(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "datasheet_run.log").read_text())
    printed = datasheet.read_printed(tmp_path)
    assert printed["noise_uvrms"] == pytest.approx(17.088306206)
    assert printed["v(ibias)"] == pytest.approx(0.67279522569)
    assert printed["into_max"] == pytest.approx(9.727618e-06)
    assert "twice" not in printed
    assert not any(" " in name for name in printed)


def test_a_run_folder_without_a_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no run log"):
        datasheet.read_printed(tmp_path)


def test_report_takes_rows_first_then_printed_figures(tmp_path):
    runs = signed_off(tmp_path, rows="read_settle,tt,0.56,us,layout\nread_settle,\"slow, sigma of 30 samples\",0.6,us,layout\n",
                      runs={("read", "tt"): "settle_us = 9.9\npedestal_mv = 22.7\n"})
    report = datasheet.Report(tmp_path, runs, "preamp")
    assert report.figure("read.settle_us", "tt") == 0.56
    assert report.figure("read.settle_us", "slow") == 0.6
    assert report.figure("read.pedestal_mv", "tt") == 22.7
    assert report.limit("read.settle_us") == "2 or less (own)"
    with pytest.raises(DatasheetError, match="no step_v"):
        report.figure("read.step_v", "tt")


def test_a_failed_sign_off_is_refused(tmp_path):
    runs = signed_off(tmp_path, verdict="FAIL")
    with pytest.raises(DatasheetError, match="FAIL"):
        datasheet.Report(tmp_path, runs, "preamp")


def test_a_stale_sign_off_is_refused(tmp_path):
    runs = signed_off(tmp_path)
    (tmp_path / "benches" / "read.sp").write_text("* Read bench, changed\n")
    with pytest.raises(DatasheetError, match="stale"):
        datasheet.Report(tmp_path, runs, "preamp")


def test_a_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.Report(tmp_path, tmp_path, "preamp")
    runs = signed_off(tmp_path)
    (runs / "preamp" / "report.json").write_text("{ not json")
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.Report(tmp_path, runs, "preamp")


def test_garbled_values_fail(tmp_path):
    runs = signed_off(tmp_path, rows="read_settle,tt,fast,us,layout\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.Report(tmp_path, runs, "preamp")


def test_included_limits_are_the_specification_and_the_rest_own(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.n"\nmax = 40.0\n'
                                                        '[[corner]]\nname = "tt"\nvdd = 1.8\n')
    (tmp_path / "signoff" / "x.toml").write_text('include = "signoff/x.limits.toml"\n'
                                                 '[[spec]]\nname = "peak"\nfigure = "wake.p"\nmax = 50.0\n')
    config = datasheet.read_config(tmp_path / "signoff" / "x.toml")
    assert [(spec["name"], spec["own"]) for spec in config["spec"]] == [("noise", False), ("peak", True)]
    assert config["corner"][0]["vdd"] == 1.8


# the macro's LEF

def test_lef_gives_size_pins_and_edges():
    lef = datasheet.read_lef(CASES / "datasheet_macro.lef")
    assert (lef["width"], lef["height"]) == (64.0, 280.0)
    assert lef["pins"]["vout"]["direction"] == "OUTPUT"
    assert len(lef["pins"]["vss"]["rects"]) == 2
    assert datasheet.edge_of(lef["pins"]["vin"]["rects"][0], lef) == ("met3, top edge", pytest.approx(2.0))
    assert datasheet.edge_of(lef["pins"]["vout"]["rects"][0], lef) == ("met3, bottom edge", pytest.approx(0.8))
    place, width = datasheet.edge_of(lef["pins"]["vss"]["rects"][1], lef)
    assert place == "met5 rail across the width, top" and width == pytest.approx(3.0)
    assert datasheet.edge_of(lef["pins"]["vref"]["rects"][0], lef)[0] == "met2 rail across the width, bottom"


def test_a_garbled_or_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot be read"):
        datasheet.read_lef(CASES / "datasheet_macro_garbled.lef")
    with pytest.raises(DatasheetError, match="does not exist"):
        datasheet.read_lef(tmp_path / "none.lef")


def test_sheet_resistance_comes_from_the_tech_lef(tmp_path):
    sheet = datasheet.read_sheet_resistance(CASES / "datasheet_tech.lef")
    assert sheet == {"met2": 0.125, "met3": 0.047, "met5": 0.0285}
    (tmp_path / "t.lef").write_text("LAYER met3\n  RESISTANCE RPERSQ 0.047 ;\nEND met3\n")
    with pytest.raises(DatasheetError, match="met2 and met5"):
        datasheet.read_sheet_resistance(tmp_path / "t.lef")


# what the chip supplies

class Fixed:
    """A report whose figures are given per corner."""

    def __init__(self, figures, config=None):
        self.figures = figures
        self.config = config or {"spec": [{"name": "noise", "figure": "noise.noise_uvrms", "max": 40.0, "own": False}],
                                 "corner": [{"name": "tt", "vdd": 1.8, "params": {"vddd": 1.8, "vref": 0.45}},
                                            {"name": "slow", "vdd": 1.62, "params": {"vddd": 1.62, "vref": 0.45}},
                                            {"name": "fast", "vdd": 1.98, "params": {"vddd": 1.98, "vref": 0.45}}]}

    def figure(self, key, corner):
        value = self.figures[key]
        return value[corner] if isinstance(value, dict) else value


def supply_rows(figures):
    reports = {"preamp": Fixed(figures), "colpreamp": Fixed(figures)}
    lef = datasheet.read_lef(CASES / "datasheet_macro.lef")
    text = datasheet.supply(reports, lef, datasheet.read_sheet_resistance(CASES / "datasheet_tech.lef"))
    return {line.split(" | ")[0].strip("| "): line.split(" | ")[1:] for line in text.splitlines()[2:]}


FIGURES = {
    "active.analog_ua": 358.0, "active.digital_ua": 2.0, "sleep.sleep_na": {"tt": 0.2, "slow": 0.1, "fast": 7.4},
    "noise.v(ibias)": {"tt": 0.68, "slow": 0.42, "fast": 0.95},
    "wake.vref_peak_ua": {"tt": 25.0, "slow": 20.0, "fast": 30.0}, "wake.vref_charge_pc": 3.0,
    "chain.vref_peak_ua": 19.0, "chain.vref_charge_pc": 1.0,
    "chain.release_vref_peak_ua": {"tt": 5.0, "slow": 6.0, "fast": 4.0}, "chain.release_vref_charge_pc": 0.5,
    "feed.vref_gain": 9.0, "feed.gain": 8.0, "feed.ibias_input_kohm": 10.0,
    "noise.noise_uvrms": {"tt": 17.0, "slow": 15.0, "fast": 24.0},
    "pins.en_ff": {"tt": 20.0, "slow": 22.0, "fast": 18.0}, "pins.rst_ff": 30.0, "pins.clamp_ff": 5.0,
}


def test_supply_scales_a_column_to_its_arrays_at_the_worst_corner():
    rows = supply_rows(FIGURES)
    assert rows["`vref` peak current at wake-up, a column"][:3] == ["20.0", "25.0", "30.0"]
    assert rows["`vref` peak current at wake-up, 640 columns"][:3] == ["12.8", "16.0", "19.2"]
    assert rows["`vref` charge at wake-up, 256 columns"][2] == "0.768"
    assert rows["`vref` peak current at a row reset's release, a column"][2] == "6.00"
    assert rows["`en` load of 640 columns"][1:3] == ["12.8", "14.1"]
    assert rows["`vdda`, analog supply"][:3] == ["1.62", "1.80", "1.98"]


def test_supply_picks_the_worst_corner_in_either_order():
    swapped = dict(FIGURES, **{"wake.vref_peak_ua": {"tt": 25.0, "slow": 30.0, "fast": 20.0}})
    assert supply_rows(swapped)["`vref` peak current at wake-up, a column"][2] == "30.0"
    assert supply_rows(FIGURES)["`vref` peak current at wake-up, a column"][2] == "30.0"


def test_supply_noise_allowances():
    rows = supply_rows(FIGURES)
    # a tenth of 40 uV, referred back through a vref gain of 9 against a signal gain of 8
    assert float(rows["`vref` noise, 1 kHz to 1 MHz, common to the row"][2]) == pytest.approx(0.1 * 40 * 8 / 9, rel=5e-3)
    headroom = math.sqrt(40 ** 2 - 24 ** 2)
    assert float(rows["`ibias` sink noise at the input, added to the channel's, 1 kHz to 1 MHz"][2]) == pytest.approx(headroom, rel=5e-3)
    density = headroom * 1e-6 / 10e3 / math.sqrt(1e6 - 1e3) * 1e12
    assert float(rows["`ibias` sink current noise density, white over that band"][2]) == pytest.approx(density, rel=1e-2)


def test_supply_refuses_a_channel_over_its_noise_limit():
    with pytest.raises(DatasheetError, match="no share"):
        supply_rows(dict(FIGURES, **{"noise.noise_uvrms": 41.0}))


def test_strap_resistance_from_the_sheet_and_the_geometry():
    rows = supply_rows(FIGURES)
    assert float(rows["`vdda` met5 strap, 4.40 um, across a column"][1]) == pytest.approx(0.0285 * 64 / 4.4, rel=5e-3)
    assert float(rows["`vref` met2 strap, 2.00 um, across a column"][1]) == pytest.approx(0.125 * 64 / 2.0, rel=5e-3)
    # two vss straps in parallel, 0.570 and 0.608 Ohm
    column = 1 / (1 / (0.0285 * 64 / 3.2) + 1 / (0.0285 * 64 / 3.0))
    drop = column * 358e-6 * 640 ** 2 / 8 * 1e3
    assert float(rows["`vss` drop at the middle of 640 columns fed at both ends, awake at tt"][1]) == pytest.approx(drop, rel=5e-3)


# the document

def test_rewrite_replaces_each_marked_table():
    text = (CASES / "datasheet_document.md").read_text()
    out = datasheet.rewrite(text, {"first": "| new |\n|---|", "second": "| b |\n|---|"})
    assert "| old |" not in out and "| new |" in out and "| b |" in out
    assert out.count(datasheet.END) == 2 and "Prose between." in out
    assert datasheet.rewrite(out, {"first": "| new |\n|---|", "second": "| b |\n|---|"}) == out


def test_rewrite_refuses_unknown_missing_or_open_tables():
    text = (CASES / "datasheet_document.md").read_text()
    with pytest.raises(DatasheetError, match="not known"):
        datasheet.rewrite(text, {"first": "x"})
    with pytest.raises(DatasheetError, match="no place"):
        datasheet.rewrite(text, {"first": "x", "second": "y", "third": "z"})
    with pytest.raises(DatasheetError, match="no end mark"):
        datasheet.rewrite(text.replace(datasheet.END + "\n\nProse between.", "Prose between."), {"first": "x", "second": "y"})


def test_pin_resistance_read(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("* vdda: pin metal4\nvdda_pin_ohm = 1.83\n* vss\nvss_pin_ohm = 0.301\nvref_pin_ohm = 18.1\n")
    assert datasheet.read_pin_resistance(path) == {"vdda": 1.83, "vss": 0.301, "vref": 18.1}


@pytest.mark.parametrize("text", [
    "vdda_pin_ohm = 1.83\nvss_pin_ohm = 0.301\n",
    "vdda_pin_ohm = 1.83\nvss_pin_ohm = 0.301\nvref_pin_ohm = 18.1\nvdda_pin_ohm = 2.0\n",
    "vdda_pin_ohm = 1.83\nvss_pin_ohm = lots\nvref_pin_ohm = 18.1\n",
    "vdda_pin_ohm = 1.83\nvss_pin_ohm = 0\nvref_pin_ohm = 18.1\n",
    "vdda_pin_ohm = 1.83\nvss_pin_ohm = 0.301\nvref_pin_ohm = 18.1\nError: extraction failed\n",
])
def test_pin_resistance_refuses(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pin_resistance(path)


def test_pin_resistance_missing(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pin_resistance(tmp_path / "none.txt")


def test_limit_joins_the_rows_of_one_figure():
    report = datasheet.Report.__new__(datasheet.Report)
    report.config = {"spec": [
        {"name": "read_settle", "figure": "read.settle_us", "max": 2.0, "own": False},
        {"name": "read_settle_margin", "figure": "read.settle_us", "max": 1.5, "own": True},
        {"name": "chain_step", "figure": "chain.step_v", "min": 0.784, "max": 0.816, "own": False,
         "corners": ["tt"]},
        {"name": "chain_step_all", "figure": "chain.step_v", "min": 0.784, "max": 0.816, "own": False},
    ]}
    assert report.limit("read.settle_us") == "2 or less; 1.5 or less (own)"
    assert report.limit("chain.step_v") == "0.784 to 0.816"


MODE_CONFIG = (
    '[[spec]]\nname = "read_step"\nfigure = "read.step_v"\nmin = 0.784\nmax = 0.816\n'
    '[[spec]]\nname = "mode_read_step"\nfigure = "read.step_v"\nmin = 0.78\nmax = 0.82\nat = {gmode = [4, 2]}\n'
    '[[spec]]\nname = "reset_residue"\nfigure = "residue.residue_mv"\nmax = 0.8\nat = {gmode = [8, 4, 2]}\n'
    '[[corner]]\nname = "tt"\nvdd = 1.8\n')


def mode_report(tmp_path):
    rows = ("read_step,tt,0.791,V,layout\nmode_read_step,tt gmode=4,0.802,V,layout\n"
            "mode_read_step,tt gmode=2,0.797,V,layout\nreset_residue,tt gmode=8,0.02,mV,layout\n"
            "reset_residue,tt gmode=4,0.003,mV,layout\n")
    runs = signed_off(tmp_path, rows=rows, config=MODE_CONFIG,
                      runs={("read", "tt"): "pedestal_mv = 16\n", ("read", "tt_gmode_2"): "pedestal_mv = 4\n"})
    return datasheet.Report(tmp_path, runs, "preamp")


def test_mode_figures_come_from_each_modes_rows_and_runs(tmp_path):
    report = mode_report(tmp_path)
    assert report.mode_figure("read.step_v", "tt", 8) == 0.791
    assert report.mode_figure("read.step_v", "tt", 4) == 0.802
    assert report.mode_figure("read.step_v", "tt", 2) == 0.797
    # gain 8 of a row that lists every mode, and printed figures of the plain and the mode's run
    assert report.mode_figure("residue.residue_mv", "tt", 8) == 0.02
    assert report.mode_figure("read.pedestal_mv", "tt", 8) == 16
    assert report.mode_figure("read.pedestal_mv", "tt", 2) == 4
    with pytest.raises(DatasheetError, match="gain 2"):
        report.mode_figure("residue.residue_mv", "tt", 2)
    with pytest.raises(DatasheetError, match="gain 4"):
        report.mode_figure("read.pedestal_mv", "tt", 4)


def test_mode_limits_follow_the_rows_of_each_mode(tmp_path):
    report = mode_report(tmp_path)
    assert report.mode_limit("read.step_v", 8) == "0.784 to 0.816 (own)"
    assert report.mode_limit("read.step_v", 4) == "0.78 to 0.82 (own)"
    assert report.mode_limit("residue.residue_mv", 2) == "0.8 or less (own)"
    assert report.mode_limit("read.pedestal_mv", 2) == ""


@pytest.mark.parametrize("modes", [3, [4, 3], "2"])
def test_a_row_in_an_unknown_mode_fails(modes):
    with pytest.raises(DatasheetError, match="gmode"):
        datasheet.modes_of({"name": "odd", "at": {"gmode": modes}})


class ModeFigures:
    """Stands in for a report whose pedestal and range depend on the mode alone."""

    def __init__(self, pedestal, fall):
        self.pedestal, self.fall = pedestal, fall

    def mode_figure(self, key, corner, mode):
        return self.pedestal[mode] if key == "read.pedestal_mv" else self.fall[mode]


def test_mode_ranges_refer_the_pedestal_by_each_modes_gain():
    table = datasheet.ranges_by_mode({"preamp": ModeFigures({8: 16.0, 4: 12.0, 2: 2.0}, {8: 130, 4: 280, 2: 560})})
    lines = table.splitlines()
    assert lines[2] == "| 8 | 130 | 130 | 130 | 2.00 | 2.00 | 2.00 |"
    assert lines[3] == "| 4 | 280 | 280 | 280 | 3.00 | 3.00 | 3.00 |"
    assert lines[4] == "| 2 | 560 | 560 | 560 | 1.00 | 1.00 | 1.00 |"


def test_a_residue_at_the_numerical_floor_is_written_as_under_it():
    assert datasheet.floored("residue.residue_mv", 6.79e-9) == "under 0.001"
    assert datasheet.floored("residue.residue_mv", 0.00342) == "0.00342"
    assert datasheet.floored("read.step_v", 6.79e-9) == "0.00000000679"
