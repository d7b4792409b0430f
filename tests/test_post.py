from pathlib import Path

import numpy as np
import pytest

from laupix import lfsr, post

CASES = Path(__file__).parent / "cases"

SUPPLY = 1.2
STEP = 1e-9


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return str(path)


def readout_waves(path, counts, clock_edges=13, spacing=2e-6, counted=()):
    """clk bursts at 50 MHz, spacing apart from 1 us, with dout shifting each count's word out first bit
    first, and v(counted) rising at each time in counted."""
    time = np.arange(0.0, spacing * len(counts) + 1e-6, STEP)
    clk = np.zeros_like(time)
    dout = np.zeros_like(time)
    for index, count in enumerate(counts):
        start = 1e-6 + index * spacing
        word = lfsr.state_after(count)
        bits = [(word >> (12 - position)) & 1 for position in range(13)]
        for edge in range(clock_edges):
            rise = start + edge * 20e-9
            clk[(time >= rise) & (time < rise + 10e-9)] = SUPPLY
        for position, bit in enumerate(bits):
            begin = start - 20e-9 + position * 20e-9
            dout[(time >= begin) & (time < begin + 20e-9)] = SUPPLY * bit
    edges = np.zeros_like(time)
    for when in counted:
        edges[(time >= when) & (time < when + 100e-9)] = SUPPLY
    return write_waves(path, {"time": time, "v(clk)": clk, "v(dout)": dout, "v(counted)": edges})


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


# readouts at 1 and 11 us, four photons between them judged from 2 us
PHOTONS = ["3e-6=0", "5e-6=1", "7e-6=0", "9e-6=1"]


def count_arguments(waves, photons=PHOTONS, accept="1.5e-6", log=CASES / "count_run.log"):
    return ["count", waves, "--start", "2e-6", "--accept", accept, "--log", str(log), "--supply", "1.2",
            "--photons", *photons]


def test_count_judges_each_photon_and_readout(tmp_path, capsys):
    waves = readout_waves(tmp_path / "w.txt", [0, 2], spacing=10e-6, counted=[5.6e-6, 9.6e-6])
    assert post.main(count_arguments(waves)) == 0
    assert figures(capsys) == {"photon1_errors": "0", "photon2_errors": "0", "photon3_errors": "0",
                               "photon4_errors": "0", "readout1_count": "0", "readout2_count": "2",
                               "errors": "0"}


def test_count_a_lost_and_an_extra_count_give_two_errors(tmp_path, capsys):
    # the readout holds the right total, so only the photons show both errors
    waves = readout_waves(tmp_path / "w.txt", [0, 2], spacing=10e-6, counted=[5.6e-6, 7.6e-6])
    assert post.main(count_arguments(waves)) == 0
    result = figures(capsys)
    assert [result[f"photon{index}_errors"] for index in range(1, 5)] == ["0", "0", "1", "1"]
    assert result["errors"] == "2"

    # a stray edge outside every acceptance window is charged to the photon after it
    waves = readout_waves(tmp_path / "s.txt", [0, 2], spacing=10e-6, counted=[5.6e-6, 8.7e-6])
    assert post.main(count_arguments(waves)) == 0
    result = figures(capsys)
    assert [result[f"photon{index}_errors"] for index in range(1, 5)] == ["0", "0", "0", "2"]
    assert result["errors"] == "2"


def test_count_a_swapped_expectation_fails_in_either_order(tmp_path, capsys):
    first = readout_waves(tmp_path / "f.txt", [0, 1], spacing=10e-6, counted=[3.6e-6])
    second = readout_waves(tmp_path / "s.txt", [0, 1], spacing=10e-6, counted=[5.6e-6])
    for waves, right, wrong in ((first, ["3e-6=1", "5e-6=0"], ["3e-6=0", "5e-6=1"]),
                                (second, ["3e-6=0", "5e-6=1"], ["3e-6=1", "5e-6=0"])):
        assert post.main(count_arguments(waves, right)) == 0
        assert figures(capsys)["errors"] == "0"
        assert post.main(count_arguments(waves, wrong)) == 0
        assert figures(capsys)["errors"] == "2"


def test_count_adds_a_readout_that_differs_from_its_photons(tmp_path, capsys):
    for counts, errors in (([0, 3], "1"), ([0, 0], "2"), ([1, 2], "1")):
        waves = readout_waves(tmp_path / "w.txt", counts, spacing=10e-6, counted=[5.6e-6, 9.6e-6])
        assert post.main(count_arguments(waves)) == 0
        assert figures(capsys)["errors"] == errors


