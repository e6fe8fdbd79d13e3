import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
import row_drop  # noqa: E402
from datasheet import DatasheetError  # noqa: E402
from row_drop import Net, RowDropError  # noqa: E402

COLUMNS = 640


def macro(path=CASES / "row_drop_macro.lef"):
    return datasheet.read_lef(path)


def tech():
    return row_drop.read_tech(CASES / "row_drop_tech.lef")


def edited(tmp_path, *replacements):
    text = (CASES / "row_drop_macro.lef").read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "macro.lef"
    path.write_text(text)
    return datasheet.read_lef(path)


def drop(net, folder, spacing=1, columns=COLUMNS):
    return row_drop.largest([net], columns, row_drop.feeds_every(columns, spacing), folder, "row")[net.name]


# the kit's layers

def test_tech_gives_sheets_and_cuts_in_order():
    layers = tech()
    assert [layer["name"] for layer in layers] == ["met1", "via", "met2", "via2", "met3", "via3", "met4", "via4",
                                                   "met5"]
    via4 = layers[7]
    assert (via4["width"], via4["spacing"], via4["enclosure"], via4["resistance"]) == (0.8, 0.8, 0.31, 0.38)
    assert layers[5]["enclosure"] == 0.09
    assert [cut["name"] for cut in row_drop.cuts_between(layers, "met4", "met2")] == ["via2", "via3"]


def test_cut_count_fills_the_overlap():
    via4 = tech()[7]
    # (2 - 0.62 + 0.8) / 1.6 gives 1 across, (4.4 - 0.62 + 0.8) / 1.6 gives 2 along
    assert row_drop.cut_count(via4, 2.0, 4.4) == 2
    assert row_drop.cut_count(via4, 4.4, 4.4) == 4
    assert row_drop.cut_count(via4, 0.5, 0.5) == 1


def test_a_missing_tech_lef_or_layer_fails(tmp_path):
    with pytest.raises(RowDropError, match="does not exist"):
        row_drop.read_tech(tmp_path / "none.lef")
    with pytest.raises(RowDropError, match="no routing layer met4"):
        row_drop.column_net(macro(), row_drop.read_tech(CASES / "datasheet_tech.lef"), "vdda", 1e-4)


# one column from the LEF

def test_straps_and_stubs_from_the_lef():
    layers = tech()
    vdda = row_drop.column_net(macro(), layers, "vdda", 358e-6)
    assert vdda.segment == pytest.approx(0.0285 * 32 / 4.4)
    (stub,) = vdda.stubs
    assert (stub.layer, stub.width, stub.length) == ("met4", 2.0, 9.8)
    assert stub.metal == pytest.approx(0.047 * 9.8 / 2.0)
    assert stub.vias == pytest.approx(0.38 / 2) and stub.cuts == [("via4", 2)]
    assert vdda.stub == pytest.approx(0.047 * 9.8 / 2.0 + 0.19)
    assert not vdda.returns
    vss = row_drop.column_net(macro(), layers, "vss", 358e-6)
    assert vss.segment == pytest.approx(0.0285 * 32 / 3.2) and vss.returns
    vref = row_drop.column_net(macro(), layers, "vref", 30e-6)
    assert vref.segment == pytest.approx(0.125 * 32 / 2.0)
    # 2 by 5 cuts of via2 and of via3 in the 1 by 2 um overlap
    assert vref.stubs[0].cuts == [("via2", 10), ("via3", 10)]
    assert vref.stub == pytest.approx(0.047 * 2.6 + 2 * 3.41 / 10)


def test_the_top_straps_are_left_out(tmp_path):
    lef = edited(tmp_path, ("RECT 0.000 497.000 32.000 500.000", "RECT 0.000 490.000 32.000 500.000"))
    assert row_drop.column_net(lef, tech(), "vdda", 1e-4).segment == pytest.approx(0.0285 * 32 / 4.4)


