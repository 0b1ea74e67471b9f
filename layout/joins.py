"""Current through every join of a drawn block's current-carrying nets"""
import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np
import scipy.ndimage as ndimage
import scipy.sparse as sparse
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as linalg

from current_limits import CUT_LIMIT_MA, DERATING, wire_limit_ma

# Section 2.13 and 2.14, typical sheet and cut resistance, which only set how a loop shares its current
SHEET_OHM = {"metal1": 0.11, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088,
             "topmetal1": 0.018}
CUT_OHM = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2}

# Low and high ends of the same figures, as the kit's Magic extraction rules give them for its
# low-end and high-end corners (the high ends are section 2.13's and 2.14's maxima)
SHEET_LOW_OHM = {"metal1": 0.085, "metal2": 0.073, "metal3": 0.073, "metal4": 0.073, "metal5": 0.073,
                 "topmetal1": 0.015}
SHEET_HIGH_OHM = {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103,
                  "topmetal1": 0.021}
CUT_LOW_OHM = {"via1": 5.0, "via2": 5.0, "via3": 5.0, "via4": 5.0, "topvia1": 1.0}
CUT_HIGH_OHM = {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5", "topvia1", "topmetal1"]

PITCH_UM = 0.1
CLUSTER_UM = 1.0


class JoinError(Exception):
    pass


@dataclass
class Join:
    net: str
    layer: str
    cuts: int
    box: tuple
    current: float

    @property
    def capacity(self):
        return self.cuts * CUT_LIMIT_MA[self.layer] * DERATING

    @property
    def ratio(self):
        return self.current / self.capacity if self.capacity > 0 else math.inf


@dataclass
class Wire:
    """One connected piece of a net's metal on one layer, at the cross-section where it is most loaded."""
    net: str
    layer: str
    width: float
    box: tuple
    current: float

    @property
    def capacity(self):
        return wire_limit_ma(self.layer, self.width) * DERATING

    @property
    def ratio(self):
        if self.current == 0:
            return 0.0
        return self.current / self.capacity if self.capacity > 0 else math.inf


def device_key(device, names):
    """The device's name and its two ends' nets as the rules spell them."""
    ends = [names.get(end["net"]) for end in device["ends"]]
    gate = device["gate"] if device["kind"] == "finger" else device["kind"]
    return gate, ends


def net_names(geometry, rules):
    """Labelled nets keep their label; an unlabelled net takes the name the rules give it from its devices."""
    names = {key: net["name"] for key, net in geometry["nets"].items() if net["name"]}
    for device in geometry["devices"]:
        if device["kind"] != "finger" or device["gate"] not in rules.get("names", {}):
            continue
        for end in device["ends"]:
            if end["net"] is not None and end["net"] not in names:
                names[end["net"]] = rules["names"][device["gate"]]
    return names


def injections(geometry, rules, currents):
    """Current into each net at each contact, in mA, for the balanced and the step solution,
    and the same injections per mA of the branch current that drives each of them.

    A rule (gate, from, to) shares its currents equally over the fingers that match it, and
    the current leaves the 'from' net and enters the 'to' net. A device that no rule names is
    an error, so a new device in the drawing is never skipped.
    """
    names = net_names(geometry, rules)
    matched = []
    counts = {}
    for device in geometry["devices"]:
        gate, ends = device_key(device, names)
        for order in ((0, 1), (1, 0)):
            key = (gate, ends[order[0]], ends[order[1]])
            if key in rules["devices"]:
                matched.append((device, key, order))
                counts[key] = counts.get(key, 0) + 1
                break
        else:
            raise JoinError(f"no rule for {gate} between {ends[0]} and {ends[1]}")
    into = {"balanced": [], "step": []}
    units = {"balanced": [], "step": []}
    for device, key, order in matched:
        balanced, step = rules["devices"][key]
        for solution, name in (("balanced", balanced), ("step", step)):
            if name is None:
                continue
            sign = -1.0 if name.startswith("-") else 1.0
            name = name.lstrip("-")
            if name not in currents:
                raise JoinError(f"no current {name}")
            share = sign * currents[name] / counts[key]
            if share == 0:
                continue
            for end, direction in ((device["ends"][order[0]], -1.0), (device["ends"][order[1]], 1.0)):
                if end["net"] is None or not end["cuts"]:
                    raise JoinError(f"{key[0]} between {key[1]} and {key[2]} carries {name} but an end has no contact")
                for cut in end["cuts"]:
                    into[solution].append((end["net"], end.get("layer", "metal1"), cut,
                                           direction * share / len(end["cuts"])))
                    units[solution].append((end["net"], end.get("layer", "metal1"), cut,
                                            direction * sign / counts[key] / len(end["cuts"]), name))
    return names, into, units


class Grid:
    """One net's metals on a square grid: a node per covered cell and layer."""

    def __init__(self, net, pitch=PITCH_UM):
        self.pitch = pitch
        every = [box for boxes in net["metals"].values() for box in boxes]
        if not every:
            raise JoinError("net has no metal")
        self.x0 = min(box[0] for box in every) - pitch
        self.y0 = min(box[1] for box in every) - pitch
        self.columns = int(math.ceil((max(box[2] for box in every) - self.x0) / pitch)) + 2
        self.rows = int(math.ceil((max(box[3] for box in every) - self.y0) / pitch)) + 2
        self.index = {}
        count = 0
        for layer, boxes in net["metals"].items():
            covered = np.zeros((self.columns, self.rows), dtype=bool)
            for box in boxes:
                i0, i1, j0, j1 = self.cells(box)
                covered[i0:i1, j0:j1] = True
            index = np.full((self.columns, self.rows), -1, dtype=np.int64)
            index[covered] = np.arange(count, count + covered.sum())
            count += int(covered.sum())
            self.index[layer] = index
        self.size = count

    def cells(self, box):
        """Cells whose centres lie inside a box, as index ranges."""
        x1, y1, x2, y2 = box[:4]
        i0 = math.ceil((x1 - self.x0) / self.pitch - 0.5 - 1e-6)
        i1 = math.floor((x2 - self.x0) / self.pitch - 0.5 + 1e-6) + 1
        j0 = math.ceil((y1 - self.y0) / self.pitch - 0.5 - 1e-6)
        j1 = math.floor((y2 - self.y0) / self.pitch - 0.5 + 1e-6) + 1
        return i0, i1, j0, j1

    def nodes(self, layer, box):
        if box[0] == box[2] and box[1] == box[3]:
            i0 = math.floor((box[0] - self.x0) / self.pitch)
            j0 = math.floor((box[1] - self.y0) / self.pitch)
            i1, j1 = i0 + 1, j0 + 1
        else:
            i0, i1, j0, j1 = self.cells(box)
        found = self.index[layer][i0:i1, j0:j1].ravel()
        return found[found >= 0]


def lower_metal(cut):
    return STACK[STACK.index(cut) - 1]


def upper_metal(cut):
    return STACK[STACK.index(cut) + 1]


def cut_links(grid, net, cut_ohm=CUT_OHM):
    """Each cut's node pairs and their conductance: (cut layer, cut number, lower nodes, upper nodes, g)."""
    links = []
    for layer, cuts in net["cuts"].items():
        for number, cut in enumerate(cuts):
            lower = grid.nodes(lower_metal(layer), cut)
            upper = grid.nodes(upper_metal(layer), cut)
            if len(lower) == 0 or len(upper) == 0 or len(lower) != len(upper):
                raise JoinError(f"{layer} at {cut[:4]} does not land on both metals")
            links.append((layer, number, lower, upper, 1.0 / cut_ohm[layer] / len(lower)))
    return links


def conductance(grid, net, links, sheet_ohm=SHEET_OHM):
    starts, ends, values = [], [], []
    for layer in net["metals"]:
        index = grid.index[layer]
        for left, right in ((index[:-1, :], index[1:, :]), (index[:, :-1], index[:, 1:])):
            both = (left >= 0) & (right >= 0)
            starts.append(left[both])
            ends.append(right[both])
            values.append(np.full(int(both.sum()), 1.0 / sheet_ohm[layer]))
    for _, _, lower, upper, g in links:
        starts.append(lower)
        ends.append(upper)
        values.append(np.full(len(lower), g))
    a, b, g = np.concatenate(starts), np.concatenate(ends), np.concatenate(values)
    rows = np.concatenate([a, b, a, b])
    columns = np.concatenate([a, b, b, a])
    return sparse.coo_matrix((np.concatenate([g, g, -g, -g]), (rows, columns)), shape=(grid.size, grid.size)).tocsr()


def unit_vectors(grid, units):
    """Injected current per mA of each unit's branch current, one column a unit."""
    vectors = np.zeros((grid.size, len(units)))
    for column, sources in enumerate(units.values()):
        for layer, box, coefficient in sources:
            nodes = grid.nodes(layer, box)
            if len(nodes) == 0:
                raise JoinError(f"contact at {box[:4]} has no {layer} above it")
            vectors[nodes, column] += coefficient / len(nodes)
    return vectors


def grounding(grid, net, matrix):
    """Nodes held at zero (one of each label, and one of every piece with no label), the piece
    of every node, and the pieces with no label, which must balance on their own."""
    count, piece = csgraph.connected_components(matrix, directed=False)
    grounded = []
    for layer, x, y in net["labels"]:
        nodes = grid.nodes(layer, (x, y, x, y))
        if len(nodes):
            grounded.append(int(nodes[0]))
    labelled = {int(piece[node]) for node in grounded}
    floating = [number for number in range(count) if number not in labelled]
    for number in floating:
        grounded.append(int(np.flatnonzero(piece == number)[0]))
    return grounded, piece, floating


def clusters(net, cut_layer):
    """Cuts of one layer grouped into joins: the same two metal pieces, and near one another."""
    cuts = net["cuts"].get(cut_layer, [])
    parent = list(range(len(cuts)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    by_pieces = {}
    for number, cut in enumerate(cuts):
        by_pieces.setdefault((cut[4], cut[5]), []).append(number)
    for members in by_pieces.values():
        for a in members:
            for b in members:
                if a < b and (abs(cuts[a][0] - cuts[b][0]) <= CLUSTER_UM + cuts[a][2] - cuts[a][0]
                              and abs(cuts[a][1] - cuts[b][1]) <= CLUSTER_UM + cuts[a][3] - cuts[a][1]):
                    parent[root(a)] = root(b)
    groups = {}
    for number in range(len(cuts)):
        groups.setdefault(root(number), []).append(number)
    return list(groups.values())


def resistance_sets(net):
    """Sheet and cut resistances to solve a net at: typical, then each of its layers in turn at
    its low end with every other layer at its high end, and the reverse."""
    layers = [layer for layer, boxes in net["metals"].items() if boxes] + [layer for layer, cuts in net["cuts"].items() if cuts]
    sets = [(SHEET_OHM, CUT_OHM)]
    if len(layers) < 2:
        return sets
    for layer in layers:
        for own, other in ((0, 1), (1, 0)):
            ends = ((SHEET_LOW_OHM, CUT_LOW_OHM), (SHEET_HIGH_OHM, CUT_HIGH_OHM))
            sheet = {name: ends[own if name == layer else other][0][name] for name in SHEET_OHM}
            cut = {name: ends[own if name == layer else other][1][name] for name in CUT_OHM}
            sets.append((sheet, cut))
    return sets


class Sections:
    """Every cross-section of a net's metal across each grid axis, with its exact drawn width.

    Between two neighbouring edges of the drawn boxes a layer's cross-section does not change, so
    each such slab gives its own intervals of metal. An interval takes the current of every grid
    run that it overlaps at each grid line inside the slab, or at the nearest one where the slab
    is narrower than the pitch, and is held at the largest of them.
    """

    def __init__(self, grid, net):
        self.grid = grid
        self.layers = []
        for layer, boxes in net["metals"].items():
            if not boxes:
                continue
            pieces, _ = ndimage.label(grid.index[layer] >= 0)
            for axis in ("x", "y"):
                self.layers.append(self._axis(layer, np.asarray(boxes, dtype=float), pieces, axis))

    def _axis(self, layer, boxes, pieces, axis):
        grid, pitch = self.grid, self.grid.pitch
        index = grid.index[layer] if axis == "x" else grid.index[layer].T
        pieces = pieces if axis == "x" else pieces.T
        along, across = (grid.x0, grid.y0) if axis == "x" else (grid.y0, grid.x0)
        low, high = (boxes[:, 0], boxes[:, 2]) if axis == "x" else (boxes[:, 1], boxes[:, 3])
        side_low, side_high = (boxes[:, 1], boxes[:, 3]) if axis == "x" else (boxes[:, 0], boxes[:, 2])

        # Label each run of grid edges that crosses one grid line
        edges = (index[:-1] >= 0) & (index[1:] >= 0)
        starts = edges & np.concatenate([np.ones((edges.shape[0], 1), bool), ~edges[:, :-1]], axis=1)
        runs = np.cumsum(starts.ravel()).reshape(edges.shape) - 1
        runs[~edges] = -1

        # Intervals of each slab and the runs they overlap
        intervals, members, owners = [], [], []
        stops = np.unique(np.concatenate([low, high]))
        for start, stop in zip(stops[:-1], stops[1:]):
            inside = (low <= start + 1e-9) & (high >= stop - 1e-9)
            if not inside.any():
                continue
            lines = np.arange(math.ceil((start - along) / pitch - 1 - 1e-6), math.floor((stop - along) / pitch - 1 + 1e-6) + 1)
            lines = lines[(lines >= 0) & (lines < edges.shape[0])]
            if len(lines) == 0:
                nearest = int(round(((start + stop) / 2 - along) / pitch - 1))
                lines = np.array([min(max(nearest, 0), edges.shape[0] - 1)])
            order = np.argsort(side_low[inside])
            merged = []
            for first, last in zip(side_low[inside][order], side_high[inside][order]):
                if merged and first <= merged[-1][1] + 1e-9:
                    merged[-1][1] = max(merged[-1][1], last)
                else:
                    merged.append([first, last])
            for first, last in merged:
                row_low = math.ceil((first - across) / pitch - 0.5 - 1e-6)
                row_high = math.floor((last - across) / pitch - 0.5 + 1e-6) + 1
                if row_low >= row_high:
                    row_low = int(math.floor(((first + last) / 2 - across) / pitch))
                    row_high = row_low + 1
                for line in lines:
                    found = np.unique(runs[line, row_low:row_high])
                    found = found[found >= 0]
                    if len(found) == 0:
                        continue
                    piece = pieces[line, row_low:row_high]
                    piece = piece[piece > 0]
                    intervals.append((float(along + (line + 1) * pitch), first, last))
                    members.append(found)
                    owners.append(int(piece[0]) if len(piece) else 0)
        counts = np.array([len(found) for found in members], dtype=np.int64)
        return {"layer": layer, "axis": axis, "index": index, "edges": edges, "runs": runs,
                "count": int(runs.max()) + 1 if edges.any() else 0, "intervals": intervals,
                "members": np.concatenate(members) if members else np.zeros(0, np.int64),
                "offsets": np.concatenate([[0], np.cumsum(counts)[:-1]]).astype(np.int64), "pieces": owners}


# Interiors of at least this many nodes are eliminated once, if they have at most this many ports
INTERIOR_NODES = 2000
INTERIOR_PORTS = 400


class Interiors:
    """Large stretches of one layer that no cut, label or contact touches, eliminated once a net.

    Every conductance inside such a stretch and to the nodes around it (its ports) scales with its
    layer's sheet conductance, so its Schur complement onto the ports scales with it too, and its
    voltages follow from the ports' whatever the sheets. Each set of resistances then factors only
    the rest of the net. This is what makes the tail nets, which hold the Cs plates, cheap.
    """

    def __init__(self, grid, links, matrix, keep, vectors, sheet):
        touched = ~keep
        for _, _, lower, upper, _ in links:
            touched[lower] = True
            touched[upper] = True
        touched[np.abs(vectors).sum(axis=1) > 0] = True
        self.parts = []
        inside = np.zeros(grid.size, dtype=bool)
        rows = matrix.tocsr()
        for layer, index in grid.index.items():
            nodes = index[index >= 0]
            nodes = nodes[~touched[nodes]]
            if len(nodes) < INTERIOR_NODES:
                continue
            count, stretch = csgraph.connected_components(rows[nodes][:, nodes], directed=False)
            for number in range(count):
                interior = nodes[stretch == number]
                if len(interior) < INTERIOR_NODES:
                    continue
                block = rows[interior]
                mask = np.zeros(grid.size, dtype=bool)
                mask[interior] = True
                ports = np.unique(block.indices[~mask[block.indices] & keep[block.indices]])
                if len(ports) > INTERIOR_PORTS:
                    continue
                factors = linalg.splu(block[:, interior].tocsc(), permc_spec="MMD_AT_PLUS_A")
                coupling = block[:, ports].tocsc()
                complement = np.zeros((len(ports), len(ports)))
                for start in range(0, len(ports), 50):
                    columns = slice(start, min(start + 50, len(ports)))
                    complement[:, columns] = coupling.T @ factors.solve(coupling[:, columns].toarray())
                self.parts.append((layer, sheet[layer], interior, ports, factors, coupling, complement))
                inside[interior] = True
        self.rest = keep & ~inside
        self.position = np.full(grid.size, -1, dtype=np.int64)
        self.position[self.rest] = np.arange(int(self.rest.sum()))

    def solve(self, matrix, sheet, vectors):
        """Node voltages for each column of injected currents, at this set's sheets."""
        reduced = matrix[self.rest][:, self.rest].tocoo()
        starts, ends, values = [reduced.row], [reduced.col], [reduced.data]
        for layer, base, _, ports, _, _, complement in self.parts:
            where = self.position[ports]
            starts.append(np.repeat(where, len(ports)))
            ends.append(np.tile(where, len(ports)))
            values.append(-(base / sheet[layer]) * complement.ravel())
        size = int(self.rest.sum())
        system = sparse.coo_matrix((np.concatenate(values), (np.concatenate(starts), np.concatenate(ends))),
                                   shape=(size, size)).tocsc()
        voltage = np.zeros(vectors.shape)
        voltage[self.rest] = linalg.splu(system, permc_spec="MMD_AT_PLUS_A").solve(
            np.ascontiguousarray(vectors[self.rest]))
        for _, _, interior, ports, factors, coupling, _ in self.parts:
            voltage[interior] = -factors.solve(np.ascontiguousarray(coupling @ voltage[ports]))
        return voltage


def net_shares(net, units, pitch=PITCH_UM):
    """The solved geometry of one net: current through every cut and grid run per mA of each unit.

    The network is linear, so a net's currents at any branch currents are these shares weighted
    by the currents. Each set of resistances is factored once and solved for every unit.
    """
    grid = Grid(net, pitch)
    sections = Sections(grid, net)
    vectors = unit_vectors(grid, units)
    sets = resistance_sets(net)
    links = cut_links(grid, net, sets[0][1])
    through = np.zeros((len(sets), len(links), len(units)))
    runs = [np.zeros((len(sets), entry["count"], len(units))) for entry in sections.layers]
    grounded, piece, floating = None, None, None
    interiors = None
    for number, (sheet, cut) in enumerate(sets):
        links = cut_links(grid, net, cut)
        matrix = conductance(grid, net, links, sheet)
        if grounded is None:
            grounded, piece, floating = grounding(grid, net, matrix)
            keep = np.ones(grid.size, dtype=bool)
            keep[grounded] = False
            interiors = Interiors(grid, links, matrix, keep, vectors, sheet)
        voltage = np.zeros((grid.size, len(units)))
        if keep.any() and len(units):
            voltage = interiors.solve(matrix, sheet, vectors)
        for link, (_, _, lower, upper, g) in enumerate(links):
            through[number, link] = g * (voltage[lower] - voltage[upper]).sum(axis=0)
        for entry, found in zip(sections.layers, runs):
            if not entry["intervals"]:
                continue
            index, edges = entry["index"], entry["edges"]
            flowing = (voltage[index[:-1][edges]] - voltage[index[1:][edges]]) / sheet[entry["layer"]]
            for column in range(len(units)):
                found[number, :, column] = np.bincount(entry["runs"][edges], weights=flowing[:, column],
                                                       minlength=entry["count"])
    injected = np.flatnonzero(np.abs(vectors).sum(axis=1) > 0)
    shares = {
        "units": np.array([f"{solution} {name}" for solution, name in units], dtype=str),
        "through": through,
        "link_layer": np.array([layer for layer, _, _, _, _ in links], dtype=str),
        "link_number": np.array([number for _, number, _, _, _ in links], dtype=np.int64),
        "injected": vectors[injected],
        "injected_piece": piece[injected].astype(np.int64),
        "floating": np.array(floating, dtype=np.int64),
        "entries": np.array([f"{entry['layer']} {entry['axis']}" for entry in sections.layers], dtype=str),
    }
    for number, (entry, found) in enumerate(zip(sections.layers, runs)):
        shares[f"runs{number}"] = found
        shares[f"members{number}"] = entry["members"]
        shares[f"offsets{number}"] = entry["offsets"]
        shares[f"intervals{number}"] = np.array(entry["intervals"], dtype=float).reshape(-1, 3)
        shares[f"pieces{number}"] = np.array(entry["pieces"], dtype=np.int64)
    return shares


def combine(name, net, shares, currents):
    """Every join and every metal piece of one net, each with the largest current over the
    balanced and the step solution at every set of resistances."""
    units = [unit.split(" ", 1) for unit in shares["units"]]
    for _, current in units:
        if current not in currents:
            raise JoinError(f"no current {current}")
    weights = []
    for solution in ("balanced", "step"):
        weight = np.array([currents[current] if own == solution else 0.0 for own, current in units])
        injected = shares["injected"] @ weight if len(weight) else np.zeros(len(shares["injected"]))
        scale = 1e-6 * max(1.0, np.abs(injected).sum())
        for piece in shares["floating"]:
            total = injected[shares["injected_piece"] == piece].sum()
            if abs(total) > scale:
                raise JoinError(f"a piece with no label takes {total:.4f} mA that has nowhere to go")
        weights.append(weight)

    # Largest current through each join
    joins = []
    through = [shares["through"] @ weight for weight in weights]
    position = {(str(layer), int(number)): link for link, (layer, number)
                in enumerate(zip(shares["link_layer"], shares["link_number"]))}
    for layer in net["cuts"]:
        for members in clusters(net, layer):
            links = [position[(layer, number)] for number in members]
            current = max(float(np.abs(found[:, links].sum(axis=1)).max()) for found in through)
            cuts = [net["cuts"][layer][number] for number in members]
            box = (min(c[0] for c in cuts), min(c[1] for c in cuts), max(c[2] for c in cuts), max(c[3] for c in cuts))
            joins.append(Join(name, layer, len(members), box, current))

    # Most loaded cross-section of each metal piece
    worst = {}
    for number, entry in enumerate(shares["entries"]):
        intervals = shares[f"intervals{number}"]
        if not len(intervals):
            continue
        layer, axis = str(entry).split()
        members, offsets = shares[f"members{number}"], shares[f"offsets{number}"]
        largest = np.zeros(len(intervals))
        for weight in weights:
            runs = shares[f"runs{number}"] @ weight
            largest = np.maximum(largest, np.add.reduceat(np.abs(runs[:, members]), offsets, axis=1).max(axis=0))
        for (line, first, last), piece, current in zip(intervals, shares[f"pieces{number}"], largest):
            first, last, line = float(first), float(last), float(line)
            box = (line, first, line, last) if axis == "x" else (first, line, last, line)
            wire = Wire(name, layer, round(last - first, 4), box, float(current))
            key = (layer, int(piece))
            if key not in worst or wire.ratio > worst[key].ratio:
                worst[key] = wire
    return joins, list(worst.values())


def net_units(net, into):
    """A net's injections per mA, grouped by solution and branch current."""
    units = {}
    for solution, entries in into.items():
        for key, layer, cut, coefficient, current in entries:
            if key == net:
                units.setdefault((solution, current), []).append((layer, cut, coefficient))
    return units


def check(geometry, rules, currents, required=(), pitch=PITCH_UM):
    """Joins of every net that carries current, worst first."""
    return check_all(geometry, rules, currents, required, pitch)[0]


def check_all(geometry, rules, currents, required=(), pitch=PITCH_UM):
    """Joins and metal pieces of every net that carries current, each worst first. Each required
    net must be found and must carry current."""
    names, into, per_unit = injections(geometry, rules, currents)
    carrying = {net for entries in into.values() for net, _, _, _ in entries}
    for name in required:
        if name not in {names.get(net) for net in carrying}:
            raise JoinError(f"net {name} is not found or carries no current")
    order = sorted(carrying, key=lambda key: str(names.get(key, key)))
    joins, wires = [], []
    for net in order:
        shares = net_shares(geometry["nets"][net], net_units(net, per_unit), pitch)
        found, pieces = combine(names.get(net, f"net {net}"), geometry["nets"][net], shares, currents)
        joins.extend(found)
        wires.extend(pieces)
    contacts = {}
    for solution, entries in into.items():
        for net, _, cut, current in entries:
            contacts.setdefault((net, tuple(cut)), {}).setdefault(solution, 0.0)
            contacts[(net, tuple(cut))][solution] += current
    ends = {}
    for device in geometry["devices"]:
        for end in device["ends"]:
            if end["net"] in carrying and end["cuts"]:
                key = (end["net"], tuple(tuple(cut) for cut in end["cuts"]))
                ends[key] = end
    for (net, cuts), end in ends.items():
        current = max(abs(sum(contacts.get((net, cut), {}).get(solution, 0.0) for cut in cuts))
                      for solution in into)
        if current == 0:
            continue
        box = (min(c[0] for c in cuts), min(c[1] for c in cuts), max(c[2] for c in cuts), max(c[3] for c in cuts))
        joins.append(Join(names.get(net, f"net {net}"), "cont", len(cuts), box, current))
    return sorted(joins, key=lambda join: -join.ratio), sorted(wires, key=lambda wire: -wire.ratio)


def report(joins, shown=12):
    """Print the worst joins and return the worst."""
    if not joins:
        raise JoinError("no join carries current")
    joins = sorted(joins, key=lambda join: -join.ratio)
    print(f"{'net':8} {'layer':8} {'cuts':>4} {'at (um)':>18} {'current':>9} {'limit':>9} {'ratio':>6}")
    for join in joins[:shown]:
        where = f"{(join.box[0] + join.box[2]) / 2:.2f}, {(join.box[1] + join.box[3]) / 2:.2f}"
        print(f"{join.net:8} {join.layer:8} {join.cuts:4d} {where:>18} {join.current:7.3f}mA {join.capacity:7.3f}mA "
              f"{join.ratio:6.2f}")
    return joins[0]


def report_wires(wires, shown=8):
    """Print the most loaded metal pieces and return the worst."""
    if not wires:
        raise JoinError("no metal piece carries current")
    wires = sorted(wires, key=lambda wire: -wire.ratio)
    print(f"{'net':8} {'layer':9} {'width':>7} {'at (um)':>18} {'current':>9} {'limit':>9} {'ratio':>6}")
    for wire in wires[:shown]:
        where = f"{(wire.box[0] + wire.box[2]) / 2:.2f}, {(wire.box[1] + wire.box[3]) / 2:.2f}"
        print(f"{wire.net:8} {wire.layer:9} {wire.width:5.2f}um {where:>18} {wire.current:7.3f}mA "
              f"{wire.capacity:7.3f}mA {wire.ratio:6.2f}")
    return wires[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("nets", help="net geometry written by current_density.py --nets")
    parser.add_argument("rules", help="JSON of device rules and net names")
    parser.add_argument("currents", help="branch currents in mA, one 'name value' a line")
    args = parser.parse_args()
    try:
        with open(args.nets) as handle:
            geometry = json.load(handle)
        with open(args.rules) as handle:
            rules = json.load(handle)
        rules["devices"] = {tuple(key.split()): value for key, value in rules["devices"].items()}
        currents = {}
        with open(args.currents) as handle:
            for line in handle:
                if line.strip() and not line.startswith("#"):
                    name, value = line.split()
                    currents[name] = float(value)
        joins, wires = check_all(geometry, rules, currents, rules.get("required", ()))
        worst = report(joins)
        widest = report_wires(wires)
    except (JoinError, OSError, ValueError, KeyError) as error:
        sys.exit(f"joins.py: {error}")
    print(f"joins = {len(joins)}")
    print(f"join_worst_ratio = {worst.ratio:.4f}")
    print(f"joins_over_limit = {sum(1 for join in joins if join.ratio > 1)}")
    print(f"wires = {len(wires)}")
    print(f"wire_worst_ratio = {widest.ratio:.4f}")
    print(f"wires_over_limit = {sum(1 for wire in wires if wire.ratio > 1)}")


if __name__ == "__main__":
    main()
