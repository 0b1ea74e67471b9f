"""Wiring resistance of a drawn block's nets, reduced to a resistor mesh between device terminals"""
import argparse
import json
import sys

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

import joins

# SG13G2 Process Specification: maximum sheet resistance at 27 C (section 2.13), maximum cut
# resistance (section 2.14), and sheet temperature coefficients (section 2.13)
SHEET_MAX_OHM = {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103,
                 "topmetal1": 0.021}
SHEET_TC = {"metal1": 3400e-6, "metal2": 3500e-6, "metal3": 3500e-6, "metal4": 3500e-6, "metal5": 3500e-6,
            "topmetal1": 3700e-6}
CUT_MAX_OHM = {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0}

# The specification gives no temperature coefficient for vias, so they take the largest metal figure
CUT_TC = 3700e-6
REFERENCE_C = 27.0

# Ties a terminal's contacts to its node; far above any metal square, so it adds nothing
TIE_SIEMENS = 1e4


def maxima(temperature):
    """Sheet and cut resistance at their maxima, moved from 27 C to the temperature given."""
    rise = temperature - REFERENCE_C
    sheet = {layer: ohm * (1 + SHEET_TC[layer] * rise) for layer, ohm in SHEET_MAX_OHM.items()}
    cut = {layer: ohm * (1 + CUT_TC * rise) for layer, ohm in CUT_MAX_OHM.items()}
    return sheet, cut


def terminal_groups(geometry, names, net):
    """Where each device touches one net, by a tag of its kind and its far net (inp_tailp: the
    fingers gated by inp whose other end is tailp), as (layer, box) contact areas."""
    groups = {}
    for device in geometry["devices"]:
        gate = device["gate"] if device["kind"] == "finger" else device["kind"]
        ends = device["ends"]
        for index, end in enumerate(ends):
            if end["net"] != net:
                continue
            other = names.get(ends[1 - index]["net"], f"net{ends[1 - index]['net']}")
            areas = groups.setdefault(f"{gate}_{other}", [])
            areas.extend((end.get("layer", "metal1"), tuple(cut[:4])) for cut in end["cuts"])
    return {tag: sorted(set(areas)) for tag, areas in groups.items()}


def reduce(net, groups, sheet, cut, pitch=joins.PITCH_UM):
    """Conductance matrix between the terminal groups, in siemens, by eliminating every other node."""
    grid = joins.Grid(net, pitch)
    links = joins.cut_links(grid, net, cut)
    metal = joins.conductance(grid, net, links, sheet).tocoo()
    tags = list(groups)
    size = grid.size + len(tags)
    rows, columns, values = [metal.row], [metal.col], [metal.data]
    for number, tag in enumerate(tags):
        node = grid.size + number
        for layer, box in groups[tag]:
            if len(box) == 2:
                cells = grid.nodes(layer, (box[0], box[1], box[0], box[1]))[:1]
            else:
                cells = grid.nodes(layer, box)
            if len(cells) == 0:
                raise joins.JoinError(f"terminal {tag} at {box} has no {layer}")
            g = TIE_SIEMENS / len(cells)
            for cell in cells:
                rows.append(np.array([node, cell, node, cell]))
                columns.append(np.array([node, cell, cell, node]))
                values.append(np.array([g, g, -g, -g]))
    matrix = sparse.coo_matrix((np.concatenate(values), (np.concatenate(rows), np.concatenate(columns))),
                               shape=(size, size)).tocsr()

    # Keep only metal that a terminal reaches
    _, piece = csgraph.connected_components(matrix, directed=False)
    reached = np.isin(piece, piece[grid.size:])
    inner = np.flatnonzero(reached[:grid.size])
    outer = np.arange(grid.size, size)
    inner_matrix = matrix[inner][:, inner].tocsc()
    coupling = matrix[inner][:, outer].toarray()
    solved = linalg.splu(inner_matrix).solve(coupling)
    reduced = matrix[outer][:, outer].toarray() - coupling.T @ solved
    return tags, reduced


def mesh(tags, reduced, least_siemens=1e-9):
    """Resistors between every two terminals that the reduced matrix couples."""
    resistors = []
    for a in range(len(tags)):
        for b in range(a + 1, len(tags)):
            if -reduced[a, b] > least_siemens:
                resistors.append((tags[a], tags[b], -1.0 / reduced[a, b]))
    return resistors


