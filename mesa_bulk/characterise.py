"""Characterisation of the logic cells on the netlists that signoff extract writes, and their Liberty."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice
from . import slice as slices

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mesa_bulk.toml"
LIMITS = ROOT / "signoff" / "mesa_bulk.limits.toml"

# the kit's 7 x 7 index values and thresholds
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_POINT = 0.5
RAMP_SHARE = SLEW_HIGH - SLEW_LOW        # a straight ramp covers 20 to 80 percent in 0.6 of its time

SETTLE_NS = 2.0
SETTLED = 0.02                           # share of the supply that an output may lie off its rail
LARGEST_STEP_NS = 0.05
LEAST_STEP_NS = 0.001
STEPS_PER_RAMP = 40
COARSE_STEP_NS = 0.05
FINE_AFTER_NS = 0.5
STATE_LIMIT = 64                         # input states whose leakage is taken one by one
LISTED_STATES = 16                       # leakage groups written to Liberty
ANALOG_STEP_V = 0.05
SPREAD_SLEW = SLEWS_NS[2]
SPREAD_LOAD = LOADS_PF[3]
SPREAD_SHARE = 0.03
SPREAD_NS = 0.002
REST_AT = 0.7                            # share of a window after which the supplies are at rest


class CharacteriseError(RuntimeError):
    pass


# cells

@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    functions: dict                      # output -> Liberty function, None for an output with no arc
    arcs: tuple
    nwell: tuple = ()                    # pg pins of type nwell, biased at VDD
    analog: dict = field(default_factory=dict)    # analog pin -> "open" or a corner parameter
    inouts: tuple = ()                   # analog pins that the LEF and Verilog give as inout
    windows: dict = field(default_factory=lambda: {"rise": 8.0, "fall": 8.0})   # ns after a ramp, by output edge
    representative: dict = field(default_factory=dict)    # input -> the input whose run gives its tables
    borrows: str = ""                    # a cell whose first arc's tables every arc takes
    clocked: bool = False                # characterised by sequential.py

    @property
    def outputs(self):
        return tuple(self.functions)

    @property
    def timed(self):
        """Inputs that the table runs switch; the others take a representative's tables."""
        if self.borrows:
            return ()
        return tuple(pin for pin in self.inputs if self.representative.get(pin, pin) == pin)


def inverters(inputs, outputs):
    functions = {output: f"!{pin}" for pin, output in zip(inputs, outputs)}
    arcs = tuple(Arc(pin, output, "negative_unate") for pin, output in zip(inputs, outputs))
    return functions, arcs


def slice_cell(monitored):
    ports = tuple(slices.ports(monitored))
    inputs = tuple(f"A{i}" for i in range(monitored))
    functions, arcs = inverters(inputs, [f"Y{i}" for i in range(monitored)])
    functions.update(SENSE=None, OUT=None)
    # Every monitored inverter is the same drawn INV_MB in the same template, so the first
    # inverter of the smallest slice gives the tables of all, and a spread run on each slice's
    # own netlist holds every arc to them at one table point.
    smallest = slices.name_of(min(slices.SHIPPED), "psbbics_p")
    name = slices.name_of(monitored, "psbbics_p")
    return Cell(name, ports, inputs, functions, arcs, analog={"BP": "open", "VG": "vg"}, inouts=("BP",),
                representative={pin: inputs[0] for pin in inputs}, borrows="" if name == smallest else smallest)


def slice_set_cell():
    ports = tuple(slices.set_ports())
    functions, arcs, inputs, analog = {}, (), (), {}
    for monitored in slices.SET_SIZES:
        prefix = f"S{monitored}_"
        pins = tuple(f"{prefix}A{i}" for i in range(monitored))
        more, found = inverters(pins, [f"{prefix}Y{i}" for i in range(monitored)])
        functions.update(more)
        functions.update({f"{prefix}SENSE": None, f"{prefix}OUT": None})
        arcs += found
        inputs += pins
        analog.update({f"{prefix}BP": "open", f"{prefix}VG": "vg"})
    return Cell(slices.SET_NAME, ports, inputs, functions, arcs, analog=analog,
                inouts=tuple(pin for pin in analog if pin.endswith("_BP")), borrows=slices.name_of(min(slices.SHIPPED), "psbbics_p"))


