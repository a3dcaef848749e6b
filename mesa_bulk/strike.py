"""Strike bench on SLICE_SET_P: threshold LET, output width and the stretcher's margin."""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice
from .hand import HandError
from .schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent

# strike: the paper's double exponential, Q = 1.035e-2 pC per um per MeV cm2/mg over l = 2.1 um
TAU_RISE = 10e-12
TAU_FALL = 100e-12
DEPTH_UM = 2.1
CHARGE_PER_LET = 1.035e-2 * DEPTH_UM * 1e-12      # C per MeV cm2/mg, 21.735 fC

SIZES = (2, 4, 10)
GRID = (1, 2, 4, 10, 60, 100)
NEAR = (1.01, 1.03, 1.1)   # multiples of each threshold where the stretch margin is also measured
LOWEST, HIGHEST = 0.1, 100.0
STEPS = 11
STUCK, DEAF = 0.0, 1000.0

STRIKE_AT = 0.2e-9
STOP = 6e-9
STEP = 1e-12
JUNCTION_DROP = 0.6        # a forward-biased drain junction, for the loop-back flag

# latch runs: the clear, then the strike
LATCH = "ALARM_LATCH"
LATCH_PORTS = ("SET", "CLK", "CLR", "Q", "VDD", "VSS")
LATCH_NETLIST = ROOT / "build" / "extracted" / f"{LATCH}.spice"
LATCH_BRACKET = 0.03
LATCH_AGREEMENT = 0.02     # the latch threshold lies within this share of threshold_let_N
LATCH_STEPS = 5
CLEARED = 0.1              # share of VDD that Q may hold before the strike
CLEAR_EDGE = 30e-12
# The clearing CLK pulse is 1 ns high. The extracted latch at ss needs more than the 0.3 ns
# that was tried first to pull TB up through its PMOS stack.
CLOCK_RISE, CLOCK_FALL, CLEAR_FALL = 0.1e-9, 1.1e-9, 1.2e-9
LATCH_STRIKE_AT = 1.5e-9

# Near threshold OUT is back below VDD/10 within about 1.6 ns of the strike at ss, so the latch
# runs end 3 ns after it. A run whose OUT is still high at the end fails.
LATCH_STOP = LATCH_STRIKE_AT + 3e-9
QUIET_RISE, QUIET_FALL, QUIET_STOP = 1.5e-9, 3.5e-9, 5.5e-9
QUIET_EDGE = 10e-12


class StrikeError(RuntimeError):
    pass


# source

def charge(let):
    return CHARGE_PER_LET * let


def amplitude(let):
    """Peak scale of the double exponential, Q / (tau_fall - tau_rise)."""
    return charge(let) / (TAU_FALL - TAU_RISE)


def current(t, let, delay=STRIKE_AT):
    """The strike current at times t, in A."""
    t = np.asarray(t, dtype=float) - delay
    shape = np.where(t > 0, np.exp(-np.clip(t, 0, None) / TAU_FALL) - np.exp(-np.clip(t, 0, None) / TAU_RISE), 0.0)
    return amplitude(let) * shape


def source_line(name, plus, minus, let, delay=STRIKE_AT):
    """One EXP current source with equal delays, which is exactly the double exponential."""
    return (f"{name} {plus} {minus} EXP(0 {amplitude(let):.6e} {delay:.4e} {TAU_RISE:.4e} "
            f"{delay:.4e} {TAU_FALL:.4e})")


# waveform measures

def crossings(times, values, level):
    """Times at which values cross level, with +1 for a rise and -1 for a fall."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2:
        raise StrikeError("a waveform needs matching time and value columns of two points or more")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) < 0) or not np.all(np.isfinite(values)):
        raise StrikeError("a waveform has time going backwards or a time or value that is not finite")
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        found.append((float(at), 1 if v1 > v0 else -1))
    return found


def pulse_width(times, values, level):
    """Time from the rise through level to the fall, or 0 when there is no rise.

    The waveform must start below level and hold at most one pulse. A pulse that has not
    fallen by the end of the run, one that began before it, and a second pulse are errors,
    because the width of the one pulse is then unknown, not zero.
    """
    edges = crossings(times, values, level)
    if float(np.asarray(values, dtype=float)[0]) > level:
        raise StrikeError(f"the waveform starts above {level:.3f} V")
    if not edges:
        return 0.0
    if len(edges) == 1:
        raise StrikeError(f"the pulse rose through {level:.3f} V and had not fallen by {times[-1] * 1e9:.2f} ns")
    if len(edges) > 2:
        raise StrikeError(f"the waveform crosses {level:.3f} V {len(edges)} times, not once each way")
    (rise, _), (fall, _) = edges
    return fall - rise


def integral(times, values):
    from scipy.integrate import trapezoid

    return float(trapezoid(np.asarray(values, dtype=float), np.asarray(times, dtype=float)))


# figures from per-LET results

def above(threshold, grid=GRID):
    """Grid LETs strictly above a slice's threshold."""
    return [let for let in grid if let > threshold]


