# ==============================================================================
# merge.py   parallel fingers of an extracted netlist as one device
# ==============================================================================
import sys
from collections import defaultdict

from spanstep import netlist

JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(tokens):
    return tokens[0][0] in "Xx" and len(tokens) > 5 and "fet" in tokens[5].lower()


def merge(text, ports):
    """Netlist text with each group of parallel MOS fingers as one device.

    A group shares model, gate, bulk, the pair of source and drain nodes, w
    and l. The device gets m and mult equal to the finger count, and each
    copy carries the group's mean junction area and perimeter at each node,
    so the summed junctions are kept. The subcircuit's ports are put in the
    given order. Magic makes every label a port, so a labelled net that the
    schematic has no port for (a probe such as n2) stays an inner net.
    """
    groups = defaultdict(list)
    order = []
    body = []
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            found = [port.lower() for port in tokens[2:]]
            missing = sorted(set(port.lower() for port in ports) - set(found))
            if missing or len(set(found)) != len(found):
                raise ValueError(f"ports {found} are not {ports}")
            body.append(" ".join([".subckt", tokens[1]] + list(ports)))
        elif is_mos(tokens):
            drain, gate, source, bulk, model = tokens[1:6]
            _, texts = netlist.split_parameters(tokens[6:])
            params = {key: netlist.value(text, {}) for key, text in texts.items()}
            if params.get("m", 1.0) != 1.0 or "mult" in params:
                raise ValueError(f"{tokens[0]} is already multiplied")
            key = (model, gate, bulk, tuple(sorted((drain, source))), params["w"], params["l"])
            if key not in groups:
                order.append(key)
                body.append(key)
            groups[key].append((drain, source, params))
        else:
            body.append(line)
    if not groups:
        raise ValueError("no MOS device to merge")

    lines = []
    for number, item in enumerate(body):
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, _, width, length = item
        drain, source = fingers[0][0], fingers[0][1]
        sums = defaultdict(float)
        for finger_drain, finger_source, params in fingers:
            sums[finger_drain, "a"] += params.get("ad", 0.0)
            sums[finger_drain, "p"] += params.get("pd", 0.0)
            sums[finger_source, "a"] += params.get("as", 0.0)
            sums[finger_source, "p"] += params.get("ps", 0.0)
        count = len(fingers)
        share = 2 * count if drain == source else count
        junctions = {"ad": sums[drain, "a"] / share, "pd": sums[drain, "p"] / share,
                     "as": sums[source, "a"] / share, "ps": sums[source, "p"] / share}
        values = " ".join(f"{key}={junctions[key]:.6g}" for key in JUNCTIONS)
        lines.append(f"Xm{number} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g} "
                     f"{values} m={count} mult={count}")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python -m spanstep.merge EXTRACTED SCHEMATIC CELL OUTPUT")
    extracted, schematic, cell, output = sys.argv[1:]
    ports = netlist.read(schematic)[cell].ports
    with open(extracted) as stream:
        text = merge(stream.read(), ports)
    with open(output, "w") as stream:
        stream.write(text)


if __name__ == "__main__":
    main()
