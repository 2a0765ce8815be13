# ----------------------------------------------------------------------
# test_doc_tables.py  Tests of the datasheet's results tables
# ----------------------------------------------------------------------
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tables", ROOT / "doc" / "tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

ROWS = [{"name": "settling", "figure": "settle.settle_ns", "max": 1000, "unit": "ns"},
        {"name": "dc_gain", "figure": "openloop.gain_db", "min": 80, "unit": "dB"},
        {"name": "thd", "figure": "thd.thd_db", "max": -60, "unit": "dB",
         "stretch": True},
        {"name": "model_settling", "figure": "model.err", "max": 15, "unit": "%"}]
VALUES = [{"row": "settling", "where": "tt", "value": "525.9"},
          {"row": "settling", "where": "ss_hot", "value": "642.9"},
          {"row": "dc_gain", "where": "ss_cold", "value": "95.7"},
          {"row": "dc_gain", "where": "tt", "value": "91.05"},
          {"row": "thd", "where": "tt", "value": "-95.28"}]
ITEMS = {"settling": {"status": "pass",
                      "text": "642.9 ns (at most 1000) at ss_hot; 5 values"},
         "dc_gain": {"status": "pass",
                     "text": "84.48 dB (at least 80) at ff_hot; 5 values"},
         "thd": {"status": "pass", "text": "-95.28 dB (at most -60) at tt"},
         "model_settling": {"status": "fail",
                            "text": "not measured: 1 of 5 runs gave no value"}}


def test_known_rows():
    table = tables.entries(ROWS, VALUES, ITEMS, {"pga:spec:model_settling"}, "pga")
    assert table[0] == ("settling", "1000 ns or less", "525.9", "642.9 at ss_hot", "met")
    assert table[1] == ("dc_gain", "80 dB or more", "91.05", "84.48 at ff_hot", "met")
    assert table[2][4] == "stretch, met"
    assert table[3][3:] == ("not measured", "pending")


def test_a_failed_row_off_the_list_reads_failed():
    table = tables.entries(ROWS, VALUES, ITEMS, set(), "pga")
    assert table[3][4] == "failed"


def test_missing_item_or_report_fails(tmp_path):
    items = dict(ITEMS)
    del items["dc_gain"]
    with pytest.raises(tables.TableError):
        tables.entries(ROWS, VALUES, items, set(), "pga")
    with pytest.raises(tables.TableError):
        tables.load_report(tmp_path / "none.json")
    garbled = tmp_path / "report.json"
    garbled.write_text(json.dumps({"checks": {}}))
    with pytest.raises(tables.TableError):
        tables.load_report(garbled)


def test_replace_needs_both_marks(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("a\n.. electrical table start\nold\n.. electrical table end\nb\n")
    tables.replace(page, tables.RST_MARKS, "new")
    text = page.read_text()
    assert "new" in text and "old" not in text and text.endswith("b\n")
    page.write_text("no marks\n")
    with pytest.raises(tables.TableError):
        tables.replace(page, tables.RST_MARKS, "new")


def test_a_sampled_row_gives_its_band():
    rows = [{"name": "offset", "figure": "testmode.offset_mv", "min": -6, "max": 6,
             "unit": "mV"}]
    values = [{"row": "offset", "where": "tt, 3sigma of 30 samples", "value": "3.12"},
              {"row": "offset", "where": "tt, 3sigma of 30 samples", "value": "-2.77"}]
    items = {"offset": {"status": "pass", "text": "3.120392 mV (at least -6, at most "
                        "6) at tt, 3sigma of 30 samples; 2 values from -2.7656 to 3.1204"}}
    table = tables.entries(rows, values, items, set(), "pga")
    assert table[0][2] == "3 sigma -2.77 to 3.12"
    assert table[0][3] == "3.12 at tt, 3sigma of 30 samples"


def test_stretch_rows_come_from_the_notes(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {
        "items": [{"name": "settling", "status": "pass", "text": "1 ns (at most 2) at tt"}],
        "notes": ["stretch row rc_zero_plan, missed on the schematic: 1.41329 MHz "
                  "(at least 1.5, at most 2.5) at ss_hot; 5 values from 1.4 to 1.9"]}}}))
    _, items = tables.load_report(report)
    assert items["rc_zero_plan"]["status"] == "fail"
    assert items["rc_zero_plan"]["text"].startswith("1.41329 MHz")


def test_a_sampled_band_in_either_order():
    rows = [{"name": "offset", "figure": "testmode.offset_mv", "min": -6, "max": 6}]
    items = {"offset": {"status": "pass", "text": "3.12 mV (at least -6, at most 6) at tt"}}
    for order in ((3.12, -2.77), (-2.77, 3.12)):
        values = [{"row": "offset", "where": "tt, 3sigma of 30 samples", "value": str(value)}
                  for value in order]
        assert tables.entries(rows, values, items, set(), "pga")[0][2] == \
            "3 sigma -2.77 to 3.12"


def test_values_at_tt_that_are_no_band_fail():
    rows = [{"name": "settling", "figure": "settle.t_ns", "max": 1000}]
    items = {"settling": {"status": "pass", "text": "526 ns (at most 1000) at tt"}}
    for wheres in (["tt", "tt"], ["tt, 3sigma of 30 samples"] * 3,
                   ["tt, 3sigma of 30 samples"]):
        values = [{"row": "settling", "where": where, "value": "526"} for where in wheres]
        with pytest.raises(tables.TableError, match="values at tt"):
            tables.entries(rows, values, items, set(), "pga")


def test_every_sample_row_gives_its_span_in_either_order():
    rows = [{"name": "startup_mismatch", "figure": "startup.start_us", "max": 20}]
    items = {"startup_mismatch": {"status": "pass",
                                  "text": "8.0 us (at most 20) at ss_cold sample 9"}}
    for order in ((4.41, 7.9, 5.2), (7.9, 5.2, 4.41)):
        values = [{"row": "startup_mismatch", "where": f"tt sample {index + 1}",
                   "value": str(value)} for index, value in enumerate(order)]
        assert tables.entries(rows, values, items, set(), "pga")[0][2] == \
            "3 samples 4.41 to 7.9"


def test_samples_mixed_with_the_nominal_or_repeated_fail():
    rows = [{"name": "startup_mismatch", "figure": "startup.start_us", "max": 20}]
    items = {"startup_mismatch": {"status": "pass", "text": "8 us (at most 20) at tt"}}
    for wheres in (["tt", "tt sample 1"], ["tt sample 1", "tt sample 1"],
                   ["tt sample 1", "tt, 3sigma of 12 samples"], ["tt sample x", "tt sample 2"]):
        values = [{"row": "startup_mismatch", "where": where, "value": "5"}
                  for where in wheres]
        with pytest.raises(tables.TableError, match="values at tt"):
            tables.entries(rows, values, items, set(), "pga")
