"""Current density of the drawn CTLE's branches"""
import argparse
import json
import sys
from dataclasses import dataclass

import klayout.db as db

from current_limits import CUT_LIMIT_MA, DERATING, wire_limit_ma

# GDS layers of SG13G2
LAYERS = {
    "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
DEVICE_LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "polyres": (128, 0), "mim": (36, 0), "vmim": (129, 0)}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1"]
LABEL_DATATYPE = 25


@dataclass
class Probe:
    """One place on a branch's path: its cuts in a box, or the narrowest cross-section of a wire.

    seed is a point on the branch's metal, on layer (a metal) for a wire and on the lower metal
    of the cut for cuts. flow is the direction of the current through a wire, x or y.
    """
    branch: str
    net: str
    what: str
    layer: str
    box: tuple
    seed: tuple
    current: str
    share: float = 1.0
    flow: str = ""


class LayoutError(Exception):
    pass


def lower_metal(cut):
    return "metal1" if cut == "cont" else STACK[STACK.index(cut) - 1]


class Layout:
    """The GDS with its metals joined into nets through the cuts, as in the layout's wiring."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        if self.top is None:
            raise LayoutError(f"{path} holds no top cell")
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        self.flat = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                index = self.layout.layer(layer, datatype)
            self.regions[name] = self.l2n.make_layer(index, name)
            self.flat[name] = db.Region(self.top.begin_shapes_rec(index))
        for name in STACK:
            self.l2n.connect(self.regions[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.regions[lower], self.regions[upper])
        self.l2n.connect(self.regions["cont"])
        self.l2n.connect(self.regions["cont"], self.regions["metal1"])

        # Join diffusion and conducting poly through the contacts, leaving out resistor bodies
        device = {}
        for name, (layer, datatype) in DEVICE_LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                index = self.layout.layer(layer, datatype)
            device[name] = self.l2n.make_layer(index, name)
            self.flat[name] = db.Region(self.top.begin_shapes_rec(index))
        del device["mim"], device["vmim"]
        self.regions["diffusion"] = device["activ"] - device["gatpoly"]
        self.regions["poly"] = device["gatpoly"] - device["polyres"]
        for name in ("diffusion", "poly"):
            self.l2n.register(self.regions[name], name)
            self.l2n.connect(self.regions[name])
            self.l2n.connect(self.regions["cont"], self.regions[name])
        self.l2n.extract_netlist()
        self.labels = {}
        self.names = self._port_names()

    def _port_names(self):
        names = {}
        for name in STACK:
            if name.startswith("via") or name == "topvia1":
                continue
            layer, _ = LAYERS[name]
            index = self.layout.find_layer(layer, LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                net = self.l2n.probe_net(self.regions[name], db.DPoint(point.x * self.dbu, point.y * self.dbu))
                if net is not None:
                    names.setdefault(net.cluster_id, shape.text.string)
                    self.labels.setdefault(net.cluster_id, []).append(
                        (name, point.x * self.dbu, point.y * self.dbu))
        return names

    def net_at(self, layer, point):
        net = self.l2n.probe_net(self.regions[layer], db.DPoint(*point))
        if net is None:
            raise LayoutError(f"no {layer} at {point}")
        return net

    def shapes(self, net, layer, box):
        window = db.Region(db.DBox(*box).to_itype(self.dbu))
        return self.l2n.shapes_of_net(net, self.regions[layer], True) & window

    def cuts(self, net, layer, box):
        return self.shapes(net, layer, box).count()

    def narrowest(self, net, layer, box, flow):
        """Least cross-section of the net's metal across the flow, along the whole box, in um."""
        metal = self.shapes(net, layer, box)
        if metal.is_empty():
            return 0.0
        x1, y1, x2, y2 = [round(v / self.dbu) for v in box]
        low, high = (y1, y2) if flow == "y" else (x1, x2)
        stops = {low, high}
        for polygon in metal.each():
            for point in polygon.each_point_hull():
                stops.add(min(max(point.y if flow == "y" else point.x, low), high))
        stops = sorted(stops)
        least = None
        for a, b in zip(stops, stops[1:]):
            if b - a < 2:
                continue
            middle = (a + b) // 2
            line = db.Box(x1, middle, x2, middle + 1) if flow == "y" else db.Box(middle, y1, middle + 1, y2)
            width = (metal & db.Region(line)).area() * self.dbu
            least = width if least is None else min(least, width)
        return 0.0 if least is None else least


