"""Liberty function expressions."""

import re

# ! and ' invert, then ^, then & * or a space, then | +
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][\w\[\]]*)|(?P<const>[01])\b|(?P<op>[!'^&*|+()]))")


class ExpressionError(ValueError):
    pass


def tokens(text):
    found, at = [], 0
    text = text.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise ExpressionError(f"can't read {text!r} at {text[at:].strip()!r}")
        found.append((match.lastgroup, match[match.lastgroup]))
        at = match.end()
    return found


class _Parser:
    def __init__(self, text):
        self.text, self.tokens, self.at = text, tokens(text), 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self, value=None):
        kind, word = self.peek()
        if kind is None or value is not None and word != value:
            raise ExpressionError(f"{self.text!r}: expected {value or 'more'} at token {self.at + 1}")
        self.at += 1
        return kind, word

    def whole(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.either()
        if self.at != len(self.tokens):
            raise ExpressionError(f"{self.text!r}: unexpected {self.peek()[1]!r}")
        return tree

    def either(self):
        tree = self.both()
        while self.peek()[1] in ("|", "+"):
            self.take()
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            kind, word = self.peek()
            if word in ("&", "*"):
                self.take()
            elif not (kind in ("name", "const") or word in ("(", "!")):
                return tree
            tree = ("and", tree, self.differ())

    def differ(self):
        tree = self.unary()
        while self.peek()[1] == "^":
            self.take()
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        kind, word = self.take()
        if word == "!":
            tree = ("not", self.unary())
        elif word == "(":
            tree = self.either()
            self.take(")")
        elif kind == "name":
            tree = ("pin", word)
        elif kind == "const":
            tree = ("const", int(word))
        else:
            raise ExpressionError(f"{self.text!r}: unexpected {word!r}")
        while self.peek()[1] == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return _Parser(text).whole()


def pins(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins(branch) for branch in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in levels:
            raise ExpressionError(f"no level for pin {tree[1]}")
        return int(bool(levels[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