def test_count_refuses_short_bursts_late_photons_and_missing_records(tmp_path):
    waves = readout_waves(tmp_path / "w.txt", [0, 2], clock_edges=12, spacing=10e-6, counted=[5.6e-6, 9.6e-6])
    assert post.main(count_arguments(waves)) == 1
    waves = readout_waves(tmp_path / "v.txt", [0], spacing=10e-6, counted=[5.6e-6, 9.6e-6])
    assert post.main(count_arguments(waves)) == 1
    assert post.main(count_arguments(str(tmp_path / "none.txt"))) == 1


def test_count_refuses_a_log_of_a_failed_run(tmp_path):
    waves = readout_waves(tmp_path / "w.txt", [0, 2], spacing=10e-6, counted=[5.6e-6, 9.6e-6])
    assert post.main(count_arguments(waves)) == 0
    for log in ("count_transient_op.log", "count_timestep.log", "none.log"):
        assert post.main(count_arguments(waves, log=CASES / log)) == 1


def test_count_refuses_a_garbled_record(tmp_path):
    assert post.main(count_arguments(str(CASES / "count_garbled.txt"))) == 1
    assert post.main(count_arguments(str(CASES / "count_no_counted.txt"))) == 1


def test_count_refuses_a_garbled_photon_list(tmp_path):
    waves = readout_waves(tmp_path / "w.txt", [0, 2], spacing=10e-6, counted=[5.6e-6, 9.6e-6])
    for garbled in (["3e-6"], ["3e-6=2"], ["3e-6:1"], ["x=1"], ["3e-6=1=1"], ["nan=1"]):
        with pytest.raises(SystemExit):
            post.main(count_arguments(waves, garbled))
    for disordered in (["5e-6=1", "3e-6=0"], ["3e-6=0", "4e-6=1"], ["1e-6=0", "5e-6=1"]):
        assert post.main(count_arguments(waves, disordered)) == 1
    assert post.main(count_arguments(waves, accept="0")) == 1


def configured_waves(path, changes, counts=(0, 2), middle=None):
    """Readouts as readout_waves, with the configuration pins set to (test_en, trim_h, trim_l)
    from each change's time on."""
    time = np.arange(0.0, 2e-6 * len(counts) + 1e-6, STEP)
    columns = {"time": time}
    for pin in post.CONFIG_PINS:
        columns[f"v({pin})"] = np.zeros_like(time)
    for when, (test_en, trim_h, trim_l) in changes:
        later = time >= when
        columns["v(test_en)"][later] = SUPPLY * test_en
        for bit in range(5):
            columns[f"v(th{bit})"][later] = SUPPLY * ((trim_h >> bit) & 1)
            columns[f"v(tl{bit})"][later] = SUPPLY * ((trim_l >> bit) & 1)
    if middle:
        columns[f"v({middle})"][:] = SUPPLY / 2
    readout = readout_waves(path, counts, counted=[1.7e-6, 2.3e-6])
    table = np.loadtxt(readout, skiprows=1)
    columns["v(clk)"] = table[:, 1]
    columns["v(dout)"] = table[:, 2]
    columns["v(counted)"] = table[:, 3]
    return write_waves(path, columns)


def pin_arguments(waves, *settings):
    return ["count", waves, "--start", "1.4e-6", "--accept", "0.5e-6", "--photons", "1.6e-6=1", "2.2e-6=1",
            "--log", str(CASES / "count_run.log"), "--supply", "1.2", "--pins", *settings]


def test_pins_read_both_trim_codes_and_test_en(tmp_path, capsys):
    waves = configured_waves(tmp_path / "w.txt", [(0.0, (0, 16, 16)), (1.5e-6, (1, 1, 30))])
    assert post.main(pin_arguments(waves, "1e-6=0,16,16", "2e-6=1,1,30")) == 0
    result = figures(capsys)
    assert (result["pins1_test_en"], result["pins1_trim_h"], result["pins1_trim_l"]) == ("0", "16", "16")
    assert (result["pins2_test_en"], result["pins2_trim_h"], result["pins2_trim_l"]) == ("1", "1", "30")
    assert result["errors"] == "0"


def test_pins_refuse_swapped_codes_in_either_order(tmp_path):
    waves = configured_waves(tmp_path / "w.txt", [(0.0, (1, 1, 30))])
    assert post.main(pin_arguments(waves, "1e-6=1,30,1")) == 1
    swapped = configured_waves(tmp_path / "s.txt", [(0.0, (1, 30, 1))])
    assert post.main(pin_arguments(swapped, "1e-6=1,1,30")) == 1
    assert post.main(pin_arguments(waves, "1e-6=0,1,30")) == 1
    assert post.main(pin_arguments(waves, "1e-6=1,16,30")) == 1


