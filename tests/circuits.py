# ==============================================================================
# circuits.py   nodal reference solutions for the model tests
# ==============================================================================
import numpy as np

Z0_OHM = 50.0


def port_s(branches, first, second, z0=Z0_OHM):
    """S of admittance branches (node, node or None, siemens) between two port nodes.

    Each port is driven in turn by 2 V behind z0 with the other terminated in
    z0, so the port voltages are the waves' sums directly.
    """
    nodes = sorted({node for a, b, _ in branches for node in (a, b) if node is not None}, key=str)
    index = {node: number for number, node in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, admittance in branches:
        y[index[a], index[a]] += admittance
        if b is not None:
            y[index[b], index[b]] += admittance
            y[index[a], index[b]] -= admittance
            y[index[b], index[a]] -= admittance
    for port in (first, second):
        y[index[port], index[port]] += 1.0 / z0

    s = np.empty((2, 2), dtype=complex)
    for column, port in enumerate((first, second)):
        current = np.zeros(len(nodes), dtype=complex)
        current[index[port]] = 2.0 / z0
        voltage = np.linalg.solve(y, current)
        s[0, column] = voltage[index[first]] - (column == 0)
        s[1, column] = voltage[index[second]] - (column == 1)
    return s
