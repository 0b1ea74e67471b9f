#!/usr/bin/env python3
# Lane timing margin scan

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from ovaleye import link, pam4, waveform  # noqa: E402

RUN = Path("spec/lane/tt")
FIGURE_LINE = re.compile(r"^([A-Za-z]\w*) =(.*)$")
SLICERS = [(phase, name) for phase in (0, 1) for name in lane.NAMES]
CURVE_STEP_PS = 2.0
CURVE_REACH_PS = 200.0


class ScanError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a run's log, each name once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            found_value = float(value)
        except ValueError:
            raise ScanError(f"line {number} gives {name} no number: {line!r}") from None
        if not np.isfinite(found_value):
            raise ScanError(f"line {number} gives {name} a value that is not finite: {value}")
        if name in found:
            raise ScanError(f"{name} is printed twice, the second time on line {number}")
        found[name] = found_value
    return found


def scan_point(text):
    """Shift, errors and eye of one shifted lane run from what it printed."""
    values = figures(text)
    wanted = ["edge_shift_ps", "errors", "symbols", "eye_height_mv", "eye_width_ui"]
    wanted += [f"p{phase}_{name}_{kind}_mv" for phase, name in SLICERS for kind in ("eye", "model_eye")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ScanError(f"the run printed no {', '.join(missing)}")

    # Smallest sub-eye of each phase, then the worse phase
    phases = []
    for phase in (0, 1):
        heights = {name: values[f"p{phase}_{name}_eye_mv"] for name in lane.NAMES}
        name = min(heights, key=heights.get)
        phases.append((heights[name], name))
    worst = min((0, 1), key=lambda phase: phases[phase][0])
    if abs(phases[worst][0] - values["eye_height_mv"]) > 0.002:
        raise ScanError(f"eye_height_mv = {values['eye_height_mv']} is not the smallest sub-eye {phases[worst][0]}")

    return {"shift_ps": values["edge_shift_ps"], "errors": int(values["errors"]), "symbols": int(values["symbols"]),
            "eye_mv": phases[worst][0], "worst": f"p{worst} {phases[worst][1]}",
            "phase_eye_mv": [height for height, _ in phases], "width_ui": values["eye_width_ui"],
            "model_eye_mv": min(values[f"p{phase}_{name}_model_eye_mv"] for phase, name in SLICERS)}


def read_scan(folders):
    """Scan points of the run folders, in order of shift."""
    points = []
    for folder in folders:
        log = Path(folder) / RUN / "command.log"
        if not log.is_file():
            raise ScanError(f"{log} does not exist")
        try:
            points.append(scan_point(log.read_text(errors="replace")) | {"folder": Path(folder)})
        except ScanError as error:
            raise ScanError(f"{log}: {error}") from None
    shifts = [point["shift_ps"] for point in points]
    if len(set(shifts)) != len(shifts):
        raise ScanError(f"two runs have the same shift: {shifts}")
    return sorted(points, key=lambda point: point["shift_ps"])


def model_pulse(folder):
    """Pulse, static levels and sampling instant of the model, from a run's front-end deck."""
    run = Path(folder) / RUN
    data = waveform.read_wrdata(run / "front_end/front_end.txt", ["ctle_out"], single_scale=True)
    pulse, static = lane.front_end_response(data["time"], data["ctle_out"])
    instant = json.loads((run / "lane/summary.json").read_text())["instant"]
    return pulse, static, instant


def model_curve(pulse, static, instant, offsets_ps):
    """Noiseless smallest sub-eye of the model over both phases, in mV, at each sampling offset in ps."""
    pattern = pam4.prbs7_levels(pam4.PERIOD)
    curve = []
    for offset in offsets_ps:
        heights = []
        for phase in (0, 1):
            samples, levels = link.prbs_eye(pattern, pulse, instant + offset * 1e-12 + phase * lane.SKEW, phase,
                                            lane.UI, static)
            heights += [height for height, _ in link.sub_eyes(samples, levels)]
        curve.append(min(heights) * 1e3)
    return np.array(curve)


def open_window(offsets_ps, curve, limit):
    """Earliest and latest offset, interpolated, of the run of the curve around offset 0 that
    stays at or above limit."""
    offsets_ps, curve = np.asarray(offsets_ps, dtype=float), np.asarray(curve, dtype=float)
    centre = int(np.argmin(np.abs(offsets_ps)))
    if curve[centre] < limit:
        raise ScanError(f"the model curve is below {limit:g} mV at offset {offsets_ps[centre]:g} ps")
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < curve.size and curve[index + direction] >= limit:
            index += direction
        outside = index + direction
        if not 0 <= outside < curve.size:
            raise ScanError(f"the model curve stays above {limit:g} mV to the end of its {offsets_ps[index]:g} ps reach")
        fraction = (curve[index] - limit) / (curve[index] - curve[outside])
        edges.append(offsets_ps[index] + fraction * (offsets_ps[outside] - offsets_ps[index]))
    return edges[0], edges[1]


def netlist_words(folder):
    """Which netlists a run simulated, in words for the plot's title."""
    names = sorted(path.name for path in (Path(folder) / "netlists").glob("*.spice"))
    if not names:
        raise ScanError(f"{folder} holds no netlists folder with the run's cells")
    extracted = [name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")]
    return f"schematic lane with extracted {', '.join(extracted)}" if extracted else "schematic lane"


def eye_limit_mv():
    """The specification's least sub-eye height of the lane."""
    limits = tomllib.loads((ROOT / "signoff/ovaleye.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "lane.eye_height_mv"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise ScanError("signoff/ovaleye.limits.toml holds no single minimum for lane.eye_height_mv")
    return float(rows[0]["min"])


def draw(points, offsets_ps, curve, limit, title, output):
    shifts = [point["shift_ps"] for point in points]
    figure, (eyes, errors) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 1]})
    eyes.plot(offsets_ps, curve, color="grey", label="model, noiseless")
    for phase, marker in ((0, "o"), (1, "s")):
        eyes.plot(shifts, [point["phase_eye_mv"][phase] for point in points], marker, linestyle="none",
                  label=f"lane, phase {phase}")
    eyes.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"limit {limit:g} mV")
    eyes.set_ylim(-20, max(max(curve), *(max(point["phase_eye_mv"]) for point in points)) + 15)
    eyes.set_ylabel("smallest sub-eye (mV)")
    eyes.set_title(title, fontsize=9)
    eyes.grid(True, linewidth=0.3)
    eyes.legend(fontsize=7)
    errors.plot(shifts, [point["errors"] for point in points], "D", color="tab:red")
    errors.set_ylim(-0.3, max(1, *(point["errors"] for point in points)) * 1.2)
    errors.yaxis.get_major_locator().set_params(integer=True)
    errors.set_ylabel("symbol errors")
    errors.set_xlabel("edge shift (ps)")
    errors.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, metadata={"Description": "Written by benches/margin_scan.py (make margin-scan)"})
    plt.close(figure)
    print(f"margin_scan: wrote {output} ({Path(output).stat().st_size} bytes)")


