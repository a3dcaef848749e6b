"""Characterisation of ALARM_LATCH: arcs to Q, constraints, least pulse widths, and its Liberty."""

import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import characterise as base
from . import ngspice
from .characterise import LOADS_PF, SLEWS_NS, CharacteriseError, number

LATCH_CELL = base.CELLS["ALARM_LATCH"]
NAME, PORTS, INPUTS = LATCH_CELL.name, LATCH_CELL.ports, LATCH_CELL.inputs

# the kit's constraint grid
CONSTRAINT_SLEWS_NS = (0.0186, 0.51636, 1.263, 2.5074)
FAST_NS = 0.02                 # 20 to 80 percent time of the edges that are not under test
READY_NS = 2.0                 # the prologue has cleared or set Q by now
EDGE_NS = 6.0                  # 50 percent point of the clock edge under test
OBSERVE_NS = 2.5               # Q is judged up to this long after the last edge
ARC_START_NS = 5.5             # an arc's input ramp starts here, once Q has settled at the largest load
ARC_WINDOW_NS = 8.0            # Q settles and the supplies come to rest within this after an arc's ramp
PUSH_OUT = 1.1                 # a changing Q may come this much later than at a relaxed offset
HELD = 0.1                     # share of VDD that a Q which must not change may move
STEPS = 9
OFFSETS_NS = (-1.5, 1.5)       # search range of setup, hold, recovery and removal
WIDTH_MARGIN_NS = 2.0          # a pulse this much longer than its ramp must pass
COARSE_STEP_NS = 0.05
# A Q that must clear in time comes late near the limit, and at 50 ps steps setup, hold and
# recovery came out up to 80 ps off those at 5 ps. At 10 ps every point lay within one bisection
# step of 5 ps, and at 20 ps within two steps of 10 ps, at a third less CPU time.
PUSH_OUT_STEP_NS = 0.02
SETTLE_S = 1e-2                # leakage is read this long after the last edge
SETTLED = 0.01                 # share by which leakage may still move over the last half of that


class SequentialError(CharacteriseError):
    pass


def ramp_s(slew_ns):
    return slew_ns * 1e-9 / base.RAMP_SHARE


# stimulus

@dataclass
class Stimulus:
    """Piecewise-linear levels of SET, CLK and CLR for one instance, as (time in s, share of VDD)."""
    points: dict = field(default_factory=lambda: {pin: [(0.0, 0.0)] for pin in INPUTS})

    def level(self, pin):
        return self.points[pin][-1][1]

    def edge(self, pin, middle_s, ramp, to):
        """A ramp of pin to level 'to' whose 50 percent point is at middle_s."""
        start = middle_s - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise SequentialError(f"{pin} edge at {middle_s * 1e9:.4g} ns comes before its last one")
        self.points[pin] += [(start, self.level(pin)), (start + ramp, to)]

    def pulse(self, pin, middle_s, width_s, ramp):
        """A pulse away from pin's level whose 50 percent points lie width_s apart.

        Below the ramp time the pulse is a triangle that does not reach the other rail.
        """
        low = self.level(pin)
        high = 1.0 - low
        start = middle_s - ramp / 2
        if start <= self.points[pin][-1][0]:
            raise SequentialError(f"{pin} pulse at {middle_s * 1e9:.4g} ns comes before its last edge")
        if width_s >= ramp:
            self.points[pin] += [(start, low), (start + ramp, high), (start + width_s, high),
                                 (start + width_s + ramp, low)]
            return
        peak = (ramp + width_s) / (2 * ramp)
        top = start + (ramp + width_s) / 2
        self.points[pin] += [(start, low), (top, low + (high - low) * peak), (2 * top - start, low)]

    @property
    def last(self):
        return max(points[-1][0] for points in self.points.values())

    def source(self, pin, node, vdd):
        text = " ".join(f"{time:.6e} {share * vdd:.6g}" for time, share in self.points[pin])
        return f"V{node} {node} 0 PWL({text})"


