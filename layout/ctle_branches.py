"""Branches of the drawn CTLE for its current-density check"""
from current_density import Probe

# Places of layout/ctle.tcl, in um
Y_IN = 41.0
Y_LOAD = 50.6
Y_TAIL = (27.7, 20.5)
Y_RS = 33.6
X_LOAD = 16.5
X_TAIL = 24.1
PITCH_TAIL = 1.38
PITCH_PAIR = 0.51
X_PAIR_OUTER = 10.68
X_PAIR_INNER = 3.56
RISER_TAILP = (-2.9, -0.5)
RISER_TAILN = (0.5, 2.9)


def tail_column(centre, k):
    return centre + (k - 15.5) * PITCH_TAIL


def pair_column(centre, k):
    return centre + (k - 5) * PITCH_PAIR


def load(side, x, out):
    name = f"load {side}"
    low, high = Y_LOAD - 1.7, Y_LOAD - 1.1
    top_low, top_high = Y_LOAD + 1.1, Y_LOAD + 1.7
    riser_low = Y_IN + 4.4 if side == "n" else Y_IN + 2.3
    return [
        Probe(f"{name}, lower head", out, "cuts", "cont", (x - 2, low, x + 2, high), (x, Y_LOAD - 1.43), "load"),
        Probe(f"{name}, lower head", out, "cuts", "via1", (x - 2, low, x + 2, high), (x, Y_LOAD - 1.43), "load"),
        Probe(f"{name}, lower head", out, "cuts", "via2", (x - 2, low, x + 2, high), (x, Y_LOAD - 1.43), "load"),
        Probe(f"{name}, head to riser", out, "cuts", "via3", (x - 2, Y_LOAD - 2.0, x + 2, Y_LOAD - 0.9),
              (x, Y_LOAD - 1.43), "load"),
        Probe(f"{name}, output riser", out, "wire", "metal4", (x - 2.5, riser_low, x + 2.5, Y_LOAD - 2.0),
              (x, Y_IN + 5.5), "load", flow="y"),
        Probe(f"{name}, upper head", "vdd", "cuts", "cont", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 1.43), "load"),
        Probe(f"{name}, upper head", "vdd", "cuts", "via1", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 1.43), "load"),
        Probe(f"{name}, upper head", "vdd", "cuts", "via2", (x - 2, top_low, x + 2, top_high), (x, Y_LOAD + 1.43), "load"),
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
    x_from, x_to = (-46.0, riser[0] - 0.05) if half_centre < 0 else (riser[1] + 0.05, 46.0)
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
        Probe(f"{name} strap", "vss", "wire", "metal3", (-45.9, strap[0], 46.0, strap[1]), (0.0, y - 1.8), "tail", flow="x"),
        Probe(f"{name} to riser", "vss", "cuts", "via3", (-49.0, strap[0], -45.8, strap[1]), (-47.4, y - 1.8), "tail"),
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
    column("pair drain column", "outn", pair_column(-X_PAIR_OUTER, 2), Y_IN, 2.45, "load", 2 / 20)
    + column("pair source column", "tailp", pair_column(-X_PAIR_OUTER, 1), Y_IN, 2.45, "tail", 2 / 20)
    + column("pair drain column", "outp", pair_column(X_PAIR_INNER, 2), Y_IN, 2.45, "load", 2 / 20)
    + column("pair source column", "tailn", pair_column(X_PAIR_INNER, 1), Y_IN, 2.45, "tail", 2 / 20)
    + column("tail drain column", "tailp", tail_column(-X_TAIL, 2), Y_TAIL[0], 1.95, "tail", 2 / 62)
    + column("tail source column", "vss", tail_column(-X_TAIL, 1), Y_TAIL[0], 1.95, "tail", 2 / 62)
)

