#!/usr/bin/env python3
"""Print the filter's electrical characteristics as a Markdown table from a sign-off values.csv."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/filter.toml"
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = ("Parameter", "Where", "Limit", "Value", "Unit", "View")

# View of each bench's figures
# The clock generator, level shifter, bias and trim cell are schematics in every bench.
EXTRACTED = "OTA, switches and array extracted"
VIEWS = {
    "model": "model",
    "response": EXTRACTED,
    "thd": EXTRACTED,
    "power": EXTRACTED,
    "trim": EXTRACTED,
    "trim_steps": EXTRACTED,
    "stability": EXTRACTED,
    "startup": "schematic",
    "clocks": "switches and array extracted",
    "response_div2": EXTRACTED,
    "levelshift": "schematic",
    "clockpath": "switches and array extracted, divider from the flow's netlist",
    "logic": "RTL in Icarus",
    "flow": "routed divider, standard-cell Liberty",
}
FIGURE_VIEWS = {
    "model.gain_1k_delta_db": f"model against transistors, {EXTRACTED}",
    "model.probe_delta_db": f"model against transistors, {EXTRACTED}",
}


class CharacteristicsError(Exception):
    pass


def read_values(path):
    """[(row, where, value text or None, unit)] of a values.csv, in file order."""
    path = Path(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise CharacteristicsError(f"{path}: header is not {','.join(HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise CharacteristicsError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        row, where, text, unit, _ = (field.strip() for field in fields)
        if not row or not where:
            raise CharacteristicsError(f"{path}:{number}: no row or place")
        if text:
            try:
                number_value = float(text)
            except ValueError:
                raise CharacteristicsError(f"{path}:{number}: cannot read value '{text}'") from None
            if not math.isfinite(number_value):
                raise CharacteristicsError(f"{path}:{number}: value '{text}' is not finite")
        values.append((row, where, text or None, unit))
    return values


def load_config(path=CONFIG):
    """(corners, specs) of a sign-off configuration together with the file it includes."""
    config = tomllib.loads(Path(path).read_text())
    corners = []
    specs = []
    included = config.get("include")
    if included:
        limits = tomllib.loads((ROOT / included).read_text())
        corners += limits.get("corner", [])
        specs += limits.get("spec", [])
    corners += config.get("corner", [])
    specs += config.get("spec", [])
    if not corners or not specs:
        raise CharacteristicsError(f"{path}: no corners or no rows")
    return corners, specs


def number_text(value):
    return f"{value:g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number_text(low)} to {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    if high is not None:
        return f"at most {number_text(high)}"
    return "reported only"


def view(spec):
    if spec["figure"] in FIGURE_VIEWS:
        return FIGURE_VIEWS[spec["figure"]]
    bench = spec["figure"].split(".")[0]
    if bench not in VIEWS:
        raise CharacteristicsError(f"row {spec['name']}: no view known for bench {bench}")
    return VIEWS[bench]


def places(spec, corners):
    """Corners, or mismatch samples, at which a row is judged."""
    names = spec.get("corners") or [corner["name"] for corner in corners]
    samples = spec.get("samples")
    if not samples:
        return list(names)
    if not spec.get("corners"):
        names = [corner["name"] for corner in corners if corner.get("process") == "tt"][:1] or names[:1]
    return [f"{name} sample {index}" for name in names for index in range(1, samples + 1)]


def worst_text(texts, spec):
    """The value nearest to a limit, or the range of a row with no limit."""
    if len(texts) == 1:
        return texts[0]
    numbers = [float(text) for text in texts]
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        return f"{texts[numbers.index(min(numbers))]} to {texts[numbers.index(max(numbers))]}"
    margins = [min(number - low if low is not None else math.inf, high - number if high is not None else math.inf)
               for number in numbers]
    return texts[margins.index(min(margins))]


def cell(text):
    return str(text).replace("|", "\\|")


def table_lines(values, corners, specs):
    by_name = {spec["name"]: spec for spec in specs}
    measured = {}
    for row, where, text, unit in values:
        if row not in by_name:
            raise CharacteristicsError(f"row {row} is in no spec of the configuration")
        expected_unit = by_name[row].get("unit")
        if expected_unit and unit != expected_unit:
            raise CharacteristicsError(f"row {row} at {where}: unit {unit}, expected {expected_unit}")
        measured.setdefault(row, {}).setdefault(where, [])
        if text is not None:
            measured[row][where].append(text)

    lines = ["| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for spec in specs:
        found = measured.get(spec["name"], {})
        expected = places(spec, corners)
        for where in expected + [where for where in found if where not in expected]:
            texts = found.get(where)
            value = worst_text(texts, spec) if texts else "not measured"
            fields = (spec.get("about", spec["name"]), where, limit_text(spec), value, spec.get("unit", ""), view(spec))
            lines.append("| " + " | ".join(cell(field) for field in fields) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of a sign-off spec folder")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        corners, specs = load_config(args.config)
        lines = table_lines(read_values(args.values), corners, specs)
    except (CharacteristicsError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
