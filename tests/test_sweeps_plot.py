"""CSV reading and pair choice of sweeps/plot.py."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "sweeps" / "plot.py"

spec = importlib.util.spec_from_file_location("sweeps_plot", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def small_rows():
    return plot.read_table(CASES / "sweeps_sizing_small.csv", plot.SIZING_COLUMNS)


def test_reads_numbers():
    rows = small_rows()
    assert len(rows) == 12
    assert rows[0]["corner"] == "tt"
    assert rows[0]["w_um"] == 300.0
    assert rows[5]["vsd_tail_v"] == pytest.approx(0.157)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_chooses_worst_corner_minimum(order):
    # 1500/0.18 is lowest at tt only, 2200/0.25 at slow only, 600/0.5 fails the slow
    # tail and 3200/0.18 exceeds 2 pF, so only 600/0.35 is the true minimum.
    rows = small_rows()
    if order == "reversed":
        rows = rows[::-1]
    chosen = plot.choose_pair(rows, min_tail=0.15)
    assert (chosen["tt"]["w_um"], chosen["tt"]["l_um"]) == (600.0, 0.35)
    assert chosen["tt"]["total_uv"] == pytest.approx(15.90)
    assert chosen["slow"]["total_uv"] == pytest.approx(14.30)


def test_no_feasible_size():
    with pytest.raises(plot.TableError, match="no pair size"):
        plot.choose_pair(small_rows(), min_tail=0.5)


def test_garbled_table_fails():
    with pytest.raises(plot.TableError, match="amp_uv is not a number"):
        plot.read_table(CASES / "sweeps_sizing_garbled.csv", plot.SIZING_COLUMNS)


def test_short_row_fails(tmp_path):
    table = tmp_path / "short.csv"
    lines = (CASES / "sweeps_sizing_small.csv").read_text().splitlines()
    table.write_text("\n".join(lines[:3] + [lines[3].rsplit(",", 2)[0]]) + "\n")
    with pytest.raises(plot.TableError, match="fields"):
        plot.read_table(table, plot.SIZING_COLUMNS)


def test_missing_column_fails(tmp_path):
    table = tmp_path / "narrow.csv"
    table.write_text("corner,w_um,l_um\ntt,600,0.35\n")
    with pytest.raises(plot.TableError, match="missing columns"):
        plot.read_table(table, plot.SIZING_COLUMNS)


def test_sizing_plot_written(tmp_path):
    output = tmp_path / "sizing.png"
    assert plot.main(["sizing", str(output), str(CASES / "sweeps_sizing_small.csv")]) == 0
    assert 0 < output.stat().st_size < 100_000


@pytest.mark.parametrize("table", ["sweeps_sizing_garbled.csv", "no_such_table.csv"])
def test_command_exits_nonzero(tmp_path, table):
    result = subprocess.run([sys.executable, str(SCRIPT), "sizing", str(tmp_path / "out.png"), str(CASES / table)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot.py:" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_miller_points_in_order():
    rows = plot.miller_points(CASES / "sweeps_miller.csv")
    assert [row["cc_pf"] for row in rows] == [3, 4, 5, 6, 7, 7.8, 8, 10]
    assert rows[5]["noise_wide_uvrms"] == pytest.approx(35.592)
    assert rows[5]["pm_reset_deg"] == pytest.approx(55.574)
    assert rows[0]["vref_charge_pc"] == pytest.approx(2.9603)
    assert rows[-1]["settle_us"] == pytest.approx(0.8355)


def test_miller_garbled_table_fails():
    with pytest.raises(plot.TableError, match="noise_wide_uvrms is not a number"):
        plot.miller_points(CASES / "sweeps_miller_garbled.csv")


def test_miller_repeated_point_fails(tmp_path):
    table = tmp_path / "twice.csv"
    lines = (CASES / "sweeps_miller.csv").read_text().splitlines()
    table.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(plot.TableError, match="appears twice"):
        plot.miller_points(table)


def test_miller_single_point_fails(tmp_path):
    table = tmp_path / "one.csv"
    table.write_text("\n".join((CASES / "sweeps_miller.csv").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(plot.TableError, match="fewer than two"):
        plot.miller_points(table)


def test_miller_plot_written(tmp_path):
    output = tmp_path / "miller.png"
    assert plot.main(["miller", str(output), str(CASES / "sweeps_miller.csv")]) == 0
    assert 0 < output.stat().st_size < 100_000


@pytest.mark.parametrize("table", ["sweeps_miller_garbled.csv", "sweeps_sizing_small.csv", "no_such_table.csv"])
def test_miller_command_exits_nonzero(tmp_path, table):
    result = subprocess.run([sys.executable, str(SCRIPT), "miller", str(tmp_path / "out.png"), str(CASES / table)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot.py:" in result.stderr
    assert not (tmp_path / "out.png").exists()
