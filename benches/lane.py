#!/usr/bin/env python3
# Ovaleye lane bench

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from ovaleye import channel, link, measure, pam4, per_phase, slicers, transfer, waveform  # noqa: E402
from ovaleye import noise as noise_model  # noqa: E402

import runs  # noqa: E402
import transfer as slicer_transfer  # noqa: E402
from runs import Failure, figure  # noqa: E402
from transfer import NAMES, SLICERS, slicer_flips  # noqa: E402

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
LAUNCH = 3 * LEVEL_STEP
JITTER_RMS = 1e-12
JITTER_PEAK = 5e-12

# Time-step bound of the transistor lane. At 50 ps every eye, width, trained margin and energy
# figure stays within 1.5 % of a 10 ps run at every corner, no decision changes, and the run costs
# about 0.7 of one at 10 ps; 10 ps is within 0.11 % of 5 ps (make lane-step, doc/lane_cost.md).
LANE_STEP = 50e-12

# Pins per volt of CTLE input, for placing threshold ramps
CTLE_GAIN_GUESS = 0.68
TRAINING_CYCLE_LIMIT = 400000

# Fixed slicer offsets: delvto of one input device (xm1 takes inp, xm2 inn), in volts. The
# smallest sub-eye's slicers differ most between the phases, so trained codes differ by many steps.
SLICER_SHIFTS = {
    (0, "lo"): ("xm1", 0.008),
    (0, "mid"): ("xm1", 0.027),
    (0, "hi"): ("xm2", 0.006),
    (1, "lo"): ("xm2", 0.010),
    (1, "mid"): ("xm2", 0.024),
    (1, "hi"): ("xm1", 0.005),
}

# Ramps of the threshold runs at the lane's codes: both phases' slicers of a level on one ramp, no
# coarser than the offset run's and wider at the pins by 20 mV than their expected thresholds
# lie apart, because a slicer's gain above code 64 is taken from the far-code run below it
THRESHOLD_SPAN = 0.048
THRESHOLD_ROOM = 0.02

# Word pipeline in pclk0 periods, two symbols each. clkdiv4 counts pclk0's rising edges once rst
# has fallen, and clk250 falls on the fourth and every fourth after it. A decision enters its
# shift register on its phase clock's next edge, the load edge takes it with the word's other
# symbols, the output register takes the word on clk250's next rise a word later, and the bench
# reads it at the fall two periods after that. The newest symbol of a word read at the fall on
# edge m is sampled on edge m - 7, so the word holds symbols 2m - 21 to 2m - 14.
RESET = 4e-9
RESET_FALL = RESET + 25e-12
FIRST_FALL_EDGE = 4
SAMPLE_TO_READ = 7
# A pclk0 edge closer than this to rst's fall could be counted or not
RESET_GUARD = 100e-12

# Symbol order within d, oldest first: (msb bit, lsb bit)
WORD_ORDER = [(15, 14), (13, 12), (11, 10), (9, 8), (7, 6), (5, 4), (3, 2), (1, 0)]

FRONT_END = """
xpad_p rx_p core_p vdd vss pad_esd
xpad_n rx_n core_n vdd vss pad_esd
xterm core_p core_n vcm vss rx_term
xctle core_p core_n eq_p eq_n ibias cal calb vdd vss ctle
* route to the six slicers, outside the drawn CTLE, as rx_lane carries it
xroute_p eq_p vss cparasitic C=30f
xroute_n eq_n vss cparasitic C=30f
"""


def supplies(common=VCM):
    """Supply, ground, bias and the termination's common mode, in V, of the front-end decks."""
    return f"""
vsupply vdd 0 {{vdd}}
vground vss 0 0
vcommon vcm 0 {common}
ireference vdd ibias {IBIAS}
"""


SUPPLIES = supplies()

# Feed each block type of the lane from its own source, the bias reference from the CTLE's
BLOCKS = ("ctle", "dac", "slicer", "gray", "demux", "clkbuf", "divider", "esd")
LANE_SUPPLIES = "\n".join([*(f"vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS), "vground vss 0 0",
                           f"vcommon vcm 0 {VCM}", f"ireference vdd_ctle ibias {IBIAS}"])

# Columns of the lane's wrdata file after its time
LANE_COLUMNS = ["ctle_out", *(f"supply_{block}" for block in BLOCKS), "clk250", *(f"d{bit}" for bit in range(15, -1, -1))]

CAL_RELEASED = "vcal cal 0 0\nvcalb calb 0 {vdd}"
CAL_ASSERTED = "vcal cal 0 {vdd}\nvcalb calb 0 0"


# CPU seconds of each ngspice run of this process, by deck name
CPU_SECONDS = {}


def print_cpu():
    """Each ngspice run's CPU seconds, as the lane_cost table reads them."""
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"cpu_{name}_s = {seconds:.1f}")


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

        # Stand in for the kit's wire load where no kit library is read
        if not transistors:
            text += ".subckt cparasitic plus minus params: c=0\ncwire plus minus {c}\n.ends cparasitic\n"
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
    try:
        code, cpu = runs.run(["ngspice", "-b", deck.name], folder, log, environment, minutes)
    except runs.TimeOut:
        raise Failure(f"ngspice {name} had not finished after {minutes} minutes; see {log}") from None
    CPU_SECONDS[name] = cpu
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if code != 0 or bad:
        raise Failure(f"ngspice {name} failed ({bad[0].strip() if bad else f'exit code {code}'}); see {log}")
    progress(f"{name} done in {time.time() - started:.0f} s, {cpu:.0f} CPU s")
    return folder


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


def transmitter(times, diff, common=VCM):
    """Transmitter from 50 ohm per side with its pads, into the channel, at the common mode in V."""
    return "\n".join([
        f"vtx_p tx_p_open 0 pwl({pwl(times, common + diff / 2)})",
        f"vtx_n tx_n_open 0 pwl({pwl(times, common - diff / 2)})",
        "rtx_p tx_p_open tx_p 50",
        "rtx_n tx_n_open tx_n 50",
        "ctx_p tx_p 0 200f",
        "ctx_n tx_n 0 200f",
        "xchannel tx_p tx_n rx_p rx_n channel",
    ])


