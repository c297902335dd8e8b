# ==============================================================================
# parasitics.py   chain capacitance read back from the extracted core
# ==============================================================================
from collections import Counter
from pathlib import Path

from spanstep import merge, netlist, post

# nets that are AC ground for the chain: supplies, bias and the driven gate lines
AC_GROUNDS = {"vss", "vddh", "vbias", "vwell"} | {f"{line}{bit}" for line in ("gt", "gs") for bit in range(5)}


def read(path):
    """Capacitors and generic poly resistors of a flat extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    capacitors, resistors, mims = [], [], []
    inside = False
    for number, line in enumerate(merge.logical_lines(path.read_text()), 1):
        # Magic marks a capacitor on an undriven net with a trailing comment
        fields = line.split("**")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c"):
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: capacitor with {len(fields)} fields")
            capacitors.append((fields[1], fields[2], post.parse_number(fields[3], f"{path}:{number}")))
        elif inside and word.startswith("x") and "sky130_fd_pr__res_generic_po" in fields:
            _, params = netlist.split_parameters(fields[3:])
            size = tuple(netlist.value(params[key], {}) for key in ("w", "l"))
            resistors.append((fields[1], fields[2], *size))
        elif inside and word.startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            mims.append((fields[1], fields[2]))
    if not capacitors or not resistors:
        raise ValueError(f"{path}: no capacitors or no poly resistors found")
    return capacitors, resistors, mims


def chain_nodes(resistors, mims, chain_bits):
    """Extracted net of each chain node n0 to n5 and each cell's middle node m<bit>.

    The arms are the generic resistors whose size repeats in every cell of a
    kind, four or more alike. The walk starts at the net that the input DC
    block joins to rf_in and crosses each cell through its two arms.
    """
    sizes = Counter((w, l) for _, _, w, l in resistors)
    arms = [(a, b) for a, b, w, l in resistors if sizes[w, l] >= 4]
    if len(arms) != 2 * len(chain_bits):
        raise ValueError(f"{len(arms)} arms found, {2 * len(chain_bits)} expected")
    start = [a if b == "rf_in" else b for a, b in mims if "rf_in" in (a, b)]
    end = [a if b == "rf_out" else b for a, b in mims if "rf_out" in (a, b)]
    if len(start) != 1 or len(end) != 1:
        raise ValueError("no single DC block at rf_in and at rf_out")

    names = {"n0": start[0]}
    here = start[0]
    for position, bit in enumerate(chain_bits):
        middle = [b if a == here else a for a, b in arms if here in (a, b)]
        middle = [net for net in middle if net not in names.values()]
        if len(middle) != 1:
            raise ValueError(f"cell X{bit}: {len(middle)} arms leave {here}")
        names[f"m{bit}"] = middle[0]
        onward = [b if a == middle[0] else a for a, b in arms if middle[0] in (a, b)]
        onward = [net for net in onward if net != here]
        if len(onward) != 1:
            raise ValueError(f"cell X{bit}: the middle node has {len(onward) + 1} arms")
        here = onward[0]
        names[f"n{position + 1}"] = here
    if here != end[0]:
        raise ValueError("the walk along the arms does not end at the output DC block")
    names["rf_in"], names["rf_out"] = "rf_in", "rf_out"
    return names


def chain_capacitance(path, chain_bits):
    """(node, node or None, farad) of every capacitance among the chain nodes and to AC ground."""
    capacitors, resistors, mims = read(path)
    names = chain_nodes(resistors, mims, chain_bits)
    node = {net: name for name, net in names.items()}
    total = {}
    for first, second, value in capacitors:
        ends = []
        for net in (first, second):
            ends.append(node.get(net, None if net.lower() in AC_GROUNDS else False))
        if False in ends or ends == [None, None]:
            continue
        if None in ends:
            key = (ends[0] or ends[1], None)
        else:
            key = tuple(sorted(ends))
        total[key] = total.get(key, 0.0) + value
    return [(first, second, value) for (first, second), value in sorted(total.items(), key=str)]
