"""Branches of the drawn CTLE for its current-density check"""
from current_density import Probe

# Places of layout/ctle.tcl, in um
Y_IN = 41.6
Y_LOAD = 56.1
Y_TAIL = (27.7, 20.5)
Y_RS = 33.6
X_LOAD = 16.5
X_TAIL = 24.79
PITCH_TAIL = 1.38
PITCH_PAIR = 0.51
X_PAIR_OUTER = 6.09
X_PAIR_INNER = 2.03
RISER_TAILP = (-5.71, -3.31)
RISER_TAILN = (3.31, 5.71)
X_END = 46.69
X_VSS = -49.6


def tail_column(centre, k):
    return centre + (k - 15.5) * PITCH_TAIL


def pair_column(centre, k):
    return centre + (k - 2) * PITCH_PAIR


def load(side, x, out):
    name = f"load {side}"
    low, high = Y_LOAD - 2.85, Y_LOAD - 2.25
    top_low, top_high = Y_LOAD + 2.25, Y_LOAD + 2.85
    riser_low = Y_IN + 5.45 if side == "n" else Y_IN + 2.8
    return [
        Probe(f"{name}, lower head", out, "cuts", "cont", (x - 2, low, x + 2, high), (x, Y_LOAD - 2.58), "load"),
        Probe(f"{name}, lower head", out, "cuts", "via1", (x - 2, low, x + 2, high), (x, Y_LOAD - 2.58), "load"),
        Probe(f"{name}, lower head", out, "cuts", "via2", (x - 2, low, x + 2, high), (x, Y_LOAD - 2.58), "load"),
        Probe(f"{name}, head to riser", out, "cuts", "via3", (x - 2, Y_LOAD - 3.15, x + 2, Y_LOAD - 2.05),
              (x, Y_LOAD - 2.58), "load"),
        Probe(f"{name}, output riser", out, "wire", "metal4", (x - 2.5, riser_low, x + 2.5, Y_LOAD - 3.15),
              (x, Y_IN + 6.0), "load", flow="y"),
        Probe(f"{name}, upper head", "vdd", "cuts", "cont", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 2.58), "load"),
        Probe(f"{name}, upper head", "vdd", "cuts", "via1", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 2.58), "load"),
        Probe(f"{name}, upper head", "vdd", "cuts", "via2", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 2.58), "load"),
    ]


def output_strap(side, out, strap, columns, riser, seed_column):
    low, high = strap
    name = f"out{side} strap"
    return [
        Probe(name, out, "wire", "metal3", (riser[0], low, riser[1], high), ((riser[0] + riser[1]) / 2, (low + high) / 2),
              "load", flow="x"),
        Probe(f"out{side} drains", out, "cuts", "via2", (columns[0], low, columns[1], high), (seed_column, (low + high) / 2),
              "load"),
    ]


def half_columns(centre, y):
    return (tail_column(centre, 0) - 0.3, y - 0.5, tail_column(centre, 31) + 0.3, y + 0.5)


def tail_row(net, row, strap_y, half_centre, riser):
    y = Y_TAIL[row]
    ys = y + strap_y
    x_from, x_to = (-X_END + 0.1, riser[0] - 0.05) if half_centre < 0 else (riser[1] + 0.05, X_END - 0.1)
    name = f"{net} row {row + 1}"
    return [
        Probe(f"{name} strap", net, "wire", "metal3", (x_from, ys - 0.45, x_to, ys + 0.45), ((x_from + x_to) / 2, ys),
              "tail", 0.5, "x"),
        Probe(f"{name} riser cuts", net, "cuts", "via3", (riser[0] - 0.1, ys - 0.5, riser[1] + 0.1, ys + 0.5),
              ((riser[0] + riser[1]) / 2, ys), "tail", 0.5),
        Probe(f"{name} drains", net, "cuts", "via2", half_columns(half_centre, ys),
              (tail_column(half_centre, 0), ys), "tail", 0.5),
    ]


