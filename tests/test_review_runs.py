# ----------------------------------------------------------------------------
# test_review_runs.py    design review findings closed by bench runs
# ----------------------------------------------------------------------------

from collections import defaultdict

from conftest import simulate

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

def by_setting(points, name):
    """Values keyed by corner and by the setting of one parameter."""
    found = defaultdict(dict)
    for where, values in points.items():
        words = where.split()
        setting = dict(word.split("=", 1) for word in words[1:])
        found[words[0]][setting[name]] = values
    return found


def test_droop_does_not_depend_on_memory_1(project):
    """Finding 2.1: with r1 low the mirror adds nothing to out."""
    printed, rows = simulate(project, "droop", "i_first=0,40u", "vout=1.2")
    droop = {row.name: row for row in rows}["droop"].points("schematic")
    found = by_setting(droop, "i_first")
    assert sorted(found) == sorted(CORNERS), printed
    for corner, settings in found.items():
        assert len(settings) == 2, printed
        empty, full = (values[0] for values in settings.values())
        assert abs(empty - full) <= 0.05, f"{corner}: {settings}"
    print(printed)
