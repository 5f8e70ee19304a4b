import ast
import hashlib
import math
import operator
import re
from pathlib import Path
from statistics import NormalDist

ROOT = Path(__file__).resolve().parent.parent
LANE_CELL = "rx_lane"
SIGMA_ONE_FIN = 15e-3     # V, delvtrand of a one-fin device


class MismatchError(ValueError):
    pass


# NUMBERS AND EXPRESSIONS

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![a-z_0-9.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "int": int, "round": round, "floor": math.floor,
             "ceil": math.ceil}


def spice_number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise MismatchError(f"not a number: {text!r}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


class Scope:
    """Parameters of one subcircuit instance, each evaluated lazily in the scope that wrote it."""

    def __init__(self, parent=None, where="the netlist"):
        self.parent = parent
        self.where = where
        self.entries = {}
        self.values = {}
        self.busy = set()

    def define(self, name, expression, scope=None):
        self.entries[name.lower()] = (expression, scope)
        self.values.pop(name.lower(), None)

    def get(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name in self.entries:
            if name in self.busy:
                raise MismatchError(f"parameter {name} refers to itself in {self.where}")
            expression, scope = self.entries[name]
            self.busy.add(name)
            try:
                value = (scope or self).evaluate(expression)
            finally:
                self.busy.discard(name)
            self.values[name] = value
            return value
        if self.parent is not None:
            return self.parent.get(name)
        raise MismatchError(f"parameter {name} is not defined in {self.where}")

    def evaluate(self, text):
        text = text.strip()
        if text.startswith("{") and text.endswith("}") or text.startswith("'") and text.endswith("'"):
            text = text[1:-1]
        python = NUMBER.sub(lambda found: repr(spice_number(found[0])), text)
        try:
            tree = ast.parse(python.replace("^", "**"), mode="eval")
        except SyntaxError as error:
            raise MismatchError(f"cannot parse {text!r} in {self.where}") from error
        return self._node(tree.body, text)

    def _node(self, node, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.get(node.id)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.left, text), self._node(node.right, text))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._node(node.operand, text))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id.lower()](*(self._node(arg, text) for arg in node.args)))
        raise MismatchError(f"cannot evaluate {text!r} in {self.where}")


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MismatchError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def tokens(line):
    """Words of a line, with braces and quotes kept whole and spaces around '=' removed."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current, quoted = [], 0, "", False
    for character in line:
        if character == "'":
            quoted = not quoted
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        if character.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quoted:
        raise MismatchError(f"unbalanced braces or quotes: {line!r}")
    if current:
        words.append(current)
    return words


def split_assignments(words):
    names, assignments = [], {}
    for word in words:
        if word == "params:":
            continue
        if "=" in word:
            name, value = word.split("=", 1)
            if not name or not value:
                raise MismatchError(f"garbled parameter {word!r}")
            assignments[name] = value
        elif assignments:
            raise MismatchError(f"a node follows the parameters: {' '.join(words)!r}")
        else:
            names.append(word)
    return names, assignments


class Subcircuit:
    def __init__(self, name, defaults):
        self.name = name
        self.defaults = defaults
        self.params = {}
        self.instances = []   # (name, cell, assignments)
        self.devices = []     # (name, assignments)


def parse(text):
    cells, globals_, stack = {}, {}, []
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".subckt":
            if len(words) < 2:
                raise MismatchError(f"a .subckt line without a name: {line!r}")
            _, defaults = split_assignments(words[2:])
            stack.append(Subcircuit(words[1], defaults))
        elif keyword == ".ends":
            if not stack:
                raise MismatchError(f".ends without .subckt: {line!r}")
            cell = stack.pop()
            cells.setdefault(cell.name, cell)
        elif keyword == ".param":
            _, assignments = split_assignments(words[1:])
            (stack[-1].params if stack else globals_).update(assignments)
        elif keyword.startswith(".") or not stack:
            continue
        elif keyword.startswith("x"):
            names, assignments = split_assignments(words)
            if len(names) < 2:
                raise MismatchError(f"an instance without a subcircuit: {line!r}")
            stack[-1].instances.append((names[0], names[-1], assignments))
        elif keyword.startswith("n"):
            names, assignments = split_assignments(words)
            if len(names) < 6:
                raise MismatchError(f"a kit device needs four nodes and a model: {line!r}")
            stack[-1].devices.append((names[0], assignments))
    if stack:
        raise MismatchError(f"subcircuit {stack[-1].name} has no .ends")
    return cells, globals_


def instance_scope(cells, parent_scope, global_scope, cell_name, assignments, path):
    if cell_name not in cells:
        raise MismatchError(f"unknown subcircuit {cell_name} at {path}")
    cell = cells[cell_name]
    scope = Scope(global_scope, where=f"{path} ({cell_name})")
    for name, value in cell.defaults.items():
        scope.define(name, value)
    for name, value in assignments.items():
        if name != "m":
            scope.define(name, value, parent_scope)
    for name, value in cell.params.items():
        scope.define(name, value)
    return cell, scope


def multiplier(assignments, scope, path):
    if "m" not in assignments:
        return 1.0
    value = scope.evaluate(assignments["m"])
    if not value > 0:
        raise MismatchError(f"multiplier {value} at {path}")
    return value


def devices(netlist_text, top_cell, lane_path):
    """(path below the lane instance, fins) of every kit device under lane_path.

    lane_path starts with the name of the rx_lane instance ("xlane", "xlane.xsa_de"), and top_cell
    is either rx_lane or the cell at lane_path. The walk starts at rx_lane, so every device carries
    the instance parameters it has in the lane.
    """
    text = netlist_text + "\n" + (ROOT / "cells" / f"{LANE_CELL}.sp").read_text()
    cells, globals_ = parse(text)
    global_scope = Scope(where="the netlist")
    for name, value in globals_.items():
        global_scope.define(name, value)
    for name in ("rscale", "cscale", "wire_scale"):
        if name not in globals_:
            global_scope.define(name, "1")

    steps = [step for step in lane_path.lower().split(".") if step]
    if not steps:
        raise MismatchError("the lane path is empty")
    cell, scope = instance_scope(cells, global_scope, global_scope, LANE_CELL, {}, steps[0])
    scale = 1.0
    for depth, step in enumerate(steps[1:], start=1):
        found = [entry for entry in cell.instances if entry[0] == step]
        if not found:
            raise MismatchError(f"{cell.name} has no instance {step} (lane path {lane_path})")
        _, child, assignments = found[0]
        scale *= multiplier(assignments, scope, lane_path)
        cell, scope = instance_scope(cells, scope, global_scope, child, assignments, ".".join(steps[:depth + 1]))
    if top_cell.lower() not in (LANE_CELL, cell.name):
        raise MismatchError(f"{lane_path} is an instance of {cell.name}, not {top_cell}")

    found = []

    def walk(cell, scope, prefix, scale):
        for name, assignments in cell.devices:
            path = f"{prefix}.{name}" if prefix else name
            fins = scale
            for key in ("nfin", "nf"):
                if key in assignments:
                    fins *= scope.evaluate(assignments[key])
                elif key == "nfin":
                    raise MismatchError(f"device {path} gives no fin count")
            fins *= multiplier(assignments, scope, path)
            if not (fins > 0 and math.isfinite(fins)):
                raise MismatchError(f"device {path} has {fins} fins")
            found.append((path, fins))
        for name, child, assignments in cell.instances:
            path = f"{prefix}.{name}" if prefix else name
            child_cell, child_scope = instance_scope(cells, scope, global_scope, child, assignments, path)
            walk(child_cell, child_scope, path, scale * multiplier(assignments, scope, path))

    walk(cell, scope, ".".join(steps[1:]), scale)
    return found


# DRAW

def standard_normal(seed, key):
    digest = hashlib.sha256(f"riceye delvtrand {int(seed)} {key.lower()}".encode()).digest()
    uniform = ((int.from_bytes(digest[:8], "big") >> 11) + 0.5) / 2 ** 53
    return NormalDist().inv_cdf(uniform)


def draw(netlist_text, top_cell, lane_path, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """{path below the lane instance: delvtrand in volts} for every kit device under lane_path."""
    return {path: sigma_one_fin / math.sqrt(fins) * standard_normal(seed, path)
            for path, fins in devices(netlist_text, top_cell, lane_path)}


def alter_lines(netlist_text, top_cell, lane_path, bench_path, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """ngspice `alter` lines for the .control section, each device renamed from lane_path to bench_path."""
    steps = [step for step in lane_path.lower().split(".") if step]
    below = ".".join(steps[1:])
    bench = bench_path.lower().strip(".")
    lines = []
    for path, value in draw(netlist_text, top_cell, lane_path, seed, sigma_one_fin).items():
        inside = path[len(below):].lstrip(".") if below else path
        lines.append(f"alter @n.{bench}.{inside}[delvtrand]={value:.6e}")
    return lines
