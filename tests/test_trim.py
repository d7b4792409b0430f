import os
from pathlib import Path

import numpy as np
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


CASES = Path(__file__).parent / "cases"


def test_seed_of_reads_the_header_once():
    assert trim.seed_of(".lib x mos_tt_mismatch\n.option seed=17 rshunt=1e12\n.temp 0\n") == 17
    with pytest.raises(WaveError):
        trim.seed_of(".lib x mos_tt_mismatch\n.temp 0\n")
    with pytest.raises(WaveError):
        trim.seed_of(".option seed=1\n.option seed=2\n")


def test_codes_file_maps_each_seed_to_its_codes():
    assert trim.read_codes(CASES / "trim_codes.txt") == {1: (15, 20), 2: (22, 29)}


@pytest.mark.parametrize("text", [
    "",
    "1 15 20\n",
    "seed thl_code thh_code\n",
    "seed thl_code thh_code\n1 15\n",
    "seed thl_code thh_code\n1 15 20\n1 16 21\n",
    "seed thl_code thh_code\n1 15 32\n",
    "seed thl_code thh_code\n1 -1 20\n",
])
def test_codes_file_refuses_garbled_lines(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        trim.read_codes(path)


def test_codes_file_refuses_a_word_or_a_missing_file(tmp_path):
    with pytest.raises(WaveError):
        trim.read_codes(CASES / "trim_codes_garbled.txt")
    with pytest.raises(WaveError):
        trim.read_codes(tmp_path / "missing.txt")


def write_sample(folder, name, seed, log):
    sample = folder / name
    sample.mkdir(parents=True)
    (sample / "header.spice").write_text(f"* {name}\n.option seed={seed} rshunt=1e12\n.temp 27\n")
    (sample / "command.log").write_text(log)


def test_collect_takes_each_sample_codes_by_its_seed(tmp_path):
    write_sample(tmp_path, "typical_sample_10", 10, "thl_code = 3\nthh_code = 30\n")
    write_sample(tmp_path, "typical_sample_2", 2, "thl_code = 22\nthh_code = 29\n")
    assert trim.collect(tmp_path) == "seed thl_code thh_code\n2 22 29\n10 3 30\n"


def test_collect_refuses_an_empty_run_or_a_sample_without_codes(tmp_path):
    with pytest.raises(WaveError):
        trim.collect(tmp_path)
    write_sample(tmp_path, "typical_sample_1", 1, "thl_code = 3\nlaupix.trim: ngspice failed\n")
    with pytest.raises(WaveError):
        trim.collect(tmp_path)


def test_dispersion_centres_the_mean_and_keeps_each_gain():
    # trips 100 e- either side of the target at 8 uV/e-, about an arbitrary global level
    gain = [8.0, 8.0, 8.0]
    trips = [500 + (6000 + offset) * 8e-3 for offset in (-100, 0, 100)]
    thresholds = trim.dispersion(trips, gain, 6000)
    assert thresholds == pytest.approx([5900, 6000, 6100])
    assert np.std(thresholds, ddof=1) == pytest.approx(100)
    # equal trips with gains of 8 and 16 uV/e- put the global level at 476 mV, so they read
    # 72 mV over each gain, in either order
    assert trim.dispersion([548.0, 548.0], [8.0, 16.0], 6000) == pytest.approx([9000, 4500])
    assert trim.dispersion([548.0, 548.0], [16.0, 8.0], 6000) == pytest.approx([4500, 9000])
    with pytest.raises(WaveError):
        trim.dispersion([548.0], [8.0], 6000)
    with pytest.raises(WaveError):
        trim.dispersion([548.0, 549.0], [8.0, 0.0], 6000)


def fixed_log(gain, trip_l, trip_h):
    return f"gain_uv_per_e = {gain}\nthl_trip_mv = {trip_l}\nthh_trip_mv = {trip_h}\n"


def test_report_gives_the_sigma_of_each_corner_and_side(tmp_path):
    # low trips 50 e- apart at 8 uV/e- (sigma 35.4), high trips 200 e- apart (sigma 141.4)
    write_sample(tmp_path, "typical_hot_sample_1", 1, fixed_log(8.0, 700.0, 750.0))
    write_sample(tmp_path, "typical_hot_sample_2", 2, fixed_log(8.0, 700.4, 748.4))
    write_sample(tmp_path, "typical_cold_sample_1", 1, fixed_log(8.0, 700.0, 750.0))
    write_sample(tmp_path, "typical_cold_sample_2", 2, fixed_log(8.0, 700.0, 750.0))
    lines = trim.report(tmp_path).splitlines()
    assert "typical_cold thl_sigma_e = 0.0" in lines[0]
    assert "typical_hot thl_sigma_e = 35.4" in lines[2]
    assert "typical_hot thh_sigma_e = 141.4" in lines[3]


def test_report_refuses_a_sample_without_trips(tmp_path):
    write_sample(tmp_path, "typical_hot_sample_1", 1, fixed_log(8.0, 700.0, 750.0))
    write_sample(tmp_path, "typical_hot_sample_2", 2, "gain_uv_per_e = 8.0\nthl_trip_mv = 700.1\n")
    with pytest.raises(WaveError):
        trim.report(tmp_path)


def test_relative_window_is_taken_from_the_baseline():
    text = trim.deck("header", "netlist", [(15, 20, 5e-9, trim.Relative(-0.012, 0.016, 2e3))], 1.2)
    assert "let low = baseline -0.012000" in text
    assert "let high = baseline +0.016000" in text
    assert "alterparam ramp = 1.5e-05" in text
    # code 15 on the low side and 20 on the high side
    assert "alterparam tl0 = 1.2\nalterparam tl1 = 1.2\nalterparam tl2 = 1.2\nalterparam tl3 = 1.2\nalterparam tl4 = 0" in text
    assert "alterparam th0 = 0\nalterparam th1 = 0\nalterparam th2 = 1.2\nalterparam th3 = 0\nalterparam th4 = 1.2" in text


def test_fixed_codes_follow_the_header_seed(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=2 rshunt=1e12\n")
    sweep = "\n".join(["time v(thl_source) v(disc_l) v(disc_h)"] +
                      [f"{index * 1e-6} {0.700 + index * 1e-3} {1.2 if index >= 2 else 0} "
                       f"{1.2 if index >= 4 else 0}" for index in range(6)])
    fake_script(tmp_path, monkeypatch, f"cat > sweep0.txt <<'END'\n{sweep}\nEND\n"
                "grep -c 'alterparam th. = 1.2' $2 > high_bits.txt\n"
                "echo 'baseline_v = 0.709'\necho 'gain_v_per_e = 8e-06'\n")
    found = trim.fixed(tmp_path / "run", header, "netlist", 1.2, 5e-9, {1: (15, 20), 2: (22, 29)})
    assert (found["thl_code"], found["thh_code"]) == (22, 29)
    assert (tmp_path / "run" / "fixed" / "high_bits.txt").read_text().strip() == "4"
    assert found["thl_trip_mv"] == pytest.approx(701.5)
    assert found["thh_trip_mv"] == pytest.approx(703.5)
    assert found["gain_uv_per_e"] == pytest.approx(8.0)
    with pytest.raises(WaveError):
        trim.fixed(tmp_path / "run", header, "netlist", 1.2, 5e-9, {1: (15, 20)})