def slicer_load(clock):
    """Six slicers on the CTLE output, references at the output common mode."""
    # Place the six as one instance with m=6, because they share every net and a corner run has no
    # mismatch. The multiplier reaches the kit's MOS devices but not the slicer's own wire loads,
    # which sit on its inner nodes: at tran 5p the CTLE output differs from six instances by at
    # most 5 uV, and the run costs a quarter.
    return "\n".join(["vref ref 0 {vdd - 0.2}", f"vclk slicer_clk 0 {clock}",
                      "xload eq_p eq_n ref ref slicer_clk load_q load_qb vdd vss slicer m=6"])


# Block simulations

def front_end_deck(corner, name, sequence, start, cal):
    times, diff = symbol_waveform(sequence, start)
    stop = start + sequence.size * UI
    body = "\n".join([
        SUPPLIES,
        CAL_ASSERTED if cal else CAL_RELEASED,
        transmitter(times, diff),
        FRONT_END,
        slicer_load("0"),
        ".control",
        "set num_threads=1",
        # Keep the step at 5 ps: at 7 to 10 ps a phase's peak-distortion eye at ss_hot moves by
        # 0.08 to 0.19 mV, over 1 % of its margin
        f"tran 5p {stop:.6g}",
        "linearize",
        "let ctle_out = v(eq_p) - v(eq_n)",
        "set wr_singlescale",
        f"wrdata {name}.txt ctle_out",
        ".endc",
    ])
    folder = run_deck(corner, name, body)
    data = waveform.read_wrdata(folder / f"{name}.txt", ["ctle_out"], single_scale=True)
    return data["time"], data["ctle_out"]


# Keep 280 PRBS7 symbols and stairs of 10: fitted on its first 240 symbols the pulse moves the
# peak-distortion eye by 4 mV, and stairs of 6 move the CTLE compression by 0.5 mV
FRONT_END_STAIR = 10


def front_end(corner):
    """Pulse response and static levels of channel, pads, termination and CTLE."""
    start, sequence = front_end_sequence()
    t, out = front_end_deck(corner, "front_end", sequence, start, cal=False)
    return front_end_response(t, out)


def front_end_sequence():
    """Start and levels of the front-end run: PRBS7 at full amplitude, then a slow staircase."""
    prbs = pam4.prbs7_levels(FRONT_END_SYMBOLS)
    return 1e-9, np.concatenate([prbs, np.repeat([-3, -1, 1, 3], FRONT_END_STAIR)])


def front_end_response(t, out):
    """Pulse by least squares from the PRBS7 part of the front-end run's CTLE output, and the
    CTLE's static compression from its staircase."""
    start, sequence = front_end_sequence()
    prbs, stair = sequence[:FRONT_END_SYMBOLS], FRONT_END_STAIR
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


def cal_residual(corner):
    """Pulse response and offset of what live data leaves at the slicers with cal asserted."""
    if corner.behavioural:
        return link.Pulse(np.array([0.0, UI, 2 * UI, 48 * UI]), np.array([0.0, 1e-3, 0.0, 0.0])), 0.0
    start = 1e-9
    prbs = pam4.prbs7_levels(FRONT_END_SYMBOLS)
    t, out = front_end_deck(corner, "cal_residual", prbs, start, cal=True)
    return link.pulse_from_prbs(t, out, prbs, start)


def dac_transfer(corner):
    if corner.behavioural:
        return (np.arange(128) - DAC_ZERO) * 4e-3, 10e-9
    body = (ROOT / "benches/blocks/dac_transfer.sp").read_text()
    folder = run_deck(corner, "dac_transfer", body)
    table = np.loadtxt(folder / "dac_transfer.txt", ndmin=2)
    if table.shape != (128, 2) or not np.all(np.diff(table[:, 0]) == 1):
        raise Failure(f"dac_transfer.txt holds {table.shape} values, not 128 codes in order")
    tau = figure((folder / "dac_transfer.log").read_text(errors="replace"), "dac_tau_ps") * 1e-12
    return table[:, 1], tau


def clock_delay(corner):
    if corner.behavioural:
        return 100e-12
    body = (ROOT / "benches/blocks/clock_delay.sp").read_text()
    try:
        folder = run_deck(corner, "clock_delay", body)
        return figure((folder / "clock_delay.log").read_text(errors="replace"), "clock_delay_ps") * 1e-12
    except Failure as error:
        # Step four times as far once where a mismatch offset beyond the 20 mV step kept the
        # slicer from deciding high; the planted shifts never need it
        swing = ".param swing=40m\n"
        if body.count(swing) != 1:
            raise Failure("benches/blocks/clock_delay.sp lacks its single swing line") from None
        progress(f"clock-delay run again with a step four times as large: {error}")
        folder = run_deck(corner, "clock_delay_wide", body.replace(swing, ".param swing=160m\n"))
        text = (folder / "clock_delay_wide.log").read_text(errors="replace")
        return figure(text, "clock_delay_ps") * 1e-12


def shift_lines(prefix):
    """alter lines that give the lane's slicers their fixed offsets, below the instance prefix."""
    return [f"alter @n.{prefix}xphase{phase}.xslice_{name}.{device}.nsg13_lv_nmos[delvto] = {volts:g}"
            for (phase, name), (device, volts) in SLICER_SHIFTS.items()]


def in_place(corner):
    """Runner of the in-place slicer deck: this bench's deck runner and the lane's slicer shifts."""
    return slicer_transfer.Place(corner, run_deck, shift_lines(""))


def level_thresholds(corner, level, codes, expected):
    """Flip input at the slicer pins, in V, of both phases' slicers of one level at the lane's codes
    (two lists of three, p0 then p1), measured in place on a ramp about their expected thresholds."""
    index = NAMES.index(level)
    pair = [expected[phase][index] for phase in (0, 1)]
    if corner.behavioural:
        return np.array(pair)
    centre = (pair[0] + pair[1]) / 2 / CTLE_GAIN_GUESS
    span = max(THRESHOLD_SPAN, (abs(pair[0] - pair[1]) / 2 + THRESHOLD_ROOM) / CTLE_GAIN_GUESS)
    slicers = [(phase, level) for phase in (0, 1)]
    every = [code for phase_codes in codes for code in phase_codes]
    try:
        flips = slicer_flips(in_place(corner), f"threshold_{level}", centre=centre, span=span, slicers=slicers,
                             codes=every)
    except Failure as error:
        # Widen the ramp once where a slicer did not flip inside it, at half the resolution
        progress(f"{level} threshold run again over twice the span: {error}")
        flips = slicer_flips(in_place(corner), f"threshold_{level}_wide", centre=centre, span=2 * span,
                             slicers=slicers, codes=every)
    return flips[[SLICERS.index(slicer) for slicer in slicers]]


