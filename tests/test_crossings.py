import importlib.util

import pytest

from post_records import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

TT_HEADER = """* run at tt, 1.8 V, 27 C
.include /pdk/combined/continuous/parameters_fet_tt.spice
.include /pdk/combined/continuous/parameters_res_nom.spice
.include /pdk/combined/continuous/parameters_cap_nom.spice
.include /pdk/combined/rescap/res_typical__cap_typical.spice
.include /pdk/combined/rescap/res_typical__cap_typical__lin.spice
"""


def test_passive_deck_takes_high_resistors_and_low_capacitors():
    deck = crossings.passive_deck(TT_HEADER, "high", "low")
    assert "parameters_res_high.spice" in deck
    assert "parameters_cap_low.spice" in deck
    assert "rescap/res_high__cap_low.spice" in deck
    assert "rescap/res_high__cap_low__lin.spice" in deck
    assert "nom" not in deck and "typical" not in deck
    assert "parameters_fet_tt.spice" in deck


def test_passive_deck_keeps_the_order_of_res_and_cap():
    deck = crossings.passive_deck(TT_HEADER, "low", "high")
    assert "rescap/res_low__cap_high.spice" in deck
    assert "parameters_res_low.spice" in deck and "parameters_cap_high.spice" in deck


def test_passive_deck_refuses_a_deck_of_another_corner():
    ff_header = TT_HEADER.replace("res_nom", "res_low").replace("cap_nom", "cap_low")
    ff_header = ff_header.replace("res_typical__cap_typical", "res_low__cap_low")
    with pytest.raises(ValueError):
        crossings.passive_deck(ff_header, "high", "low")


def test_figures_of_reads_name_equals_number_lines_only():
    log = "gain = 3.726\nsettle_ns = 1.96e+01\nstage 1: no margin printed\nthr1 = -454.6 mV\n"
    assert crossings.figures_of(log) == {"gain": 3.726, "settle_ns": 19.6}


@pytest.mark.parametrize("value, low, high, expected", [
    (3.1, 3.2, 3.9, "MISSED"),
    (4.0, 3.2, 3.9, "MISSED"),
    (3.5, 3.2, 3.9, ""),
    (54.0, 55.0, None, "MISSED"),
    (56.0, 55.0, None, ""),
    (11.0, None, 10.0, "MISSED"),
    (9.0, None, 10.0, ""),
])
def test_verdict_marks_both_bounds(value, low, high, expected):
    assert crossings.verdict(value, low, high) == expected


def test_table_marks_missing_runs_and_figures():
    results = {name: {} for name, *_ in crossings.CROSSINGS}
    results["ss_hot_low"] = {"bias": {"start_us": 3.0}}
    text = crossings.table(results, [])
    bias_line = next(line for line in text.splitlines() if "| start_us |" in line)
    assert "3 MISSED" in bias_line
    assert "no run" in bias_line
    gain_line = next(line for line in text.splitlines() if "| gain |" in line)
    assert "no run" in gain_line