def library_cells():
    cells = [Cell("INV_MB", ("A", "Y", "BP", "VDD", "VSS"), ("A",), {"Y": "!A"},
                  (Arc("A", "Y", "negative_unate"),), nwell=("BP",)),
             # M7 alone pulls Y down, so a large load takes tens of ns to settle
             Cell("PSTR", ("A", "Y", "VDD", "VSS"), ("A",), {"Y": "A"},
                  (Arc("A", "Y", "positive_unate"),), windows={"rise": 8.0, "fall": 40.0})]
    cells += [slice_cell(monitored) for monitored in slices.SHIPPED]
    cells.append(slice_set_cell())
    cells.append(Cell("ALARM_LATCH", ("SET", "CLK", "CLR", "Q", "VDD", "VSS"), ("SET", "CLK", "CLR"), {"Q": "IQ"},
                      (), clocked=True))
    return {cell.name: cell for cell in cells}


CELLS = library_cells()


def find_cell(name):
    for known in CELLS:
        if known.lower() == str(name).lower():
            return CELLS[known]
    raise CharacteriseError(f"unknown cell {name!r}; cells with Liberty are {', '.join(CELLS)}")


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict

    @property
    def library(self):
        return f"mesa_bulk_{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p").replace("-", "m")


def corners(path=LIMITS):
    """The study corners, from the locked limits of the sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"the corner list is missing: {path}")
    try:
        rows = tomllib.loads(path.read_text())["corner"]
        return {row["name"]: Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                    dict(row.get("params", {}))) for row in rows}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: corners are garbled: {error}") from None


# netlists

def extract(names, config=CONFIG, root=ROOT, to=None, logs=None):
    """Netlists from signoff extract, the ones that signoff simulates again.

    They go to build/extracted unless 'to' names another folder, with signoff's own files in 'logs'.
    """
    if not shutil.which("signoff"):
        raise CharacteriseError("signoff is not on PATH")
    command = ["signoff", "extract", config, *names]
    if to:
        command += ["--to", str(to)]
    if logs:
        command += ["--out", str(logs)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if result.returncode:
        raise CharacteriseError(f"signoff extract {' '.join(names)} failed: {(result.stdout + result.stderr)[-400:]}")
    folder = Path(to) if to else Path(root) / "build" / "extracted"
    netlists = {name: folder / f"{name}.spice" for name in names}
    for path in netlists.values():
        if not path.is_file():
            raise CharacteriseError(f"signoff extract wrote no {path}")
    return netlists


def read_netlist(path, cell):
    """The subcircuit text of the cell, with its port order checked."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"netlist missing: {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{cell.name}\s+([^\n]*)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise CharacteriseError(f"{path}: no .subckt {cell.name} ... .ends")
    if tuple(match[1].split()) != cell.ports:
        raise CharacteriseError(f"{path}: ports are {match[1].split()}, expected {' '.join(cell.ports)}")
    if not re.search(r"^X\S*\s.*\bsg13_lv_[np]mos\b", match[2], re.M):
        raise CharacteriseError(f"{path}: {cell.name} holds no transistor")
    return text


# waveform measures

def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.nonzero((before < level) & (after >= level))[0]
    else:
        hits = np.nonzero((before > level) & (after <= level))[0]
    share = (level - before[hits]) / (after[hits] - before[hits])
    return times[hits] + share * (times[hits + 1] - times[hits])


def only_crossing(times, values, level, rising, what):
    found = crossings(times, values, level, rising)
    if len(found) != 1:
        sense = "rising" if rising else "falling"
        raise CharacteriseError(f"{what} crosses {level:.4g} V {sense} {len(found)} times, expected once")
    return found[0]


def edge_figures(times, source, output, vdd, rising_in, rising_out, what):
    """Delay (50 to 50 percent) and transition (20 to 80 percent) of one edge, in seconds."""
    start = only_crossing(times, source, DELAY_POINT * vdd, rising_in, f"{what} input")
    middle = only_crossing(times, output, DELAY_POINT * vdd, rising_out, f"{what} output")
    low = only_crossing(times, output, SLEW_LOW * vdd, rising_out, f"{what} output")
    high = only_crossing(times, output, SLEW_HIGH * vdd, rising_out, f"{what} output")
    transition = high - low if rising_out else low - high
    if transition <= 0:
        raise CharacteriseError(f"{what}: output transition {transition:.3g} s is not positive")
    return middle - start, transition


def integral(times, values):
    times, values = np.asarray(times, float), np.asarray(values, float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def window(times, columns, start, stop):
    keep = (times >= start) & (times <= stop)
    if np.count_nonzero(keep) < 2:
        raise CharacteriseError(f"fewer than two points between {start:.4g} and {stop:.4g} s")
    return times[keep], {name: values[keep] for name, values in columns.items()}


# timing decks

def ramp_s(slew_ns):
    return slew_ns * 1e-9 / RAMP_SHARE


def node(pin, instance):
    return f"{pin.lower()}_{instance}"


def output_rises(arc, rising_in):
    return rising_in == (arc.sense == "positive_unate")


def schedule(cell, slew_ns, start_high, pins):
    """The input edges of one run as (start, slot, pin, rising): each pin goes out and back in turn."""
    arcs = {arc.pin: arc for arc in cell.arcs}
    found, start = [], SETTLE_NS * 1e-9
    for pin in pins:
        for rising in (not start_high, start_high):
            edge = "rise" if output_rises(arcs[pin], rising) else "fall"
            slot = ramp_s(slew_ns) + cell.windows[edge] * 1e-9
            found.append((start, slot, pin, rising))
            start += slot
    return found


def pwl(times_levels):
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in times_levels)


def driver(pin, plan, start_high, slew_ns, vdd):
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for start, _, edge_pin, rising in plan:
        if edge_pin != pin:
            continue
        points += [(start, level), (start + ramp_s(slew_ns), vdd if rising else 0.0)]
        level = vdd if rising else 0.0
    if len(points) == 1:
        return f"Vdrv_{pin.lower()} drv_{pin.lower()} 0 {level:g}"
    return f"Vdrv_{pin.lower()} drv_{pin.lower()} 0 PWL({pwl(points)})"


def bias_lines(cell, corner, instance):
    lines = [f"Vsup_{instance} {node('VDD', instance)} 0 {corner.vdd:g}"]
    for pin in cell.nwell:
        lines.append(f"Vbias_{pin.lower()}_{instance} {node(pin, instance)} 0 {corner.vdd:g}")
    for pin, bias in cell.analog.items():
        if bias != "open":
            lines.append(f"Vbias_{pin.lower()}_{instance} {node(pin, instance)} 0 {corner.params[bias]:g}")
    return lines


def supplies(cell, instance):
    names = [f"i(vsup_{instance})"] + [f"i(vbias_{pin.lower()}_{instance})" for pin in cell.nwell]
    return names + [f"i(vbias_{pin.lower()}_{instance})" for pin, bias in cell.analog.items() if bias != "open"]


def instance_lines(cell, instance, load_pf, pins):
    nets = []
    for port in cell.ports:
        if port == "VSS":
            nets.append("0")
        elif port in cell.inputs and (instance or port not in pins):
            nets.append(f"drv_{port.lower()}")
        else:
            nets.append(node(port, instance))
    lines = [f"X{instance} {' '.join(nets)} {cell.name}"]
    if instance == 0:
        lines += [f"Vmeter_{pin.lower()} drv_{pin.lower()} {node(pin, 0)} 0" for pin in pins]
    lines += [f"Cload_{output.lower()}_{instance} {node(output, instance)} 0 {load_pf:g}p"
              for output in cell.outputs if cell.functions[output]]
    return lines


def fine_step(slew_ns):
    return min(max(ramp_s(slew_ns) / STEPS_PER_RAMP, LEAST_STEP_NS * 1e-9), LARGEST_STEP_NS * 1e-9)


def grid_source(plan, slew_ns):
    """A source that drives nothing, whose corners force short steps through every edge.

    ngspice puts a breakpoint at each corner of a PWL source, so the edges get fine steps
    while the long settling tails between them run at the coarse step.
    """
    step = fine_step(slew_ns)
    count = int(math.ceil((ramp_s(slew_ns) + FINE_AFTER_NS * 1e-9) / step))
    points = [(0.0, 0.0)]
    for start, _, _, _ in plan:
        # half a step off, so that no corner falls on the driver's own corners
        points += [(start + (index + 0.5) * step, 0.0) for index in range(count)]
    return f"Vgrid grid 0 PWL({pwl(points)})\nRgrid grid 0 1meg"


def timing_deck(cell, corner, netlist, slew_ns, start_high, pins, loads):
    plan = schedule(cell, slew_ns, start_high, pins)
    stop = plan[-1][0] + plan[-1][1]
    step = COARSE_STEP_NS * 1e-9
    arcs = [arc for arc in cell.arcs if arc.pin in pins]
    lines = [f"* {cell.name} timing at {corner.name}, input slew {slew_ns:g} ns, inputs start "
             f"{'high' if start_high else 'low'}", ngspice.model_lines(corner.process, corner.temp),
             f".include {Path(netlist).resolve()}"]
    lines += [driver(pin, plan, start_high, slew_ns, corner.vdd) for pin in cell.inputs]
    lines.append(grid_source(plan, slew_ns))
    saved = [f"v(drv_{pin.lower()})" for pin in pins] + [f"i(vmeter_{pin.lower()})" for pin in pins]
    for instance, load in enumerate(loads):
        lines += bias_lines(cell, corner, instance)
        lines += instance_lines(cell, instance, load, pins)
        saved += [f"v({node(arc.output, instance)})" for arc in arcs] + supplies(cell, instance)
    lines += [".control", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write timing.raw {' '.join(saved)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Tables:
    """One arc's tables, rows by input slew and columns by load, in ns and pJ."""
    cell_rise: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])
    cell_fall: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])
    rise_transition: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])
    fall_transition: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])
    rise_power: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])
    fall_power: list = field(default_factory=lambda: [[None] * len(LOADS_PF) for _ in SLEWS_NS])


