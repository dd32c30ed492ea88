import pytest

from kumlet.runtime import cpu_seconds


def test_last_cpu_line_is_taken(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total elapsed time (seconds) = 1.5 \nnoise\nTotal elapsed time (seconds) = 812.25 \n")
    assert cpu_seconds(log) == pytest.approx(812.25)


def test_log_without_the_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 3.0\n")
    with pytest.raises(ValueError):
        cpu_seconds(log)
    with pytest.raises(OSError):
        cpu_seconds(tmp_path / "missing.log")
