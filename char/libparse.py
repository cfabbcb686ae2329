# ----------------------------------------------------------------------------
# libparse.py  Liberty reader and table lookup
# ----------------------------------------------------------------------------

import re
from bisect import bisect_right
from pathlib import Path


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.args and group.args[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.args}: {len(found)} {kind} groups named {name}")
        return found[0]


TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|^*\[\]\']+|[(){}:;,]')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("\\\n", " ")
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise LibertyError(f"unparsed text {gap.strip()[:40]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise LibertyError(f"unparsed text {text[position:].strip()[:40]!r}")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    stream = list(tokens(text))
    index = 0

    def expect(token):
        nonlocal index
        if index >= len(stream) or stream[index] != token:
            found = stream[index] if index < len(stream) else "end of file"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        index += 1

    def statement(parent):
        nonlocal index
        name = stream[index]
        index += 1
        if index >= len(stream):
            raise LibertyError(f"file ends after {name!r}")
        if stream[index] == ":":
            index += 1
            parts = []
            while index < len(stream) and stream[index] != ";":
                parts.append(unquote(stream[index]))
                index += 1
            expect(";")
            parent.attributes[name] = " ".join(parts)
            return
        expect("(")
        args = []
        while index < len(stream) and stream[index] != ")":
            if stream[index] != ",":
                args.append(unquote(stream[index]))
            index += 1
        expect(")")
        if index < len(stream) and stream[index] == "{":
            index += 1
            group = Group(name, args)
            while index < len(stream) and stream[index] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if index < len(stream) and stream[index] == ";":
                index += 1
            parent.complex.setdefault(name, []).append(args)

    root = Group("root", [])
    while index < len(stream):
        statement(root)
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups")
    return libraries[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} not found")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


# --- tables ------------------------------------------------------------------

def numbers(text):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text[:40]!r}") from None


class Table:
    def __init__(self, group, templates=None):
        self.kind = group.kind
        index_1 = group.complex.get("index_1")
        index_2 = group.complex.get("index_2")
        template = (templates or {}).get(group.args[0] if group.args else None)
        if index_1 is None and template is not None:
            index_1 = template.complex.get("index_1")
            index_2 = template.complex.get("index_2")
        if index_1 is None or "values" not in group.complex:
            raise LibertyError(f"{group.kind} table without index or values")
        self.index_1 = numbers(" ".join(index_1[0]))
        self.index_2 = numbers(" ".join(index_2[0])) if index_2 else [0.0]
        rows = [numbers(row) for row in group.complex["values"][0]]
        # a one-dimensional table is a single row along index_1
        if not index_2 and len(rows) == 1 and len(rows[0]) == len(self.index_1):
            rows = [[value] for value in rows[0]]
        if len(rows) != len(self.index_1) or any(len(row) != len(self.index_2) for row in rows):
            raise LibertyError(f"{group.kind} table is {len(rows)} rows, not {len(self.index_1)} "
                               f"by {len(self.index_2)}")
        for index in (self.index_1, self.index_2):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"{group.kind} index is not increasing")
        self.values = rows

    def lookup(self, first, second=0.0):
        """Bilinear interpolation, extrapolated linearly past the end points."""
        def bracket(index, value):
            if len(index) == 1:
                return 0, 0, 0.0
            position = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
            low, high = index[position], index[position + 1]
            return position, position + 1, (value - low) / (high - low)

        i0, i1, u = bracket(self.index_1, first)
        j0, j1, v = bracket(self.index_2, second)
        rows = self.values
        near = rows[i0][j0] + (rows[i0][j1] - rows[i0][j0]) * v
        far = rows[i1][j0] + (rows[i1][j1] - rows[i1][j0]) * v
        return near + (far - near) * u


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.find(kind):
            found[group.args[0]] = group
    return found


def timing_table(library, cell, pin, related, kind, timing_type=None, when=None):
    """The one table of a kind from related to pin, of the given timing_type and when if named."""
    tables = templates(library)
    cell_group = library.one("cell", cell)
    pin_group = cell_group.one("pin", pin)
    found = []
    for timing in pin_group.find("timing"):
        if timing.attributes.get("related_pin") != related:
            continue
        if timing_type is not None and timing.attributes.get("timing_type", "combinational") != timing_type:
            continue
        if when is not None and timing.attributes.get("when") != when:
            continue
        found += timing.find(kind)
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} {kind} tables from {related} to {pin}"
                           + (f" of type {timing_type}" if timing_type else "")
                           + (f" when {when}" if when else ""))
    return Table(found[0], tables)