def supply_energy(times, columns, cell, corner, instance):
    """Energy that the supplies and bias sources of one instance deliver, in J."""
    total = 0.0
    for name in supplies(cell, instance):
        total -= integral(times, columns[name]) * level_of(cell, corner, name)
    return total


def level_of(cell, corner, name):
    pin = re.fullmatch(r"i\(vbias_(.+)_\d+\)", name)
    if not pin:
        return corner.vdd
    for analog, bias in cell.analog.items():
        if analog.lower() == pin[1]:
            return corner.params[bias]
    return corner.vdd


def read_timing(cell, corner, columns, slew_ns, start_high, pins, loads):
    """Figures of every toggled arc: {(pin, output): {table: [one value per load]}} and pin capacitances."""
    times = columns.pop("time")
    vdd = corner.vdd
    figures, capacitance = {}, {}
    arcs = {arc.pin: arc for arc in cell.arcs}
    for start, slot, pin, rising_in in schedule(cell, slew_ns, start_high, pins):
        arc = arcs[pin]
        rising_out = output_rises(arc, rising_in)
        edge = "rise" if rising_out else "fall"
        span, part = window(times, columns, start, start + slot)
        charge = integral(span, part[f"i(vmeter_{pin.lower()})"])
        capacitance.setdefault(pin, {})["rise" if rising_in else "fall"] = abs(charge) / vdd
        row = figures.setdefault((pin, arc.output), {})
        for instance, load in enumerate(loads):
            what = f"{cell.name} {corner.name} {pin}->{arc.output} slew {slew_ns:g} ns load {load:g} pF"
            output = part[node(arc.output, instance)]
            if abs(output[-1] - (vdd if rising_out else 0.0)) > SETTLED * vdd:
                raise CharacteriseError(f"{what}: output ends at {output[-1]:.3f} V, not settled in "
                                        f"{cell.windows[edge]:g} ns")
            delay, transition = edge_figures(span, part[f"drv_{pin.lower()}"], output, vdd, rising_in,
                                             rising_out, what)
            row.setdefault(f"cell_{edge}", []).append(delay * 1e9)
            row.setdefault(f"{edge}_transition", []).append(transition * 1e9)
            row.setdefault(f"{edge}_power", []).append(
                internal_energy(span, part, cell, corner, instance, load if rising_out else 0.0) * 1e12)
    return figures, capacitance


