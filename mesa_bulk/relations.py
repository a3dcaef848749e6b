"""Width relations of the pulse stretcher in every schematic that holds one.

We find a stretcher as a subcircuit called PSTR or, after flattening, as two inverters in
series from a port (A -> N1 -> Y), and give M4 to M7 their roles by their connections alone,
never by their names. Parallel devices add, and any other device on N1, or with its drain,
source or bulk on Y, fails the check.
"""

import sys
from dataclasses import dataclass, field

from .schematic import SchematicError, flatten, read_schematic

NAME = "PSTR"
HOLD_ONE = ("PSTR", "PSBBICS_P")  # cells that must hold exactly one stretcher
PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
HIGH, LOW = "VDD", "VSS"  # rail names for a stretcher found by its structure
TOLERANCE = 0.001  # um: widths within 1 nm are equal
EPSILON = 1e-9
# role -> polarity, gate net, channel net, rail
ROLES = {"M4": (PMOS, "A", "N1", "VDD"), "M5": (NMOS, "A", "N1", "VSS"),
         "M6": (PMOS, "N1", "Y", "VDD"), "M7": (NMOS, "N1", "Y", "VSS")}
RELATIONS = (("M4", "=", "M7"), ("M5", "=", "M6"), ("M5", ">", "M4"), ("M6", ">", "M7"))


@dataclass
class Stretcher:
    cell: object  # the subcircuit it was found in
    named: bool  # True: a subcircuit called PSTR; False: found by its structure
    nets: dict = None  # A, N1, Y, VDD, VSS -> net, in the names of the subcircuit checked
    path: str = ""  # instance path from the subcircuit checked down to cell, "" when it is cell
    problem: str = None  # why the nets could not be told, instead of nets

    def moved(self, instance, mapping):
        """The same stretcher seen from the parent of INSTANCE (flatten's net naming)."""
        nets = None if self.nets is None else {
            role: mapping.get(net, net if net == "0" else f"{instance}.{net}") for role, net in self.nets.items()}
        path = f"{instance}.{self.path}" if self.path else instance
        return Stretcher(self.cell, self.named, nets, path, self.problem)

    def show(self, top):
        """How messages name a net or device (show(name, device)): inside the stretcher's
        instance relative to it; a device elsewhere by its whole path from TOP, a net elsewhere
        by its name in TOP."""
        if not self.path:
            return lambda name, device=False: name
        inside = self.path + "."

        def show(name, device=False):
            if name.startswith(inside):
                return name[len(inside):]
            return f"{top}.{name}" if device else name
        return show

    def label(self, top):
        """Where the stretcher is, for messages; None for a PSTR checked on its own."""
        where = f"{top}.{self.path} ({self.cell.name})" if self.path else top
        if self.named:
            return where if self.path else None
        a, n1, y = map(self.show(top), (self.nets["A"], self.nets["N1"], self.nets["Y"]))
        return f"{where}, stretcher {a} -> {n1} -> {y}"


@dataclass
class Found:
    stretchers: list = field(default_factory=list)
    problems: list = field(default_factory=list)  # (subcircuit, message)


def ends(device):
    """Drain and source, in either order."""
    return {device.nets[0], device.nets[2]}


def gate(device):
    return device.nets[1]


def polarity(model):
    return {PMOS: "PMOS", NMOS: "NMOS"}.get(model, model)


def describe(device, show):
    drain, gate_net, source, bulk = map(show, device.nets)
    return f"{show(device.name, True)} ({device.model}, gate {gate_net}, drain {drain}, source {source}, bulk {bulk})"


def width(devices):
    return sum(device.w * device.m for device in devices)


def place(nets, devices):
    """role -> devices, and the devices on N1 or Y that fill no role."""
    roles = {role: [] for role in ROLES}
    stray = []
    for device in devices:
        for role, (model, gate_role, channel_role, rail) in ROLES.items():
            if (device.model == model and gate(device) == nets[gate_role]
                    and ends(device) == {nets[channel_role], nets[rail]}):
                roles[role].append(device)
                break
        else:
            drain, gate_net, source, bulk = device.nets
            if nets["N1"] in device.nets:
                stray.append((device, "N1"))
            elif nets["Y"] in (drain, source, bulk):
                stray.append((device, "Y"))
    return roles, stray


