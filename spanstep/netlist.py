# ==============================================================================
# netlist.py   kit devices of a flattened SPICE subcircuit
# ==============================================================================
import re
from dataclasses import dataclass, field

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![a-z_])"
                   r"|[a-z_]\w*|[-+*/()]")
KIT = "sky130_fd_pr__"


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nodes: list
    params: dict


# ------------------------------------------------------------------------------
# Values and expressions
# ------------------------------------------------------------------------------
def value(text, params):
    """Number, suffixed number or braced expression in the given parameters."""
    expression = text.strip().lower()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = expression.replace(" ", "")
    if not expression:
        raise ValueError(f"empty value '{text}'")
    python = []
    position = 0
    for match in TOKEN.finditer(expression):
        if match.start() != position:
            break
        position = match.end()
        mantissa, exponent, suffix = match.group(1), match.group(2), match.group(3)
        if mantissa is not None:
            number = float(mantissa + (exponent or "")) * SUFFIXES.get(suffix, 1.0)
            python.append(repr(number))
        elif match.group(0)[0].isalpha() or match.group(0)[0] == "_":
            if match.group(0) not in params:
                raise ValueError(f"unknown parameter '{match.group(0)}' in '{text}'")
            python.append(repr(params[match.group(0)]))
        else:
            python.append(match.group(0))
    if position != len(expression):
        raise ValueError(f"cannot read '{text}'")
    try:
        return float(eval("".join(python), {"__builtins__": {}}, {}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ValueError(f"cannot evaluate '{text}'") from error


def split_parameters(tokens):
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise ValueError(f"garbled parameter '{token}'")
            params[key.lower()] = text
        elif params:
            raise ValueError(f"word '{token}' after the parameters")
        else:
            words.append(token.lower())
    return words, params


# ------------------------------------------------------------------------------
# Reading and flattening
# ------------------------------------------------------------------------------
def read(path):
    """Subcircuits of a SPICE file by name."""
    lines = []
    with open(path) as stream:
        for raw in stream:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    subckts, current = {}, None
    for line in lines:
        tokens = line.replace(" = ", "=").split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            words, params = split_parameters(tokens[1:])
            current = Subckt(words[0], words[1:], {})
            current.defaults = {key: value(text, {}) for key, text in params.items()}
            subckts[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.elements.append(tokens)
    return subckts


def flatten(subckts, name, params=None, nets=None, prefix="", skip=()):
    """Kit devices under subcircuit name, with evaluated parameters, leaving out subcircuits in skip."""
    subckt = subckts[name]
    scope = dict(subckt.defaults)
    scope.update(params or {})
    nets = nets or {port: port for port in subckt.ports}
    devices = []
    for tokens in subckt.elements:
        element = tokens[0]
        if element[0].lower() != "x":
            raise ValueError(f"{prefix}{element}: only subcircuits and kit devices can be drawn")
        words, texts = split_parameters(tokens[1:])
        model, nodes = words[-1], words[:-1]
        mapped = [nets[node] if node in nets else f"{prefix}{node}" for node in nodes]
        values = {key: value(text, scope) for key, text in texts.items()}
        path = prefix + element
        if model in skip:
            continue
        if model in subckts:
            child = subckts[model]
            if len(child.ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for {len(child.ports)} ports of {model}")
            unknown = set(values) - set(child.defaults)
            if unknown:
                raise ValueError(f"{path}: {model} has no parameter {sorted(unknown)}")
            devices += flatten(subckts, model, values, dict(zip(child.ports, mapped)), path + ".", skip)
        elif model.startswith(KIT):
            devices.append(Device(path, model[len(KIT):], mapped, values))
        else:
            raise ValueError(f"{path}: unknown model {model}")
    return devices


def core_devices(path, top="spanstep_core", instances=(), skip=()):
    """Devices of the top cell by path, after checking that every instance is there.

    Subcircuits named in skip are left out, as flatten does.
    """
    subckts = read(path)
    if top not in subckts:
        raise ValueError(f"{path}: no subcircuit {top}")
    present = {tokens[0] for tokens in subckts[top].elements}
    missing = [name for name in instances if name not in present]
    if missing:
        raise ValueError(f"{path}: {top} has no {', '.join(missing)}")
    return {device.path: device for device in flatten(subckts, top, skip=skip)}
