"""Controller bench: the RTL under Verilator against the model's counts, and the Icarus reset test."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naha_column import model

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "controller.sv"
MODEL_TESTBENCH = ROOT / "tests" / "controller_bench_tb.sv"
RESET_TESTBENCH = ROOT / "tests" / "controller_reset_tb.sv"
SEED = 370
REPORT_LIMIT = 10

RESET_CASES = [
    "power_up",
    "reset_in_settle",
    "reset_in_pre_run",
    "reset_in_hold",
    "reset_in_reset_ramp",
    "reset_in_gap",
    "reset_in_signal_ramp",
    "reset_at_result",
    "short_pulse",
    "release_before_edge",
    "release_at_edge",
    "release_after_edge",
    "reset_back_to_back",
]

ROW_LINE = re.compile(r"row (\d+) code (\d+) over ([01]) valid (\d+) reset_steps (\d+) signal_steps (\d+)")
ROWS_LINE = re.compile(r"rows (\d+)")
STALL_LINE = re.compile(r"stalled at row (\d+)")
RESET_CASE_LINE = re.compile(r"case (\w+): (\d+) unknown, (\d+) errors")
RESET_FIGURE_LINE = re.compile(r"(unknown_outputs|reset_errors|edges_checked) = (\d+)")


class BenchError(RuntimeError):
    """A simulation that failed, or output that cannot be read."""


@dataclass(frozen=True)
class Row:
    case: str
    params: model.Params
    signal_v: float
    reset_v: float
    hold: bool = False     # start stays high into the next row
    idle_steps: int = 0    # idle steps before start rises

    def decisions(self):
        return model.decisions(self.params, self.signal_v, self.reset_v)

    def expected(self):
        return model.counts(*self.decisions())


@dataclass(frozen=True)
class Result:
    code: int
    over: bool
    valid: int
    reset_steps: int
    signal_steps: int


# CASES
DARK_V = 1.6    # column line after the pixel's hard reset
FLOOR_V = 0.85  # column line of an overexposed pixel, held by the floor device


def level(case, light_v, offset_v=0.0, lsb_v=2e-3, reset_v=DARK_V, **row):
    params = dataclasses.replace(model.Params(), lsb_v=lsb_v, offset_v=offset_v)
    return Row(case, params, reset_v - light_v, reset_v, **row)


def sweep(rng, count=1060):
    """Levels from a few LSB below zero to past full scale, with seeded offsets, slopes and dark levels."""
    rows = []
    for target in np.linspace(-4.0, 260.0, count):
        lsb_v = rng.uniform(1.8e-3, 2.2e-3)
        rows.append(level("sweep", (target + rng.uniform(-0.5, 0.5)) * lsb_v,
                          offset_v=rng.uniform(-0.02, 0.02), lsb_v=lsb_v,
                          reset_v=rng.uniform(1.45, 1.65), idle_steps=int(rng.integers(0, 4))))
    return rows


def edge_cases():
    rows = []

    # no crossing in either ramp
    for offset_v, light_v in ((0.05, 0.7), (0.04, 0.6), (0.06, 0.8)):
        rows.append(level("no_crossing", light_v, offset_v))

    # crossing at the first counted step
    for offset_v, light_v in ((-0.04, 0.2), (-0.04, 0.0), (0.0, -0.05), (-0.032, 0.1)):
        rows.append(level("first_step", light_v, offset_v))

    # crossing at the last counted step
    for offset_v, light_v in ((0.030, 0.3), (0.0, 0.542), (0.030, 0.512)):
        rows.append(level("last_step", light_v, offset_v))

    # code clipped at 0 and at 255
    for offset_v, light_v in ((0.0, -0.004), (0.0, -0.02), (0.01, -0.01), (0.0, 0.0), (0.0, 0.002)):
        rows.append(level("clip_low", light_v, offset_v))
    for offset_v, light_v in ((0.0, 0.51), (0.0, 0.512), (-0.02, 0.52), (-0.03, 0.5), (0.0, 0.53)):
        rows.append(level("clip_high", light_v, offset_v))

    # overexposed pixel
    for offset_v in (0.0, -0.01, 0.01):
        rows.append(level("overexposed", DARK_V - FLOOR_V, offset_v))
    return rows


def back_to_back(rng, groups=15):
    """Groups of two to six rows run with start held, each group's last row ending it."""
    rows = []
    for _ in range(groups):
        size = int(rng.integers(2, 7))
        for index in range(size):
            light_v = rng.choice([rng.uniform(-0.01, 0.55), DARK_V - FLOOR_V])
            rows.append(level("back_to_back", light_v, offset_v=rng.uniform(-0.02, 0.02),
                              hold=index < size - 1))
    return rows


def cases(seed=SEED):
    rng = np.random.default_rng(seed)
    return sweep(rng) + edge_cases() + back_to_back(rng)


# STIMULUS
def bits(decisions):
    return "".join("1" if decision else "0" for decision in decisions)


def stimulus(rows):
    """One line a row, as the testbench reads it: hold, idle steps, reset and signal decisions, step 0 first."""
    lines = []
    for row in rows:
        reset_decisions, signal_decisions = row.decisions()
        lines.append(f"{int(row.hold)} {row.idle_steps} {bits(reset_decisions)} {bits(signal_decisions)}\n")
    return "".join(lines)