def vss_row(row):
    y = Y_TAIL[row]
    strap = (y - 2.95, y - 0.65)
    name = f"vss row {row + 1}"
    return [
        Probe(f"{name} strap", "vss", "wire", "metal3", (-X_END + 0.1, strap[0], X_END, strap[1]), (0.0, y - 1.8), "tail",
              flow="x"),
        Probe(f"{name} to riser", "vss", "cuts", "via3", (X_VSS - 0.1, strap[0], X_VSS + 3.1, strap[1]), (X_VSS + 1.5, y - 1.8),
              "tail"),
        Probe(f"{name} sources, left half", "vss", "cuts", "via2", half_columns(-X_TAIL, y - 1.1),
              (tail_column(-X_TAIL, 1), y - 1.1), "tail", 0.5),
        Probe(f"{name} sources, right half", "vss", "cuts", "via2", half_columns(X_TAIL, y - 1.1),
              (tail_column(X_TAIL, 1), y - 1.1), "tail", 0.5),
    ]


def rs_end(net, x, riser):
    box = (x - 0.3, Y_RS - 2.1, x + 0.3, Y_RS + 2.1)
    return [
        Probe(f"Rs end {net}", net, "cuts", "cont", box, (x, Y_RS), "degeneration"),
        Probe(f"Rs end {net}", net, "cuts", "via1", box, (x, Y_RS), "degeneration"),
        Probe(f"Rs end {net}", net, "cuts", "via2", box, (x, Y_RS), "degeneration"),
        Probe(f"Rs end {net} to riser", net, "cuts", "via3", (riser[0] - 0.1, Y_RS - 1.8, riser[1] + 0.1, Y_RS + 1.8),
              ((riser[0] + riser[1]) / 2, Y_RS), "degeneration"),
    ]


def column(name, net, x, y_centre, half_height, current, share):
    """One inner finger column of a device: two fingers' current through its contacts and via1."""
    box = (x - 0.2, y_centre - half_height, x + 0.2, y_centre + half_height)
    return [Probe(name, net, "cuts", layer, box, (x, y_centre), current, share) for layer in ("cont", "via1")]


FINGER_COLUMNS = (
    column("pair drain column", "outn", pair_column(-X_PAIR_OUTER, 2), Y_IN, 3.0, "load", 2 / 8)
    + column("pair source column", "tailp", pair_column(-X_PAIR_OUTER, 1), Y_IN, 3.0, "tail", 2 / 8)
    + column("pair drain column", "outp", pair_column(X_PAIR_INNER, 2), Y_IN, 3.0, "load", 2 / 8)
    + column("pair source column", "tailn", pair_column(X_PAIR_INNER, 1), Y_IN, 3.0, "tail", 2 / 8)
    + column("tail drain column", "tailp", tail_column(-X_TAIL, 2), Y_TAIL[0], 1.95, "tail", 2 / 62)
    + column("tail source column", "vss", tail_column(-X_TAIL, 1), Y_TAIL[0], 1.95, "tail", 2 / 62)
)