def margin_lets(threshold, grid=GRID, near=NEAR):
    """LETs at which a slice's stretch margin is taken: the grid above threshold, then the near ones."""
    if threshold in (STUCK, DEAF):
        return above(threshold, grid)
    return above(threshold, grid) + [threshold * factor for factor in near]


def stretch_margin(out_widths, sense_widths, lets):
    """Least OUT width less SENSE width over the given LETs, or None when there are none."""
    if not lets:
        return None
    return min(out_widths[let] - sense_widths[let] for let in lets)


def width_drop(widths, threshold, grid=GRID):
    """Largest fall of width from one grid LET to the next higher one above threshold, 0 if none."""
    lets = above(threshold, grid)
    drops = [widths[low] - widths[high] for low, high in zip(lets, lets[1:])]
    return max([0.0] + drops)


def widening_from(margins, least=1.0):
    """Least tested LET from which every tested margin (ps) is at least least, or DEAF."""
    start = DEAF
    for let in sorted(margins, reverse=True):
        if margins[let] < least:
            break
        start = let
    return start


def threshold_rise(thresholds, sizes=SIZES):
    """Least percentage rise of threshold from each size to the next larger one."""
    rises = []
    for small, large in zip(sizes, sizes[1:]):
        low, high = thresholds[small], thresholds[large]
        if low <= 0 or high in (STUCK, DEAF) or low == DEAF:
            return None
        rises.append((high / low - 1) * 100)
    return min(rises)


class Bisection:
    """Least LET at which a slice's OUT passes VDD/2, closed in log(LET)."""

    def __init__(self, low=LOWEST, high=HIGHEST, steps=STEPS):
        self.low, self.high, self.steps = low, high, steps
        self.result = None
        self.done_steps = 0

    def ends(self, passes_low, passes_high):
        if passes_low:
            self.result = STUCK
        elif not passes_high:
            self.result = DEAF

    def next_let(self):
        return math.sqrt(self.low * self.high)

    def step(self, passed):
        middle = self.next_let()
        if passed:
            self.high = middle
        else:
            self.low = middle
        self.done_steps += 1
        if self.done_steps >= self.steps:
            self.result = self.high

    @property
    def finished(self):
        return self.result is not None


# decks and runs

def island_figures(size, gds_dir=ROOT / "build" / "gds"):
    path = Path(gds_dir) / f"SLICE{size}_PSBBICS_P.island.json"
    if not path.is_file():
        raise StrikeError(f"island figures missing: {path}; run make first")
    try:
        figures = json.loads(path.read_text())
        return float(figures["area_um2"]), float(figures["perimeter_um"])
    except (ValueError, KeyError, TypeError) as error:
        raise StrikeError(f"island figures in {path} are garbled: {error}") from None


def with_ammeter(netlist, size=10):
    """The extracted netlist with a 0 V source in series with M1 of one slice's sensor.

    M1 is the PMOS whose gate and one terminal are that slice's BP and whose other terminal
    is VDD. The ammeter lets the bench integrate the charge that the sensor really sees.
    """
    bp = f"S{size}_BP"
    pattern = re.compile(rf"^(X\S+) (VDD {bp} {bp}|{bp} {bp} VDD) (VDD sg13_lv_pmos .*)$", re.M)
    found = pattern.findall(netlist)
    if len(found) != 1:
        raise StrikeError(f"expected one diode-connected PMOS on {bp}, found {len(found)}")
    name, terminals, rest = found[0]
    node = f"m1_supply_{size}"
    terminals = terminals.replace("VDD", node)
    replaced = pattern.sub(f"{name} {terminals} {rest}\nVm1s{size} VDD {node} 0", netlist)
    return replaced


def slice_nets(size):
    """Port nets of one slice in SLICE_SET_P order: inputs chained, first input high."""
    prefix = f"s{size}_"
    inputs = ["vpwr"] + [f"{prefix}y{i}" for i in range(size - 1)]
    outputs = [f"{prefix}y{i}" for i in range(size)]
    return inputs + outputs + [f"{prefix}bp", "vg", f"{prefix}sense", f"{prefix}out"]


def deck_text(lets, header, netlist, inv_mb, data_file, sizes=SIZES, stop=STOP, levels=None):
    """One transient run that strikes every slice at its own LET.

    With levels (a dict of size to a list of (tag, net, level)) the run also measures each
    slice's crossings with ngspice's meas, for the second width measurement.
    """
    lines = ["strike on SLICE_SET_P", f".include {header}", f".include {netlist}", f".include {inv_mb}",
             "* The supply node is not called vdd: on a long instance line ngspice's parameter",
             "* substitution replaces a node named like the vdd parameter with its value.",
             "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vg 0 {vg}"]
    lines += struck_lines(lets, sizes)
    vectors = []
    for size in sizes:
        prefix = f"s{size}_"
        vectors += [f"v({prefix}out)", f"v({prefix}sense)", f"v({prefix}bp)", f"v({prefix}y0)",
                    f"@istrike{size}[current]"]
    vectors.append("v.xset.vm1s10#branch")
    lines += [f".tran {STEP:.0e} {stop:.3e} 0 {STEP:.0e}", ".control", f"save {' '.join(vectors)}", "run"]
    for size, measures in (levels or {}).items():
        for tag, net, level in measures:
            lines += meas_lines(tag, size, f"v(s{size}_{net})", level)
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def struck_lines(lets, sizes=SIZES, delay=STRIKE_AT):
    """SLICE_SET_P with chained inputs, each slice loaded, with its well diode and its strike."""
    nets = []
    for size in sizes:
        nets += slice_nets(size)
    lines = [f"Xset {' '.join(nets + ['vpwr', 'vss'])} SLICE_SET_P"]
    for size in sizes:
        area, perimeter = island_figures(size)
        prefix = f"s{size}_"
        lines.append(f"Xload{size} {prefix}y{size - 1} {prefix}load vpwr vpwr vss INV_MB")
        lines.append(f"Xwell{size} {prefix}bp vss ddnwpsub ab={area:.4f}p pb={perimeter:.4f}u")
        lines.append(source_line(f"Istrike{size}", f"{prefix}bp", f"{prefix}y0", lets[size], delay))
    return lines