def noise(corner):
    """CTLE output noise and slicer input noise at the decision, in V rms, and the slicer's aperture."""
    if corner.behavioural:
        return {"ctle": 0.0, "slicer": 0.0, "aperture": 50e-12}
    logs = {}
    for deck in ("ctle_noise", "slicer_noise"):
        folder = run_deck(corner, deck, (ROOT / f"benches/blocks/{deck}.sp").read_text())
        logs[deck] = (folder / f"{deck}.log").read_text(errors="replace")
    slicer = logs["slicer_noise"]
    slicer_uv = noise_model.slicer_noise_uv_rms(figure(slicer, "slicer_gm_time_ff"), figure(slicer, "slicer_excess_factor"),
                                                figure(slicer, "slicer_temperature_c"))
    return {"ctle": figure(logs["ctle_noise"], "ctle_noise_uv_rms") * 1e-6, "slicer": slicer_uv * 1e-6,
            "aperture": figure(slicer, "slicer_integration_ps") * 1e-12}


BLOCKS_OF_MODEL = ("front_end", "cal_residual", "dac", "delay", "noise", "transfer")


def block_runs(corner, wanted=BLOCKS_OF_MODEL, held=True):
    """Block simulations of the model, one ngspice thread each, as many at once as there are cores.
    "transfer" reads every slicer's transfer in place, with each phase held low in turn where
    held is set, and "offsets" only the coarse run at code 64."""
    blocks = {"front_end": front_end, "cal_residual": cal_residual, "dac": dac_transfer, "delay": clock_delay,
              "offsets": lambda corner: slicer_transfer.offsets(in_place(corner)), "noise": noise}
    if "transfer" in wanted and "dac" not in wanted:
        raise Failure("the in-place transfer runs need the DAC run")
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs.cores()) as pool:
        futures = {name: pool.submit(run, corner) for name, run in blocks.items() if name in wanted}
        # Start the transfer runs once the DAC transfer gives the far codes. The DAC run is
        # submitted ahead of them, so no pool size deadlocks.
        if "transfer" in wanted:
            futures["transfer"] = pool.submit(
                lambda: slicer_transfer.measure(in_place(corner), futures["dac"].result()[0], pool, held))
        return {name: future.result() for name, future in futures.items()}


def slicer_runs(transfer_read):
    """Transfers, memory bands and kickback of the six slicers (slicers.InPlace) from the in-place
    reads (transfer.Transfer, whose memory_bands gives each slicer's band)."""
    try:
        return slicers.checked(slicers.InPlace(transfer_read.slicers, transfer_read.far_codes,
                                               transfer_read.memory_bands(), transfer_read.kickback))
    except ValueError as error:
        raise Failure(f"no slicer transfers: {error}") from None


def word_offset(start, instant, skip=SETTLE + LATENCY):
    """Index of the oldest symbol of the first word read after skip, as the design's latency gives
    it, where pclk0's rising edge m samples symbol 2m at start + instant + 2m UI."""
    period = 2 * UI

    def edge(m):
        return start + instant + m * period

    first = math.ceil((RESET_FALL - start - instant) / period)
    if min(edge(first) - RESET_FALL, RESET_FALL - edge(first - 1)) < RESET_GUARD:
        raise Failure(f"a pclk0 edge lies within {RESET_GUARD * 1e12:.0f} ps of rst's fall at "
                      f"{RESET_FALL * 1e9:.3f} ns, so the divider's first count is not known")

    # Take the first fall after skip; it lags its edge by the divider's delay, under one UI
    m = first + FIRST_FALL_EDGE - 1
    while edge(m) <= skip:
        m += FIRST_FALL_EDGE
    if m > first + FIRST_FALL_EDGE - 1 and edge(m - FIRST_FALL_EDGE) + UI > skip:
        raise Failure(f"a clk250 fall may lie within one UI of the word skip at {skip * 1e9:.3f} ns")
    newest = 2 * (m - SAMPLE_TO_READ)
    return newest - (SYMBOLS_PER_WORD - 1)


# Training table and logic

def write_table(path, corner, dac, tau, runs_of_slicers, data, cal, model_codes):
    """Training table of the logic benches, values in microvolts, parts per million and picoseconds."""
    def millionths(values):
        return " ".join(str(int(round(value * 1e6))) for value in values)

    found = slicers.checked(runs_of_slicers)
    gains = [gain for item in found.transfers for gain in (item.gain_below, item.gain_above)]
    lines = [f"# Ovaleye training table at {corner.name}, written by benches/lane.py (model bench)",
             f"step_uv 1 {int(round(np.mean(np.diff(dac)) * 1e6))}",
             f"tau_ps 1 {int(round(tau * 1e12))}",
             f"dac_uv 128 {millionths(dac)}",
             f"offset_uv 6 {millionths(item.offset for item in found.transfers)}",
             f"gain_ppm 12 {millionths(gains)}",
             f"memory_uv 6 {millionths(found.memory)}"]
    for phase in (0, 1):
        lines.append(f"data{phase}_uv 127 {millionths(data[phase])}")
    for phase in (0, 1):
        lines.append(f"cal{phase}_uv 127 {millionths(cal[phase])}")
    lines.append("model_codes 6 " + " ".join(str(code) for code in model_codes))
    path.write_text("\n".join(lines) + "\n")


def by_position(samples, phase):
    """Reorder a phase's prbs_eye samples (symbols phase, phase + 2, ...) by pattern position."""
    if np.shape(samples) != (pam4.PERIOD,):
        raise ValueError(f"a phase needs {pam4.PERIOD} samples, got shape {np.shape(samples)}")
    positions = np.arange(phase, 2 * pam4.PERIOD, 2) % pam4.PERIOD
    ordered = np.empty(pam4.PERIOD)
    ordered[positions] = samples
    return ordered