def test_pins_refuse_a_missing_pin_a_mid_rail_level_and_a_garbled_setting(tmp_path):
    waves = readout_waves(tmp_path / "w.txt", [0, 2], counted=[1.7e-6, 2.3e-6])
    assert post.main(pin_arguments(waves, "1e-6=1,16,16")) == 1
    middle = configured_waves(tmp_path / "m.txt", [(0.0, (1, 16, 16))], middle="th2")
    assert post.main(pin_arguments(middle, "1e-6=1,16,16")) == 1
    for garbled in ("1e-6=1,16", "1e-6:1,16,16", "1e-6=2,16,16", "1e-6=1,32,16"):
        with pytest.raises(SystemExit):
            post.main(pin_arguments(middle, garbled))


def ready_waves(path, photons, counted, baseline_offsets, amplitude=0.065, period=2e-6, strays=(),
                single=None):
    time = np.arange(0.0, photons[-1] + period + 1e-6, 5e-9)
    out = np.full_like(time, 0.72)

    def edges(counts):
        level = np.zeros_like(time)
        for when, count in zip(photons, counts):
            for index in range(count):
                start = when + 200e-9 + index * 300e-9
                level[(time >= start) & (time < start + 100e-9)] = SUPPLY
        for start in strays:
            level[(time >= start) & (time < start + 100e-9)] = SUPPLY
        return level

    for when, offset in zip(photons, baseline_offsets):
        out[(time >= when - period / 2) & (time < when)] = 0.72 + offset
        out[(time >= when + 20e-9) & (time < when + 100e-9)] = 0.72 - amplitude
    columns = {"time": time, "v(xchan.out)": out, "v(counted)": edges(counted)}
    if single is not None:
        columns["v(counted_single)"] = edges(single)
    return write_waves(path, columns)


def ready_arguments(waves, reference, figure, start, photons, reference_first="10e-6", runs=None, modes=()):
    runs = runs or [f"run={waves}@{start},10e-6"]
    arguments = ["ready", "--figure", figure, "--period", "2e-6", "--photons", str(photons),
                 "--accept", "1.5e-6", "--charge", "10000", "--supply", "1.2",
                 "--reference", reference, "--reference-first", reference_first]
    for run in runs:
        arguments += ["--run", run]
    for mode in modes:
        arguments += ["--mode", mode]
    return arguments


def test_ready_waits_for_single_counts(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(6)]
    waves = ready_waves(tmp_path / "w.txt", photons, [0, 2, 1, 1, 1, 1], [0.0] * 6)
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 6, [0.0] * 6)
    assert post.main(ready_arguments(waves, reference, "wake_us", "5e-6", 6)) == 0
    result = figures(capsys)
    assert float(result["wake_us"]) == pytest.approx(9.0)
    assert float(result["gain_run_uv_per_e"]) == pytest.approx(6.5)
    assert int(result["errors_before_ready_run_window"]) == 2


def test_ready_judges_every_edge_from_the_start(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(6)]
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 6, [0.0] * 6)
    # a stray edge between the start and the first photon makes the first photon wrong
    stray = ready_waves(tmp_path / "s.txt", photons, [1] * 6, [0.0] * 6, strays=[7e-6])
    assert post.main(ready_arguments(stray, reference, "wake_us", "5e-6", 6)) == 0
    assert float(figures(capsys)["wake_us"]) == pytest.approx(7.0)
    # before the start it is not judged
    assert post.main(ready_arguments(stray, reference, "wake_us", "8e-6", 6)) == 0
    assert float(figures(capsys)["wake_us"]) == pytest.approx(2.0)
    # a lost photon and a stray edge after its slot do not cancel; the stray is the next photon's
    swapped = ready_waves(tmp_path / "l.txt", photons, [1, 1, 0, 1, 1, 1], [0.0] * 6, strays=[15.8e-6])
    assert post.main(ready_arguments(swapped, reference, "wake_us", "5e-6", 6)) == 0
    result = figures(capsys)
    assert float(result["wake_us"]) == pytest.approx(13.0)
    assert int(result["errors_before_ready_run_window"]) == 2


