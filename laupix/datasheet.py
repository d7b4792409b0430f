import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNER_ORDER = ["typical", "slow", "slow_cold", "fast", "fast_mim_worst"]
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.MULTILINE | re.IGNORECASE)

# rows judged on something other than a spice netlist
SOURCES = {
    "model": "model, parameters from the extracted core",
    "trim": "schematic, extracted core",
    "logic": "RTL",
    "flow": "routed logic",
}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

LABELS = {
    "enc": "ENC, 100 fF and 5 nA, from .noise",
    "enc_stretch": "ENC, stretch row",
    "nonlinearity": "Peak nonlinearity, 1 to 30 ke-",
    "return": "Return to 1 % after 30 ke-",
    "trim_low": "Low threshold dispersion after trim",
    "trim_high": "High threshold dispersion after trim",
    "trim_low_before": "Low threshold dispersion before trim",
    "trim_high_before": "High threshold dispersion before trim",
    "wake": "Wake to correct counting",
    "supply_current": "Analog supply current, enabled",
    "pd_current": "Analog supply current, power-down",
    "train": "1 MHz train of 20 ke-, pulses not counted once",
    "count": "Counting below, inside and above the window, errors",
    "count_typical": "Long counting sequence, both modes, errors",
    "stability": "Preamplifier loop phase margin",
    "startup": "Start-up from discharged nodes to correct counting",
    "model_gain": "Model gain against the extracted core",
    "logic_bench": "Logic bench, failed checks",
    "logic_reset": "Reset test, unknown outputs",
    "flow_setup": "Setup slack, slow and fast, 5 % derate",
    "flow_hold": "Hold slack, slow and fast, 5 % derate",
    "flow_route": "Detailed-route violations",
    "csa_enc": "ENC of the extracted preamplifier alone",
    "testcap_value": "Test capacitor, charge per volt of the line",
}


class DatasheetError(ValueError):
    pass


def read_limits(*paths):
    """Rows by name from limits and configuration files, in the order they are written."""
    rows = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(path):
    """Values by row and corner, with the netlist each came from."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path} lacks the columns row, where, value and netlist")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise DatasheetError(f"{path}: {line['row']} at {line['where']} is not a number") from error
                values.setdefault(line["row"], {})[line["where"]] = (value, line["netlist"])
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def bench_figures(log_path):
    """The name = number lines that a bench printed in its run log."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {log_path}: {error}") from error
    return {name: float(value) for name, value in FIGURE_LINE.findall(text)}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "reported"


def source_text(spec, netlists):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    kinds = sorted({NETLISTS.get(netlist, netlist) for netlist in netlists})
    return ", ".join(kinds)


def status_text(spec, values):
    if spec.get("stretch") and not ("min" in spec or "max" in spec):
        return "reported"
    met = all(("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
              for value in values)
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def row_entry(spec, by_corner):
    """Least, typical and greatest value of a row, with the corners of the extremes."""
    corners = sorted(by_corner, key=lambda corner: (CORNER_ORDER.index(corner)
                                                    if corner in CORNER_ORDER else len(CORNER_ORDER), corner))
    values = [by_corner[corner][0] for corner in corners]
    least = min(range(len(values)), key=lambda index: values[index])
    greatest = max(range(len(values)), key=lambda index: values[index])
    typical = by_corner["typical"][0] if "typical" in by_corner else None
    return {
        "least": (values[least], corners[least]),
        "typical": typical,
        "greatest": (values[greatest], corners[greatest]),
        "source": source_text(spec, [by_corner[corner][1] for corner in corners]),
        "status": status_text(spec, values),
    }


def characteristics_table(title, rows, values):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 30 12 12 12 12 8 16 10", "",
             "   * - Row", "     - Limit", "     - Least", "     - Typical", "     - Greatest", "     - Unit",
             "     - Source", "     - Status"]
    for name, spec in rows.items():
        if name not in values:
            lines += [f"   * - {LABELS.get(name, spec.get('about', name))}", f"     - {limit_text(spec)}", "     - no figure",
                      "     -", "     -", f"     - {spec.get('unit', '')}", "     -", "     - open"]
            continue
        entry = row_entry(spec, values[name])
        least, greatest = entry["least"], entry["greatest"]
        typical = "" if entry["typical"] is None else number(entry["typical"])
        lines += [f"   * - {LABELS.get(name, spec.get('about', name))}", f"     - {limit_text(spec)}",
                  f"     - {number(least[0])} ({least[1]})", f"     - {typical}",
                  f"     - {number(greatest[0])} ({greatest[1]})", f"     - {spec.get('unit', '')}",
                  f"     - {entry['source']}", f"     - {entry['status']}"]
    return "\n".join(lines) + "\n"


def write(root, build, run):
    root, build = Path(root), Path(build)
    configurations = [("laupix", "Channel, sign-off of signoff/laupix.toml",
                       [root / "signoff" / "laupix.limits.toml"]),
                      ("csa", "Drawn core, sign-off of signoff/csa.toml",
                       [root / "signoff" / "csa.limits.toml", root / "signoff" / "csa.toml"])]
    text = [f".. generated by python3 -m laupix.datasheet from the figures of {run}", ""]
    for name, title, limits in configurations:
        rows = read_limits(*limits)
        values = read_values(build / name / "spec" / "values.csv")
        text.append(characteristics_table(title, rows, values))
    text.append(f"Every figure above comes from {run}. Least and greatest are taken over the corners that "
                "each row runs at, named beside them, and the rows with mismatch samples give the sigma "
                "over 30 samples at the typical corner.\n")
    (root / "doc" / "characteristics.rst").write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.datasheet")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    arguments = parser.parse_args(argv)
    try:
        write(Path.cwd(), arguments.build, arguments.run)
    except DatasheetError as error:
        print(f"laupix.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