LOGIC_FIGURES = [f"p{phase}_{name}_{kind}" for kind in ("code", "zero") for phase, name in SLICERS] + [
    "calibration_timeout", "centring_timeout", "check_timeout", "centring_flag", "check_flag", "flags",
    "trained", "prbs_errors", "cycles"]


def train(corner, table, calibration_only=False):
    """Run the control logic in Icarus on a training table and return what it printed, stopping
    once offset calibration ends where calibration_only is set."""
    folder = table.parent
    binary = folder / "train.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise Failure("rtl/ holds no SystemVerilog")
    commands = [
        ["iverilog", "-g2012", "-s", "ovaleye_train", "-o", str(binary), *sources,
         str(ROOT / "tb/emulator.sv"), str(ROOT / "tb/ovaleye_train.sv")],
        ["vvp", "-n", str(binary), f"+table={table}", f"+trace={folder / 'training_trace.txt'}",
         f"+limit={TRAINING_CYCLE_LIMIT}", *(["+calibration_only"] if calibration_only else [])],
    ]
    started = time.time()
    log = folder / "train.log"
    with open(log, "w") as stream:
        for command in commands:
            try:
                done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL, timeout=15 * 60)
            except FileNotFoundError:
                raise Failure(f"{command[0]} is not installed") from None
            except subprocess.TimeoutExpired:
                raise Failure(f"{command[0]} had not finished after 15 minutes; see {log}") from None
            if done.returncode != 0:
                raise Failure(f"{command[0]} failed with exit code {done.returncode}; see {log}")
    progress(f"training done in {time.time() - started:.0f} s")
    return logic_figures(log.read_text(errors="replace"))


def logic_figures(text):
    """Codes, zeros and flags printed by a finished training run."""
    if "train: done" not in text.split("\n"):
        raise Failure("the training run did not finish")
    return {name: int(figure(text, name)) for name in LOGIC_FIGURES}


# Calibration alone

def calibration(corner):
    """Offset calibration of the logic on the model's cal residual, DAC transfer and slicer offsets.

    No front-end run is made, so the residual is sampled at the instant in the UI where it is
    largest, a harder case than the data's own instant, and the table's data rows are zero. Only
    the coarse in-place run at code 64 is made, so each slicer's gain is taken as 1 on both sides
    and its memory band as 0. The calibrated zeros lie within 7 codes of code 64, where a gain of
    1.07 to 1.31 moves a threshold by under two codes, and the bench judges only the time-out
    flag. The logic is stopped once calibration ends.
    """
    blocks = block_runs(corner, ("cal_residual", "dac", "offsets"))
    cal_pulse, cal_offset = blocks["cal_residual"]
    dac, tau = blocks["dac"]
    runs_of_slicers = slicers.InPlace(tuple(transfer.SlicerTransfer(float(offset), 1.0, 1.0)
                                            for offset in blocks["offsets"]), (), (0.0,) * len(SLICERS), None)
    pattern = pam4.prbs7_levels(pam4.PERIOD)

    # Take the instant of the largest residual over one UI in 2 ps steps
    def residuals(instant):
        return [link.prbs_eye(pattern, cal_pulse, instant + phase * SKEW, phase, UI)[0] + cal_offset
                for phase in (0, 1)]
    instants = np.arange(0.0, UI, 2e-12)
    instant = float(instants[int(np.argmax([max(np.max(np.abs(r)) for r in residuals(t)) for t in instants]))])
    cal = residuals(instant)

    table = corner.folder / "training.txt"
    write_table(table, corner, dac, tau, runs_of_slicers, [np.zeros(pam4.PERIOD)] * 2,
                [by_position(samples, phase) for phase, samples in enumerate(cal)], [-1] * 6)
    logic = train(corner, table, calibration_only=True)
    print(f"residual_instant_ps = {instant * 1e12:.0f}")
    print(f"residual_peak_mv = {max(np.max(np.abs(samples)) for samples in cal) * 1e3:.3f}")
    for phase, name in SLICERS:
        print(f"p{phase}_{name}_zero = {logic[f'p{phase}_{name}_zero']}")
    print(f"calibration_timeout = {logic['calibration_timeout']}")


# Model