def meas_lines(tag, size, probe, level):
    """ngspice measures of one pulse: first and last crossings each way, and the start value."""
    return [f"meas tran {tag}_rise_{size} when {probe}={level:.6f} rise=1",
            f"meas tran {tag}_fall_{size} when {probe}={level:.6f} fall=1",
            f"meas tran {tag}_lastrise_{size} when {probe}={level:.6f} rise=last",
            f"meas tran {tag}_lastfall_{size} when {probe}={level:.6f} fall=last",
            f"meas tran {tag}_start_{size} find {probe} at=0"]


def switching_deck(header, netlist, inv_mb, data_file, sizes=SIZES):
    """DC sweep of every stretcher with its SENSE forced, on the same netlist and corner."""
    lines = ["stretcher switching voltage on SLICE_SET_P", f".include {header}", f".include {netlist}",
             f".include {inv_mb}", "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vg 0 {vg}", "Vforce force 0 0"]
    nets = []
    for size in sizes:
        chained = slice_nets(size)
        chained[-2] = "force"
        nets += chained
    lines.append(f"Xset {' '.join(nets + ['vpwr', 'vss'])} SLICE_SET_P")
    lines += [".dc Vforce 0 {vdd} 1m", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "run", f"wrdata {data_file} {' '.join(f'v(s{size}_out)' for size in sizes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# latch decks

def latch_subcircuit(path):
    """The ALARM_LATCH subcircuit of a netlist file, with its ports and transistors checked."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"latch netlist missing: {path}; signoff extract writes it once {LATCH} has a layout")
    try:
        text = path.read_text()
    except (UnicodeDecodeError, OSError) as error:
        raise StrikeError(f"latch netlist {path} cannot be read: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    openings = re.findall(rf"^\.subckt\s+{LATCH}\s", text, re.M | re.I)
    found = re.findall(rf"^\.subckt\s+{LATCH}([ \t][^\n]*)\n(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if len(openings) != 1 or len(found) != 1:
        raise StrikeError(f"{path}: expected one .subckt {LATCH} closed by .ends, found {len(openings)} "
                          f"openings and {len(found)} closed")
    ports, body = found[0]
    if re.search(r"^\.subckt\b", body, re.M | re.I):
        raise StrikeError(f"{path}: {LATCH} has no .ends before the next .subckt")
    if tuple(port.upper() for port in ports.split()) != LATCH_PORTS:
        raise StrikeError(f"{path}: {LATCH} has ports {ports.split()}, expected {' '.join(LATCH_PORTS)}")
    for kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if not re.search(rf"^X\S*\s.*\s{kind}\b", body, re.M | re.I):
            raise StrikeError(f"{path}: {LATCH} holds no {kind}")
    return f".subckt {LATCH}{ports}\n{body}.ends {LATCH}\n"


def level_source(name, node, points):
    """A PWL source between 0 and {vdd}; points are (time in s, 0 or 1)."""
    text = " ".join(f"{time:.4e} {'{vdd}' if high else 0}" for time, high in points)
    return f"{name} {node} 0 PWL({text})"


def clear_lines():
    """CLR high and one CLK pulse clear every latch, then CLK and CLR rest low."""
    clock = [(0, 0), (CLOCK_RISE, 0), (CLOCK_RISE + CLEAR_EDGE, 1), (CLOCK_FALL, 1), (CLOCK_FALL + CLEAR_EDGE, 0)]
    clear = [(0, 1), (CLEAR_FALL, 1), (CLEAR_FALL + CLEAR_EDGE, 0)]
    return [level_source("Vclk", "clk", clock), level_source("Vclr", "clr", clear)]


def latch_lines(sizes=SIZES):
    return [f"Xlatch{size} s{size}_out clk clr s{size}_q vpwr vss {LATCH}" for size in sizes]


def latch_vectors(sizes=SIZES):
    vectors = []
    for size in sizes:
        vectors += [f"v(s{size}_out)", f"v(s{size}_q)"]
    return vectors


def run_lines(stop, vectors, data_file):
    return [f".tran {STEP:.0e} {stop:.3e} 0 {STEP:.0e}", ".control", f"save {' '.join(vectors)}", "run",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end"]


def latch_deck_text(lets, header, netlist, inv_mb, latch, data_file, sizes=SIZES):
    """One run with an ALARM_LATCH on every OUT: the clear, then every slice struck at its own LET."""
    lines = ["strike on SLICE_SET_P with latches", f".include {header}", f".include {netlist}",
             f".include {inv_mb}", f".include {latch}", "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vg 0 {vg}"]
    lines += clear_lines() + struck_lines(lets, sizes, LATCH_STRIKE_AT) + latch_lines(sizes)
    vectors = latch_vectors(sizes)
    return "\n".join(lines + run_lines(LATCH_STOP, vectors, data_file)) + "\n", vectors


def quiet_latch_deck_text(header, netlist, latch, data_file, sizes=SIZES):
    """Every monitored input rises and falls at once after the clear, with no strike.

    As in the quiet-switching benches, the inputs share one 10 ps source, the outputs are
    unloaded and BP has no well diode, which leaves BP at its lightest.
    """
    lines = ["quiet switching of SLICE_SET_P with latches", f".include {header}", f".include {netlist}",
             f".include {latch}", "Vdd vpwr 0 {vdd}", "Vss vss 0 0", "Vg vg 0 {vg}"]
    lines += clear_lines()
    lines.append(level_source("Va", "a", [(0, 0), (QUIET_RISE, 0), (QUIET_RISE + QUIET_EDGE, 1), (QUIET_FALL, 1),
                                          (QUIET_FALL + QUIET_EDGE, 0)]))
    nets = []
    for size in sizes:
        prefix = f"s{size}_"
        nets += ["a"] * size + [f"{prefix}y{i}" for i in range(size)]
        nets += [f"{prefix}bp", "vg", f"{prefix}sense", f"{prefix}out"]
    lines.append(f"Xset {' '.join(nets + ['vpwr', 'vss'])} SLICE_SET_P")
    lines += latch_lines(sizes)
    vectors = latch_vectors(sizes)
    for size in sizes:
        vectors += [f"v(s{size}_y{i})" for i in range(size)]
    return "\n".join(lines + run_lines(QUIET_STOP, vectors, data_file)) + "\n", vectors


def switched(times, columns, sizes, vdd):
    """Every monitored output is high before the inputs rise, low before they fall and high at the end.

    A deck whose inputs do not switch would leave Q low for no reason, so it fails.
    """
    for size in sizes:
        for i in range(size):
            y = columns[f"v(s{size}_y{i})"]
            levels = [float(np.interp(at, times, y)) for at in (QUIET_RISE, QUIET_FALL)] + [float(y[-1])]
            if not (levels[0] > 0.9 * vdd and levels[1] < 0.1 * vdd and levels[2] > 0.9 * vdd):
                raise StrikeError(f"SLICE{size}: Y{i} reads {', '.join(f'{v:.3f}' for v in levels)} V before the "
                                  f"rise, before the fall and at the end, so the inputs did not switch")


def cleared(times, q, before, vdd, what):
    """Q just before the first disturbance; above VDD/10 the clear did not take and the run fails."""
    value = float(np.interp(before, times, q))
    if value > CLEARED * vdd:
        raise StrikeError(f"{what}: Q is {value:.3f} V at {before * 1e9:.2f} ns, above VDD/10, so the clear "
                          f"did not hold")
    return value


def latch_states(times, columns, sizes, vdd):
    """Whether each slice's latch ends set, after checking that it was clear before the strike.

    Returns the states and the highest Q just before the strike.
    """
    states, before = {}, []
    for size in sizes:
        q, out = columns[f"v(s{size}_q)"], columns[f"v(s{size}_out)"]
        before.append(cleared(times, q, LATCH_STRIKE_AT, vdd, f"SLICE{size} before the strike"))
        if out[-1] > CLEARED * vdd:
            raise StrikeError(f"SLICE{size}: OUT is still {out[-1]:.3f} V at the end of the run, so Q shows "
                              f"nothing held")
        end = float(q[-1])
        if end > vdd / 2:
            states[size] = True
        elif end < CLEARED * vdd:
            states[size] = False
        else:
            raise StrikeError(f"SLICE{size}: Q ends at {end:.3f} V, neither set nor clear")
    return states, max(before)


def read_data(path, names):
    """Columns written by wrdata with wr_singlescale and wr_vecnames: the scale, then one per vector."""
    path = Path(path)
    if not path.is_file():
        raise StrikeError(f"ngspice wrote no data file {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise StrikeError(f"{path} is garbled: {error}") from None
    if table.shape[1] != len(names) + 1 or table.shape[0] < 2:
        raise StrikeError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                          f"expected {len(names) + 1} columns")
    return table[:, 0], {name: table[:, i + 1] for i, name in enumerate(names)}


def run_ngspice(deck, folder, name, limit=2000, measures=False):
    """One single-threaded ngspice run in its own folder; any error fails the bench.

    With measures, a meas that finds no crossing is allowed: the caller compares the
    measured crossings with its own.
    """
    allowed = r"measure|meas tran|out of interval|when\(WHEN\)" if measures else None
    try:
        return ngspice.run(deck, folder, name, limit, allowed)
    except ngspice.SpiceError as error:
        raise StrikeError(str(error)) from None


def parameter(text, key):
    match = re.search(rf"\b{key}=([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise StrikeError(f"no {key} in: {text.strip()}")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}.get(match.group(2).lower())
    if scale is None:
        raise StrikeError(f"unknown unit {match.group(2)} in: {text.strip()}")
    return float(match.group(1)) * scale


def multiplier(line):
    """An element's m, 1 when it has none; m must be a whole number of at least 1."""
    if not re.search(r"\bm=", line):
        return 1
    copies = parameter(line, "m")
    if copies < 1 or copies != int(copies):
        raise StrikeError(f"m must be a whole number of at least 1 in: {line.strip()}")
    return int(copies)


def bp_capacitance_ff(netlist, size):
    """First-order parts of BP's capacitance: wiring, gates of M1 and M2, junctions on BP, well diode.

    The junction and gate figures come from the process specification, so this is a first-order
    estimate that does not use the simulator's models.
    """
    from . import hand

    bp = f"S{size}_BP"
    wiring = junctions = gates = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        copies = multiplier(line)
        if words[0][0] in "Cc" and len(words) >= 4 and bp in words[1:3]:
            wiring += copies * parameter(f"c={words[3]}", "c") * 1e15
        elif words[0][0] in "Xx" and "sg13_lv_pmos" in words:
            drain, gate, source, bulk = words[1:5]
            width, length = parameter(line, "w") * 1e6, parameter(line, "l") * 1e6
            if gate == bp:
                gates += copies * hand.gate_cap_ff(width, length)
            if bulk == bp:
                junctions += copies * hand.junction_cap_ff((parameter(line, "ad") + parameter(line, "as")) * 1e12)
            else:
                for terminal, key in ((drain, "ad"), (source, "as")):
                    if terminal == bp:
                        junctions += copies * hand.junction_cap_ff(parameter(line, key) * 1e12)
    if not (wiring or gates or junctions):
        raise StrikeError(f"the netlist has no capacitor or device on {bp}")
    return wiring, gates, junctions


def hand_threshold(netlist, size, vdd, vg, schematic=ROOT / "schematics" / "BBICS_P.spice"):
    """First-order threshold LET of one slice and the parts it is made of."""
    from . import hand

    devices = hand.sensor_devices(schematic)
    trip = hand.m3_trip_ua(devices["XM3"], vg, vdd)
    area, perimeter = island_figures(size)
    well = hand.well_cap_ff(area, perimeter, vdd, hand.kit_well_model())
    wiring, gates, junctions = bp_capacitance_ff(netlist, size)
    total = wiring + gates + junctions + well
    let, swing = hand.threshold_let(total, trip, hand.m1_width_um(devices["XM1"]), vdd, CHARGE_PER_LET * 1e15)
    return let, {"wiring_ff": wiring, "gates_ff": gates, "junctions_ff": junctions, "well_ff": well,
                 "bp_cap_ff": total, "swing_v": swing, "trip_ua": trip}


def pulse_levels(half, switching):
    """What each strike run measures per slice: OUT and SENSE at VDD/2, SENSE at the switching voltage."""
    return [("out", "out", half), ("sense", "sense", half), ("sense_sw", "sense", switching)]


def slice_widths(times, columns, log, size, levels):
    """Widths of one slice by numpy, and the largest difference from ngspice's meas in ps."""
    widths = {}
    error = 0.0
    for tag, net, level in levels:
        width = pulse_width(times, columns[f"v(s{size}_{net})"], level)
        error = max(error, abs(measured_width(log, tag, size, level) - width) * 1e12)
        widths[tag] = width
    return widths, error


def measured_width(log, tag, size, level):
    """The pulse width from ngspice's meas, held to the same rules as pulse_width."""
    start = measured(log, f"{tag}_start", size)
    if start is None:
        raise StrikeError(f"ngspice printed no {tag}_start_{size}")
    if start > level:
        raise StrikeError(f"meas: {tag} of slice {size} starts above {level:.3f} V")
    rise, fall = measured(log, f"{tag}_rise", size), measured(log, f"{tag}_fall", size)
    last_rise, last_fall = measured(log, f"{tag}_lastrise", size), measured(log, f"{tag}_lastfall", size)
    if rise is None and fall is None:
        return 0.0
    if rise is None or fall is None or fall < rise:
        raise StrikeError(f"meas: {tag} of slice {size} has a rise at {rise} and a fall at {fall}")
    if last_rise != rise or last_fall != fall:
        raise StrikeError(f"meas: {tag} of slice {size} crosses {level:.3f} V more than once each way")
    return fall - rise


def measured(log, tag, size):
    """A crossing time that ngspice's meas printed, or None where it found none."""
    match = re.search(rf"^{tag}_{size}\s*=\s*([-+0-9.eE]+)", log, re.M)
    return float(match.group(1)) if match else None


class Bench:
    """The runs of one corner, each in its own folder under work."""

    def __init__(self, work, header, netlist, vdd, vg, sizes=SIZES, stop=STOP, latch=None):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        self.vdd = vdd
        self.vg = vg
        self.sizes = sizes
        self.stop = stop
        self.inv_mb = ROOT / "schematics" / "INV_MB.spice"
        source = Path(netlist).read_text()
        self.netlist = self.work / "cells_m1.spice"
        self.netlist.write_text(with_ammeter(source))
        self.latch = None
        if latch is not None:
            self.latch = self.work / "latch.spice"
            self.latch.write_text(latch_subcircuit(latch))
        self.runs = 0

    def switching(self):
        data = self.work / "switching.dat"
        run_ngspice(switching_deck(self.header, self.netlist, self.inv_mb, data.name, self.sizes), self.work,
                    "switching")
        self.runs += 1
        names = [f"v(s{size}_out)" for size in self.sizes]
        sweep, columns = read_data(data, names)
        found = {}
        for size in self.sizes:
            rises = [at for at, sense in crossings(sweep, columns[f"v(s{size}_out)"], self.vdd / 2) if sense > 0]
            if len(rises) != 1:
                raise StrikeError(f"SLICE{size}: the stretcher's DC sweep crosses VDD/2 {len(rises)} times")
            found[size] = rises[0]
        return found

    def strike(self, lets, name, levels=None):
        folder = self.work / name
        deck, vectors = deck_text(lets, self.header, self.netlist, self.inv_mb, "strike.dat", self.sizes,
                                  self.stop, levels)
        log = run_ngspice(deck, folder, "strike", measures=bool(levels))
        self.runs += 1
        times, columns = read_data(folder / "strike.dat", vectors)
        return times, columns, log

    def latch_strike(self, lets, name):
        deck, vectors = latch_deck_text(lets, self.header, self.netlist, self.inv_mb, self.needs_latch(),
                                        "strike.dat", self.sizes)
        return self.latch_run(deck, vectors, name, "strike.dat")

    def quiet_latch(self, name="quiet_latch"):
        deck, vectors = quiet_latch_deck_text(self.header, self.netlist, self.needs_latch(), "quiet.dat", self.sizes)
        return self.latch_run(deck, vectors, name, "quiet.dat")

    def needs_latch(self):
        if self.latch is None:
            raise StrikeError("the latch runs need a latch netlist")
        return self.latch

    def latch_run(self, deck, vectors, name, data):
        folder = self.work / name
        run_ngspice(deck, folder, name)
        self.runs += 1
        return read_data(folder / data, vectors)


def corner(bench, vdd):
    """Every figure of one corner; returns them as a dict of name to value."""
    half = vdd / 2
    figures = {}
    switching = bench.switching()
    for size, level in switching.items():
        figures[f"switching_n{size}_v"] = level

    # threshold: both ends, then bisection in log(LET)
    searches = {size: Bisection() for size in bench.sizes}
    ends = {}
    for let, name in ((LOWEST, "low_end"), (HIGHEST, "high_end")):
        times, columns, _ = bench.strike({size: let for size in bench.sizes}, name)
        ends[let] = {size: columns[f"v(s{size}_out)"].max() > half for size in bench.sizes}
    for size, search in searches.items():
        search.ends(ends[LOWEST][size], ends[HIGHEST][size])
    step = 0
    while not all(search.finished for search in searches.values()):
        lets = {size: (1.0 if search.finished else search.next_let()) for size, search in searches.items()}
        times, columns, _ = bench.strike(lets, f"bisect_{step:02d}")
        for size, search in searches.items():
            if not search.finished:
                search.step(columns[f"v(s{size}_out)"].max() > half)
        step += 1
    thresholds = {size: search.result for size, search in searches.items()}
    for size, value in thresholds.items():
        figures[f"threshold_let_n{size}"] = value

    # grid: widths and the second measurements
    widths = {size: {} for size in bench.sizes}
    meas_error = 0.0
    charge_error = 0.0
    flagged = []
    levels = {size: pulse_levels(half, switching[size]) for size in bench.sizes}
    for let in GRID:
        times, columns, log = bench.strike({size: let for size in bench.sizes}, f"grid_{let:g}", levels)
        for size in bench.sizes:
            found, error = slice_widths(times, columns, log, size, levels[size])
            widths[size][let] = found
            meas_error = max(meas_error, error)
            figures[f"width_let{let:g}_n{size}_ps"] = found["out"] * 1e12
            figures[f"sense_width_let{let:g}_n{size}_ps"] = found["sense"] * 1e12
            figures[f"sense_width_sw_let{let:g}_n{size}_ps"] = found["sense_sw"] * 1e12

            # ngspice reports a current source's current as positive from its plus node through
            # the source to its minus node, which is out of BP here
            simulated = integral(times, columns[f"@istrike{size}[current]"])
            charge_error = max(charge_error, abs(simulated / charge(let) - 1) * 100)
        y0 = columns["v(s10_y0)"]
        bp = columns["v(s10_bp)"]
        sensed = abs(integral(times, columns["v.xset.vm1s10#branch"]))
        figures[f"y0_peak_let{let:g}_v"] = float(y0.max())
        figures[f"bp_min_let{let:g}_v"] = float(bp.min())
        figures[f"sensed_charge_let{let:g}_fc"] = sensed * 1e15
        if float(np.max(y0 - bp)) > JUNCTION_DROP:
            flagged.append(let)
    figures["forward_biased_lets"] = len(flagged)
    figures["first_forward_biased_let"] = min(flagged) if flagged else DEAF

    # threshold bracket: quiet just under each threshold, past VDD/2 at it
    found = {size: value for size, value in thresholds.items() if value not in (STUCK, DEAF)}
    figures["threshold_bracket_ok"] = 0.0
    if found:
        lets = {size: found.get(size, 1.0) / 1.02 for size in bench.sizes}
        _, columns, _ = bench.strike(lets, "bracket_below")
        quiet = all(columns[f"v(s{size}_out)"].max() <= half for size in found)
        lets = {size: found.get(size, 1.0) for size in bench.sizes}
        _, columns, _ = bench.strike(lets, "bracket_at")
        fires = all(columns[f"v(s{size}_out)"].max() > half for size in found)
        figures["threshold_bracket_ok"] = 1.0 if quiet and fires else 0.0

    # just above threshold, where OUT only just passes VDD/2
    for factor in NEAR:
        if not found:
            break
        lets = {size: found.get(size, 1.0) * factor for size in bench.sizes}
        times, columns, log = bench.strike(lets, f"near_{factor:g}", levels)
        for size in found:
            near, error = slice_widths(times, columns, log, size, levels[size])
            widths[size][lets[size]] = near
            meas_error = max(meas_error, error)
            figures[f"near_margin_x{factor:g}_n{size}_ps"] = (near["out"] - near["sense"]) * 1e12
            figures[f"near_margin_sw_x{factor:g}_n{size}_ps"] = (near["out"] - near["sense_sw"]) * 1e12
    figures["width_meas_error_ps"] = meas_error
    figures["charge_error_pct"] = charge_error

    # required behaviour, with SENSE at VDD/2; the margin at the switching voltage is reported
    least = {"sense": [], "sense_sw": []}
    for size in bench.sizes:
        lets = margin_lets(thresholds[size])
        out = {let: widths[size][let]["out"] * 1e12 for let in lets}
        for tag in least:
            margin = stretch_margin(out, {let: widths[size][let][tag] * 1e12 for let in lets}, lets)
            if margin is not None:
                least[tag].append(margin)
    figures["stretch_margin_ps"] = min(least["sense"]) if len(least["sense"]) == len(bench.sizes) else -1000.0
    figures["switching_margin_ps"] = (min(least["sense_sw"]) if len(least["sense_sw"]) == len(bench.sizes)
                                      else -1000.0)
    figures["width_drop_ps"] = max(width_drop({let: widths[size][let]["out"] * 1e12 for let in GRID},
                                              thresholds[size]) for size in bench.sizes)
    rise = threshold_rise(thresholds, bench.sizes)
    figures["threshold_rise_pct"] = rise if rise is not None else -100.0

    # where the stretcher widens every pulse as measured at its switching voltage
    for size in found:
        figures[f"widening_from_let_n{size}"] = widening_from(
            {let: (widths[size][let]["out"] - widths[size][let]["sense_sw"]) * 1e12
             for let in margin_lets(thresholds[size])})

    # first-order hand threshold of the largest slice
    size = max(bench.sizes)
    estimate, parts = hand_threshold(bench.netlist.read_text(), size, vdd, bench.vg)
    figures[f"hand_threshold_n{size}"] = estimate
    for key, value in parts.items():
        figures[f"hand_{key}"] = value
    measured_threshold = thresholds[size]
    figures[f"hand_ratio_n{size}"] = (measured_threshold / estimate if measured_threshold not in (STUCK, DEAF)
                                      else 0.0)
    figures["runs"] = bench.runs
    return figures


def latch_threshold(bench, vdd, thresholds):
    """Least LET that sets each slice's latch, bisected between 0.97 and 1.03 times its threshold.

    All three slices share each run. A search that sets Q already at its low end reports 0, one
    that never sets it at its high end reports 1000, and so does a slice with no threshold.
    """
    searches = {size: Bisection(thresholds[size] * (1 - LATCH_BRACKET), thresholds[size] * (1 + LATCH_BRACKET),
                                LATCH_STEPS)
                for size in bench.sizes if thresholds[size] not in (STUCK, DEAF)}
    before = []
    runs = 0

    def judge(lets, name, sizes):
        nonlocal runs
        times, columns = bench.latch_strike({size: lets.get(size, 1.0) for size in bench.sizes}, name)
        runs += 1
        states, highest = latch_states(times, columns, sizes, vdd)
        before.append(highest)
        return states

    # both ends
    if searches:
        ends = [judge({size: search.low for size, search in searches.items()}, "latch_low_end", list(searches)),
                judge({size: search.high for size, search in searches.items()}, "latch_high_end", list(searches))]
        for size, search in searches.items():
            search.ends(ends[0][size], ends[1][size])

    # bisection of the searches still open; the others are struck at their threshold
    step = 0
    while not all(search.finished for search in searches.values()):
        open_sizes = [size for size, search in searches.items() if not search.finished]
        lets = {size: (search.next_let() if size in open_sizes else thresholds[size])
                for size, search in searches.items()}
        states = judge(lets, f"latch_bisect_{step:02d}", open_sizes)
        for size in open_sizes:
            searches[size].step(states[size])
        step += 1

    figures = {}
    for size in bench.sizes:
        search = searches.get(size)
        result = search.result if search else DEAF
        figures[f"latch_threshold_n{size}"] = result
        figures[f"latch_threshold_ratio_n{size}"] = latch_ratio(search, thresholds[size]) if search else DEAF
    if before:
        figures["latch_q_before_v"] = max(before)
    figures["latch_runs"] = runs
    return figures


def latch_ratio(search, threshold):
    """Latch threshold over threshold_let_N from a finished search.

    The latch threshold lies above the search's low end and at or below its high end. The high
    end is taken, except where the lower limit of agreement falls between the two: the low end
    is taken there, so that a ratio the search cannot place on one side of the limit fails.
    """
    if search.result in (STUCK, DEAF):
        return search.result
    low, high = search.low / threshold, search.high / threshold
    return low if low < 1 - LATCH_AGREEMENT <= high else high


def quiet_latch(bench, vdd):
    """Highest Q of the three latches while every monitored input switches, after the clear.

    Q is taken from the first input edge on, because the end of the clear couples a few
    millivolts into Q that have nothing to do with the slices.
    """
    times, columns = bench.quiet_latch()
    switched(times, columns, bench.sizes, vdd)
    figures = {}
    after = times >= QUIET_RISE
    for size in bench.sizes:
        q = columns[f"v(s{size}_q)"]
        cleared(times, q, QUIET_RISE, vdd, f"SLICE{size} before the inputs switch")
        figures[f"quiet_latch_q_n{size}_v"] = float(q[after].max())
        figures[f"quiet_latch_out_n{size}_v"] = float(columns[f"v(s{size}_out)"][after].max())
    figures["quiet_latch_q_v"] = max(figures[f"quiet_latch_q_n{size}_v"] for size in bench.sizes)
    figures["quiet_latch_out_v"] = max(figures[f"quiet_latch_out_n{size}_v"] for size in bench.sizes)
    return figures


def single_let(bench, vdd, let):
    """OUT and SENSE widths at VDD/2 from one run that strikes every slice at one LET."""
    half = vdd / 2
    levels = {size: [("out", "out", half), ("sense", "sense", half)] for size in bench.sizes}
    times, columns, log = bench.strike({size: let for size in bench.sizes}, f"let_{let:g}", levels)
    figures = {}
    margins = []
    meas_error = 0.0
    for size in bench.sizes:
        widths, error = slice_widths(times, columns, log, size, levels[size])
        margin = (widths["out"] - widths["sense"]) * 1e12
        figures[f"out_width_n{size}_ps"] = widths["out"] * 1e12
        figures[f"sense_width_n{size}_ps"] = widths["sense"] * 1e12
        figures[f"margin_n{size}_ps"] = margin
        margins.append(margin)
        meas_error = max(meas_error, error)
    figures["least_margin_ps"] = min(margins)
    figures["width_meas_error_ps"] = meas_error
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mesa_bulk.strike")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--vg", type=float, default=float(os.environ.get("SIGNOFF_VG", "nan")))
    parser.add_argument("--latch", default=str(LATCH_NETLIST),
                        help=f"netlist holding {LATCH} (default: %(default)s)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--let", type=float, help="one run at this LET, widths and margins at VDD/2 only")
    mode.add_argument("--quiet-latch", action="store_true",
                      help="one run in which every monitored input switches, with a latch on every OUT")
    args = parser.parse_args(argv)
    if not args.work or not args.header or not args.netlist or math.isnan(args.vdd) or math.isnan(args.vg):
        print("strike: give --work, --header, --netlist, --vdd and --vg, or run it from signoff", file=sys.stderr)
        return 2
    try:
        if args.let is not None and not LOWEST <= args.let <= HIGHEST:
            raise StrikeError(f"--let must lie between {LOWEST:g} and {HIGHEST:g}, not {args.let:g}")

        # the latch netlist is read before any run, so that a missing one fails at once
        latch = None if args.let is not None else args.latch
        bench = Bench(args.work, args.header, args.netlist, args.vdd, args.vg, latch=latch)
        if args.let is not None:
            figures = single_let(bench, args.vdd, args.let)
        elif args.quiet_latch:
            figures = quiet_latch(bench, args.vdd)
        else:
            figures = corner(bench, args.vdd)
            thresholds = {size: figures[f"threshold_let_n{size}"] for size in bench.sizes}
            figures.update(latch_threshold(bench, args.vdd, thresholds))
            figures["runs"] = bench.runs
    except (StrikeError, HandError, SchematicError, OSError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