def internal_energy(span, part, cell, corner, instance, charged_pf):
    """Supply energy of one edge less the rest power over the window and the CV2 of a load it charged."""
    energy = supply_energy(span, part, cell, corner, instance)
    # the supply currents ring about their rest value after an edge, so rest is a mean over the tail
    late = span >= span[0] + REST_AT * (span[-1] - span[0])
    rest = supply_energy(span[late], {name: values[late] for name, values in part.items()}, cell,
                         corner, instance) / (span[late][-1] - span[late][0])
    return energy - rest * (span[-1] - span[0]) - charged_pf * 1e-12 * corner.vdd ** 2


def timing_run(cell, corner, netlist, slew_ns, start_high, folder, pins=None, loads=LOADS_PF, name=None):
    pins = tuple(pins or cell.timed)
    name = name or f"slew{SLEWS_NS.index(slew_ns)}_{'high' if start_high else 'low'}"
    run_folder = Path(folder) / name
    ngspice.run(timing_deck(cell, corner, netlist, slew_ns, start_high, pins, loads), run_folder, "timing")
    raw = run_folder / "timing.raw"
    columns = ngspice.read_raw(raw)
    raw.unlink()
    return read_timing(cell, corner, columns, slew_ns, start_high, pins, loads)


# leakage and analog pins

