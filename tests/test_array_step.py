# ----------------------------------------------------------------------------
# test_array_step.py    array cells against the single-cell step bench
# ----------------------------------------------------------------------------

import pytest
from conftest import CASES

from primlib.measure import array_step, pattern

RECORDED = CASES / "array_step"

HEADER = "row,where,value,unit,netlist\n"


def step_values(path, plus=-0.31, minus=-0.30, corner="tt"):
    path.write_text(HEADER + f"step,{corner} step_ua=1 vout=1.2,{plus},%,layout\n"
                    f"step,{corner} step_ua=-1 vout=1.2,{minus},%,layout\n"
                    "step,tt step_ua=1 vout=1.4,-4.0,%,layout\n")
    return path


def pattern_log(path, gain=0.997, rows=None):
    """Cell lines in which every cell reads gain times its step; rows maps a row to the row whose reads it shows."""
    rows = rows or {}
    lines = []
    for frame in pattern.FRAMES:
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                shown = rows.get(row, row)
                read = -30e-9 - gain * pattern.expected(frame, shown, column)
                written = pattern.expected(frame, row, column)
                lines.append(f"cell {row} {column} frame {frame} read {read:.9E} written {written:.6E}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cells_like_the_single_cell_agree(tmp_path):
    results = array_step.judge(array_step.array(pattern_log(tmp_path / "run.log")),
                               array_step.single(step_values(tmp_path / "values.csv")))
    assert len(results) == 24
    assert all(passed for *_, passed in results)


def test_a_swapped_row_is_caught(tmp_path):
    log = pattern_log(tmp_path / "run.log", rows={1: 2, 2: 1})
    results = array_step.judge(array_step.array(log), array_step.single(step_values(tmp_path / "values.csv")))
    assert {cell[1] for cell, _, _, passed in results if not passed} == {1, 2}


def test_a_single_memory_read_is_caught(tmp_path):
    # memory 2 alone gives the whole stored current, about 20 times the step
    log = pattern_log(tmp_path / "run.log", gain=20)
    results = array_step.judge(array_step.array(log), array_step.single(step_values(tmp_path / "values.csv")))
    assert not any(passed for *_, passed in results)


def test_a_step_of_the_other_sense_is_caught(tmp_path):
    log = pattern_log(tmp_path / "run.log", gain=-1)
    results = array_step.judge(array_step.array(log), array_step.single(step_values(tmp_path / "values.csv")))
    assert not any(passed for *_, passed in results)


@pytest.mark.parametrize("plus", [-0.31 + array_step.BAND + 0.01, -0.31 - array_step.BAND - 0.01])
def test_a_single_cell_just_past_the_band_either_way_fails(tmp_path, plus):
    log = pattern_log(tmp_path / "run.log", gain=0.9969)
    results = array_step.judge(array_step.array(log), array_step.single(step_values(tmp_path / "values.csv", plus)))
    assert [passed for (*_, step, _), _, _, passed in results if step == 1] == [False] * 16


def test_a_missing_step_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "step,tt step_ua=1 vout=1.2,-0.31,%,layout\n")
    with pytest.raises(array_step.CompareError, match="step_ua=-1"):
        array_step.single(path)


def test_another_corner_is_not_taken(tmp_path):
    with pytest.raises(array_step.CompareError, match="no step row"):
        array_step.single(step_values(tmp_path / "values.csv", corner="ss_cold"))


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "step,tt step_ua=1 vout=1.2,nan,%,layout\nstep,tt step_ua=-1 vout=1.2,x,%,layout\n")
    with pytest.raises(array_step.CompareError):
        array_step.single(path)


def test_a_cut_pattern_log_fails(tmp_path):
    log = pattern_log(tmp_path / "run.log")
    log.write_text("\n".join(log.read_text().splitlines()[:-1]))
    with pytest.raises(array_step.CompareError, match="missing"):
        array_step.array(log)


# make array-step at 684ccc9 on the compact cell, after extraction
def test_the_recorded_runs_agree():
    assert array_step.main([str(RECORDED / "pattern_tt.txt"), str(RECORDED / "step_tt.csv")]) == 0