def boxes(region, dbu):
    """A Manhattan region as boxes in um."""
    result = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise LayoutError(f"shape at {polygon.bbox()} is not Manhattan")
        box = polygon.bbox()
        result.append([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu])
    return result


def contacts(layout, shape):
    """The contact cuts on one diffusion strip or poly head, and the net they reach."""
    cuts = layout.flat["cont"].interacting(db.Region(shape))
    if cuts.is_empty():
        return None, [], "metal1"
    centre = next(cuts.each()).bbox().center()
    net = layout.l2n.probe_net(layout.regions["cont"], db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
    return net.cluster_id, boxes(cuts, layout.dbu), "metal1"


def devices(layout):
    """Every MOS finger and poly resistor with the nets and contacts of its two ends."""
    dbu = layout.dbu
    strips = layout.flat["activ"] - layout.flat["gatpoly"]
    gates = layout.flat["activ"] & layout.flat["gatpoly"]
    found = []
    for gate in gates.each():
        ends = list(strips.interacting(db.Region(gate)).each())
        if len(ends) != 2:
            raise LayoutError(f"gate at {gate.bbox()} touches {len(ends)} diffusion strips")
        centre = gate.bbox().center()
        control = layout.l2n.probe_net(layout.regions["poly"], db.DPoint(centre.x * dbu, centre.y * dbu))
        found.append({"kind": "finger", "gate": None if control is None else control.cluster_id,
                      "ends": [contacts(layout, end) for end in ends]})
    heads = layout.flat["gatpoly"] - layout.flat["polyres"]
    for body in layout.flat["polyres"].each():
        ends = list(heads.interacting(db.Region(body)).each())
        if len(ends) != 2:
            raise LayoutError(f"resistor at {body.bbox()} has {len(ends)} heads")
        found.append({"kind": "resistor", "gate": None, "ends": [contacts(layout, end) for end in ends]})

    # Take a MIM's bottom plate on metal5 under it and its top plate through its Vmim cuts
    for plate in layout.flat["mim"].each():
        area = db.Region(plate)
        bottom = layout.flat["metal5"] & area
        top = layout.flat["vmim"].interacting(area)
        if bottom.is_empty() or top.is_empty():
            raise LayoutError(f"MIM at {plate.bbox()} has no metal5 plate or no Vmim cut")
        ends = []
        for layer, region in (("metal5", bottom), ("topmetal1", top)):
            centre = next(region.each()).bbox().center()
            net = layout.l2n.probe_net(layout.regions[layer], db.DPoint(centre.x * dbu, centre.y * dbu))
            if net is None:
                raise LayoutError(f"MIM at {plate.bbox()} has no {layer} over its plate")
            ends.append((net.cluster_id, boxes(region, dbu), layer))
        found.append({"kind": "mim", "gate": None, "ends": ends})
    return found


def net_geometry(layout):
    """Metals, cuts and labels of every net that a device end reaches, in um.

    Each cut carries the index of the merged metal piece below and above it, so the cuts
    between one pair of pieces can be grouped into joins.
    """
    dbu = layout.dbu
    found = devices(layout)
    ids = {end[0] for device in found for end in device["ends"] if end[0] is not None}
    nets = {}
    for cluster in sorted(ids):
        net = layout.l2n.netlist().top_circuit().net_by_cluster_id(cluster)
        if net is None:
            raise LayoutError(f"no net for cluster {cluster}")
        pieces = {}
        metals = {}
        for name in STACK:
            if name.startswith("via") or name == "topvia1":
                continue
            region = layout.l2n.shapes_of_net(net, layout.regions[name], True)
            metals[name] = boxes(region, dbu)
            pieces[name] = list(region.merged().each())
        cuts = {}
        for cut in STACK:
            if not (cut.startswith("via") or cut == "topvia1"):
                continue
            region = layout.l2n.shapes_of_net(net, layout.regions[cut], True)
            if region.is_empty():
                continue
            owner = {}
            for side, metal in (("lower", lower_metal(cut)), ("upper", STACK[STACK.index(cut) + 1])):
                for index, piece in enumerate(pieces[metal]):
                    for shape in region.interacting(db.Region(piece)).each():
                        owner.setdefault(shape.bbox().to_s(), {})[side] = index
            cuts[cut] = []
            for shape in region.each():
                box = shape.bbox()
                sides = owner.get(box.to_s(), {})
                if "lower" not in sides or "upper" not in sides:
                    raise LayoutError(f"{cut} at {box} does not land on metal of its own net")
                cuts[cut].append([box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu,
                                  sides["lower"], sides["upper"]])
        nets[str(cluster)] = {"name": layout.names.get(cluster), "metals": metals, "cuts": cuts,
                              "labels": layout.labels.get(cluster, [])}
    names = {str(cluster): name for cluster, name in layout.names.items()}
    for device in found:
        device["gate"] = names.get(str(device["gate"]), device["gate"])
        device["ends"] = [{"net": None if net is None else str(net), "cuts": cuts, "layer": layer}
                          for net, cuts, layer in device["ends"]]
    return {"nets": nets, "devices": found}


def measure(layout, probe):
    """The net under a probe's seed, and its cut count or narrowest width in um there."""
    seed_layer = probe.layer if probe.what == "wire" else lower_metal(probe.layer)
    net = layout.net_at(seed_layer, probe.seed)
    if probe.what == "cuts":
        return net, layout.cuts(net, probe.layer, probe.box)
    if probe.what == "wire":
        return net, layout.narrowest(net, probe.layer, probe.box, probe.flow)
    raise LayoutError(f"{probe.branch}: unknown probe kind {probe.what}")


def check(layout, probes, currents, derating=DERATING):
    """Each probe's current, capacity and ratio, and the nets its seeds fell on.

    A seed on the wrong net, two branches' seeds of one named net on different metal, or an
    unknown current is an error, never a pass.
    """
    rows = []
    seen = {}
    for probe in probes:
        if probe.current not in currents:
            raise LayoutError(f"{probe.branch}: no current {probe.current}")
        net, size = measure(layout, probe)
        name = layout.names.get(net.cluster_id)
        if probe.net in seen and seen[probe.net] != net.cluster_id:
            raise LayoutError(f"{probe.branch}: {probe.what} {probe.layer} seed at {probe.seed} "
                              f"is not on the same metal as the other {probe.net} seeds")
        seen[probe.net] = net.cluster_id
        if name is not None and name != probe.net:
            raise LayoutError(f"{probe.branch}: seed at {probe.seed} is on port {name}, not {probe.net}")
        if name is None and probe.net in layout.names.values():
            raise LayoutError(f"{probe.branch}: seed at {probe.seed} is not on port {probe.net}")
        current = currents[probe.current] * probe.share
        if probe.what == "cuts":
            capacity = size * CUT_LIMIT_MA[probe.layer] * derating
            drawn = f"{size} cuts"
        else:
            capacity = wire_limit_ma(probe.layer, size) * derating
            drawn = f"{size:.2f} um"
        ratio = current / capacity if capacity > 0 else float("inf")
        rows.append((probe, current, drawn, capacity, ratio))
    names = set(seen)
    for left in names:
        for right in names:
            if left < right and seen[left] == seen[right]:
                raise LayoutError(f"nets {left} and {right} are one piece of metal")
    return rows


def read_currents(path):
    currents = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 2:
                raise LayoutError(f"{path}: unreadable line: {line.rstrip()}")
            currents[parts[0]] = float(parts[1])
    return currents


def report(rows):
    print(f"{'branch':34} {'layer':9} {'current':>9} {'drawn':>9} {'limit':>9} {'ratio':>6}")
    for probe, current, size, capacity, ratio in rows:
        print(f"{probe.branch:34} {probe.layer:9} {current:7.3f}mA {size:>9} {capacity:7.3f}mA {ratio:6.2f}")
    return max(row[4] for row in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("currents", nargs="?", help="branch currents in mA, one 'name value' a line")
    parser.add_argument("--nets", help="write the geometry of every net that a device reaches to this JSON file")
    args = parser.parse_args()
    if not args.currents and not args.nets:
        parser.error("give the currents, --nets or both")
    from ctle_branches import PROBES
    try:
        layout = Layout(args.gds)
        rows = check(layout, PROBES, read_currents(args.currents)) if args.currents else None
        if args.nets:
            with open(args.nets, "w") as handle:
                json.dump(net_geometry(layout), handle)
    except (LayoutError, OSError, ValueError, RuntimeError) as error:
        sys.exit(f"current_density.py: {error}")
    if rows is None:
        return
    worst = report(rows)
    print(f"probe_worst_ratio = {worst:.4f}")
    print(f"probe_over_limit = {sum(1 for row in rows if row[4] > 1)}")


if __name__ == "__main__":
    main()
