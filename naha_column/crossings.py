"""Record of the block benches at the crossings of the specification's ranges."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class RecordError(ValueError):
    """A run folder or configuration that the record cannot be made from."""


def rows(config):
    """Every [[spec]] row of a configuration and its includes, by name."""
    found = {}
    path = Path(config)
    while path is not None:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RecordError(f"cannot read {path}: {error}") from error
        for row in data.get("spec", []):
            found.setdefault(row["name"], row)
        include = data.get("include")
        path = Path(include) if include else None
    return found


def corners(config):
    """Corner definitions of the configuration itself, in order."""
    data = tomllib.loads(Path(config).read_text())
    return [corner for corner in data.get("corner", [])]


def values(folder):
    """(row, where, value, unit) of a signoff sim run folder."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not table:
        raise RecordError(f"{path} holds no values")
    result = []
    for line in table:
        try:
            result.append((line["row"], line["where"], float(line["value"]), line["unit"], line["netlist"]))
        except (KeyError, ValueError) as error:
            raise RecordError(f"{path}: unreadable line {line}") from error
    return result


def applies(row, where):
    """False where a run's own parameters lie off the row's grid, as when another row's
    grid was given on the command line."""
    grid = row.get("at", {})
    for field in where.split()[1:]:
        key, _, text = field.partition("=")
        if key in grid:
            allowed = grid[key] if isinstance(grid[key], list) else [grid[key]]
            if not any(abs(float(text) - float(value)) < 1e-9 for value in allowed):
                return False
    return True


def status(row, value):
    if row.get("stretch"):
        return "printed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "reported"


def corner_line(corner):
    passives = f", res {corner['res']}, cap {corner['cap']}" if "res" in corner else ", nominal passives"
    params = corner.get("params", {})
    supplies = "/".join(f"{value:g}" for value in [corner["vdd"], params.get("vdd18", 0), params.get("vdd33", 0)])
    return f"{corner['process']}, {corner['temp']} C, {supplies} V{passives}"


def record(config, folders, command):
    spec = rows(config)
    defined = {corner["name"]: corner for corner in corners(config)}
    measured = []
    for folder in folders:
        measured.extend(values(folder))
    reached = {where.split()[0] for _, where, _, _, _ in measured}
    missing = [name for name in defined if name not in reached]
    if missing:
        raise RecordError(f"no value at {', '.join(missing)}: a run there failed or was not made")

    lines = [
        "Crossings of the ranges",
        "=======================",
        "",
        "The shortest bench of each block was run once at the crossings of the",
        "specification's ranges that the sign-off corners leave out. The table is",
        "written by ``naha_column/crossings.py`` from the runs of",
        "",
        "::",
        "",
        f"   {command}",
        "",
        "and is not part of CI.",
        "",
        "======================  ==============================================",
        "Corner                  Process, temperature, supplies, passives",
        "======================  ==============================================",
    ]
    for name, corner in defined.items():
        lines.append(f"{name:<22}  {corner_line(corner)}")
    lines += ["======================  ==============================================", ""]

    lines += [
        "==========================  ======================  ==========  ======  ============  ========",
        "Row                         Where                   Value       Unit    Limit         Status",
        "==========================  ======================  ==========  ======  ============  ========",
    ]
    failures = []
    for name, where, value, unit, netlist in sorted(measured, key=lambda item: (item[0], item[1])):
        if name not in spec:
            raise RecordError(f"row {name} is in no configuration")
        row = spec[name]
        if not applies(row, where):
            continue
        verdict = status(row, value)
        lines.append(f"{name:<26}  {where:<22}  {value:<10.4g}  {unit or '-':<6}  {limit(row):<12}  {verdict}")
        if verdict == "missed":
            failures.append(f"- {name} at {where}: {value:.4g} {unit} against {limit(row)} ({netlist})")
    lines += ["==========================  ======================  ==========  ======  ============  ========", ""]

    lines += ["Failures", "--------", ""]
    lines += failures or ["None of the rows above missed its limit."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--command", required=True)
    args = parser.parse_args()
    try:
        text = record(args.config, args.folders, args.command)
    except RecordError as error:
        print(f"crossings record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