def model(corner, held=True):
    """The model at a corner. Without held the in-place reads with a phase held low are left out,
    so no kickback and no budget are given; the lane bench needs neither."""
    blocks = block_runs(corner, held=held)
    pulse, static = blocks["front_end"]
    cal_pulse, cal_offset = blocks["cal_residual"]
    dac, tau = blocks["dac"]
    delay = blocks["delay"]
    runs_of_slicers = slicer_runs(blocks["transfer"])
    transfers = runs_of_slicers.transfers
    offsets = np.array([item.offset for item in transfers])
    progress(f"clock path delay {delay * 1e12:.1f} ps, DAC step {np.mean(np.diff(dac)) * 1e3:.2f} mV, "
             f"DAC time constant {tau * 1e12:.0f} ps, slicer gains "
             + ", ".join(f"{item.gain_below:.3f}/{item.gain_above:.3f}" for item in transfers))
    progress("slicer offsets " + ", ".join(f"p{phase} {name} {offset * 1e3:+.2f} mV"
                                            for (phase, name), offset in zip(SLICERS, offsets)))
    pattern = pam4.prbs7_levels(pam4.PERIOD)
    instant = link.best_instant(pattern, pulse, SKEW, UI, static)

    # Noiseless samples of each phase, with cal released and asserted
    phases = []
    for phase in (0, 1):
        t_sample = instant + phase * SKEW
        samples, levels = link.prbs_eye(pattern, pulse, t_sample, phase, UI, static)
        residual, _ = link.prbs_eye(pattern, cal_pulse, t_sample, phase, UI)
        own = transfers[3 * phase:3 * phase + 3]
        memory = runs_of_slicers.memory[3 * phase:3 * phase + 3]
        centred = slicers.centre_codes(samples, dac, own, memory)
        missing = [threshold.name for threshold in centred if threshold.code is None]
        if missing:
            progress(f"the model's centring of phase {phase} found no code for {', '.join(missing)}")
        phases.append({"samples": samples, "levels": levels, "offsets": offsets[3 * phase:3 * phase + 3],
                       "transfers": own, "memory": memory, "cal": residual + cal_offset,
                       "model_codes": [threshold.code for threshold in centred],
                       "eyes": link.sub_eyes(samples, levels)})

    # Logic on the model
    table = corner.folder / "training.txt"
    write_table(table, corner, dac, tau, runs_of_slicers,
                [by_position(phase["samples"], index) for index, phase in enumerate(phases)],
                [by_position(phase["cal"], index) for index, phase in enumerate(phases)],
                [-1 if code is None else code for phase in phases for code in phase["model_codes"]])
    logic = train(corner, table)
    for index, phase in enumerate(phases):
        phase["codes"] = [logic[f"p{index}_{name}_code"] for name in NAMES]
        phase["thresholds"] = slicers.trained_thresholds(dac, phase["transfers"], phase["codes"])
        phase["margins"] = slicers.memory_margins(phase["samples"], phase["levels"], phase["thresholds"],
                                                  phase["memory"])
    reach = slicers.dac_reach(dac, transfers, [threshold for phase in phases for threshold in phase["thresholds"]])

    # Same codes with the phases exchanged
    exchanged = []
    for index, phase in enumerate(phases):
        other = phases[1 - index]["codes"]
        thresholds = slicers.trained_thresholds(dac, phase["transfers"], other)
        exchanged += slicers.memory_margins(phase["samples"], phase["levels"], thresholds, phase["memory"])

    # Per-phase codes against each slicer's zero plus one shared step per level
    samples = [(phase["samples"], phase["levels"]) for phase in phases]
    step = max(gain for item in transfers for gain in (item.gain_below, item.gain_above)) * float(np.mean(np.diff(dac)))
    try:
        centring = per_phase.compare(samples, np.reshape(transfer.threshold_table(dac, transfers), (2, 3, -1)),
                                     [phase["codes"] for phase in phases],
                                     [[logic[f"p{index}_{name}_zero"] for name in NAMES] for index in (0, 1)], step,
                                     np.abs(np.reshape(runs_of_slicers.memory, (2, 3))))
    except ValueError as error:
        progress(f"no per-phase comparison: {error}")
        centring = None

    # Noise, peak distortion and error rate at the logic's thresholds
    sigma = noise_model.total_noise(blocks["noise"]["ctle"], blocks["noise"]["slicer"])
    for index, phase in enumerate(phases):
        t_sample = instant + index * SKEW
        phase["pda_noiseless"] = noise_model.pda_sub_eyes(pulse, t_sample, static)[0]
        phase["pda"] = noise_model.pda_sub_eyes(pulse, t_sample, static, sigma, JITTER_RMS, JITTER_PEAK)[0]
        try:
            phase["log10_ser"] = noise_model.log10_ser(pattern, pulse, t_sample, index, phase["thresholds"], sigma,
                                                       JITTER_RMS, JITTER_PEAK, UI, static)
        except ValueError as error:
            progress(f"no error rate for phase {index}: {error}")
            phase["log10_ser"] = None
    budgets = None
    if runs_of_slicers.kickback is not None:
        budgets = budget(pattern, pulse, static, instant, transfer.threshold_table(dac, phases[0]["transfers"]),
                         phases, sigma, blocks["noise"]["aperture"], kickback=runs_of_slicers.kickback,
                         memory=phases[0]["memory"], kickback_resolution=blocks["transfer"].kickback_resolution())
    return {"instant": instant, "delay": delay, "transfers": transfers, "tau": tau, "offsets": offsets,
            "dac": dac, "memory": runs_of_slicers.memory, "far_codes": runs_of_slicers.far_codes, "reach": reach,
            "reads": blocks["transfer"],
            "phases": phases, "centring": centring, "logic": logic, "noise": blocks["noise"],
            "pulse": pulse,
            "static": static, "eye": min(height for phase in phases for height, _ in phase["eyes"]),
            "eye_at_codes": min(margin for phase in phases for margin in phase["margins"]),
            "exchanged": min(exchanged), "sigma": sigma, "budgets": budgets,
            "pda": min(phase["pda"] for phase in phases),
            "log10_ser": None if any(phase["log10_ser"] is None for phase in phases)
            else max(phase["log10_ser"] for phase in phases)}


