# Liberty reader

import bisect
import re
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\(?:\r\n|.))*")
  | (?P<open_string>")
  | (?P<symbol>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/\[]|/(?!\*)|\[[^\]\s"]*\])+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\\r?\n")
NUMBER = re.compile(r"\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\s*")

# Groups that may only sit inside the given kinds, so a missing '}' is caught near its place
PARENTS = {
    "library": {""},
    "cell": {"library"},
    "pin": {"cell", "bus", "bundle", "test_cell"},
    "timing": {"pin", "bus", "bundle"},
    "internal_power": {"pin", "bus", "bundle"},
    "leakage_power": {"cell"},
}

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


class LibertyError(Exception):
    """A fault in a Liberty file, named by file and, where known, line."""

    def __init__(self, source, line, text):
        self.source, self.line, self.text = source, line, text
        super().__init__(f"{source}:{line}: {text}" if line else f"{source}: {text}")


class ExpressionError(ValueError):
    pass


class Group:
    """A Liberty group such as `cell (NAME) { ... }`, with `kind` "cell" and `arguments` ["NAME"]."""

    def __init__(self, kind, arguments, source, line, parent=None):
        self.kind = kind
        self.arguments = arguments
        self.source = source
        self.line = line
        self.parent = parent
        self.attributes = {}
        self.attribute_lines = {}
        self.complex = []
        self.groups = []

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.arguments)}) at {self.source}:{self.line})"

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def get(self, name, default=None):
        return self.attributes.get(name, default)

    def values(self, name):
        """The arguments of the first complex attribute `name (...)`, or None."""
        for found, arguments, _ in self.complex:
            if found == name:
                return arguments
        return None

    def where(self, name):
        """The line of a simple or first complex attribute, or else of the group."""
        if name in self.attribute_lines:
            return self.attribute_lines[name]
        for found, _, line in self.complex:
            if found == name:
                return line
        return self.line

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def subgroup(self, kind, name=None):
        found = self.subgroups(kind, name)
        return found[0] if found else None

    def library(self):
        group = self
        while group.parent is not None and group.kind != "library":
            group = group.parent
        return group


def tokenize(text, source, line_of):
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind in ("space", "comment", "continuation"):
            continue
        start = match.start()
        if kind == "open_comment":
            raise LibertyError(source, line_of(start), "unterminated comment")
        if kind == "open_string":
            raise LibertyError(source, line_of(start), "unterminated string")
        if kind == "other":
            raise LibertyError(source, line_of(start), f"unexpected character {match.group()!r}")
        if kind == "string":
            tokens.append(("value", CONTINUATION.sub("", match.group()[1:-1]), start))
        elif kind == "word":
            tokens.append(("value", match.group(), start))
        else:
            tokens.append((match.group(), match.group(), start))
    return tokens


def parse(text, source="<text>"):
    """Read Liberty text into its library group."""
    newlines = [match.start() for match in re.finditer("\n", text)]

    def line_of(offset):
        return bisect.bisect_right(newlines, offset) + 1

    def fail(offset, message):
        raise LibertyError(source, line_of(offset), message)

    tokens = tokenize(text, source, line_of)
    end = len(text)

    def token(index):
        return tokens[index] if index < len(tokens) else ("end", "end of file", end)

    root = Group("", [], source, 0)
    stack = [root]
    index = 0
    while index < len(tokens):
        kind, name, offset = tokens[index]
        group = stack[-1]

        # Close a group
        if kind == "}":
            if len(stack) == 1:
                fail(offset, "unbalanced braces: '}' closes no group")
            stack.pop()
            index += 1
            continue
        if kind != "value":
            fail(offset, f"expected an attribute or group name, found {name!r}")
        name_offset = offset
        kind, text_value, offset = token(index + 1)

        # Read a simple attribute
        if kind == ":":
            kind, value, value_offset = token(index + 2)
            if kind != "value":
                fail(value_offset, f"attribute {name} has no value")
            if token(index + 3)[0] != ";":
                fail(value_offset, f"missing ';' after attribute {name}")
            if group.kind == "":
                fail(name_offset, f"attribute {name} outside the library group")
            if name in group.attributes:
                fail(value_offset, f"attribute {name} is given twice in {group.kind} ({group.name})")
            group.attributes[name] = value
            group.attribute_lines[name] = line_of(name_offset)
            index += 4
            continue
        if kind != "(":
            fail(offset, f"expected ':' or '(' after {name}, found {text_value!r}")

        # Read the arguments in parentheses
        arguments = []
        index += 2
        if token(index)[0] != ")":
            while True:
                kind, value, offset = token(index)
                if kind != "value":
                    fail(offset, f"expected a value in the arguments of {name}, found {value!r}")
                arguments.append(value)
                kind, value, offset = token(index + 1)
                index += 2
                if kind == ")":
                    break
                if kind != ",":
                    fail(offset, f"expected ',' or ')' in the arguments of {name}, found {value!r}")
        else:
            index += 1
        close_offset = token(index - 1)[2]

        # Open a group or end a complex attribute
        kind, value, offset = token(index)
        if kind == "{":
            parents = PARENTS.get(name)
            if group.kind == "" and name != "library":
                fail(offset, f"unbalanced braces: {name} group outside the library group")
            if group.kind == "" and group.groups:
                fail(offset, "a second library group, where a file holds one")
            if parents is not None and group.kind not in parents:
                fail(offset, f"unbalanced braces: {name} group inside {group.kind} ({group.name}), "
                             f"which was opened at line {group.line} and never closed")
            child = Group(name, arguments, source, line_of(offset), group)
            group.groups.append(child)
            stack.append(child)
        elif kind == ";":
            if group.kind == "":
                fail(name_offset, f"{name} (...) outside the library group")
            group.complex.append((name, arguments, line_of(name_offset)))
        else:
            fail(close_offset, f"missing ';' after {name} (...)")
        index += 1

    # Check the file holds exactly one closed library
    if len(stack) > 1:
        group = stack[-1]
        raise LibertyError(source, group.line,
                           f"unbalanced braces: {group.kind} ({group.name}) is never closed")
    if not root.groups:
        raise LibertyError(source, None, "no library group")
    library = root.groups[0]
    library.parent = None
    return library


