import re


def evaluate(expression, values):
    """Value of a Liberty function string for {pin: 0 or 1}."""
    # parsed rather than handed to eval, since Python ranks these operators unlike Liberty
    tokens = re.findall(r"\w+|\S", expression)
    position = 0

    def take(wanted=None):
        nonlocal position
        token = tokens[position] if position < len(tokens) else None
        if wanted is not None and token != wanted:
            raise ValueError(f"function {expression!r}: {token or 'end'} where {wanted} was expected")
        position += 1
        return token

    def operand():
        token = take()
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in values:
            return int(bool(values[token]))
        raise ValueError(f"function {expression!r}: unexpected {token or 'end'}")

    def chain(operator, inner, combine):
        value = inner()
        while position < len(tokens) and tokens[position] == operator:
            take()
            value = combine(value, inner())
        return value

    def exclusive():
        return chain("^", operand, lambda a, b: a ^ b)

    def both():
        return chain("&", exclusive, lambda a, b: a & b)

    def either():
        return chain("|", both, lambda a, b: a | b)

    value = either()
    if position != len(tokens):
        raise ValueError(f"function {expression!r}: unexpected {tokens[position]}")
    return value
