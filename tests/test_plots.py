import numpy as np
import pytest

from laupix.plots import CHARGES, peaks, pulses
from laupix.waves import WaveError


def write_pulses(folder, gain):
    time = np.linspace(0, 350e-9, 701)
    for index, charge in enumerate(CHARGES):
        shape = np.where(time > 100e-9, (time - 100e-9) / 40e-9 * np.exp(1 - (time - 100e-9) / 40e-9), 0)
        out = 0.7 - gain * charge * shape
        rows = "\n".join(f"{t:.6e} {v:.9e}" for t, v in zip(time, out))
        (folder / f"pulse{index}.txt").write_text(f"time v(xchan.out)\n{rows}\n")


def test_peaks_follow_the_charge(tmp_path):
    write_pulses(tmp_path, 7.5e-6)
    found = peaks(pulses(tmp_path))
    assert found == pytest.approx(7.5e-6 * np.array(CHARGES), rel=1e-3)


def test_baseline_removed_and_time_from_the_photon(tmp_path):
    write_pulses(tmp_path, 7.5e-6)
    time, out = pulses(tmp_path)[10000]
    assert out[time < 0] == pytest.approx(0, abs=1e-9)
    assert time[np.argmin(out)] == pytest.approx(40e-9, abs=1e-9)


def test_missing_pulse_fails(tmp_path):
    write_pulses(tmp_path, 7.5e-6)
    (tmp_path / "pulse3.txt").unlink()
    with pytest.raises(WaveError, match="cannot read"):
        pulses(tmp_path)


def test_noise_parts_required(tmp_path):
    from laupix.plots import model_figures

    (tmp_path / "command.log").write_text("noise_enc_e = 219.6\nenc_series_e = 160.5\nenc_parallel_e = 145.2\n")
    with pytest.raises(WaveError, match="enc_leakage_shot_e"):
        model_figures(tmp_path)
    (tmp_path / "command.log").write_text("noise_enc_e = 219.6\nenc_series_e = 160.5\nenc_parallel_e = 145.2\n"
                                          "enc_leakage_shot_e = 45.9\n")
    assert model_figures(tmp_path)["enc_series_e"] == 160.5
