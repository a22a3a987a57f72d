"""A small Liberty reader for datasheets and reports: groups, attributes and tables."""

import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def number(self, key):
        if key not in self.attributes:
            raise LibertyError(f"{self.kind} ({self.name}) has no attribute {key}")
        try:
            return float(self.attributes[key])
        except ValueError:
            raise LibertyError(f"{self.kind} ({self.name}): {key} is not a number: {self.attributes[key]!r}") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text, source):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        comment, quoted, punctuation, continuation, word = match.groups()
        if comment or continuation:
            continue
        if quoted is not None:
            yield ("string", quoted[1:-1].replace("\\\n", ""))
        elif punctuation is not None:
            yield ("punct", punctuation)
        elif word is not None:
            yield ("word", word)


def _parse(tokens, source):
    root = Group("file", source)
    stack = [root]
    pending = []
    for kind, value in tokens:
        if kind == "punct" and value == "}":
            if pending:
                raise LibertyError(f"{source}: statement not ended before '}}': {' '.join(pending)}")
            if len(stack) == 1:
                raise LibertyError(f"{source}: '}}' without a group")
            stack.pop()
            continue
        if kind == "punct" and value == ";":
            if pending:
                _statement(stack[-1], pending, source)
            pending = []
            continue
        if kind == "punct" and value == "{":
            group = _group_head(pending, source)
            stack[-1].groups.append(group)
            stack.append(group)
            pending = []
            continue
        pending.append(value if kind != "string" else ("string", value))
    if len(stack) != 1:
        raise LibertyError(f"{source}: file ends inside {stack[-1].kind} ({stack[-1].name})")
    if pending:
        raise LibertyError(f"{source}: file ends inside a statement: {pending}")
    return root


def _text(item):
    return item[1] if isinstance(item, tuple) else item


def _group_head(items, source):
    if len(items) < 3 or items[1] != "(" or items[-1] != ")":
        raise LibertyError(f"{source}: malformed group head {[_text(i) for i in items]}")
    name = ",".join(_text(i) for i in items[2:-1] if i != ",")
    return Group(_text(items[0]), name)


def _statement(group, items, source):
    key = _text(items[0])
    if len(items) >= 3 and items[1] == ":":
        group.attributes[key] = " ".join(_text(i) for i in items[2:])
        return
    if len(items) >= 3 and items[1] == "(" and items[-1] == ")":
        group.complex.setdefault(key, []).append([_text(i) for i in items[2:-1] if i != ","])
        return
    raise LibertyError(f"{source}: cannot read statement {[_text(i) for i in items]}")


def read(path, cells=None):
    """The library group of a Liberty file. With cells, other cells are skipped before parsing."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    text = path.read_text(errors="strict")
    if cells is not None:
        text = _only_cells(text, set(cells), path)
    root = _parse(_tokens(text, str(path)), str(path))
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: expected one library group, found {len(libraries)}")
    library = libraries[0]
    if cells is not None:
        missing = sorted(set(cells) - {cell.name for cell in library.all("cell")})
        if missing:
            raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return library


def _only_cells(text, keep, path):
    # The kit's files run to megabytes: cut out cells we don't read before tokenising.
    pieces = []
    position = 0
    for match in re.finditer(r'\n\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text):
        if match.start() < position:
            continue
        end = _close(text, match.end(), path)
        pieces.append(text[position:match.start()])
        if match.group(1) in keep:
            pieces.append(text[match.start():end])
        position = end
    pieces.append(text[position:])
    return "".join(pieces)


def _close(text, start, path):
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise LibertyError(f"{path}: a cell group is never closed")


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list

    def at(self, first, second):
        """Bilinear interpolation inside the grid; outside it is an error, not an extrapolation."""
        row = _bracket(self.index_1, first, "index_1")
        column = _bracket(self.index_2, second, "index_2")
        (i0, i1, t), (j0, j1, u) = row, column
        corners = self.values
        low = corners[i0][j0] + (corners[i0][j1] - corners[i0][j0]) * u
        high = corners[i1][j0] + (corners[i1][j1] - corners[i1][j0]) * u
        return low + (high - low) * t


def _bracket(index, value, name):
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value} lies outside {name} ({index[0]} to {index[-1]})")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect_right(index, value), 1), len(index) - 1)
    lower = upper - 1
    span = index[upper] - index[lower]
    return lower, upper, (value - index[lower]) / span


def _numbers(entry, what):
    try:
        return [float(item) for item in ",".join(entry).replace(" ", ",").split(",") if item.strip()]
    except ValueError:
        raise LibertyError(f"{what}: not a list of numbers: {entry}") from None


def table(group):
    """A one- or two-dimensional table group as a Table."""
    what = f"{group.kind} ({group.name})"
    if "values" not in group.complex:
        raise LibertyError(f"{what} has no values")
    first = _numbers(group.complex["index_1"][0], what) if "index_1" in group.complex else [0.0]
    second = _numbers(group.complex["index_2"][0], what) if "index_2" in group.complex else [0.0]
    for index in (first, second):
        if any(b <= a for a, b in zip(index, index[1:])):
            raise LibertyError(f"{what}: index is not increasing: {index}")
    rows = [_numbers([row], what) for row in group.complex["values"][0]]
    if "index_2" not in group.complex and len(rows) == 1 and len(first) > 1:
        rows = [[value] for value in rows[0]]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{what}: values are not {len(first)} by {len(second)}")
    return Table(first, second, rows)
