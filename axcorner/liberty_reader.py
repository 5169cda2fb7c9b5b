import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


def _located(source, line, message):
    return LibertyError(f"{source}:{line}: {message}")


@dataclass
class Attribute:
    name: str
    value: object  # str for a simple attribute, tuple of str for a complex one
    line: int
    complex: bool = False


@dataclass
class Group:
    kind: str
    args: tuple
    line: int
    source: str = "<text>"
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def where(self):
        return f"{self.source}:{self.line}"

    def attribute(self, name):
        """The first simple attribute of that name, or None."""
        for attribute in self.attributes:
            if attribute.name == name and not attribute.complex:
                return attribute
        return None

    def simple(self, name, default=None):
        attribute = self.attribute(name)
        return default if attribute is None else attribute.value

    def complex(self, name):
        """Argument tuples of every complex attribute of that name, in order."""
        return [attribute.value for attribute in self.attributes if attribute.name == name and attribute.complex]

    def complex_attributes(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name and attribute.complex]

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        return found[0] if found else None


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:\[[^\]\n]*\]|[^\s(){}:;,"\\\[])+)
  | (?P<bad>.)
""", re.VERBOSE | re.DOTALL)


class _Lexer:
    """Tokens as (kind, text, line); comments and continuations are dropped, newlines kept."""

    def __init__(self, text, source, start=0, line=1):
        self.source = source
        self.line = line
        self.buffer = []
        self.matches = TOKEN.finditer(text, start)

    def _read(self):
        for found in self.matches:
            kind = found.lastgroup
            text = found.group()
            line = self.line
            self.line += text.count("\n")
            if kind in ("space", "continuation"):
                continue
            if kind == "comment":
                if "\n" in text:
                    return ("newline", "\n", line)
                continue
            if kind == "open_comment":
                raise _located(self.source, line, "comment is never closed")
            if kind == "open_string":
                raise _located(self.source, line, "string is not closed on its line")
            if kind == "bad":
                raise _located(self.source, line, f"unexpected character {text!r}")
            if kind == "string":
                text = re.sub(r"\\[ \t\r]*\n", "", text[1:-1])
            return (kind, text, line)
        return ("end", "", self.line)

    def peek(self, depth=0):
        while len(self.buffer) <= depth:
            self.buffer.append(self._read())
        return self.buffer[depth]

    def next(self):
        token = self.peek()
        self.buffer.pop(0)
        return token


def _is(token, *texts):
    return token[0] == "punct" and token[1] in texts


def _value_token(token):
    return token[0] in ("word", "string")


class _Parser:
    def __init__(self, lexer):
        self.lexer = lexer
        self.source = lexer.source

    def fail(self, line, message):
        raise _located(self.source, line, message)

    def skip_newlines(self):
        while self.lexer.peek()[0] == "newline":
            self.lexer.next()

    def statement(self, parent):
        """One attribute or group into parent."""
        kind, name, line = self.lexer.next()
        if kind != "word":
            self.fail(line, f"expected an attribute or group name, found {name or kind!r}")
        following = self.lexer.next()
        if _is(following, ":"):
            parent.attributes.append(Attribute(name, self.simple_value(name, line), line))
            return
        if not _is(following, "("):
            self.fail(line, f"{name} is followed by {following[1] or following[0]!r}, not ':' or '('")
        args = self.arguments(name, line)

        # a group may open its brace on the next line
        depth = 0
        while self.lexer.peek(depth)[0] == "newline":
            depth += 1
        if _is(self.lexer.peek(depth), "{"):
            for _ in range(depth + 1):
                self.lexer.next()
            group = Group(name, args, line, self.source)
            self.body(group, closed=True)
            parent.groups.append(group)
            return

        self.end_of_statement(name)
        parent.attributes.append(Attribute(name, args, line, complex=True))

    def simple_value(self, name, line):
        if not _value_token(self.lexer.peek()):
            self.fail(line, f"{name} has no value")
        value = self.lexer.next()[1]
        self.end_of_statement(name)
        return value

    def end_of_statement(self, name):
        """A semicolon, or a line end, or the closing brace of the group."""
        token = self.lexer.peek()
        if _is(token, ";"):
            self.lexer.next()
            return
        if token[0] in ("newline", "end") or _is(token, "}"):
            return
        self.fail(token[2], f"unexpected {token[1]!r} in {name}")

    def arguments(self, name, line):
        args = []
        words = []
        while True:
            kind, text, where = self.lexer.next()
            if kind == "newline":
                continue
            if kind in ("word", "string"):
                words.append(text)
                continue
            if kind == "punct" and text in ",)":
                if words:
                    args.append(" ".join(words))
                elif text == "," or args:
                    self.fail(where, f"empty argument in {name}")
                words = []
                if text == ")":
                    return tuple(args)
                continue
            if kind == "end":
                self.fail(line, f"{name}( is never closed")
            self.fail(where, f"unexpected {text!r} in the arguments of {name}")

    def body(self, group, closed):
        """Statements up to the group's closing brace, or to the end of the text when not closed."""
        while True:
            self.skip_newlines()
            token = self.lexer.peek()
            if _is(token, "}"):
                if not closed:
                    self.fail(token[2], "'}' closes no group")
                self.lexer.next()
                if _is(self.lexer.peek(), ";"):
                    self.lexer.next()
                return
            if token[0] == "end":
                if closed:
                    self.fail(group.line, f"group {group.kind} ({group.name}) is never closed")
                return
            self.statement(group)


def read_groups(text, source="<text>"):
    """Every top-level group of a Liberty text; braces must balance."""
    parser = _Parser(_Lexer(text, source))
    top = Group("", (), 1, source)
    parser.body(top, closed=False)
    if top.attributes:
        first = top.attributes[0]
        raise _located(source, first.line, f"attribute {first.name} outside any group")
    return top.groups


CELL_LINE = re.compile(r"^\s*cell\s*\(")


def library_header(path):
    """The library group as far as the first cell; the cells themselves are not read."""
    path = Path(path)
    source = str(path)
    lines = []
    cut = False
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            if CELL_LINE.match(line):
                cut = True
                break
            lines.append(line)
    parser = _Parser(_Lexer("".join(lines), source))

    # library ( name ) {
    parser.skip_newlines()
    kind, name, line = parser.lexer.next()
    if kind != "word" or name != "library":
        raise _located(source, line, f"expected the library group, found {name or kind!r}")
    if not _is(parser.lexer.next(), "("):
        raise _located(source, line, "library has no name")
    library = Group("library", parser.arguments("library", line), line, source)
    parser.skip_newlines()
    if not _is(parser.lexer.next(), "{"):
        raise _located(source, line, "library group has no '{'")

    # a header cut at the first cell ends inside the library group
    parser.body(library, closed=not cut)
    parser.skip_newlines()
    rest = parser.lexer.peek()
    if rest[0] != "end":
        raise _located(source, rest[2], f"{rest[1]!r} after the library group")
    return library


def cell_pattern(cell):
    return re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)', re.MULTILINE)


def cell_group(text, path, cell):
    found = list(cell_pattern(cell).finditer(text))
    if not found:
        raise LibertyError(f"{path}: no cell {cell}")
    line = text.count("\n", 0, found[0].start()) + 1
    if len(found) > 1:
        raise LibertyError(f"{path}:{line}: cell {cell} is defined {len(found)} times")
    parser = _Parser(_Lexer(text, str(path), found[0].start(), line))
    holder = Group("", (), line, str(path))
    parser.statement(holder)
    if not holder.groups:
        raise LibertyError(f"{path}:{line}: cell {cell} has no group")
    group = holder.groups[0]

    # a brace missing inside the cell makes it swallow the next cell or the library's end
    parser.skip_newlines()
    swallowed = [inner for inner in _walk(group) if inner.kind in ("cell", "library")]
    if swallowed or parser.lexer.peek()[0] == "end":
        raise _located(str(path), line, f"braces of cell {cell} do not balance")
    return group


def _walk(group):
    for inner in group.groups:
        yield inner
        yield from _walk(inner)
