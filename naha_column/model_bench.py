"""Model bench: block simulations at the corner, the model's parameters from them, and its INL."""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from naha_column import model
from naha_column.conversion import FAILURE, Job, JobError, run, signoff_paths
from naha_column.waveform import WaveformError, edges, evaluations, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
HARNESS = BENCHES / "column_harness.spice"
BLOCKS = ["comparator", "ramp", "coupling", "follower"]

# COMPARATOR GRID
# Crossings lie between vrst and about vrst plus full scale at the comparator input.
COMMON_MODES = [0.1, 0.2, 0.35, 0.5, 0.7]
# At each common mode: a low preset, a staircase rising through the trip point as a ramp does,
# then rising steps of 2 and 6 mV, each from a low preset, for the delay.
PRESET_V = -20e-3
STAIRCASE = [step * 0.5e-3 for step in range(-5, 6)]
LADDER = [2e-3, 6e-3]
DIFFERENCES = [PRESET_V] + STAIRCASE + [value for rung in LADDER for value in (PRESET_V, rung)]
CLAMP_PERIODS = 2
PERIOD = 400e-9
COLUMN_SOURCE_V = 1.2

# COUPLING AND FOLLOWER WINDOWS
# ends of the held levels in benches/model_coupling.sp and benches/model_follower.sp
COLUMN_HOLDS = [1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6]
RAMP_HOLDS = [3.0e-6, 3.5e-6, 4.0e-6, 4.5e-6]
HOLD_WINDOW = 100e-9
DARK_FROM, FIRST_FLASH, FLASHES, FLASH_PERIOD = 4e-6, 12e-6, 12, 2e-6
FOLLOWER_WINDOW = 200e-9


class BenchError(ValueError):
    """Block data that cannot give a parameter of the model."""


@dataclass
class Point:
    cm_v: float
    difference_v: float      # inn - inp as the evaluation starts
    high: bool               # decision at the next rising edge (True: ramp above)
    delay_s: float | None    # clock edge to the output's last change, if it changed

    @property
    def correct(self):
        return self.high == (self.difference_v > 0)


# DECKS

def vrst_of_harness(path=HARNESS):
    match = re.search(r"(?im)^\.param\s+vrst\s*=\s*([\d.]+)\s*$", Path(path).read_text())
    if not match:
        raise BenchError(f"{path} sets no vrst")
    return float(match[1])


def comparator_sources(common_modes=COMMON_MODES, differences=DIFFERENCES):
    """PWL sources of the comparator deck and its stop time."""
    periods = CLAMP_PERIODS + len(differences)
    segment = periods * PERIOD
    vrst, clamp, enable, column = [(0, common_modes[0])], [(0, "{vdd18}")], [(0, 0)], [(0, COLUMN_SOURCE_V)]
    for index, cm in enumerate(common_modes):
        start = index * segment
        if index:
            vrst += [(start + 20e-9, vrst[-1][1]), (start + 21e-9, cm)]
            clamp += [(start + 20e-9, 0), (start + 22e-9, "{vdd18}")]
            enable += [(start + 20e-9, "{vdd18}"), (start + 22e-9, 0)]
            column += [(start + 20e-9, column[-1][1]), (start + 30e-9, COLUMN_SOURCE_V)]
        opening = start + CLAMP_PERIODS * PERIOD - 200e-9
        clamp += [(opening, "{vdd18}"), (opening + 2e-9, 0)]
        # enable rises in the high half, so the first evaluation is a whole one
        rising = start + CLAMP_PERIODS * PERIOD + 20e-9
        enable += [(rising, 0), (rising + 2e-9, "{vdd18}")]
        for number, difference in enumerate(differences):
            edge = start + (CLAMP_PERIODS + number) * PERIOD + 50e-9
            column += [(edge, column[-1][1]), (edge + 10e-9, COLUMN_SOURCE_V - difference)]
    stop = len(common_modes) * segment + PERIOD

    def pwl(name, node, points):
        pairs = " ".join(f"{moment * 1e9:.1f}n {value}" for moment, value in points)
        return f"{name} {node} 0 pwl({pairs})"

    lines = [pwl("vvrst", "vrst_source", vrst), pwl("vclamp", "clamp_source", clamp),
             pwl("venable", "enable_source", enable), pwl("vcol", "col_source", column)]
    return "\n".join(lines), stop


def deck(block, header, netlist):
    text = (BENCHES / f"model_{block}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", f'"{header}"').replace("$SIGNOFF_NETLIST", f'"{netlist}"')
    if block == "comparator":
        sources, stop = comparator_sources()
        text = text.replace("$SOURCES", sources).replace("$STOP", f"{stop:.6g}")
    return text.replace("$ROOT", str(ROOT))


