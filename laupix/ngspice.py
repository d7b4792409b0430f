import math
import os
import re
import subprocess
from pathlib import Path

from .waves import WaveError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

FAILURE = re.compile(r"^Error.*|.*error:.*|.*simulation\(s\) aborted.*|.*Timestep too small.*"
                     r"|.*Transient op started.*", re.MULTILINE)


def run_deck(folder, name, text):
    """Write and run a deck in folder; return ngspice's output, or fail on any sign of a failed run.

    A transient that fell back to ngspice's transient operating point counts as failed, because
    the compensation node then starts unsettled.
    """
    path = folder / f"{name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    failure = FAILURE.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise WaveError(f"ngspice failed on {name} ({reason}), see {name}.log")
    return result.stdout


def check_log(path):
    """Refuse a deck's log that shows a failed run or a transient operating point."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    failure = FAILURE.search(text)
    if failure:
        raise WaveError(f"{path} shows a failed run: {failure.group(0).strip()}")


def figures(output, names, source):
    """The 'name = number' lines of a run, every one of names required."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE):
        if name in names:
            try:
                number = float(value)
            except ValueError as error:
                raise WaveError(f"{source} printed {name} = {value}, not a number") from error
            if not math.isfinite(number):
                raise WaveError(f"{source} printed {name} = {value}, not a finite number")
            found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{source} printed no {', '.join(missing)}")
    return found


def environment():
    """Run folder, corner header, cell netlist and logic supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDDD"]))
    except (KeyError, ValueError) as error:
        raise WaveError(f"the sign-off environment is incomplete ({error})") from error


def channel_deck_head(title, header, netlist):
    """Title and includes of a deck that holds the whole channel with its sensor and periphery."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'channel.sp'}",
        f".include {STDCELLS}",
        f".include {ROOT / 'bench' / 'fixtures' / 'periphery.sp'}",
        f".include {ROOT / 'bench' / 'fixtures' / 'supplies.sp'}",
        f".include {ROOT / 'bench' / 'fixtures' / 'analog.sp'}",
    ]
