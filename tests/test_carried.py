"""Carried figures of the DAC range bench against a sign-off run"""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "carried_run"
TABLE = ROOT / "tests" / "cases" / "carried_table.toml"
TT = {"name": "tt", "temp": 27, "vdd": 1.2}
FF_COLD = {"name": "ff_cold", "temp": -40, "vdd": 1.26}
SCRIPT = ROOT / "benches" / "carried.py"

sys.path.insert(0, str(ROOT / "benches"))
import carried  # noqa: E402

LANE = Path("lane/tt/command.log")


def progress(text):
    print(f"test_carried: {text}", flush=True)


def run_folder(tmp_path):
    """A copy of the hand-written tt run of three offset samples, as signoff lays it out, and of
    its carried figures."""
    run = tmp_path / "ovaleye"
    shutil.copytree(CASE, run / "spec")
    shutil.copy(TABLE, run / "carried.toml")
    return run


def set_line(path, name, value):
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", path.read_text())
    assert count == 1, (path, name)
    path.write_text(text)


def set_figure(run, log, name, value):
    set_line(run / "spec" / log, name, value)


def set_carried(run, term, value):
    set_line(run / "carried.toml", term, value)


def check(run, samples=3):
    return carried.check(run, [TT], samples, run / "carried.toml")


# Known answers of the case

def test_case_passes_with_its_worst_figures(tmp_path):
    run = run_folder(tmp_path)
    spec = run / "spec"
    own = carried.measured(spec, "tt", 3)
    progress(f"measured {own}")
    assert own["outer_low_mv"] == (-173.438, "lane/tt/command.log, p1_lo_threshold_mv")
    assert own["outer_high_mv"] == (173.565, "lane/tt/command.log, p1_hi_threshold_mv")
    assert own["untrimmed_mv"] == (40.0, "offset/tt_sample_1/run.log, untrimmed_mv")
    assert check(run) == 3


@pytest.mark.parametrize("term, carried_mv", [("outer_low_mv", -173.938), ("outer_low_mv", -172.938),
                                              ("outer_high_mv", 174.065), ("outer_high_mv", 173.065),
                                              ("untrimmed_mv", 40.5), ("untrimmed_mv", 39.5)])
def test_half_a_millivolt_either_way_passes(tmp_path, term, carried_mv):
    run = run_folder(tmp_path)
    set_carried(run, term, carried_mv)
    progress(f"{term} carried at {carried_mv} mV")
    assert check(run) == 3


@pytest.mark.parametrize("term, carried_mv", [("outer_low_mv", -174.038), ("outer_low_mv", -172.838),
                                              ("outer_high_mv", 174.165), ("outer_high_mv", 172.965),
                                              ("untrimmed_mv", 40.6), ("untrimmed_mv", 39.4)])
def test_six_tenths_either_way_fails(tmp_path, term, carried_mv):
    run = run_folder(tmp_path)
    set_carried(run, term, carried_mv)
    with pytest.raises(carried.Failure) as error:
        check(run)
    progress(str(error.value))
    assert f"tt {term}: carried {carried_mv:.3f} mV" in str(error.value)
    assert "0.600 mV apart" in str(error.value)


# The worst of two unequal figures in both orders

@pytest.mark.parametrize("side, worse, better", [("lo", -173.438, -172.499), ("hi", 173.565, 172.519)])
@pytest.mark.parametrize("worse_phase", [0, 1])
def test_outer_threshold_is_the_worse_phase(tmp_path, side, worse, better, worse_phase):
    term = "outer_low_mv" if side == "lo" else "outer_high_mv"
    run = run_folder(tmp_path)
    set_figure(run, LANE, f"p{worse_phase}_{side}_threshold_mv", worse)
    set_figure(run, LANE, f"p{1 - worse_phase}_{side}_threshold_mv", better)
    value, source = carried.measured(run / "spec", "tt", 3)[term]
    progress(f"{side} worse on phase {worse_phase}: {value} mV from {source}")
    assert value == worse and f"p{worse_phase}_{side}_threshold_mv" in source
    assert check(run) == 3

    # Carry the better phase's figure, which lies 0.94 or 1.05 mV inside
    set_carried(run, term, better)
    with pytest.raises(carried.Failure, match=term):
        check(run)


@pytest.mark.parametrize("order", [(40, 22, 18), (18, 22, 40), (22, 40, 18)])
def test_untrimmed_is_the_largest_sample(tmp_path, order):
    run = run_folder(tmp_path)
    for index, value in enumerate(order, start=1):
        set_figure(run, Path(f"offset/tt_sample_{index}/run.log"), "untrimmed_mv", value)
    value, source = carried.measured(run / "spec", "tt", 3)["untrimmed_mv"]
    progress(f"samples {order}: {value} mV from {source}")
    assert value == 40 and f"tt_sample_{order.index(40) + 1}/" in source
    assert check(run) == 3
    set_carried(run, "untrimmed_mv", 22)
    with pytest.raises(carried.Failure, match="untrimmed_mv"):
        check(run)


# Missing or garbled inputs

@pytest.mark.parametrize("log, name, value", [
    (LANE, "p1_lo_threshold_mv", "lots"), (LANE, "p0_hi_threshold_mv", "nan"), (LANE, "p1_hi_threshold_mv", ""),
    (Path("offset/tt_sample_2/run.log"), "untrimmed_mv", "failed")])
def test_garbled_figure_fails(tmp_path, log, name, value):
    run = run_folder(tmp_path)
    set_figure(run, log, name, value)
    with pytest.raises(carried.Failure) as error:
        check(run)
    progress(f"{name} = {value!r}: {error.value}")
    assert name in str(error.value)


