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