PROBES = FINGER_COLUMNS + (
    load("n", -X_LOAD, "outn") + load("p", X_LOAD, "outp")
    + [
        Probe("vdd bus", "vdd", "wire", "metal3", (-20.0, Y_LOAD + 2.0, 20.0, Y_LOAD + 6.3), (-10.0, Y_LOAD + 4.15),
              "vdd", 0.5, "x"),
        Probe("vdd feed", "vdd", "cuts", "via3", (-1.6, Y_LOAD + 2.2, 1.6, Y_LOAD + 6.1), (0.0, Y_LOAD + 4.15), "vdd"),
        Probe("vdd feed", "vdd", "wire", "metal4", (-1.6, Y_LOAD + 6.3, 1.6, Y_LOAD + 8.1), (0.0, Y_LOAD + 7.0), "vdd",
              flow="y"),
    ]
    + output_strap("n", "outn", (Y_IN + 4.05, Y_IN + 5.4), (-7.4, 7.4), (-15.0, 7.2), pair_column(-X_PAIR_OUTER, 0))
    + [Probe("outn riser cuts", "outn", "cuts", "via3", (-18.1, Y_IN + 4.05, -14.9, Y_IN + 5.4), (-16.5, Y_IN + 4.7), "load")]
    + output_strap("p", "outp", (Y_IN + 1.4, Y_IN + 2.75), (-3.3, 3.3), (-7.2, 15.0), pair_column(X_PAIR_INNER, 0))
    + [Probe("outp riser cuts", "outp", "cuts", "via3", (14.9, Y_IN + 1.4, 18.1, Y_IN + 2.75), (16.5, Y_IN + 2.05), "load")]
    + [
        Probe("tailp strap, pair sources", "tailp", "wire", "metal3", (-7.3, Y_IN - 0.4, 7.3, Y_IN + 1.25), (-1.0, Y_IN + 0.4),
              "tail", 0.5, "x"),
        Probe("tailp pair sources", "tailp", "cuts", "via2", (-7.5, Y_IN - 0.4, 7.5, Y_IN + 1.25),
              (pair_column(-X_PAIR_OUTER, 1), Y_IN + 0.4), "tail"),
        Probe("tailp strap to riser", "tailp", "cuts", "via3", (-5.8, Y_IN - 0.4, -3.2, Y_IN + 1.25), (-4.51, Y_IN + 0.4),
              "tail"),
        Probe("tailn strap, pair sources", "tailn", "wire", "metal3", (-7.3, Y_IN - 2.2, 7.3, Y_IN - 0.55), (-1.0, Y_IN - 1.4),
              "tail", 0.5, "x"),
        Probe("tailn pair sources", "tailn", "cuts", "via2", (-7.5, Y_IN - 2.2, 7.5, Y_IN - 0.55),
              (pair_column(X_PAIR_INNER, 1), Y_IN - 1.4), "tail"),
        Probe("tailn strap to riser", "tailn", "cuts", "via3", (3.2, Y_IN - 2.2, 5.8, Y_IN - 0.55), (4.51, Y_IN - 1.4), "tail"),
        Probe("tailp riser", "tailp", "wire", "metal4", (-5.8, 12.2, -3.2, Y_IN - 0.4), (-4.51, 30.5), "tail", flow="y"),
        Probe("tailn riser", "tailn", "wire", "metal4", (3.2, 12.2, 5.8, Y_IN - 2.2), (4.51, 30.5), "tail", flow="y"),
    ]
    + tail_row("tailp", 0, 1.1, -X_TAIL, RISER_TAILP) + tail_row("tailp", 1, 0.0, X_TAIL, RISER_TAILP)
    + tail_row("tailn", 0, 0.0, X_TAIL, RISER_TAILN) + tail_row("tailn", 1, 1.1, -X_TAIL, RISER_TAILN)
    + vss_row(0) + vss_row(1)
    + [Probe("vss riser", "vss", "wire", "metal4", (X_VSS - 0.1, 17.7, X_VSS + 3.1, 26.9), (X_VSS + 1.5, 22.0), "vss",
             flow="y")]
    + rs_end("tailp", -4.51, RISER_TAILP) + rs_end("tailn", 4.51, RISER_TAILN)
    + [
        Probe("Cs lower plates to tailn", "tailn", "wire", "metal5", (3.21, 10.7, 5.81, 12.0), (4.51, 11.5), "tail", flow="y"),
        Probe("Cs lower plates to tailn", "tailn", "cuts", "via4", (3.21, 12.0, 5.81, 14.1), (4.51, 13.0), "tail"),
        Probe("Cs upper plates to tailp", "tailp", "wire", "topmetal1", (-6.31, 9.9, -2.71, 12.9), (-4.51, 11.0), "tail",
              flow="y"),
        Probe("Cs upper plates to tailp", "tailp", "cuts", "topvia1", (-5.81, 13.1, -3.21, 16.1), (-4.51, 14.5), "tail"),
        Probe("Cs upper plates to tailp", "tailp", "wire", "metal5", (-5.81, 12.95, -3.21, 13.25), (-4.51, 13.1), "tail",
              flow="y"),
        Probe("Cs upper plates to tailp", "tailp", "cuts", "via4", (-5.81, 12.0, -3.21, 13.0), (-4.51, 12.5), "tail"),
    ]
)
