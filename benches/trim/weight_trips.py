#!/usr/bin/env python3
# ------------------------------------------------------------------------
# weight_trips.py  Comparator trip point against the challenge's weight
# ------------------------------------------------------------------------
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402
import weights  # noqa: E402
from harness import characterise, stepcap  # noqa: E402
from harness.characterise import SimulationError  # noqa: E402

CELLS = characterise.CELLS
WEIGHTS = (1, 2, 4, 8, 16, 30, 60)
REFERENCE_WEIGHT = CELLS
WEIGHTS_VARIABLE = "TRIP_WEIGHTS"
SEEDS_VARIABLE = "TRIP_SEEDS"
FOLLOW_VARIABLE = "TRIP_FOLLOW"
FOLLOW_BENCH = "bench"
JOBS_VARIABLE = "TRIP_JOBS"
MOST_JOBS = 3

# Request timing of rtl/tk_ctrl.sv
HEAVY_BITS = 8
HEAVY_WAIT = 9
LIGHT_WAIT = 64
VOTE_FIRES = 7
VOTE_ONES = 4

# The request lands on the falling edge that ends the gated fire 0, so the
# comparator first fires one period after the challenge reaches the selects.
REQUEST_DELAY_NS = 0.1
EDGE_NS = 0.2

# Bracket. The clocked differential of a light challenge can sit tens of
# millivolts from the unclocked one (-81 mV against 0 at weight 1 on one
# seed at ss_cold), so the bracket is centred on the clocked differential
# of a probe trial at the unclocked centre. That differential hardly moves
# with x, and the trip point at code 32 sits at the die's raw offset,
# within 10 mV of zero on the trim curve's seeds. +-25.6 mV holds both
# with margin in 10 trials.
HALF_WIDTH_MV = 25.6
RESOLUTION_MV = 0.05
SHIFT_LIMIT_MV = 0.5
TRIALS_FILE = "trials.txt"


# ========================================================================
# Request and vote
# ========================================================================

def heavy(weight):
    return weight >= HEAVY_BITS


def wait_fires(weight):
    """Fires before the counted window, the whole wait of the request."""
    return HEAVY_WAIT if heavy(weight) else LIGHT_WAIT


def request_fires(weight):
    return wait_fires(weight) + VOTE_FIRES


def counted_fires(weight):
    """Fire numbers of the vote, fire 0 being the gated cycle before the request."""
    first = wait_fires(weight) + 1
    return list(range(first, first + VOTE_FIRES))


def vote(ones):
    return ones >= VOTE_ONES


def listed(variable, name):
    """Whole numbers listed with commas in an environment variable, or None where it is not set."""
    value = os.environ.get(variable, "")
    if not value:
        return None
    try:
        return [int(word) for word in value.split(",")]
    except ValueError:
        raise SimulationError(f"{variable} must list {name} with commas, not {value}") from None


def selected_weights():
    """Every weight of the record, or the ones that TRIP_WEIGHTS lists."""
    chosen = listed(WEIGHTS_VARIABLE, "weights")
    if chosen is None:
        return WEIGHTS
    unknown = [weight for weight in chosen if weight not in WEIGHTS]
    if unknown or not chosen:
        raise SimulationError(f"{WEIGHTS_VARIABLE} may list only {', '.join(map(str, WEIGHTS))}")
    return tuple(weight for weight in WEIGHTS if weight in chosen)


def seed_searched(seed):
    """False for a seed that TRIP_SEEDS leaves out; signoff sim cannot run one seed alone."""
    chosen = listed(SEEDS_VARIABLE, "seeds")
    return chosen is None or seed in chosen


# ========================================================================
# Bracket and bisection
# ========================================================================

@dataclass(frozen=True)
class Trial:
    """One transient at trip source x: Q of each counted fire, first fire first, and the clocked
    OUTA - OUTB before the first and the last counted fire, with their mean level before the first."""
    x_mv: float
    fires: str
    dv_first_mv: float
    dv_last_mv: float
    level_mv: float

    @property
    def high(self):
        return vote(self.fires.count("1"))


def on_grid(value_mv):
    return round(value_mv / RESOLUTION_MV) * RESOLUTION_MV


def probe_x(static_mv):
    """x of the probe trial, the grid point that cancels the unclocked differential."""
    return on_grid(-static_mv)


