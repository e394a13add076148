#!/usr/bin/env python3
# ------------------------------------------------------------------------
# timestep.py  Decisions of the trim and comparator benches, finer step
# ------------------------------------------------------------------------
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/trait_key.toml"
COMPARATOR_DECK = ROOT / "benches" / "comparator.sp"
COMPARATOR_STEP = "tran 0.5n 1305n 0 1n"
COMPARATOR_FINE_STEP = "tran 0.5n 1305n 0 0.25n"
COMPARATOR_WINDOW = re.compile(r"(?ms)^Vstep\s.*?\)\s*r=0\s*$")
WINDOW_START_NS = 19.9
WINDOW_NS = 2.1
FINE_CORNER_NS = 0.005
COMPARATOR_FIRES = 16

_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim" / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)
SEARCH_STEP_FIRES = trim.TRIAL_FIRES
TRIALS = {job.name: math.ceil(math.log2(job.width_mv / job.resolution_mv)) for job in trim.ALL_JOBS}
RESOLUTION_MV = {job.name: job.resolution_mv for job in trim.ALL_JOBS}

# A trial whose input lies within about one resolution step of the trip
# point can go either way at reltol 1e-4, whatever the step. Such a trial
# moves the trip point by at most one step either side, so a bisection
# that ends within NEAR_TRIP_STEPS resolutions of the finer run's is
# reported as near its trip, not as a decision that the step changed.
NEAR_TRIP_STEPS = 2


class CheckError(RuntimeError):
    """A run that failed, or a log without the decisions asked of it."""


# ========================================================================
# Reading decisions
# ========================================================================

def read_decisions(text, source="decisions"):
    """{name: word} from the trim bench's decisions file."""
    words = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or not re.fullmatch(r"\d+", parts[1]):
            raise CheckError(f"{source}: '{line.strip()}' is not a name and a decision word")
        if parts[0] in words:
            raise CheckError(f"{source}: {parts[0]} appears twice")
        words[parts[0]] = int(parts[1])
    if not words:
        raise CheckError(f"{source} holds no decisions")
    return words


