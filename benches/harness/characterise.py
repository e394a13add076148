# ------------------------------------------------------------------------
# characterise.py  ngspice runs, log readers and array characterisation
# ------------------------------------------------------------------------
"""Netlists, ngspice runs and readers for the model's per-cell parameters.

With every challenge bit clear, no switch carries current, so each cell's
diode node sits at exactly the voltage that it would drive onto OUT as a
one-hot challenge, and its tail current is the cell current. A second
operating point with IREF scaled gives the diode's slope voltage n*VT from
the change of each node against the change of its own current, and a third
with every bit set gives each switch's on-resistance.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parents[2] / "model"
if str(MODEL) not in sys.path:
    sys.path.insert(0, str(MODEL))

from tkmodel import arraymodel  # noqa: E402

CELLS = 60
IREF_AMPS = 1e-6
IREF_STEP = 1.1
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0
TAIL = "xmt.msky130_fd_pr__nfet_01v8"
SWITCH = "xms.msky130_fd_pr__pfet_01v8"
MARKER = "section"

SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
              "set numdgt=10", "set ngbehavior=hsa"]

# ngspice keeps going after many of these, so the log is searched for them
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
    r"no such vector|is not available|unable to open|undefined parameter|too (few|many) parameters",
    re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed less than was asked of it."""


@dataclass
class ArrayCells:
    """One-hot output voltage, tail current and switch resistance of each cell."""
    volts: np.ndarray
    amps: np.ndarray
    ohms: np.ndarray


@dataclass
class Instance:
    """Both arrays of one macro instance at one condition."""
    array_a: ArrayCells
    array_b: ArrayCells
    slope_volts: float


# ========================================================================
# Netlist pieces
# ========================================================================

def wrap(words, width=76):
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+"
        current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def array_line(name, select_nets, out):
    if len(select_nets) != CELLS:
        raise ValueError(f"an array takes {CELLS} select nets")
    return wrap([name, "vdda", "0", "vb", "vc", *select_nets, out, "tk_array"])


def pair_circuit():
    """Two arrays on per-bit drivers, bias, and the multiplexer in operation."""
    select = [f"seln{i}" for i in range(CELLS)]
    lines = ["* arrays", array_line("Xarra", select, "outa"), array_line("Xarrb", select, "outb"), ""]
    lines += ["* supplies", "Vdda   vdda   0  {vdd}", "Vddd   vddd   0  {vdd}", ""]
    lines += ["* reference and bias", f"Iref   vdda   iref  {IREF_AMPS:g}", "Xbias  vdda 0 iref vb vc  tk_bias", ""]
    lines += ["* challenge drivers, every bit clear"]
    for i in range(CELLS):
        lines.append(f"Vsel{i:<3d} chal{i:<3d} 0  {{vdd}}")
        lines.append(f"Xd{i:<4d} chal{i:<3d} 0 0 vddd vddd seln{i:<3d} sky130_fd_sc_hd__buf_1")
    lines += ["", "* input multiplexer in operation, comparator input load",
              "Vcal   calin   0  0", "Vcaln  calnin  0  {vdd}",
              "Xdcal  calin  0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1",
              "Xdcaln calnin 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1",
              "Xmux   vdda 0 outa outb cal caln 0 inp inn  tk_inmux",
              "Cinp   inp  0  30f", "Cinn   inn  0  30f"]
    return "\n".join(lines) + "\n"


def cell_probes(array):
    """Node voltage and tail current vectors of every cell of an array instance."""
    array = array.lower()
    volts = [f"v({array}.x{i}.node)" for i in range(CELLS)]
    amps = [f"@m.{array}.x{i}.{TAIL}[id]" for i in range(CELLS)]
    return volts, amps


def switch_probes(array):
    """Channel conductance of every cell's challenge switch."""
    return [f"@m.{array.lower()}.x{i}.{SWITCH}[gds]" for i in range(CELLS)]


def print_block(label, vectors):
    """Operating point, a marker, and each vector printed as 'name = value'."""
    lines = ["op", f"echo {MARKER} {label}"]
    for start in range(0, len(vectors), 8):
        lines.append("print " + " ".join(vectors[start:start + 8]))
    return lines


