"""Per-phase centring summary of the mismatch draws"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import per_phase_draws  # noqa: E402

HEADER = """* tt sample {seed}
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.option seed={seed}
.temp 27
"""


def progress(text):
    print(f"test_per_phase_draws: {text}", flush=True)


def write_draws(folder, gains):
    """Draw folders as signoff sim leaves them, draw k with per_phase_gain_mv gains[k-1] and what
    per-phase training can buy 2 mV above it."""
    for draw, gain in enumerate(gains, start=1):
        run = folder / "spec/model" / f"tt_sample_{draw}"
        run.mkdir(parents=True)
        (run / "header.spice").write_text(HEADER.format(seed=draw))
        lines = [per_phase_draws.SHIFTS_LEFT_OUT, "lane: model at tt", f"per_phase_gain_mv = {gain:.3f}", f"per_phase_margin_mv = {60 + gain:.3f}",
                  "counted_shared_margin_mv = 60.000", "best_shared_margin_mv = 60.000",
                  f"per_phase_bound_margin_mv = {62 + gain:.3f}", f"per_phase_can_buy_mv = {gain + 2:.3f}",
                  "cpu_front_end_s = 80.0"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def cut(path, name):
    """Drop a log's lines from the one of name on and end it on an error."""
    text = path.read_text()
    path.write_text(text[:text.index(name)] + "lane: killed\n")


@pytest.mark.parametrize("gains", [[-3.0, 1.5, 4.5], [4.5, 1.5, -3.0]])
def test_known_draws_in_either_order(tmp_path, gains):
    results = per_phase_draws.read_draws(write_draws(tmp_path, gains), 3)
    assert [seed for seed, _ in results] == [1, 2, 3]
    rows = per_phase_draws.summary(results)
    assert rows["per_phase_gain_mv"] == pytest.approx((-3.0, 4.5, 1.0))
    assert rows["per_phase_can_buy_mv"] == pytest.approx((-1.0, 6.5, 3.0))
    assert rows["counted_shared_margin_mv"] == pytest.approx((60.0, 60.0, 60.0))
    text, stopped = per_phase_draws.record(results, "run")
    assert stopped == 0
    assert "| -3.0 mV | 4.5 mV | 1.0 mV |" in text
    progress("smallest, largest and mean of three draws, in either order")


def test_stopped_draw_is_recorded_and_left_out_of_the_summary(tmp_path):
    folder = write_draws(tmp_path, [-3.0, 1.5, 4.5])
    log = folder / "spec/model/tt_sample_3/command.log"
    log.write_text(f"{per_phase_draws.SHIFTS_LEFT_OUT}\nlane: model at tt\nlane: the log printed no offset_p1_lo_mv\n")
    results = per_phase_draws.read_draws(folder, 3)
    assert results[2] == (3, "the log printed no offset_p1_lo_mv")
    assert per_phase_draws.summary(results)["per_phase_gain_mv"] == pytest.approx((-3.0, 1.5, -0.75))
    text, stopped = per_phase_draws.record(results, "run")
    assert stopped == 1 and "| 3 | 3 | stopped: the log printed no offset_p1_lo_mv |" in text
    for draw in (1, 2):
        (folder / f"spec/model/tt_sample_{draw}/command.log").write_text(log.read_text())
    with pytest.raises(per_phase_draws.Failure):
        per_phase_draws.summary(per_phase_draws.read_draws(folder, 3))
    progress("a stopped draw is listed with its reason, and a set with none finished fails")