PROBES = FINGER_COLUMNS + (
    load("n", -X_LOAD, "outn") + load("p", X_LOAD, "outp")
    + [Probe("vdd bus", "vdd", "wire", "metal3", (-49.0, Y_LOAD + 0.6, 20.0, Y_LOAD + 5.4), (-40.0, Y_LOAD + 3.0),
             "vdd", flow="x")]
    + output_strap("n", "outn", (Y_IN + 2.45, Y_IN + 4.3), (-14.0, 14.0), (-15.0, 13.7),
                   pair_column(-X_PAIR_OUTER, 0))
    + [Probe("outn riser cuts", "outn", "cuts", "via3", (-18.1, Y_IN + 2.45, -14.9, Y_IN + 4.3), (-16.5, Y_IN + 3.4), "load")]
    + output_strap("p", "outp", (Y_IN + 0.1, Y_IN + 2.3), (-7.0, 7.0), (-6.7, 15.0), pair_column(X_PAIR_INNER, 0))
    + [Probe("outp riser cuts", "outp", "cuts", "via3", (14.9, Y_IN + 0.1, 18.1, Y_IN + 2.3), (16.5, Y_IN + 1.2), "load")]
    + [
        Probe("tailp strap, pair sources", "tailp", "wire", "metal3", (-13.8, Y_IN - 1.0, 13.8, Y_IN - 0.1), (-5.0, Y_IN - 0.55),
              "tail", 0.5, "x"),
        Probe("tailp pair sources", "tailp", "cuts", "via2", (-14.0, Y_IN - 1.0, 14.0, Y_IN - 0.1),
              (pair_column(-X_PAIR_OUTER, 1), Y_IN - 0.55), "tail"),
        Probe("tailp strap to riser", "tailp", "cuts", "via3", (-3.0, Y_IN - 1.0, -0.4, Y_IN - 0.1), (-1.7, Y_IN - 0.55), "tail"),
        Probe("tailn strap, pair sources", "tailn", "wire", "metal3", (-13.8, Y_IN - 2.75, 13.8, Y_IN - 1.2), (-5.0, Y_IN - 2.0),
              "tail", 0.5, "x"),
        Probe("tailn pair sources", "tailn", "cuts", "via2", (-14.0, Y_IN - 2.75, 14.0, Y_IN - 1.2),
              (pair_column(X_PAIR_INNER, 1), Y_IN - 1.7), "tail"),
        Probe("tailn strap to riser", "tailn", "cuts", "via3", (0.4, Y_IN - 2.75, 3.0, Y_IN - 1.2), (1.7, Y_IN - 2.0), "tail"),
        Probe("tailp riser", "tailp", "wire", "metal4", (-3.0, 12.2, -0.4, Y_IN - 1.0), (-1.7, 30.5), "tail", flow="y"),
        Probe("tailn riser", "tailn", "wire", "metal4", (0.4, 12.2, 3.0, Y_IN - 2.8), (1.7, 30.5), "tail", flow="y"),
    ]
    + tail_row("tailp", 0, 1.1, -X_TAIL, RISER_TAILP) + tail_row("tailp", 1, 0.0, X_TAIL, RISER_TAILP)
    + tail_row("tailn", 0, 0.0, X_TAIL, RISER_TAILN) + tail_row("tailn", 1, 1.1, -X_TAIL, RISER_TAILN)
    + vss_row(0) + vss_row(1)
    + [Probe("vss riser", "vss", "wire", "metal4", (-49.0, 17.7, -45.8, 26.9), (-47.4, 22.0), "vss", flow="y")]
    + rs_end("tailp", -2.375, RISER_TAILP) + rs_end("tailn", 2.375, RISER_TAILN)
    + [
        Probe("Cs lower plates to tailn", "tailn", "wire", "metal5", (0.3, 10.7, 3.1, 12.0), (1.7, 11.5), "tail", flow="y"),
        Probe("Cs lower plates to tailn", "tailn", "cuts", "via4", (0.3, 12.0, 3.1, 14.1), (1.7, 13.0), "tail"),
        Probe("Cs upper plates to tailp", "tailp", "wire", "topmetal1", (-3.6, 9.9, 0.2, 12.9), (-1.7, 11.0), "tail", flow="y"),
        Probe("Cs upper plates to tailp", "tailp", "cuts", "topvia1", (-3.0, 13.1, -0.4, 16.1), (-1.7, 14.5), "tail"),
        Probe("Cs upper plates to tailp", "tailp", "wire", "metal5", (-3.0, 12.95, -0.4, 13.25), (-1.7, 13.1), "tail", flow="y"),
        Probe("Cs upper plates to tailp", "tailp", "cuts", "via4", (-3.0, 12.0, -0.4, 13.0), (-1.7, 12.5), "tail"),
    ]
)