# RESULTS
def parse_rows(text, count):
    """Each row's result from the testbench output. A stall, a garbled row line or a missing row is an error."""
    results = {}
    total = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error:"):
            raise BenchError(f"the testbench stopped: {line}")
        if match := STALL_LINE.fullmatch(line):
            raise BenchError(f"row {match[1]} never completed: the controller stalled")
        if match := ROWS_LINE.fullmatch(line):
            total = int(match[1])
        elif line.startswith("row "):
            match = ROW_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"cannot read the row line {line!r}")
            index = int(match[1])
            if index in results:
                raise BenchError(f"row {index} is reported twice")
            results[index] = Result(int(match[2]), match[3] == "1", *(int(field) for field in match.groups()[3:]))
    if total is None:
        raise BenchError("the testbench printed no row total, so it did not finish")
    if total != count:
        raise BenchError(f"the testbench read {total} rows of the {count} in its stimulus")
    missing = [index for index in range(count) if index not in results]
    if missing:
        raise BenchError(f"row {missing[0]} never completed ({len(missing)} rows missing)")
    extra = sorted(set(results) - set(range(count)))
    if extra:
        raise BenchError(f"the testbench reports row {extra[0]}, which is not in its stimulus")
    return [results[index] for index in range(count)]


def differences(row, result):
    """What a row's result gets wrong against the model, as words; empty when it agrees."""
    expected = row.expected()
    wrong = []
    if result.reset_steps != model.RESET_STEPS or result.signal_steps != model.SIGNAL_STEPS:
        wrong.append(f"ramps of {result.reset_steps} and {result.signal_steps} steps")
    if result.valid != 1:
        wrong.append(f"{result.valid} valid pulses")
    if result.code != expected.code:
        wrong.append(f"code {result.code} against {expected.code}")
    if result.over != expected.over:
        wrong.append(f"over {int(result.over)} against {int(expected.over)}")
    return wrong


def compare(rows, results):
    """Mismatched rows as (index, words), and each case's row and mismatch counts."""
    if len(rows) != len(results):
        raise BenchError(f"{len(results)} results for {len(rows)} rows")
    mismatches = []
    tally = {}
    for index, (row, result) in enumerate(zip(rows, results)):
        wrong = differences(row, result)
        total, missed = tally.get(row.case, (0, 0))
        tally[row.case] = (total + 1, missed + bool(wrong))
        if wrong:
            mismatches.append((index, row.case, wrong))
    return mismatches, tally


def parse_reset(text):
    """Figures of the Icarus reset test, checked against its own case lines."""
    if "$finish called" not in text:
        raise BenchError("the reset test did not finish")
    seen = RESET_CASE_LINE.findall(text)
    names = [name for name, _, _ in seen]
    if names != RESET_CASES:
        raise BenchError(f"the reset test ran the cases {names}, not {RESET_CASES}")
    figures = {}
    for name, value in RESET_FIGURE_LINE.findall(text):
        if name in figures:
            raise BenchError(f"the reset test printed {name} twice")
        figures[name] = int(value)
    for name in ("unknown_outputs", "reset_errors", "edges_checked"):
        if name not in figures:
            raise BenchError(f"the reset test printed no {name}")
    if figures["edges_checked"] == 0:
        raise BenchError("the reset test checked no clock edge")
    if figures["unknown_outputs"] != sum(int(unknown) for _, unknown, _ in seen):
        raise BenchError("the reset test's unknown_outputs is not the sum of its cases")
    if figures["reset_errors"] != sum(int(errors) for _, _, errors in seen):
        raise BenchError("the reset test's reset_errors is not the sum of its cases")
    return figures


# SIMULATORS
def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{text[-3000:]}")
    return text


def verilator_rows(folder, rows):
    build = folder / "verilator"
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "--build-jobs", "1",
         "--top-module", "controller_bench_tb", "--Mdir", str(build), "-o", "controller_bench",
         str(CONTROLLER), str(MODEL_TESTBENCH)], folder, "verilator_build.log")
    (folder / "stimulus.txt").write_text(stimulus(rows))
    text = run([str(build / "controller_bench"), "+stimulus=stimulus.txt"], folder, "verilator_run.log")
    return parse_rows(text, len(rows))


def icarus_reset(folder):
    image = folder / "controller_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(CONTROLLER), str(RESET_TESTBENCH)], folder,
        "icarus_build.log")
    text = run(["vvp", "-n", str(image)], folder, "icarus_run.log")
    return parse_reset(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "controller_bench")))
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        rows = cases(args.seed)
        results = verilator_rows(folder, rows)
        mismatches, tally = compare(rows, results)
        reset = icarus_reset(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for case, (total, missed) in tally.items():
        print(f"case {case}: {total} rows, {missed} mismatched")
    for index, case, wrong in mismatches[:REPORT_LIMIT]:
        print(f"  row {index} ({case}): {', '.join(wrong)}")
    print(f"rows = {len(rows)}")
    print(f"mismatches = {len(mismatches)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"reset_errors = {reset['reset_errors']}")
    print(f"reset_edges_checked = {reset['edges_checked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
