"""Tests of the study scripts."""

import importlib.util
import re
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bakrune import tech

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "studies"))

import crossings  # noqa: E402
import filter_extracted  # noqa: E402
import flat_ac  # noqa: E402
import law_tolerance  # noqa: E402
import missing_caps  # noqa: E402
import startup_without_ms3  # noqa: E402
import variant  # noqa: E402

LAW = (variant.ROOT / "benches" / "law.sp").read_text()


# replace_once
def test_replace_once_edits_the_one_match(tmp_path):
    path = tmp_path / "a.py"
    path.write_text("one\ntwo\n")
    variant.replace_once(path, "^two$", "three", "the line two")
    assert path.read_text() == "one\nthree\n"


@pytest.mark.parametrize("text", ["one\n", "two\ntwo\n"])
def test_replace_once_refuses_none_or_two(tmp_path, text):
    path = tmp_path / "a.py"
    path.write_text(text)
    with pytest.raises(RuntimeError, match="expected exactly one"):
        variant.replace_once(path, "^two$", "three", "the line two")
    assert path.read_text() == text


def test_figures_reads_corners_and_skips_mismatch_lines():
    output = ("dc tt: supply_current_ua=39.349, offset_mv=-2.1e-07\n"
              "dc tt mismatch: supply_current_ua=26.979..28.109(sigma 0.799)\n"
              "step tt: settle_us=1.26\n")
    assert variant.figures(output, "dc") == {"tt": {"supply_current_ua": "39.349", "offset_mv": "-2.1e-07"}}


# law_tolerance
def test_forms_hold_each_bound_to_the_reference_and_the_long_form_to_40_ps():
    for bench in ("law", "step", "drift"):
        forms = {form.name: form for form in law_tolerance.forms(bench)}
        assert forms["b40p"].against == forms["b60p"].against == "reference"
        assert forms["reference"].against == ""
        assert forms["long"].against == "b40p" and forms["long"].params["bound"] == "40p"
    assert {form.name for form in law_tolerance.forms("flat")} == {"bench", "reference", "long"}
    with pytest.raises(ValueError):
        law_tolerance.forms("rl")


def test_law_deck_takes_the_new_hold_and_bound_and_drops_the_noise():
    deck = law_tolerance.derive_deck(LAW, {"hold": "1.5u", "bound": "10p"})
    assert ".param hold = 1.5u" in deck.splitlines() and ".param bound = 10p" in deck.splitlines()
    assert "noise v(outp, outn)" not in deck and "law_noise" not in deck
    assert deck.rstrip().endswith(".endc\n.end") or deck.rstrip().endswith(".end")
    assert "tran $&bound $&stop 0 $&bound" in deck


def test_every_transient_bench_holds_the_parameters_its_forms_change():
    for bench in ("law", "step", "flat", "drift"):
        text = (variant.ROOT / "benches" / f"{bench}.sp").read_text()
        for form in law_tolerance.forms(bench):
            law_tolerance.derive_deck(text, form.params)


@pytest.mark.parametrize("text", [LAW.replace(".param hold = ", ".param held = "),
                                  LAW.replace(".param hold = 0.9u", ".param hold = 0.9u\n.param hold = 2u")])
def test_law_deck_refuses_a_missing_or_repeated_parameter(text):
    with pytest.raises(RuntimeError, match="expected exactly one"):
        law_tolerance.derive_deck(text, {"hold": "1.5u"})


def test_set_reltol():
    config, old = law_tolerance.set_reltol('[spice]\noptions = "reltol=1e-5 abstol=1e-15"\n', "1e-6")
    assert old == "1e-5"
    assert 'options = "reltol=1e-6 abstol=1e-15"' in config
    with pytest.raises(RuntimeError, match="0 options lines"):
        law_tolerance.set_reltol('[spice]\noptions = "abstol=1e-15"\n', "1e-6")


def test_rectified_levels():
    log = ("law_level power_dbm=off out_v=1e-6\nlaw_level power_dbm=-40 out_v=4.8e-5\n"
           "law_level power_dbm=-35 out_v=1.5e-4\n")
    assert law_tolerance.rectified(log) == pytest.approx({"-40": 4.7e-5, "-35": 1.49e-4})