def device_terminals(line):
    """The nets of a device line that meet wiring, each with its tag: a MOS's drain and source,
    a resistor's or capacitor's two ends."""
    fields = line.split()
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    model = nodes[-1]
    if model.startswith("sg13_lv_") or model.startswith("sg13_hv_"):
        gate = nodes[1]
        return fields, {0: (nodes[0], f"{gate}_{nodes[2]}"), 2: (nodes[2], f"{gate}_{nodes[0]}")}
    if model == "rppd":
        return fields, {0: (nodes[0], f"resistor_{nodes[1]}"), 1: (nodes[1], f"resistor_{nodes[0]}")}
    if model == "cap_cmim":
        return fields, {0: (nodes[0], f"mim_{nodes[1]}"), 1: (nodes[1], f"mim_{nodes[0]}")}
    raise joins.JoinError(f"unknown device model {model} in: {line}")


def annotate(text, geometry, rules, temperature, pitch=joins.PITCH_UM):
    """The merged netlist with every device terminal moved onto its own node, joined to the others
    by the reduced mesh of its net. A net keeps its own name at its label, or at the terminal that
    the rules name for an unlabelled net."""
    names = joins.net_names(geometry, rules)
    by_name = {name: key for key, name in names.items()}
    sheet, cut = maxima(temperature)

    # Terminals that the netlist uses
    lines = text.splitlines()
    used = {}
    for line in lines:
        if line[:1].upper() == "X":
            _, terminals = device_terminals(line)
            for net, tag in terminals.values():
                if net not in by_name:
                    raise joins.JoinError(f"net {net} of the netlist is not in the drawing")
                used.setdefault(net, set()).add(tag)

    # Reduce each net
    own = {}
    added = []
    for net in sorted(used):
        key = by_name[net]
        available = terminal_groups(geometry, names, key)
        missing = used[net] - set(available)
        if missing:
            raise joins.JoinError(f"net {net}: no drawn terminal for {', '.join(sorted(missing))}")
        groups = {tag: available[tag] for tag in sorted(used[net])}
        labels = geometry["nets"][key]["labels"]
        if labels:
            groups["port"] = [(layer, (x, y)) for layer, x, y in labels]
            own[net] = "port"
        elif net in rules.get("anchors", {}):
            own[net] = rules["anchors"][net]
            if own[net] not in groups:
                raise joins.JoinError(f"net {net}: no terminal {own[net]} to keep the net's name")
        else:
            raise joins.JoinError(f"net {net} has no label and no anchor")
        tags, reduced = reduce(geometry["nets"][key], groups, sheet, cut, pitch)
        for a, b, ohm in mesh(tags, reduced):
            added.append((net, a, b, ohm))

    def node(net, tag):
        return net if own.get(net) == tag else f"{net}_{tag}"

    # Move the terminals
    result = []
    for line in lines:
        if line[:1].upper() != "X":
            result.append(line)
            continue
        fields, terminals = device_terminals(line)
        for index, (net, tag) in terminals.items():
            if net in used:
                fields[1 + index] = node(net, tag)
        result.append(" ".join(fields))
    body = [f"Rwire_{net}_{a}_{b} {node(net, a)} {node(net, b)} {ohm:.5g}" for net, a, b, ohm in added]
    ends = max(index for index, line in enumerate(result) if line.startswith(".ends"))
    return "\n".join(result[:ends] + body + result[ends:]) + "\n", added


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nets", help="net geometry written by current_density.py --nets")
    parser.add_argument("rules", help="JSON of net names and anchors")
    parser.add_argument("merged", help="merged extraction of the block")
    parser.add_argument("output")
    parser.add_argument("--temperature", type=float, required=True)
    args = parser.parse_args()
    try:
        with open(args.nets) as handle:
            geometry = json.load(handle)
        with open(args.rules) as handle:
            rules = json.load(handle)
        with open(args.merged) as handle:
            text, added = annotate(handle.read(), geometry, rules, args.temperature)
    except (joins.JoinError, OSError, ValueError, KeyError) as error:
        sys.exit(f"net_resistance.py: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)
    for net, a, b, ohm in added:
        print(f"{net:6} {a:>16} {b:>16} {ohm:10.4f} ohm")


if __name__ == "__main__":
    main()
