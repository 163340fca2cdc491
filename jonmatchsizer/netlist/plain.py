# ------------------------------------------------------------------------------
# netlist/plain.py
# Device parameters written as plain numbers
# ------------------------------------------------------------------------------

import ast
import re

# Hdl21 quotes every instance parameter, and the SKY130 defaults are
# expressions of w and nf. A quoted value keeps ngspice from picking the size
# bin while it reads the deck, so every instance expands all 48 bins of the
# device and start-up grows by about 23 ms a transistor. The values are
# evaluated here, so every instance line carries numbers only.

_QUOTED = re.compile(r"(\w+)='([^']*)'")
_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
              ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


class PlainError(ValueError):
    pass


def _value(node, names):
    if isinstance(node, ast.Expression):
        return _value(node.body, names)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise PlainError(f"unknown name {node.id}")
        return names[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_value(node.left, names), _value(node.right, names))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
        return -_value(node.operand, names)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) \
            and node.func.id == "int" and len(node.args) == 1 and not node.keywords:
        return float(int(_value(node.args[0], names)))
    raise PlainError(f"unsupported expression {ast.dump(node)[:60]}")


def evaluate(text, names):
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise PlainError(f"cannot read '{text}'") from None
    return _value(tree, names)


def _number(value):
    return f"{value:.6g}"


def instance(statement):
    """One instance's parameter text with every quoted value evaluated."""
    pairs = _QUOTED.findall(statement)
    names = {}
    # plain values first, so the expressions can use them
    for key, text in pairs:
        try:
            names[key] = float(text)
        except ValueError:
            continue
    values = {}
    for key, text in pairs:
        try:
            values[key] = evaluate(text, names)
        except (PlainError, ZeroDivisionError) as error:
            raise PlainError(f"{key}='{text}': {error}") from None
    return _QUOTED.sub(lambda match: f"{match.group(1)}={_number(values[match.group(1)])}",
                       statement)


def rewrite(text):
    """A netlist with every quoted parameter of every line replaced by its value."""
    return "\n".join(instance(line) if _QUOTED.search(line) else line
                     for line in text.split("\n"))