@pytest.mark.parametrize("log", [
    "law_level power_dbm=off out_v=1e-6\n",
    "law_level power_dbm=off out_v=1e-6\nlaw_level power_dbm=-40 out_v=\n",
    "law_level power_dbm=off out_v=1e-6\nlaw_level power_dbm=-40 out_v=1e-6\n",
    "law_level power_dbm=off out_v=1e-6\nlaw_level power_dbm=-40 out_v=5e-5\nlaw_level power_dbm=-40 out_v=5e-5\n",
    "law_level power_dbm=-40 out_v=5e-5\n",
    "",
])
def test_rectified_levels_refuse_missing_garbled_or_flat(log):
    with pytest.raises(RuntimeError):
        law_tolerance.rectified(log)


FLAT_OUTPUT = ("flat_bench tt: flatness_db=0.605, out_1g_v=3.2e-04, out_2g4_v=3.1e-04, out_6g_v=2.8e-04, "
               "out_off_v=6.3e-06\n")


def test_flat_figures_subtract_the_no_input_output():
    form = law_tolerance.forms("flat")[0]
    found = law_tolerance.figures(form, "", FLAT_OUTPUT, "tt")
    assert found["out_1g_v"] == pytest.approx(3.137e-4) and found["flatness_db"] == pytest.approx(0.605)


@pytest.mark.parametrize("output", [FLAT_OUTPUT.replace("flatness_db=0.605, ", ""),
                                    FLAT_OUTPUT.replace("tt:", "ff_hot:"),
                                    FLAT_OUTPUT.replace("out_6g_v=2.8e-04", "out_6g_v=1e-06"),
                                    FLAT_OUTPUT.replace("0.605", "nan"), ""])
def test_flat_figures_refuse_a_missing_garbled_or_flat_output(output):
    with pytest.raises(RuntimeError):
        law_tolerance.figures(law_tolerance.forms("flat")[0], "", output, "tt")


def test_step_figure_is_read_for_its_own_form_and_corner():
    form = law_tolerance.forms("step")[0]
    output = "step_b40p tt: overshoot_pct=3.5, settle_us=0.694\nstep_b60p tt: settle_us=0.8\n"
    assert law_tolerance.figures(form, "", output, "tt") == {"settle_us": pytest.approx(0.694)}
    with pytest.raises(RuntimeError):
        law_tolerance.figures(form, "", output, "ss_cold")


def test_difference_in_both_orders_and_past_the_limit():
    assert law_tolerance.difference_db(47.2582, 47.2894) == pytest.approx(law_tolerance.difference_db(47.2894, 47.2582))
    assert law_tolerance.difference_db(47.2582, 47.2894) == pytest.approx(0.00287, abs=1e-5)
    assert law_tolerance.difference_db(1.0, 10 ** 0.00501) > law_tolerance.LEVEL_LIMIT_DB
    assert law_tolerance.difference_db(10 ** 0.00499, 1.0) < law_tolerance.LEVEL_LIMIT_DB


def test_compare_just_each_side_of_the_limits_in_both_orders():
    for low, high in ((0.600, 0.651), (0.651, 0.600)):
        assert not law_tolerance.compare("flat", {"flatness_db": low}, {"flatness_db": high})["flatness_db"][1]
    for low, high in ((0.600, 0.649), (0.649, 0.600)):
        assert law_tolerance.compare("flat", {"flatness_db": low}, {"flatness_db": high})["flatness_db"][1]
    assert law_tolerance.compare("step", {"settle_us": 0.7139}, {"settle_us": 0.7})["settle_us"][1]
    assert not law_tolerance.compare("step", {"settle_us": 0.7141}, {"settle_us": 0.7})["settle_us"][1]
    assert not law_tolerance.compare("step", {"settle_us": 0.6859}, {"settle_us": 0.7})["settle_us"][1]
    with pytest.raises(RuntimeError, match="differ"):
        law_tolerance.compare("law", {"-40 dBm": 1.0}, {"-35 dBm": 1.0})


@pytest.mark.parametrize("holds, bound", [({"40p": True, "60p": True}, "60p"), ({"60p": True, "40p": True}, "60p"),
                                          ({"40p": True, "60p": False}, "40p"), ({"60p": False, "40p": True}, "40p"),
                                          ({"40p": False, "60p": False}, None)])
def test_largest_bound_that_holds_in_either_order(holds, bound):
    assert law_tolerance.largest_bound(holds) == bound