def test_ready_takes_the_worst_run_and_mode_in_either_order(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(6)]
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 6, [0.0] * 6)
    early = ready_waves(tmp_path / "e.txt", photons, [0, 1, 1, 1, 1, 1], [0.0] * 6, single=[1] * 6)
    late = ready_waves(tmp_path / "l.txt", photons, [1] * 6, [0.0] * 6, single=[2, 2, 0, 1, 1, 1])
    modes = ["window=counted", "single=counted_single"]
    for runs in ([f"a={early}@5e-6,10e-6", f"b={late}@5e-6,10e-6"],
                 [f"b={late}@5e-6,10e-6", f"a={early}@5e-6,10e-6"]):
        assert post.main(ready_arguments(early, reference, "wake_us", "5e-6", 6, runs=runs, modes=modes)) == 0
        result = figures(capsys)
        assert float(result["wake_us"]) == pytest.approx(11.0)
        assert float(result["ready_a_window_us"]) == pytest.approx(7.0)
        assert float(result["ready_b_single_us"]) == pytest.approx(11.0)
        assert float(result["ready_b_window_us"]) == pytest.approx(5.0)
    for order in (modes, modes[::-1]):
        runs = [f"b={late}@5e-6,10e-6"]
        assert post.main(ready_arguments(late, reference, "wake_us", "5e-6", 6, runs=runs, modes=order)) == 0
        assert float(figures(capsys)["wake_us"]) == pytest.approx(11.0)


def test_ready_refuses_a_garbled_run_or_a_missing_mode_column(tmp_path):
    photons = [10e-6 + index * 2e-6 for index in range(4)]
    waves = ready_waves(tmp_path / "w.txt", photons, [1] * 4, [0.0] * 4)
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 4, [0.0] * 4)
    for garbled in (f"run={waves}", f"{waves}@0,10e-6", f"run={waves}@20e-6,10e-6", f"run={waves}@0"):
        with pytest.raises(SystemExit):
            post.main(ready_arguments(waves, reference, "wake_us", "0", 4, runs=[garbled]))
    modes = ["single=counted_single"]
    assert post.main(ready_arguments(waves, reference, "wake_us", "0", 4, modes=modes)) == 1


def test_ready_waits_for_the_baseline_above_or_below(tmp_path, capsys):
    photons = [10e-6 + index * 2e-6 for index in range(5)]
    volts_per_100_electrons = 0.065 / 100
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 5, [0.0] * 5)
    for sign in (1, -1):
        offsets = [sign * 3 * volts_per_100_electrons, sign * 2 * volts_per_100_electrons, 0, 0, 0]
        waves = ready_waves(tmp_path / f"w{sign}.txt", photons, [1] * 5, offsets)
        assert post.main(ready_arguments(waves, reference, "start_us", "0", 5)) == 0
        assert float(figures(capsys)["start_us"]) == pytest.approx(14.0)


def test_ready_holds_the_baseline_to_the_reference_run_not_its_own_end(tmp_path, capsys):
    # both runs drift by 300 e- over the train; the reference starts 30 us later in its own record
    photons = [10e-6 + index * 2e-6 for index in range(5)]
    step = 0.065 / 100
    drift = [index * 0.75 * step for index in range(5)]
    waves = ready_waves(tmp_path / "w.txt", photons, [1] * 5, drift)
    shifted = [when + 30e-6 for when in photons]
    reference = ready_waves(tmp_path / "r.txt", shifted, [1] * 5, drift)
    assert post.main(ready_arguments(waves, reference, "wake_us", "0", 5, "40e-6")) == 0
    assert float(figures(capsys)["wake_us"]) == pytest.approx(10.0)

    # a flat reference leaves the drifting run settled only at its last two photons
    flat = ready_waves(tmp_path / "f.txt", shifted, [1] * 5, [drift[-1]] * 5)
    assert post.main(ready_arguments(waves, flat, "wake_us", "0", 5, "40e-6")) == 0
    assert float(figures(capsys)["wake_us"]) == pytest.approx(16.0)


def test_ready_refuses_a_record_that_is_too_short_or_never_ready(tmp_path):
    photons = [10e-6 + index * 2e-6 for index in range(3)]
    waves = ready_waves(tmp_path / "w.txt", photons, [1, 1, 0], [0.0] * 3)
    reference = ready_waves(tmp_path / "r.txt", photons, [1] * 3, [0.0] * 3)
    arguments = ready_arguments(waves, reference, "wake_us", "0", 3)
    assert post.main(arguments) == 1
    arguments[arguments.index("--photons") + 1] = "5"
    assert post.main(arguments) == 1


def test_ready_refuses_a_missing_or_short_reference(tmp_path):
    photons = [10e-6 + index * 2e-6 for index in range(4)]
    waves = ready_waves(tmp_path / "w.txt", photons, [1] * 4, [0.0] * 4)
    assert post.main(ready_arguments(waves, str(tmp_path / "none.txt"), "wake_us", "0", 4)) == 1
    short = ready_waves(tmp_path / "s.txt", photons[:2], [1] * 2, [0.0] * 2)
    assert post.main(ready_arguments(waves, short, "wake_us", "0", 4)) == 1
