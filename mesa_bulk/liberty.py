"""Reader of Liberty files: groups, simple and complex attributes, and the lookup tables."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


# tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<continuation>\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<open_string>")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.X | re.S)


@dataclass(frozen=True)
class Token:
    kind: str               # "word", "string" or "punctuation"
    text: str
    line: int


def tokens(text, path):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind, piece = match.lastgroup, match[0]
        if kind == "open_comment":
            raise LibertyError(f"{path}:{line}: comment opened here is never closed")
        if kind == "open_string":
            raise LibertyError(f"{path}:{line}: string opened here is not closed on its line")
        if kind == "string":
            value = re.sub(r"\\\r?\n", "", piece[1:-1])
            found.append(Token("string", value, line))
        elif kind in ("punctuation", "word"):
            found.append(Token(kind, piece, line))
        line += piece.count("\n")
        position = match.end()
    return found


# groups

@dataclass
class Group:
    kind: str
    names: tuple
    line: int
    attributes: dict = field(default_factory=dict)      # simple attribute -> value
    complex: dict = field(default_factory=dict)         # complex attribute -> [arguments, ...]
    lines: dict = field(default_factory=dict)           # attribute -> line
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Parser:
    def __init__(self, found, path):
        self.tokens, self.path, self.position = found, path, 0

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def is_punctuation(self, token, text):
        return token is not None and token.kind == "punctuation" and token.text == text

    def arguments(self, opening):
        """Values between the brackets, separated by commas; the opening bracket is taken."""
        values, expect_value = [], True
        while True:
            token = self.take()
            if token is None:
                self.fail(opening.line, "bracket opened here is never closed")
            if self.is_punctuation(token, ")") and (not expect_value or not values):
                return tuple(values)
            if self.is_punctuation(token, ",") and not expect_value:
                expect_value = True
                continue
            if token.kind == "punctuation" or not expect_value:
                self.fail(token.line, f"cannot read {token.text!r} in a list of values")
            values.append(token.text)
            expect_value = False

    def simple_value(self, name):
        words = []
        while True:
            token = self.take()
            if token is None:
                self.fail(name.line, f"attribute {name.text} has no closing ';'")
            if self.is_punctuation(token, ";"):
                break
            if token.kind == "punctuation":
                self.fail(token.line, f"cannot read {token.text!r} in attribute {name.text}")
            words.append(token.text)
        if not words:
            self.fail(name.line, f"attribute {name.text} has no value")
        return " ".join(words)

    def statement(self, group):
        name = self.take()
        if name.kind != "word":
            self.fail(name.line, f"expected an attribute or group name, found {name.text!r}")
        after = self.take()
        if self.is_punctuation(after, ":"):
            group.attributes[name.text] = self.simple_value(name)
            group.lines[name.text] = name.line
            return
        if not self.is_punctuation(after, "("):
            found = "the end of the file" if after is None else repr(after.text)
            self.fail(name.line, f"expected ':' or '(' after {name.text}, found {found}")
        values = self.arguments(after)
        following = self.peek()
        if self.is_punctuation(following, "{"):
            self.take()
            group.groups.append(self.body(Group(name.text, values, name.line)))
            return
        # The ';' after a complex attribute is often left out, so it is optional here.
        if self.is_punctuation(following, ";"):
            self.take()
        group.complex.setdefault(name.text, []).append(values)
        group.lines.setdefault(name.text, name.line)

    def body(self, group):
        while True:
            token = self.peek()
            if token is None:
                self.fail(group.line, f"group {group.kind} ({', '.join(group.names)}) opened here is never closed")
            if self.is_punctuation(token, "}"):
                self.take()
                return group
            if self.is_punctuation(token, ";"):
                self.take()
                continue
            self.statement(group)

    def library(self):
        top = Group("", (), 1)
        while self.peek() is not None:
            token = self.peek()
            if self.is_punctuation(token, "}"):
                self.fail(token.line, "'}' closes no group")
            self.statement(top)
            if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
                self.fail(token.line, "a Liberty file holds exactly one library group and nothing else")
        if not top.groups:
            self.fail(1, "no library group")
        return top.groups[0]


def parse(text, path="<text>"):
    """The library group of a Liberty text."""
    return Parser(tokens(text, path), path).library()


# tables and cells

@dataclass(frozen=True)
class Table:
    kind: str
    template: str
    index_1: tuple
    index_2: tuple
    values: tuple           # rows along index_1, columns along index_2
    line: int

    def at(self, row, column=0):
        return self.values[row][column]


@dataclass
class Timing:
    related_pin: str
    attributes: dict
    tables: dict            # kind -> Table
    line: int


@dataclass
class Pin:
    name: str
    attributes: dict
    timing: list
    internal_power: list
    line: int
    path: str

    def number(self, attribute):
        return number_of(self.attributes, attribute, self.path, self.line, f"pin {self.name}")

    @property
    def capacitance(self):
        return self.number("capacitance")

    @property
    def direction(self):
        return self.attributes.get("direction", "")

    @property
    def function(self):
        return self.attributes.get("function")


@dataclass
class Cell:
    name: str
    attributes: dict
    pins: dict              # name -> Pin
    pg_pins: dict           # name -> attributes
    line: int


@dataclass
class Library:
    name: str
    path: str
    attributes: dict
    templates: dict         # name -> Group
    cells: dict             # name -> Cell
    group: Group


def number_of(attributes, name, path, line, where):
    if name not in attributes:
        raise LibertyError(f"{path}:{line}: {where} has no {name}")
    try:
        return float(attributes[name])
    except ValueError:
        raise LibertyError(f"{path}:{line}: {where}: {name} {attributes[name]!r} is not a number") from None


def numbers(text, path, line):
    try:
        return tuple(float(piece) for piece in re.split(r"[\s,]+", text.strip()) if piece)
    except ValueError:
        raise LibertyError(f"{path}:{line}: cannot read the numbers {text!r}") from None


def index_of(group, name, template, path):
    """An index from the table, or else from its template; () when neither has it."""
    for source in (group, template):
        if source is not None and name in source.complex:
            found = source.complex[name]
            if len(found) != 1 or len(found[0]) != 1:
                raise LibertyError(f"{path}:{source.lines[name]}: {name} must be one quoted list")
            return numbers(found[0][0], path, source.lines[name])
    return ()


def table_of(group, templates, path):
    template = templates.get(group.name)
    index_1 = index_of(group, "index_1", template, path)
    index_2 = index_of(group, "index_2", template, path)
    line = group.lines.get("values", group.line)
    if "values" not in group.complex or len(group.complex["values"]) != 1:
        raise LibertyError(f"{path}:{group.line}: table {group.kind} needs exactly one values attribute")
    rows = tuple(numbers(row, path, line) for row in group.complex["values"][0])
    if index_2 and not index_1:
        raise LibertyError(f"{path}:{group.line}: table {group.kind} has index_2 but no index_1")
    if index_2:
        shape = (len(index_1), len(index_2))
    elif index_1:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        sizes = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{path}:{line}: the values of table {group.kind} form rows of ({sizes}), but its "
                           f"indexes need {shape[0]} x {shape[1]}")
    return Table(group.kind, group.name, index_1, index_2, rows, group.line)


def table_groups(group, templates, path):
    return {child.kind: table_of(child, templates, path) for child in group.groups if "values" in child.complex}


def timing_of(group, templates, path):
    return Timing(group.attributes.get("related_pin", ""), dict(group.attributes),
                  table_groups(group, templates, path), group.line)


def pins_of(cell, templates, path):
    found = {}
    groups = cell.all("pin") + [pin for bus in cell.groups if bus.kind in ("bus", "bundle") for pin in bus.all("pin")]
    for group in groups:
        timing = [timing_of(child, templates, path) for child in group.all("timing")]
        power = [timing_of(child, templates, path) for child in group.all("internal_power")]
        for name in group.names:
            found[name] = Pin(name, dict(group.attributes), timing, power, group.line, path)
    return found


def read(path):
    """The library of a Liberty file, with every cell, pin, timing group and table."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    top = parse(text, path)
    templates = {group.name: group for group in top.groups if group.kind.endswith("_template")}
    cells = {}
    for group in top.all("cell"):
        cells[group.name] = Cell(group.name, dict(group.attributes), pins_of(group, templates, path),
                                 {pg.name: dict(pg.attributes) for pg in group.all("pg_pin")}, group.line)
    return Library(top.name, str(path), dict(top.attributes), templates, cells, top)