def prepare(folder, header, netlist, blocks=BLOCKS):
    jobs = []
    for block in blocks:
        job = Job(Path(folder) / f"model_{block}", deck=f"model_{block}.sp")
        job.folder.mkdir(parents=True, exist_ok=True)
        for stale in job.folder.iterdir():
            stale.unlink()
        (job.folder / job.deck).write_text(deck(block, header, netlist))
        jobs.append(job)
    return jobs


def table_of(job):
    return job.folder / job.deck.replace(".sp", ".dat")


def check_job(job, code):
    """A block job that ran to its end and wrote its table."""
    text = job.log.read_text(errors="replace") if job.log.exists() else ""
    if code != 0:
        raise JobError(f"ngspice exited with {code} in {job.folder}")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if bad:
        raise JobError(f"{job.folder}: {bad[0]}")
    if not table_of(job).exists():
        raise JobError(f"{job.folder}: no table written")


# RAMP

def ramp_figures(table, step=PERIOD):
    """Slope, bow, pre-run and the reset ramp's shift of the ramp generator, in its own steps."""
    moment, ramp = table["time"], table["ramp"]
    threshold = 0.5 * table["ramp_rst"].max()
    releases = edges(moment, table["ramp_rst"], threshold, rising=False)
    openings = edges(moment, table["clamp"], 0.5 * table["clamp"].max(), rising=False)
    if releases.size != 3 or openings.size != 1:
        raise BenchError(f"ramp table: {releases.size} ramp releases and {openings.size} clamp openings, "
                         "3 and 1 expected")
    _, reset_start, signal_start = releases
    if moment[-1] < signal_start + model.SIGNAL_STEPS * step:
        raise BenchError("ramp table ends before the signal ramp does")

    def ramp_steps(start, count):
        inside = (moment >= start + step) & (moment <= start + count * step)
        if np.count_nonzero(inside) < 10:
            raise BenchError("too few samples inside a ramp")
        return (moment[inside] - start) / step, ramp[inside]

    position, value = ramp_steps(signal_start, model.SIGNAL_STEPS)
    curvature, slope, intercept = np.polyfit(position, value, 2)
    lsb = slope + curvature * model.SIGNAL_STEPS
    if lsb <= 0:
        raise BenchError(f"the ramp does not rise ({lsb * 1e3:.3g} mV a step)")
    position, value = ramp_steps(reset_start, model.RESET_STEPS)
    reset_intercept = float(np.mean(value - slope * position - curvature * position**2))
    pre_run = float(np.interp(openings[0], moment, ramp))
    return {
        "lsb_v": float(lsb),
        "bow_v": float(-curvature * model.SIGNAL_STEPS**2 / 4),
        "pre_run_lsb": (pre_run - intercept) / lsb,
        "reset_shift_lsb": (reset_intercept - intercept) / lsb,
    }


# COUPLING

def held_levels(table, names, ends, window=HOLD_WINDOW):
    moment = table["time"]
    if moment[-1] < ends[-1] - 1e-9:
        raise BenchError(f"table ends at {moment[-1]:.4g} s, before {ends[-1]:.4g} s")
    levels = {}
    for name in names:
        levels[name] = np.array([np.mean(table[name][(moment > end - window) & (moment < end - 5e-9)])
                                 for end in ends])
    return levels


def coupling_figures(table):
    """Differential gain of each side at the comparator input: inp - inn against the column line,
    inn - inp against the ramp."""
    column = held_levels(table, ["col", "inp", "inn"], COLUMN_HOLDS)
    ramp = held_levels(table, ["ramp", "inp", "inn"], RAMP_HOLDS)
    column_gain = np.polyfit(column["col"], column["inp"] - column["inn"], 1)[0]
    ramp_gain = np.polyfit(ramp["ramp"], ramp["inn"] - ramp["inp"], 1)[0]
    for name, gain in (("column", column_gain), ("ramp", ramp_gain)):
        if not 0.5 < gain <= 1.0:
            raise BenchError(f"{name} side's coupling gain {gain:.4g} lies outside 0.5 to 1")
    return {"column_gain": float(column_gain), "ramp_gain": float(ramp_gain)}


# FOLLOWER