def characterisation_control(arrays, iref_sources, select_sources, vdd):
    """Control lines for the three characterisation operating points.

    nominal: every bit clear, so each node is its cell's one-hot voltage.
    stepped: IREF raised by IREF_STEP, for the diodes' slope voltage.
    selected: every bit set, for each switch's on-conductance near the
    array's common mode. The select sources are left high at the end.
    """
    cells = [vector for array in arrays for vector in sum(cell_probes(array), [])]
    switches = [vector for array in arrays for vector in switch_probes(array)]
    lines = [wrap(["save", *cells, *switches])]
    lines += print_block("nominal", cells)
    lines += [f"alter @{source}[dc] = {IREF_AMPS * IREF_STEP:g}" for source in iref_sources]
    lines += print_block("stepped", cells)
    lines += [f"alter @{source}[dc] = {IREF_AMPS:g}" for source in iref_sources]
    lines += [f"alter {source} dc = 0" for source in select_sources]
    lines += print_block("selected", switches)
    lines += [f"alter {source} dc = {vdd:g}" for source in select_sources]
    return lines


def deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      f".include {array_file()}", "", body, ".control", *control,
                      ".endc", ".end", ""])


def array_file():
    """tk_array is a level above the listed leaves, so every deck includes it."""
    root = Path(__file__).resolve().parents[2]
    return root / "cells" / "tk_array.spice"


# ========================================================================
# Header at another condition
# ========================================================================

def header_at(text, vdd, temp):
    """The sign-off header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError("the header must hold exactly one .temp and one .param vdd line")
    return text


def header_seeded(text, seed):
    """The sign-off header with its mismatch seed replaced."""
    text, count = re.subn(r"(?m)^(\.option\s+(?:.*\s)?seed\s*=\s*)\d+", rf"\g<1>{int(seed)}", text)
    if count != 1:
        raise SimulationError("the header must set exactly one mismatch seed")
    return text


def header_condition(text):
    """(vdd, temp) that a header sets."""
    temp = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    vdd = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temp) != 1 or len(vdd) != 1:
        raise SimulationError("the header must hold exactly one .temp and one .param vdd line")
    return float(vdd[0]), float(temp[0])


# ========================================================================
# Running ngspice
# ========================================================================

def run(deck_text, folder, name):
    """Write and run one deck in folder; return its log, or raise on any failure."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OPENBLAS_NUM_THREADS"] = "1"
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log_path}")
    found = FAILURES.search(done.stdout)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}'; see {log_path}")
    return done.stdout


# ========================================================================
# Reading the log
# ========================================================================

VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


