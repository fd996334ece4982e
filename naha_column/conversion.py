"""Column bench: one ngspice job for each flash level, run side by side, then the column figures."""

import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from naha_column import column
from naha_column.waveform import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "column.sp"
FLASHES = ["0.4n", "1.9n", "3.4n"]      # about 10, 50 and 90 % of full scale
INCLUDE = re.compile(r"(?im)^\.include\s+(\$ROOT/\S+)\s*$")
SOLVER = re.compile(r"(?m)^(\* SOLVER\n)\.option.*$")
TRAN = re.compile(r"(?im)^\.tran\s+(\S+)\s+(\S+).*$")
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"doanalyses:|unable to open|no such vector|can't evaluate|cannot open|failed to load")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


class JobError(RuntimeError):
    """An ngspice job that did not run to its end."""


@dataclass
class Job:
    folder: Path
    flash: str = ""
    deck: str = "column.sp"
    cpu_seconds: float = 0.0
    values: dict = field(default_factory=dict)

    @property
    def table(self):
        return self.folder / "column.dat"

    @property
    def log(self):
        return self.folder / "run.log"


def seconds(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)\w*", word.strip().lower())
    if not match:
        raise ValueError(f"cannot read the time {word!r}")
    return float(match[1]) * scale.get(match[2], 1.0)


def _inline(text):
    """The project's own included files written out, with $ROOT in them replaced, as signoff reads a deck."""
    def expand(match):
        path = Path(match[1].replace("$ROOT", str(ROOT)))
        return _inline(path.read_text()).replace("$ROOT", str(ROOT))

    return INCLUDE.sub(expand, text)


def job_deck(header, netlist, flash, tran=None, options=None, params=None):
    """The column deck for one flash level. tran replaces its .tran line, options its solver .option
    line, and params (name to value) follow the harness's own, which they override."""
    text = _inline(DECK.read_text())
    for name, value in (("$SIGNOFF_HEADER", f'"{header}"'), ("$SIGNOFF_NETLIST", f'"{netlist}"'), ("$FLASH", flash)):
        text = text.replace(name, str(value))
    if tran:
        text, count = TRAN.subn(tran, text)
        if count != 1:
            raise ValueError(f"{DECK} holds {count} .tran lines, not one")
    if options is not None:
        text, count = SOLVER.subn(lambda match: match[1] + (options or "* no solver options"), text)
        if count != 1:
            raise ValueError(f"{DECK} holds no .option line under its SOLVER label")
    if params:
        lines = "".join(f".param {name}={value}\n" for name, value in params.items())
        text, count = re.subn(r"(?m)^\* SOLVER\n", lambda match: lines + match[0], text)
        if count != 1:
            raise ValueError(f"{DECK} holds no SOLVER label")
    return text


def stop_time(deck):
    match = TRAN.search(deck)
    if not match:
        raise ValueError("the deck has no .tran line")
    return seconds(match[2])


def prepare(folder, header, netlist, flashes=FLASHES, tran=None, options=None, params=None, levels=None):
    """A folder and a deck for each flash level, with nothing left of an earlier run. levels numbers
    the folders (default: 1 up)."""
    jobs = []
    for number, flash in zip(levels or range(1, len(flashes) + 1), flashes):
        job = Job(Path(folder) / f"level{number}", flash)
        job.folder.mkdir(parents=True, exist_ok=True)
        for stale in (job.table, job.log):
            stale.unlink(missing_ok=True)
        (job.folder / "column.sp").write_text(job_deck(header, netlist, flash, tran, options, params))
        jobs.append(job)
    return jobs