def test_two_stubs_of_a_net_feed_in_parallel(tmp_path):
    lef = edited(tmp_path, ("        RECT 10.000 0.000 12.000 9.800 ;",
                            "        RECT 10.000 0.000 12.000 9.800 ;\n        RECT 24.000 0.000 26.000 9.800 ;"))
    net = row_drop.column_net(lef, tech(), "vdda", 1e-4)
    assert len(net.stubs) == 2
    assert net.stub == pytest.approx((0.047 * 9.8 / 2.0 + 0.19) / 2)


def test_a_stub_cut_into_stacked_rectangles_is_one_stub(tmp_path):
    lef = edited(tmp_path, ("        RECT 10.000 0.000 12.000 9.800 ;",
                            "        RECT 10.000 5.400 12.000 9.800 ;\n        RECT 10.000 0.000 12.000 5.400 ;"))
    net = row_drop.column_net(lef, tech(), "vdda", 1e-4)
    assert [(stub.length, stub.cuts) for stub in net.stubs] == [(pytest.approx(9.8), [("via4", 2)])]


def test_a_lef_without_a_stub_fails_naming_the_pin(tmp_path):
    with pytest.raises(RowDropError, match="vdda has no bottom stub"):
        row_drop.column_net(macro(CASES / "datasheet_macro.lef"), tech(), "vdda", 1e-4)
    lef = edited(tmp_path, ("        RECT 14.000 0.000 16.000 3.800 ;\n", ""))
    row_drop.column_net(lef, tech(), "vdda", 1e-4)
    with pytest.raises(RowDropError, match="vss has no bottom stub"):
        row_drop.column_net(lef, tech(), "vss", 1e-4)


def test_a_stub_short_of_its_strap_fails(tmp_path):
    lef = edited(tmp_path, ("RECT 14.000 0.000 16.000 3.800", "RECT 14.000 0.000 16.000 0.500"))
    with pytest.raises(RowDropError, match="vss's met4 stub at x 14 to 16 reaches no strap"):
        row_drop.column_net(lef, tech(), "vss", 1e-4)


def test_a_garbled_rectangle_fails():
    with pytest.raises(DatasheetError, match="vref has a rectangle that cannot be read"):
        macro(CASES / "row_drop_macro_garbled.lef")


@pytest.mark.parametrize("current", [0.0, -1e-4, float("nan")])
def test_a_current_that_is_not_positive_fails(current):
    with pytest.raises(RowDropError, match="must be positive"):
        row_drop.column_net(macro(), tech(), "vdda", current)


# known answers of the ladder

def test_feeds_every_k_columns_and_the_last():
    assert row_drop.feeds_every(10, 4) == [0, 4, 8, 9]
    assert row_drop.feeds_every(10, 3) == [0, 3, 6, 9]
    assert row_drop.feeds_every(10, 9) == [0, 9]
    with pytest.raises(RowDropError):
        row_drop.feeds_every(10, 0)


def test_a_feed_at_every_column_drops_the_stub_alone(tmp_path):
    net = Net("vdda", segment=0.2, stub=0.5, current=300e-6)
    assert drop(net, tmp_path) == pytest.approx(300e-6 * 0.5, rel=1e-6)
    ground = Net("vss", segment=0.2, stub=0.5, current=300e-6, returns=True)
    assert drop(ground, tmp_path) == pytest.approx(300e-6 * 0.5, rel=1e-6)


def test_a_row_fed_at_both_ends_drops_r_i_n_squared_over_8(tmp_path):
    net = Net("vdda", segment=0.2, stub=1e-6, current=100e-6)
    ends = row_drop.largest([net], COLUMNS, [0, COLUMNS - 1], tmp_path, "ends")["vdda"]
    assert ends == pytest.approx(0.2 * 100e-6 * COLUMNS ** 2 / 8, rel=0.01)
    # 639 segments, the two middle columns of the odd gap furthest down
    assert ends == pytest.approx(0.2 * 100e-6 * (639 ** 2 - 1) / 8 + 1e-6 * 100e-6 * 320, rel=1e-6)