def test_command_writes_the_record(tmp_path):
    write_draws(tmp_path / "run", [2.0, -1.0])
    record = tmp_path / "record.md"
    done = subprocess.run([sys.executable, str(ROOT / "benches/per_phase_draws.py"), str(tmp_path / "run"),
                           "--draws", "2", "--record", str(record)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert record.read_text() == done.stdout
    assert "| 2 | 2 | -1.0 mV |" in done.stdout
    done = subprocess.run([sys.executable, str(ROOT / "benches/per_phase_draws.py"), str(tmp_path / "run"),
                           "--draws", "3"], capture_output=True, text=True)
    assert done.returncode == 1 and "not 1 to 3" in done.stderr
    stopped = tmp_path / "run/spec/model/tt_sample_2/command.log"
    stopped.write_text(f"{per_phase_draws.SHIFTS_LEFT_OUT}\nlane: stopped\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/per_phase_draws.py"), str(tmp_path / "run"),
                           "--draws", "2", "--record", str(record)], capture_output=True, text=True)
    assert done.returncode == 1 and "1 of 2 draws stopped" in done.stderr
    assert "| 2 | 2 | stopped: stopped |" in record.read_text()
    progress("the command writes the record, and exits 1 on a draw short or stopped")


def test_command_writes_the_record_into_a_document(tmp_path):
    write_draws(tmp_path / "run", [2.0, -1.0])
    document = tmp_path / "note.md"
    document.write_text("# Note\n\n<!-- results per-phase-draws begin -->\nold\n<!-- results per-phase-draws end -->\n\nAfter.\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/per_phase_draws.py"), str(tmp_path / "run"),
                           "--draws", "2", "--doc", str(document)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = document.read_text()
    assert "old" not in text and "| 2 | 2 | -1.0 mV |" in text and text.endswith("\n\nAfter.\n")
    assert text.startswith("# Note\n\n<!-- results per-phase-draws begin -->\nWritten by `make per-phase-draws`")

    # A document without its markers fails and is left as it was
    document.write_text("# Note\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches/per_phase_draws.py"), str(tmp_path / "run"),
                           "--draws", "2", "--doc", str(document)], capture_output=True, text=True)
    assert done.returncode == 1 and "per-phase-draws begin" in done.stderr
    assert document.read_text() == "# Note\n"
    progress("the command writes the record between the document's markers, and fails without them")


def test_missing_or_garbled_draws_fail(tmp_path):
    cases = {
        "a draw missing": lambda folder: (folder / "spec/model/tt_sample_2/command.log").unlink(),
        "a draw folder missing": lambda folder: shutil.rmtree(folder / "spec/model/tt_sample_3"),
        "a figure missing": lambda folder: replace(folder / "spec/model/tt_sample_1/command.log",
                                                   "per_phase_gain_mv", "per_phase_gain"),
        "figures cut short": lambda folder: cut(folder / "spec/model/tt_sample_1/command.log",
                                                "per_phase_can_buy_mv"),
        "a figure garbled": lambda folder: replace(folder / "spec/model/tt_sample_2/command.log",
                                                   "per_phase_can_buy_mv = 4", "per_phase_can_buy_mv = x"),
        "no mismatch models": lambda folder: replace(folder / "spec/model/tt_sample_1/header.spice",
                                                     "mos_tt_mismatch", "mos_tt"),
        "a shared seed": lambda folder: replace(folder / "spec/model/tt_sample_3/header.spice", "seed=3", "seed=1"),
        "shifts kept": lambda folder: replace(folder / "spec/model/tt_sample_2/command.log",
                                              per_phase_draws.SHIFTS_LEFT_OUT, "lane: model at tt"),
    }
    for index, (case, garble) in enumerate(cases.items()):
        folder = write_draws(tmp_path / str(index), [1.0, 2.0, 3.0])
        garble(folder)
        with pytest.raises(per_phase_draws.Failure):
            per_phase_draws.read_draws(folder, 3)
            pytest.fail(f"{case} passed")
    with pytest.raises(per_phase_draws.Failure):
        per_phase_draws.read_draws(write_draws(tmp_path / "extra", [1.0, 2.0, 3.0, 4.0]), 3)
    with pytest.raises(per_phase_draws.Failure):
        per_phase_draws.summary([])
    progress("missing, garbled, unsampled, shifted and extra draws fail")