@pytest.mark.parametrize("log, name", [(LANE, "p0_lo_threshold_mv"), (LANE, "p1_hi_threshold_mv"),
                                       (Path("offset/tt_sample_3/run.log"), "untrimmed_mv")])
def test_missing_figure_fails(tmp_path, log, name):
    run = run_folder(tmp_path)
    path = run / "spec" / log
    path.write_text(re.sub(rf"(?m)^{name} = .*\n", "", path.read_text()))
    with pytest.raises(carried.Failure, match=f"printed no {name}"):
        check(run)


@pytest.mark.parametrize("remove", [LANE, Path("offset/tt_sample_2/run.log")])
def test_missing_log_fails(tmp_path, remove):
    run = run_folder(tmp_path)
    (run / "spec" / remove).unlink()
    with pytest.raises(carried.Failure, match="does not exist"):
        check(run)


@pytest.mark.parametrize("term, value", [("outer_low_mv", "'lots'"), ("outer_high_mv", "nan"),
                                         ("untrimmed_mv", "inf"), ("temp", "125"), ("outer_run", "''")])
def test_garbled_table_fails(tmp_path, term, value):
    run = run_folder(tmp_path)
    set_carried(run, term, value)
    with pytest.raises(carried.Failure) as error:
        check(run)
    progress(f"table {term} = {value}: {error.value}")
    assert "carried.toml" in str(error.value)


@pytest.mark.parametrize("term", ["outer_low_mv", "untrimmed_mv"])
def test_missing_table_figure_fails(tmp_path, term):
    run = run_folder(tmp_path)
    path = run / "carried.toml"
    path.write_text(re.sub(rf"(?m)^{term} = .*\n", "", path.read_text()))
    with pytest.raises(carried.Failure, match=f"tt.{term} is None"):
        check(run)


def test_table_without_the_corner_fails(tmp_path):
    run = run_folder(tmp_path)
    spec = run / "spec"
    shutil.copytree(spec / "lane" / "tt", spec / "lane" / "ff_cold")
    for index in (1, 2, 3):
        shutil.copytree(spec / "offset" / f"tt_sample_{index}", spec / "offset" / f"ff_cold_sample_{index}")
    with pytest.raises(carried.Failure, match="holds no figures for ff_cold"):
        carried.check(run, [TT, FF_COLD], 3, run / "carried.toml")
    with pytest.raises(carried.Failure, match="absent.toml"):
        carried.check(run, [TT], 3, tmp_path / "absent.toml")


def test_sample_count_must_match(tmp_path):
    run = run_folder(tmp_path)
    for samples in (2, 4):
        with pytest.raises(carried.Failure, match="3 samples at tt"):
            check(run, samples)
    shutil.rmtree(run / "spec" / "offset" / "tt_sample_3")
    with pytest.raises(carried.Failure, match="2 samples at tt"):
        check(run)


def test_missing_corner_or_run_fails(tmp_path):
    run = run_folder(tmp_path)
    with pytest.raises(carried.Failure, match="lane/ff_cold/command.log does not exist"):
        carried.check(run, [TT, FF_COLD], 3, run / "carried.toml")
    with pytest.raises(carried.Failure, match="does not exist"):
        check(tmp_path / "absent")


# Settings and the command line

def test_settings_of_the_locked_limits():
    corners, samples = carried.settings()
    limits = tomllib.loads(carried.LIMITS.read_text())
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert corners == limits["corner"] and samples == 10


def test_repository_table_holds_every_corner():
    # The table's own figures are judged against a run by make test, not here
    corners, _ = carried.settings()
    for corner in corners:
        figures = carried.carried(carried.TABLE, corner)
        progress(f"{corner['name']}: {figures}")
        assert figures["outer_low_mv"][0] < 0 < figures["outer_high_mv"][0]


@pytest.mark.parametrize("text", ["",
                                  "[[corner]]\nname = 'tt'\n[[spec]]\nfigure = 'offset.untrimmed_mv'\nsamples = 3\n",
                                  "[[corner]]\nname = 'tt'\ntemp = 27\nvdd = 1.2\n[[spec]]\n"
                                  "figure = 'offset.untrimmed_mv'\nsamples = 0\n",
                                  "not toml ="])
def test_settings_refuse_incomplete_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(carried.Failure):
        carried.settings(path)


def limits_file(tmp_path, samples=3):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\nname = 'tt'\ntemp = 27\nvdd = 1.2\n[[spec]]\nfigure = 'offset.untrimmed_mv'\n"
                    f"samples = {samples}\n")
    return path


def command(run, limits):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), "--limits", str(limits), "--table",
                           str(run / "carried.toml")], capture_output=True, text=True, timeout=60)


def test_command_passes_and_fails(tmp_path):
    run = run_folder(tmp_path)
    done = command(run, limits_file(tmp_path))
    progress(done.stdout.strip().split("\n")[-1])
    assert done.returncode == 0, done.stderr
    assert "PASS: 3 carried figures" in done.stdout

    # Name the term and both figures
    set_carried(run, "outer_high_mv", 174.165)
    done = command(run, limits_file(tmp_path))
    progress(done.stderr.strip())
    assert done.returncode == 1
    assert "tt outer_high_mv: carried 174.165 mV against 173.565 mV" in done.stderr

    assert command(run, limits_file(tmp_path, samples=10)).returncode == 1


def test_make_test_checks_the_run_after_signoff():
    makefile = (ROOT / "Makefile").read_text()
    recipe = re.search(r"(?m)^test: (.*)\n((?:\t.*\n)*)", makefile)
    assert recipe and recipe.group(1).split()[-1] == "signoff"
    assert "benches/carried.py build/signoff/ovaleye" in recipe.group(2)
