import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from .waves import WaveError

CORNER_ORDER = ["typical", "slow", "slow_cold", "fast", "fast_mim_worst"]
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.MULTILINE | re.IGNORECASE)

# rows judged on something other than the channel's spice netlist
SOURCES = {
    "model": "model, parameters from the extracted core",
    "trim": "extracted core, mismatch samples",
    "logic": "RTL",
    "flow": "routed logic",
}
NETLISTS = {"layout": "extracted", "schematic": "schematic"}

# the channel's benches hold the extracted core beside the other blocks' schematics,
# which signoff reports as a schematic netlist
CHANNEL_SOURCE = "extracted core, other blocks schematic"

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


class DatasheetError(WaveError):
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
                # rows with samples name the corner first, as in "typical, sigma of 30 samples"
                corner = line["where"].split(",")[0].strip()
                values.setdefault(line["row"], {})[corner] = (value, line["netlist"])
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


def source_text(spec, netlists, channel=False):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if channel:
        return CHANNEL_SOURCE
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


def row_entry(spec, by_corner, channel=False):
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
        "source": source_text(spec, [by_corner[corner][1] for corner in corners], channel),
        "status": status_text(spec, values),
    }


def characteristics_table(title, rows, values, channel=False):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 30 12 12 12 12 8 16 10", "",
             "   * - Row", "     - Limit", "     - Least", "     - Typical", "     - Greatest", "     - Unit",
             "     - Source", "     - Status"]
    for name, spec in rows.items():
        if name not in values:
            lines += [f"   * - {LABELS.get(name, spec.get('about', name))}", f"     - {limit_text(spec)}", "     - no figure",
                      "     -", "     -", f"     - {spec.get('unit', '')}", "     -", "     - open"]
            continue
        entry = row_entry(spec, values[name], channel)
        least, greatest = entry["least"], entry["greatest"]
        typical = "" if entry["typical"] is None else number(entry["typical"])
        lines += [f"   * - {LABELS.get(name, spec.get('about', name))}", f"     - {limit_text(spec)}",
                  f"     - {number(least[0])} ({least[1]})", f"     - {typical}",
                  f"     - {number(greatest[0])} ({greatest[1]})", f"     - {spec.get('unit', '')}",
                  f"     - {entry['source']}", f"     - {entry['status']}"]
    return "\n".join(lines) + "\n"


