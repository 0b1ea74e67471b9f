"""Crossed-corner sweep tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import crossed  # noqa: E402

KIT = Path("/kit/ihp-sg13g2/libs.tech/ngspice")
SS_FAST_PASSIVES = crossed.Point("ss_rc", "ss rc", "ss", 1.14, -40, "bcs", "bcs", "wcs")
SLOW_COLD = crossed.Point("slow_cold", "slow cold", "ss", 1.14, -40, "wcs", "wcs", "wcs", "ss_hot", ("temp=-40",))

BENCH = {bench.name: bench for bench in crossed.BENCHES}

SIGNOFF_DECK = """* run at ss, 1.14 V, -40 C, res wcs, cap wcs, hbt wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include /kit/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 
.temp -40.0
.param vdd=1.14
.include cells.spice
vdd vdd 0 {vdd}
"""


def write_transfer(path, millivolts):
    codes = np.arange(len(millivolts))
    np.savetxt(path, np.column_stack([codes, np.asarray(millivolts) * 1e-3]))
    return path


def linear(step_mv):
    return (np.arange(128) - 64) * step_mv


# Header

def test_header_swaps_only_the_passives():
    text = crossed.header(SS_FAST_PASSIVES, KIT)
    print(text)
    assert f".lib {KIT}/models/cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text
    assert "cornerHBT.lib hbt_wcs" in text and "cornerDIO.lib dio_ss" in text
    assert ".temp -40\n" in text and ".param vdd=1.14\n" in text
    assert "wcs" not in text.replace("hbt_wcs", "")


def test_header_matches_signoff_at_a_locked_point(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(SIGNOFF_DECK)
    theirs = crossed.signoff_header(deck)
    assert crossed.same_header(crossed.header(SLOW_COLD, KIT), theirs)

    # a swapped passive or another temperature must not compare equal
    assert not crossed.same_header(crossed.header(SS_FAST_PASSIVES, KIT), theirs)
    warm = crossed.Point("warm", "warm", "ss", 1.14, 125, "wcs", "wcs", "wcs")
    assert not crossed.same_header(crossed.header(warm, KIT), theirs)


def test_signoff_header_needs_the_cells_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(SIGNOFF_DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(crossed.Failure):
        crossed.signoff_header(deck)


def test_cells_restores_the_top_subckt(tmp_path):
    for cell in crossed.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f"** sch_path: x\n**.subckt {cell} a b\nr1 a b 1k\n**.ends\n.end\n")
    text = crossed.cells(tmp_path)
    assert text.count(".subckt ") == len(crossed.CELLS)
    assert "\n.end\n" not in text and "**.subckt" not in text


def test_cells_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(crossed.Failure, match="make netlists"):
        crossed.cells(tmp_path)


def test_cells_take_a_drawn_cell_from_its_extraction(tmp_path):
    for cell in crossed.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f"**.subckt {cell} a b\nr1 a b 1k\n**.ends\n")
    extracted = tmp_path / "ctle_merged.spice"
    extracted.write_text("* ctle, extracted\n.subckt ctle a b\ncw a b 1f\n.ends ctle\n")
    text = crossed.cells(tmp_path, {"ctle": extracted})
    ctle = text[text.index(".subckt ctle"):]
    assert ctle.split("\n")[1] == "cw a b 1f"
    assert text.count(".subckt ") == len(crossed.CELLS) and "r1 a b 1k" in text

    # an extraction without its cell's subcircuit must fail
    extracted.write_text("* ctle, extracted\n.subckt slicer a b\n.ends\n")
    with pytest.raises(crossed.Failure, match="no .subckt ctle"):
        crossed.cells(tmp_path, {"ctle": extracted})


def write_config(folder, cell):
    (folder / "signoff").mkdir()
    (folder / "signoff/limits.toml").write_text(f"[[cell]]\n{cell}\n")
    config = folder / "signoff/top.toml"
    config.write_text('include = "signoff/limits.toml"\n[library]\ncells = ["ctle"]\n')
    return config


def test_drawn_cells_follow_the_configuration(tmp_path, monkeypatch):
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    config = write_config(tmp_path, 'name = "ctle"\nlayout = "a.gds"\nextracted = "build/ctle_x.spice"')
    assert crossed.drawn_cells(config) == {"ctle": tmp_path / "build/ctle_x.spice"}


def test_project_config_draws_the_ctle():
    drawn = crossed.drawn_cells()
    assert set(drawn) == {"ctle"} and drawn["ctle"].name == "ctle_merged.spice"


@pytest.mark.parametrize("cell, message", [
    ('name = "ctle"\nlayout = "a.gds"', "no extracted netlist"),
    ('name = "other"\nlayout = "a.gds"\nextracted = "b.spice"', "not one of the sweep"),
    ('name = "ctle"\nlayout = ', "limits.toml"),
])
def test_drawn_cells_refuse_what_they_cannot_simulate(tmp_path, monkeypatch, cell, message):
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    config = write_config(tmp_path, cell)
    with pytest.raises(crossed.Failure, match=message):
        crossed.drawn_cells(config)


def test_drawn_cells_fail_on_a_missing_configuration(tmp_path):
    with pytest.raises(crossed.Failure, match="missing"):
        crossed.drawn_cells(tmp_path / "none.toml")


# DAC transfer

def test_dac_figures_of_a_linear_transfer(tmp_path):
    figures = crossed.dac_figures(write_transfer(tmp_path / "dac.txt", linear(4.0)))
    print(figures)
    assert figures["dac_step_mv"] == pytest.approx(4.0)
    assert figures["dac_step_min_mv"] == pytest.approx(4.0)
    assert figures["dac_low_mv"] == pytest.approx(-256.0)
    assert figures["dac_high_mv"] == pytest.approx(252.0)
    assert all(check.met(figures) for check in BENCH["dac_transfer"].checks)


@pytest.mark.parametrize("step_mv", [2.0, 8.0, -4.0])
def test_dac_step_out_of_range_fails(tmp_path, step_mv):
    figures = crossed.dac_figures(write_transfer(tmp_path / "dac.txt", linear(step_mv)))
    assert not all(check.met(figures) for check in BENCH["dac_transfer"].checks)


@pytest.mark.parametrize("code", [5, 100])
def test_dac_reversal_is_found_wherever_it_is(tmp_path, code):
    values = linear(4.0)
    values[code], values[code + 1] = values[code + 1], values[code]
    figures = crossed.dac_figures(write_transfer(tmp_path / "dac.txt", values))
    assert figures["dac_step_min_mv"] == pytest.approx(-4.0)
    assert figures["dac_step_max_mv"] == pytest.approx(8.0)
    assert not crossed.Check("dac_step_min_mv", above=0).met(figures)


def test_dac_figures_fail_on_bad_tables(tmp_path):
    with pytest.raises(crossed.Failure, match="missing"):
        crossed.dac_figures(tmp_path / "none.txt")
    with pytest.raises(crossed.Failure, match="128 codes"):
        crossed.dac_figures(write_transfer(tmp_path / "short.txt", linear(4.0)[:127]))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1 oops\n")
    with pytest.raises(crossed.Failure):
        crossed.dac_figures(garbled)
    shuffled = np.column_stack([np.arange(128)[::-1], linear(4.0) * 1e-3])
    np.savetxt(tmp_path / "shuffled.txt", shuffled)
    with pytest.raises(crossed.Failure, match="128 codes"):
        crossed.dac_figures(tmp_path / "shuffled.txt")


# Logs and checks

def test_figures_keep_the_last_value():
    text = "peaking_db = 5.0\nnoise line\npeaking_db = 7.25\nword_errors = 0.000000e+00\nbad = nan-ish\n"
    figures = crossed.figures_of(text)
    assert figures["peaking_db"] == 7.25 and figures["word_errors"] == 0.0
    assert "bad" not in figures


def test_checks_on_both_sides_and_missing_figures():
    least = crossed.Check("peaking_db", least=6)
    assert least.met({"peaking_db": 6.5}) and not least.met({"peaking_db": 5.5})
    assert not least.met({}) and not least.met({"peaking_db": math.nan})
    most = crossed.Check("word_errors", most=0)
    assert most.met({"word_errors": 0}) and not most.met({"word_errors": 1})
    printed = crossed.Check("clock_delay_ps")
    assert printed.met({"clock_delay_ps": -20.0}) and not printed.met({})
    assert not crossed.Check("dac_step_min_mv", above=0).met({"dac_step_min_mv": 0.0})


def test_log_errors():
    text = "word_errors = 0\nError: unknown subckt: x1\nmeas tran t_load when v(a)=0.5 rise=3 failed!\nfine\n"
    found = crossed.log_errors(text)
    assert len(found) == 2 and found[0].startswith("Error")
    assert crossed.log_errors("word_errors = 0\nerror_count = 0\n") == []


@pytest.mark.parametrize("ours, theirs", [(8.0, 8.5), (8.5, 8.0)])
def test_mirror_disagreement_fails(ours, theirs):
    bench = BENCH["ctle"]
    original = crossed.Case(bench, SLOW_COLD, figures={"peaking_db": theirs}, ran=True)
    mirror = crossed.Case(bench, SLOW_COLD, mirror=True, figures={"peaking_db": ours}, ran=True)
    crossed.compare_mirrors([original, mirror])
    assert mirror.failures and "peaking_db" in mirror.failures[0]


def test_mirror_agreement_passes():
    bench = BENCH["input"]
    original = crossed.Case(bench, SLOW_COLD, figures={"return_loss_db": 21.08}, ran=True)
    mirror = crossed.Case(bench, SLOW_COLD, mirror=True, figures={"return_loss_db": 21.0805}, ran=True)
    crossed.compare_mirrors([original, mirror])
    assert mirror.failures == []


def test_header_with_a_seed_draws_mismatch():
    text = crossed.header(SS_FAST_PASSIVES, KIT, seed=3)
    assert "mos_ss_mismatch" in text and "res_bcs_mismatch" in text and "cap_bcs_mismatch" in text
    assert "dio_ss\n" in text and ".option seed=3\n" in text


@pytest.mark.parametrize("first, second", [(4.0, 9.5), (9.5, 4.0)])
def test_worst_sample_is_the_largest(first, second):
    figures = crossed.worst([{"trimmed_mv": first}, {"trimmed_mv": second}])
    assert figures["trimmed_mv"] == 9.5 and figures["samples"] == 2


def test_worst_sample_with_a_missing_figure_fails_its_check():
    figures = crossed.worst([{"trimmed_mv": 4.0}, {"untrimmed_mv": 12.0}])
    assert not crossed.Check("trimmed_mv", most=10).met(figures)


# DAC reach at the hot crossings

def test_dac_range_runs_at_the_hot_crossings_behind_the_generated_header():
    cases = [crossed.Case(BENCH["dac_range"], point) for point in crossed.POINTS
             if point.name in BENCH["dac_range"].points]
    print(f"test_crossed: dac_range at {[case.point.name for case in cases]}", flush=True)
    assert [case.point.temp for case in cases] == [125, 125]
    assert not any(case.through_signoff for case in cases)
    assert all(case.command().startswith("python3 benches/crossed.py --case dac_range@") for case in cases)


@pytest.mark.parametrize("low, high, met", [(259.7, 255.8, True), (255.8, 259.7, True), (0.0, 255.8, False),
                                            (259.7, -1.0, False), (math.nan, 255.8, False)])
def test_dac_reach_checks(low, high, met):
    figures = {"reach_low_mv": low, "reach_high_mv": high}
    assert all(check.met(figures) for check in BENCH["dac_range"].checks) == met
    assert not all(check.met({"reach_low_mv": low}) for check in BENCH["dac_range"].checks)
