"""Check of the input common-mode runs"""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("ss_hot", "ff_cold")
TEMPERATURES = ("-40", "27", "125")
ENDS = ("0.875", "1.03")


def progress(text):
    print(f"test_input_common_mode: {text}", flush=True)


def write_runs(folder, margins=None, skip=None, pair_settled=0.05, tail_least=0.01):
    """Post logs of the 12 CTLE runs and 12 input runs, every margin set apart from the judged ones."""
    margins = margins or {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            for end in ENDS:
                name = f"{corner}_headroom_1.0_temp_{temperature}_vcm_{end}"
                if name == skip:
                    continue
                figures = {"peaking_db": 7.5, "pair_margin_settled_v": pair_settled, "pair_margin_min_v": -0.1,
                           "tail_margin_settled_v": -0.02, "tail_margin_min_v": tail_least}
                figures.update(margins.get(name, {}))
                run = folder / f"ctle-{corner}/spec/ctle/{name}"
                run.mkdir(parents=True)
                (run / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
                run = folder / f"input-{corner}/spec/input/{corner}_temp_{temperature}_vcm_{end}"
                run.mkdir(parents=True)
                (run / "post.log").write_text("return_loss_db = 20.6\n")


def check(folder):
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "input-common-mode-check",
                           f"COMMON_MODE_RUNS={folder}"], capture_output=True, text=True)


def test_positive_judged_margins_pass(tmp_path):
    progress("24 judged margins above 0, the others below")
    write_runs(tmp_path)
    result = check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "24 judged margins, none below 0" in result.stdout
    assert "ctle/ss_hot_headroom_1.0_temp_125_vcm_1.03 pair_margin_settled_v = 0.05" in result.stdout
    assert "input/ff_cold_temp_-40_vcm_0.875 return_loss_db = 20.6" in result.stdout


@pytest.mark.parametrize("figure", ["pair_margin_settled_v", "tail_margin_min_v"])
@pytest.mark.parametrize("run", ["ss_hot_headroom_1.0_temp_125_vcm_1.03", "ff_cold_headroom_1.0_temp_-40_vcm_0.875"])
def test_negative_judged_margin_fails(tmp_path, figure, run):
    progress(f"{figure} at -1 mV in {run}")
    write_runs(tmp_path, margins={run: {figure: -0.001}})
    result = check(tmp_path)
    assert result.returncode != 0
    assert f"{run}/post.log: {figure} = -0.001" in result.stdout
    assert "1 margins below 0" in result.stdout


def test_zero_margin_passes(tmp_path):
    progress("judged margins exactly 0")
    write_runs(tmp_path, pair_settled=0.0, tail_least="0.00000e+00")
    assert check(tmp_path).returncode == 0


@pytest.mark.parametrize("value", ["nan", "", "0.01x"])
def test_unreadable_margin_fails(tmp_path, value):
    progress(f"pair margin {value!r}")
    write_runs(tmp_path, margins={"ss_hot_headroom_1.0_temp_27_vcm_0.875": {"pair_margin_settled_v": value}})
    result = check(tmp_path)
    assert result.returncode != 0
    assert "unreadable" in result.stdout


def test_missing_run_fails(tmp_path):
    progress("one CTLE run missing")
    write_runs(tmp_path, skip="ff_cold_headroom_1.0_temp_125_vcm_1.03")
    result = check(tmp_path)
    assert result.returncode != 0
    assert "22 judged margins, not 24" in result.stdout


def test_missing_margin_fails(tmp_path):
    progress("one run printed no tail margin")
    write_runs(tmp_path)
    log = tmp_path / "ctle-ss_hot/spec/ctle/ss_hot_headroom_1.0_temp_-40_vcm_0.875/post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "tail_margin_min_v" not in line))
    result = check(tmp_path)
    assert result.returncode != 0
    assert "23 judged margins, not 24" in result.stdout


def test_empty_folder_fails(tmp_path):
    progress("no runs")
    assert check(tmp_path).returncode != 0