@pytest.mark.parametrize("spacing", [16, 32, 64])
def test_a_feed_every_k_columns_drops_about_r_i_k_squared_over_8_plus_i_rs_k(tmp_path, spacing):
    net = Net("vdda", segment=0.2, stub=0.5, current=358e-6)
    expected = 0.2 * 358e-6 * spacing ** 2 / 8 + 358e-6 * 0.5 * spacing
    assert drop(net, tmp_path, spacing) == pytest.approx(expected, rel=0.02)


def test_twice_the_current_drops_twice_as_much(tmp_path):
    single = drop(Net("vdda", 0.2, 0.5, 100e-6), tmp_path, 32)
    double = drop(Net("vdda", 0.2, 0.5, 200e-6), tmp_path, 32)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_swapped_straps_swap_the_figures(tmp_path):
    layers = tech()
    straight = [row_drop.column_net(macro(), layers, name, 358e-6) for name in ("vdda", "vss")]
    lef = edited(tmp_path, ("RECT 0.000 5.400 32.000 9.800", "RECT 0.000 0.600 32.000 3.800"),
                 ("RECT 0.000 0.600 32.000 3.800 ;\n    END\n    PORT\n      LAYER met5 ;\n        RECT 0.000 492",
                  "RECT 0.000 5.400 32.000 9.800 ;\n    END\n    PORT\n      LAYER met5 ;\n        RECT 0.000 492"),
                 ("RECT 14.000 0.000 16.000 3.800", "RECT 14.000 0.000 16.000 9.800"))
    swapped = [row_drop.column_net(lef, layers, name, 358e-6) for name in ("vdda", "vss")]
    assert swapped[0].segment == pytest.approx(straight[1].segment)
    assert swapped[1].segment == pytest.approx(straight[0].segment)
    before = row_drop.largest(straight, COLUMNS, [0, COLUMNS - 1], tmp_path, "straight")
    after = row_drop.largest(swapped, COLUMNS, [0, COLUMNS - 1], tmp_path, "swapped")
    # the narrower vss strap drops more, wherever it is
    assert before["vss"] > 1.3 * before["vdda"] and after["vdda"] > 1.3 * after["vss"]


def test_swapped_currents_swap_the_figures(tmp_path):
    layers = tech()
    figures = {}
    for order in ((100e-6, 300e-6), (300e-6, 100e-6)):
        nets = [row_drop.column_net(macro(), layers, name, current) for name, current in zip(("vdda", "vss"), order)]
        figures[order] = row_drop.largest(nets, COLUMNS, row_drop.feeds_every(COLUMNS, 1), tmp_path, "every")
    vdda_stub, vss_stub = 0.047 * 9.8 / 2 + 0.19, 0.047 * 3.8 / 2 + 0.19
    assert figures[100e-6, 300e-6]["vdda"] == pytest.approx(100e-6 * vdda_stub, rel=1e-6)
    assert figures[100e-6, 300e-6]["vss"] == pytest.approx(300e-6 * vss_stub, rel=1e-6)
    assert figures[300e-6, 100e-6]["vdda"] == pytest.approx(300e-6 * vdda_stub, rel=1e-6)
    assert figures[300e-6, 100e-6]["vss"] == pytest.approx(100e-6 * vss_stub, rel=1e-6)


def test_the_spacing_search_finds_k_by_hand(tmp_path):
    # With no stub every gap of g columns drops R I (g^2 - 1) / 8 at odd g and R I g^2 / 8 at even g, so with
    # R I = 10 uV a spacing of 89 drops 9.90 mV and one of 90 drops 10.125 mV.
    net = Net("vdda", segment=0.1, stub=1e-6, current=100e-6)
    spacing, passed, failed = row_drop.widest_spacing(net, COLUMNS, 10e-3, tmp_path)
    assert spacing == 89
    assert passed == pytest.approx(9.90e-3, rel=1e-4) and failed == pytest.approx(10.125e-3, rel=1e-4)
    assert drop(net, tmp_path, 89) < 10e-3 < drop(net, tmp_path, 90)