def run(jobs, parallel=3, check=None):
    """Run the jobs, parallel at a time in the order given, and check each (by default as column
    jobs). Returns the failures by folder."""
    check = check or check_job
    waiting, running, failures = list(jobs), {}, {}
    while waiting or running:
        while waiting and len(running) < parallel:
            job = waiting.pop(0)
            with open(job.log, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", job.deck], cwd=job.folder, stdout=log,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            running[process.pid] = (job, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job, process = running.pop(pid)
        job.cpu_seconds = usage.ru_utime + usage.ru_stime
        with open(job.log, "a") as log:
            log.write(f"cpu_s = {job.cpu_seconds:.1f}\n")
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        try:
            check(job, code)
        except JobError as error:
            failures[job.folder] = str(error)
    return failures


def run_jobs(folder, header, netlist, flashes=FLASHES, tran=None, options=None, params=None, parallel=3):
    """One job for each flash level, each checked to have run to its end."""
    jobs = prepare(folder, header, netlist, flashes, tran, options, params)
    failures = run(jobs, parallel)
    if failures:
        raise JobError("; ".join(failures.values()))
    return jobs


def check_job(job, code):
    text = job.log.read_text(errors="replace") if job.log.exists() else ""
    stop = stop_time((job.folder / job.deck).read_text())
    if code != 0:
        raise JobError(f"ngspice exited with {code} in {job.folder}")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise JobError(f"{job.folder}: {bad[0]}")
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text):
        job.values[name.lower()] = float(value)
    if "row_power_w" not in job.values or job.values.get("end_time", 0.0) < stop * 0.999:
        raise JobError(f"{job.folder}: the transient stopped before {stop:g} s or measured no power")
    if not job.table.exists():
        raise JobError(f"{job.folder}: no table written")


def measure(jobs):
    """Column figures of the jobs, one complete row each."""
    rows = []
    for job in jobs:
        found = column.measure_rows(read_table(job.table, required=["time"] + column.VECTORS))
        if len(found) != 1:
            raise WaveformError(f"{job.table}: {len(found)} complete rows, one expected")
        rows += found
    result = column.figures(rows, len(jobs))
    result["power_uw"] = 1e6 * sum(job.values["row_power_w"] for job in jobs) / len(jobs)
    return result


def summary(text):
    """Table of the codes, ideals and reset counts among the figures that a column run printed.
    Raises ValueError when a figure of the table is missing, which means the conversion did not run."""
    values = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\b", text)}
    lines = ["level  flash  reset count  code   ideal  error LSB"]
    for number, flash in enumerate(FLASHES, start=1):
        names = [f"reset_count_{number}", f"code_{number}", f"ideal_{number}"]
        missing = [name for name in names if name not in values]
        if missing:
            raise ValueError(f"no {', '.join(missing)} among the figures")
        count, code, ideal = (values[name] for name in names)
        lines.append(f"{number:5d}  {flash:>5s}  {count:11.0f}  {code:4.0f}  {ideal:6.2f}  {abs(code - ideal):9.2f}")
    extras = [f"{name} {values[name]:g}" for name in ("converted", "code_error_lsb", "lsb_mv", "droop_signal_mv",
                                                        "droop_reset_mv", "power_uw", "wall_s") if name in values]
    return "\n".join(lines + [", ".join(extras)])


def signoff_paths(program):
    """The corner's header, netlist and run folder that signoff gives a command bench, or None with
    the reason printed when the bench was not started by signoff."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as error:
        print(f"{program}: {error.args[0]} is not set; run this bench through signoff", file=sys.stderr)
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=int(os.environ.get("NAHA_COLUMN_JOBS", 3)),
                        help="ngspice jobs at a time (default: NAHA_COLUMN_JOBS, else 3)")
    parser.add_argument("--summary", type=Path, metavar="LOG",
                        help="print the table of codes from the figures in LOG, running nothing")
    args = parser.parse_args(argv)
    if args.summary:
        try:
            print(summary(args.summary.read_text()))
        except (OSError, ValueError) as error:
            print(f"conversion: {error}; the conversion did not run to its end", file=sys.stderr)
            return 1
        return 0
    paths = signoff_paths("conversion")
    if paths is None:
        return 1
    header, netlist, folder = paths

    started = time.monotonic()
    try:
        jobs = run_jobs(folder, header, netlist, parallel=args.parallel)
        result = measure(jobs)
    except (JobError, WaveformError, ValueError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for number, job in enumerate(jobs, start=1):
        print(f"cpu_s_{number} = {job.cpu_seconds:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