def budget(pattern, pulse, static, instant, thresholds, phases, sigma, aperture, kickback=None, clock_path=None,
           memory=None, kickback_resolution=None):
    """Voltage and timing budgets of phase 0's smallest worst-case sub-eye, the phase without skew.

    thresholds is one threshold per code (V) shared by phase 0's slicers, or one row for each of
    lo, mid and hi. kickback is the largest shift of a slicer's threshold between the other phase
    running and stopped (V), kickback_resolution what the reads' step allows for that shift (V)
    and memory the memory band of phase 0's lo, mid and hi slicers (V), all from the in-place
    reads of this bench at its corner. clock_path is what is left of the clock path delay once
    the bench edges are placed (s), by default the figure below.
    """
    # Smallest sub-eye of phase 0 by peak distortion with noise and jitter
    heights = noise_model.pda_sub_eyes(pulse, instant, static, sigma, JITTER_RMS, JITTER_PEAK)[1]
    eye = int(np.argmin(heights))
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape not in ((128,), (3, 128)):
        raise Failure(f"the budget needs 128 thresholds or three rows of them, got shape {thresholds.shape}")
    step = float(np.mean(np.diff(thresholds if thresholds.ndim == 1 else thresholds[eye])))

    # Main cursor of one level step through channel and pads into 100 ohm
    dt = 1e-12
    time_axis = np.arange(int(round(40e-9 / dt))) * dt
    symbol = LEVEL_STEP * np.interp(time_axis, [0, EDGE, UI, UI + EDGE], [0, 1, 1, 0])
    channel_cursor = float(np.max(channel.through(symbol, dt, lambda f: channel.s21(f, pads=True))))

    # Gain of channel, pads and CTLE at 1 GHz from the pulse, against one symbol at the line input
    spectrum = np.abs(np.sum(pulse.volts * np.exp(-2j * np.pi * 1e9 * pulse.time)) * np.mean(np.diff(pulse.time)))
    symbol_spectrum = LEVEL_STEP * UI * abs(np.sinc(1e9 * UI))
    loss = float(np.ravel(channel.loss_db(np.array([1e9]), pads=True))[0])
    ctle_gain = 20 * np.log10(spectrum / symbol_spectrum) + loss

    # Threshold error of half the sub-eye's slicer memory band and the kickback between the phases.
    # The kickback's read resolution is added, because a shift below one fine step is not resolved.
    if kickback is None or memory is None or kickback_resolution is None:
        raise Failure("the budget needs the slicers' memory bands, kickback and the kickback's resolution")
    kickback = abs(float(np.asarray(memory, dtype=float)[eye])) / 2 + kickback + kickback_resolution
    kickback_name = "Slicer memory and kickback"

    # Clock path residual: the clock-delay deck bisects the data step's time, so the delay that
    # places the bench edges is good to half its last interval
    if clock_path is None:
        deck = (ROOT / "benches/blocks/clock_delay.sp").read_text()
        found = [re.search(pattern_text, deck) for pattern_text in
                 (r"(?m)^set early = (\S+)$", r"(?m)^set late = (\S+)$", r"(?m)^repeat (\d+)$")]
        if not all(found):
            raise Failure("benches/blocks/clock_delay.sp lacks its bisection window or count")
        early, late, count = (float(match.group(1)) for match in found)
        clock_path = (late - early) / 2 ** count / 2

    voltage = noise_model.voltage_budget(pulse, instant, static, LAUNCH, channel_cursor, 0.0, step, kickback, sigma,
                                         JITTER_RMS, JITTER_PEAK, eye=eye, kickback_name=kickback_name)

    # Width of that sub-eye at its trained threshold
    width = link.eye_width(pattern, pulse, instant, 0, eye, phases[0]["thresholds"][eye], UI, static)
    timing = noise_model.timing_budget(width, SKEW, aperture, JITTER_RMS, JITTER_PEAK, clock_path,
                                       eye_name=NAMES[eye])
    levels = np.asarray(static, dtype=float)
    figures = {"budget_channel_loss_db": loss, "budget_ctle_gain_db": ctle_gain,
               "budget_channel_cursor_mv": channel_cursor * 1e3,
               "budget_level_ratio": 3 * float(np.min(np.diff(levels))) / float(levels[3] - levels[0]),
               "budget_width_ui": width}
    return {"voltage": voltage, "timing": timing, "figures": figures}


def print_model(result):
    logic = result["logic"]
    print(f"timeouts = {logic['flags']}")
    print(f"trained = {logic['trained']}")
    print(f"training_cycles = {logic['cycles']}")
    print(f"eye_height_mv = {result['eye'] * 1e3:.3f}")
    print(f"eye_at_codes_mv = {result['eye_at_codes'] * 1e3:.3f}")
    print(f"exchanged_eye_mv = {result['exchanged'] * 1e3:.3f}")
    # Leave out a figure that could not be found, so that its row fails as not measured
    centring = result["centring"]
    if centring is not None:
        # Leave out what needs the counted steps where the pooled counts found none
        if None not in centring.counted_steps:
            print(f"per_phase_gain_mv = {centring.gets * 1e3:.3f}")
            print(f"counted_shared_margin_mv = {centring.counted_shared * 1e3:.3f}")
        print(f"per_phase_can_buy_mv = {centring.can_buy * 1e3:.3f}")
        print(f"per_phase_margin_mv = {centring.logic * 1e3:.3f}")
        print(f"per_phase_bound_margin_mv = {centring.bound * 1e3:.3f}")
        print(f"best_shared_margin_mv = {centring.best_shared * 1e3:.3f}")
        for name, best, counted in zip(NAMES, centring.best_steps, centring.counted_steps):
            print(f"best_shared_{name}_step = {best}")
            if counted is not None:
                print(f"counted_shared_{name}_step = {counted}")
        print(f"logic_threshold_step_mv = {centring.step * 1e3:.4f}")
        print(f"logic_shortfall_steps = {centring.shortfall_steps:.3f}")
    print(f"pda_eye_height_mv = {result['pda'] * 1e3:.3f}")
    if result["log10_ser"] is not None:
        print(f"log10_ser = {result['log10_ser']:.2f}")
    print(f"noise_uv_rms = {result['sigma'] * 1e6:.1f}")
    print(f"ctle_noise_uv_rms = {result['noise']['ctle'] * 1e6:.1f}")
    print(f"slicer_noise_uv_rms = {result['noise']['slicer'] * 1e6:.1f}")
    print(f"jitter_rms_ps = {JITTER_RMS * 1e12:.1f}")
    print(f"jitter_peak_ps = {JITTER_PEAK * 1e12:.1f}")
    for index, phase in enumerate(result["phases"]):
        print(f"p{index}_pda_noiseless_mv = {phase['pda_noiseless'] * 1e3:.3f}")
        print(f"p{index}_pda_eye_mv = {phase['pda'] * 1e3:.3f}")
        if phase["log10_ser"] is not None:
            print(f"p{index}_log10_ser = {phase['log10_ser']:.2f}")
    for title in ("voltage", "timing"):
        for item in result["budgets"][title]:
            print(f"budget, {title}: {item.name}: {item.value:.2f} {item.unit}")
    for name, value in result["budgets"]["figures"].items():
        print(f"{name} = {value:.4f}")
    print(f"clock_delay_ps = {result['delay'] * 1e12:.2f}")
    print(f"sampling_instant_ps = {result['instant'] * 1e12:.2f}")
    print(f"dac_tau_ps = {result['tau'] * 1e12:.0f}")
    print(f"dac_step_mv = {np.mean(np.diff(result['dac'])) * 1e3:.4f}")
    table = transfer.threshold_table(result["dac"], result["transfers"])
    print(f"threshold_step_mv = {np.mean(np.diff(table, axis=1)) * 1e3:.4f}")
    for (phase, name), item, band in zip(SLICERS, result["transfers"], result["memory"]):
        print(f"gain_p{phase}_{name} = {item.gain_below:.4f}")
        print(f"memory_band_p{phase}_{name}_mv = {band * 1e3:.3f}")
    print(f"dac_reach_low_mv = {result['reach'][0] * 1e3:.3f}")
    print(f"dac_reach_high_mv = {result['reach'][1] * 1e3:.3f}")
    for index, phase in enumerate(result["phases"]):
        for name, height, margin in zip(NAMES, phase["eyes"], phase["margins"]):
            print(f"p{index}_{name}_eye_mv = {height[0] * 1e3:.3f}")
            print(f"p{index}_{name}_margin_mv = {margin * 1e3:.3f}")
    print_codes(result)
    for phase, name in SLICERS:
        print(f"p{phase}_{name}_zero = {logic[f'p{phase}_{name}_zero']}")
    codes = [phase["codes"] for phase in result["phases"]]
    smallest = NAMES[int(np.argmin([min(result["phases"][p]["eyes"][i][0] for p in (0, 1)) for i in range(3)]))]
    index = NAMES.index(smallest)
    print(f"phase_code_difference = {abs(codes[0][index] - codes[1][index])}")