def centre_x(probe):
    """x at the bracket's centre, the grid point that cancels the probe's clocked differential."""
    return on_grid(-probe.dv_first_mv)


def bracket(centre_mv):
    """(low, high) of x in mV, about centre_mv."""
    centre = on_grid(centre_mv)
    return centre - HALF_WIDTH_MV, centre + HALF_WIDTH_MV


def trial_count():
    return math.ceil(math.log2(2 * HALF_WIDTH_MV / RESOLUTION_MV) - 1e-9)


def next_bracket(low, high, high_vote):
    middle = (low + high) / 2
    return (low, middle) if high_vote else (middle, high)


def key(x_mv):
    return round(x_mv, 6)


def predicted_path(low, high, word):
    """x of every trial of a bisection whose votes follow word, the first trial in the highest bit."""
    count = trial_count()
    if not 0 <= word < 1 << count:
        raise SimulationError(f"a word of {count} trials cannot be {word}")
    path = []
    for shift in range(count - 1, -1, -1):
        path.append((low + high) / 2)
        low, high = next_bracket(low, high, word >> shift & 1)
    return path


@dataclass(frozen=True)
class Search:
    weight: int
    centre_mv: float
    trials: tuple

    def ends(self):
        low, high = bracket(self.centre_mv)
        for trial in self.trials:
            low, high = next_bracket(low, high, trial.high)
        return low, high

    def word(self):
        word = 0
        for trial in self.trials:
            word = 2 * word + int(trial.high)
        return word


@dataclass(frozen=True)
class Crossing:
    """Where the vote of one weight flips, all in mV."""
    x: float
    clocked: float
    drift: float

    @property
    def trip(self):
        return self.x + self.clocked


def crossing(search):
    """x half-way between the last trials voted low and high, and the mean clocked differential and
    drift over the vote of those two trials. A crossing within a resolution of its bracket's end was
    never crossed."""
    if len(search.trials) != trial_count():
        raise SimulationError(f"weight {search.weight} has {len(search.trials)} trials, not {trial_count()}")
    first, last = bracket(search.centre_mv)
    low, high = search.ends()
    x_mv = (low + high) / 2
    if not first + RESOLUTION_MV < x_mv < last - RESOLUTION_MV:
        raise SimulationError(f"trip point of weight {search.weight} (x = {x_mv:.3f} mV) is at the end of "
                              f"its bracket {first:g} to {last:g} mV")
    pair = [[trial for trial in search.trials if trial.high][-1], [trial for trial in search.trials
                                                                  if not trial.high][-1]]
    clocked = sum(trial.dv_first_mv for trial in pair) / 2
    drift = sum(trial.dv_last_mv - trial.dv_first_mv for trial in pair) / 2
    return Crossing(x_mv, clocked, drift)


def trip_mv(search):
    """Differential at the multiplexer inputs where the vote flips, in mV."""
    return crossing(search).trip


def shifts(trips):
    """Trip point less the weight-60 one, in mV."""
    if REFERENCE_WEIGHT not in trips:
        raise SimulationError(f"no trip point at weight {REFERENCE_WEIGHT}")
    return {weight: trip - trips[REFERENCE_WEIGHT] for weight, trip in trips.items()}


# ========================================================================
# Decks
# ========================================================================

def rewired(words, position, old, new):
    if words[position].lower() != old:
        raise SimulationError(f"trim.clocked_lines() no longer has {old} on {words[0]}")
    return words[:position] + [new] + words[position + 1:]


def operating_lines():
    """trim.clocked_lines() with the multiplexer behind the trip source and the clock gate on CLKEN.

    The lines are rewired by instance and pin position, and a netlist that
    no longer matches fails here rather than simulating the wrong circuit.
    """
    lines = []
    for line in trim.clocked_lines():
        words = line.split()
        if words and words[0] == "Xmux":
            words = rewired(rewired(words, 3, "outa", "muxa"), 4, "outb", "muxb")
            line = "  ".join([words[0], " ".join(words[1:-1]), words[-1]])
        elif words and words[0] == "Xdclk":
            words = rewired(words, 2, "vddd", "clken")
            line = "  ".join([words[0], " ".join(words[1:-1]), words[-1]])
        lines.append(line)
    if sum(line.startswith(("Xmux ", "Xdclk ")) for line in lines) != 2:
        raise SimulationError("trim.clocked_lines() no longer holds one multiplexer and one clock gate")
    return lines


