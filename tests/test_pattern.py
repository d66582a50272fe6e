# ----------------------------------------------------------------------------
# test_pattern.py    the pattern row's count of missed cells
# ----------------------------------------------------------------------------

import pytest

from primlib.measure import pattern

RESIDUAL = 80e-9


def lines(errors=None, skip=(), extra=()):
    """Bench output in which every cell reads its step, plus errors in A by (frame, row, column)."""
    errors = errors or {}
    out = ["Note: Simulation executed from .control section"]
    for frame in pattern.FRAMES:
        for row in range(pattern.ROWS):
            for column in range(pattern.COLUMNS):
                if (frame, row, column) in skip:
                    continue
                written = pattern.expected(frame, row, column)
                change = written + errors.get((frame, row, column), 0.0)
                read = -RESIDUAL - change
                out.append(f"cell {row} {column} frame {frame} read {read:.9E} written {written:.6E}")
    return "\n".join([*out, *extra])


def figures(text):
    found = {}
    for line in pattern.report(pattern.errors(pattern.parse(text))):
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# ============================================================================
# counting
# ============================================================================

def test_every_cell_on_its_step_is_no_error():
    found = figures(lines())
    assert found["errors"] == 0
    assert len([name for name in found if name.startswith("error_na_")]) == 3 * 16
    assert abs(found["error_na_mixed_3_3"]) < 0.01


@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_limit_in_either_sense_is_an_error(sign):
    found = figures(lines({(2, 1, 3): sign * 251e-9}))
    assert found["errors"] == 1
    assert found["error_na_complement_1_3"] == pytest.approx(sign * 251, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_just_inside_the_limit_in_either_sense_is_no_error(sign):
    assert figures(lines({(3, 0, 2): sign * 249e-9}))["errors"] == 0


def test_a_cell_missing_in_each_pattern_counts_each_time():
    found = figures(lines({(1, 2, 2): 1e-6, (2, 2, 2): -1e-6, (3, 0, 0): 0.3e-6}))
    assert found["errors"] == 3


def test_a_read_of_the_wrong_row_is_caught():
    # row 1's reads in place of row 0's: its squares are the other colour
    cells = pattern.parse(lines())
    for frame in pattern.FRAMES:
        for column in range(pattern.COLUMNS):
            read, _ = cells[(frame, 1, column)]
            cells[(frame, 0, column)] = (read, cells[(frame, 0, column)][1])
    found = pattern.errors(cells)
    assert sum(1 for *_, error in found if abs(error) > pattern.LIMIT) == 3 * pattern.COLUMNS


# ============================================================================
# the worst cell
# ============================================================================

def test_worst_is_the_larger_in_either_order():
    first = figures(lines({(1, 0, 1): 120e-9, (3, 2, 0): -180e-9}))
    second = figures(lines({(1, 0, 1): -180e-9, (3, 2, 0): 120e-9}))
    assert (first["worst_frame"], first["worst_row"], first["worst_column"]) == (3, 2, 0)
    assert first["worst_error_na"] == pytest.approx(-180, abs=0.01)
    assert (second["worst_frame"], second["worst_row"], second["worst_column"]) == (1, 0, 1)
    assert second["worst_error_na"] == pytest.approx(-180, abs=0.01)


def test_worst_of_equals_is_the_first():
    found = pattern.worst([(1, 0, 0, 2e-7), (2, 3, 3, -2e-7)])
    assert found[:3] == (1, 0, 0)


# ============================================================================
# missing and garbled input
# ============================================================================

def test_a_missing_cell_line_fails():
    with pytest.raises(pattern.PatternError, match="missing"):
        pattern.parse(lines(skip={(2, 3, 1)}))


def test_no_cell_lines_fail():
    with pytest.raises(pattern.PatternError, match="missing"):
        pattern.parse("Note: Simulation executed from .control section\n")


@pytest.mark.parametrize("line", [
    "cell 0 0 frame 1 read -9.8E-07 written",
    "cell 0 0 frame 1 read failed written 1.000000E-06",
    "cell 0 0 frame 1 read nan written 1.000000E-06",
    "cell 0 x frame 1 read -9.8E-07 written 1.000000E-06",
    "cell 7 0 frame 1 read -9.8E-07 written 1.000000E-06",
])
def test_a_garbled_cell_line_fails(line):
    with pytest.raises(pattern.PatternError):
        pattern.parse(lines(skip={(1, 0, 0)}, extra=[line]))


def test_a_repeated_cell_line_fails():
    with pytest.raises(pattern.PatternError, match="twice"):
        pattern.parse(lines(extra=["cell 0 0 frame 1 read -9.8E-07 written 1.000000E-06"]))


def test_a_step_other_than_the_pattern_fails():
    text = "\n".join(line.replace("written -1.000000E-06", "written 1.000000E-06")
                     if line.startswith("cell 1 1 frame 3 ") else line for line in lines().splitlines())
    with pytest.raises(pattern.PatternError, match="pattern holds"):
        pattern.errors(pattern.parse(text))


def test_main_fails_without_a_log(tmp_path, capsys):
    assert pattern.main([str(tmp_path / "run.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_on_a_cut_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(lines(skip={(3, 3, 3)}))
    assert pattern.main([str(log)]) == 1
    out = capsys.readouterr()
    assert "errors" not in out.out


def test_main_prints_the_count(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(lines({(1, 3, 2): 0.4e-6}))
    assert pattern.main([str(log)]) == 0
    assert "errors = 1" in capsys.readouterr().out.splitlines()