def main():
    parser = argparse.ArgumentParser(description="Timing margin scan of the typical lane")
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders of the shifted lane runs")
    parser.add_argument("--png", help="plot to write")
    arguments = parser.parse_args()
    try:
        points = read_scan(arguments.folders)
        print(f"margin_scan: read {len(points)} runs")

        # Model curve from the unshifted run's front end, checked against the eyes that run printed
        reference = min(points, key=lambda point: abs(point["shift_ps"]))
        offsets_ps = np.arange(-CURVE_REACH_PS, CURVE_REACH_PS + CURVE_STEP_PS / 2, CURVE_STEP_PS)
        print(f"margin_scan: model curve from {reference['folder']}")
        model = model_pulse(reference["folder"])
        curve = model_curve(*model, offsets_ps)
        nominal = float(model_curve(*model, [0.0])[0])
        if abs(nominal - reference["model_eye_mv"]) > 0.002:
            raise ScanError(f"the model curve gives {nominal:.3f} mV at the model's instant, the run printed "
                            f"{reference['model_eye_mv']:.3f} mV")
        model_at = model_curve(*model, [point["shift_ps"] for point in points])

        print("shift_ps  errors  symbols  eye_mv   worst    width_ui  model_eye_mv")
        for point, model_eye in zip(points, model_at):
            print(f"{point['shift_ps']:+8.1f}  {point['errors']:6d}  {point['symbols']:7d}  {point['eye_mv']:7.3f}  "
                  f"{point['worst']:7s}  {point['width_ui']:8.4f}  {model_eye:12.3f}")
        limit = eye_limit_mv()
        early, late = open_window(offsets_ps, curve, limit)
        print(f"margin_scan: the model's smallest sub-eye holds {limit:g} mV from {early:+.1f} to {late:+.1f} ps")
        if arguments.png:
            title = f"make margin-scan at tt, {netlist_words(reference['folder'])}"
            draw(points, offsets_ps, curve, limit, title, arguments.png)
    except (ScanError, OSError, ValueError, KeyError) as error:
        print(f"margin_scan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
