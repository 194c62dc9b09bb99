import ast
import operator
from dataclasses import dataclass, field
from pathlib import Path

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


@dataclass
class Subcircuit:
    name: str
    ports: list
    defaults: dict
    body: list = field(default_factory=list)


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    cells = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = Subcircuit(words[1].lower(), ports, defaults)
                cells[current.name] = current
            elif keyword == ".ends":
                current = None
            elif current is not None:
                current.body.append(line)
    return cells


def evaluate(expression, values):
    """An arithmetic expression over the subcircuit's parameters."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            if node.id.lower() not in values:
                raise ValueError(f"unknown parameter {node.id} in {{{expression}}}")
            return values[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"cannot evaluate {{{expression}}}")
    return walk(ast.parse(expression, mode="eval"))


def number(text, values):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        return evaluate(text[1:-1], values)
    return float(text)


def flatten(cells, cell, name, nets, parameters, lift):
    """Instance lines of cell, called name, with its ports on nets, its
    parameters set, and every instance of a cell in lift taken apart in turn.
    Inner nets and instances are named as ngspice names them in a hierarchy."""
    subcircuit = cells[cell]
    if len(nets) != len(subcircuit.ports):
        raise ValueError(f"{name}: {len(nets)} nets for the {len(subcircuit.ports)} ports of {cell}")
    values = {key.lower(): number(value, {}) for key, value in subcircuit.defaults.items()}
    values |= {key.lower(): value for key, value in parameters.items()}
    outer = {port.lower(): net for port, net in zip(subcircuit.ports, nets)}

    def net(node):
        node = node.lower()
        return "0" if node == "0" else outer.get(node, f"{name}.{node}")

    lines = []
    for line in subcircuit.body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise ValueError(f"{cell}: only subcircuit instances can be lifted, not {words[0]}")
        nodes = [word for word in words[1:] if "=" not in word]
        child, nodes = nodes[-1].lower(), nodes[:-1]
        settings = {key.lower(): number(value, values)
                    for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        inner = f"{name}.{words[0].lower()}"
        if child in lift:
            lines += flatten(cells, child, inner, [net(node) for node in nodes], settings, lift)
        else:
            text = " ".join(f"{key}={value:.12g}" for key, value in settings.items())
            lines.append(" ".join([inner, *(net(node) for node in nodes), child, text]).rstrip())
    return lines
