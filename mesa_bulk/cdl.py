"""CDL views of the cells in the kit's style, written from the schematics."""

import re
from pathlib import Path

from .schematic import SchematicError, length_um, read_schematic
from .tech import DEVICE_TYPES

CELLS = ("INV_MB", "PSTR", "BBICS_P", "PSBBICS_P", "SLICE_END",
         "SLICE2_PSBBICS_P", "SLICE4_PSBBICS_P", "SLICE10_PSBBICS_P", "SLICE_SET_P", "ALARM_LATCH")
LIBRARY = "mesa_bulk"
BIDIRECTIONAL = ("VDD", "VSS", "BP")
DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
RULE = "*" * 72
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class CdlError(ValueError):
    pass


def length(um):
    """A length in the kit's CDL style: 740.00n below 1 um, then 1.000u, 1.12u, 4.48u."""
    nm = um * 1000
    if round(nm, 6) < 1000:
        text = f"{nm:.2f}n"
    elif abs(um - round(um)) < 1e-9:
        text = f"{um:.3f}u"
    else:
        text = f"{um:.5f}".rstrip("0")
        text = text + "0" * (2 - len(text.partition(".")[2])) + "u"
    # Refuse a length that the text would not give back exactly, such as 150.005 nm with the
    # kit's two decimals of nm, because LVS would then compare against a different device.
    if abs(length_um(text) - um) > 1e-9:
        raise CdlError(f"{um} um cannot be written exactly in the kit's number style ({text})")
    return text


def device_name(name):
    """XMP -> MP, XM4 -> M4, XQ1 -> MQ1."""
    stem = name[1:]
    return stem if stem[:1].upper() == "M" else "M" + stem


# Verilog pin directions

def read_verilog(cell, verilog_dir):
    """Port list and {port: I, O or B} of module CELL in verilog_dir/CELL.v.

    verilog_dir may also be a list of folders, and the first that holds CELL.v is read.
    """
    folders = [verilog_dir] if isinstance(verilog_dir, (str, Path)) else list(verilog_dir)
    paths = [Path(folder) / f"{cell}.v" for folder in folders]
    path = next((path for path in paths if path.is_file()), paths[0])
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CdlError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CdlError(f"{path}: cannot read: {error}") from None

    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"\bmodule\s+{re.escape(cell)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise CdlError(f"{path}: no module {cell} with a port list")
    ports = [port.strip() for port in module[1].split(",")]
    if not all(IDENTIFIER.fullmatch(port) for port in ports):
        raise CdlError(f"{path}: cannot read the port list of module {cell}: {' '.join(module[1].split())}")

    directions = {}
    for statement in module[2].split(";"):
        words = statement.split(None, 1)
        if not words or words[0] not in DIRECTIONS:
            continue
        names = [name.strip() for name in words[1].split(",")] if len(words) == 2 else [""]
        for name in names:
            if not IDENTIFIER.fullmatch(name):
                raise CdlError(f"{path}: cannot read the declaration {' '.join(statement.split())!r}")
            if name not in ports:
                raise CdlError(f"{path}: {name} is declared {words[0]} but is not a port of {cell}")
            if name in directions:
                raise CdlError(f"{path}: {name} is declared twice")
            directions[name] = DIRECTIONS[words[0]]
    return ports, directions, path


def pin_directions(subcircuit, verilog_dir):
    ports, declared, path = read_verilog(subcircuit.name, verilog_dir)
    extra = [port for port in ports if port not in subcircuit.ports]
    if extra:
        raise CdlError(f"{path}: {', '.join(extra)} of module {subcircuit.name} "
                       f"not in its schematic ({subcircuit.file})")

    pins = {}
    for port in subcircuit.ports:
        if port in BIDIRECTIONAL:
            if declared.get(port, "B") != "B":
                raise CdlError(f"{path}: {port} is declared {declared[port]}, but supply and bulk pins are inout")
            pins[port] = "B"
        elif port in declared:
            pins[port] = declared[port]
        else:
            raise CdlError(f"{path}: port {port} of {subcircuit.name} has no direction (input, output or inout)")
    return pins


# Schematics, leaves first