def sections(text):
    """{label: {vector name: value}} for every marked block of a log."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == MARKER:
            if words[1] in found:
                raise SimulationError(f"section {words[1]} appears twice")
            current = found[words[1]] = {}
            continue
        match = VALUE.match(line)
        if match and current is not None:
            try:
                current[match[1].lower()] = float(match[2])
            except ValueError:
                raise SimulationError(f"'{line.strip()}' holds no number") from None
    return found


def pick(values, names, section):
    """The values of the named vectors, in order; every one must be there and finite."""
    try:
        picked = np.array([values[name.lower()] for name in names], dtype=float)
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is missing from section {section}") from None
    if not np.all(np.isfinite(picked)):
        raise SimulationError(f"section {section} holds a value that is not finite")
    return picked


def section(found, label):
    if label not in found:
        raise SimulationError(f"the log has no section {label}")
    return found[label]


def array_cells(found, array, label="nominal"):
    volts_names, amps_names = cell_probes(array)
    values = section(found, label)
    volts = pick(values, volts_names, label)
    amps = pick(values, amps_names, label)
    if np.any(amps <= 0):
        raise SimulationError(f"a tail current of {array} is not positive in section {label}")
    conductance = pick(section(found, "selected"), switch_probes(array), "selected")
    if np.any(conductance <= 0):
        raise SimulationError(f"a switch of {array} does not conduct with its bit set")
    return ArrayCells(volts, amps, 1.0 / conductance)


def slope_volts(nominal, stepped):
    """n*VT of the diodes: node change against the log of the own current change.

    A higher current pulls a pfet diode's node lower, so the slope is the
    fall of the node over the rise of ln(current). Each list holds the
    ArrayCells of the same arrays at the two currents. The median over
    the cells is returned.
    """
    slopes = []
    for low, high in zip(nominal, stepped, strict=True):
        ratio = np.log(high.amps / low.amps)
        if np.any(ratio <= 0.01):
            raise SimulationError("the stepped reference did not raise every cell current")
        slopes.append((low.volts - high.volts) / ratio)
    slopes = np.concatenate(slopes)
    if np.any(slopes <= 0) or not np.all(np.isfinite(slopes)):
        raise SimulationError("a diode node did not fall as its current rose")
    return float(np.median(slopes))


def instance(found, array_a, array_b):
    nominal = [array_cells(found, name, "nominal") for name in (array_a, array_b)]
    stepped = [array_cells(found, name, "stepped") for name in (array_a, array_b)]
    return Instance(nominal[0], nominal[1], slope_volts(nominal, stepped))


def characterise_pair(setting, header, vdd, name):
    """Instance of the pair circuit under one header, from its own ngspice run."""
    selects = [f"vsel{i}" for i in range(CELLS)]
    control = characterisation_control(["xarra", "xarrb"], ["iref"], selects, vdd)
    text = deck(f"trait-key {name}: one-hot characterisation", header, setting.netlist,
                pair_circuit(), control)
    return instance(sections(run(text, setting.folder, name)), "xarra", "xarrb")


def model_differentials(instance, rows):
    """Model V(OUTA) - V(OUTB) of an instance for each challenge row."""
    return arraymodel.differentials(
        (instance.array_a.volts, instance.array_a.amps, instance.array_a.ohms),
        (instance.array_b.volts, instance.array_b.amps, instance.array_b.ohms),
        instance.slope_volts, rows)


# ========================================================================
# Challenges
# ========================================================================

def random_challenges(count, weights, seed):
    """count fixed challenges as 0/1 rows; weights gives each row's bit count."""
    generator = np.random.default_rng(seed)
    weights = np.broadcast_to(np.asarray(weights, dtype=int), (count,))
    if np.any(weights < 1) or np.any(weights > CELLS):
        raise ValueError(f"a challenge has 1 to {CELLS} bits set")
    rows = np.zeros((count, CELLS), dtype=np.uint8)
    for row, weight in zip(rows, weights):
        row[generator.choice(CELLS, size=weight, replace=False)] = 1
    return rows


def uniform_challenges(count, seed):
    """count fixed challenges with every bit set at even odds, none all-zero."""
    generator = np.random.default_rng(seed)
    rows = generator.integers(0, 2, (count, CELLS), dtype=np.uint8)
    while not np.all(rows.any(axis=1)):
        empty = ~rows.any(axis=1)
        rows[empty] = generator.integers(0, 2, (int(empty.sum()), CELLS), dtype=np.uint8)
    return rows


def challenge_control(rows, vdd, label="challenge"):
    """Operating point of the pair for each challenge row, altering only changed bits."""
    lines = ["save v(outa) v(outb)"]
    levels = np.ones(CELLS, dtype=np.uint8)
    for k, row in enumerate(np.asarray(rows)):
        for i in np.nonzero((1 - row) != levels)[0]:
            levels[i] = 1 - row[i]
            lines.append(f"alter vsel{i} dc = {vdd if levels[i] else 0:g}")
        lines += print_block(f"{label}{k}", ["v(outa)", "v(outb)"])
    return lines


def pair_differentials(found, count, label="challenge"):
    """V(OUTA) - V(OUTB) of each challenge section."""
    values = [section(found, f"{label}{k}") for k in range(count)]
    return np.array([float(np.subtract(*pick(one, ["v(outa)", "v(outb)"], f"{label}{k}")))
                     for k, one in enumerate(values)])


# ========================================================================
# Bench setting
# ========================================================================

@dataclass
class Setting:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    seed: int


def setting():
    """What signoff hands a command bench, checked against the header."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run the bench through signoff")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        raise SimulationError("no mismatch seed: the bench needs a row with samples")
    header = Path(os.environ["SIGNOFF_HEADER"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if header_condition(header.read_text()) != (vdd, temp):
        raise SimulationError("the header's supply and temperature differ from SIGNOFF_VDD and SIGNOFF_TEMP")
    return Setting(header, Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]),
                   vdd, temp, int(seed))