def corner_table(rows, values, corners):
    """Markdown table of each row at each corner, for the README."""
    lines = ["| Row | Limit | Unit | " + " | ".join(corner.capitalize() for corner in corners) + " | Status |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, spec in rows.items():
        by_corner = values.get(name)
        if not by_corner:
            lines.append(f"| {LABELS.get(name, name)} | {limit_text(spec)} | {spec.get('unit', '')} | "
                         + " | " * len(corners) + "no figure |")
            continue
        cells = [number(by_corner[corner][0]) if corner in by_corner else "" for corner in corners]
        status = status_text(spec, [value for value, _ in by_corner.values()])
        lines.append(f"| {LABELS.get(name, name)} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines) + "\n"


def model_figures(build, corners=CORNER_ORDER[:4]):
    """Figures that the model bench printed at each corner."""
    return {corner: bench_figures(Path(build) / "laupix" / "spec" / "model" / corner / "command.log")
            for corner in corners}


def require(figures, names):
    for corner, printed in figures.items():
        missing = [name for name in names if name not in printed]
        if missing:
            raise DatasheetError(f"the model bench printed no {', '.join(missing)} at {corner}")


BASELINE_ROWS = [
    ("leakage_shift_e", "Threshold shift with 5 nA of leakage compensated, model (e-)", None),
    ("leakage_shift_estimate_e", "The same from Ileak tau_f / 2, model (e-)", None),
    ("train_baseline_transistor_mv", "Baseline after 30 photons of 20 ke- at 1 MHz, extracted core (e-)",
     "gain_10ke_mv_per_ke"),
    ("train_baseline_model_mv", "The same, model (e-)", "gain_10ke_mv_per_ke"),
    ("train_long_baseline_model_mv", "Baseline after 1000 photons of 20 ke- at 1 MHz, model (e-)",
     "gain_10ke_mv_per_ke"),
    ("filter_us", "Compensation filter time constant, model fit (us)", None),
]


def baseline_table(figures):
    """Leakage and rate shifts of the baseline; baselines in mV are turned into electrons by the gain."""
    require(figures, [name for name, _, _ in BASELINE_ROWS] + ["gain_10ke_mv_per_ke"])
    corners = list(figures)
    lines = [".. list-table:: Baseline shifts, model bench", "   :header-rows: 1", "",
             "   * - Figure"] + [f"     - {corner.capitalize()}" for corner in corners]
    for name, label, gain in BASELINE_ROWS:
        lines.append(f"   * - {label}")
        for corner in corners:
            value = figures[corner][name]
            if gain:
                value = 1000 * value / figures[corner][gain]
            lines.append(f"     - {value:.0f}" if abs(value) >= 100 else f"     - {value:.3g}")
    return "\n".join(lines) + "\n"


# Medipix2 paper, section III, table 1 (hole collection) and the count rate of the same section
MEDIPIX2 = {
    "gain": "13.25 mV/ke-",
    "nonlinearity": "under 3 % to 80 ke-",
    "return": "under 1 us below 50 ke-",
    "noise": "141 e- (low), 200 e- (high), s-curve",
    "before": "360 e- (low), 800 e- (high), one row",
    "after": "not given",
    "power": "about 8 uW at 2.2 V",
    "rate": "1 MHz without pile-up below 50 ke-",
}


def comparison_table(values, figures):
    require(figures, ["gain_10ke_mv_per_ke", "scurve_enc_e"])
    gains = [printed["gain_10ke_mv_per_ke"] for printed in figures.values()]
    scurves = [printed["scurve_enc_e"] for printed in figures.values()]

    def worst(row, pick=max):
        return pick(value for value, _ in values[row].values())

    laupix = {
        "gain": f"{min(gains):.2f} to {max(gains):.2f} mV/ke- at 10 ke-, extracted core",
        "nonlinearity": f"at most {worst('nonlinearity'):.2f} % to 30 ke-",
        "return": f"at most {worst('return'):.2f} us after 30 ke-",
        "noise": f"at most {worst('enc'):.0f} e- (.noise), {max(scurves):.0f} e- (model s-curve)",
        "before": f"{values['trim_low_before']['typical'][0]:.0f} e- (low), "
                  f"{values['trim_high_before']['typical'][0]:.0f} e- (high), 30 samples",
        "after": f"{values['trim_low']['typical'][0]:.0f} e- (low), {values['trim_high']['typical'][0]:.0f} e- (high)",
        "power": f"{values['supply_current']['typical'][0] * 1.2:.1f} uW at 1.2 V",
        "rate": f"1 MHz of 20 ke-, {worst('train'):.0f} of 1000 photons missed (model)",
    }
    labels = [("gain", "Gain"), ("nonlinearity", "Nonlinearity"), ("return", "Return to baseline"),
              ("noise", "Noise"), ("before", "Threshold dispersion before adjustment"),
              ("after", "Threshold dispersion after adjustment"), ("power", "Analog power a pixel"),
              ("rate", "Count rate")]
    lines = [".. list-table:: Laupix beside Medipix2 (hole collection)", "   :header-rows: 1",
             "   :widths: 28 36 36", "", "   * - Figure", "     - Laupix", "     - Medipix2"]
    for key, label in labels:
        lines += [f"   * - {label}", f"     - {laupix[key]}", f"     - {MEDIPIX2[key]}"]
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
        text.append(characteristics_table(title, rows, values, channel=name == "laupix"))
    text.append(f"Every figure above comes from {run}. Least and greatest are taken over the corners that "
                "each row runs at, named beside them, and the rows with mismatch samples give the sigma "
                "over 30 samples at the typical corner.\n")
    (root / "doc" / "characteristics.rst").write_text("\n".join(text))

    header = f".. generated by python3 -m laupix.datasheet from the figures of {run}\n\n"
    figures = model_figures(build)
    (root / "doc" / "baseline-shifts.rst").write_text(header + baseline_table(figures))
    channel_values = read_values(build / "laupix" / "spec" / "values.csv")
    (root / "doc" / "comparison.rst").write_text(header + comparison_table(channel_values, figures))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laupix.datasheet")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--markdown", action="store_true", help="print the README's tables instead")
    arguments = parser.parse_args(argv)
    try:
        if arguments.markdown:
            root, build = Path.cwd(), Path(arguments.build)
            for name, limits, corners in (("laupix", ["laupix.limits.toml"], CORNER_ORDER[:4]),
                                          ("csa", ["csa.limits.toml", "csa.toml"], CORNER_ORDER)):
                rows = read_limits(*(root / "signoff" / limit for limit in limits))
                print(corner_table(rows, read_values(build / name / "spec" / "values.csv"), corners))
        else:
            write(Path.cwd(), arguments.build, arguments.run)
    except DatasheetError as error:
        print(f"laupix.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
