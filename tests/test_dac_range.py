"""DAC range bench tests"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from ngspice_runner import errors, only, run, stand_in_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac_range.sp"
POST = ROOT / "benches" / "dac_range.py"
CARRIED = ROOT / "benches" / "dac_range.toml"
LIMITS = ROOT / "signoff" / "ovaleye.limits.toml"

sys.path.insert(0, str(ROOT / "benches"))
import dac_range  # noqa: E402

# Nine bisection steps leave each threshold within 0.2 mV at the end codes
REACH_MV = 0.45


def progress(text):
    print(f"test_dac_range: {text}", flush=True)


def messages(log):
    return [line for line in log.split("\n") if line.startswith("dac_range:")]


# Deck on stand-ins

def range_deck(folder, name, offsets_mv=(0, 0, 0), memory_mv=(0, 0, 0), **values):
    """The bench deck less its title on the stand-ins, each slicer with its offset and memory."""
    text = stand_in_deck(DECK, 3, offsets_mv, memory_mv, values)
    # Run again where ngspice aborts on its own heap check, as the offset deck tests do
    return run(folder, name, text, init=(), runs=3, progress=progress)


@pytest.mark.parametrize("step, zero, gain, offset, memory", [
    (4, 0.3, 1.2, 2.5, 2.0), (3, -0.4, 0.9, -1.5, -3.0), (4.5, 0.2, 1.3, 0.0, 4.0)])
def test_reach_known(tmp_path, step, zero, gain, offset, memory):
    # Every slicer shares one offset, so the reach is the gain times 64 or 63 steps
    figures, log = range_deck(tmp_path, "known", (offset,) * 3, (memory,) * 3, step=f"{step}m", zero=f"{zero}m",
                              reference_gain=gain)
    found = [only(figures, name) for name in ("reach_low_mv", "reach_high_mv", "gain_low", "gain_high")]
    progress(f"step {step} mV, gain {gain}: reach low, high and gains {found}")
    assert not errors(log) and not messages(log)
    assert only(figures, "dac_low_mv") == pytest.approx(64 * step, abs=1e-3)
    assert only(figures, "dac_high_mv") == pytest.approx(63 * step, abs=1e-3)
    assert only(figures, "flip_code64_mv") == pytest.approx(gain * zero + offset, abs=0.05)
    assert found[0] == pytest.approx(64 * step * gain, abs=REACH_MV)
    assert found[1] == pytest.approx(63 * step * gain, abs=REACH_MV)
    assert found[2:] == pytest.approx([gain, gain], abs=0.002)


def test_reach_sides_apart(tmp_path):
    # An offset on the code-0 slicer alone moves the low reach only, and the other way round
    for offsets, low, high in [((5, 0, 0), 256 - 5, 252), ((0, 0, -5), 256, 252 - 5)]:
        figures, log = range_deck(tmp_path, "sides", offsets)
        progress(f"offsets {offsets} mV: reach {only(figures, 'reach_low_mv')}, {only(figures, 'reach_high_mv')}")
        assert only(figures, "reach_low_mv") == pytest.approx(low, abs=REACH_MV)
        assert only(figures, "reach_high_mv") == pytest.approx(high, abs=REACH_MV)


def test_inputs_at_ctle_common_mode(tmp_path):
    # The stand-in slicer ignores its common mode, so only the printed level moves
    figures, log = range_deck(tmp_path, "common", ctle_common=0.9)
    progress(f"CTLE at 0.9 V: {only(figures, 'ctle_common_v')} V, reach {only(figures, 'reach_low_mv')} mV")
    assert only(figures, "ctle_common_v") == pytest.approx(0.9, abs=1e-6)
    assert only(figures, "reach_low_mv") == pytest.approx(256, abs=REACH_MV)


def test_reach_outside_window_prints_none(tmp_path):
    # At twice the DAC's voltage the end-code flips lie outside the window, and no reach is printed
    figures, log = range_deck(tmp_path, "outside", reference_gain=2)
    progress(f"gain 2: printed {sorted(figures)}; {messages(log)}")
    assert not errors(log)
    assert "reach_low_mv" not in figures and "reach_high_mv" not in figures
    assert "flip_code64_mv" in figures
    assert len(messages(log)) == 2


# Range left from the reach and the carried figures

ENTRY = {"temp": 27, "vdd": 1.2, "outer_low_mv": -170.0, "outer_high_mv": 160.0, "untrimmed_mv": 40.0,
         "outer_run": "model bench at tt", "untrimmed_run": "offset bench at tt, 10 samples"}


def carried_file(folder, entries):
    lines = []
    for corner, entry in entries.items():
        lines.append(f"[{corner}]")
        lines += [f"{key} = {value!r}" if isinstance(value, str) else f"{key} = {value}" for key, value in entry.items()]
    path = folder / "carried.toml"
    path.write_text("\n".join(lines).replace("'", '"') + "\n")
    return path


@pytest.mark.parametrize("reach, left", [((300, 290), (90, 90)), ((250, 290), (40, 90)), ((300, 230), (90, 30))])
def test_range_left_known(reach, left):
    found = dac_range.range_left(*reach, ENTRY["outer_low_mv"], ENTRY["outer_high_mv"], ENTRY["untrimmed_mv"])
    progress(f"reach {reach}: {found}")
    assert found["range_left_low_mv"] == pytest.approx(left[0])
    assert found["range_left_high_mv"] == pytest.approx(left[1])
    assert found["range_left_mv"] == pytest.approx(min(left))


@pytest.mark.parametrize("reach", [(0, 290), (300, -5), (float("nan"), 290), (300, float("inf"))])
def test_range_left_refuses_bad_reach(reach):
    with pytest.raises(dac_range.Failure):
        dac_range.range_left(*reach, -170, 160, 40)


@pytest.mark.parametrize("change", [{"untrimmed_mv": "forty"}, {"outer_run": ""}, {"outer_low_mv": 170.0},
                                    {"untrimmed_mv": -1.0}, {"temp": 125}, {"untrimmed_run": None}])
def test_carried_refuses_garbled(tmp_path, change):
    entry = {key: value for key, value in (ENTRY | change).items() if value is not None}
    with pytest.raises(dac_range.Failure):
        dac_range.carried(carried_file(tmp_path, {"tt": entry}), "tt", 27, 1.2)


def test_carried_refuses_missing_corner(tmp_path):
    path = carried_file(tmp_path, {"tt": ENTRY})
    assert dac_range.carried(path, "tt", 27, 1.2)["untrimmed_mv"] == 40
    with pytest.raises(dac_range.Failure):
        dac_range.carried(path, "ff_cold", -40, 1.26)
    with pytest.raises(dac_range.Failure):
        dac_range.carried(tmp_path / "absent.toml", "tt", 27, 1.2)


def test_carried_file_covers_every_corner():
    # Each locked corner at its own temperature and supply, each figure with the run that made it
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    table = tomllib.loads(CARRIED.read_text())
    assert sorted(table) == sorted(corner["name"] for corner in corners)
    for corner in corners:
        entry = dac_range.carried(CARRIED, corner["name"], corner["temp"], corner["vdd"])
        progress(f"{corner['name']}: {entry}")
        assert "commit" in entry["outer_run"] and "commit" in entry["untrimmed_run"]


def post(folder, log_text, corner="tt", temp="27", vdd="1.2"):
    if log_text is not None:
        (folder / "run.log").write_text(log_text)
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp,
                                "SIGNOFF_VDD": vdd}
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, env=environment,
                          timeout=60)


def test_post_prints_range_left(tmp_path):
    entry = tomllib.loads(CARRIED.read_text())["tt"]
    done = post(tmp_path, "dac_low_mv = 240\nreach_low_mv = 300.5\nreach_high_mv = 280.25\n")
    progress(done.stdout.strip().replace("\n", ", "))
    assert done.returncode == 0, done.stderr
    figures = {name.strip(): float(value) for name, value in
               (line.split("=") for line in done.stdout.strip().split("\n"))}
    expected = dac_range.range_left(300.5, 280.25, entry["outer_low_mv"], entry["outer_high_mv"], entry["untrimmed_mv"])
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("log_text, corner, temp", [
    ("reach_low_mv = 300\n", "tt", "27"), ("reach_low_mv = 300\nreach_high_mv = lots\n", "tt", "27"),
    (None, "tt", "27"), ("reach_low_mv = 300\nreach_high_mv = 280\n", "tt", "-40"),
    ("reach_low_mv = 300\nreach_high_mv = 280\n", "sf", "27")])
def test_post_fails_without_its_inputs(tmp_path, log_text, corner, temp):
    done = post(tmp_path, log_text, corner, temp)
    progress(f"{corner} at {temp} C: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode != 0
    assert "range_left_mv" not in done.stdout


# Bias of every DAC deck

REFERENCE_FINGERS = 2


def reference_fingers(netlist):
    """Fingers of the CTLE's bias reference, the device of 4u/1u fingers with its gate and drain on ibias."""
    found = re.findall(r"(?im)^x\S+ ibias ibias vss vss sg13_lv_nmos w=([\d.]+)u l=1u ng=(\d+) m=(\d+)\s*$", netlist)
    if len(found) != 1:
        raise ValueError(f"{len(found)} reference devices on ibias, not one")
    width, fingers, copies = float(found[0][0]), int(found[0][1]), int(found[0][2])
    if width != 4 * fingers:
        raise ValueError(f"reference fingers of {width / fingers:g} um, not 4 um")
    return fingers * copies


