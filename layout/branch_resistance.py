"""Cut and strap resistance of the drawn CTLE's branches, added to its merged extraction"""
import argparse
import sys

from current_density import Layout, LayoutError, measure
from ctle_branches import PROBES

# SG13G2 Process Specification, sections 2.13 and 2.14, maximum figures
CUT_OHM = {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0}
SHEET_OHM = {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "metal4": 0.103, "metal5": 0.103,
             "topmetal1": 0.021}

# Probes in series with each device terminal, by branch name; contacts are left to the device
# models, and each tail riser is counted whole in every branch that it feeds
TERMINALS = {
    ("load", "outn"): ["load n, lower head", "load n, head to riser"],
    ("load", "outp"): ["load p, lower head", "load p, head to riser"],
    ("load_vdd", "outn"): ["load n, upper head", "vdd bus"],
    ("load_vdd", "outp"): ["load p, upper head", "vdd bus"],
    ("drain", "outn"): ["outn strap", "outn drains", "outn riser cuts", "load n, output riser"],
    ("drain", "outp"): ["outp strap", "outp drains", "outp riser cuts", "load p, output riser"],
    ("source", "tailp"): ["tailp strap, pair sources", "tailp pair sources", "tailp strap to riser"],
    ("source", "tailn"): ["tailn strap, pair sources", "tailn pair sources", "tailn strap to riser"],
    ("rs", "tailp"): ["Rs end tailp", "Rs end tailp to riser", "tailp riser"],
    ("rs", "tailn"): ["Rs end tailn", "Rs end tailn to riser", "tailn riser"],
    ("cs", "tailp"): ["Cs upper plates to tailp", "tailp riser"],
    ("cs", "tailn"): ["Cs lower plates to tailn", "tailn riser"],
    ("tail", "tailp"): ["tailp row 1", "tailp row 2", "tailp riser"],
    ("tail", "tailn"): ["tailn row 1", "tailn row 2", "tailn riser"],
}


def probe_ohm(layout, probe):
    if probe.what == "cuts" and probe.layer not in CUT_OHM:
        return 0.0
    _, size = measure(layout, probe)
    if probe.what == "cuts":
        if size == 0:
            raise LayoutError(f"{probe.branch}: no {probe.layer} cuts")
        return CUT_OHM[probe.layer] / size
    width = size
    if width <= 0:
        raise LayoutError(f"{probe.branch}: no {probe.layer}")
    x1, y1, x2, y2 = probe.box
    length = (y2 - y1) if probe.flow == "y" else (x2 - x1)
    return SHEET_OHM[probe.layer] * length / width


def branch_ohm(layout):
    """Series resistance of each terminal. Rows of a tail are in parallel, everything else in series."""
    result = {}
    for key, branches in TERMINALS.items():
        total = 0.0
        rows = []
        for branch in branches:
            matched = [probe for probe in PROBES if probe.branch == branch or probe.branch.startswith(branch + " ")]
            if not matched:
                raise LayoutError(f"no probe named {branch}")
            ohm = sum(probe_ohm(layout, probe) for probe in matched)
            if branch.endswith(("row 1", "row 2")):
                rows.append(ohm)
            else:
                total += ohm
        if rows:
            total += 1.0 / sum(1.0 / ohm for ohm in rows)
        result[key] = total
    return result


def terminal_kind(fields):
    """Which branch each node field of a merged device line belongs to, by position."""
    name = fields[0]
    nodes = []
    for field in fields[1:]:
        if "=" in field:
            break
        nodes.append(field)
    model = nodes.pop()
    kinds = [None] * len(nodes)
    if model == "rppd" and set(nodes[:2]) == {"tailp", "tailn"}:
        kinds[:2] = [("rs", node) for node in nodes[:2]]
    elif model == "rppd" and "vdd" in nodes[:2]:
        out = [node for node in nodes[:2] if node != "vdd"][0]
        kinds[:2] = [("load_vdd", out) if node == "vdd" else ("load", out) for node in nodes[:2]]
    elif model == "cap_cmim":
        kinds[:2] = [("cs", node) for node in nodes[:2]]
    elif model == "sg13_lv_nmos" and nodes[1] in ("inp", "inn"):
        for index, kind in ((0, "drain"), (2, "source")):
            if nodes[index] not in ("outp", "outn", "tailp", "tailn"):
                raise LayoutError(f"{name}: terminal {nodes[index]} is not an output or a tail")
            kinds[index] = (kind, nodes[index])
    elif model == "sg13_lv_nmos" and nodes[1] == "ibias":
        kinds = [("tail", node) if node in ("tailp", "tailn") else None for node in nodes]
    return name, nodes, model, kinds


def annotate(text, ohm):
    lines = []
    added = []
    used = set()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            lines.append(line)
            continue
        name, nodes, model, kinds = terminal_kind(fields)
        for index, kind in enumerate(kinds):
            if kind is None:
                continue
            if kind not in ohm:
                raise LayoutError(f"{name}: no resistance for {kind}")
            inner = f"{nodes[index]}_{kind[0]}_{kind[1]}"
            if inner not in used:
                added.append(f"Rvia_{inner} {inner} {nodes[index]} {ohm[kind]:.4f}")
                used.add(inner)
            fields[1 + index] = inner
        lines.append(" ".join(fields))
    ends = max(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:ends] + added + lines[ends:]) + "\n", added


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("merged")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        ohm = branch_ohm(Layout(args.gds))
        with open(args.merged) as handle:
            text, added = annotate(handle.read(), ohm)
    except (LayoutError, OSError, ValueError, IndexError) as error:
        sys.exit(f"branch_resistance.py: {error}")
    if len(added) != len(TERMINALS):
        sys.exit(f"branch_resistance.py: {len(added)} resistors placed for {len(TERMINALS)} terminals")
    with open(args.output, "w") as handle:
        handle.write(text)
    for line in added:
        print(line)


if __name__ == "__main__":
    main()
