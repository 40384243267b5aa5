"""Writes doc/crossings.md from the runs that crossings/run leaves in build/crossings."""

import argparse
import csv
import json
import os
import sys
import tomllib

CONFIG = "crossings/channel_crossings.toml"
VARIANTS = (("cf_minus10", "Cf -10%"), ("nominal", "Cf nominal"), ("cf_plus10", "Cf +10%"))
CF_ROWS = ("phase_margin", "cm_phase_margin", "settling")
PASSED = "pass"


# READING THE RUNS

def read_values(path):
    """Rows of a values.csv as {row: [(where, value, unit)]}, in file order."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a values table")
            values = {}
            for line in reader:
                values.setdefault(line["row"], []).append(
                    (line["where"], float(line["value"]), line["unit"]))
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    return values


def read_statuses(path, abouts):
    """Status text of every row in a table.md, by row name, matched through the rows' about text."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    names = {about: name for name, about in abouts.items()}
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: a row with {len(cells)} columns, not 8")
        if cells[0] in names:
            statuses[names[cells[0]]] = cells[7]
    return statuses


def read_report(path):
    """Status and text of every spec item of a report.json."""
    try:
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        items = report["checks"]["spec"]["items"]
        return {item["name"]: (item["status"], item["text"]) for item in items}
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: no spec items ({error})") from error


def read_command(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().strip()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error


# WRITING

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def worst(points, spec):
    """The point furthest past or nearest to its limit."""
    def margin(point):
        value = point[1]
        sides = []
        if "min" in spec:
            sides.append(value - spec["min"])
        if "max" in spec:
            sides.append(spec["max"] - value)
        return min(sides)
    return min(points, key=margin)


def spread(points):
    """Lowest and highest value of a row's points."""
    values = [value for _, value, _ in points]
    return min(values), max(values)


def corner_table(config):
    lines = ["| Corner | Transistors | Passives | Supply | Temperature |", "|---|---|---|---|---|"]
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']:.1f} V "
                     f"| {corner['temp']:g} C |")
    return lines


def crossing_table(specs, crossings, values, items):
    header = "| Row | Limit | " + " | ".join(crossings) + " | Result |"
    lines = [header, "|" + "---|" * (len(crossings) + 3)]
    for spec in specs:
        status, text = items.get(spec["name"], ("missing", "no item in the report"))
        points = {where: value for where, value, _ in values.get(spec["name"], [])}
        cells = [f"{points[name]:.4g}" if name in points else "-" for name in crossings]
        result = "met" if status == PASSED else f"**{status}**"
        lines.append(f"| {spec['name']} ({spec.get('unit', '')}) | {limit_text(spec)} | "
                     + " | ".join(cells) + f" | {result} |")
    return lines