def request_pwl(vdd):
    start = trim.fall_ns(0) + REQUEST_DELAY_NS
    return f"PWL(0 0 {start:g}n 0 {start + EDGE_NS:g}n {vdd:g})"


def trial_body(setting, weight, x_mv, mode):
    """Both arrays on per-cell selects, the trip source, bias, the DAC at code 32, and the operating
    comparator path with its clock gate enabled at the request."""
    vdd = setting.vdd
    select = [f"seln{i}" for i in range(CELLS)]
    chosen = set(weights.challenge_cells(weight))
    request = request_pwl(vdd)
    code = trim.PROBE_CODE
    lines = ["* arrays",
             characterise.wrap(["Xarra", "vdda", "0", "vb", "vc", *select, "outa", "tk_array"]),
             characterise.wrap(["Xarrb", "vdda", "0", "vb", "vc", *select, "outb", "tk_array"]), "",
             "* trip source, +x/2 on OUTA and -x/2 on OUTB",
             f"Vxa    muxa  outa  {x_mv / 2000:.9g}", f"Vxb    outb  muxb  {x_mv / 2000:.9g}", "",
             "* supplies", "Vdda   vdda  0  {vdd}", "Vddd   vddd  0  {vdd}", "",
             "* bias", "Iref   vdda  iref  1u", "Xbias  vdda 0 iref vb vc  tk_bias", "",
             f"* challenge of weight {weight}, every cell selected until the request"]
    for i in range(CELLS):
        lines += [f"Vsel{i} chal{i} 0 {0 if i in chosen else request}",
                  f"Xds{i} chal{i} 0 0 vddd vddd seln{i} sky130_fd_sc_hd__buf_1"]
    lines += ["", "* comparator enable from the request", f"Vclken clken 0 {request}", "",
              f"* DAC at code {code}",
              *[f"Vc{j}    k{j}  0  {vdd * (code >> j & 1):g}" for j in range(trim.BITS)],
              *[f"Xd{j}    k{j}  0 0 vddd vddd d{j}  sky130_fd_sc_hd__buf_1" for j in range(trim.BITS)],
              "Xdac   vdda 0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac", "",
              "* switches, tie open, comparator and latch",
              *operating_lines(),
              "* step cap over the decision windows, the gated fire 0 included",
              trim.window_source(mode, request_fires(weight) + 1), "",
              ".options klu", trim.solver_options(mode), ""]
    return "\n".join(lines)


def trial_control(weight, mode):
    fires = counted_fires(weight)
    first, last = trim.sample_ns(fires[0] + 1), trim.sample_ns(fires[-1] + 1)
    lines = ["save v(qin) v(outa) v(outb)" + (" v(gate)" if trim.limited(mode) else ""),
             f"let {stepcap.WORST_VECTOR} = 0",
             *trim.transient_lines(mode, trim.fall_ns(fires[-1]) + 2),
             f"meas tran a_first find v(outa) at={first:g}n",
             f"meas tran b_first find v(outb) at={first:g}n",
             f"meas tran a_last find v(outa) at={last:g}n",
             f"meas tran b_last find v(outb) at={last:g}n"]
    lines += [f"meas tran q{k} find v(qin) at={trim.fall_ns(fire):g}n" for k, fire in enumerate(fires)]
    lines += ["let dv_first = a_first - b_first", "let dv_last = a_last - b_last",
              "let level_first = (a_first + b_first)/2",
              f"echo {characterise.MARKER} trial",
              # one vector a print, or ngspice prints a table
              *[f"print q{k}" for k in range(len(fires))],
              "print dv_first", "print dv_last", "print level_first", f"print {stepcap.WORST_VECTOR}"]
    return lines


def static_control(vdd, chosen_weights):
    """Unclocked OUTA - OUTB of every weight's challenge, tie open."""
    lines = ["alter vcal dc = 0", f"alter vcaln dc = {vdd:g}"]
    for weight in chosen_weights:
        chosen = set(weights.challenge_cells(weight))
        lines += [f"alter vsel{i} dc = {0 if i in chosen else vdd:g}" for i in range(CELLS)]
        lines += ["op", f"let static_w{weight} = v(outa) - v(outb)",
                  f"echo {characterise.MARKER} static_w{weight}", f"print static_w{weight}"]
    return lines


