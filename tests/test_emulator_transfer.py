"""Emulator thresholds on each slicer's own transfer"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from ovaleye import slicers, transfer

ROOT = Path(__file__).resolve().parent.parent
STEP_UV = 3950
RAMP = -300000 + 4724 * np.arange(127)
CODES = (14, 64, 114, 14, 64, 114)

# Offset and gains below and above code 64 of p0 lo .. p1 hi; p0 and p1 hold the same gains swapped
TRANSFERS = [(10000, 1.1, 1.3), (-5000, 1.0, 1.0), (2000, 1.1, 1.3),
             (-8000, 1.3, 1.1), (4000, 1.0, 1.0), (-3000, 1.3, 1.1)]

THRESHOLD_TOP = """
module threshold_top;
    logic clk250 = 0;
    logic [15:0] d;
    ovaleye_emulator emulator (.clk250(clk250), .p0_lo(7'd14), .p0_mid(7'd64), .p0_hi(7'd114),
                               .p1_lo(7'd14), .p1_mid(7'd64), .p1_hi(7'd114), .cal(1'b0), .d(d));
    always #2 clk250 = ~clk250;
    initial begin
        string path;
        integer codes [0:5];
        integer count;
        codes = '{14, 64, 114, 14, 64, 114};
        #1;
        void'($value$plusargs("table=%s", path));
        emulator.load_table(path);
        if (!emulator.table_ok) $fatal(1, "table");
        for (int i = 0; i < 6; i++)
            $display("flip %0d %0d %0d %0d", i, emulator.flip_uv(i, 0), emulator.flip_uv(i, codes[i]),
                     emulator.flip_uv(i, 127));
        repeat (4) @(posedge clk250);
        #1;
        for (int i = 0; i < 6; i++) begin
            count = 0;
            for (int k = 0; k < 127; k++)
                count += emulator.settled[i][k];
            $display("settled %0d %0d", i, count);
        end
        for (int i = 0; i < 6; i++) begin
            count = 0;
            for (int k = 0; k < 127; k++)
                count += emulator.decide(i, codes[i], k, emulator.dac_uv[codes[i]] + 0.0, 1'b0);
            $display("settling %0d %0d", i, count);
        end
        $finish;
    end
endmodule
"""


def progress(text):
    print(f"test_emulator_transfer: {text}", flush=True)


def table_text(memory=(0,) * 6, data=RAMP):
    rows = [("step_uv", [STEP_UV]), ("tau_ps", [8000]),
            ("dac_uv", [(code - 64) * STEP_UV for code in range(128)]),
            ("offset_uv", [offset for offset, _, _ in TRANSFERS]),
            ("gain_ppm", [round(gain * 1e6) for _, below, above in TRANSFERS for gain in (below, above)]),
            ("memory_uv", list(memory)),
            ("data0_uv", list(data)), ("data1_uv", list(data)),
            ("cal0_uv", [0] * 127), ("cal1_uv", [0] * 127),
            ("model_codes", [-1] * 6)]
    lines = ["# Slicers of unequal gains, written by tests/test_emulator_transfer.py"]
    lines += [f"{key} {len(values)} " + " ".join(str(int(value)) for value in values) for key, values in rows]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("emulator")
    (folder / "top.sv").write_text(THRESHOLD_TOP)
    path = folder / "threshold.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "threshold_top", "-o", str(path), str(ROOT / "tb/emulator.sv"),
                    str(folder / "top.sv")], check=True, capture_output=True)
    return path


def emulate(binary, path):
    return subprocess.run(["vvp", "-n", str(binary), f"+table={path}"], capture_output=True, text=True)


def figures(text, kind):
    return {int(line.split()[1]): [int(value) for value in line.split()[2:]]
            for line in text.splitlines() if line.startswith(f"{kind} ")}


def test_each_side_takes_its_own_gain(binary, tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(table_text())
    done = emulate(binary, path)
    assert done.returncode == 0, done.stdout
    flips = figures(done.stdout, "flip")

    # Work the flips by hand: offset plus the side's gain times the DAC step count
    assert flips[0] == pytest.approx([10000 - 1.1 * 64 * STEP_UV, 10000 - 1.1 * 50 * STEP_UV,
                                      10000 + 1.3 * 63 * STEP_UV], abs=1)
    assert flips[3] == pytest.approx([-8000 - 1.3 * 64 * STEP_UV, -8000 - 1.3 * 50 * STEP_UV,
                                      -8000 + 1.1 * 63 * STEP_UV], abs=1)
    assert flips[2][1] == pytest.approx(2000 + 1.3 * 50 * STEP_UV, abs=1)
    assert flips[5][1] == pytest.approx(-3000 + 1.1 * 50 * STEP_UV, abs=1)
    assert flips[1][1] == -5000 and flips[4][1] == 4000
    progress("flips at codes 0, 14 or 114 and 127 follow each side's gain, in both orders")

    # Count the ramp above each threshold, settled and settling alike
    dac = (np.arange(128) - 64) * STEP_UV * 1e-6
    expected = [int(np.sum(RAMP > 1e6 * transfer.thresholds(dac, (offset * 1e-6, below, above))[code]))
                for (offset, below, above), code in zip(TRANSFERS, CODES)]
    assert [figures(done.stdout, "settled")[i][0] for i in range(6)] == expected
    assert [figures(done.stdout, "settling")[i][0] for i in range(6)] == expected
    assert expected[0] != expected[3] and expected[2] != expected[5]
    progress(f"ramp counts {expected} in the settled tables and the settling path")


@pytest.mark.parametrize("pattern, band, low, high", [
    ("steady", 0, 127, 127),
    ("steady", 1800, 127, 127),
    ("steady", 2200, 63, 64),
    ("alternating", 0, 64, 64),
    ("alternating", -3000, 127, 127),
])
def test_memory_band_moves_the_settled_decisions(binary, tmp_path, pattern, band, low, high):
    # Place p0 mid's samples 1 mV above its flip, or alternately 1 mV above and below it in time.
    # Half a band beyond 1 mV after a high decision pushes the next steady sample low, so the
    # slicer alternates, and a negative band holds it at its first decision.
    index = np.arange(127)
    in_time = np.full(127, -4000) if pattern == "steady" else np.where(index % 2 == 0, -4000, -6000)
    data = np.empty(127, dtype=int)
    data[(2 * index) % 127] = in_time
    path = tmp_path / "memory.txt"
    path.write_text(table_text(memory=(0, band, 0, 0, 0, 0), data=data))
    done = emulate(binary, path)
    assert done.returncode == 0, done.stdout
    count = figures(done.stdout, "settled")[1][0]
    assert low <= count <= high
    assert count == int(slicers.decisions(in_time, np.array([-5000.0]), band).sum())
    progress(f"{pattern} samples with a {band} uV band: p0 mid high {count} times of 127")


@pytest.mark.parametrize("name, change", [
    ("missing", lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("gain_ppm"))),
    ("short", lambda text: text.replace("gain_ppm 12 11000", "gain_ppm 11 11000")),
    ("garbled", lambda text: text.replace("gain_ppm 12 1100000", "gain_ppm 12 1.1e6x")),
    ("truncated", lambda text: text.replace(" 1300000 1100000\nmemory_uv", "\nmemory_uv")),
    ("zero", lambda text: text.replace("gain_ppm 12 1100000", "gain_ppm 12 0")),
    ("no_memory", lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("memory_uv"))),
])
def test_bad_transfer_rows_are_refused(binary, tmp_path, name, change):
    good = table_text()
    text = change(good)
    assert text != good, name
    path = tmp_path / f"{name}.txt"
    path.write_text(text)
    done = emulate(binary, path)
    assert done.returncode != 0 and "emulator:" in done.stdout, (name, done.stdout)
    progress(f"{name} transfer row refused: {done.stdout.splitlines()[0]}")
