"""Datasheet tables and curves from one signoff run of the column configuration.

Writes doc/datasheet_results.rst (a row a line, a column a corner), doc/datasheet_curves.rst and the
PNG plots that it names. Every generated file says which run it was made from.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow", "fast"]
CORNER_TEMPS = {"slow": 0.0, "tt": 27.0, "fast": 70.0}
MISS_NS = 390.0                 # a window with no correct decision reads about one clock period (399.5 ns)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class DatasheetError(RuntimeError):
    """A table or run folder that the datasheet can't be made from."""


@dataclass
class Value:
    corner: str
    at: dict
    value: float
    unit: str
    netlist: str


@dataclass
class Row:
    name: str
    about: str = ""
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False
    values: list = field(default_factory=list)
    figure: str = ""

    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{_number(self.low)} to {_number(self.high)}"
        if self.high is not None:
            return f"at most {_number(self.high)}"
        if self.low is not None:
            return f"at least {_number(self.low)}"
        return "reported"

    def worst(self, corner):
        """The value at a corner that lies nearest its limit (or past it), and its point."""
        found = [value for value in self.values if value.corner == corner]
        if not found:
            return None
        if self.high is not None:
            return max(found, key=lambda value: value.value)
        if self.low is not None:
            return min(found, key=lambda value: value.value)
        return max(found, key=lambda value: abs(value.value))

    def holds(self, value):
        if self.high is not None and value.value > self.high:
            return False
        if self.low is not None and value.value < self.low:
            return False
        return True


def _number(value):
    return f"{value:.4g}"


def read_where(text):
    """'tt cm_frac=0.25 vdd=0.9' as ('tt', {'cm_frac': 0.25, 'vdd': 0.9})."""
    words = text.split()
    if not words:
        raise DatasheetError("values table: an empty 'where' field")
    at = {}
    for word in words[1:]:
        name, sign, value = word.partition("=")
        if not sign:
            raise DatasheetError(f"values table: cannot read {word!r} in {text!r}")
        try:
            at[name] = float(value)
        except ValueError:
            at[name] = value
    return words[0], at


def read_values(path):
    """Every judged value of values.csv, by row name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values table")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            corner, at = read_where(line["where"])
            try:
                number = float(line["value"])
            except ValueError as error:
                raise DatasheetError(f"{path}: row {line['row']} has the value {line['value']!r}") from error
            values.setdefault(line["row"], []).append(Value(corner, at, number, line["unit"], line["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_rows(configs, values):
    """The [[spec]] rows of the configuration and its included limits, in their order, with their values."""
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for spec in data.get("spec", []):
            row = Row(spec["name"], spec.get("about", ""), spec.get("unit", ""), spec.get("min"), spec.get("max"),
                      bool(spec.get("stretch", False)), values.get(spec["name"], []), spec.get("figure", ""))
            rows.append(row)
    return rows


def read_pending(path):
    """Pending keys and their reasons."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            pending[key.strip()] = reason.strip()
    return pending


def row_status(row, pending, prefix="column:spec:"):
    if row.stretch:
        return "printed"
    if prefix + row.name in pending:
        return "unmet, pending"
    if not row.values:
        return "not run"
    return "met" if all(row.holds(value) for value in row.values) else "missed"


def cell_text(row, corner):
    value = row.worst(corner)
    if value is None:
        return "--"
    text = "miss" if value.unit == "ns" and value.value >= MISS_NS else _number(value.value)
    if value.at:
        text += " (" + ", ".join(f"{name} {setting:g}" if isinstance(setting, float) else f"{name} {setting}"
                                 for name, setting in value.at.items()) + ")"
    return text


def netlist_text(row):
    kinds = sorted({value.netlist for value in row.values})
    if row.figure.startswith("model.") and kinds:
        return "model, from " + ", ".join(kinds) + " block runs"
    return ", ".join(kinds) if kinds else "--"


def results_table(rows, pending, label):
    """The results as an RST list table."""
    lines = [f"Figures from the {label}. A figure at each corner is the worst over the row's points; "
             "'miss' is no correct decision within the 200 ns half period. Generated by "
             "``python3 -m naha_column.datasheet``; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Netlist", "     - Status"]
    for row in rows:
        cells = [row.name, row.limit(), row.unit or "--"] + [cell_text(row, corner) for corner in CORNERS]
        cells += [netlist_text(row), row_status(row, pending)]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    unmet = [(row.name, pending["column:spec:" + row.name]) for row in rows if "column:spec:" + row.name in pending]
    if unmet:
        lines += ["", "Rows that stand unmet, with their best figures and reasons:", ""]
        lines += [f"- {name}: {reason}" for name, reason in unmet]
    return "\n".join(lines) + "\n"


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _axes():
    figure, axes = _pyplot().subplots(figsize=(5, 3.2), dpi=100)
    return figure, axes


def _save(figure, axes, path, xlabel, ylabel, title, legend_size=None):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=8)
    if legend_size:
        axes.legend(fontsize=legend_size)
    figure.tight_layout()
    figure.savefig(path)
    _pyplot().close(figure)


def plot_resolution(rows, path, label):
    """Resolution against common mode at the three corners, the low-common-mode points included."""
    figure, axes = _axes()
    points = [value for row in rows if row.name in ("resolution", "resolution_low_cm") for value in row.values]
    if not points:
        raise DatasheetError("no resolution values to plot")
    for corner, colour in zip(CORNERS, ["tab:green", "tab:blue", "tab:red"]):
        found = sorted((value.at["cm_frac"], value.value) for value in points
                       if value.corner == corner and "cm_frac" in value.at)
        if not found:
            continue
        cm, delay = np.array(found).T
        axes.plot(cm, np.minimum(delay, 400.0), "o-", color=colour, label=corner, markersize=4)
        missed = delay >= MISS_NS
        axes.plot(cm[missed], np.full(missed.sum(), 400.0), "x", color=colour, markersize=8)
    axes.axhline(160, color="black", linestyle="--", linewidth=1)
    axes.set_ylim(0, 420)
    _save(figure, axes, path, "common mode / vdd", "resolution at 2 mV (ns)", f"Resolution, {label}", 8)


