import numpy as np
import pytest

from laupix import waves


def write(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "w.txt", "time v(out) v(dout)\n0 0.72 0\n1e-9 0.70 1.2\n")
    table = waves.read_table(path, ["v(dout)", "v(out)"])
    assert table["v(out)"][1] == pytest.approx(0.70)
    assert table["v(dout)"][1] == pytest.approx(1.2)
    assert table["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n",
    "time v(out)\n0 0.7\n1e-9 abc\n",
    "time v(out)\n0 0.7\n1e-9\n",
    "time v(out)\n1e-9 0.7\n0 0.7\n",
    "time v(out)\n0 nan\n",
])
def test_table_refuses_garbled_files(tmp_path, text):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(waves.WaveError):
        waves.read_table(path, ["v(out)"])


def test_table_refuses_missing_file_and_column(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.txt", ["v(out)"])
    path = write(tmp_path / "w.txt", "time v(out)\n0 0.7\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path, ["v(in)"])


def test_crossings_interpolate_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(waves.WaveError):
        waves.crossings(time, value, 0.25, "both")


def test_settled_after_finds_last_excursion():
    time = np.linspace(0.0, 10.0, 101)
    value = np.where(time < 4.0, 1.0, 0.0)
    value[70] = 0.5
    assert waves.settled_after(time, value, 0.0, 0.1, 1.0) == pytest.approx(7.1)
    assert waves.settled_after(time, value, 0.0, 0.1, 8.0) == pytest.approx(8.0)
    unsettled = np.where(time < 9.95, 0.0, 1.0)
    with pytest.raises(waves.WaveError):
        waves.settled_after(time, unsettled, 0.0, 0.1, 0.0)
