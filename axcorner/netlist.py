import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-zA-Z]*$", re.I)


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix, or None."""
    found = NUMBER.match(text.strip())
    if not found:
        return None
    value = float(found[1])
    if found[2]:
        value *= SUFFIXES[found[2].lower()]
    return value


@dataclass
class Element:
    name: str
    nodes: list
    value: float = None      # R in ohm, C in farad
    model: str = None        # X lines: the device or subcircuit
    params: dict = field(default_factory=dict)
    line: str = ""           # the element as written, continuation lines joined
    where: str = ""          # file:line of its first line

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    comments: list = field(default_factory=list)

    def devices(self):
        return [element for element in self.elements if element.kind in "XM"]

    def of_kind(self, kind):
        return [element for element in self.elements if element.kind == kind]


def _lines(text, source):
    """Logical lines with their first line number; '+' lines are joined."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number_}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number_, line])
    return joined


def _element(words, line, where):
    name = words[0]
    kind = name[0].upper()
    if kind in "RC":
        if len(words) < 4:
            raise NetlistError(f"{where}: {name} has no value: {line.strip()}")
        value = number(words[3])
        if value is None:
            raise NetlistError(f"{where}: {name} has a value that is not a number: {line.strip()}")
        if value < 0:
            raise NetlistError(f"{where}: {name} has a negative value: {line.strip()}")
        if kind == "R" and value == 0:
            raise NetlistError(f"{where}: {name} is a zero resistor: {line.strip()}")
        return Element(name, words[1:3], value=value, line=line, where=where)
    if kind in "XM":
        params = {}
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, _, text = word.partition("=")
                params[key.lower()] = text
            else:
                plain.append(word)
        if len(plain) < 2:
            raise NetlistError(f"{where}: {name} has no model: {line.strip()}")
        return Element(name, plain[:-1], model=plain[-1], params=params, line=line, where=where)
    raise NetlistError(f"{where}: unknown element {name}: {line.strip()}")


def parse(text, source="<text>"):
    """Every subcircuit in the text, by name (lower case)."""
    found = {}
    current = None
    comments = []
    for number_, line in _lines(text, source):
        where = f"{source}:{number_}"
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            comments.append(stripped)
            continue
        words = stripped.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = Subckt(words[1], [word for word in words[2:] if "=" not in word], comments=comments)
            comments = []
            continue
        if head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            found[current.name.lower()] = current
            current = None
            continue
        if head.startswith("."):
            if current is not None:
                raise NetlistError(f"{where}: {words[0]} inside {current.name}")
            continue
        if current is None:
            raise NetlistError(f"{where}: element outside a subcircuit: {stripped}")
        current.elements.append(_element(words, line, where))
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def subckt(text, name=None, source="<text>"):
    """The named subcircuit of a netlist text, or its only one."""
    found = parse(text, source)
    if name is None:
        if len(found) != 1:
            raise NetlistError(f"{source}: {len(found)} subcircuits where one was expected")
        return next(iter(found.values()))
    try:
        return found[name.lower()]
    except KeyError:
        raise NetlistError(f"{source}: no subcircuit {name}") from None


def read_subckt(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    return subckt(path.read_text(), name, str(path))


def size(element, key):
    """A device's W or L in microns; the kit writes 1e+06u where Magic writes 1."""
    text = element.params.get(key)
    if text is None:
        raise NetlistError(f"{element.where}: {element.name} has no {key}")
    value = number(text)
    if value is None:
        raise NetlistError(f"{element.where}: {element.name} has {key}={text}")
    return value