def load(cell, schematic_dir):
    path = Path(schematic_dir) / f"{cell}.spice"
    try:
        subcircuits = read_schematic(path)
    except SchematicError as error:
        raise CdlError(str(error)) from None
    for name, subcircuit in subcircuits.items():
        if name.upper() == cell.upper():
            return subcircuit, subcircuits
    raise CdlError(f"{path}: no subcircuit {cell}")


def hierarchy(cell, schematic_dir):
    """The subcircuits that CELL needs, each once, every child ahead of its parent."""
    top, local = load(cell, schematic_dir)
    known = {name.upper(): subcircuit for name, subcircuit in local.items()}
    ordered = []

    def visit(subcircuit, stack):
        for instance in subcircuit.instances:
            key = instance.subckt.upper()
            where = f"{instance.file}:{instance.line}: {instance.name}"
            if key in stack:
                raise CdlError(f"{where}: {instance.subckt} instantiates itself")
            if key not in known:
                if not (Path(schematic_dir) / f"{instance.subckt}.spice").is_file():
                    raise CdlError(f"{where}: {instance.subckt} is neither a kit MOS model "
                                   f"({', '.join(DEVICE_TYPES)}) nor a cell with a schematic in {schematic_dir}")
                known[key] = load(instance.subckt, schematic_dir)[0]
            child = known[key]
            if len(instance.nets) != len(child.ports):
                raise CdlError(f"{where}: {len(instance.nets)} nets for the {len(child.ports)} ports of {child.name}")
            visit(child, stack + (key,))
        if not any(done is subcircuit for done in ordered):
            ordered.append(subcircuit)

    visit(top, (top.name.upper(),))
    return ordered


# CDL text

def subcircuit_text(subcircuit, verilog_dir, defined):
    pins = pin_directions(subcircuit, verilog_dir)
    pininfo = [f"{port}:{pins[port]}" for direction in "IOB" for port in subcircuit.ports if pins[port] == direction]
    lines = [RULE, f"* Library Name: {LIBRARY}", f"* Cell Name:    {subcircuit.name}",
             "* View Name:    schematic", RULE, "",
             " ".join([".SUBCKT", subcircuit.name, *subcircuit.ports]),
             " ".join(["*.PININFO", *pininfo])]

    names = set()
    for device in subcircuit.devices:
        where = f"{device.file}:{device.line}: {device.name}"
        if device.model not in DEVICE_TYPES:
            raise CdlError(f"{where}: {device.model} is not a kit MOS model ({', '.join(DEVICE_TYPES)})")
        name = device_name(device.name)
        if name.upper() in names:
            raise CdlError(f"{where}: becomes {name}, which another device in {subcircuit.name} already is")
        names.add(name.upper())
        try:
            sizes = f"m={device.m} w={length(device.w)} l={length(device.l)} ng={device.ng}"
        except CdlError as error:
            raise CdlError(f"{where}: {error}") from None
        lines.append(" ".join([name, *device.nets, device.model, sizes]))

    for instance in subcircuit.instances:
        lines.append(" ".join([instance.name, *instance.nets, defined[instance.subckt.upper()]]))
    lines.append(".ENDS")
    return lines


def text(cell, schematic_dir, verilog_dir):
    """The whole CDL file of CELL."""
    if cell not in CELLS:
        raise CdlError(f"unknown cell {cell}; cells are {', '.join(CELLS)}")
    subcircuits = hierarchy(cell, schematic_dir)
    source = f"{Path(schematic_dir).resolve().name}/{cell}.spice"
    below = " and the schematics of the cells it holds" if len(subcircuits) > 1 else ""
    lines = [f"* Generated by mesa_bulk/cdl.py from {source}{below}; do not edit.", ""]
    defined = {subcircuit.name.upper(): subcircuit.name for subcircuit in subcircuits}
    for subcircuit in subcircuits:
        lines += subcircuit_text(subcircuit, verilog_dir, defined) + [""]
    return "\n".join(lines)


def write(cells, schematic_dir, verilog_dir, out_dir):
    """Write out_dir/CELL.cdl for every cell, each checked before any file is written."""
    texts = {cell: text(cell, schematic_dir, verilog_dir) for cell in cells}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, content in texts.items():
        path = out_dir / f"{cell}.cdl"
        path.write_text(content)
        paths.append(path)
    return paths
