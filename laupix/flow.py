import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
RUN = Path("ihp-sg13g2") / "pixel_logic" / "base"
ROUTE_ERRORS = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def read_slacks(path):
    """Slack of each corner from the report that flow/corners.tcl writes, keyed by (corner, name)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the corner slack report {path}: {error.strerror}") from error
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            corner, name, value = fields
            value = float(value)
        except ValueError:
            raise FlowError(f"{path}:{number}: cannot read '{line}'") from None
        if name not in SLACKS or not math.isfinite(value):
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        slacks[corner, name] = value
    missing = [f"{corner} {name}" for corner in CORNERS for name in SLACKS if (corner, name) not in slacks]
    if missing:
        raise FlowError(f"{path} has no {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    return {name: min(slacks[corner, name] for corner in CORNERS) for name in SLACKS}


def route_violations(path):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read the detailed route metrics {path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error
    count = metrics.get(ROUTE_ERRORS) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{path} has no count of violations under {ROUTE_ERRORS}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the slack and route figures of a finished flow run.")
    parser.add_argument("work", type=Path, help="the flow's work folder (build/flow)")
    arguments = parser.parse_args(argv)
    try:
        slacks = read_slacks(arguments.work / "reports" / RUN / "6_corner_slack.rpt")
        violations = route_violations(arguments.work / "logs" / RUN / "5_2_route.json")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold = (slacks[corner, name] for name in SLACKS)
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    for name, value in worst_slacks(slacks).items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
