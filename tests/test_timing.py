# ----------------------------------------------------------------------------
# test_timing.py    Monte Carlo time from run folders
# ----------------------------------------------------------------------------

import os

import pytest

from primlib.report import timing
from primlib.report.timing import TimingError


def make_run(spec, name, start, end):
    folder = spec / "cds" / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "cells.spice", (start, start))
    os.utime(folder / "run.log", (end, end))


def test_span_and_sum_against_hand_calculation(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1000, 1010)
    make_run(tmp_path, "tt_sample_2", 1005, 1030)
    make_run(tmp_path, "tt", 990, 995)
    assert timing.summary(timing.sample_runs(tmp_path)) == (2, 30, 35)


@pytest.mark.parametrize("first,second", [((1000, 1010), (1020, 1025)), ((1020, 1025), (1000, 1010))])
def test_span_in_either_order(tmp_path, first, second):
    make_run(tmp_path, "tt_sample_1", *first)
    make_run(tmp_path, "tt_sample_2", *second)
    assert timing.summary(timing.sample_runs(tmp_path)) == (2, 25, 15)


def test_no_samples_fail(tmp_path):
    make_run(tmp_path, "tt", 990, 995)
    with pytest.raises(TimingError, match="no mismatch"):
        timing.sample_runs(tmp_path)


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1000, 1010)
    (tmp_path / "cds" / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(TimingError):
        timing.sample_runs(tmp_path)


def test_log_older_than_its_netlist_fails(tmp_path):
    make_run(tmp_path, "tt_sample_1", 1010, 1000)
    with pytest.raises(TimingError, match="older"):
        timing.sample_runs(tmp_path)


def test_command_line(tmp_path, capsys):
    make_run(tmp_path, "tt_sample_1", 1000, 1010)
    assert timing.main([str(tmp_path)]) == 0
    assert "1 sample runs" in capsys.readouterr().out
    assert timing.main([]) == 2
    assert timing.main([str(tmp_path / "none")]) == 1