# ========================================================================
# Reading the logs
# ========================================================================

def read_trial(log, x_mv, vdd):
    values = characterise.section(characterise.sections(log), "trial")
    names = [f"q{k}" for k in range(VOTE_FIRES)]
    fires = "".join("1" if q > vdd / 2 else "0" for q in characterise.pick(values, names, "trial"))
    dv_first, dv_last, level = characterise.pick(values, ["dv_first", "dv_last", "level_first"], "trial") * 1e3
    return Trial(x_mv, fires, float(dv_first), float(dv_last), float(level))


def read_worst_step(log):
    values = characterise.section(characterise.sections(log), "trial")
    return characterise.pick(values, [stepcap.WORST_VECTOR], "trial")[0]


def printed_once(text, name, pattern, kind, source):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"{source} prints {name} {len(found)} times, not once")
    if not re.fullmatch(pattern, found[0]):
        raise SimulationError(f"{source}: {name} = {found[0]} is not {kind}")
    return found[0]


def read_followed(text, chosen_weights, source="log"):
    """{weight: (bracket centre in mV, word)} that an earlier run of this bench printed."""
    followed = {}
    for weight in chosen_weights:
        word = printed_once(text, f"word_w{weight}", r"\d+", "a word", source)
        centre = printed_once(text, f"centre_w{weight}_mv", r"[-+]?\d+(\.\d*)?", "a value in mV",
                              source)
        followed[weight] = (float(centre), int(word))
    return followed


def jobs():
    value = os.environ.get(JOBS_VARIABLE, "1")
    if not re.fullmatch(r"[1-9]\d*", value) or int(value) > MOST_JOBS:
        raise SimulationError(f"{JOBS_VARIABLE} must be 1 to {MOST_JOBS}, not {value}")
    return int(value)


def read_static(log, chosen_weights):
    """{weight: unclocked OUTA - OUTB in mV}."""
    found = characterise.sections(log)
    return {weight: characterise.pick(characterise.section(found, f"static_w{weight}"),
                                      [f"static_w{weight}"], f"static_w{weight}")[0] * 1e3
            for weight in chosen_weights}


# ========================================================================
# Main
# ========================================================================

def run_trial(setting, mode, weight, x_mv, label=None):
    """One transient at x_mv; the trial and its longest windowed step, 0 where the step is not limited."""
    text = characterise.deck(f"trait-key weight trips: weight {weight}, x = {x_mv:g} mV", setting.header,
                             setting.netlist, trial_body(setting, weight, x_mv, mode),
                             trial_control(weight, mode))
    name = f"w{weight}_{label or f'x{x_mv:.3f}'}" + ("" if mode == "bench" else f"_{mode}")
    log = characterise.run(text, setting.folder, name)
    trial = read_trial(log, x_mv, setting.vdd)
    if not trim.limited(mode):
        return trial, 0.0
    try:
        return trial, stepcap.check_cap(read_worst_step(log), trim.STEPS[mode][0])
    except ValueError as error:
        raise SimulationError(str(error)) from None


def probe(setting, mode, weight, static_mv):
    """Trial at the unclocked centre, whose clocked differential centres the bracket."""
    return run_trial(setting, mode, weight, probe_x(static_mv), "probe")


def search(setting, mode, weight, centre_mv, predicted=None, jobs=1):
    """Bisection of x over trial_count() trials.

    With a predicted word, the trials on its path are run first, jobs at a
    time, and the bisection takes each one that it reaches. Past the
    first decision that differs it runs its own trials one by one, so the
    result is that of the plain bisection.
    """
    low, high = bracket(centre_mv)
    done = {}
    if predicted is not None:
        path = predicted_path(low, high, predicted)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {key(x_mv): pool.submit(run_trial, setting, mode, weight, x_mv) for x_mv in path}
            done = {name: future.result() for name, future in futures.items()}
    trials, longest = [], 0.0
    for _ in range(trial_count()):
        x_mv = (low + high) / 2
        trial, step = done.get(key(x_mv)) or run_trial(setting, mode, weight, x_mv)
        trials.append(trial)
        longest = max(longest, step)
        low, high = next_bracket(low, high, trial.high)
    return Search(weight, on_grid(centre_mv), tuple(trials)), longest