def read_figure(text, name, source="log"):
    """The last 'name = number' that a deck printed, with or without its plot's prefix."""
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise CheckError(f"{source} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise CheckError(f"{source}: {name} = {found[-1]} is not a number") from None


def differing(reference, other):
    """Names whose words differ, or that only one run holds, in the reference's order."""
    names = list(reference) + [name for name in other if name not in reference]
    return [name for name in names if reference.get(name) != other.get(name)]


def judge(names, bench_trips, fine_trips):
    """(near, changed): differing bisections that ended near each other, and the rest.

    Every differing search step is changed. A bisection is near when its
    two trip points lie within NEAR_TRIP_STEPS of its resolution.
    """
    near, changed = {}, []
    for name in names:
        base = name.removeprefix("nominal_")
        if base in RESOLUTION_MV and name in bench_trips and name in fine_trips:
            gap = abs(bench_trips[name] - fine_trips[name])
            if gap <= NEAR_TRIP_STEPS * RESOLUTION_MV[base] + 1e-9:
                near[name] = gap
                continue
        changed.append(name)
    return near, changed


def divergence_mv(name, bench_word, fine_word, centre_mv):
    """Input of the first bisection trial that two runs decided differently, in mV.

    The trials follow trim.bisection_lines: the bracket is centre_mv plus
    or minus half the job's width, and a decision of 1 lowers its top.
    """
    job = next(job for job in trim.ALL_JOBS if job.name == name)
    count = TRIALS[name]
    low, high = centre_mv - job.width_mv / 2, centre_mv + job.width_mv / 2
    for trial in range(count):
        shift = count - 1 - trial
        bench_bit, fine_bit = bench_word >> shift & 1, fine_word >> shift & 1
        middle = (low + high) / 2
        if bench_bit != fine_bit:
            return middle
        low, high = (low, middle) if bench_bit else (middle, high)
    raise CheckError(f"{name}: the two words decide alike")


def fires(words):
    """Decisions packed in a run's words: every fire of a search step, one a bisection trial."""
    count = 0
    for name in words:
        if "search_" in name:
            count += SEARCH_STEP_FIRES
        elif name in TRIALS:
            count += TRIALS[name]
        else:
            raise CheckError(f"{name} is neither a search step nor a bisection")
    return count


# ========================================================================
# Runs
# ========================================================================

def signoff(config, bench, corner, out, samples=None, jobs=1, environment=None, rows=True):
    """Run one bench with signoff sim; with rows=False its rows' verdicts are not judged.

    The record compares decisions, and a row's statistic over its few samples
    (the raw offset's sigma over two seeds, say) says nothing of them, so the
    trim runs are held only to every run having ended and printed its rows.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, **(environment or {})},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout.rstrip(), flush=True)
    broken = "runs failed" in done.stdout or "not measured" in done.stdout
    if rows:
        # a bench with no row, such as the fine comparator deck, prints no row line
        broken = broken or done.returncode != 0
    else:
        broken = broken or not re.search(r"(?m)^row \S+, (met|missed)", done.stdout)
    if broken:
        raise CheckError(f"signoff sim {bench} at {corner} failed")


def trim_words(out, corner, seed):
    path = out / "spec" / "trim" / f"{corner}_sample_{seed}" / "decisions.txt"
    if not path.exists():
        raise CheckError(f"{path} is missing")
    return read_decisions(path.read_text(), str(path))


def trim_trips(out, corner, seed):
    """{job: trip point in mV} of one sample's trim log."""
    path = out / "spec" / "trim" / f"{corner}_sample_{seed}" / "trim.log"
    if not path.exists():
        raise CheckError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*trip_(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CheckError(f"{path}: '{line.strip()}' holds no number") from None
    if not found:
        raise CheckError(f"{path} holds no trip points")
    return found


def trim_code(out, corner, seed):
    """The code that one sample's search found, from its trim log."""
    path = out / "spec" / "trim" / f"{corner}_sample_{seed}" / "trim.log"
    found = re.findall(r"(?m)^\s*code\s*=\s*(\S+)\s*$", path.read_text()) if path.exists() else []
    if not found:
        raise CheckError(f"{path} holds no found code")
    return int(float(found[0]))


def comparator_word(out, bench, corner):
    path = out / "spec" / bench / corner / "run.log"
    if not path.exists():
        raise CheckError(f"{path} is missing")
    text = path.read_text()
    if read_figure(text, "q_errors", str(path)) != 0:
        raise CheckError(f"{path}: the comparator made errors")
    return int(read_figure(text, "q_word", str(path)))


def fine_window():
    """The comparator deck's step source with a corner every FINE_CORNER_NS over each window."""
    points, level = ["0 0"], 0
    for k in range(int(round(WINDOW_NS / FINE_CORNER_NS)) + 1):
        points.append(f"{WINDOW_START_NS + k * FINE_CORNER_NS:.3f}n {level:g}")
        level = 0.1 - level
    points.append("80n 0")
    return trim.characterise.wrap(["Vstep", "tick", "0", "PWL(", *points, ")", "r=0"])


def fine_comparator(folder):
    """A copy of the comparator deck with a step four times finer and a configuration that names it."""
    text = COMPARATOR_DECK.read_text()
    if text.count(COMPARATOR_STEP) != 1:
        raise CheckError(f"{COMPARATOR_DECK} does not hold '{COMPARATOR_STEP}' exactly once")
    if len(COMPARATOR_WINDOW.findall(text)) != 1:
        raise CheckError(f"{COMPARATOR_DECK} does not hold one repeating Vstep source")
    text = text.replace(COMPARATOR_STEP, COMPARATOR_FINE_STEP)
    text = COMPARATOR_WINDOW.sub(fine_window(), text)
    text = text.replace(".include ../cells/", f".include {os.path.relpath(ROOT / 'cells', folder)}/")
    (folder / "comparator_fine.sp").write_text(text)
    config = folder / "timestep.toml"
    deck = (folder / "comparator_fine.sp").relative_to(ROOT)
    # The fine runs evaluate every device at every iteration with a corner
    # every 5 ps, so they get three times the benches' time-outs.
    config.write_text(f'include = "{CONFIG}"\npatience = 3\n\n[[bench]]\nname = "comparator_fine"\ndeck = "{deck}"\n')
    return config.relative_to(ROOT)


# ========================================================================
# Main
# ========================================================================

def main():
    parser = argparse.ArgumentParser(description="Compare decisions at the benches' step and a finer one.")
    parser.add_argument("--corners", nargs="+", default=["ff_hot", "ss_cold"])
    parser.add_argument("--samples", type=int, default=2)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/timestep")
    parser.add_argument("--compare-only", action="store_true", help="judge the runs already in --out")
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    rows, failed = [], False
    for corner in arguments.corners:

        # trim bench, search and trip trials of each seed
        folders = {mode: out / f"trim_{corner}_{mode}" for mode in ("bench", "fine")}
        fine_config = fine_comparator(out) if not arguments.compare_only else None
        for mode, folder in folders.items():
            if not arguments.compare_only:
                signoff(CONFIG if mode == "bench" else fine_config, "trim", corner, folder, arguments.samples,
                        arguments.jobs, {"TRIM_STEP": mode}, rows=False)
        for seed in range(1, arguments.samples + 1):
            bench = trim_words(folders["bench"], corner, seed)
            fine = trim_words(folders["fine"], corner, seed)
            bench_trips = trim_trips(folders["bench"], corner, seed)
            near, changed = judge(differing(bench, fine), bench_trips, trim_trips(folders["fine"], corner, seed))
            notes = []
            for name, gap in near.items():
                job = next(job for job in trim.ALL_JOBS if job.name == name)
                centre = trim.centre_mv(job, bench_trips, trim_code(folders["bench"], corner, seed))
                input_mv = divergence_mv(name, bench[name], fine[name], centre)
                notes.append(f"{name}: trips {gap:.3f} mV apart, parted at a trial "
                             f"{abs(input_mv - bench_trips[name]):.3f} mV from the trip")
            notes += changed
            rows.append(("trim", corner, str(seed), fires(bench), ", ".join(notes) or "none"))
            failed |= bool(changed)

        # comparator bench, every fire of its run
        if not arguments.compare_only:
            signoff(CONFIG, "comparator", corner, out / f"comparator_{corner}")
            signoff(fine_config, "comparator_fine", corner, out / f"comparator_{corner}_fine")
        bench = comparator_word(out / f"comparator_{corner}", "comparator", corner)
        fine = comparator_word(out / f"comparator_{corner}_fine", "comparator_fine", corner)
        rows.append(("comparator", corner, "-", COMPARATOR_FIRES, "none" if bench == fine else "q_word"))
        failed |= bench != fine

    print(f"\n{'bench':<12}{'corner':<9}{'seed':<6}{'decisions':>10}  differing words")
    for bench, corner, seed, count, names in rows:
        print(f"{bench:<12}{corner:<9}{seed:<6}{count:>10}  {names}")
    print("timestep: " + ("decisions differ with the finer step" if failed else "same decisions with the finer step"))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CheckError, OSError) as error:
        print(f"timestep: {error}", file=sys.stderr)
        sys.exit(1)