def test_the_spacing_search_takes_the_ends_when_they_suffice_and_fails_when_nothing_does(tmp_path):
    assert row_drop.widest_spacing(Net("vdda", 0.001, 0.001, 1e-6), COLUMNS, 10e-3, tmp_path)[0] == COLUMNS - 1
    with pytest.raises(RowDropError, match="with a feed at every column"):
        row_drop.widest_spacing(Net("vdda", 0.2, 100.0, 358e-6), COLUMNS, 10e-3, tmp_path)


# ngspice

def test_a_missing_print_fails(tmp_path):
    net = Net("vdda", 0.2, 0.5, 1e-4)
    text, names = row_drop.deck([net], 4, [0, 3])
    row_drop.run_deck(text, tmp_path, "row", names)
    with pytest.raises(RowDropError, match=r"prints no v\(vdda_9\)"):
        row_drop.run_deck(text, tmp_path, "row", names + ["vdda_9"])
    short = text.replace(" v(vdda_3)", "")
    with pytest.raises(RowDropError, match=r"prints no v\(vdda_3\)"):
        row_drop.run_deck(short, tmp_path, "row", names)


def test_an_ngspice_error_fails(tmp_path):
    text, names = row_drop.deck([Net("vdda", 0.2, 0.5, 1e-4)], 4, [0, 3])
    with pytest.raises(RowDropError, match="ngspice failed"):
        row_drop.run_deck(text.replace("vvdda vdda_bus 0 0", "vvdda vdda_bus 0 0\nqbroken vdda_0 nomodel"),
                          tmp_path, "row", names)
    with pytest.raises(RowDropError, match="ngspice failed"):
        row_drop.run_deck(text.replace("print v(vdda_0)", "print v(nothere) v(vdda_0)"), tmp_path, "row", names)


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    text, names = row_drop.deck([Net("vdda", 0.2, 0.5, 1e-4)], 4, [0, 3])
    with pytest.raises(RowDropError, match="not on PATH"):
        row_drop.run_deck(text, tmp_path, "row", names)


def test_the_deck_runs_on_one_thread():
    text, _ = row_drop.deck([Net("vdda", 0.2, 0.5, 1e-4)], 4, [0, 3])
    assert text.startswith("* ") and "set num_threads=1" in text


# the datasheet's table

class Fixed:
    def __init__(self, figures):
        self.figures = figures

    def figure(self, key, corner):
        value = self.figures[key]
        return value[corner] if isinstance(value, dict) else value


def reports(peaks):
    return {"preamp": Fixed({"active.analog_ua": {"tt": 358.0, "slow": 300.0, "fast": 420.0}}),
            "colpreamp": Fixed({"wake.vref_peak_ua": peaks})}


def rows_of(text):
    return {line.split(" | ")[0].strip("| "): line.split(" | ")[1] for line in text.splitlines()[2:]}