def states(cell):
    """Input states whose leakage is taken, as {pin: level}; a Gray code, so one input moves each step."""
    count = len(cell.inputs)
    if 2 ** count <= STATE_LIMIT:
        codes = [index ^ (index >> 1) for index in range(2 ** count)]
        return [{pin: (code >> bit) & 1 for bit, pin in enumerate(cell.inputs)} for code in codes]
    # too many to take one by one: every input low, every input high and each input high alone
    found = [{pin: 0 for pin in cell.inputs}, {pin: 1 for pin in cell.inputs}]
    return found + [{pin: int(pin == high) for pin in cell.inputs} for high in cell.inputs]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_deck(cell, corner, netlist, found):
    lines = [f"* {cell.name} leakage and analog pins at {corner.name}",
             ngspice.model_lines(corner.process, corner.temp), f".include {Path(netlist).resolve()}"]
    lines += [f"Vdrv_{pin.lower()} {node(pin, 0)} 0 {found[0][pin] * corner.vdd:g}" for pin in cell.inputs]
    lines += bias_lines(cell, corner, 0)
    nets = ["0" if port == "VSS" else node(port, 0) for port in cell.ports]
    lines.append(f"X0 {' '.join(nets)} {cell.name}")
    lines += [".control", "set numdgt=10"]
    previous = None
    for index, state in enumerate(found):
        if previous is not None:
            lines += [f"alter vdrv_{pin.lower()} dc = {level * corner.vdd:g}"
                      for pin, level in state.items() if previous[pin] != level]
        lines += ["op", f"let leak = {leakage_expression(cell, corner)}", f"echo leakage {index} $&leak"]
        if index == 0:
            lines += [f"echo rest {pin} $&v({node(pin, 0)})" for pin, bias in cell.analog.items()]
        previous = state
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_expression(cell, corner):
    """Power that every source delivers: a source's current flows in at its positive node."""
    terms = [f"{name}*{level_of(cell, corner, name):g}" for name in supplies(cell, 0)]
    terms += [f"i(vdrv_{pin.lower()})*v({node(pin, 0)})" for pin in cell.inputs]
    return f"-({' + '.join(terms)})"


def read_leakage(log, found):
    values = {}
    rest = {}
    for line in log.splitlines():
        match = re.match(r"^leakage (\d+) (\S+)$", line.strip())
        if match:
            values[int(match[1])] = float(match[2])
            continue
        match = re.match(r"^rest (\S+) (\S+)$", line.strip())
        if match:
            rest[match[1]] = float(match[2])
    if sorted(values) != list(range(len(found))):
        raise CharacteriseError(f"read leakage of {len(values)} states, expected {len(found)}")
    return [values[index] * 1e12 for index in range(len(found))], rest


