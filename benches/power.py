#!/usr/bin/env python3
# ------------------------------------------------------------------------
# power.py  Analog supply power of the core, by block
# ------------------------------------------------------------------------
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from harness.characterise import SimulationError, array_file, run, wrap  # noqa: E402

CELLS = 60
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"
# signoff drops a deck's own copies of kit cells, so the extracted gate
# goes in under a name of its own.
GATE_EXTRACTED = "clock_gate_extracted"
CORE = ROOT / "cells" / "tk_core.spice"
# Nets of tk_core that swing every cycle from VDDA; each must carry a wire
# load in tk_core, and the deck takes those loads from there.
SWINGING_NETS = ("clkc", "outp_n", "outn_n")
MEASURES = ["i_analog", "i_arrays", "i_bias", "i_inmux", "i_dac", "i_comparator", "i_latch",
            "i_gate", "i_iref", "i_idle"]
FIGURES = ["p_analog_uw", "p_arrays_uw", "p_bias_uw", "p_inmux_uw", "p_dac_uw", "p_comparator_uw",
           "p_latch_uw", "p_gate_uw", "p_iref_uw", "p_blocks_sum_uw", "p_blocks_diff_uw", "p_idle_uw"]


class BenchError(RuntimeError):
    """A missing tool or input, or an extraction that is not credible."""


# ========================================================================
# Clock gate from the kit's layout
# ========================================================================

EXTRACT_SCRIPT = f"""crashbackups stop
drc off
if {{[catch {{
load {GATE_CELL}
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o gate.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "EXTRACTION FINISHED" }}
quit -noprompt
"""


