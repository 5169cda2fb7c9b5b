import numpy as np


def matrices(subckt, ground=("VNB",)):
    """Nodal G and C of the R and C elements, ground left out."""
    grounds = {"0"} | {name.lower() for name in ground}
    nodes = subckt.ports + [node for element in subckt.elements if element.kind in "RC"
                            for node in element.nodes]
    names = [node for node in dict.fromkeys(nodes) if node.lower() not in grounds]
    index = {node: k for k, node in enumerate(names)}
    G = np.zeros((len(names), len(names)))
    C = np.zeros((len(names), len(names)))

    for element in subckt.elements:
        if element.kind not in "RC":
            continue
        matrix, value = (G, 1 / element.value) if element.kind == "R" else (C, element.value)
        a, b = (index.get(node) for node in element.nodes)
        if a is not None:
            matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
        if a is not None and b is not None:
            matrix[a, b] -= value
            matrix[b, a] -= value
    return names, G, C