def analog_deck(cell, corner, netlist, rest):
    """A small step on every analog pin in turn, from its rest level, every input low."""
    lines = [f"* {cell.name} analog pin charge at {corner.name}",
             ngspice.model_lines(corner.process, corner.temp), f".include {Path(netlist).resolve()}"]
    lines += [f"Vdrv_{pin.lower()} {node(pin, 0)} 0 0" for pin in cell.inputs]
    lines.append(f"Vsup_0 {node('VDD', 0)} 0 {corner.vdd:g}")
    lines += [f"Vbias_{pin.lower()}_0 {node(pin, 0)} 0 {corner.vdd:g}" for pin in cell.nwell]
    saved = []
    for index, pin in enumerate(cell.analog):
        level = rest[pin]
        start = (1 + 4 * index) * 1e-9
        steps = pwl([(0, level), (start, level), (start + 1e-10, level - ANALOG_STEP_V)])
        lines.append(f"Vstep_{pin.lower()} {node(pin, 0)} 0 PWL({steps})")
        saved.append(f"i(vstep_{pin.lower()})")
    nets = ["0" if port == "VSS" else node(port, 0) for port in cell.ports]
    lines.append(f"X0 {' '.join(nets)} {cell.name}")
    stop = (1 + 4 * len(cell.analog)) * 1e-9
    lines += [".control", f"tran 1e-12 {stop:.4e} 0 1e-11", f"write analog.raw {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_analog(cell, columns):
    times = columns["time"]
    found = {}
    for index, pin in enumerate(cell.analog):
        start = (1 + 4 * index) * 1e-9
        span, part = window(times, columns, start, start + 4e-9)
        # the source's current is the pin's current with the sign reversed
        found[pin] = abs(integral(span, part[f"i(vstep_{pin.lower()})"])) / ANALOG_STEP_V
    return found


def static_runs(cell, corner, netlist, folder):
    found = states(cell)
    log = ngspice.run(leakage_deck(cell, corner, netlist, found), Path(folder) / "leakage", "leakage")
    leakage, rest = read_leakage(log, found)
    analog = {}
    if cell.analog:
        run_folder = Path(folder) / "analog"
        ngspice.run(analog_deck(cell, corner, netlist, rest), run_folder, "analog")
        analog = read_analog(cell, ngspice.read_raw(run_folder / "analog.raw"))
    return found, leakage, analog


# one cell at one corner

@dataclass
class Result:
    cell: Cell
    corner: Corner
    tables: dict                # (pin, output) -> Tables
    capacitance: dict           # pin -> {"rise": F, "fall": F}
    states: list
    leakage: list               # pW, one per state
    analog: dict                # analog pin -> F
    runs: int
    spread: float = 0.0         # largest share by which an arc's spread-run figure leaves its table's


def side_states(cell):
    """Inputs start low and, for cells with more than one input, high as well; the slower one counts."""
    return (False,) if len(cell.inputs) == 1 else (False, True)


def merge(rows, pin, output):
    """Tables of one arc from the runs of each (slew, side state); the slower side state counts."""
    merged = Tables()
    for (slew, _), (figures, _) in rows.items():
        row = SLEWS_NS.index(slew)
        for name, values in figures[(pin, output)].items():
            current = getattr(merged, name)[row]
            # the larger energy is kept with the larger delay, which is the conservative pair
            getattr(merged, name)[row] = [value if old is None else max(old, value)
                                          for old, value in zip(current, values)]
    return merged


def spread_share(measured, table):
    """How far a spread-run figure lies from the table's, as a share past the larger of 3 percent and 2 ps."""
    allowed = max(SPREAD_SHARE * abs(table), SPREAD_NS)
    return abs(measured - table) / allowed


def spread_check(cell, corner, figures, tables):
    """Every arc of the spread run against its tables at the spread point; returns the worst ratio."""
    row, column = SLEWS_NS.index(SPREAD_SLEW), LOADS_PF.index(SPREAD_LOAD)
    worst, where = 0.0, ""
    for (pin, output), measured in figures.items():
        for name, values in measured.items():
            if name.endswith("_power"):
                continue
            table = getattr(tables[(pin, output)], name)[row][column]
            ratio = spread_share(values[0], table)
            if ratio > worst:
                worst, where = ratio, f"{pin}->{output} {name} {values[0]:.4g} ns against {table:.4g} ns"
    if worst > 1:
        raise CharacteriseError(f"{cell.name} at {corner.name}: {where} in the spread run, past "
                                f"{SPREAD_SHARE:.0%} or {SPREAD_NS * 1e3:g} ps")
    return worst


def submit(pool, cell, corner, netlist, folder):
    """Start every run of one cell at one corner on the pool; returns the futures."""
    read_netlist(netlist, cell)
    folder = Path(folder) / cell.name / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    plan = [(slew, high) for slew in SLEWS_NS for high in side_states(cell)] if cell.timed else []
    spread_pins = cell.inputs if len(cell.timed) < len(cell.inputs) else ()
    return {"static": pool.submit(static_runs, cell, corner, netlist, folder),
            "rows": {key: pool.submit(timing_run, cell, corner, netlist, key[0], key[1], folder) for key in plan},
            "spread": (pool.submit(timing_run, cell, corner, netlist, SPREAD_SLEW, False, folder, spread_pins,
                                   (SPREAD_LOAD,), "spread") if spread_pins else None)}


def characterise(cell, corner, netlist, folder, jobs=1, done=None):
    """Tables, pin capacitances, leakage and analog pins of one cell at one corner."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return collect(cell, corner, submit(pool, cell, corner, netlist, folder), done)


def collect(cell, corner, futures, done=None):
    """The result of one cell's runs.

    A cell that borrows takes every arc's tables from the first arc of another cell's result at
    the same corner (in done), and its spread run gives its own pin capacitances.
    """
    rows = {key: future.result() for key, future in futures["rows"].items()}
    found, leakage, analog = futures["static"].result()
    spread = futures["spread"].result() if futures["spread"] else None

    tables, capacitance = {}, {}
    if cell.borrows:
        if not done or cell.borrows not in done:
            raise CharacteriseError(f"{cell.name} takes its tables from {cell.borrows}, which has no result yet")
        lender = done[cell.borrows]
        first = lender.cell.arcs[0]
        tables = {(arc.pin, arc.output): lender.tables[(first.pin, first.output)] for arc in cell.arcs}
    for pin in cell.timed:
        arc = next(arc for arc in cell.arcs if arc.pin == pin)
        tables[(arc.pin, arc.output)] = merge(rows, arc.pin, arc.output)
        charges = [charge[pin] for _, charge in rows.values()]
        capacitance[pin] = {edge: float(np.mean([charge[edge] for charge in charges])) for edge in ("rise", "fall")}
    for arc in cell.arcs:
        if (arc.pin, arc.output) not in tables:
            standing = next(other for other in cell.arcs if other.pin == cell.representative[arc.pin])
            tables[(arc.pin, arc.output)] = tables[(standing.pin, standing.output)]
        if arc.pin not in capacitance:
            capacitance[arc.pin] = spread[1][arc.pin]
    worst = spread_check(cell, corner, spread[0], tables) if spread else 0.0
    runs = len(rows) + 1 + (1 if cell.analog else 0) + (1 if spread else 0)
    return Result(cell, corner, tables, capacitance, found, leakage, analog, runs, worst)


# Liberty

def number(value):
    return f"{value:.6g}"


def area_of(cell, lef_dir):
    path = Path(lef_dir) / f"{cell.name}.lef"
    if not path.is_file():
        raise CharacteriseError(f"LEF missing: {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    return float(match[1]) * float(match[2])


def table_text(kind, template, values, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}  "{", ".join(number(value) for value in row)}"' for row in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{", ".join(number(value) for value in SLEWS_NS)}");\n'
            f'{pad}  index_2 ("{", ".join(number(value) for value in LOADS_PF)}");\n'
            f"{pad}  values ( \\\n{rows} \\\n{pad}  );\n{pad}}}\n")


def header_text(corner, names):
    name = corner.library
    return f"""/* Generated by mesa_bulk/characterise.py from ngspice runs on the netlists of signoff extract */
/* Cells: {', '.join(names)}; corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C */
library ({name}) {{
  comment : "mesa-bulk cells for IHP SG13G2, characterised on extracted layout";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {corner.temp:g};
  nom_voltage : {corner.vdd:g};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, {corner.vdd:g});
  voltage_map (VSS, 0);
  operating_conditions ({name}) {{
    process : 1;
    temperature : {corner.temp:g};
    voltage : {corner.vdd:g};
  }}
  default_operating_conditions : {name};
  lu_table_template (CONSTRAINT_4x4) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }}
  power_lut_template (POWER_7x7ds1) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(number(value) for value in SLEWS_NS)}");
    index_2 ("{', '.join(number(value) for value in LOADS_PF)}");
  }}
  lu_table_template (TIMING_DELAY_7x7ds1) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(number(value) for value in SLEWS_NS)}");
    index_2 ("{', '.join(number(value) for value in LOADS_PF)}");
  }}
  lu_table_template (mpw_CONSTRAINT_4x4) {{
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }}
"""


def cell_text(result, area):
    cell = result.cell
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(float(np.mean(result.leakage)))};"]
    if len(result.states) <= LISTED_STATES:
        for state, value in zip(result.states, result.leakage):
            lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when(state)}";',
                      "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin in cell.nwell:
        lines += [f"    pg_pin ({pin}) {{", "      pg_type : nwell;", "      physical_connection : device_layer;",
                  "      voltage_name : VDD;", "    }"]
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]["rise"] * 1e12, result.capacitance[pin]["fall"] * 1e12
        lines += [f"    pin ({pin}) {{", '      direction : "input";', "      max_transition : 2.5074;",
                  f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if cell.nwell:
            lines.append(f"      related_bias_pin : \"{' '.join(cell.nwell)}\";")
        lines.append("    }")
    for pin, value in result.analog.items():
        direction = "inout" if pin in cell.inouts else "input"
        lines += [f"    pin ({pin}) {{", f'      direction : "{direction}";', "      is_analog : true;",
                  f"      capacitance : {number(value * 1e12)};", "    }"]
    arcs = {arc.output: arc for arc in cell.arcs}
    for output, function in cell.functions.items():
        lines += [f"    pin ({output}) {{", '      direction : "output";']
        if function is None:
            lines.append("    }")
            continue
        lines += [f'      function : "{function}";', "      min_capacitance : 0.001;", "      max_capacitance : 0.3;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        arc = arcs[output]
        tables = result.tables[(arc.pin, output)]
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        text = "\n".join(lines) + "\n"
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            text += table_text(kind, "TIMING_DELAY_7x7ds1", getattr(tables, kind), 8)
        text += f'      }}\n      internal_power () {{\n        related_pin : "{arc.pin}";\n'
        for kind in ("rise_power", "fall_power"):
            text += table_text(kind, "POWER_7x7ds1", getattr(tables, kind), 8)
        text += "      }\n    }"
        lines = text.split("\n")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def liberty_text(results, lef_dir):
    corner = results[0].corner
    text = header_text(corner, [result.cell.name for result in results])
    for result in results:
        area = area_of(result.cell, lef_dir)
        if result.cell.clocked:
            from . import sequential
            text += sequential.cell_text(result, area)
        else:
            text += cell_text(result, area)
    return text + "}\n"


# command

def jobs_default():
    return max(1, len(os.sched_getaffinity(0)))


def with_lenders(cells):
    """The cells in an order in which every lender comes before the cells that borrow from it."""
    ordered = []
    for cell in cells:
        if cell.borrows and CELLS[cell.borrows] not in ordered:
            ordered.append(CELLS[cell.borrows])
        if cell not in ordered:
            ordered.append(cell)
    return ordered


def start(pool, cell, corner, netlist, work):
    if cell.clocked:
        from . import sequential
        return sequential.submit(pool, netlist, corner, work)
    return submit(pool, cell, corner, netlist, work)


def finish(cell, corner, futures, done):
    if cell.clocked:
        from . import sequential
        return sequential.collect(futures, corner)
    return collect(cell, corner, futures, done)


def write(names, lib_dir, lef_dir, work, jobs=None, config=CONFIG, root=ROOT):
    """Characterise the cells at every corner and write one Liberty file per corner."""
    wanted = [find_cell(name) for name in names]
    cells = with_lenders(wanted)
    netlists = extract([cell.name for cell in cells], config, root)
    jobs = jobs or jobs_default()
    written = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # Every run of every cell and corner goes on one pool. The latch's searches are the
        # longest chains of runs, so they start first, then the larger cells.
        order = sorted(cells, key=lambda cell: (not cell.clocked, -len(cell.ports)))
        futures = {(corner.name, cell.name): start(pool, cell, corner, netlists[cell.name], work)
                   for cell in order for corner in corners().values()}
        for corner in corners().values():
            results = {}
            for cell in cells:
                results[cell.name] = finish(cell, corner, futures[(corner.name, cell.name)], results)
                result = results[cell.name]
                spread = getattr(result, "spread", 0.0)
                print(f"characterised {cell.name} at {corner.name} in {result.runs} ngspice runs"
                      + (f", spread {spread:.2f} of the allowed" if spread else ""))
            path = Path(lib_dir) / f"{corner.library}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(liberty_text([results[cell.name] for cell in wanted], lef_dir))
            written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk.characterise",
                                     description="Characterise cells on their extracted netlists and write Liberty.")
    parser.add_argument("cells", nargs="*", help=f"cells (default: all of {', '.join(CELLS)})")
    parser.add_argument("--lib", default="build/lib", help="folder for the Liberty files (default: %(default)s)")
    parser.add_argument("--lef", default="build/lef", help="folder of the LEF files that give the areas")
    parser.add_argument("--work", default="build/characterise", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells or list(CELLS), args.lib, args.lef, args.work, args.jobs):
            print(f"wrote {path}")
    except (CharacteriseError, ngspice.SpiceError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