def test_report_takes_60_ps_only_where_every_corner_holds():
    results = {}
    for corner in ("tt", "ff_hot"):
        results[("step", "reference", corner)] = {"settle_us": 0.70}
        results[("step", "b40p", corner)] = {"settle_us": 0.701}
        results[("step", "long", corner)] = {"settle_us": 0.701}
    results[("step", "b60p", "tt")] = {"settle_us": 0.705}
    results[("step", "b60p", "ff_hot")] = {"settle_us": 0.72}
    lines, ok = law_tolerance.report("step", ["tt", "ff_hot"], results)
    assert ok and lines[-1].endswith("| 40p | |")
    results[("step", "long", "ff_hot")] = {"settle_us": 0.80}
    assert not law_tolerance.report("step", ["tt", "ff_hot"], results)[1]


# startup_without_ms3
STARTUP = ("startup tt: dead_current=3.6e-05, fast_current=3.9e-05, slow_current=3.9e-05, started=1\n"
           "startup ss_cold: dead_current=5.0e-09, fast_current=8.5e-09, slow_current=2.7e-05, started=0\n"
           "startup ff_hot: dead_current=6.1e-05, fast_current=6.1e-05, slow_current=6.1e-05, started=1\n")


def test_startup_rows_and_the_corner_that_catches():
    rows = startup_without_ms3.read_rows(STARTUP)
    assert rows["ss_cold"]["fast_current"] == pytest.approx(8.5e-9)
    assert startup_without_ms3.caught_at(rows) == ["ss_cold"]
    assert startup_without_ms3.caught_at(startup_without_ms3.read_rows(STARTUP.replace("started=0", "started=1"))) == []


@pytest.mark.parametrize("output", [STARTUP.replace("fast_current=8.5e-09, ", ""),
                                    STARTUP.replace("startup ff_hot", "startup ff"), ""])
def test_startup_rows_refuse_missing_figures(output):
    with pytest.raises(RuntimeError):
        startup_without_ms3.read_rows(output)


def test_startup_refuses_a_started_value_other_than_0_or_1():
    with pytest.raises(RuntimeError, match="expected 0 or 1"):
        startup_without_ms3.caught_at(startup_without_ms3.read_rows(STARTUP.replace("started=0", "started=0.5")))


# crossings
def values_csv(low: float, high: float) -> str:
    return ("row,where,value,unit,netlist\n"
            "total_current,ff_hot_wcs,50.0,uA,schematic\n"
            f'offset,"ff_hot_wcs, 3sigma of 30 samples",{low},mV,schematic\n'
            f'offset,"ff_hot_wcs, 3sigma of 30 samples",{high},mV,schematic\n')


@pytest.mark.parametrize("low, high", [(-3.0, 5.0), (5.0, -3.0)])
def test_offset_statistics_in_both_orders(low, high):
    assert crossings.offset_statistics(values_csv(low, high), "ff_hot_wcs") == (1.0, 4.0)


def test_offset_statistics_refuse_a_missing_bound():
    text = values_csv(-3.0, 5.0).rsplit("\n", 2)[0] + "\n"
    with pytest.raises(RuntimeError, match="found 1 values"):
        crossings.offset_statistics(text, "ff_hot_wcs")
    with pytest.raises(RuntimeError, match="found 0 values"):
        crossings.offset_statistics(values_csv(-3.0, 5.0), "ss_cold_bcs")


LOCKED = {"dc.supply_current_ua": {"max": 150}, "dc.offset_mv": {"min": -6.0, "max": 6.0},
          "step.settle_us": {"max": 2.0}}
PASSING = {"supply_current_ua": 150.0, "offset_mean_mv": 0.0, "offset_3sigma_mv": 6.0, "settle_us": 2.0}


@pytest.mark.parametrize("change, missed", [
    ({}, []),
    ({"supply_current_ua": 150.01}, ["total current"]),
    ({"offset_mean_mv": 0.01}, ["offset"]),
    ({"offset_mean_mv": -0.01}, ["offset"]),
    ({"settle_us": 2.001}, ["settling"]),
])
def test_misses_just_past_each_limit(change, missed):
    assert crossings.misses({**PASSING, **change}, LOCKED) == missed


def test_read_rows_refuses_a_missing_step():
    output = "dc ff_hot_wcs: supply_current_ua=50.0, offset_mv=1e-7\n"
    with pytest.raises(RuntimeError, match="no step.settle_us, step.overshoot_pct, step.settle_half_pct_us at ff_hot_wcs"):
        crossings.read_rows(output, values_csv(-3.0, 5.0), ["ff_hot_wcs"])