def prologue(q_high, clr_high):
    """Clear with CLR high and one CLK pulse, set Q if asked, and leave CLR at its level."""
    stimulus = Stimulus()
    stimulus.points["CLR"] = [(0.0, 1.0)]
    stimulus.edge("CLK", 0.3e-9, ramp_s(FAST_NS), 1.0)
    stimulus.edge("CLK", 0.7e-9, ramp_s(FAST_NS), 0.0)
    if q_high:
        stimulus.edge("SET", 1.0e-9, ramp_s(FAST_NS), 1.0)
        stimulus.edge("SET", 1.3e-9, ramp_s(FAST_NS), 0.0)
    if not clr_high:
        stimulus.edge("CLR", 1.6e-9, ramp_s(FAST_NS), 0.0)
    return stimulus


# constraint kinds

@dataclass(frozen=True)
class Kind:
    name: str
    timing_type: str
    table: str               # rise_constraint or fall_constraint
    pin: str                 # the constrained pin
    before: bool             # the constrained edge comes before the clock edge (setup, recovery)
    rising: bool             # direction of the constrained edge
    changes: bool            # Q falls when the constraint is met; otherwise Q must stay high


KINDS = (
    Kind("setup_rise", "setup_rising", "rise_constraint", "CLR", True, True, True),
    Kind("setup_fall", "setup_rising", "fall_constraint", "CLR", True, False, False),
    Kind("hold_rise", "hold_rising", "rise_constraint", "CLR", False, True, False),
    Kind("hold_fall", "hold_rising", "fall_constraint", "CLR", False, False, True),
    Kind("recovery", "recovery_rising", "fall_constraint", "SET", True, False, True),
    Kind("removal", "removal_rising", "fall_constraint", "SET", False, False, False),
)


def constraint_stimulus(kind, offset_ns, pin_slew_ns, clock_slew_ns):
    """Q starts high; the constrained edge lies offset_ns before (setup, recovery) or after the clock edge."""
    if kind.pin == "SET":
        stimulus = prologue(q_high=False, clr_high=True)
        stimulus.edge("SET", 1.0e-9, ramp_s(FAST_NS), 1.0)
    else:
        stimulus = prologue(q_high=True, clr_high=not kind.rising)
    edge = EDGE_NS * 1e-9
    middle = edge - offset_ns * 1e-9 if kind.before else edge + offset_ns * 1e-9
    stimulus.edge(kind.pin, middle, ramp_s(pin_slew_ns), 1.0 if kind.rising else 0.0)
    stimulus.edge("CLK", edge, ramp_s(clock_slew_ns), 1.0)
    return stimulus


PULSES = (("CLK", "rise_constraint"), ("CLK", "fall_constraint"), ("SET", "rise_constraint"))

# levels of CLK and CLR while SET sets Q, which decide what SET has to overcome
SET_SIDES = ((0, 0), (0, 1), (1, 0), (1, 1))


def set_prologue(side):
    """Q low, with CLK and CLR at the side state's levels."""
    clock, clear = side
    stimulus = prologue(q_high=False, clr_high=bool(clear))
    if clock:
        stimulus.edge("CLK", 2.2e-9, ramp_s(FAST_NS), 1.0)
    return stimulus


def pulse_stimulus(pin, table, width_ns, slew_ns, side=(0, 0)):
    """A pulse whose 50 percent points lie width_ns apart; Q must end at the level it sets."""
    edge = EDGE_NS * 1e-9
    if pin == "SET":
        stimulus = set_prologue(side)
        stimulus.pulse("SET", edge, width_ns * 1e-9, ramp_s(slew_ns))
    elif table == "rise_constraint":
        stimulus = prologue(q_high=True, clr_high=True)
        stimulus.pulse("CLK", edge, width_ns * 1e-9, ramp_s(slew_ns))
    else:
        # the clock sits high with CLR low, then CLR rises and a short low phase lets the master take it
        stimulus = prologue(q_high=True, clr_high=False)
        stimulus.edge("CLK", 2.2e-9, ramp_s(FAST_NS), 1.0)
        stimulus.edge("CLR", 2.6e-9, ramp_s(FAST_NS), 1.0)
        stimulus.pulse("CLK", edge, width_ns * 1e-9, ramp_s(slew_ns))
    return stimulus


def pulse_met(pin, q, vdd):
    if pin == "SET":
        return bool(q[-1] >= (1 - HELD) * vdd)
    return bool(q[-1] <= HELD * vdd)


# decks