def failures_of(nets, devices, show=lambda name, device=False: name):
    """Failures of one stretcher with the given nets among the flattened devices.

    SHOW(name, device) gives the name of a net or device as the messages print it.
    """
    roles, stray = place(nets, devices)

    def net_of(role):
        net = show(nets[role])
        return net if net == role else f"{role} ({net})"

    failures = []
    for role, (model, gate_role, channel_role, rail) in ROLES.items():
        if not roles[role]:
            failures.append(f"no {role} ({polarity(model)} with its gate on {net_of(gate_role)}, "
                            f"from {net_of(channel_role)} to {net_of(rail)})")
    for device, net in stray:
        failures.append(f"{describe(device, show)} is on {net_of(net)} but is none of M4 to M7")
    for left, op, right in RELATIONS:
        if not roles[left] or not roles[right]:
            continue
        a, b = width(roles[left]), width(roles[right])
        holds = abs(a - b) <= TOLERANCE + EPSILON if op == "=" else a - b > TOLERANCE + EPSILON
        if not holds:
            names = {role: " + ".join(show(device.name, True) for device in roles[role]) for role in (left, right)}
            failures.append(f"W_{left} {op} W_{right} broken (W_{left} = {a:g} um [{names[left]}], "
                            f"W_{right} = {b:g} um [{names[right]}])")
    return failures


def named_stretcher(cell, devices):
    """The stretcher of a subcircuit called PSTR, in its own net names."""
    ports = {port.upper(): port for port in cell.ports}
    missing = [port for port in ("A", "Y", "VDD", "VSS") if port not in ports]
    if missing:
        return Stretcher(cell, True, problem=f"{cell.name} has the ports {' '.join(cell.ports) or '(none)'}, "
                                             f"expected A Y VDD VSS")
    a, y = ports["A"], ports["Y"]
    inside = {net for device in devices for net in device.nets} - set(cell.ports) - {"0"}
    candidates = sorted({net for device in devices if gate(device) == a for net in ends(device) & inside}
                        | {gate(device) for device in devices if y in ends(device) and gate(device) in inside})
    if len(candidates) > 1:
        return Stretcher(cell, True, problem=f"{cell.name}: cannot tell N1 among {', '.join(candidates)}")
    # with no candidate no device can fill M4 to M7, and all four are reported missing
    n1 = candidates[0] if candidates else f"({cell.name} has no node between its stages)"
    return Stretcher(cell, True, {"A": a, "N1": n1, "Y": y, "VDD": ports["VDD"], "VSS": ports["VSS"]})


def inverters(devices, high, low):
    """(input, output) -> devices, for every static inverter between the rails HIGH and LOW."""
    pull = {PMOS: ({}, high), NMOS: ({}, low)}
    for device in devices:
        if device.model not in pull:
            continue
        found, rail = pull[device.model]
        channel = ends(device)
        if rail in channel and len(channel) == 2:
            output = (channel - {rail}).pop()
            if output not in (high, low, gate(device)) and gate(device) not in (high, low):
                found.setdefault((gate(device), output), []).append(device)
    ups, downs = pull[PMOS][0], pull[NMOS][0]
    return {key: ups[key] + downs[key] for key in sorted(ups) if key in downs}


def structural_stretchers(cell, devices, claimed):
    """Stretchers among the flattened devices of CELL found by their structure alone."""
    nets = {net for device in devices for net in device.nets} | set(cell.ports)
    rails = [next((net for net in sorted(nets) if net.upper() == name), None) for name in (HIGH, LOW)]
    if None in rails:
        return []
    high, low = rails
    stages = inverters(devices, high, low)
    driven = {output for _, output in stages}
    found = []
    for (a, n1), first in stages.items():
        if a in driven and a not in cell.ports:
            continue  # a later pair of a chain of inverters
        for (n1_again, y), second in stages.items():
            if n1_again != n1 or y == a:
                continue
            if any(device.name in claimed for device in first + second):
                continue
            found.append(Stretcher(cell, False, {"A": a, "N1": n1, "Y": y, "VDD": high, "VSS": low}))
    return found


def stretchers_of(cell, library, memo):
    """Stretchers under CELL, in its net names, with the problems of the cells below it."""
    key = cell.name.upper()
    if key in memo:
        return memo[key]
    devices = flatten(library, cell.name)
    result = Found()
    if key == NAME:
        result.stretchers.append(named_stretcher(cell, devices))
    for instance in cell.instances:
        child = library[instance.subckt.upper()]
        below = stretchers_of(child, library, memo)
        mapping = dict(zip(child.ports, instance.nets))
        result.stretchers += [stretcher.moved(instance.name, mapping) for stretcher in below.stretchers]
        result.problems += [problem for problem in below.problems if problem not in result.problems]
    claimed = set()
    for stretcher in result.stretchers:
        if stretcher.nets is not None:
            roles, _ = place(stretcher.nets, devices)
            claimed |= {device.name for placed in roles.values() for device in placed}
    result.stretchers += structural_stretchers(cell, devices, claimed)
    count = sum(stretcher.nets is not None for stretcher in result.stretchers)
    if key in HOLD_ONE and count != 1:
        result.problems.append((cell, f"{cell.name} holds {count or 'no'} stretcher{'' if count < 2 else 's'}, "
                                      f"expected one (a PSTR, or two inverters in series from a port)"))
    memo[key] = result
    return result


