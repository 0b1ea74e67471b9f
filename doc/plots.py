#!/usr/bin/env python3
# Datasheet plots

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from ovaleye import channel, waveform  # noqa: E402

LANE_NAMES = ["ctle_out", "supply", "clk250"] + [f"d{bit}" for bit in range(15, -1, -1)]


def channel_loss(output):
    """Differential insertion loss of the channel model, with and without the pads."""
    frequency = np.linspace(10e6, 4e9, 400)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(frequency / 1e9, -channel.loss_db(frequency), label="channel, pads excluded")
    axes.plot(frequency / 1e9, -channel.loss_db(frequency, pads=True), "--", label="with 200 fF pads")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21dd| (dB)")
    axes.set_title("Channel model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def lane_eye(folder, output):
    """Eye at the slicer input from a transistor lane run, folded on the sampling instants."""
    summary = json.loads((folder / "summary.json").read_text())
    data = waveform.read_wrdata(folder / "lane.txt", LANE_NAMES, single_scale=True)
    t, out = data["time"], data["ctle_out"]
    ui = summary["ui"]
    keep = (t > summary["settle"]) & (t < summary["stop"] - ui)
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    for phase, axes_of_phase in enumerate(axes):
        origin = summary["start"] + summary["instant"] + phase * (ui + summary["skew"])
        folded = np.mod(t[keep] - origin + ui, 2 * ui) - ui
        order = np.argsort(t[keep])
        breaks = np.where(np.diff(folded[order]) < 0)[0] + 1
        for trace_t, trace_v in zip(np.split(folded[order], breaks), np.split(out[keep][order], breaks)):
            axes_of_phase.plot(trace_t * 1e12, trace_v * 1e3, color="tab:blue", linewidth=0.3, alpha=0.4)
        for threshold in summary["thresholds"][phase]:
            axes_of_phase.axhline(threshold * 1e3, color="tab:red", linewidth=0.6)
        axes_of_phase.axvline(0, color="grey", linewidth=0.6)
        axes_of_phase.set_title(f"phase {phase}, {summary['corner']}")
        axes_of_phase.set_xlabel("time from sampling instant (ps)")
    axes[0].set_ylabel("CTLE output, differential (mV)")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def training_trace(trace, output):
    """Codes of the six DACs against time through one bring-up of the logic on the model."""
    rows = np.loadtxt(trace, ndmin=2)
    if rows.ndim != 2 or rows.shape[1] < 7 or rows.shape[0] < 2:
        raise SystemExit(f"plots: {trace} does not hold rows of cycle and six codes")
    microseconds = rows[:, 0] * 4e-3
    figure, axes = plt.subplots(figsize=(7.5, 3.2), dpi=100)
    colours = {"lo": "tab:blue", "mid": "tab:orange", "hi": "tab:green"}
    for column, (phase, name) in enumerate((phase, name) for phase in (0, 1) for name in ("lo", "mid", "hi")):
        axes.step(microseconds, rows[:, 1 + column], where="post", linewidth=0.8, color=colours[name],
                  linestyle="-" if phase == 0 else "--", label=f"p{phase} {name}")
    axes.set_xlabel("time (us at 250 MHz)")
    axes.set_ylabel("DAC code")
    axes.set_title("Bring-up on the model at tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Make the datasheet plots")
    parser.add_argument("--lane", type=Path, help="run folder of a transistor lane (holds lane.txt and summary.json)")
    parser.add_argument("--trace", type=Path, help="training trace written by the model bench's logic run")
    arguments = parser.parse_args()
    channel_loss(ROOT / "doc/channel_loss.png")
    if arguments.lane:
        lane_eye(arguments.lane, ROOT / "doc/eye_tt.png")
    if arguments.trace:
        training_trace(arguments.trace, ROOT / "doc/training_tt.png")


if __name__ == "__main__":
    main()