def build(folder):
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    specs = {spec["name"]: spec for spec in config["spec"]}
    abouts = {name: spec.get("about", name) for name, spec in specs.items()}
    crossings = [corner["name"] for corner in config["corner"]
                 if corner["name"] not in ("typical", "slow", "fast")]

    nominal = os.path.join(folder, "nominal")
    items = read_report(os.path.join(nominal, "report.json"))
    runs = {"nominal": (read_values(os.path.join(nominal, "spec", "values.csv")),
                        {name: ("met" if status == PASSED else text)
                         for name, (status, text) in items.items()},
                        read_command(os.path.join(folder, "nominal.cmd")))}
    for variant, _ in VARIANTS:
        if variant == "nominal":
            continue
        spec_folder = os.path.join(folder, variant, "run", "spec")
        runs[variant] = (read_values(os.path.join(spec_folder, "values.csv")),
                         read_statuses(os.path.join(spec_folder, "table.md"), abouts),
                         read_command(os.path.join(folder, f"{variant}.cmd")))

    failures = [(name, text) for name, (status, text) in items.items() if status != PASSED]
    for variant, label in VARIANTS[::2]:
        values, statuses, _ = runs[variant]
        for name in CF_ROWS:
            status = statuses.get(name, "not run")
            if not status.startswith("met"):
                failures.append((f"{name}, {label}", status))

    block_rows = [spec for spec in config["spec"] if "cell" in spec]
    channel_rows = [specs[name] for name in ("gain", "supply_current")]

    text = [
        "# Crossings of the sense channel",
        "",
        "The specification's corners pair each process corner with one supply, one temperature and one "
        "set of passives. We run each block's shortest bench, and the channel's gain and supply benches, "
        "at the crossings that the ranges allow and those corners leave out. Cf is scaled by 10% either "
        "way under the loop and step benches at the slow and fast corners, and the offset is taken over "
        "300 samples at typical. None of this runs in CI.",
        "",
        "Block limits are the plan's (the document \"Sense channel architecture\", sections Signal path, "
        "Budgets and Layout of the core), and channel limits are the specification's. The core is "
        "simulated from its extracted layout (capacitance only), and the network, CMFB and bias from "
        "their schematics with the estimated wire loads. signoff labels such a run 'on the schematic', "
        "because not every block is extracted.",
        "",
        "This file is generated by `crossings/report.py` from the runs of `make crossings` "
        "(`crossings/run`), and failures are recorded as they came.",
        "",
        "## Benches",
        "",
        "Each block bench drives its cell alone from ideal sources at the levels it meets in the channel.",
        "",
        "| Bench | Cell | Figures |",
        "|---|---|---|",
        "| network | sense_gain_network | Rf/Rin of both sides from DC currents, input common mode -50 and "
        "+100 mV, outputs at 1.1 and 1.9 V, the error furthest from 10 in percent |",
        "| cmfb | sense_cmfb | cmc into a copy of the core's cmc diode, times 3 for the pull per side, "
        "against the sensed common mode (50 mV either side of vcmref, and 1.1 and 1.9 V) |",
        "| bias | sense_bias | ibcore and ibcmfb into copies of the PMOS diodes that take them, error "
        "against 10 uA in percent |",
        "| core_gain | sense_amp_core | open-loop differential gain with its loads (benches/core_gain.sp) |",
        "",
        "The channel rows use the gain, supply, loop, step and offset benches of the sign-off configuration. "
        "The specification holds the supply current at 3.3 V and 27 C, and here its limit is applied at "
        "each crossing's own supply.",
        "",
        "## Corners",
        "",
        "The supply at each crossing is the end of the range that is hardest on gain and headroom, "
        "except ff with wcs passives, which runs at 3.6 V like the fast corner. sf and fs keep the "
        "passives of the specification's skew corners.",
        "",
        *corner_table(config),
        "",
        "## Blocks and channel at the crossings",
        "",
        f"Made by `{runs['nominal'][2]}`.",
        "",
        *crossing_table(block_rows + channel_rows, crossings, runs["nominal"][0], items),
        "",
        "## Cf scaled by 10%",
        "",
        "`python3 -m crossings.cf_variants --out build/crossings` writes copies of the gain network with "
        "both Cf scaled in capacitance by 1.1 and 0.9 at the same aspect ratio (from the kit's cmim plate "
        "and edge capacitance), and `-D network=...` points the configuration at them. "
        "Each figure is the worst over 3.0 and 3.6 V and -40 and 105 C.",
        "",
        "| Row | Limit | " + " | ".join(label for _, label in VARIANTS) + " |",
        "|---|---|---|---|---|",
    ]
    for name in CF_ROWS:
        spec = specs[name]
        cells = []
        for variant, _ in VARIANTS:
            values, statuses, _ = runs[variant]
            points = values.get(name, [])
            if not points:
                cells.append("not measured")
                continue
            where, value, _ = worst(points, spec)
            status = statuses.get(name, "not run")
            mark = "" if status.startswith("met") else " **missed**"
            cells.append(f"{value:.4g} ({where}){mark}")
        text.append(f"| {name} ({spec['unit']}) | {limit_text(spec)} | " + " | ".join(cells) + " |")
    text += ["", "Made by:", ""]
    text += [f"- `{runs[variant][2]}`" for variant, _ in VARIANTS]

    offset = runs["nominal"][0].get("offset_300", [])
    text += ["", "## Offset over 300 samples", ""]
    if offset:
        low, high = spread(offset)
        text.append(f"Mean - 3 sigma is {low:.3g} mV and mean + 3 sigma {high:.3g} mV at typical, "
                    f"against the specification's 6 mV. Made by `{runs['nominal'][2]}`.")
    else:
        text.append("Not measured.")
    schematic_folder = os.path.join(folder, "offset_schematic", "spec")
    schematic = read_values(os.path.join(schematic_folder, "values.csv")).get("offset_300", [])
    if not schematic:
        raise ValueError("the 300-sample offset run on the core schematic has no offset_300 figures")
    status = read_statuses(os.path.join(schematic_folder, "table.md"), abouts).get("offset_300", "not run")
    if not status.startswith("met"):
        failures.append(("offset_300 on the core schematic", status))
    low, high = spread(schematic)
    text += ["", f"On the core's schematic, where the specification holds the offset, mean - 3 sigma is "
             f"{low:.3g} mV and mean + 3 sigma {high:.3g} mV. The extracted core draws the kit's fixed "
             "width and length mismatch once for every finger, so that part of the mismatch averages over the fingers and the "
             f"extracted figure is lower. Made by `{read_command(os.path.join(folder, 'offset_schematic.cmd'))}`."]

    text += ["", "## Failures", ""]
    if failures:
        text += [f"- {name}: {reason}" for name, reason in failures]
    else:
        text.append("Every row was met.")
    return "\n".join(text) + "\n", bool(failures)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv[1:])
    try:
        document, failed = build(args.folder)
    except (ValueError, KeyError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write(document)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
