import pytest

from laupix.datasheet import DatasheetError, bench_figures, read_values, row_entry, status_text

CASES = "tests/cases/datasheet"


def test_extremes_and_their_corners():
    values = read_values(f"{CASES}/values.csv")
    entry = row_entry({"figure": "noise.enc_e", "max": 250}, values["enc"])
    assert entry["least"] == (219.9, "typical")
    assert entry["greatest"] == (247.9, "fast")
    assert entry["typical"] == 219.9
    assert entry["source"] == "extracted"


def test_extremes_in_both_orders():
    first = {"slow": (0.44, "layout"), "fast": (0.71, "layout")}
    second = {"fast": (0.71, "layout"), "slow": (0.44, "layout")}
    for by_corner in (first, second):
        entry = row_entry({"figure": "recovery.return_us", "max": 1}, by_corner)
        assert entry["least"] == (0.44, "slow")
        assert entry["greatest"] == (0.71, "fast")
        assert entry["typical"] is None


def test_status_against_each_bound():
    assert status_text({"max": 250}, [219.9, 253.8]) == "missed"
    assert status_text({"max": 250}, [219.9, 247.9]) == "met"
    assert status_text({"min": 45}, [44.9, 51.8]) == "missed"
    assert status_text({"max": 0, "stretch": True}, [3]) == "stretch, missed"


def test_model_rows_named_as_model():
    entry = row_entry({"figure": "model.gain_error_pct", "max": 5}, {"typical": (1.0, "schematic")})
    assert entry["source"].startswith("model")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nenc,typical,abc,e-,layout\n")
    with pytest.raises(DatasheetError, match="not a number"):
        read_values(path)
    path.write_text("row,value\nenc,1\n")
    with pytest.raises(DatasheetError, match="lacks the columns"):
        read_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="cannot read"):
        bench_figures(tmp_path / "run.log")


def test_bench_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("base = 7.0e-01 from= 5e-08\nenc_e = 219.917\ngain_mv_per_ke = 7.4083\n")
    assert bench_figures(log) == {"enc_e": 219.917, "gain_mv_per_ke": 7.4083}


def test_sampled_rows_keyed_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\ntrim_low,"typical, sigma of 30 samples",42.38,e-,schematic\n')
    values = read_values(path)
    assert values["trim_low"] == {"typical": (42.38, "schematic")}


def test_channel_rows_name_the_extracted_core():
    entry = row_entry({"figure": "noise.enc_e", "max": 250}, {"typical": (219.8, "schematic")}, channel=True)
    assert entry["source"].startswith("extracted core")
    entry = row_entry({"figure": "flow.setup_slack_ns", "min": 0}, {"typical": (8.6, "configured")}, channel=True)
    assert entry["source"] == "routed logic"


def baseline_figures(**changes):
    figures = {"leakage_shift_e": 1432.0, "leakage_shift_estimate_e": 1588.0, "train_baseline_transistor_mv": 3.7,
               "train_baseline_model_mv": 4.1, "train_long_baseline_model_mv": 6.7, "filter_us": 67.3,
               "gain_10ke_mv_per_ke": 7.4, "scurve_enc_e": 217.1}
    figures.update(changes)
    return figures


def test_baselines_turned_into_electrons():
    from laupix.datasheet import baseline_table

    table = baseline_table({"typical": baseline_figures(train_baseline_transistor_mv=3.7)})
    assert "     - 500\n" in table
    assert "     - 1432\n" in table


def test_missing_model_figure_fails():
    from laupix.datasheet import baseline_table

    figures = baseline_figures()
    del figures["filter_us"]
    with pytest.raises(DatasheetError, match="filter_us at fast"):
        baseline_table({"typical": baseline_figures(), "fast": figures})


def test_comparison_takes_the_worst_corner_in_both_orders():
    from laupix.datasheet import comparison_table

    rows = {"nonlinearity": [0.62, 0.26], "return": [0.44, 0.71], "enc": [247.9, 219.8], "train": [0, 3],
            "trim_low_before": [474.4], "trim_high_before": [646.8], "trim_low": [42.4], "trim_high": [40.1],
            "supply_current": [18.17]}
    for order in (1, -1):
        values = {row: {corner: (value, "schematic") for corner, value in
                        zip(["typical", "fast"][::order], numbers[::order])} if len(numbers) == 2
                  else {"typical": (numbers[0], "schematic")} for row, numbers in rows.items()}
        table = comparison_table(values, {"typical": baseline_figures(), "fast": baseline_figures(scurve_enc_e=245.7)})
        assert "at most 0.62 % to 30 ke-" in table
        assert "at most 0.71 us" in table
        assert "at most 248 e- (.noise), 246 e- (model s-curve)" in table
        assert "3 of 1000 photons missed" in table