def follower_figures(table):
    """Column against photodiode as a quadratic, the dark level and the droop there."""
    moment = table["time"]
    ends = [FIRST_FLASH] + [FIRST_FLASH + (number + 1) * FLASH_PERIOD for number in range(FLASHES)]
    levels = held_levels(table, ["pd", "col"], ends, FOLLOWER_WINDOW)
    if np.any(np.diff(levels["pd"]) >= 0):
        raise BenchError("the photodiode does not fall with every flash")
    follower = np.polyfit(levels["pd"], levels["col"], 2)

    dark = (moment >= DARK_FROM) & (moment < FIRST_FLASH)
    if np.count_nonzero(dark) < 10:
        raise BenchError("too few samples of the dark level")
    droop = -np.polyfit(moment[dark], table["col"][dark], 1)[0]
    return {
        "follower": tuple(float(value) for value in follower),
        "dark_v": float(levels["col"][0]),
        "sf_gain": float(np.polyval(np.polyder(follower), levels["pd"][0])),
        "droop_v_per_s": float(droop),
    }


# COMPARATOR

def comparator_points(table):
    """Every enabled evaluation, grouped by common mode in the deck's order: the decision at the
    next rising edge and the delay of the output's last change in the half period."""
    moment = table["time"]
    high = table["decision"].max()
    if high < 0.5:
        raise BenchError("the decision never rises")
    threshold = 0.5 * high
    groups = {}
    for start, end in evaluations(moment, table["clk"]):
        if end is None:
            break
        if np.interp(start, moment, table["enable"]) < threshold:
            continue
        inp, inn = (float(np.interp(start, moment, table[name])) for name in ("inp", "inn"))
        before = np.interp(start, moment, table["decision"]) > threshold
        after = np.interp(end, moment, table["decision"]) > threshold
        delay = None
        if before != after:
            inside = (moment >= start) & (moment <= end)
            crossings = edges(moment[inside], table["decision"][inside], threshold, rising=after)
            delay = float(crossings[-1] - start)
        cm = round(float(np.interp(start, moment, table["vrst"])), 3)
        groups.setdefault(cm, []).append(Point(cm, inn - inp, bool(after), delay))

    if not groups:
        raise BenchError("no enabled evaluation in the comparator table")
    for cm, points in groups.items():
        if len(points) != len(DIFFERENCES):
            raise BenchError(f"{len(points)} evaluations at {cm} V, the deck makes {len(DIFFERENCES)}")
    presets = [points[index] for points in groups.values()
               for index, value in enumerate(DIFFERENCES) if value == PRESET_V]
    if sum(not point.correct for point in presets) * 2 > len(presets):
        wrong = sum(not point.correct for point in presets)
        raise BenchError(f"{wrong} of {len(presets)} decisions 20 mV below the trip read high, so the "
                         "comparator is inverted or decides nothing; the decision must read 1 with the ramp side above")
    return groups


def comparator_fit(points, cm_v):
    """Offset, delay at 1 mV, regeneration time constant and dead band at one common mode.

    The offset lies midway between the staircase's last low decision and its first high one. On a
    rising staircase a dead band looks like an offset, and the converter's ramps only rise, so the
    model takes it as one. delay = t0 + tau ln(1 mV / (d - offset)) is fitted to the timed rising
    decisions. Every evaluation that gave no correct decision in its half period (a preset left high,
    a step above the offset left low) widens the dead band to its overdrive, so the model decides
    nothing there."""
    preset, staircase = points[0], points[1:1 + len(STAIRCASE)]
    rungs = list(zip(points[1 + len(STAIRCASE)::2], points[2 + len(STAIRCASE)::2]))
    failed = [point for point, _ in rungs if point.high]
    offset = 0.0
    if preset.high:
        failed.append(preset)
    else:
        highs = [point.high for point in staircase]
        if all(highs):
            raise BenchError(f"at {cm_v} V every step of the staircase reads high: "
                             f"the offset lies below {staircase[0].difference_v * 1e3:.2f} mV")
        last_low = len(highs) - 1 - highs[::-1].index(False)
        if last_low + 1 < len(staircase):
            offset = 0.5 * (staircase[last_low].difference_v + staircase[last_low + 1].difference_v)
        failed += [point for point in staircase[:last_low + 1] if point.difference_v > offset]
    failed += [rung for rung_preset, rung in rungs
               if not rung_preset.high and not rung.high and rung.difference_v > offset]
    dead = max((abs(point.difference_v - offset) for point in failed), default=0.0)

    timed = [point for point in staircase + [rung for _, rung in rungs]
             if point.high and point.delay_s is not None and point.difference_v - offset > dead]
    if not timed:
        return model.Comparator(cm_v, offset_v=offset, dead_v=float(dead))
    overdrive = np.array([point.difference_v - offset for point in timed])
    delay = np.array([point.delay_s for point in timed])
    if np.unique(np.round(overdrive * 1e4)).size >= 2:
        tau, start = np.polyfit(np.log(model.DELAY_REFERENCE_V / overdrive), delay, 1)
        tau = max(float(tau), 0.0)
        start = float(np.max(delay - tau * np.log(model.DELAY_REFERENCE_V / overdrive)))
    else:
        tau, start = 0.0, float(np.max(delay))
    return model.Comparator(cm_v, offset_v=float(offset), delay_s=start, tau_s=tau, dead_v=float(dead))


