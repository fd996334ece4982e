"""Record of the overload deck run on into a long idle, written from the run folder of signoff sim."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(?m)^(?P<name>\w+) = (?P<value>{NUMBER})\s*$")
EXTREME = re.compile(rf"(?m)^(?P<name>inp_max|inn_max|inp_min|inn_min|col_min)\s*=\s*(?P<value>{NUMBER})"
                     rf"\s+at=\s*(?P<time>{NUMBER})")
TITLE = re.compile(r"^\* run at (?P<corner>.+)$")
NEEDED = ["inp_max_v", "inn_max_v", "input_min_v", "col_min_v", "row_end_us", "overload_code"]

# figure, label, limit from the specification's rows
ROWS = [
    ("inp_max", "highest column-side input (inp)", "at most 1.8 V"),
    ("inn_max", "highest ramp-side input (inn)", "at most 1.8 V"),
    ("inp_min", "lowest column-side input", "at least -0.3 V"),
    ("inn_min", "lowest ramp-side input", "at least -0.3 V"),
    ("col_min", "lowest column line in the row", ""),
]


def read_run(folder):
    """Figures, extremes with their times, the corner line and the stop time of one run folder."""
    folder = Path(folder)
    log, deck = folder / "run.log", folder / "run.sp"
    if not log.exists() or not deck.exists():
        raise ValueError(f"{folder} holds no run.log and run.sp")
    text = log.read_text(errors="replace")
    figures = {match["name"]: float(match["value"]) for match in FIGURE.finditer(text)}
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError(f"{log} prints no {', '.join(missing)}; the run did not finish")
    extremes = {match["name"]: (float(match["value"]), float(match["time"])) for match in EXTREME.finditer(text)}

    lines = deck.read_text().splitlines()
    title = TITLE.match(lines[0]) if lines else None
    stops = re.findall(r"(?m)^\.param stop_time=(\S+)", "\n".join(lines))
    return {"figures": figures, "extremes": extremes, "corner": title["corner"] if title else folder.name,
            "stop": re.sub(r"u$", " us", stops[-1]) if stops else "the deck's own"}


def record(run, command):
    """The record as reStructuredText."""
    figures, extremes = run["figures"], run["extremes"]
    row_end = figures["row_end_us"]
    lines = [
        "Overload idle",
        "=============",
        "",
        "This file is written by ``python3 -m naha_column.idle_record`` from the run folder of",
        f"``{command}`` (``make overload-idle``). It is the overload deck at {run['corner']}, with",
        f"its stop time raised to {run['stop']}, so one overexposed row and then the controller's idle.",
        f"The row ends at {row_end:.1f} us. The limits are those of the overload rows.",
        "",
        "================================  ==========  =========  ===============",
        "Figure                            Value       At (us)    Limit",
        "================================  ==========  =========  ===============",
    ]
    for name, label, limit in ROWS:
        if name not in extremes:
            continue
        value, time = extremes[name]
        lines.append(f"{label:<32}  {value:<10.5g}  {time * 1e6:<9.2f}  {limit}".rstrip())
    lines += [
        f"{'code of the overexposed row':<32}  {int(figures['overload_code']):<10}  {'':<9}  255".rstrip(),
        "================================  ==========  =========  ===============",
        "",
    ]

    late = [label for name, label, _ in ROWS[:4] if name in extremes and extremes[name][1] * 1e6 > row_end]
    if late:
        lines += [f"These extremes fall in the idle: {', '.join(late)}.", ""]
    else:
        lines += ["Every input extreme falls within the row, and the idle adds none.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the bench's folder of corner folders")
    parser.add_argument("output", help="record to write")
    parser.add_argument("--command", default="signoff sim", help="command that made the run")
    args = parser.parse_args(argv)

    folders = sorted(path for path in Path(args.runs).glob("*") if path.is_dir())
    if len(folders) != 1:
        print(f"idle_record: {args.runs} holds {len(folders)} run folders, not one", file=sys.stderr)
        return 1
    try:
        run = read_run(folders[0])
    except (OSError, ValueError) as error:
        print(f"idle_record: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(record(run, args.command))
    print(f"{folders[0].name}: written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