def test_read_rows():
    output = ("dc ff_hot_wcs: supply_current_ua=50.0, offset_mv=1e-7\n"
              "step ff_hot_wcs: settle_us=1.5, overshoot_pct=2.0, settle_half_pct_us=1.7\n")
    row = crossings.read_rows(output, values_csv(-3.0, 5.0), ["ff_hot_wcs"])["ff_hot_wcs"]
    assert row == {"supply_current_ua": 50.0, "offset_mean_mv": 1.0, "offset_3sigma_mv": 4.0, "settle_us": 1.5,
                   "overshoot_pct": 2.0, "settle_half_pct_us": 1.7}


# edits of the sources
def test_edits_still_apply_to_the_sources():
    gmc_filter = (variant.ROOT / "src" / "bakrune" / "blocks" / "gmc_filter.py").read_text()
    bias_gen = (variant.ROOT / "src" / "bakrune" / "blocks" / "bias_gen.py").read_text()
    assert len(re.findall("^" + re.escape(missing_caps.LINE) + "$", gmc_filter, re.MULTILINE)) == 1
    assert len(re.findall(startup_without_ms3.MS3, bias_gen)) == 1


def test_leaving_out_a_capacitor_drops_it_from_the_netlist_and_the_layout(tmp_path):
    edited = tmp_path / "gmc_filter_without.py"
    shutil.copy(variant.ROOT / "src" / "bakrune" / "blocks" / "gmc_filter.py", edited)
    variant.replace_once(edited, "^" + re.escape(missing_caps.LINE) + "$", missing_caps.without("P1"), "the line")
    spec = importlib.util.spec_from_file_location("gmc_filter_without", edited)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    # P1 loses its capacitor from the parts that both views are made from, P2 keeps it
    assert "miller" not in module.Section("P1").parts("INP", "MIDP")
    assert "miller" in module.Section("P2").parts("MIDP", "OUTP")
    caps = [device.name for device in module.GmcFilter().devices() if device.name.startswith("C")]
    assert len(caps) == 12 and not [name for name in caps if name.startswith("CP1_")]
    layout = db.Layout()
    cell = module.GmcFilter().layout(layout)
    mim = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("MIM")))).merged()
    print(f"{len(caps)} capacitors in the netlist, {mim.count()} MIM plates in the layout")
    assert mim.count() == 12


# filter_extracted
STEP_OUTPUT = ("final               =  4.001309e-03 from=  2.900000e-06 to=  3.000000e-06\n"
               "peak                =  6.067791e+00 at=  1.157500e-06\n"
               "t1                  =  9.702222e-07\n")


def test_filter_figures_take_the_later_band_crossing_in_either_order():
    early, late = "tlast               =  1.1e-06\n", "tlast2              =  1.5e-06\n"
    for extra in (early + late, late.replace("tlast2", "tlast ") + early.replace("tlast ", "tlast2")):
        found = filter_extracted.figures("filter_step.sp", STEP_OUTPUT + extra)
        assert found["settle_us"] == pytest.approx(1.3)
        assert found["overshoot_pct"] == pytest.approx(6.067791)


def test_filter_figures_without_an_overshoot_use_the_first_crossing():
    found = filter_extracted.figures("filter_step.sp", STEP_OUTPUT.replace("6.067791e+00", "-1.0e-01"))
    assert found == {"overshoot_pct": 0.0, "settle_us": pytest.approx(0.9702222 - 0.2)}


def test_filter_figures_read_the_ac_run():
    found = filter_extracted.figures("filter_ac.sp", "peak = 2.8e-03 at= 1e4\nf3 = 9.093e+05\n")
    assert found == {"f3_mhz": pytest.approx(0.9093), "peaking_db": pytest.approx(0.0028)}


@pytest.mark.parametrize("output", ["", "peak = 2.8e-03\n", "f3 = failed\npeak = 1\n"])
def test_filter_figures_refuse_a_missing_or_garbled_measure(output):
    with pytest.raises(ValueError, match="no "):
        filter_extracted.figures("filter_ac.sp", output)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_filter_deck_takes_the_corner_and_the_netlist(corner, tmp_path):
    deck = filter_extracted.deck_for("filter_step.sp", corner, tmp_path / "x.spice")
    settings = filter_extracted.CORNERS[corner]
    assert f".lib cornerMOSlv.lib {settings['mos']}\n" in deck
    assert f".lib cornerRES.lib {settings['res']}\n" in deck and f".temp {settings['temp']}\n" in deck
    assert f".include {tmp_path / 'x.spice'}\n" in deck and "../views/gmc_filter.spice" not in deck


