import pytest

from kumlet.crossings import figures, main, table


def test_figures_read_name_value_lines(tmp_path):
    (tmp_path / "command.log").write_text("windows = 12\nspan_lsb = 2.85\nnot a figure\nstep_lsb = 1.9e-1\n")
    found = figures(tmp_path)
    assert found == {"windows": 12.0, "span_lsb": 2.85, "step_lsb": 0.19}


def test_table_marks_a_missing_figure(tmp_path):
    run = tmp_path / "sf_threshold_7.0"
    run.mkdir()
    (run / "command.log").write_text("span_lsb = 2.9\nstep_bow = 1.02\n")
    text = table("trim", [run])
    assert "sf_threshold_7.0" in text
    assert "2.9" in text
    assert "no value" in text


def test_missing_runs_fail(tmp_path):
    assert main([str(tmp_path)]) == 1
