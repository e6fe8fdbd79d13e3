"""Copies with another Miller capacitor, and the checks and table of sweeps/miller.py."""

import csv
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sweeps" / "miller.py"

spec = importlib.util.spec_from_file_location("sweeps_miller", SCRIPT)
miller = importlib.util.module_from_spec(spec)
spec.loader.exec_module(miller)


def without_miller(text):
    lines = text.splitlines()
    kept = []
    for group in miller.statements(lines):
        if not lines[group[0]].lower().startswith("xcomp"):
            kept.extend(lines[index] for index in group)
    return kept


# capacitance

def test_known_capacitance():
    # 50 um square: 2.00 fF/um2 * 2500 um2 + 0.19 fF/um * 200 um
    assert miller.mim_pf(50.0) == pytest.approx(5.038, abs=1e-9)
    assert miller.mim_side(5.038) == pytest.approx(50.0)


def test_product_side_is_three_pf():
    assert miller.mim_side(3.0) == pytest.approx(38.54)
    assert miller.mim_pf(38.6) == pytest.approx(3.0093, abs=1e-4)


@pytest.mark.parametrize("cc_pf", [3, 4, 5, 6, 7, 7.8, 8, 10])
def test_side_gives_value_back(cc_pf):
    side = miller.mim_side(cc_pf)
    assert round(side / miller.GRID_UM, 6) == round(side / miller.GRID_UM)
    assert miller.mim_pf(side) == pytest.approx(cc_pf, abs=1e-3)


def test_side_grows_as_root():
    assert miller.mim_side(12.0) / miller.mim_side(3.0) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("cc_pf", [0.0, -3.0])
def test_side_of_nothing_fails(cc_pf):
    with pytest.raises(miller.MillerError, match="positive"):
        miller.mim_side(cc_pf)


def test_point_names():
    assert [miller.point_name(value) for value in (3, 7.8, 10.0)] == ["c3", "c7p8", "c10"]


# copies

def test_continued_line_replaced():
    text = (CASES / "miller_opamp_continued.spice").read_text()
    edited = miller.replace_miller(text, 62.26)
    assert "xcomp cz out sky130_fd_pr__cap_mim_m3_1 w=62.26 l=62.26\n" in edited
    assert "38.6" not in edited
    assert without_miller(edited) == without_miller(text)
    assert "+ ad=5.8 as=8.7 pd=41.16 ps=61.74" in edited


def test_stacked_pair_becomes_one():
    text = (CASES / "miller_opamp_stacked.spice").read_text()
    edited = miller.replace_miller(text, 54.585)
    found = [line for line in edited.splitlines() if line.startswith("xcomp")]
    assert found == ["xcomp cz out sky130_fd_pr__cap_mim_m3_1 w=54.585 l=54.585"]
    assert "cap_mim_m3_2" not in edited
    assert without_miller(edited) == without_miller(text)
    # the single capacitor stands where the first of the pair stood
    lines = edited.splitlines()
    assert lines.index(found[0]) < lines.index(next(line for line in lines if line.startswith("xnull")))


def test_other_nets_fail():
    with pytest.raises(miller.MillerError, match="joins x1 and out"):
        miller.replace_miller((CASES / "miller_opamp_split.spice").read_text(), 50.0)


def test_no_miller_capacitor_fails():
    with pytest.raises(miller.MillerError, match="no instance"):
        miller.replace_miller((CASES / "miller_opamp_none.spice").read_text(), 50.0)


def test_copy_of_circuits(tmp_path):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    shutil.copy(CASES / "miller_opamp_stacked.spice", circuits / "preamp_opamp.spice")
    shutil.copy(CASES / "miller_opamp_none.spice", circuits / "preamp_core.spice")
    output = tmp_path / "c7p8" / "circuits"
    assert miller.main(["copy", str(circuits), str(output), "7.8"]) == 0
    assert "w=62.26 l=62.26" in (output / "preamp_opamp.spice").read_text()
    assert (output / "preamp_core.spice").read_text() == (circuits / "preamp_core.spice").read_text()
    assert "w=44" in (circuits / "preamp_opamp.spice").read_text()


def test_copy_without_opamp_fails(tmp_path):
    (tmp_path / "circuits").mkdir()
    assert miller.main(["copy", str(tmp_path / "circuits"), str(tmp_path / "out"), "5"]) == 1
    assert not (tmp_path / "out").exists()


# decks of a run

def test_deck_with_the_copy():
    assert miller.check_deck(CASES / "miller_run.sp", 62.26, kit_root="/nokit") == 1


def test_deck_with_another_side_fails():
    with pytest.raises(miller.MillerError, match="not the copy's"):
        miller.check_deck(CASES / "miller_run.sp", 63.055, kit_root="/nokit")


def test_deck_with_the_product_fails():
    with pytest.raises(miller.MillerError, match="w=38.6"):
        miller.check_deck(CASES / "miller_run_product.sp", 62.26, kit_root="/nokit")