@pytest.mark.parametrize("line, fingers", [
    ("XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1", 1),
    ("XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=2", 2),
    ("XM1 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=1", 2),
    ("XM1 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 m=3", 6)])
def test_reference_fingers_known(line, fingers):
    netlist = f"XM2 tail ibias vss vss sg13_lv_nmos w=124u l=1u ng=31 m=2\n{line}\n"
    assert reference_fingers(netlist) == fingers


@pytest.mark.parametrize("netlist", [
    "", "XM1 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1\n",
    "XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1\n",
    "XM1 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1\nXM9 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1\n"])
def test_reference_fingers_refuses_missing_or_doubled(netlist):
    with pytest.raises(ValueError):
        reference_fingers(netlist)


def test_every_dac_deck_biased_as_the_lane():
    # 20 uA into the CTLE's ibias pin, and no diode of the bench's own
    decks = [path for path in sorted((ROOT / "benches").rglob("*.sp")) if "behavioural" not in path.parts
             and re.search(r"(?m)^x\S+ .* thr_dac\s*$", path.read_text())]
    assert len(decks) >= 5, decks
    for path in decks:
        text = path.read_text()
        progress(f"{path.relative_to(ROOT)}")
        assert re.search(r"(?m)^ireference \S+ ibias 20u$", text), path
        assert re.search(r"(?m)^xctle( \S+){4} ibias( \S+){4} ctle$", text), path
        diodes = re.findall(r"(?m)^x\S+ ibias ibias .*$", text)
        assert diodes == [], path
    lane = (ROOT / "spice" / "rx_lane.spice").read_text()
    assert re.search(r"(?m)^xctle( \S+){4} ibias ", lane)


def test_ctle_reference_has_two_fingers():
    netlist = ROOT / "build" / "xschem" / "ctle.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make netlists"
    own = reference_fingers(netlist.read_text())
    progress(f"the CTLE draws {own} reference finger(s)")
    assert own == REFERENCE_FINGERS

