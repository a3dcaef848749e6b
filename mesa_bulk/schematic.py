"""Reader for the hand-written SPICE schematics in schematics/."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .tech import DEVICE_TYPES

# SPICE scale suffixes, case-insensitive (so "M" is milli; mega is "meg")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.I)
MOS_PARAMETERS = ("w", "l", "ng", "m")
BARE_LIMIT = 1e-3  # a bare w or l above this (in metres) has lost its unit


class SchematicError(ValueError):
    def __init__(self, path, line, message):
        self.path, self.line = path, line
        where = f"{path}:{line}: " if line else f"{path}: " if path else ""
        super().__init__(where + message)


@dataclass
class Device:
    name: str
    nets: tuple  # drain, gate, source, bulk
    model: str
    w: float  # total width, um
    l: float  # um
    ng: int = 1
    m: int = 1
    file: Path = None
    line: int = None


@dataclass
class Instance:
    name: str
    nets: tuple
    subckt: str
    file: Path = None
    line: int = None


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    file: Path = None
    line: int = None


def logical_lines(path, text):
    """(line number, text) with '+' lines joined to the line they continue."""
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise SchematicError(path, number, "continuation line with nothing to continue")
            current[1] += " " + line[1:]
            continue
        if current:
            yield tuple(current)
        current = [number, line]
    if current:
        yield tuple(current)


def parse_value(text):
    """A SPICE number with an optional scale suffix -> (value, suffix). Raises ValueError."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    suffix = match[2].lower()
    if suffix not in SCALE:
        raise ValueError(f"unknown suffix {match[2]!r} in {text!r}")
    return float(match[1]) * SCALE[suffix], suffix


def length_um(text):
    value, suffix = parse_value(text)
    if not suffix and abs(value) > BARE_LIMIT:
        raise ValueError(f"{text!r} has no unit (bare numbers are metres)")
    if value <= 0:
        raise ValueError(f"{text!r} is not a positive length")
    return round(value * 1e6, 9)


def count(text):
    value, _ = parse_value(text)
    if value < 1 or abs(value - round(value)) > 1e-9:
        raise ValueError(f"{text!r} is not a whole number of at least 1")
    return int(round(value))


def parse_element(path, number, tokens):
    name = tokens[0]
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or not value:
                raise SchematicError(path, number, f"{name}: malformed parameter {token!r}")
            if key in params:
                raise SchematicError(path, number, f"{name}: {key} is given twice")
            params[key] = value
        elif params:
            raise SchematicError(path, number, f"{name}: {token!r} after the parameters")
        else:
            positional.append(token)
    if not positional:
        raise SchematicError(path, number, f"{name} names no model or subcircuit")
    model, nets = positional[-1], tuple(positional[:-1])
    if model.lower() not in DEVICE_TYPES:
        if params:
            raise SchematicError(path, number, f"{name}: parameters are read only on "
                                 f"{' and '.join(DEVICE_TYPES)} devices, not on {model}")
        return Instance(name, nets, model, path, number)
    if len(nets) != 4:
        raise SchematicError(path, number, f"{name}: a MOS device needs four nets "
                             f"(drain gate source bulk), found {len(nets)}")
    unknown = sorted(set(params) - set(MOS_PARAMETERS))
    if unknown:
        raise SchematicError(path, number, f"{name}: unknown parameter {', '.join(unknown)}")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(path, number, f"{name}: no {key}")
    values = {}
    for key in MOS_PARAMETERS:
        try:
            read = length_um if key in ("w", "l") else count
            values[key] = read(params.get(key, "1"))
        except ValueError as error:
            raise SchematicError(path, number, f"{name}: {key}: {error}") from None
    return Device(name, nets, model.lower(), file=path, line=number, **values)