def test_deck_without_capacitor_fails():
    with pytest.raises(miller.MillerError, match="no Miller capacitor"):
        miller.check_deck(CASES / "miller_run_bare.sp", 62.26, kit_root="/nokit")


def test_deck_with_missing_include_fails():
    with pytest.raises(miller.MillerError, match="miller_no_such_cells.spice"):
        miller.check_deck(CASES / "miller_run_no_cells.sp", 62.26, kit_root="/nokit")


# figures

def test_reads_figures():
    figures = miller.read_figures(CASES / "miller_signoff.log")
    assert figures["read.settle_us"] == "0.71088"
    assert figures["noise.noise_wide_uvrms"] == "35.592"
    assert figures["noise.noise_uvrms"] == "19.459"
    assert figures["loop.pm_deg"] == "94.595"
    assert figures["loop.pm_reset_deg"] == "55.574"
    assert figures["wake.vref_charge_pc"] == "3.9923"


@pytest.mark.parametrize("case, message", [
    ("miller_signoff_missing.log", "no figures of wake"),
    ("miller_signoff_failed.log", "unreadable figure|not measured"),
    ("no_such_signoff.log", "No such file"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(miller.MillerError, match=message):
        miller.read_figures(CASES / case)


def test_bench_printed_twice_fails(tmp_path):
    log = tmp_path / "signoff.log"
    text = (CASES / "miller_signoff.log").read_text()
    log.write_text(text + text.splitlines()[0] + "\n")
    with pytest.raises(miller.MillerError, match="read printed twice"):
        miller.read_figures(log)


def make_point(folder, log, deck="miller_run.sp"):
    for bench in miller.BENCHES:
        run = folder / "signoff" / "spec" / bench / "fast"
        run.mkdir(parents=True)
        shutil.copy(CASES / deck, run / "run.sp")
        shutil.copy(CASES / "miller_cells.spice", run / "miller_cells.spice")
    shutil.copy(CASES / log, folder / "signoff.log")


@pytest.fixture
def no_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")


def test_point_row(tmp_path, no_kit):
    make_point(tmp_path, "miller_signoff.log")
    row = miller.point_row(tmp_path, 7.8)
    assert row == {"cc_pf": 7.8, "side_um": 62.26, "noise_wide_uvrms": 35.592, "noise_uvrms": 19.459,
                   "settle_us": 0.71088, "pm_deg": 94.595, "pm_reset_deg": 55.574, "vref_charge_pc": 3.9923}


@pytest.mark.parametrize("log, message", [
    ("miller_signoff_garbled.log", "settle_us is not a number"),
    ("miller_signoff_nan.log", "pm_reset_deg is not finite"),
])
def test_point_with_bad_value_fails(tmp_path, no_kit, log, message):
    make_point(tmp_path, log)
    with pytest.raises(miller.MillerError, match=message):
        miller.point_row(tmp_path, 7.8)


def test_point_on_the_product_fails(tmp_path, no_kit):
    make_point(tmp_path, "miller_signoff.log", deck="miller_run_product.sp")
    with pytest.raises(miller.MillerError, match="not the copy's"):
        miller.point_row(tmp_path, 7.8)


@pytest.mark.parametrize("order", [[7.8, 3], [3, 7.8]])
def test_collect_in_order_of_capacitance(tmp_path, no_kit, order):
    # both points read the same log, so only the drawn value and side tell them apart
    make_point(tmp_path / "c7p8", "miller_signoff.log")
    make_point(tmp_path / "c3", "miller_signoff.log")
    for run in (tmp_path / "c3").glob("signoff/spec/*/fast/miller_cells.spice"):
        run.write_text(run.read_text().replace("62.26", "38.54"))
    output = tmp_path / "miller.csv"
    rows = miller.collect(output, tmp_path, order)
    assert [row["cc_pf"] for row in rows] == [3, 7.8]
    with open(output, newline="") as handle:
        table = list(csv.DictReader(handle))
    assert [row["side_um"] for row in table] == ["38.54", "62.26"]
    assert table[1]["noise_wide_uvrms"] == "35.592"
    assert tuple(table[0]) == miller.COLUMNS


def test_collect_with_a_bad_point_writes_nothing(tmp_path, no_kit):
    make_point(tmp_path / "c7p8", "miller_signoff.log")
    make_point(tmp_path / "c8", "miller_signoff_missing.log")
    for run in (tmp_path / "c8").glob("signoff/spec/*/fast/miller_cells.spice"):
        run.write_text(run.read_text().replace("62.26", "63.055"))
    output = tmp_path / "miller.csv"
    result = subprocess.run([sys.executable, str(SCRIPT), "collect", str(output), str(tmp_path), "7.8", "8"],
                            capture_output=True, text=True, env={"PDK_ROOT": "/nokit", "PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "no figures of wake" in result.stderr
    assert not output.exists()