def print_codes(result):
    for index, phase in enumerate(result["phases"]):
        for name, code, model_code in zip(NAMES, phase["codes"], phase["model_codes"]):
            print(f"p{index}_{name}_code = {code}")
            if model_code is not None:
                print(f"p{index}_{name}_model_code = {model_code}")


# Transistor lane

def lane(corner, result, exchange=False, shift=None, step=LANE_STEP):
    symbols = WORDS * SYMBOLS_PER_WORD + 80
    levels = pam4.prbs7_levels(symbols)
    start = 1e-9
    # Place clk0's 50 % point so that its phase samples even symbols at the model's instant.
    edge = (start + result["instant"] + (shift or 0.0) - result["delay"]) % (2 * UI)
    stop = start + symbols * UI - 20e-9
    phases = result["phases"]
    lane_codes = [phases[1 - index if exchange else index]["codes"] for index in (0, 1)]
    thresholds = [slicers.trained_thresholds(result["dac"], phase["transfers"], codes)
                  for phase, codes in zip(phases, lane_codes)]
    if exchange:
        progress("the two phases' codes are exchanged")
    if shift is not None:
        progress(f"both bench clock edges moved by {shift * 1e12:+.1f} ps")
    codes = []
    for phase, settings in enumerate(lane_codes):
        for name, code in zip(NAMES, settings):
            for bit in range(6, -1, -1):
                value = "{vdd}" if (code >> bit) & 1 else "0"
                codes.append(f"vcode_p{phase}_{name}{bit} p{phase}_{name}{bit} 0 {value}")
    code_nets = " ".join(f"p{phase}_{name}{bit}" for phase in (0, 1) for name in NAMES
                         for bit in range(6, -1, -1))
    word_nets = " ".join(f"d{bit}" for bit in range(15, -1, -1))
    clock0 = edge - CLOCK_EDGE / 2
    clock1 = clock0 + UI + SKEW
    body = "\n".join([
        LANE_SUPPLIES,
        transmitter(*symbol_waveform(levels, start)),
        f"vclk0 clk0_open 0 pulse(0 {{vdd}} {clock0:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:g} {2 * UI:g})",
        f"vclk180 clk180_open 0 pulse(0 {{vdd}} {clock1:.6g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {UI - CLOCK_EDGE:g} {2 * UI:g})",
        "rclk0 clk0_open clk0 50\nrclk180 clk180_open clk180 50",
        f"vrst rst_open 0 pwl(0 {{vdd}} {RESET:.6g} {{vdd}} {2 * RESET_FALL - RESET:.6g} 0)\nrrst rst_open rst 50",
        CAL_RELEASED,
        *codes,
        f"xlane rx_p rx_n vcm ibias clk0 clk180 rst cal calb {code_nets} {word_nets} clk250 "
        f"{' '.join(f'vdd_{block}' for block in BLOCKS)} vss rx_lane",
        ".control",
        "set num_threads=1",
        *([] if corner.behavioural else shift_lines("xlane.")),
        # Solve with KLU, which changes no figure (doc/lane_cost.md)
        "option klu",
        f"tran {step * 1e12:g}p {stop:.6g}",
        "let ctle_out = v(xlane.eq_p) - v(xlane.eq_n)",
        *(f"let supply_{block} = -i(vsupply_{block})" for block in BLOCKS),
        "set wr_singlescale",
        f"wrdata lane.txt ctle_out {' '.join(f'supply_{block}' for block in BLOCKS)} v(clk250) "
        f"{' '.join(f'v(d{bit})' for bit in range(15, -1, -1))}",
        ".endc",
    ])

    # Measure each slicer's threshold at its lane code beside the transient
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs.cores()) as pool:
        transient = pool.submit(run_deck, corner, "lane", body, 80)
        found = {name: pool.submit(level_thresholds, corner, name, lane_codes, thresholds) for name in NAMES}
        folder = transient.result()
        measured = [[float(found[name].result()[phase]) for name in NAMES] for phase in (0, 1)]
    cpu = CPU_SECONDS["lane"]
    data = waveform.read_wrdata(folder / "lane.txt", LANE_COLUMNS, single_scale=True)
    if step != LANE_STEP:
        print(f"lane_step_ps = {step * 1e12:g}")
    return analyse(corner, result, data, levels, start, stop, cpu, lane_codes, thresholds, measured, shift)


