# ----------------------------------------------------------------------------
# netlist.py                 device sizes read from the ip/ subcircuits
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path


def _lines(path):
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def _value(text, scope):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    env = {"sqrt": math.sqrt, "int": int, "abs": abs}
    env.update(scope)
    return float(eval(text, {"__builtins__": {}}, env))


def read_subckts(*paths):
    """Subcircuits of the files: name -> ports, defaults and raw instances."""
    subckts = {}
    for path in paths:
        current = None
        for line in _lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = {"ports": ports, "defaults": defaults, "instances": []}
                subckts[words[1]] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] == "x":
                text = re.sub(r"\s*=\s*", "=", line)
                words = text.split()
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                rest = [w for w in words[1:] if "=" not in w]
                current["instances"].append(
                    {"name": words[0], "nodes": rest[:-1], "model": rest[-1], "params": params})
    return subckts


def sizes(subckts, name, overrides=None):
    """Instances of one subcircuit with their parameters evaluated."""
    sub = subckts[name]
    scope = {k: _value(v, {}) for k, v in sub["defaults"].items()}
    for key, value in (overrides or {}).items():
        scope[key] = _value(value, scope) if isinstance(value, str) else value
    result = {}
    for inst in sub["instances"]:
        params = {k.lower(): _value(v, scope) for k, v in inst["params"].items()}
        result[inst["name"]] = {"nodes": inst["nodes"], "model": inst["model"], **params}
    return result