def read_schematic(path):
    """Subcircuits of one file, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SchematicError(path, None, "file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SchematicError(path, None, f"cannot read: {error}") from None
    subcircuits = {}
    current = None
    for number, line in logical_lines(path, text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current:
                raise SchematicError(path, number, f".subckt inside {current.name} (line {current.line})")
            if len(tokens) < 2:
                raise SchematicError(path, number, ".subckt without a name")
            name, ports = tokens[1], tuple(tokens[2:])
            if any("=" in port for port in ports):
                raise SchematicError(path, number, f".subckt {name}: parameters are not read")
            if len(set(ports)) != len(ports):
                raise SchematicError(path, number, f".subckt {name}: a port is listed twice")
            for other in subcircuits.values():
                if other.name.upper() == name.upper():
                    raise SchematicError(path, number, f"subcircuit {name} is already defined at line {other.line}")
            current = Subcircuit(name, ports, file=path, line=number)
        elif head == ".ends":
            if current is None:
                raise SchematicError(path, number, ".ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].upper() != current.name.upper()):
                raise SchematicError(path, number, f"{line!r} does not close {current.name}")
            subcircuits[current.name] = current
            current = None
        elif head == ".end":
            break
        elif head.startswith("."):
            raise SchematicError(path, number, f"unsupported directive {tokens[0]}")
        elif head.startswith("x"):
            if current is None:
                raise SchematicError(path, number, f"{tokens[0]} is outside a subcircuit")
            element = parse_element(path, number, tokens)
            if any(e.name.upper() == element.name.upper() for e in current.devices + current.instances):
                raise SchematicError(path, number, f"{element.name} is already in {current.name}")
            (current.devices if isinstance(element, Device) else current.instances).append(element)
        else:
            raise SchematicError(path, number, f"unsupported element {tokens[0]}: only X lines are read")
    if current:
        raise SchematicError(path, current.line, f".subckt {current.name} has no .ends")
    return subcircuits


def read_schematics(paths):
    """Subcircuits of several files; a name defined in two files is an error."""
    merged = {}
    for path in paths:
        for name, subcircuit in read_schematic(path).items():
            for other in merged.values():
                if other.name.upper() == name.upper():
                    raise SchematicError(path, subcircuit.line, f"subcircuit {name} is already "
                                         f"defined in {other.file}:{other.line}")
            merged[name] = subcircuit
    return merged


def find(path_or_dir, name):
    """Subcircuit NAME from one file, or from the *.spice files of a directory."""
    path = Path(path_or_dir)
    paths = sorted(path.glob("*.spice")) if path.is_dir() else [path]
    if not paths:
        raise SchematicError(path, None, "no .spice files")
    for key, subcircuit in read_schematics(paths).items():
        if key.upper() == name.upper():
            return subcircuit
    raise SchematicError(path, None, f"no subcircuit {name}")


def flatten(subcircuits, name):
    """Every MOS device under subcircuit NAME, named and netted by instance path ('XI1.XM4')."""
    index = {key.upper(): value for key, value in subcircuits.items()}
    if name.upper() not in index:
        raise SchematicError(None, None, f"no subcircuit {name}")
    found = []

    def walk(cell, prefix, ports, stack):
        def net(local):
            return ports.get(local, local if local == "0" else prefix + local)

        for device in cell.devices:
            found.append(replace(device, name=prefix + device.name, nets=tuple(net(n) for n in device.nets)))
        for instance in cell.instances:
            child = index.get(instance.subckt.upper())
            if child is None:
                raise SchematicError(instance.file, instance.line,
                                     f"{instance.name}: no subcircuit {instance.subckt}")
            if len(instance.nets) != len(child.ports):
                raise SchematicError(instance.file, instance.line, f"{instance.name}: {len(instance.nets)} "
                                     f"nets for the {len(child.ports)} ports of {child.name}")
            if child.name.upper() in stack:
                raise SchematicError(instance.file, instance.line,
                                     f"{instance.name}: {child.name} instantiates itself")
            mapping = {port: net(n) for port, n in zip(child.ports, instance.nets)}
            walk(child, prefix + instance.name + ".", mapping, stack + (child.name.upper(),))

    top = index[name.upper()]
    walk(top, "", {port: port for port in top.ports}, (top.name.upper(),))
    return found