def grid_lines(start_s, slew_ns):
    """Breakpoints through an arc's ramp that starts at start_s, as characterise puts them."""
    step = base.fine_step(slew_ns)
    count = int(math.ceil((ramp_s(slew_ns) + base.FINE_AFTER_NS * 1e-9) / step))
    points = [(0.0, 0.0)] + [(start_s + (index + 0.5) * step, 0.0) for index in range(count)]
    return [f"Vgrid grid 0 PWL({' '.join(f'{time:.6e} {level:g}' for time, level in points)})", "Rgrid grid 0 1meg"]


def deck(netlist, corner, stimuli, loads, title, grid=None, observe_ns=OBSERVE_NS, step_ns=COARSE_STEP_NS):
    lines = [f"* {NAME} {title} at {corner.name}", ngspice.model_lines(corner.process, corner.temp),
             f".include {Path(netlist).resolve()}"]
    saved = []
    for index, (stimulus, load) in enumerate(zip(stimuli, loads)):
        nets = {pin: f"{pin.lower()}_{index}" for pin in INPUTS}
        lines += [stimulus.source(pin, nets[pin], corner.vdd) for pin in INPUTS]
        lines.append(f"Vsup_{index} vdd_{index} 0 {corner.vdd:g}")
        lines.append(f"X{index} {nets['SET']} {nets['CLK']} {nets['CLR']} q_{index} vdd_{index} 0 {NAME}")
        lines.append(f"Cload_{index} q_{index} 0 {load:g}p")
        saved += [f"v({nets[pin]})" for pin in INPUTS] + [f"v(q_{index})", f"i(vsup_{index})"]
    if grid:
        lines += grid_lines(*grid)
    stop = max(stimulus.last for stimulus in stimuli) + observe_ns * 1e-9
    step = step_ns * 1e-9
    lines += [".control", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"write run.raw {' '.join(saved)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(netlist, corner, stimuli, loads, folder, title, grid=None, observe_ns=OBSERVE_NS, step_ns=COARSE_STEP_NS):
    """One ngspice run of the stimuli; grid is (start in s, slew in ns) of a ramp that needs fine steps."""
    folder = Path(folder)
    ngspice.run(deck(netlist, corner, stimuli, loads, title, grid, observe_ns, step_ns), folder, "run")
    columns = ngspice.read_raw(folder / "run.raw")
    (folder / "run.raw").unlink()
    return columns


# verdicts

def clock_middle(times, clk, vdd):
    """50 percent point of the clock edge under test, the last rising one."""
    found = base.crossings(times, clk, 0.5 * vdd, True)
    if len(found) == 0:
        raise SequentialError("the clock never rises")
    return found[-1]


def ready(kind_name, times, q, vdd, index):
    level = float(np.interp(READY_NS * 1e-9, times, q))
    if level < (1 - HELD) * vdd:
        raise SequentialError(f"{kind_name}: Q of instance {index} is {level:.3f} V before the test, not high")


def verdict(kind, times, columns, index, vdd, reference_s=None):
    """(met, clock-to-Q in s or None) of one instance."""
    q = columns[f"q_{index}"]
    ready(kind.name, times, q, vdd, index)
    if not kind.changes:
        keep = times >= READY_NS * 1e-9
        return bool(np.min(q[keep]) >= (1 - HELD) * vdd), None
    edge = clock_middle(times, columns[f"clk_{index}"], vdd)
    keep = times >= edge
    falls = base.crossings(times[keep], q[keep], 0.5 * vdd, False)
    if len(falls) == 0 or q[-1] > HELD * vdd:
        return False, None
    delay = falls[-1] - edge
    return bool(reference_s is None or delay <= PUSH_OUT * reference_s), delay


# searches

def bisect(passes, low, high, steps=STEPS, first=None):
    """Least passing value of each point between low (must fail) and high (must pass).

    passes(values) judges one value per point in one run, and first, where given, judges the run
    of both ends instead. A point that passes at its low end or fails at its high end is an error,
    so that no search reports its own limit.
    """
    count = len(low)
    ends = (first or passes)(list(low) + list(high))
    for index in range(count):
        if ends[index]:
            raise SequentialError(f"point {index} passes at the low end of its search ({low[index]:.4g} ns)")
        if not ends[count + index]:
            raise SequentialError(f"point {index} fails at the high end of its search ({high[index]:.4g} ns)")
    low, high = list(low), list(high)
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        for index, passed in enumerate(passes(middle)):
            if passed:
                high[index] = middle[index]
            else:
                low[index] = middle[index]
    return high


def grid():
    """(constrained-pin slew, clock slew) of the 4 x 4 table, row by row."""
    return [(pin, clock) for pin in CONSTRAINT_SLEWS_NS for clock in CONSTRAINT_SLEWS_NS]


class Runner:
    """Numbered runs of one search, each in its own folder."""

    def __init__(self, netlist, corner, folder, step_ns=COARSE_STEP_NS):
        self.netlist, self.corner, self.folder, self.step_ns, self.count = netlist, corner, Path(folder), step_ns, 0

    def __call__(self, stimuli, loads, title):
        columns = run(self.netlist, self.corner, stimuli, loads, self.folder / f"run{self.count}", title,
                      step_ns=self.step_ns)
        self.count += 1
        return columns


def search(kind, netlist, corner, folder, points):
    """Least passing offset of one kind at each (constrained-pin slew, clock slew) point, in ns."""
    runner = Runner(netlist, corner, folder, PUSH_OUT_STEP_NS if kind.changes else COARSE_STEP_NS)
    count = len(points)
    reference = []

    def simulate(offsets):
        stimuli = [constraint_stimulus(kind, offset, *points[index % count]) for index, offset in enumerate(offsets)]
        return runner(stimuli, [0.001] * len(stimuli), kind.name)

    def judge(columns, size):
        return [verdict(kind, columns["time"], columns, index, corner.vdd,
                        reference[index % count] if reference else None)[0] for index in range(size)]

    def ends(offsets):
        # The high end is the relaxed offset, so its clock-to-Q is the reference of the push-out.
        columns = simulate(offsets)
        if kind.changes:
            for index in range(count):
                met, delay = verdict(kind, columns["time"], columns, count + index, corner.vdd)
                if not met:
                    raise SequentialError(f"{kind.name}: Q does not fall at the relaxed offset "
                                          f"({offsets[count + index]:.4g} ns), point {index}")
                reference.append(delay)
        return judge(columns, len(offsets))

    def passes(offsets):
        return judge(simulate(offsets), len(offsets))

    found = bisect(passes, [OFFSETS_NS[0]] * count, [OFFSETS_NS[1]] * count, first=ends)
    return found, runner.count


def constraint(kind, netlist, corner, folder):
    """The 4 x 4 table of one kind, rows by constrained-pin slew and columns by clock slew, in ns."""
    found, count = search(kind, netlist, corner, folder, grid())
    return [found[row * 4:(row + 1) * 4] for row in range(4)], count


def pulse_width(pin, table, netlist, corner, folder):
    """Least pulse width at each slew of the constraint grid, the widest side state's, in ns."""
    runner = Runner(netlist, corner, folder)
    sides = SET_SIDES if pin == "SET" else ((0, 0),)
    points = [(slew, side) for slew in CONSTRAINT_SLEWS_NS for side in sides]

    def passes(widths):
        stimuli = [pulse_stimulus(pin, table, width, *points[index % len(points)])
                   for index, width in enumerate(widths)]
        columns = runner(stimuli, [0.001] * len(stimuli), f"{pin} {table}")
        return [pulse_met(pin, columns[f"q_{index}"], corner.vdd) for index in range(len(stimuli))]

    high = [ramp_s(slew) * 1e9 + WIDTH_MARGIN_NS for slew, _ in points]
    found = bisect(passes, [0.0] * len(points), high)
    return widest(found, len(sides)), runner.count


def widest(found, sides):
    """The largest of each run of 'sides' values."""
    return [max(found[start:start + sides]) for start in range(0, len(found), sides)]


def arc_row(pin, netlist, corner, folder, row, loads=LOADS_PF):
    """Clock-to-Q (Q falling) or SET-to-Q (Q rising) at one input slew and every load.

    SET sets Q from every side state of CLK and CLR, and each figure is the largest of them.
    """
    slew = SLEWS_NS[row]
    rising = pin == "SET"
    cases = [(side, load) for side in (SET_SIDES if rising else ((1, 1),)) for load in loads]
    start = ARC_START_NS * 1e-9
    stimuli = []
    for side, _ in cases:
        stimulus = set_prologue(side) if rising else prologue(q_high=True, clr_high=True)
        stimulus.edge(pin, start + ramp_s(slew) / 2, ramp_s(slew), 1.0)
        stimuli.append(stimulus)
    columns = run(netlist, corner, stimuli, [load for _, load in cases], Path(folder) / f"slew{row}",
                  f"{pin} to Q", (start, slew), ARC_WINDOW_NS)
    times = columns["time"]
    span, part = base.window(times, columns, start, times[-1])
    found = {"delay": [], "transition": [], "energy": []}
    for index, (side, load) in enumerate(cases):
        what = f"{NAME} {corner.name} {pin}->Q slew {slew:g} ns load {load:g} pF, CLK {side[0]} CLR {side[1]}"
        q = part[f"q_{index}"]
        for at, level in ((0, 0.0 if rising else corner.vdd), (-1, corner.vdd if rising else 0.0)):
            if abs(q[at] - level) > base.SETTLED * corner.vdd:
                raise SequentialError(f"{what}: Q is {q[at]:.3f} V at the {'start' if at == 0 else 'end'} of its "
                                      f"window, not settled")
        delay, transition = base.edge_figures(span, part[f"{pin.lower()}_{index}"], q, corner.vdd, True, rising,
                                              what)
        current = part[f"i(vsup_{index})"]
        energy = -base.integral(span, current) * corner.vdd
        late = span >= span[0] + base.REST_AT * (span[-1] - span[0])
        rest = -base.integral(span[late], current[late]) * corner.vdd / (span[late][-1] - span[late][0])
        energy -= rest * (span[-1] - span[0]) + (load * 1e-12 * corner.vdd ** 2 if rising else 0.0)
        found["delay"].append(delay * 1e9)
        found["transition"].append(transition * 1e9)
        found["energy"].append(energy * 1e12)
    # one row of loads for each side state, and the largest of each column counts
    width = len(loads)
    return {name: [max(values[column::width]) for column in range(width)] for name, values in found.items()}


# pins and leakage

STATES = [dict(SET=0, CLK=clk, CLR=clr, Q=q) for q in (0, 1) for clk in (0, 1) for clr in (0, 1)] + \
         [dict(SET=1, CLK=clk, CLR=clr, Q=1) for clk in (0, 1) for clr in (0, 1)]


def state_stimulus(state):
    stimulus = prologue(q_high=bool(state["Q"]), clr_high=False)
    at = READY_NS * 1e-9
    for pin in INPUTS:
        if state[pin]:
            stimulus.edge(pin, at, ramp_s(FAST_NS), 1.0)
            at += 0.3e-9
    return stimulus


def static(netlist, corner, folder):
    """Leakage in every state, and the charge of each input over a swing that leaves Q alone."""
    lines = [f"* {NAME} leakage and pin charge at {corner.name}", ngspice.model_lines(corner.process, corner.temp),
             f".include {Path(netlist).resolve()}", ".option method=gear"]
    saved = []
    for index, state in enumerate(STATES):
        stimulus = state_stimulus(state)
        nets = {pin: f"{pin.lower()}_{index}" for pin in INPUTS}
        lines += [stimulus.source(pin, nets[pin], corner.vdd) for pin in INPUTS]
        lines += [f"Vsup_{index} vdd_{index} 0 {corner.vdd:g}",
                  f"X{index} {nets['SET']} {nets['CLK']} {nets['CLR']} q_{index} vdd_{index} 0 {NAME}"]
        saved += [f"v(q_{index})", f"i(vsup_{index})"] + [f"i(v{nets[pin]})" for pin in INPUTS]
    # pin charge: each input swings once with Q high, CLR low and the others still
    charge = prologue(q_high=True, clr_high=False)
    charge.edge("CLK", 4.0e-9, ramp_s(FAST_NS), 1.0)
    charge.edge("CLK", 6.0e-9, ramp_s(FAST_NS), 0.0)
    charge.edge("CLR", 8.0e-9, ramp_s(FAST_NS), 1.0)
    charge.edge("CLR", 10.0e-9, ramp_s(FAST_NS), 0.0)
    charge.edge("SET", 12.0e-9, ramp_s(FAST_NS), 1.0)
    charge.edge("SET", 14.0e-9, ramp_s(FAST_NS), 0.0)
    nets = {pin: f"{pin.lower()}_c" for pin in INPUTS}
    lines += [charge.source(pin, nets[pin], corner.vdd) for pin in INPUTS]
    lines += [f"Vsup_c vdd_c 0 {corner.vdd:g}", f"X_c {nets['SET']} {nets['CLK']} {nets['CLR']} q_c vdd_c 0 {NAME}"]
    saved += ["v(q_c)"] + [f"i(v{nets[pin]})" for pin in INPUTS]
    # The inner nodes of the transistor stacks float once their gates are off and settle through
    # leakage over milliseconds, so a second, long transient gives the leakage.
    lines += [".control", "tran 1e-11 16e-9 0 1e-11", f"write run.raw {' '.join(saved)}",
              f"tran 1e-11 {SETTLE_S:g} 0 {SETTLE_S / 20:g}", f"write settled.raw {' '.join(saved)}",
              ".endc", ".end"]
    folder = Path(folder)
    ngspice.run("\n".join(lines) + "\n", folder, "run")
    columns = ngspice.read_raw(folder / "run.raw")
    settled = ngspice.read_raw(folder / "settled.raw")
    (folder / "run.raw").unlink()
    (folder / "settled.raw").unlink()
    leakage = [settled_leakage(settled, index, state, corner.vdd) for index, state in enumerate(STATES)]
    times = columns["time"]
    if columns["q_c"][-1] < (1 - HELD) * corner.vdd:
        raise SequentialError("Q moved while the pin charges were taken")
    capacitance = {}
    for pin, at in (("CLK", 4.0), ("CLR", 8.0), ("SET", 12.0)):
        found = {}
        for edge, start in (("rise", at), ("fall", at + 2.0)):
            span, part = base.window(times, columns, (start - 0.5) * 1e-9, (start + 1.5) * 1e-9)
            # the source's current flows out of the pin's node, so the pin takes the opposite sign
            found[edge] = abs(base.integral(span, part[f"i(v{pin.lower()}_c)"])) / corner.vdd
        capacitance[pin] = found
    return leakage, capacitance


def settled_leakage(columns, index, state, vdd):
    """Power that every source of one instance delivers at the end of the long run, in pW."""
    times = columns["time"]
    q = columns[f"q_{index}"]
    if abs(q[-1] - state["Q"] * vdd) > HELD * vdd:
        raise SequentialError(f"leakage state {state}: Q ends at {q[-1]:.3f} V")

    def power(at):
        found = -np.interp(at, times, columns[f"i(vsup_{index})"]) * vdd
        for pin in INPUTS:
            found -= np.interp(at, times, columns[f"i(v{pin.lower()}_{index})"]) * state[pin] * vdd
        return found * 1e12

    end, middle = power(times[-1]), power(times[-1] / 2)
    if abs(end - middle) > SETTLED * abs(end):
        raise SequentialError(f"leakage state {state}: {middle:.4g} pW half way and {end:.4g} pW at the end "
                              f"of {times[-1] * 1e6:g} us, not settled within {SETTLED:.0%}")
    return end


# one corner

@dataclass
class Result:
    corner: object
    clock: dict                 # clock-to-Q rows: delay, transition, energy
    preset: dict                # SET-to-Q rows
    constraints: dict           # kind name -> 4 x 4 table in ns
    pulses: dict                # (pin, table) -> 4 widths in ns
    leakage: list               # pW, one per STATES entry
    capacitance: dict           # pin -> {"rise": F, "fall": F}
    runs: int

    @property
    def cell(self):
        return LATCH_CELL


def submit(pool, netlist, corner, work):
    base.read_netlist(netlist, LATCH_CELL)
    folder = Path(work) / NAME / corner.name
    if folder.exists():
        shutil.rmtree(folder)
    # the searches are chains of ten runs each, so they go on the pool first
    found = {"constraints": {kind.name: pool.submit(constraint, kind, netlist, corner, folder / kind.name)
                             for kind in sorted(KINDS, key=lambda kind: not kind.changes)},
             "pulses": {(pin, table): pool.submit(pulse_width, pin, table, netlist, corner,
                                                  folder / f"width_{pin}_{table}") for pin, table in PULSES}}
    found["preset"] = [pool.submit(arc_row, "SET", netlist, corner, folder / "preset", row) for row in range(7)]
    found["clock"] = [pool.submit(arc_row, "CLK", netlist, corner, folder / "clock", row) for row in range(7)]
    found["static"] = pool.submit(static, netlist, corner, folder / "static")
    return found


def collect(futures, corner):
    def rows(found):
        merged = {"delay": [], "transition": [], "energy": []}
        for future in found:
            for name, values in future.result().items():
                merged[name].append(values)
        return merged

    constraints, runs = {}, 14
    for kind in KINDS:
        constraints[kind.name], count = futures["constraints"][kind.name].result()
        runs += count
    pulses = {}
    for key, future in futures["pulses"].items():
        pulses[key], count = future.result()
        runs += count
    leakage, capacitance = futures["static"].result()
    return Result(corner, rows(futures["clock"]), rows(futures["preset"]), constraints, pulses, leakage,
                  capacitance, runs + 1)


def characterise(netlist, corner, work, jobs=1):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return collect(submit(pool, netlist, corner, work), corner)


# Liberty

def constraint_text(timing_type, tables, related="CLK"):
    lines = ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
    for table, values in tables:
        rows = ", \\\n".join(f'            "{", ".join(number(value) for value in row)}"' for row in values)
        index = ", ".join(number(value) for value in CONSTRAINT_SLEWS_NS)
        lines += [f"        {table} (CONSTRAINT_4x4) {{", f'          index_1 ("{index}");',
                  f'          index_2 ("{index}");', "          values ( \\", rows + " \\", "          );", "        }"]
    lines.append("      }")
    return lines


def width_text(pin_tables):
    index = ", ".join(number(value) for value in CONSTRAINT_SLEWS_NS)
    lines = ["      timing () {", f'        related_pin : "{pin_tables[0]}";', "        timing_type : min_pulse_width;"]
    for table, values in pin_tables[1]:
        lines += [f"        {table} (mpw_CONSTRAINT_4x4) {{", f'          index_1 ("{index}");',
                  "          values ( \\", f'            "{", ".join(number(value) for value in values)}" \\',
                  "          );", "        }"]
    lines.append("      }")
    return lines


def cell_text(result, area):
    kinds = {kind.name: kind for kind in KINDS}
    lines = [f"  cell ({NAME}) {{", f"    area : {number(area)};",
             f"    cell_leakage_power : {number(float(np.mean(result.leakage)))};"]
    for state, value in zip(STATES, result.leakage):
        text = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{text}";', "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }",
              "    ff (IQ, IQN) {", '      clocked_on : "CLK";', '      next_state : "IQ & !CLR";', '      preset : "SET";',
              "    }"]
    for pin in INPUTS:
        rise, fall = result.capacitance[pin]["rise"] * 1e12, result.capacitance[pin]["fall"] * 1e12
        lines += [f"    pin ({pin}) {{"] + (["      clock : true;"] if pin == "CLK" else [])
        lines += ['      direction : "input";', "      max_transition : 2.5074;",
                  f"      capacitance : {number((rise + fall) / 2)};", f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if pin == "CLK":
            lines += width_text(("CLK", [("rise_constraint", result.pulses[("CLK", "rise_constraint")]),
                                         ("fall_constraint", result.pulses[("CLK", "fall_constraint")])]))
        if pin == "CLR":
            for timing_type in ("setup_rising", "hold_rising"):
                tables = [(kinds[name].table, result.constraints[name]) for name in result.constraints
                          if kinds[name].timing_type == timing_type]
                lines += constraint_text(timing_type, tables)
        if pin == "SET":
            for name in ("recovery", "removal"):
                lines += constraint_text(kinds[name].timing_type, [(kinds[name].table, result.constraints[name])])
            lines += width_text(("SET", [("rise_constraint", result.pulses[("SET", "rise_constraint")])]))
        lines.append("    }")
    lines += ["    pin (Q) {", '      direction : "output";', '      function : "IQ";', "      min_capacitance : 0.001;",
              "      max_capacitance : 0.3;", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    text = "\n".join(lines) + "\n"
    for related, sense, timing_type, edge, figures in (
            ("CLK", "non_unate", "rising_edge", "fall", result.clock),
            ("SET", "positive_unate", "preset", "rise", result.preset)):
        text += (f'      timing () {{\n        related_pin : "{related}";\n        timing_sense : {sense};\n'
                 f"        timing_type : {timing_type};\n")
        text += base.table_text(f"cell_{edge}", "TIMING_DELAY_7x7ds1", figures["delay"], 8)
        text += base.table_text(f"{edge}_transition", "TIMING_DELAY_7x7ds1", figures["transition"], 8)
        text += "      }\n"
        text += f'      internal_power () {{\n        related_pin : "{related}";\n'
        text += base.table_text(f"{edge}_power", "POWER_7x7ds1", figures["energy"], 8)
        text += "      }\n"
    return text + "    }\n  }\n"


# Verilog

def liberty_values(liberty_path):
    """The specify figures at one table point of the tt Liberty file, in ns."""
    from . import liberty

    library = liberty.read(liberty_path)
    if NAME not in library.cells:
        raise SequentialError(f"{liberty_path}: no cell {NAME}")
    cell = library.cells[NAME]

    def timing(pin, related, timing_type):
        found = [group for group in cell.pins[pin].timing
                 if group.related_pin == related and group.attributes.get("timing_type") == timing_type]
        if len(found) != 1:
            raise SequentialError(f"{liberty_path}: {len(found)} {timing_type} groups on {pin} from {related}")
        return found[0].tables

    def at(table, row, column):
        if table.index_1 and table.index_1[row] not in SLEWS_NS + CONSTRAINT_SLEWS_NS:
            raise SequentialError(f"{liberty_path}: {table.kind} index is not the kit's")
        return table.at(row, column)

    constraint_point = 1
    values = {"clock": at(timing("Q", "CLK", "rising_edge")["cell_fall"], 1, 1),
              "preset": at(timing("Q", "SET", "preset")["cell_rise"], 1, 1)}
    setup = timing("CLR", "CLK", "setup_rising")
    hold = timing("CLR", "CLK", "hold_rising")
    values["setup"] = max(at(setup[name], constraint_point, constraint_point) for name in setup)
    values["hold"] = max(at(hold[name], constraint_point, constraint_point) for name in hold)
    values["recovery"] = at(timing("SET", "CLK", "recovery_rising")["fall_constraint"], 1, 1)
    values["removal"] = at(timing("SET", "CLK", "removal_rising")["fall_constraint"], 1, 1)
    clock = timing("CLK", "CLK", "min_pulse_width")
    values["clock_high"] = clock["rise_constraint"].at(0, constraint_point)
    values["clock_low"] = clock["fall_constraint"].at(0, constraint_point)
    values["set_high"] = timing("SET", "SET", "min_pulse_width")["rise_constraint"].at(0, constraint_point)
    return values


def verilog_text(liberty_path):
    return model_text(liberty_values(liberty_path), Path(liberty_path).name)


def model_text(values, source):
    """The model with the specify figures of liberty_values, in ns, read from the Liberty file 'source'."""
    figure = {name: f"{value:.3f}" for name, value in values.items()}
    return f"""// Generated by mesa_bulk/sequential.py from {source}
`timescale 1ns/10ps
`celldefine
module {NAME} (SET, CLK, CLR, Q, VDD, VSS);

	input SET;
	input CLK;
	input CLR;
	output Q;
	inout VDD;
	inout VSS;

	reg IQ;

	// Function
	always @(posedge CLK or posedge SET)
		if (SET)
			IQ <= 1'b1;
		else
			IQ <= IQ & ~CLR;
	buf (Q, IQ);

	specify
		// Liberty table points: input slew 0.0966 ns and load 0.0234 pF for the arcs, 0.51636 ns on both pins for the checks
		(posedge CLK => (Q : 1'b0)) = ({figure['clock']}, {figure['clock']});
		(posedge SET => (Q : 1'b1)) = ({figure['preset']}, {figure['preset']});
		$setuphold(posedge CLK, CLR, {figure['setup']}, {figure['hold']});
		$recrem(negedge SET, posedge CLK, {figure['recovery']}, {figure['removal']});
		$width(posedge CLK, {figure['clock_high']});
		$width(negedge CLK, {figure['clock_low']});
		$width(posedge SET, {figure['set_high']});
	endspecify

endmodule
`endcelldefine
"""