def comparator_figures(table):
    groups = comparator_points(table)
    fits = [comparator_fit(points, cm) for cm, points in sorted(groups.items())]
    if len(fits) < 2:
        raise BenchError(f"comparator decisions at {len(fits)} common mode, at least two expected")
    return {"comparator": tuple(fits), "points": groups}


# PARAMETERS AND INL

def parameters(tables, vrst_v):
    """The model's parameters from the block tables (name to table)."""
    missing = [block for block in BLOCKS if block not in tables]
    if missing:
        raise BenchError(f"no table of block {', '.join(missing)}")
    found = {}
    found.update(ramp_figures(tables["ramp"]))
    found.update(coupling_figures(tables["coupling"]))
    follower = follower_figures(tables["follower"])
    comparator = comparator_figures(tables["comparator"])
    params = model.Params(
        lsb_v=found["lsb_v"], pre_run_lsb=found["pre_run_lsb"], bow_v=found["bow_v"],
        reset_shift_lsb=found["reset_shift_lsb"], column_gain=found["column_gain"],
        ramp_gain=found["ramp_gain"], vrst_v=vrst_v, comparator=comparator["comparator"],
        droop_v_per_s=follower["droop_v_per_s"], follower=follower["follower"], dark_v=follower["dark_v"],
    )
    return params, follower["sf_gain"], comparator["points"]


def report(params, sf_gain, inl=None):
    lines = [] if inl is None else [f"inl_lsb = {inl:.4g}"]
    lines += [
        f"lsb_mv = {params.lsb_v * 1e3:.5g}",
        f"column_lsb_mv = {params.column_lsb_v * 1e3:.5g}",
        f"bow_lsb = {params.bow_v / params.lsb_v:.4g}",
        f"pre_run_lsb = {params.pre_run_lsb:.4g}",
        f"reset_shift_lsb = {params.reset_shift_lsb:.4g}",
        f"column_gain = {params.column_gain:.5g}",
        f"ramp_gain = {params.ramp_gain:.5g}",
        f"sf_gain = {sf_gain:.4g}",
        f"dark_v = {params.dark_v:.4g}",
        f"droop_mv_per_ms = {params.droop_v_per_s:.4g}",
        f"dead_band_mv = {max(point.dead_v for point in params.comparator) * 1e3:.4g}",
        "# cm_v  offset_mv  delay_ns_at_2mv  tau_ns  dead_band_mv",
    ]
    for point in params.comparator:
        at_2mv = point.delay_s + point.tau_s * np.log(model.DELAY_REFERENCE_V / 2e-3)
        lines.append(f"# {point.cm_v:.3f}  {point.offset_v * 1e3:9.3f}  {at_2mv * 1e9:15.1f}  "
                     f"{point.tau_s * 1e9:6.2f}  {point.dead_v * 1e3:12.2f}")
    return "\n".join(lines)


def characterise(folder, header, netlist, parallel=2):
    """Run the block decks and return the model's parameters and the follower's gain."""
    jobs = prepare(folder, header, netlist)
    failures = run(jobs, parallel, check_job)
    if failures:
        raise JobError("; ".join(failures.values()))
    tables = {block: read_table(table_of(job)) for block, job in zip(BLOCKS, jobs)}
    params, sf_gain, _ = parameters(tables, vrst_of_harness())
    return params, sf_gain, jobs


def write_inl(path, params, each):
    """The INL of every transition, for the datasheet's plot."""
    lines = [f"# column_lsb_mv {params.column_lsb_v * 1e3:.6g}", "# transition  inl_lsb"]
    lines += [f"{number} {value:.5f}" for number, value in enumerate(each, start=1)]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parallel", type=int, default=int(os.environ.get("NAHA_MODEL_JOBS", 2)),
                        help="ngspice jobs at a time (default: NAHA_MODEL_JOBS, else 2)")
    args = parser.parse_args(argv)
    paths = signoff_paths("model_bench")
    if paths is None:
        return 1
    header, netlist, folder = paths

    started = time.monotonic()
    try:
        params, sf_gain, jobs = characterise(folder, header, netlist, args.parallel)
        inl, each = model.code_density_inl(params)
        write_inl(folder / "inl.txt", params, each)
    except (JobError, WaveformError, BenchError, model.ModelError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(report(params, sf_gain, inl))
    for job in jobs:
        print(f"cpu_s_{job.deck.removesuffix('.sp')} = {job.cpu_seconds:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