def main():
    setting = characterise.setting()
    mode = trim.step_mode()
    chosen_weights = selected_weights()
    if not seed_searched(setting.seed):
        print(f"weight_trips: seed {setting.seed} is left out by {SEEDS_VARIABLE}", file=sys.stderr)
        print(f"seed_left_out = {setting.seed}")
        return

    # unclocked differentials, which centre the brackets
    text = characterise.deck("trait-key weight trips: unclocked differential of every challenge",
                             setting.header, setting.netlist, weights.deck(setting),
                             static_control(setting.vdd, chosen_weights))
    static = read_static(characterise.run(text, setting.folder, "static"), chosen_weights)

    # Bracket centres and predicted words, from an earlier run's log or
    # from this run's own searches at the bench step. The step check takes
    # the latter, since both then simulate exactly the same netlist.
    source, followed, reference, probes = os.environ.get(FOLLOW_VARIABLE, ""), None, {}, {}
    if source == FOLLOW_BENCH:
        if mode == "bench":
            raise SimulationError(f"{FOLLOW_VARIABLE}={FOLLOW_BENCH} needs another step mode")
        for weight in chosen_weights:
            probes[f"bench_probe_w{weight}"], _ = probe(setting, "bench", weight, static[weight])
            reference[weight], _ = search(setting, "bench", weight,
                                          centre_x(probes[f"bench_probe_w{weight}"]))
        followed = {weight: (found.centre_mv, found.word()) for weight, found in reference.items()}
    elif source:
        followed = read_followed(Path(source).read_text(), chosen_weights, source)

    # one probe and one bisection a weight, each trial its own run
    searches, longest = {}, 0.0
    for weight in chosen_weights:
        if followed is None:
            probes[f"probe_w{weight}"], worst = probe(setting, mode, weight, static[weight])
            longest = max(longest, worst)
            centre, word = centre_x(probes[f"probe_w{weight}"]), None
        else:
            centre, word = followed[weight]
        searches[weight], worst = search(setting, mode, weight, centre, word, jobs())
        longest = max(longest, worst)

    # every trial, for the waveforms and the step check
    runs = [(name, [trial]) for name, trial in probes.items()]
    runs += [(f"bench_w{weight}", found.trials) for weight, found in reference.items()]
    runs += [(f"w{weight}", found.trials) for weight, found in searches.items()]
    (setting.folder / TRIALS_FILE).write_text("".join(
        f"{name} {trial.x_mv:.3f} {trial.fires} {trial.dv_first_mv:.4f} {trial.dv_last_mv:.4f} "
        f"{trial.level_mv:.3f}\n" for name, trials in runs for trial in trials))

    # A weight whose trip point leaves its bracket fails the run only after
    # every other weight is printed, since a run takes hours.
    crossings, failures = {}, []
    for weight, found in searches.items():
        try:
            crossings[weight] = crossing(found)
            if weight in reference:
                crossing(reference[weight])
        except SimulationError as error:
            crossings.pop(weight, None)
            failures.append(str(error))
    moved = shifts({weight: found.trip for weight, found in crossings.items()}) \
        if REFERENCE_WEIGHT in crossings else {}
    for weight, found in crossings.items():
        print(f"trip_w{weight}_mv = {found.trip:.4f}")
        if moved:
            print(f"shift_w{weight}_mv = {moved[weight]:.4f}")
        print(f"static_w{weight}_mv = {static[weight]:.4f}")
        print(f"centre_w{weight}_mv = {searches[weight].centre_mv:.2f}")
        print(f"dv_w{weight}_mv = {found.clocked:.4f}")
        print(f"drift_w{weight}_mv = {found.drift:.4f}")
        print(f"level_w{weight}_mv = {searches[weight].trials[-1].level_mv:.3f}")
        print(f"word_w{weight} = {searches[weight].word()}")
        if weight in reference:
            print(f"bench_trip_w{weight}_mv = {trip_mv(reference[weight]):.4f}")
            print(f"bench_word_w{weight} = {reference[weight].word()}")
    if moved:
        print(f"shift_worst_mv = {max(abs(value) for value in moved.values()):.4f}")
        print(f"shifts_over_limit = {sum(abs(value) > SHIFT_LIMIT_MV for value in moved.values())}")
    if trim.limited(mode):
        print(f"step_max_ps = {longest * 1e12:.1f}")
    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, ArithmeticError, OSError) as error:
        print(f"weight_trips: {error}", file=sys.stderr)
        sys.exit(1)
