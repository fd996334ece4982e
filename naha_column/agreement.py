"""Agreement bench: the model's codes against a transistor conversion at three flash levels."""

import argparse
import os
import sys
import time

from naha_column import column, conversion, model, model_bench
from naha_column.conversion import signoff_paths
from naha_column.waveform import WaveformError, edges, read_table, value_at


def levels(table):
    """Column line at the clamp's release and at the signal ramp's start of the one row in the table,
    the levels that the model takes."""
    moment = table["time"]
    windows = column._ramp_windows(moment, table["cmp_en_in"])
    if len(windows) != 2:
        raise WaveformError(f"{len(windows)} ramps in the table, one row of two expected")
    (reset_start, _), (signal_start, _) = windows
    openings = edges(moment, table["clamp_in"], column.LOGIC_THRESHOLD, rising=False)
    openings = openings[openings < reset_start]
    if not openings.size:
        raise WaveformError("no clamp opening before the reset ramp")
    signal_v, reset_v = value_at(moment, table["col"], [openings[-1], signal_start])
    return float(signal_v), float(reset_v)


def compare(params, conversions):
    """Per level: the column levels, the transistor code and the model's; and the worst difference.
    conversions holds (table, transistor code) for each level."""
    if not conversions:
        raise WaveformError("no conversion to compare")
    result, worst = [], 0
    for table, transistor in conversions:
        signal_v, reset_v = levels(table)
        predicted = model.code(params, signal_v, reset_v).code
        result.append((signal_v, reset_v, transistor, predicted))
        worst = max(worst, abs(predicted - transistor))
    return result, worst


def check(job, code):
    if job.deck == "column.sp":
        conversion.check_job(job, code)
    else:
        model_bench.check_job(job, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=int(os.environ.get("NAHA_COLUMN_JOBS", 3)),
                        help="ngspice jobs at a time (default: NAHA_COLUMN_JOBS, else 3)")
    args = parser.parse_args(argv)
    paths = signoff_paths("agreement")
    if paths is None:
        return 1
    header, netlist, folder = paths

    started = time.monotonic()
    try:
        # the conversions first, since they take longest
        conversions = conversion.prepare(folder, header, netlist)
        blocks = model_bench.prepare(folder, header, netlist)
        failures = conversion.run(conversions + blocks, args.parallel, check)
        if failures:
            raise conversion.JobError("; ".join(failures.values()))

        tables = {block: read_table(model_bench.table_of(job)) for block, job in zip(model_bench.BLOCKS, blocks)}
        params, sf_gain, _ = model_bench.parameters(tables, model_bench.vrst_of_harness())
        found = []
        for job in conversions:
            table = read_table(job.table, required=["time"] + column.VECTORS)
            rows = column.measure_rows(table)
            if len(rows) != 1:
                raise WaveformError(f"{job.table}: {len(rows)} complete rows, one expected")
            found.append((table, rows[0].code))
        result, worst = compare(params, found)
    except (conversion.JobError, WaveformError, model_bench.BenchError, model.ModelError, OSError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"code_diff_lsb = {worst}")
    for number, (signal_v, reset_v, transistor, predicted) in enumerate(result, start=1):
        print(f"transistor_code_{number} = {transistor}")
        print(f"model_code_{number} = {predicted}")
        print(f"signal_v_{number} = {signal_v:.5f}")
        print(f"reset_v_{number} = {reset_v:.5f}")
    print(model_bench.report(params, sf_gain))
    for job in conversions + blocks:
        print(f"cpu_s_{job.folder.name} = {job.cpu_seconds:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
