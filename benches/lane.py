#!/usr/bin/env python3
# Ovaleye lane bench

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from ovaleye import link, measure, pam4, waveform  # noqa: E402

UI = 500e-12
SKEW = 25e-12
EDGE = 60e-12
CLOCK_EDGE = 50e-12
VCM = 1.0
IBIAS = 20e-6
LEVEL_STEP = 0.4 / 3
SETTLE = 10e-9
LATENCY = 8e-9
FRONT_END_SYMBOLS = 280
WORDS = 32
SYMBOLS_PER_WORD = 8
DAC_ZERO = 64

# Symbol order within d, oldest first: (msb bit, lsb bit)
WORD_ORDER = [(15, 14), (13, 12), (11, 10), (9, 8), (7, 6), (5, 4), (3, 2), (1, 0)]

FRONT_END = """
xpad_p rx_p core_p vdd vss pad_esd
xpad_n rx_n core_n vdd vss pad_esd
xterm core_p core_n vcm vss rx_term
xctle core_p core_n eq_p eq_n ibias cal calb vdd vss ctle
"""

SUPPLIES = f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
vcommon vcm 0 {VCM}
ireference vdd ibias {IBIAS}
vcal cal 0 0
vcalb calb 0 {{vdd}}
"""


class Failure(Exception):
    pass


def progress(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


class Corner:
    behavioural = False
    init = None

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise Failure(f"{missing.args[0]} is not set; run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise Failure(f"{path} does not exist")


class BehaviouralCorner:
    """Typical supply with the behavioural stand-ins, and the kit's typical models for the
    leaf blocks that are swapped for their transistor schematics."""

    name = "behavioural"
    vdd = 1.2

    def __init__(self, transistors=()):
        self.behavioural = not transistors
        self.folder = ROOT / "build/behavioural" / ("_".join(transistors) or "all")
        self.folder.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
        models = [f".lib {kit}/models/corner{library}" for library in (
            "MOSlv.lib mos_tt", "MOShv.lib mos_tt", "RES.lib res_typ", "CAP.lib cap_typ", "HBT.lib hbt_typ", "DIO.lib dio_tt")]
        self.header = self.folder / "header.spice"
        self.header.write_text("\n".join([*(models if transistors else []), ".temp 27", f".param vdd={self.vdd}", ""]))

        # Stand-ins less the swapped blocks, then their schematics
        text = (ROOT / "benches/behavioural/blocks.spice").read_text()
        for cell in transistors:
            text, found = re.subn(rf"(?ims)^\.subckt {cell}\s.*?^\.ends\b[^\n]*\n", "", text)
            netlist = ROOT / "build/xschem" / f"{cell}.spice"
            if not found or not netlist.is_file():
                raise Failure(f"{cell} has no stand-in or no netlist at {netlist}")
            text += re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", netlist.read_text()).replace("\n.end\n", "\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(text)
        self.init = kit / ".spiceinit" if transistors else None


def run_deck(corner, name, body, minutes=60):
    """Run one deck in its own folder and return the folder."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* Ovaleye {name} at {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT}/spice/rx_phase.spice"',
        f'.include "{ROOT}/spice/rx_lane.spice"',
        f'.include "{ROOT}/spice/channel.spice"',
        body,
        ".end",
        "",
    ]))
    environment = None
    if corner.init:
        (folder / ".spiceinit").write_text(corner.init.read_text())
        environment = os.environ | {"PDK": "ihp-sg13g2"}
    log = folder / f"{name}.log"
    started = time.time()
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=minutes * 60, env=environment)
        except subprocess.TimeoutExpired:
            raise Failure(f"ngspice {name} had not finished after {minutes} minutes; see {log}") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise Failure(f"ngspice {name} failed ({bad[0].strip() if bad else f'exit code {done.returncode}'}); see {log}")
    progress(f"{name} done in {time.time() - started:.0f} s")
    return folder


def figure(text, name):
    """The last value printed as 'name = number' in an ngspice log."""
    found = [line.split("=", 1)[1].split()[0] for line in text.split("\n")
             if line.split("=", 1)[0].strip().lower() == name.lower() and "=" in line]
    if not found:
        raise Failure(f"the log printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise Failure(f"{name} is not a number: {found[-1]}") from None


def pwl(times, values):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values))


