# Temperature-end record

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import temperature_ends  # noqa: E402

HEADER = temperature_ends.TABLE_HEADER + "\n|---|---|---|---|---|---|---|---|\n"
LANE_ROWS = ("| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 3 |  | ss_hot temp=-40.0 | 3 | 3 "
             "| not met on the schematic |\n"
             "| smallest trained margin, \\| both phases | at least 30 | 41.2 | mV | ss_hot temp=-40.0 | 41.2 | 41.2 "
             "| met on the schematic |\n")
LANE_LOG = "lane at ss_hot\nerrors = 3\nword_offset = 11\np1_hi_trained_margin_mv = -4.5\ncpu_lane_s = 900\n"


def make_run(base, name, bench, table, log):
    folder = base / name / "spec" / bench / "ss_hot_temp_-40.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    (base / name / "spec" / "table.md").write_text(table)


def test_run_record_copies_rows_and_figures(tmp_path):
    make_run(tmp_path, "lane", "lane", HEADER + LANE_ROWS, LANE_LOG)
    text = temperature_ends.run_record(tmp_path / "lane", "lane", "ss_hot", -40)
    assert "| symbol errors, PRBS7 PAM4 at 2 GBd, transistor lane | at most 0 | 3 |  | not met on the schematic |" in text
    assert "| smallest trained margin, \\| both phases | at least 30 | 41.2 | mV | met on the schematic |" in text
    assert "| p1_hi_trained_margin_mv | -4.5 |" in text
    assert "| word_offset | 11 |" in text
    assert "cpu_lane_s" not in text
    assert "--corner ss_hot --at temp=-40" in text


def test_missing_table_fails(tmp_path):
    make_run(tmp_path, "lane", "lane", HEADER + LANE_ROWS, LANE_LOG)
    (tmp_path / "lane" / "spec" / "table.md").unlink()
    with pytest.raises(temperature_ends.RecordError, match="missing"):
        temperature_ends.run_record(tmp_path / "lane", "lane", "ss_hot", -40)


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path, "lane", "lane", HEADER + "| too | few | cells |\n", LANE_LOG)
    with pytest.raises(temperature_ends.RecordError, match="3 cells"):
        temperature_ends.run_record(tmp_path / "lane", "lane", "ss_hot", -40)
    make_run(tmp_path, "other", "lane", "no table here\n", LANE_LOG)
    with pytest.raises(temperature_ends.RecordError, match="not a sign-off table"):
        temperature_ends.run_record(tmp_path / "other", "lane", "ss_hot", -40)


def test_log_without_figures_fails(tmp_path):
    make_run(tmp_path, "lane", "lane", HEADER + LANE_ROWS, "lane: ngspice failed\n")
    with pytest.raises(temperature_ends.RecordError, match="prints none"):
        temperature_ends.run_record(tmp_path / "lane", "lane", "ss_hot", -40)


BEGIN = "<!-- results temperature-ends begin -->"
END = "<!-- results temperature-ends end -->"


def test_insert_replaces_only_the_generated_part():
    document = f"# Title\n\nBefore.\n\n{BEGIN}\nold\n{END}\n\nAfter.\n"
    text = temperature_ends.insert(document, ["", "new", ""])
    assert text == f"# Title\n\nBefore.\n\n{BEGIN}\n\nnew\n\n{END}\n\nAfter.\n"
    assert temperature_ends.insert(text, ["", "new", ""]) == text


@pytest.mark.parametrize("document", ["# Title\n", f"{BEGIN}\nold\n", f"{END}\nold\n{BEGIN}\n",
                                      f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n"])
def test_insert_needs_one_pair_of_markers(document):
    with pytest.raises(temperature_ends.RecordError, match="needs one"):
        temperature_ends.insert(document, ["new"])


def test_record_of_every_run(tmp_path):
    runs = [("lane", "lane", "ss_hot", -40)]
    make_run(tmp_path, "lane", "lane", HEADER + LANE_ROWS, LANE_LOG)
    lines = temperature_ends.record(tmp_path, runs)
    text = temperature_ends.insert(f"# Title\n\n{BEGIN}\n{END}\n", lines)
    assert text.startswith(f"# Title\n\n{BEGIN}\n\nWritten by `python3 doc/temperature_ends.py {tmp_path}`")
    assert "### Lane at ss, 1.14 V, wcs, -40 C" in text
    assert text.endswith(f"| p1_hi_trained_margin_mv | -4.5 |\n\n{END}\n")
