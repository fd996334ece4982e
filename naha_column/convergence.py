"""Time-step convergence of the column bench: the three conversions under each solver setting."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from naha_column import column, conversion
from naha_column.waveform import WaveformError, edges, read_table, value_at

RUN = Path("build/signoff/column.sim.column")
STOP = "162u"

# name, extra .option line, step ceiling (none: the 20 ns output step)
SETTINGS = [
    ("default_20n", "", None),
    ("reltol_1e-4_20n", ".option reltol=1e-4", None),
    ("charge_20n", ".option reltol=1e-4 chgtol=1e-16 abstol=1e-14", None),
    ("truncation_20n", ".option reltol=1e-4 chgtol=1e-16 abstol=1e-14 trtol=1", None),
    ("gear_20n", ".option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-14", None),
    ("default_2n", "", "2n"),
    ("default_1n", "", "1n"),
    ("default_0.5n", "", "0.5n"),
    ("default_0.2n", "", "0.2n"),
]


def tran_line(ceiling):
    return f".tran 20n {STOP}" + (f" 0 {ceiling}" if ceiling else "")


def drift(table):
    """Largest change of inp - col and inn - ramp from one evaluation to the next inside the ramps,
    less its median, and the largest sum of such changes over a ramp, in mV. Both are read just
    before each falling clock edge, while the comparator is idle, so a change is charge that the
    floating input gained or lost."""
    time = table["time"]
    falls = edges(time, table["clk"], 0.5 * (table["clk"].max() + table["clk"].min()), rising=False) - 10e-9
    result = {}
    for node, reference in (("inp", "col"), ("inn", "ramp")):
        step_worst = sum_worst = 0.0
        for start, stop in column._ramp_windows(time, table["cmp_en_in"]):
            instants = falls[(falls > start) & (falls < stop)]
            if instants.size < 3:
                raise WaveformError(f"fewer than three evaluations in the ramp at {start:.4g} s")
            difference = value_at(time, table[node], instants) - value_at(time, table[reference], instants)
            # The first evaluation of a ramp kicks both inputs for real, so its change is left out.
            changes = np.diff(difference)[1:]
            changes -= np.median(changes)
            step_worst = max(step_worst, float(np.max(np.abs(changes))))
            sum_worst = max(sum_worst, float(np.max(np.abs(np.cumsum(changes)))))
        result[f"{node}_step_mv"] = 1e3 * step_worst
        result[f"{node}_sum_mv"] = 1e3 * sum_worst
    return result


def wrong_decisions(table, margin=5e-3):
    """Decisions in the ramps that disagree with the sign of inn - inp at their evaluation, where
    that difference is larger than margin in V."""
    time = table["time"]
    rises = edges(time, table["clk"], 0.5 * (table["clk"].max() + table["clk"].min()), rising=True)
    step = float(np.median(np.diff(rises)))
    wrong = 0
    for start, stop in column._ramp_windows(time, table["cmp_en_in"]):
        count = int(round((stop - start) / step))
        instants = start + (np.arange(count) + 0.75) * step
        difference = value_at(time, table["inn"], instants) - value_at(time, table["inp"], instants)
        decided = column._decisions(time, table["decision"], start, step, count)
        wrong += int(np.count_nonzero((decided != (difference > 0)) & (np.abs(difference) > margin)))
    return wrong


def finished_jobs(folder, levels):
    """The jobs of an earlier run of one setting, checked as a fresh run is. CPU times come from the logs."""
    jobs = []
    for number in levels:
        job = conversion.Job(folder / f"level{number}", conversion.FLASHES[number - 1])
        conversion.check_job(job, 0)
        job.cpu_seconds = job.values.get("cpu_s", float("nan"))
        jobs.append(job)
    return jobs


def study(settings, header, netlist, folder, parallel, again=False, params=None, levels=(1, 2, 3)):
    """Every job of every setting from one pool, then a table line for each setting."""
    flashes = [conversion.FLASHES[number - 1] for number in levels]
    if again:
        groups = {name: finished_jobs(folder / name, levels) for name, _, _ in settings}
        failures = {}
    else:
        groups = {name: conversion.prepare(folder / name, header, netlist, flashes, tran=tran_line(ceiling),
                                         options=options, params=params, levels=levels)
                  for name, options, ceiling in settings}
        failures = conversion.run([job for jobs in groups.values() for job in jobs], parallel)

    lines = []
    for name, jobs in groups.items():
        failed = [failures[job.folder] for job in jobs if job.folder in failures]
        if failed:
            lines.append(f"{name:18s} | failed: {failed[0]}")
            print(lines[-1], flush=True)
            continue
        result = conversion.measure(jobs)
        wander = {}
        for job in jobs:
            for key, value in drift(read_table(job.table)).items():
                wander[key] = max(wander.get(key, 0.0), value)
        numbers = range(1, len(jobs) + 1)
        codes = " ".join(f"{result[f'code_{n}']} ({result[f'ideal_{n}']:.2f})" for n in numbers)
        counts = " ".join(str(result[f"reset_count_{n}"]) for n in numbers)
        wrong = sum(wrong_decisions(read_table(job.table)) for job in jobs)
        cpu = max(job.cpu_seconds for job in jobs)
        line = (f"{name:18s} | {codes} | {counts} | {result['code_error_lsb']:.2f} | "
                f"{wander['inp_step_mv']:.3f} / {wander['inp_sum_mv']:.2f} | "
                f"{wander['inn_step_mv']:.3f} / {wander['inn_sum_mv']:.2f} | {wrong} | {cpu:.0f}")
        print(line, flush=True)
        lines.append(line)
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", nargs="*", help="settings to run, by name (default: all)")
    parser.add_argument("--run", type=Path, default=RUN,
                        help="signoff run folder of the column bench, for its header, netlist and start-up file")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=Path("build/convergence"))
    parser.add_argument("--parallel", type=int, default=int(os.environ.get("NAHA_COLUMN_JOBS", 3)),
                        help="ngspice jobs at a time (default: NAHA_COLUMN_JOBS, else 3)")
    parser.add_argument("--levels", type=int, nargs="*", default=[1, 2, 3], choices=[1, 2, 3],
                        help="flash levels to run, by number (default: all three)")
    parser.add_argument("--vrst", help="reset level in V in place of the harness's own")
    parser.add_argument("--again", action="store_true", help="measure the tables of an earlier study again, running nothing")
    args = parser.parse_args(argv)

    given = args.run / "spec" / "column" / args.corner
    header, netlist = given / "header.spice", given / "cells.spice"
    startup = args.run / "spice"
    missing = [str(path) for path in (header, netlist, startup / ".spiceinit") if not path.exists()]
    if missing:
        print(f"convergence: no {', '.join(missing)}; run the column bench through signoff first", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(startup.resolve())

    names = [name for name, _, _ in SETTINGS]
    unknown = [name for name in args.only or [] if name not in names]
    if unknown:
        print(f"convergence: no setting {', '.join(unknown)}; settings are {', '.join(names)}", file=sys.stderr)
        return 1
    by_name = {setting[0]: setting for setting in SETTINGS}
    chosen = [by_name[name] for name in args.only] if args.only else SETTINGS

    print("setting | codes (ideals) | reset counts | code_error_lsb | inp step / sum mV | inn step / sum mV | wrong decisions over 5 mV | CPU s a job")
    try:
        _, failures = study(chosen, header.resolve(), netlist.resolve(), args.out.resolve(), args.parallel, args.again,
                            {"vrst": args.vrst} if args.vrst else None, args.levels)
    except (conversion.JobError, WaveformError, ValueError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