def symbol_waveform(levels, start, hold=UI):
    """Open-circuit differential voltage of the transmitter, one level every hold from start."""
    times, diff = [0.0], [0.0]
    for index, level in enumerate(levels):
        edge = start + index * hold
        times += [edge, edge + EDGE]
        diff += [diff[-1], 2 * LEVEL_STEP * level]
    end = start + len(levels) * hold
    times += [end, end + EDGE]
    diff += [diff[-1], 0.0]
    return np.array(times), np.array(diff)


def transmitter(times, diff):
    """Transmitter from 50 ohm per side with its pads, into the channel."""
    return "\n".join([
        f"vtx_p tx_p_open 0 pwl({pwl(times, VCM + diff / 2)})",
        f"vtx_n tx_n_open 0 pwl({pwl(times, VCM - diff / 2)})",
        "rtx_p tx_p_open tx_p 50",
        "rtx_n tx_n_open tx_n 50",
        "ctx_p tx_p 0 200f",
        "ctx_n tx_n 0 200f",
        "xchannel tx_p tx_n rx_p rx_n channel",
    ])


def slicer_load(clock):
    """Six slicers on the CTLE output, references at the output common mode."""
    lines = ["vref ref 0 {vdd - 0.2}", f"vclk slicer_clk 0 {clock}"]
    for index in range(6):
        lines.append(f"xload{index} eq_p eq_n ref ref slicer_clk load_q{index} load_qb{index} vdd vss slicer")
    return "\n".join(lines)


# Block simulations

def front_end(corner):
    """Pulse response and static levels of channel, pads, termination and CTLE.

    A PRBS7 run at full amplitude gives the pulse by least squares, then a slow staircase of
    the four levels gives the CTLE's static compression.
    """
    start, stair = 1e-9, 10
    prbs = pam4.prbs7_levels(FRONT_END_SYMBOLS)
    sequence = np.concatenate([prbs, np.repeat([-3, -1, 1, 3], stair)])
    times, diff = symbol_waveform(sequence, start)
    stop = start + sequence.size * UI
    body = "\n".join([
        SUPPLIES,
        transmitter(times, diff),
        FRONT_END,
        slicer_load("0"),
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.6g}",
        "linearize",
        "let ctle_out = v(eq_p) - v(eq_n)",
        "set wr_singlescale",
        "wrdata front_end.txt ctle_out",
        ".endc",
    ])
    folder = run_deck(corner, "front_end", body)
    data = waveform.read_wrdata(folder / "front_end.txt", ["ctle_out"], single_scale=True)
    t, out = data["time"], data["ctle_out"]
    keep = t < start + prbs.size * UI
    pulse, offset = link.pulse_from_prbs(t[keep], out[keep], prbs, start)

    # Compare each settled stair with its linear prediction, because the channel's long tail
    # keeps the stairs from settling; the ratio is the CTLE's own compression.
    launches = start + np.arange(sequence.size) * UI
    dc_gain = np.trapezoid(pulse.volts, pulse.time) / UI
    static = []
    for index, level in enumerate([-3, -1, 1, 3]):
        end = start + (prbs.size + (index + 1) * stair) * UI
        probes = np.linspace(end - 0.5 * UI, end, 11)
        measured = np.mean(np.interp(probes, t, out)) - offset
        predicted = np.mean([np.sum(sequence * pulse.at(probe - launches)) for probe in probes])
        static.append(offset + measured / predicted * level * dc_gain)
    return pulse, np.array(static)


def dac_transfer(corner):
    if corner.behavioural:
        return (np.arange(128) - DAC_ZERO) * 4e-3
    body = (ROOT / "benches/blocks/dac_transfer.sp").read_text()
    folder = run_deck(corner, "dac_transfer", body)
    table = np.loadtxt(folder / "dac_transfer.txt", ndmin=2)
    if table.shape != (128, 2) or not np.all(np.diff(table[:, 0]) == 1):
        raise Failure(f"dac_transfer.txt holds {table.shape} values, not 128 codes in order")
    return table[:, 1]


