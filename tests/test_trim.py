import os

import pytest

from laupix import trim
from laupix.waves import WaveError


def test_threshold_in_electrons_has_the_right_sign_and_scale():
    # trips 39 mV above the global level at 6.5 uV/e-
    assert trim.threshold_e(0.719, 0.680, 6.5e-6) == pytest.approx(6000)
    assert trim.threshold_e(0.680, 0.719, 6.5e-6) == pytest.approx(-6000)


def test_best_code_picks_the_nearest_from_either_side():
    assert trim.best_code({14: 6300.0, 15: 6100.0, 16: 5950.0}, 6000) == 16
    assert trim.best_code({14: 5700.0, 15: 5980.0, 16: 6150.0}, 6000) == 15
    with pytest.raises(WaveError):
        trim.best_code({}, 6000)


def test_predicted_code_follows_the_dac_slope_either_way():
    falling = {0: 6000 + 16 * 180.0, 16: 6000.0, 31: 6000 - 15 * 180.0}
    assert trim.predicted_code(falling, 6000 + 3 * 180) == 13
    rising = {0: 6000 - 16 * 180.0, 16: 6000.0, 31: 6000 + 15 * 180.0}
    assert trim.predicted_code(rising, 6000 + 3 * 180) == 19
    assert trim.predicted_code(falling, 6000 + 40 * 180) == 0
    assert trim.predicted_code(falling, 6000 - 40 * 180) == 31
    with pytest.raises(WaveError):
        trim.predicted_code({0: 1.0, 16: 1.0, 31: 1.0}, 6000)


def test_nominal_header_drops_only_the_mismatch_sections():
    header = (".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
              ".lib /kit/cornerCAP.lib cap_typ_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_tt\n"
              ".option seed=3\n")
    plain = trim.nominal_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in plain
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in plain
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in plain
    assert "mismatch" not in plain


def test_trim_refuses_a_missing_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    assert "environment" in capsys.readouterr().err


def test_trips_refuse_missing_or_chattering_sweeps(tmp_path):
    with pytest.raises(WaveError):
        trim.trips(tmp_path, 1, 1.2)
    rows = ["time v(thl_source) v(disc_l) v(disc_h)"]
    levels = [0, 0, 1.2, 0, 1.2, 1.2]
    for index, level in enumerate(levels):
        rows.append(f"{index * 1e-6} {0.70 + index * 1e-3} {level} {1.2 if index > 2 else 0}")
    (tmp_path / "sweep0.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveError):
        trim.trips(tmp_path, 1, 1.2)


def test_trips_read_each_output(tmp_path):
    rows = ["time v(thl_source) v(disc_l) v(disc_h)"]
    for index in range(6):
        rows.append(f"{index * 1e-6} {0.70 + index * 1e-3} {1.2 if index >= 2 else 0} {1.2 if index >= 4 else 0}")
    (tmp_path / "sweep0.txt").write_text("\n".join(rows) + "\n")
    levels = trim.trips(tmp_path, 1, 1.2)[0]
    assert levels["thl"] == pytest.approx(0.7015)
    assert levels["thh"] == pytest.approx(0.7035)


def fake_script(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs body as a shell script, with the deck as $2."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    fake_script(tmp_path, monkeypatch, f"cat <<'END'\n{output}\nEND\nexit {status}\n")


def test_simulate_reads_baseline_and_gain(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "baseline_v = 0.709\ngain_v_per_e = 8.5e-06")
    assert trim.simulate(tmp_path / "run", "probe", "deck\n") == (0.709, 8.5e-06)


@pytest.mark.parametrize("output, status", [
    ("baseline_v = 0.709\ngain_v_per_e = 8.5e-06\ndoAnalyses: TRAN:  Timestep too small", 0),
    ("baseline_v = 0.709\ngain_v_per_e = 8.5e-06\ntran simulation(s) aborted", 0),
    ("baseline_v = 0.709\ngain_v_per_e = 8.5e-06", 1),
    ("baseline_v = 0.709", 0),
    ("baseline_v = 0.709\ngain_v_per_e = -8.5e-06", 0),
])
def test_simulate_refuses_a_failed_or_silent_run(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(WaveError):
        trim.simulate(tmp_path / "run", "probe", "deck\n")


def test_a_transient_operating_point_fails_the_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\nbaseline_v = 0.709\ngain_v_per_e = 8.5e-06")
    with pytest.raises(WaveError):
        trim.simulate(tmp_path / "run", "probe", "deck\n")


def test_a_deck_that_stops_fails_without_another_attempt(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "baseline_v = 0.709\ngain_v_per_e = 8.5e-06\ntran simulation(s) aborted")
    run = tmp_path / "run"
    with pytest.raises(WaveError):
        trim.simulate_deck(run, "fine", "header", "netlist", [(16, 16, 5e-9, None)], 1.2)
    assert sorted(path.name for path in run.iterdir()) == ["fine.log", "fine.sp"]


def test_a_baseline_in_another_state_fails_above_or_below(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "baseline_v = 0.7084\ngain_v_per_e = 8.5e-06")
    run = tmp_path / "run"
    probes = [(16, 16, 5e-9, None)]
    assert trim.simulate_deck(run, "coarse", "header", "netlist", probes, 1.2, 0.709) == (0.7084, 8.5e-06)
    for expected in (0.765, 0.65):
        with pytest.raises(WaveError):
            trim.simulate_deck(run, "coarse", "header", "netlist", probes, 1.2, expected)