def plot_droop(values, path, label):
    """Column droop from the clamp's release to each crossing, against the corners' temperatures."""
    figure, axes = _axes()
    plotted = False
    for level in (1, 2, 3):
        for kind, style in (("signal", "o-"), ("reset", "s--")):
            found = sorted((CORNER_TEMPS[value.corner], value.value)
                           for value in values.get(f"droop_{kind}_{level}", []) if value.corner in CORNER_TEMPS)
            if found:
                temp, droop = np.array(found).T
                axes.plot(temp, droop, style, label=f"{kind} ramp, level {level}", markersize=4)
                plotted = True
    if not plotted:
        raise DatasheetError("no droop values to plot")
    _save(figure, axes, path, "temperature (C) of the corner", "column droop (mV)", f"Column droop, {label}", 6)


def read_sample_figures(run_dir, bench, pattern, name):
    """A figure printed by each mismatch sample's run of a bench or by its post script, by sample number."""
    folders = sorted(Path(run_dir, "spec", bench).glob(pattern))
    found = {}
    for folder in folders:
        number = re.search(r"sample_(\d+)", folder.name)
        logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
        if not number or not logs:
            continue
        figures = dict(FIGURE.findall("\n".join(log.read_text() for log in logs)))
        if name in figures:
            found[int(number[1])] = float(figures[name])
    return found


def plot_offset(changes, path, label, limit_mv=12.0):
    figure, axes = _axes()
    if not changes:
        raise DatasheetError("no offset samples to plot")
    data = np.array(list(changes.values()))
    axes.hist(data, bins=max(5, int(math.sqrt(data.size)) + 1), color="tab:blue")
    axes.axvline(0, color="black", linewidth=0.5)
    _save(figure, axes, path, "offset change 0.2 V to 0.8 V (mV)", "samples",
          f"Offset change at slow, {data.size} samples with a figure, {label}")


def read_inl(path):
    """Transition numbers and INL in LSB from the model bench's inl.txt."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no INL table")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            rows.append((int(fields[0]), float(fields[1])))
        except (ValueError, IndexError) as error:
            raise DatasheetError(f"{path}: cannot read {line!r}") from error
    if not rows:
        raise DatasheetError(f"{path}: no transitions")
    return np.array(rows).T


def plot_inl(tables, path, label):
    """The model's INL of every transition at each corner, which is its code transfer less the ideal line."""
    figure, axes = _axes()
    for corner, colour in zip(CORNERS, ["tab:green", "tab:blue", "tab:red"]):
        if corner in tables:
            transition, inl = tables[corner]
            axes.plot(transition, inl, color=colour, label=f"{corner}, worst {np.max(np.abs(inl)):.2f} LSB",
                      linewidth=1)
    if not tables:
        raise DatasheetError("no INL tables to plot")
    for limit in (-1, 1):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
    _save(figure, axes, path, "code transition", "INL (LSB)", f"Model code-density INL, {label}", 7)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the run folder of signoff/column.toml (build/signoff/column)")
    parser.add_argument("--label", required=True, help="the run, as the datasheet names it")
    parser.add_argument("--config", type=Path, default=Path("signoff/column.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        values = read_values(args.run / "spec" / "values.csv")
        config = tomllib.loads(args.config.read_text())
        includes = config.get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        rows = read_rows([*map(Path, includes), args.config], values)
        pending = read_pending(args.pending)

        (args.doc / "datasheet_results.rst").write_text(results_table(rows, pending, args.label))

        curves = []
        plot_resolution(rows, args.doc / "resolution.png", args.label)
        curves.append(("resolution.png", "Resolution at 2 mV overdrive against common mode; a cross is a miss."))
        plot_droop(values, args.doc / "droop.png", args.label)
        curves.append(("droop.png", "Column droop from the clamp's release (signal) or the signal ramp's start "
                                    "(reset) to the crossing, at each corner's temperature."))
        inl_tables = {corner: read_inl(args.run / "spec" / "model" / corner / "inl.txt")
                      for corner in CORNERS if (args.run / "spec" / "model" / corner / "inl.txt").is_file()}
        if inl_tables:
            plot_inl(inl_tables, args.doc / "inl.png", args.label)
            curves.append(("inl.png", "The model's code-density INL at every transition, from block simulations "
                                      f"at {', '.join(inl_tables)}. The transfer is the ideal line plus this INL."))
        else:
            curves.append((None, "The model's INL is not drawn: the run holds no INL table of the model bench."))
        changes = read_sample_figures(args.run, "offset", "slow_sample_*", "change_mv")
        if changes:
            plot_offset(changes, args.doc / "offset.png", args.label)
            curves.append(("offset.png", "Offset change between 0.2 V and 0.8 V, mismatch samples at slow that "
                                         "gave a figure."))
        else:
            curves.append((None, "The offset distribution at slow is not drawn: no sample of this run printed "
                                 "an offset change."))
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    text = [f"Generated by ``python3 -m naha_column.datasheet`` from the {args.label}; do not edit.", ""]
    for image, caption in curves:
        if image:
            text += [f".. figure:: {image}", "", f"   {caption}", ""]
        else:
            text += [caption, ""]
    (args.doc / "datasheet_curves.rst").write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