def clock_delay(corner):
    if corner.behavioural:
        return 100e-12
    body = (ROOT / "benches/blocks/clock_delay.sp").read_text()
    folder = run_deck(corner, "clock_delay", body)
    text = (folder / "clock_delay.log").read_text(errors="replace")
    return figure(text, "clock_delay_ps") * 1e-12


# Model

def model(corner):
    pulse, static = front_end(corner)
    transfer = dac_transfer(corner)
    delay = clock_delay(corner)
    progress(f"clock path delay {delay * 1e12:.1f} ps, DAC step {np.mean(np.diff(transfer)) * 1e3:.2f} mV")
    pattern = pam4.prbs7_levels(pam4.PERIOD)
    instant = link.best_instant(pattern, pulse, SKEW, UI, static)

    # Centre each phase's own thresholds
    phases = []
    for phase in (0, 1):
        samples, levels = link.prbs_eye(pattern, pulse, instant + phase * SKEW, phase, UI, static)
        thresholds = link.centre_codes(samples, transfer)
        missing = [threshold.name for threshold in thresholds if threshold.code is None]
        if missing:
            raise Failure(f"phase {phase} found no code for {', '.join(missing)}")
        codes = [threshold.code for threshold in thresholds]
        phases.append({"samples": samples, "levels": levels, "thresholds": thresholds, "codes": codes,
                       "volts": [float(transfer[code]) for code in codes],
                       "eyes": link.sub_eyes(samples, levels)})
    gain = link.per_phase_gain([(phase["samples"], phase["levels"]) for phase in phases], transfer)
    return {"instant": instant, "delay": delay, "transfer": transfer, "phases": phases, "gain": gain,
            "eye": min(height for phase in phases for height, _ in phase["eyes"])}


def print_model(result):
    print(f"eye_height_mv = {result['eye'] * 1e3:.3f}")
    print(f"per_phase_gain_mv = {result['gain'] * 1e3:.3f}")
    print(f"clock_delay_ps = {result['delay'] * 1e12:.2f}")
    print(f"sampling_instant_ps = {result['instant'] * 1e12:.2f}")
    print(f"narrow_bands = {sum(threshold.narrow for phase in result['phases'] for threshold in phase['thresholds'])}")
    print_codes(result)


def print_codes(result):
    for index, phase in enumerate(result["phases"]):
        for threshold in phase["thresholds"]:
            print(f"p{index}_{threshold.name}_code = {threshold.code}")


# Transistor lane

def lane(corner, result):
    symbols = WORDS * SYMBOLS_PER_WORD + 80
    levels = pam4.prbs7_levels(symbols)
    start = 1e-9
    # Place clk0's 50 % point so that its phase samples even symbols at the model's instant.
    edge = (start + result["instant"] - result["delay"]) % (2 * UI)
    stop = start + symbols * UI - 20e-9
    codes = []
    for phase, settings in enumerate(result["phases"]):
        for name, code in zip(("lo", "mid", "hi"), settings["codes"]):
            for bit in range(6, -1, -1):
                value = "{vdd}" if (code >> bit) & 1 else "0"
                codes.append(f"vcode_p{phase}_{name}{bit} p{phase}_{name}{bit} 0 {value}")
    code_nets = " ".join(f"p{phase}_{name}{bit}" for phase in (0, 1) for name in ("lo", "mid", "hi")
                         for bit in range(6, -1, -1))
    word_nets = " ".join(f"d{bit}" for bit in range(15, -1, -1))
    clock0 = edge - CLOCK_EDGE / 2
    clock1 = clock0 + UI + SKEW
    body = "\n".join([
        SUPPLIES,
        transmitter(*symbol_waveform(levels, start)),
        f"vclk0 clk0_open 0 pulse(0 {{vdd}} {clock0:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:g} {2 * UI:g})",
        f"vclk180 clk180_open 0 pulse(0 {{vdd}} {clock1:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:g} {2 * UI:g})",
        "rclk0 clk0_open clk0 50\nrclk180 clk180_open clk180 50",
        "vrst rst_open 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)\nrrst rst_open rst 50",
        *codes,
        f"xlane rx_p rx_n vcm ibias clk0 clk180 rst cal calb {code_nets} {word_nets} clk250 vdd vss rx_lane",
        ".control",
        "set num_threads=1",
        f"tran 10p {stop:.6g}",
        "let ctle_out = v(xlane.eq_p) - v(xlane.eq_n)",
        "let supply = -i(vsupply)",
        "set wr_singlescale",
        f"wrdata lane.txt ctle_out supply v(clk250) {' '.join(f'v(d{bit})' for bit in range(15, -1, -1))}",
        ".endc",
    ])
    began = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder = run_deck(corner, "lane", body, minutes=80)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began + time.process_time()
    names = ["ctle_out", "supply", "clk250"] + [f"d{bit}" for bit in range(15, -1, -1)]
    data = waveform.read_wrdata(folder / "lane.txt", names, single_scale=True)
    return analyse(corner, result, data, levels, start, stop, cpu)