def read(path):
    """Read a Liberty file into its library group."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(path, None, "Liberty file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(path, None, f"cannot be read ({error})") from None
    return parse(text, path)


def cells(library):
    return library.subgroups("cell")


def cell(library, name):
    found = library.subgroup("cell", name)
    if found is None:
        raise LibertyError(library.source, None, f"cell {name} not found")
    return found


def pins(cell_group):
    return cell_group.subgroups("pin")


def timing_groups(pin):
    return pin.subgroups("timing")


def numbers(group, name, text, line):
    items = text.split(",")
    for item in items:
        if not NUMBER.fullmatch(item):
            raise LibertyError(group.source, line, f"not a number in {name} of {group.kind}: {item.strip()!r}")
    return [float(item) for item in items]


def template_index(group, name):
    library = group.library()
    for template in library.groups:
        if template.kind.endswith("_template") and template.name == group.name:
            text = template.values(name)
            if text is not None:
                return numbers(template, name, text[0], template.where(name))
    return []


def table(group):
    """Return (index_1, index_2, rows) of a table group, each row being the values at one index_1 point.

    A table with one index gives a single row, and a scalar table gives [[value]]. An index missing from
    the group is taken from its template.
    """
    indices = []
    for name in ("index_1", "index_2"):
        text = group.values(name)
        if text is None:
            indices.append(template_index(group, name))
        elif len(text) != 1:
            raise LibertyError(group.source, group.where(name), f"{name} of {group.kind} must be one string")
        else:
            indices.append(numbers(group, name, text[0], group.where(name)))
    index_1, index_2 = indices

    # Read the rows
    texts = group.values("values")
    line = group.where("values")
    if not texts:
        raise LibertyError(group.source, group.line, f"{group.kind} has no values")
    rows = [numbers(group, "values", text, line) for text in texts]

    # Check the shape against the indices
    if index_2:
        shape = (len(index_1), len(index_2))
    elif index_1:
        shape = (1, len(index_1))
    else:
        shape = (1, 1)
    if len(rows) != shape[0]:
        raise LibertyError(group.source, line,
                           f"values of {group.kind} have {len(rows)} rows where its indices need {shape[0]}")
    for number, row in enumerate(rows, start=1):
        if len(row) != shape[1]:
            raise LibertyError(group.source, line, f"row {number} of the values of {group.kind} has {len(row)} "
                                                   f"entries where its indices need {shape[1]}")
    return index_1, index_2, rows


def parse_expression(text):
    """Read a Liberty Boolean expression into a tree of ("name", NAME), ("const", 0 or 1),
    ("not", NODE) and ("and" | "or" | "xor", [NODE, ...]) nodes."""
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read {text!r} at {text[position:].strip()!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    tokens.append("")
    position = 0

    def peek():
        return tokens[position]

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token in ("!", "(") or token[:1].isalnum() or token[:1] == "_"

    def chain(kind, operands):
        return operands[0] if len(operands) == 1 else (kind, operands)

    def disjunction():
        operands = [conjunction()]
        while peek() in ("+", "|"):
            take()
            operands.append(conjunction())
        return chain("or", operands)

    # Liberty takes two operands side by side as an AND
    def conjunction():
        operands = [exclusive()]
        while peek() in ("*", "&") or starts_operand(peek()):
            if peek() in ("*", "&"):
                take()
            operands.append(exclusive())
        return chain("and", operands)

    def exclusive():
        operands = [inversion()]
        while peek() == "^":
            take()
            operands.append(inversion())
        return chain("xor", operands)

    def inversion():
        if peek() == "!":
            take()
            return ("not", inversion())
        node = primary()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def primary():
        token = take()
        if token == "(":
            node = disjunction()
            if take() != ")":
                raise ExpressionError(f"unbalanced parentheses in {text!r}")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token[:1].isalpha() or token[:1] == "_":
            return ("name", token)
        raise ExpressionError(f"expected an operand in {text!r}, found {token or 'its end'!r}")

    node = disjunction()
    if peek():
        raise ExpressionError(f"unexpected {peek()!r} in {text!r}")
    return node


def expression_names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "const":
        return set()
    if node[0] == "not":
        return expression_names(node[1])
    return set().union(*(expression_names(operand) for operand in node[1]))
