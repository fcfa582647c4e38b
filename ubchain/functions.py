import re

from ubchain import UbchainError

# Liberty function of each output, in library order
FUNCTIONS = {
    "INV_1": {"Y": "!A"},
    "CARRYN_1": {"CON": "!((A&B)|(A&CI)|(B&CI))"},
    "INCB_1": {"S": "A^CI", "CO": "A&CI"},
    "PRIOB_1": {"GRANT": "REQ&EN_IN", "EN_OUT": "EN_IN&!REQ"},
    "GPC_1": {"G": "GH|(PH&GL)", "P": "PH&PL"},
    "CARRYN_2": {"CON": "!((A&B)|(A&CI)|(B&CI))"},
    "INV_4": {"Y": "!A"},
    "TIEHL": {"HI": "1", "LO": "0"},
    "BUF_2": {"X": "A"},
}

# cells with supply ports only
NO_LOGIC = ["TAP", "FILL_1"]

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|(.))")


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|^()":
            raise UbchainError(f"function {text!r}: {symbol!r} is not a Liberty operator here")
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("symbol", symbol))
    return found


class Expression:
    """A Liberty function: ! before ^ before & before |, as the Liberty reference orders them."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.tokens):
            raise UbchainError(f"function {text!r}: unexpected {self.tokens[self.at][1]!r}")

    def peek(self, symbol):
        return self.at < len(self.tokens) and self.tokens[self.at] == ("symbol", symbol)

    def binary(self, symbol, operator, lower):
        tree = lower()
        while self.peek(symbol):
            self.at += 1
            tree = (operator, tree, lower())
        return tree

    def either(self):
        return self.binary("|", "or", self.both)

    def both(self):
        return self.binary("&", "and", self.exclusive)

    def exclusive(self):
        return self.binary("^", "xor", self.unary)

    def unary(self):
        if self.peek("!"):
            self.at += 1
            return ("not", self.unary())
        if self.peek("("):
            self.at += 1
            tree = self.either()
            if not self.peek(")"):
                raise UbchainError(f"function {self.text!r}: a bracket is not closed")
            self.at += 1
            return tree
        if self.at == len(self.tokens):
            raise UbchainError(f"function {self.text!r} ends early")
        kind, value = self.tokens[self.at]
        if kind == "symbol":
            raise UbchainError(f"function {self.text!r}: unexpected {value!r}")
        self.at += 1
        return (kind, value)

    def names(self):
        found = []

        def walk(tree):
            if tree[0] == "name":
                found.append(tree[1])
            elif tree[0] != "constant":
                for part in tree[1:]:
                    walk(part)

        walk(self.tree)
        return list(dict.fromkeys(found))

    def value(self, levels):
        def walk(tree):
            kind = tree[0]
            if kind == "name":
                return levels[tree[1]]
            if kind == "constant":
                return tree[1]
            if kind == "not":
                return 1 - walk(tree[1])
            left, right = walk(tree[1]), walk(tree[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]

        return walk(self.tree)

    def verilog(self):
        def walk(tree, top=False):
            kind = tree[0]
            if kind == "name":
                return tree[1]
            if kind == "constant":
                return f"1'b{tree[1]}"
            if kind == "not":
                return f"~{walk(tree[1])}"
            text = f" {'&|^'[('and', 'or', 'xor').index(kind)]} ".join([walk(tree[1]), walk(tree[2])])
            return text if top else f"({text})"

        return walk(self.tree, top=True)


def function(cell, output):
    return Expression(FUNCTIONS[cell][output])