def analyse(corner, result, data, levels, start, stop, cpu):
    t = data["time"]

    # Words on the falling edges of clk250
    falls = waveform.crossings(t, data["clk250"], corner.vdd / 2, "fall")
    # Skip words that still hold symbols from before the settling time
    falls = falls[falls > SETTLE + LATENCY]
    bits = {bit: waveform.digital_at(t, data[f"d{bit}"], falls, corner.vdd) for bit in range(16)}
    received = measure.symbols_from_words(bits, WORD_ORDER)
    errors, compared, offset = measure.compare_levels(levels, received, least=254, step=1)

    # Eye at the effective sampling instants
    index = np.arange(len(levels))
    instants = start + index * UI + result["instant"] + (index % 2) * SKEW
    keep = (instants > SETTLE) & (instants < stop - UI)
    heights, widths = [], []
    for phase in (0, 1):
        chosen = keep & (index % 2 == phase)
        samples = waveform.sample_at(t, data["ctle_out"], instants[chosen])
        eyes = measure.sub_eye_heights(samples, levels[chosen])
        thresholds = result["phases"][phase]["volts"]
        smallest = int(np.argmin([height for height, _ in eyes]))
        heights.append(eyes[smallest][0])
        widths.append(measure.eye_width_ui(t, data["ctle_out"], instants[chosen], levels[chosen], smallest,
                                           thresholds[smallest], UI, instant=0.0))
    worst = int(np.argmin(heights))
    summary = {"corner": corner.name, "start": start, "ui": UI, "skew": SKEW, "instant": result["instant"],
               "thresholds": [phase["volts"] for phase in result["phases"]],
               "codes": [phase["codes"] for phase in result["phases"]], "settle": SETTLE, "stop": stop}
    (corner.folder / "lane" / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    energy = measure.energy_pj_per_bit(t, data["supply"], corner.vdd, SETTLE, stop - UI)
    model_eye = result["eye"]
    print_codes(result)
    print(f"errors = {errors}")
    print(f"symbols = {compared}")
    print(f"word_offset = {offset}")
    print(f"eye_height_mv = {heights[worst] * 1e3:.3f}")
    print(f"eye_width_ui = {widths[worst]:.4f}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"model_error_pct = {abs(model_eye - heights[worst]) / heights[worst] * 100:.2f}")
    print(f"cpu_seconds_per_bit = {cpu / ((stop) * 4e9):.3f}")


def main():
    parser = argparse.ArgumentParser(description="Ovaleye model and transistor lane")
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--behavioural", action="store_true", help="use the stand-ins of benches/behavioural")
    parser.add_argument("--transistors", nargs="*", default=[], metavar="CELL",
                        help="with --behavioural, swap these leaf blocks for their schematics at tt")
    arguments = parser.parse_args()
    try:
        corner = BehaviouralCorner(arguments.transistors) if arguments.behavioural else Corner()
        progress(f"{arguments.bench} at {corner.name}")
        result = model(corner)
        if arguments.bench == "model":
            print_model(result)
        else:
            lane(corner, result)
    except (Failure, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
