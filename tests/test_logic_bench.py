"""Logic bench result parsing and slicer emulator tests"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ovaleye import pam4

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

EXPECTED = ["nominal", "cal_under_data", "miscount"]
PASSING = """case nominal: pass
case cal_under_data: pass
miscount: band 48 to 67, miscount at 53, p0 mid at 60
case miscount: pass
ovaleye_tb: 3 cases, 0 failed
"""


def progress(text):
    print(f"test_logic_bench: {text}", flush=True)


def test_passing_run():
    assert logic.expected_cases(("nominal", "miscount")) == EXPECTED
    assert logic.parse_cases(PASSING, EXPECTED) == (3, [])


def test_failed_case_counts():
    text = PASSING.replace("case miscount: pass", "case miscount: FAIL the sweep stopped at the miscount;")
    count, failures = logic.parse_cases(text, EXPECTED)
    assert count == 3 and len(failures) == 1 and "miscount" in failures[0]
    progress("a failed case is one failure")


def test_missing_garbled_and_unfinished_runs_fail():
    missing = PASSING.replace("case cal_under_data: pass\n", "")
    assert logic.parse_cases(missing, EXPECTED)[1] == ["case cal_under_data has no result"]

    garbled = PASSING.replace("case nominal: pass", "case nominal passed")
    count, failures = logic.parse_cases(garbled, EXPECTED)
    assert count == 2 and len(failures) == 2

    odd = PASSING.replace("case nominal: pass", "case nominal: maybe")
    assert len(logic.parse_cases(odd, EXPECTED)[1]) == 1

    twice = PASSING + "case nominal: pass\n"
    assert logic.parse_cases(twice, EXPECTED)[1] == ["case nominal reported twice"]

    unfinished = PASSING.replace("ovaleye_tb: 3 cases, 0 failed\n", "")
    assert logic.parse_cases(unfinished, EXPECTED)[1] == ["the run did not finish"]

    assert len(logic.parse_cases("", EXPECTED)[1]) == 4
    progress("missing, garbled, repeated and unfinished results all fail")


def test_reset_figure():
    assert logic.parse_reset("reset: clock started after release\nreset_unknown = 0\n") == (0, [])
    assert logic.parse_reset("reset_unknown = 3\n") == (3, [])
    unknown, failures = logic.parse_reset("reset: FAIL calibration did not start after release\nreset_unknown = 0")
    assert unknown == 0 and len(failures) == 1
    assert logic.parse_reset("reset: clock started after release\n")[0] is None
    assert logic.parse_reset("reset_unknown = 0\nreset_unknown = 0\n")[0] is None
    assert logic.parse_reset("reset_unknown = x\n")[0] is None
    lost = "reset: FAIL register 0x13 reads 0x0077 after the second reset, not 0x0020"
    assert logic.parse_reset(f"{lost}\nreset_unknown = 0\n") == (0, [lost])


def test_runs_hold_every_case_once():
    testbench = (ROOT / "tb/ovaleye_tb.sv").read_text()
    chosen = re.findall(r'chosen\("(\w+)"\)', testbench)
    reported = set(re.findall(r'report\("(\w+)"', testbench))
    listed = [case for run in logic.RUNS for case in run]
    assert len(listed) == len(set(listed))
    assert sorted(listed) == sorted(chosen)
    assert reported == {name for run in logic.RUNS for name in logic.expected_cases(run)}
    progress(f"{len(logic.RUNS)} runs hold each of the {len(listed)} cases of the testbench once")


# Emulator on a table of ideal slicers: levels at +-100 and +-300 mV, DAC steps of 3.95 mV
EMULATOR_TOP = """
module emulator_top;
    logic clk250 = 0;
    logic [15:0] d;
    integer start;
    ovaleye_emulator emulator (.clk250(clk250), .p0_lo(7'd13), .p0_mid(7'd64), .p0_hi(7'd115),
                               .p1_lo(7'd13), .p1_mid(7'd64), .p1_hi(7'd115), .cal(1'b0), .d(d));
    always #2 clk250 = ~clk250;
    initial begin
        string path;
        #1;
        void'($value$plusargs("table=%s", path));
        void'($value$plusargs("start=%d", start));
        emulator.load_table(path);
        if (!emulator.table_ok) $fatal(1, "table");
        emulator.set_start(start);
        repeat (60) begin
            @(posedge clk250);
            #1 $display("word %04h", d);
        end
        $finish;
    end
endmodule
"""


def write_table(path, phase1_constant=False):
    levels = pam4.prbs7_levels(127).astype(int)
    lines = ["# Ideal slicers, written by tests/test_logic_bench.py"]

    def item(key, values):
        lines.append(f"{key} {len(values)}")
        lines.append(" ".join(str(int(value)) for value in values))

    item("step_uv", [3950])
    item("tau_ps", [11000])
    item("dac_uv", [(code - 64) * 3950 for code in range(128)])
    item("offset_uv", [0] * 6)
    item("gain_ppm", [1000000] * 12)
    item("memory_uv", [0] * 6)
    item("data0_uv", levels * 100000)
    item("data1_uv", [-300000] * 127 if phase1_constant else levels * 100000)
    item("cal0_uv", [0] * 127)
    item("cal1_uv", [0] * 127)
    item("model_codes", [13, 64, 115, 13, 64, 115])
    path.write_text("\n".join(lines) + "\n")


def symbols(text):
    """Levels of the emulated words, oldest first, skipping the first words while the DACs settle."""
    words = [int(line.split()[1], 16) for line in text.splitlines() if line.startswith("word ")]
    assert len(words) == 60
    table = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    return [[table[(word >> (15 - 2 * j)) & 1, (word >> (14 - 2 * j)) & 1] for j in range(8)] for word in words[10:]]


def test_emulator_word_order(tmp_path):
    binary = tmp_path / "emulator.vvp"
    (tmp_path / "top.sv").write_text(EMULATOR_TOP)
    subprocess.run(["iverilog", "-g2012", "-s", "emulator_top", "-o", str(binary), str(ROOT / "tb/emulator.sv"),
                    str(tmp_path / "top.sv")], check=True, capture_output=True)
    pattern = np.tile(pam4.prbs7_levels(127), 6)

    def emulate(table, start):
        done = subprocess.run(["vvp", "-n", str(binary), f"+table={table}", f"+start={start}"], check=True,
                              capture_output=True, text=True)
        return symbols(done.stdout)

    # The stream is the pattern in order, oldest symbol in d[15:14]
    write_table(tmp_path / "ideal.txt")
    streams = {}
    for start in (0, 5):
        stream = [level for word in emulate(tmp_path / "ideal.txt", start) for level in word]
        shifts = [shift for shift in range(127) if list(pattern[shift:shift + len(stream)]) == stream]
        assert len(shifts) == 1
        streams[start] = shifts[0]
    assert (streams[5] - streams[0]) % 127 == 5

    # Phase 1 holds the oldest symbol of each pair, so a phase 1 stuck at -3 shows at even places only
    write_table(tmp_path / "phase1.txt", phase1_constant=True)
    words = emulate(tmp_path / "phase1.txt", 0)
    assert all(word[j] == -3 for word in words for j in (0, 2, 4, 6))
    assert any(word[j] != -3 for word in words for j in (1, 3, 5, 7))
    progress("the emulator sends PRBS7 in order, phase 1 first, and moves with the start offset")


def test_emulator_rejects_a_garbled_table(tmp_path):
    binary = tmp_path / "emulator.vvp"
    (tmp_path / "top.sv").write_text(EMULATOR_TOP)
    subprocess.run(["iverilog", "-g2012", "-s", "emulator_top", "-o", str(binary), str(ROOT / "tb/emulator.sv"),
                    str(tmp_path / "top.sv")], check=True, capture_output=True)
    write_table(tmp_path / "table.txt")
    good = (tmp_path / "table.txt").read_text()
    cases = {
        "short": good.replace("dac_uv 128", "dac_uv 127"),
        "renamed": good.replace("offset_uv", "offsets_uv"),
        "truncated": good[:len(good) // 2],
        "falling": good.replace("-252800 -248850", "-248850 -252800"),
        "no_title": good.split("\n", 1)[1],
    }
    for name, text in cases.items():
        (tmp_path / f"{name}.txt").write_text(text)
        done = subprocess.run(["vvp", "-n", str(binary), f"+table={tmp_path / name}.txt"], capture_output=True,
                              text=True)
        assert done.returncode != 0 and "emulator:" in done.stdout, name
    progress("short, renamed, truncated, falling and untitled tables are refused")
