"""Time-step convergence of a plain-deck bench: its signoff run deck rerun under each solver setting."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from naha_column import conversion

# name, .option line, .tran line with {stop} for the deck's own stop time
# The overload deck sets reltol 1e-4 itself, so its default settings put ngspice's value back.
SETTINGS = {
    "overload": [
        ("default_20n", ".option reltol=1e-3", ".tran 20n {stop}"),
        ("charge_20n", ".option reltol=1e-4 chgtol=1e-16 abstol=1e-14", ".tran 20n {stop}"),
        ("truncation_20n", ".option reltol=1e-4 chgtol=1e-16 abstol=1e-14 trtol=1", ".tran 20n {stop}"),
        ("default_2n", ".option reltol=1e-3", ".tran 20n {stop} 0 2n"),
        ("default_1n", ".option reltol=1e-3", ".tran 20n {stop} 0 1n"),
        ("reltol_2n", ".option reltol=1e-4", ".tran 20n {stop} 0 2n"),
    ],
    "resolution": [
        ("ceiling_0.5n", "", ".tran 0.1n {stop} 0 0.5n"),
        ("ceiling_0.2n", "", ".tran 0.1n {stop} 0 0.2n"),
        ("ceiling_0.1n", "", ".tran 0.1n {stop}"),
        ("ceiling_0.05n", "", ".tran 0.1n {stop} 0 0.05n"),
        ("ceiling_0.02n", "", ".tran 0.1n {stop} 0 0.02n"),
        ("charge_0.1n", ".option reltol=1e-4 chgtol=1e-16 abstol=1e-14", ".tran 0.1n {stop}"),
    ],
    # the deck's own .option line (trap, reltol 1e-4) stays in every setting
    "reset_count": [
        ("reltol_2n", "", ".tran 20n {stop} 0 2n"),
        ("reltol_1n", "", ".tran 20n {stop} 0 1n"),
        ("reltol_0.5n", "", ".tran 20n {stop} 0 0.5n"),
    ],
}
FIGURES = {
    "overload": ["inp_max_v", "inn_max_v", "input_min_v", "col_min_v", "overload_code"],
    "resolution": ["resolution_ns"],
    "reset_count": ["count", "clipped"],
}
POST = {
    "resolution": [sys.executable, "-m", "naha_column.delay", "resolution.dat", "--vdd", "{vdd}"],
    "reset_count": [sys.executable, "-m", "naha_column.reset_count", "reset_count.dat"],
}
TRAN = re.compile(r"(?im)^\.tran\s+(\S+)\s+(\S+).*$")
ANALYSIS = re.compile(r"(?i)timestep too small|simulation\(s\) aborted|doanalyses:|unable to open|cannot open|"
                      r"failed to load")


def variant(deck, options, tran, stop=None):
    """The deck with its .tran line replaced and the options placed just above it."""
    match = TRAN.search(deck)
    if not match or len(TRAN.findall(deck)) != 1:
        raise ValueError("the deck holds no single .tran line")
    line = tran.format(stop=stop or match[2])
    return deck[:match.start()] + (options + "\n" if options else "") + line + deck[match.end():]


def deck_on_column_run(bench, given):
    """The bench's deck on the corner header and cell netlist of a column run, laid out as signoff
    writes a run deck. The overload deck runs for hours at a fine ceiling, so a signoff run of it
    only to get its deck is not worth making."""
    lines = (conversion.ROOT / "benches" / f"{bench}.sp").read_text().splitlines(keepends=True)
    body = conversion._inline("".join(lines[1:]))
    return lines[0] + (given / "header.spice").read_text() + ".include cells.spice\n" + body


def checker(bench, vdd, figures, shortened=False):
    def check(job, code):
        if code != 0:
            raise conversion.JobError(f"ngspice exited with {code} in {job.folder}")
        text = job.log.read_text(errors="replace")
        bad = [line.strip() for line in text.splitlines() if conversion.FAILURE.search(line)]
        # A run stopped early fails the measures and lines of its later part, which the study does not
        # judge, so only a failed analysis counts there.
        if shortened:
            bad = [line for line in bad if ANALYSIS.search(line)]
        if bad:
            raise conversion.JobError(f"{job.folder}: {bad[0]}")
        if bench in POST:
            command = [word.format(vdd=vdd) for word in POST[bench]]
            post = subprocess.run(command, cwd=job.folder, capture_output=True, text=True,
                                  env={**os.environ, "PYTHONPATH": str(conversion.ROOT)})
            (job.folder / "post.log").write_text(post.stdout + post.stderr)
            if post.returncode != 0:
                raise conversion.JobError(f"{job.folder}: {post.stderr.strip()}")
            text += post.stdout
        for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({conversion.NUMBER})\b", text):
            job.values[name.lower()] = float(value)
        missing = [name for name in figures if name not in job.values]
        if missing:
            raise conversion.JobError(f"{job.folder}: no {', '.join(missing)} printed")
    return check


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(SETTINGS))
    parser.add_argument("--point", default="tt", help="run folder of the corner and values, as signoff names it")
    parser.add_argument("--run", type=Path, help="signoff run folder of the bench (default build/signoff/column.sim.BENCH)")
    parser.add_argument("--column-run", action="store_true",
                        help="take the corner header and cells from the column bench's signoff run")
    parser.add_argument("--only", nargs="*", help="settings to run, by name (default: all)")
    parser.add_argument("--out", type=Path, default=Path("build/convergence"))
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--stop", help="stop time in place of the deck's own, for a study of its first part")
    parser.add_argument("--figures", nargs="*", help="figures to judge (default: all of the bench's)")
    args = parser.parse_args(argv)

    source = "column" if args.column_run else args.bench
    run = args.run or Path(f"build/signoff/column.sim.{source}")
    given = run / "spec" / source / args.point
    deck = given / ("header.spice" if args.column_run else "run.sp")
    startup = run / "spice" / ".spiceinit"
    missing = [str(path) for path in (deck, given / "cells.spice", startup) if not path.exists()]
    if missing:
        print(f"deck_convergence: no {', '.join(missing)}; run the bench through signoff first", file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = str(startup.parent.resolve())
    text = deck_on_column_run(args.bench, given) if args.column_run else deck.read_text()
    # signoff repeats the corner's parameters below the deck's own, so the last line holds
    rails = re.findall(r"(?m)^\.param vdd=(\S+)", text)

    settings = SETTINGS[args.bench]
    if args.only:
        unknown = set(args.only) - {name for name, _, _ in settings}
        if unknown:
            print(f"deck_convergence: no setting {', '.join(sorted(unknown))}", file=sys.stderr)
            return 1
        settings = [setting for setting in settings if setting[0] in args.only]

    jobs = []
    for name, options, tran in settings:
        folder = (args.out / f"{args.bench}_{args.point}" / name).resolve()
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for extra in given.glob("*.spice"):
            shutil.copy(extra, folder)
        (folder / "run.sp").write_text(variant(text, options, tran, args.stop))
        jobs.append(conversion.Job(folder, deck="run.sp"))
    figures = args.figures or FIGURES[args.bench]
    failures = conversion.run(jobs, args.parallel, checker(args.bench, rails[-1] if rails else 1.0, figures,
                                                           bool(args.stop)))

    print(" | ".join(["setting"] + figures + ["CPU s"]))
    for (name, _, _), job in zip(settings, jobs):
        if job.folder in failures:
            print(f"{name} | failed: {failures[job.folder]}")
            continue
        values = [f"{job.values[figure]:.6g}" for figure in figures]
        print(" | ".join([name] + values + [f"{job.cpu_seconds:.0f}"]), flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