def kit_paths():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    return {"layout": pdk / "libs.ref/sky130_fd_sc_hd/mag" / f"{GATE_CELL}.mag",
            "magicrc": pdk / "libs.tech/magic/sky130A.magicrc",
            "schematic": pdk / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"}


def subcircuit(text, name):
    """Ports and device lines of one .subckt in text."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise BenchError(f"{name} is not in the netlist")
    ports = found.group(1).split()
    devices = [line for line in found.group(2).splitlines() if line[:1].upper() == "X"]
    return ports, devices


def checked_gate(extracted, schematic):
    """The extracted gate under GATE_EXTRACTED, once it matches the kit's schematic.

    The ports must come in the schematic's order, the device count must be
    the schematic's, and every transistor must carry its junction areas.
    """
    ports, devices = subcircuit(extracted, GATE_CELL)
    kit_ports, kit_devices = subcircuit(schematic, GATE_CELL)
    if not devices:
        raise BenchError("the extracted clock gate holds no devices")
    if [port.upper() for port in ports] != [port.upper() for port in kit_ports]:
        raise BenchError(f"extracted ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")
    if len(devices) != len(kit_devices):
        raise BenchError(f"the extraction gave {len(devices)} devices against the kit's {len(kit_devices)}")
    for device in devices:
        areas = dict(re.findall(r"\b(ad|as|pd|ps)=(\S+)", device, re.I))
        if len(areas) != 4 or not any(float(value) > 0 for value in areas.values()):
            raise BenchError(f"extracted device without junction areas: {device.split()[0]}")
    if not re.search(r"(?m)^C\S*\s+\S+\s+\S+\s+\S*[1-9]", extracted):
        raise BenchError("the extracted clock gate holds no capacitance")
    return re.sub(rf"(?im)^(\.subckt\s+){GATE_CELL}\b", rf"\g<1>{GATE_EXTRACTED}", extracted)


def extract_gate(folder):
    """Extract the kit's layout of the clock gate in folder; return the .include file.

    Magic writes its .ext beside the layout it loads, so the layout is
    copied into the run folder first and the kit is never written.
    """
    paths = kit_paths()
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise BenchError(f"missing from the kit: {', '.join(missing)}")
    if not shutil.which("magic"):
        raise BenchError("magic is not on the path")
    work = folder / "gate"
    work.mkdir(exist_ok=True)
    shutil.copy(paths["layout"], work / paths["layout"].name)
    (work / "extract.tcl").write_text(EXTRACT_SCRIPT)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths["magicrc"]), "extract.tcl"],
                          cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "extract.log").write_text(done.stdout)
    output = work / "gate.spice"
    if done.returncode != 0 or "EXTRACTION FINISHED" not in done.stdout or not output.is_file():
        raise BenchError(f"Magic did not extract {GATE_CELL}; see {work / 'extract.log'}")
    text = checked_gate(output.read_text(), paths["schematic"].read_text())
    target = folder / f"{GATE_EXTRACTED}.spice"
    target.write_text(text)
    return target


# ========================================================================
# Wire loads from tk_core
# ========================================================================

def core_wire_loads(text):
    """Capacitor lines of tk_core on the swinging nets, with VSSA as ground."""
    _, body = text.split(".subckt", 1)
    loads = {}
    for name, net, ground, value in re.findall(r"(?m)^(C\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body):
        if ground.upper() != "VSSA" or net.lower() not in SWINGING_NETS:
            raise BenchError(f"tk_core's {name} is not a wire load of a swinging net to VSSA")
        loads.setdefault(net.lower(), []).append(f"{name:<5} {net.lower():<7} 0  {value}")
    absent = [net for net in SWINGING_NETS if net not in loads]
    if absent:
        raise BenchError(f"tk_core carries no wire load on {', '.join(absent)}")
    return [line for net in SWINGING_NETS for line in loads[net]]


# ========================================================================
# Deck
# ========================================================================

def select_drivers():
    """Every second cell selected, as in the core's operation."""
    lines = []
    for i in range(CELLS):
        level = "hi" if i % 2 else "lo"
        lines.append(f"Xs{i:<3d} {level} 0 0 vddd vddd seln{i:<3d} sky130_fd_sc_hd__buf_1")
    return lines


def deck(header, netlist, gate, loads):
    select = [f"seln{i}" for i in range(CELLS)]
    arrays = [wrap([name, "vdda_arrays", "0", "vb", "vc", *select, out, "tk_array"])
              for name, out in (("Xarra", "outa"), ("Xarrb", "outb"))]
    figures = "\n".join(f"print {name}" for name in FIGURES)
    return f"""trait-key power: analog supply in operation, by block
.include {header}
.include {netlist}
.include {array_file()}
.include {gate}

* ========================================================================
* Core blocks
* ========================================================================

* arrays
* Instanced first and in the order of tk_core, so the arrays draw the
* same mismatch as in every bench of the whole core.
{arrays[0]}
{arrays[1]}

* bias, switches, DAC, comparator and latch
Xbias  vdda_bias  0 iref vb vc  tk_bias
Xmux   vdda_inmux 0 outa outb cal caln clkc inp inn  tk_inmux
Xdac   vdda_dac   0 vb vc d0 d1 d2 d3 d4 d5 d0 d1 d2 d3 d4 d5 trimp trimn  tk_dac
Xcmp   vdda_comparator 0 clkc inp inn trimp trimn outp_n outn_n  tk_comparator
Xlat   vdda_latch 0 outp_n outn_n q qn  tk_latch

* wire loads of tk_core
{chr(10).join(loads)}

* ========================================================================
* Supplies
* ========================================================================

* Every VDDA load, the reference current included, hangs on its own
* ammeter from the one VDDA source. The comparator's clock gate runs
* from VDDA as in tk_core. VDDD feeds the drivers and the clock buffer,
* which are left out of the analog figures.
* tk_bias has no device on its VDDA pin, so its ammeter reads zero and
* the bias current is the one counted under IREF.
Vdda            vdda             0  {{vdd}}
Vddd            vddd             0  {{vdd}}
Varrays         vdda  vdda_arrays      0
Vbias           vdda  vdda_bias        0
Vinmux          vdda  vdda_inmux       0
Vdac            vdda  vdda_dac         0
Vcomparator     vdda  vdda_comparator  0
Vlatch          vdda  vdda_latch       0
Vgatesupply     vdda  vdda_gate        0
Viref           vdda  vdda_iref        0
Iref            vdda_iref  iref  1u

* ========================================================================
* Clock
* ========================================================================

* 12.5 MHz, 1 ns edges, through the clock buffer and the macro's clock
* gate, which is the kit's layout as Magic extracts it
Vclk   clkin  0  PULSE(0 {{vdd}} 20n 1n 1n 39n 80n)
Xclk   clkin 0 0 vddd vddd clk  sky130_fd_sc_hd__clkbuf_4
Xgate  clk gate 0 0 vdda_gate vdda_gate clkc  {GATE_EXTRACTED}

* gate enable
* High through the operation window, so the comparator fires every cycle
* as in a vote. It falls at 1.32 us while the clock is high, so the fire
* at 1.3 us completes and the comparator's clock is held low after it.
Vgate  gatein  0  PWL(0 {{vdd}} 1.32u {{vdd}} 1.321u 0)
Xgaten gatein 0 0 vddd vddd gate  sky130_fd_sc_hd__buf_1

* ========================================================================
* Operation, code 32, every second cell selected
* ========================================================================

Vlo    lo  0  0
Vhi    hi  0  {{vdd}}
Xcal   lo 0 0 vddd vddd cal   sky130_fd_sc_hd__buf_1
Xcaln  hi 0 0 vddd vddd caln  sky130_fd_sc_hd__buf_1
{chr(10).join(select_drivers())}
Xd0    lo 0 0 vddd vddd d0     sky130_fd_sc_hd__buf_1
Xd1    lo 0 0 vddd vddd d1     sky130_fd_sc_hd__buf_1
Xd2    lo 0 0 vddd vddd d2     sky130_fd_sc_hd__buf_1
Xd3    lo 0 0 vddd vddd d3     sky130_fd_sc_hd__buf_1
Xd4    lo 0 0 vddd vddd d4     sky130_fd_sc_hd__buf_1
Xd5    hi 0 0 vddd vddd d5     sky130_fd_sc_hd__buf_1

.control
save v(vdda) vdda#branch varrays#branch vbias#branch vinmux#branch vdac#branch vcomparator#branch vlatch#branch vgatesupply#branch viref#branch
tran 5n 1.74u

* operation window
meas tran i_analog     avg i(vdda)        from=0.66u to=1.3u
meas tran i_arrays     avg i(varrays)     from=0.66u to=1.3u
meas tran i_bias       avg i(vbias)       from=0.66u to=1.3u
meas tran i_inmux      avg i(vinmux)      from=0.66u to=1.3u
meas tran i_dac        avg i(vdac)        from=0.66u to=1.3u
meas tran i_comparator avg i(vcomparator) from=0.66u to=1.3u
meas tran i_latch      avg i(vlatch)      from=0.66u to=1.3u
meas tran i_gate       avg i(vgatesupply) from=0.66u to=1.3u
meas tran i_iref       avg i(viref)       from=0.66u to=1.3u

* gated window
* Starts two periods after the last reset, once the arrays have
* recovered from the last kick.
meas tran i_idle       avg i(vdda)        from=1.5u to=1.74u

let supply = v(vdda)
let p_analog_uw     = -i_analog     * supply[0] * 1e6
let p_arrays_uw     =  i_arrays     * supply[0] * 1e6
let p_bias_uw       =  i_bias       * supply[0] * 1e6
let p_inmux_uw      =  i_inmux      * supply[0] * 1e6
let p_dac_uw        =  i_dac        * supply[0] * 1e6
let p_comparator_uw =  i_comparator * supply[0] * 1e6
let p_latch_uw      =  i_latch      * supply[0] * 1e6
let p_gate_uw       =  i_gate       * supply[0] * 1e6
let p_iref_uw       =  i_iref       * supply[0] * 1e6
let p_blocks_sum_uw = p_arrays_uw + p_bias_uw + p_inmux_uw + p_dac_uw + p_comparator_uw + p_latch_uw + p_gate_uw + p_iref_uw
let p_blocks_diff_uw = p_blocks_sum_uw - p_analog_uw
let p_idle_uw       = -i_idle       * supply[0] * 1e6

{figures}
.endc
.end
"""


def read_figures(log):
    values = {}
    for name in MEASURES + FIGURES:
        found = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found:
            raise BenchError(f"{name} is missing from the log")
        values[name] = float(found.group(1))
    return values


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])

    gate = extract_gate(folder)
    loads = core_wire_loads(CORE.read_text())
    log = run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], gate.name, loads),
              folder, "power")
    for name, value in read_figures(log).items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# extraction and transient took {used.ru_utime + used.ru_stime:.1f} s of CPU")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