def analyse(corner, result, data, levels, start, stop, cpu, lane_codes, thresholds, measured, shift=None):
    """Errors, eyes, margins at the measured thresholds (two lists of three, in V) and power of a
    finished lane run."""
    t = data["time"]
    ctle_out = waveform.smooth_trace(t, data["ctle_out"])

    # Words on the falling edges of clk250
    falls = waveform.crossings(t, data["clk250"], corner.vdd / 2, "fall")
    # Skip words that still hold symbols from before the settling time
    falls = falls[falls > SETTLE + LATENCY]
    bits = {bit: waveform.digital_at(t, data[f"d{bit}"], falls, corner.vdd) for bit in range(16)}
    received = measure.symbols_from_words(bits, WORD_ORDER)
    offset = word_offset(start, result["instant"] + (shift or 0.0))
    errors, compared = measure.compare_levels(levels, received, offset, least=254)

    # Eye at the effective sampling instants
    index = np.arange(len(levels))
    instants = start + index * UI + result["instant"] + (shift or 0.0) + (index % 2) * SKEW
    keep = (instants > SETTLE) & (instants < stop - UI)
    heights, widths, margins = [], [], {}
    for phase in (0, 1):
        chosen = keep & (index % 2 == phase)
        samples = ctle_out(instants[chosen])
        eyes = measure.sub_eye_heights(samples, levels[chosen])
        for name, (height, centre), (model_height, model_centre) in zip(NAMES, eyes, result["phases"][phase]["eyes"]):
            print(f"p{phase}_{name}_eye_mv = {height * 1e3:.3f}")
            print(f"p{phase}_{name}_centre_mv = {centre * 1e3:.3f}")
            print(f"p{phase}_{name}_model_eye_mv = {model_height * 1e3:.3f}")
            print(f"p{phase}_{name}_model_centre_mv = {model_centre * 1e3:.3f}")

        # Margin of each slicer at its measured threshold
        for name, threshold, margin in zip(NAMES, measured[phase],
                                           measure.slicer_margins(samples, levels[chosen], measured[phase])):
            print(f"p{phase}_{name}_threshold_mv = {threshold * 1e3:.3f}")
            print(f"p{phase}_{name}_trained_margin_mv = {margin * 1e3:.3f}")
            margins[f"p{phase}_{name}"] = margin

        smallest = int(np.argmin([height for height, _ in eyes]))
        heights.append(eyes[smallest][0])
        widths.append(measure.eye_width_ui(t, data["ctle_out"], instants[chosen], levels[chosen], smallest,
                                           measured[phase][smallest], UI, instant=0.0, smooth=True))
    worst = int(np.argmin(heights))
    tightest, trained_margin = measure.smallest_margin(margins)
    progress(f"smallest trained margin {trained_margin * 1e3:.1f} mV, at {tightest}")
    summary = {"corner": corner.name, "start": start, "ui": UI, "skew": SKEW, "instant": result["instant"],
               "thresholds": thresholds, "measured_thresholds": measured, "codes": lane_codes,
               "offsets": result["offsets"].tolist(), "settle": SETTLE, "stop": stop}
    (corner.folder / "lane" / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    currents = {block: data[f"supply_{block}"] for block in BLOCKS}
    powers = measure.block_power_mw(t, currents, corner.vdd, SETTLE, stop - UI, BLOCKS)
    energy = measure.energy_pj_per_bit(t, sum(currents.values()), corner.vdd, SETTLE, stop - UI)
    model_eye = result["eye"]
    print_codes(result)
    print(f"timeouts = {result['logic']['flags']}")
    print(f"errors = {errors}")
    print(f"symbols = {compared}")
    print(f"word_offset = {offset}")
    print(f"eye_height_mv = {heights[worst] * 1e3:.3f}")
    print(f"eye_width_ui = {widths[worst]:.4f}")
    print(f"trained_margin_mv = {trained_margin * 1e3:.3f}")
    for block, power in powers.items():
        print(f"power_{block}_mw = {power:.5g}")
    print(f"power_total_mw = {sum(powers.values()):.5g}")
    print(f"energy_pj_per_bit = {energy:.4f}")
    print(f"model_error_pct = {abs(model_eye - heights[worst]) / heights[worst] * 100:.2f}")
    print(f"cpu_seconds_per_bit = {cpu / ((stop) * 4e9):.3f}")
    if shift is not None:
        print(f"edge_shift_ps = {shift * 1e12:.1f}")


def picoseconds_setting(name, default, inside, span):
    """A time in s from the environment variable name, given in ps, or default where it is not set.
    inside says whether a number of ps is allowed, and span words the allowed range."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        picoseconds = float(text)
    except ValueError:
        raise Failure(f"{name} is not a number of ps: {text!r}") from None
    if not inside(picoseconds):
        raise Failure(f"{name} must lie {span}, not {text}")
    return picoseconds * 1e-12


def lane_step():
    """Time-step bound of the lane's transient in s, from OVALEYE_LANE_STEP_PS where it is set."""
    return picoseconds_setting("OVALEYE_LANE_STEP_PS", LANE_STEP, lambda value: 1 <= value <= 100, "from 1 to 100 ps")


def edge_shift():
    """Shift of both bench clock edges in s from OVALEYE_EDGE_SHIFT_PS, None when it is not set."""
    return picoseconds_setting("OVALEYE_EDGE_SHIFT_PS", None, lambda value: abs(value) <= UI * 1e12,
                               "within one UI either way")


def planted_shifts():
    """Whether the lane's slicers keep their planted shifts: OVALEYE_SLICER_SHIFTS is unset or
    planted, or none to leave the kit's mismatch alone in a sample."""
    text = os.environ.get("OVALEYE_SLICER_SHIFTS", "planted")
    if text not in ("planted", "none"):
        raise Failure(f"OVALEYE_SLICER_SHIFTS must be planted or none, not {text!r}")
    return text == "planted"


def main():
    parser = argparse.ArgumentParser(description="Ovaleye model and transistor lane")
    parser.add_argument("bench", choices=["model", "lane", "calibration"])
    parser.add_argument("--behavioural", action="store_true", help="use the stand-ins of benches/behavioural")
    parser.add_argument("--transistors", nargs="*", default=[], metavar="CELL",
                        help="with --behavioural, swap these leaf blocks for their schematics at tt")
    arguments = parser.parse_args()
    try:
        corner = BehaviouralCorner(arguments.transistors) if arguments.behavioural else Corner()
        shift = edge_shift()
        step = lane_step()
        # Empty the shift table in place, because every deck that shifts a slicer reads it
        if not planted_shifts():
            SLICER_SHIFTS.clear()
            progress("slicer shifts left out")
        progress(f"{arguments.bench} at {corner.name}")
        if arguments.bench == "calibration":
            calibration(corner)
        elif arguments.bench == "model":
            result = model(corner)
            print_model(result)
            slicer_transfer.print_transfer(result["reads"])
        else:
            lane(corner, model(corner, held=False), exchange=os.environ.get("OVALEYE_LANE_CODES") == "exchanged", shift=shift,
                 step=step)
        print_cpu()
    except (Failure, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
