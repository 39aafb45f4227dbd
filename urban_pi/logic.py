import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


# LIBERTY FUNCTION PARSER

def _tokens(text):
    tokens = []
    position = 0
    text = text.strip().strip('"')
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant == "1"))
        elif symbol and not symbol.isspace():
            if symbol not in "!'*&+|^()":
                raise FunctionError(f"unknown symbol {symbol!r} in function {text!r}")
            tokens.append(("symbol", symbol))
    return tokens


def parse(text):
    """Return (inputs, evaluate) for a Liberty function string."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        terms = [exclusive()]
        while peek() in (("symbol", "+"), ("symbol", "|")):
            take()
            terms.append(exclusive())
        return lambda values: any(term(values) for term in terms)

    def exclusive():
        terms = [both()]
        while peek() == ("symbol", "^"):
            take()
            terms.append(both())
        return lambda values: sum(bool(term(values)) for term in terms) % 2 == 1

    def both():
        terms = [unary()]
        while True:
            kind, value = peek()
            if (kind, value) in (("symbol", "*"), ("symbol", "&")):
                take()
            elif not (kind in ("name", "constant") or (kind, value) in (("symbol", "!"), ("symbol", "("))):
                break
            terms.append(unary())
        return lambda values: all(term(values) for term in terms)

    def unary():
        if peek() == ("symbol", "!"):
            take()
            inner = unary()
            return lambda values: not inner(values)
        term = primary()
        while peek() == ("symbol", "'"):
            take()
            term = (lambda inner: lambda values: not inner(values))(term)
        return term

    def primary():
        kind, value = peek()
        if kind is not None:
            take()
        if kind == "name":
            return lambda values: values[value]
        if kind == "constant":
            return lambda values: value
        if (kind, value) == ("symbol", "("):
            inner = either()
            if peek() != ("symbol", ")"):
                raise FunctionError(f"unbalanced parenthesis in function {text!r}")
            take()
            return inner
        raise FunctionError(f"function {text!r} ends early or has a stray {value!r}")

    evaluate = either()
    if position != len(tokens):
        raise FunctionError(f"function {text!r} has trailing {tokens[position][1]!r}")
    inputs = sorted({value for kind, value in tokens if kind == "name"})
    return inputs, evaluate


# SIDE STATES

def side_states(function, pin, pins):
    """Every state of the other pins that makes the output follow pin, with its sense."""
    names, evaluate = parse(function)
    if pin not in pins:
        raise FunctionError(f"pin {pin} is not an input of the cell")
    if unknown := set(names) - set(pins):
        raise FunctionError(f"function {function!r} names {', '.join(sorted(unknown))}, which are not input pins")
    others = [other for other in pins if other != pin]
    states = []
    for bits in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, bits))
        low = bool(evaluate({**values, pin: False}))
        high = bool(evaluate({**values, pin: True}))
        if low != high:
            sense = "positive_unate" if high else "negative_unate"
            states.append((tuple((other, int(bit)) for other, bit in zip(others, bits)), sense))
    return states


def output_edge(sense, input_edge):
    if sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def when(state):
    return " & ".join(pin if value else f"!{pin}" for pin, value in state)
