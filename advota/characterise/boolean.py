# Liberty boolean functions

import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*|[01](?![0-9]))|([!&*|+^()'])|(\S))")


class FunctionError(Exception):
    pass


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        if match.group(3):
            raise FunctionError(f"cannot read {match.group(3)!r} in function {text!r}")
        found.append(match.group(1) or match.group(2))
    return found


class Parser:
    """Recursive descent over | + (lowest), ^, & * and juxtaposition, then ! and postfix '."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None or (expected and item != expected):
            raise FunctionError(f"function {self.text!r} ends early or lacks {expected!r}")
        self.position += 1
        return item

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"unexpected {self.peek()!r} in function {self.text!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*") or (self.peek() not in (None, "|", "+", "^", ")", "'") ):
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.unary())
        return tree

    def unary(self):
        if self.peek() == "!":
            self.take()
            tree = ("not", self.unary())
        elif self.peek() == "(":
            self.take()
            tree = self.either()
            self.take(")")
        else:
            item = self.take()
            if item in ("0", "1"):
                tree = ("constant", item == "1")
            elif not re.match(r"[A-Za-z_]", item):
                raise FunctionError(f"unexpected {item!r} in function {self.text!r}")
            else:
                tree = ("pin", item)
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    kind = tree[0]
    if kind == "constant":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def condition(values):
    """A Liberty when string for a state, in the given pin order: "!B&C"."""
    return "&".join(name if value else "!" + name for name, value in values.items())


def states(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))
