"""Record of a mismatch run of the reset count, written from the run folders of signoff sim."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naha_column.column import RESET_STEPS

FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^(?P<name>count|clipped) = (?P<value>-?\d+)$")
WINDOW = re.compile(r"^(?P<name>first_mv|last_mv) = (?P<value>-?\d+\.?\d*(?:e[-+]?\d+)?)$")


@dataclass
class Sample:
    corner: str
    number: int
    count: int | None = None
    clipped: bool | None = None
    first_mv: float | None = None
    last_mv: float | None = None
    failure: str = ""

    @property
    def kind(self):
        if self.failure:
            return "failed"
        if not self.clipped:
            return "inside"
        return "low" if self.count == 0 else "high"


def read_sample(folder):
    """The figures of one run folder, or the reason it has none."""
    match = FOLDER.match(folder.name)
    if not match:
        raise ValueError(f"{folder} is not a sample folder")
    sample = Sample(match["corner"], int(match["sample"]))

    post = folder / "post.log"
    if not post.exists():
        sample.failure = "the simulation ended without its table"
        return sample
    lines = post.read_text().splitlines()
    figures, window = {}, {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if found:
            figures[found["name"]] = int(found["value"])
        found = WINDOW.match(line.strip())
        if found:
            window[found["name"]] = float(found["value"])
    if set(figures) != {"count", "clipped"}:
        sample.failure = next((line.strip() for line in lines if line.strip()), "post.log is empty")
        return sample
    sample.count, sample.clipped = figures["count"], bool(figures["clipped"])
    sample.first_mv, sample.last_mv = window.get("first_mv"), window.get("last_mv")
    return sample


def read_samples(runs):
    folders = sorted((path for path in Path(runs).iterdir() if FOLDER.match(path.name)),
                     key=lambda path: int(FOLDER.match(path.name)["sample"]))
    if not folders:
        raise ValueError(f"no sample folder in {runs}")
    return [read_sample(folder) for folder in folders]


def record(samples, command):
    """The record as reStructuredText."""
    corners = sorted({sample.corner for sample in samples})
    tally = {kind: sum(sample.kind == kind for sample in samples) for kind in ["inside", "low", "high", "failed"]}
    counts = np.array([sample.count for sample in samples if sample.kind == "inside"], dtype=float)

    lines = [
        "Reset count under mismatch",
        "==========================",
        "",
        f"This file is written by ``python3 -m naha_column.reset_record`` from the run folders of",
        f"``{command}`` (``make reset-mismatch``), {len(samples)} mismatch samples at",
        f"{', '.join(corners)}, with the controller in d_cosim and a dark pixel. The reset count",
        f"clips at count 0 (a crossing at the first counted step) and at {RESET_STEPS - 1} (no crossing).",
        "",
        "========================  =======",
        "Samples                   Columns",
        "========================  =======",
        f"count inside the window   {tally['inside']}",
        f"clipped at count 0        {tally['low']}",
        f"clipped without crossing  {tally['high']}",
        f"run failed                {tally['failed']}",
        f"total                     {len(samples)}",
        "========================  =======",
        "",
    ]
    if counts.size:
        lines += [f"Unclipped counts: mean {counts.mean():.2f}, sigma {counts.std(ddof=1) if counts.size > 1 else 0:.2f} "
                  f"steps, from {int(counts.min())} to {int(counts.max())}.", ""]
    windows = np.array([(sample.first_mv, sample.last_mv) for sample in samples
                        if sample.first_mv is not None and sample.last_mv is not None], dtype=float).reshape(-1, 2)
    if windows.size:
        lines += ["The window is inn - inp before the evaluations of the first and last counted steps, read",
                  "while the comparator is idle. A column whose raw offset lies inside it gives a count.",
                  f"Over {len(windows)} samples it runs from {windows[:, 0].mean():.2f} mV to {windows[:, 1].mean():.2f} mV "
                  f"on average,",
                  f"from {windows[:, 0].min():.2f} to {windows[:, 0].max():.2f} mV at its start "
                  f"and from {windows[:, 1].min():.2f} to {windows[:, 1].max():.2f} mV at its end.", ""]

    rule = "======  =====  ========  ========  ======================================="
    lines += [rule, "Sample  Count  First mV  Last mV   Result", rule]
    for sample in samples:
        result = {"inside": "inside", "low": "clipped at 0", "high": "no crossing"}.get(sample.kind, sample.failure)
        count = "" if sample.count is None else str(sample.count)
        first = "" if sample.first_mv is None else f"{sample.first_mv:.2f}"
        last = "" if sample.last_mv is None else f"{sample.last_mv:.2f}"
        lines.append(f"{sample.number:<6}  {count:<5}  {first:<8}  {last:<8}  {result}")
    lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder of the bench's sample folders")
    parser.add_argument("output", help="record to write")
    parser.add_argument("--command", default="signoff sim", help="command that made the runs")
    args = parser.parse_args(argv)

    try:
        samples = read_samples(args.runs)
    except (OSError, ValueError) as error:
        print(f"reset_record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(record(samples, args.command))
    failed = sum(sample.kind == "failed" for sample in samples)
    clipped = sum(sample.kind in ("low", "high") for sample in samples)
    print(f"{len(samples)} samples, {clipped} clipped, {failed} failed; written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
