"""Liberty reader"""

import re

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))',
                   re.S)


class LibertyError(ValueError):
    """Liberty text that can't be read."""


class Group:
    """A Liberty group: its kind, its arguments, attributes and subgroups in order."""

    def __init__(self, kind, arguments):
        self.kind, self.arguments = kind, arguments
        self.attributes, self.groups = {}, []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name!r} has {len(found)} {kind} groups "
                               f"named {name!r}, not one")
        return found[0]

    def attribute(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} {self.name!r} has no {key}")
        return self.attributes[key]


def lex(text):
    position, items = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: can't read {text[position:position + 30]!r}")
        position = match.end()
        comment, quoted, _, mark, word = match.groups()
        if quoted is not None:
            items.append(("text", quoted[1:-1]))
        elif mark is not None:
            items.append(("mark", mark))
        elif word is not None:
            items.append(("text", word))
    return items


def parse(text):
    """The top group (the library) of a Liberty text."""
    items = lex(text)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            found = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"expected {mark!r}, found {found!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(items) and items[position] != ("mark", ")"):
            kind, value = items[position]
            if kind == "text":
                found.append(value)
            elif value != ",":
                raise LibertyError(f"unexpected {value!r} in an argument list")
            position += 1
        expect(")")
        return found

    def body(group):
        nonlocal position
        expect("{")
        while position < len(items) and items[position] != ("mark", "}"):
            kind, word = items[position]
            if kind != "text":
                raise LibertyError(f"unexpected {word!r} in {group.kind} {group.name!r}")
            position += 1
            if position < len(items) and items[position] == ("mark", ":"):
                position += 1
                if position >= len(items) or items[position][0] != "text":
                    raise LibertyError(f"{word} has no value")
                group.attributes[word] = items[position][1]
                position += 1
                if position < len(items) and items[position] == ("mark", ";"):
                    position += 1
                continue
            values = arguments()
            if position < len(items) and items[position] == ("mark", "{"):
                child = Group(word, values)
                body(child)
                group.groups.append(child)
            else:
                group.attributes.setdefault(word, []).append(values)
                if position < len(items) and items[position] == ("mark", ";"):
                    position += 1
        expect("}")

    if not items or items[0] != ("text", "library"):
        raise LibertyError("the text does not start with a library group")
    position = 1
    top = Group("library", arguments())
    body(top)
    if position != len(items):
        raise LibertyError("text follows the end of the library")
    return top


def floats(values, where):
    """Numbers of a quoted, comma-separated Liberty list."""
    found = []
    for text in values:
        for item in text.split(","):
            item = item.strip()
            if not item:
                continue
            try:
                found.append(float(item))
            except ValueError:
                raise LibertyError(f"{where}: {item!r} is not a number") from None
    return found


def lookup(group, where):
    """A 2-D table group as (index_1, index_2, rows)."""
    index_1 = floats(group.attribute("index_1")[0], where)
    index_2 = floats(group.attribute("index_2")[0], where)
    rows = [floats([line], where) for line in group.attribute("values")[0]]
    if len(rows) != len(index_1) or any(len(line) != len(index_2) for line in rows):
        raise LibertyError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def nearest(index, value):
    return min(range(len(index)), key=lambda position: (abs(index[position] - value), position))
