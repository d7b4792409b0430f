import re
import subprocess
from pathlib import Path

import pytest

from laupix.ngspice import FAILURE

CASES = Path(__file__).parent / "cases"


def run_case(name):
    """Figures and reasons that the return measurement prints for one PWL case deck."""
    result = subprocess.run(["ngspice", "-b", f"return_{name}.sp"], cwd=CASES, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not FAILURE.search(output), output
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    reasons = re.findall(r"^no return figure: (.*)$", result.stdout, re.MULTILINE)
    return figures, reasons


def test_healthy_pair_returns_after_its_overshoot():
    figures, reasons = run_case("healthy")
    assert reasons == []
    assert figures["excursion_mv"] == pytest.approx(240, abs=0.5)
    assert figures["gain_mv_per_ke"] == pytest.approx(8, abs=0.02)
    assert figures["excursion_ratio"] == pytest.approx(1, abs=0.005)
    assert figures["return_us"] == pytest.approx(0.85, abs=0.002)


@pytest.mark.parametrize("name, ratio", [("half", 0.5), ("double", 2)])
def test_excursion_off_the_prediction_gives_no_return(name, ratio):
    figures, reasons = run_case(name)
    assert "return_us" not in figures
    assert figures["excursion_ratio"] == pytest.approx(ratio, rel=0.01)
    assert reasons == [f"the large photon's excursion is {ratio:g} times the small photon's prediction"]


def test_dead_channel_gives_no_return_though_its_residue_is_proportional():
    figures, reasons = run_case("dead")
    assert "return_us" not in figures
    assert "excursion_ratio" not in figures
    assert figures["gain_mv_per_ke"] == pytest.approx(0.0024, rel=0.05)
    assert reasons and reasons[0].endswith("a dead channel")


def test_output_outside_the_band_at_the_end_gives_no_return():
    figures, reasons = run_case("late")
    assert "return_us" not in figures
    assert reasons == ["the output is outside the band at the end of the run"]


@pytest.mark.parametrize("name, reason", [
    ("no_output", "the deck gives no output waveform"),
    ("no_photons", "the photon times and charges are missing or out of order"),
    ("swapped", "the photon times and charges are missing or out of order"),
    ("short", "the run does not hold both photons with their baselines"),
])
def test_missing_or_garbled_input_gives_no_figure(name, reason):
    figures, reasons = run_case(name)
    assert figures == {}
    assert reasons == [reason]