def test_filter_deck_refuses_a_deck_that_changed(monkeypatch, tmp_path):
    (tmp_path / "studies").mkdir()
    (tmp_path / "studies" / "filter_step.sp").write_text("title\n.lib cornerMOSlv.lib mos_ff\n")
    monkeypatch.setattr(filter_extracted, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="expected one"):
        filter_extracted.deck_for("filter_step.sp", "tt", tmp_path / "x.spice")


# top layout for runs on the extracted top cell

CONFIG = (variant.ROOT / "signoff" / "meyer_detector.toml").read_text()


def test_every_bench_gets_minutes():
    config = variant.with_minutes(CONFIG, minutes=90)
    benches = re.findall(r'^\[\[bench\]\]\nname = "\w+"\nminutes = 90\n', config, re.MULTILINE)
    assert len(benches) == CONFIG.count("[[bench]]") > 0


def test_minutes_refuse_a_configuration_that_keeps_the_top_cell_to_its_schematic():
    with pytest.raises(RuntimeError, match="keeps the top cell"):
        variant.with_minutes(CONFIG + variant.TOP_SCHEMATIC_ONLY)


def test_minutes_refuse_a_configuration_with_minutes():
    with pytest.raises(RuntimeError, match="minutes"):
        variant.with_minutes(CONFIG.replace('name = "law"\n', 'name = "law"\nminutes = 40\n'))


def test_minutes_refuse_a_configuration_without_benches():
    with pytest.raises(RuntimeError, match="no bench"):
        variant.with_minutes('include = "limits.toml"\n')


# flat_ac
FLAT_CASE = Path(__file__).resolve().parent / "cases" / "flat_ac" / "units.spice"


def test_flat_ac_finds_m1_with_op_on_either_side():
    units = flat_ac.m1_units(FLAT_CASE.read_text())
    assert units == [("g1__a_15646_22860t7", "op__a_7362_8926t1"), ("g1", "op__a_7362_8926t2")]


def test_flat_ac_refuses_a_netlist_without_m1():
    text = "\n".join(line for line in FLAT_CASE.read_text().splitlines() if not line.startswith(("X7 ", "X40 ")))
    with pytest.raises(ValueError, match="no sg13_lv_nmos device"):
        flat_ac.m1_units(text)


def test_flat_ac_refuses_a_device_on_g1_without_op():
    text = FLAT_CASE.read_text().replace("X40 op__a_7362_8926t2", "X40 on__a_7362_8926t2")
    with pytest.raises(ValueError, match="no terminal on OP"):
        flat_ac.m1_units(text)


@pytest.mark.parametrize("levels", [{"p_1g": 2.0, "p_6g": 1.0}, {"p_1g": 1.0, "p_6g": 2.0}], ids=["falling", "rising"])
def test_flat_ac_spread_is_largest_over_least_in_either_order(levels):
    assert flat_ac.flatness_db(levels) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("levels", [{"p_1g": 1.0}, {"p_1g": 1.0, "p_6g": 0.0}, {"p_1g": 1.0, "p_6g": float("nan")},
                                    {"p_1g": 1.0, "p_6g": -1.0}], ids=["one", "zero", "nan", "negative"])
def test_flat_ac_spread_refuses_too_few_or_bad_levels(levels):
    with pytest.raises(ValueError):
        flat_ac.flatness_db(levels)


def test_flat_ac_fails_when_a_level_is_not_printed():
    with pytest.raises(RuntimeError, match="printed no p_6g"):
        flat_ac.levels({"p_1g": 1.0, "p_2g4": 1.0})


def test_flat_ac_deck_drives_all_three_frequencies_through_50_ohm():
    text = flat_ac.deck(Path("x.spice"), "tt", [("g1", "op")])
    assert "Rsrc rfsrc rfin 50" in text and "mag(v(xdut.g1) - v(xdut.op))^2" in text
    assert [line for line in text.splitlines() if line.startswith("ac ")] == \
        ["ac lin 1 1e+09 1e+09", "ac lin 1 2.4e+09 2.4e+09", "ac lin 1 6e+09 6e+09"]
