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

sys.path.insert(0, str(ROOT / "benches"))

from ovaleye import channel, waveform  # noqa: E402
from lane import LANE_COLUMNS  # noqa: E402

sys.path.insert(0, str(ROOT / "doc"))
from results import POWER_BLOCKS, POWER_TOTAL, read_logs  # noqa: E402

POWER_CORNERS = ("tt", "ss_hot", "ff_cold")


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


def lane_eyes(folders, output):
    """Eyes at the slicer input from transistor lane runs, one row a corner, folded on each phase's
    sampling instants and drawn as a density of the CTLE output, with each slicer's threshold as
    the lane bench measured it in place."""
    figure, axes = plt.subplots(len(folders), 2, figsize=(7, 2.3 * len(folders)), dpi=90, sharex=True,
                                sharey=True, squeeze=False)
    for row, folder in zip(axes, folders):
        summary = json.loads((folder / "summary.json").read_text())
        data = waveform.read_wrdata(folder / "lane.txt", LANE_COLUMNS, single_scale=True)
        ui = summary["ui"]

        # Resample evenly, since the simulator's time points crowd at the clock edges
        t = np.arange(summary["settle"], summary["stop"] - ui, 2e-12)
        out = np.interp(t, data["time"], data["ctle_out"])
        for phase, panel in enumerate(row):
            origin = summary["start"] + summary["instant"] + phase * (ui + summary["skew"])
            folded = np.mod(t - origin + ui, 2 * ui) - ui
            density, _, _ = np.histogram2d(folded * 1e12, out * 1e3, bins=(200, 165),
                                           range=((-ui * 1e12, ui * 1e12), (-330, 330)))
            # Quantise the density to a few shades, which keeps the PNG small
            shade = np.ceil(4 * np.log1p(density.T) / np.log1p(density.max()))
            panel.imshow(shade, origin="lower", aspect="auto", cmap=plt.get_cmap("Blues", 5), vmin=0, vmax=4,
                         interpolation="nearest", extent=(-ui * 1e12, ui * 1e12, -330, 330))
            for threshold in summary["measured_thresholds"][phase]:
                panel.axhline(threshold * 1e3, color="tab:red", linewidth=0.6)
            panel.axvline(0, color="grey", linewidth=0.6)
            panel.set_title(f"phase {phase}, {summary['corner']}", fontsize=9)
        row[0].set_ylabel("CTLE output (mV)")
    for panel in axes[-1]:
        panel.set_xlabel("time from sampling instant (ps)")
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


def power_by_block(run, output):
    """Power of each block type at the three locked corners, from the lane bench's logs of one run."""
    logs = read_logs(run, "lane", POWER_CORNERS)
    shown = [(name, label.split(" ")[0].rstrip(","), count) for name, label, count in POWER_BLOCKS
             if name != "power_esd_mw"]
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    width = 0.26
    positions = np.arange(len(shown))
    for offset, corner in enumerate(POWER_CORNERS):
        log = logs[corner]
        values = [log.figure(name) for name, _, _ in shown]
        total = log.figure(POWER_TOTAL)
        axes.bar(positions + (offset - 1) * width, values, width,
                 label=f"{corner}, lane {total:.2f} mW")
    axes.set_xticks(positions, [f"{label}\n({count})" if count > 1 else label for _, label, count in shown],
                    fontsize=8)
    axes.set_ylabel("power (mW)")
    axes.set_title("Power by block, transistor lane")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def dac_steps(folder, output):
    """Step of each code of the DAC transfer at every crossing that benches/crossed.py ran."""
    tables = sorted((folder / "dac_transfer").glob("*/dac_transfer.txt"))
    if not tables:
        raise SystemExit(f"plots: {folder} holds no dac_transfer runs; run benches/crossed.py first")
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for path in tables:
        table = np.loadtxt(path, ndmin=2)
        if table.shape != (128, 2):
            raise SystemExit(f"plots: {path} holds {table.shape} values, not 128 codes")
        axes.plot(table[1:, 0], 1e3 * np.diff(table[:, 1]), linewidth=0.9, label=path.parent.name)
    for limit in (3.6, 4.5):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("step to the code (mV)")
    axes.set_ylim(3.4, 4.7)
    axes.set_title("thr_dac step at the crossed corners (schematic)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Make the datasheet plots")
    parser.add_argument("--lanes", type=Path, nargs="+",
                        help="run folders of transistor lanes, one a corner (each holds lane.txt and summary.json)")
    parser.add_argument("--trace", type=Path, help="training trace written by the model bench's logic run")
    parser.add_argument("--power", type=Path, help="signoff run folder whose lane logs give the power by block")
    parser.add_argument("--crossed", type=Path, help="output folder of benches/crossed.py with dac_transfer runs")
    arguments = parser.parse_args()
    channel_loss(ROOT / "doc/channel_loss.png")
    if arguments.lanes:
        lane_eyes(arguments.lanes, ROOT / "doc/eyes.png")
    if arguments.trace:
        training_trace(arguments.trace, ROOT / "doc/training_tt.png")
    if arguments.power:
        power_by_block(arguments.power, ROOT / "doc/power.png")
    if arguments.crossed:
        dac_steps(arguments.crossed, ROOT / "doc/dac_steps.png")


if __name__ == "__main__":
    main()