def check_cell(cell, library, own=None):
    """Failures of every stretcher under CELL (None when it holds none), checked on its flattened devices.

    A failure that comes from a subcircuit outside OWN (the subcircuits of the file being
    checked) starts with the file that defines it.
    """
    found = stretchers_of(cell, library, {})
    if not found.stretchers and not found.problems:
        return None
    devices = flatten(library, cell.name)

    def where(source):
        elsewhere = own is not None and not any(source is s for s in own)
        return f"{source.file}: " if elsewhere else ""

    failures = [where(source) + message for source, message in found.problems]
    for stretcher in found.stretchers:
        label = stretcher.label(cell.name)
        prefix = where(stretcher.cell) + (f"{label}: " if label else "")
        if stretcher.nets is None:
            failures.append(prefix + stretcher.problem)
        else:
            show = stretcher.show(cell.name)
            failures += [prefix + failure for failure in failures_of(stretcher.nets, devices, show)]
    return failures


def check_pstr(subcircuit, library=None):
    """Failures of one stretcher subcircuit (PSTR); empty when all four relations hold."""
    index = {key.upper(): value for key, value in (library or {}).items()}
    index[subcircuit.name.upper()] = subcircuit
    return check_cell(subcircuit, index) or []


def library_for(path, read):
    """Subcircuits seen from one file: its own, then those defined in exactly one other file."""
    elsewhere = {}
    for other, subcircuits in read.items():
        if other != path:
            for subcircuit in subcircuits.values():
                elsewhere.setdefault(subcircuit.name.upper(), []).append(subcircuit)
    library = {key: found[0] for key, found in elsewhere.items() if len(found) == 1}
    library.update({subcircuit.name.upper(): subcircuit for subcircuit in read[path].values()})
    pending, seen = list(read[path].values()), set()
    while pending:
        subcircuit = pending.pop()
        for instance in subcircuit.instances:
            key = instance.subckt.upper()
            if key not in library and len(elsewhere.get(key, ())) > 1:
                files = ", ".join(str(s.file) for s in elsewhere[key])
                raise SchematicError(instance.file, instance.line,
                                     f"{instance.name}: {instance.subckt} is defined in more than one file ({files})")
            if key in library and key not in seen:
                seen.add(key)
                pending.append(library[key])
    return library


def tops(own):
    """The subcircuits of a file that no other subcircuit of the file instantiates."""
    used = {instance.subckt.upper() for subcircuit in own.values() for instance in subcircuit.instances}
    return [subcircuit for subcircuit in own.values() if subcircuit.name.upper() not in used]


def check_files(paths):
    """path -> failures ([] for a pass), or None when the file holds no stretcher.

    Each file is checked from its top subcircuits, flattened. A subcircuit that a file
    instantiates but does not define is taken from the other files; failures of a
    stretcher found that way start with the file that defines it.
    """
    read = {path: read_schematic(path) for path in paths}
    results = {}
    for path, own in read.items():
        if not own:
            raise SchematicError(path, None, "no subcircuit in the file")
        library = library_for(path, read)
        for name in own:
            flatten(library, name)  # unknown subcircuits, port counts and loops are errors
        checked = [check_cell(top, library, own.values()) for top in tops(own)]
        found = [failures for failures in checked if failures is not None]
        results[path] = [failure for failures in found for failure in failures] if found else None
    return results


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python -m mesa_bulk.relations SCHEMATIC.spice ...", file=sys.stderr)
        return 2
    try:
        results = check_files(paths)
    except SchematicError as error:
        print(f"relations: {error}", file=sys.stderr)
        return 2
    for path, failures in results.items():
        if failures is None:
            print(f"N/A  {path}: no stretcher")
        elif failures:
            print(f"FAIL {path}: {'; '.join(failures)}")
        else:
            print(f"PASS {path}")
    if all(failures is None for failures in results.values()):
        print(f"relations: no schematic contains {NAME} or another stretcher", file=sys.stderr)
        return 1
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