def test_the_feed_table_of_a_640_column_row(tmp_path):
    rows = rows_of(datasheet.feed(reports({"tt": 25.0, "slow": 20.0, "fast": 30.0}), macro(), tech(), tmp_path))
    assert rows["`vdda` drop, 640 columns each fed from below, awake at tt"] == "0.150"
    assert rows["`vss` rise, 640 columns each fed from below, awake at tt"] == "0.100"
    # every column at the worst corner's peak, 30 uA through 0.804 Ohm
    assert rows["`vref` drop at wake-up, 640 columns each fed from below, all at their peak at once"] == "0.0241"
    # R I (K^2 - 1) / 8 + I Rs K is 9.55 mV at K = 25 and 10.2 mV at K = 26
    assert rows["Widest feed spacing for a `vdda` drop under 10 mV"] == "25"
    assert rows["Widest feed spacing for a `vss` rise under 10 mV"] == "24"
    assert rows["`vdda` bottom stub, met4, 2 by 9.8 um, its overlap with the strap taken as full of cuts (2 via4)"] == "0.420"
    assert rows["`vref` bottom stub, met4, 1 by 2.6 um, its overlap with the strap taken as full of cuts (10 via2, 10 via3)"] == "0.804"
    assert rows["`vss` bottom straps across a column"] == "0.285"
    assert rows["`vref` rail across a column"] == "2.00"
    # the row fed at its ends alone is the supply table's, from the straps, and is not repeated here
    assert not any("both ends" in label for label in rows)


@pytest.mark.parametrize("peaks", [{"tt": 25.0, "slow": 20.0, "fast": 30.0}, {"tt": 25.0, "slow": 30.0, "fast": 20.0}])
def test_the_feed_table_takes_the_worst_vref_peak_and_the_tt_current(tmp_path, monkeypatch, peaks):
    taken = {}

    def figures(lef, layers, currents, columns, limit, folder):
        taken.update(currents, columns=columns, limit=limit)
        raise RowDropError("stopped")

    monkeypatch.setattr(row_drop, "row_figures", figures)
    with pytest.raises(DatasheetError, match="stopped"):
        datasheet.feed(reports(peaks), macro(), tech(), tmp_path)
    assert taken == {"vdda": pytest.approx(358e-6), "vss": pytest.approx(358e-6), "vref": pytest.approx(30e-6),
                     "columns": 640, "limit": pytest.approx(10e-3)}


def test_the_datasheet_fails_on_a_lef_without_stubs_naming_every_pin(tmp_path):
    with pytest.raises(DatasheetError, match="vdda has no bottom stub.*vss has no bottom stub.*vref has no bottom"):
        datasheet.feed(reports(30.0), macro(CASES / "datasheet_macro.lef"), tech(), tmp_path)


def test_the_datasheet_holds_a_place_for_every_table():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    names = [*datasheet.WRITERS, "feed"]
    assert datasheet.rewrite(text, {name: f"| {name} |\n|---|" for name in names}).count(datasheet.END) == len(names)


def test_the_row_drop_command_prints_its_figures(tmp_path, capsys):
    row_drop.main(["--lef", str(CASES / "row_drop_macro.lef"), "--tech-lef", str(CASES / "row_drop_tech.lef"),
                   "--vdda-ua", "358", "--vref-ua", "30", "--columns", "64", "--folder", str(tmp_path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["vdda_drop_mv"]) == pytest.approx(358e-3 * (0.047 * 9.8 / 2 + 0.19), rel=1e-4)
    assert int(printed["vdda_spacing"]) > 1
    assert float(printed["vdda_spacing_mv"]) < 10 <= float(printed["vdda_next_spacing_mv"])


def test_the_row_drop_command_exits_on_a_lef_without_stubs(tmp_path):
    with pytest.raises(SystemExit, match="vdda has no bottom stub"):
        row_drop.main(["--lef", str(CASES / "datasheet_macro.lef"), "--tech-lef", str(CASES / "row_drop_tech.lef"),
                       "--vdda-ua", "358", "--vref-ua", "30", "--folder", str(tmp_path)])


def test_the_feed_table_gives_each_pin_to_device_resistance(tmp_path):
    pins = {"vdda": 1.83, "vss": 0.301, "vref": 18.1}
    rows = rows_of(datasheet.feed(reports({"tt": 25.0, "slow": 20.0, "fast": 30.0}), macro(), tech(), tmp_path, pins))
    for name, ohms in pins.items():
        assert rows[f"`{name}` from its bottom pin to the devices it feeds, inside a column"] == f"{ohms:.3g}"
