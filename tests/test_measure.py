# ----------------------------------------------------------------------------
# test_measure.py    read settling from bench waveforms
# ----------------------------------------------------------------------------

import math
import tomllib

import pytest
from conftest import ROOT

from primlib.measure import waveform as measure
from primlib.measure.waveform import MeasureError, settle_time

STEP = 1e-9
START = 14.5e-6
END = 15.5e-6
FINAL = 20e-6


def samples(shape):
    """Times from START to END at 1 ns and the values shape gives for each offset."""
    count = int(round((END - START) / STEP))
    times = [START + k * STEP for k in range(count + 1)]
    return times, [shape(t - START) for t in times]


def write_run(folder, times, values, window=(START, END)):
    (folder / "read_settle.txt").write_text("".join(f" {t:.8e} {v:.8e} \n" for t, v in zip(times, values)))
    (folder / "read_window.txt").write_text(f"{window[0]:.6E} {window[1]:.6E}\n")


# ============================================================================
# settling against a hand calculation
# ============================================================================

def test_exponential_matches_hand_calculation():
    tau = 40e-9
    times, values = samples(lambda t: FINAL * (1 - math.exp(-t / tau)))
    settle, final = settle_time(times, values, START, END)

    # the band is 0.5 % of the final value, reached at tau * ln(200)
    assert final == pytest.approx(FINAL, rel=1e-6)
    assert settle == pytest.approx(tau * math.log(200), abs=1.5e-9)


def test_negative_final_value():
    tau = 25e-9
    times, values = samples(lambda t: -FINAL * (1 - math.exp(-t / tau)))
    settle, final = settle_time(times, values, START, END)
    assert final < 0
    assert settle == pytest.approx(tau * math.log(200), abs=1.5e-9)


# ============================================================================
# the band edge
# ============================================================================

@pytest.mark.parametrize("excess,expected", [(0.0051, 300e-9), (0.0049, 0.0)])
def test_single_sample_either_side_of_the_band(excess, expected):
    times, values = samples(lambda t: FINAL * (1 + excess) if abs(t - 300e-9) < STEP / 2 else FINAL)
    settle, _ = settle_time(times, values, START, END)
    assert settle == pytest.approx(expected, abs=1e-12)


# ============================================================================
# the last excursion wins, above or below
# ============================================================================

@pytest.mark.parametrize("early,late", [(+1, -1), (-1, +1)])
def test_last_excursion_in_either_direction(early, late):
    def shape(t):
        if abs(t - 250e-9) < STEP / 2:
            return FINAL * (1 + early * 0.01)
        if abs(t - 400e-9) < STEP / 2:
            return FINAL * (1 + late * 0.01)
        return FINAL
    times, values = samples(shape)
    settle, _ = settle_time(times, values, START, END)
    assert settle == pytest.approx(400e-9, abs=1e-12)


def test_ringing_to_the_end_is_never_settled():
    times, values = samples(lambda t: FINAL * (1 + 0.02 * math.sin(2 * math.pi * t / 37e-9)))
    settle, _ = settle_time(times, values, START, END)
    assert settle > END - START - 37e-9


def test_outside_the_band_at_the_end_gives_the_whole_window():
    times, values = samples(lambda t: FINAL * (1.02 if t > 999.5e-9 else 1.0))
    settle, _ = settle_time(times, values, START, END)
    assert settle == pytest.approx(END - START)


def test_samples_outside_the_window_are_ignored():
    times, values = samples(lambda t: FINAL)
    times = [START - 50e-9] + times + [END + 50e-9]
    values = [0.0] + values + [0.0]
    settle, _ = settle_time(times, values, START, END)
    assert settle == 0.0


# ============================================================================
# inputs that must fail
# ============================================================================

def test_zero_final_value_fails():
    times, values = samples(lambda t: 0.0)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(times, values, START, END)


def test_short_window_fails():
    times, values = samples(lambda t: FINAL)
    with pytest.raises(MeasureError, match="100 ns"):
        settle_time(times, values, START, START + 50e-9)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_settle(tmp_path)
    (tmp_path / "read_window.txt").write_text(f"{START} {END}\n")
    with pytest.raises(MeasureError, match="read_settle.txt"):
        measure.read_settle(tmp_path)


@pytest.mark.parametrize("text,message", [
    (" 1.0e-06 2.0e-05 \n 1.1e-06 nan2 \n", "could not convert"),
    (" 1.0e-06 2.0e-05 3.0 \n", "expected 2 numbers"),
    ("\n\n", "no data"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    (tmp_path / "read_window.txt").write_text(f"{START} {END}\n")
    (tmp_path / "read_settle.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_settle(tmp_path)


def test_garbled_window_fails(tmp_path):
    times, values = samples(lambda t: FINAL)
    write_run(tmp_path, times, values)
    (tmp_path / "read_window.txt").write_text(f"{START} {END}\n{START} {END}\n")
    with pytest.raises(MeasureError, match="one line"):
        measure.read_settle(tmp_path)


# ============================================================================
# band and window quoted from their constants
# ============================================================================

def test_docstring_quotes_the_constants():
    text = settle_time.__doc__
    assert f"{measure.SETTLE_BAND * 100:g} %" in text
    assert f"{measure.FINAL_WINDOW * 1e9:g} ns" in text
    assert "{" not in text


def test_messages_follow_a_changed_window(monkeypatch):
    monkeypatch.setattr(measure, "FINAL_WINDOW", 200e-9)
    times, values = samples(lambda t: FINAL)
    with pytest.raises(MeasureError, match="fewer than 200 ns of samples between"):
        settle_time(times, values, START, START + 150e-9)
    with pytest.raises(MeasureError, match="fewer than 200 ns of samples before"):
        measure.step_overshoot(times, values, START, END)


def test_read_settle_row_quotes_the_band():
    with open(ROOT / "signoff" / "cds_cell.rows.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert f"within {measure.band_text()} of its final value" in rows["read_settle"]["about"]


# ============================================================================
# command line, as the bench's post step runs it
# ============================================================================

def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    tau = 40e-9
    times, values = samples(lambda t: FINAL * (1 - math.exp(-t / tau)))
    write_run(tmp_path, times, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["read_settle"]) == 0
    name, equals, number = capsys.readouterr().out.split()
    assert (name, equals) == ("read_settle_ns", "=")
    assert float(number) == pytest.approx(1e9 * tau * math.log(200), abs=1.5)


def test_main_fails_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["read_settle"]) == 2


def test_main_fails_on_a_missing_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["read_settle"]) == 1


def test_main_refuses_an_unknown_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["write_settle"]) == 2
    assert measure.main([]) == 2


# ============================================================================
# loop phase margin from a closed-loop step
# ============================================================================

def second_order(damping, natural, size):
    """Step response of a two-pole closed loop starting at START + 100 ns."""
    at = START + 100e-9
    root = math.sqrt(1 - damping ** 2)

    def value(t):
        if t < at:
            return FINAL
        x = natural * (t - at)
        decay = math.exp(-damping * x)
        return FINAL + size * (1 - decay * (math.cos(root * x) + damping / root * math.sin(root * x)))
    return at, value


@pytest.mark.parametrize("damping,margin", [(0.5, 51.83), (0.3, 33.27), (0.7, 65.16)])
def test_phase_margin_matches_hand_calculation(damping, margin):
    overshoot = math.exp(-damping * math.pi / math.sqrt(1 - damping ** 2))
    assert measure.phase_margin(overshoot) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("size", [0.5e-6, -0.5e-6])
def test_overshoot_of_a_step_in_either_direction(size):
    at, shape = second_order(0.5, 2 * math.pi * 10e6, size)
    times = [START + k * STEP for k in range(1001)]
    values = [shape(t) for t in times]
    overshoot, step = measure.step_overshoot(times, values, at, END)
    assert step == pytest.approx(size, rel=1e-3)
    assert overshoot == pytest.approx(math.exp(-0.5 * math.pi / math.sqrt(0.75)), abs=2e-3)


def test_overdamped_step_gives_the_bound():
    times = [START + k * STEP for k in range(1001)]
    at = START + 100e-9
    values = [FINAL + (0.5e-6 * (1 - math.exp(-(t - at) / 30e-9)) if t >= at else 0) for t in times]
    overshoot, _ = measure.step_overshoot(times, values, at, END)
    assert overshoot < 1e-9
    assert measure.phase_margin(overshoot) == pytest.approx(76.35, abs=0.2)
    assert measure.phase_margin(0.0) == pytest.approx(76.35, abs=0.01)


@pytest.mark.parametrize("overshoot", [-0.01, 1.0, 1.5])
def test_overshoot_outside_the_range_fails(overshoot):
    with pytest.raises(MeasureError, match="outside"):
        measure.phase_margin(overshoot)


def test_flat_output_fails():
    times = [START + k * STEP for k in range(1001)]
    with pytest.raises(MeasureError, match="did not move"):
        measure.step_overshoot(times, [FINAL] * len(times), START + 200e-9, END)


def test_loop_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.loop_margin(tmp_path)
    (tmp_path / "loop_window.txt").write_text(f"{START} {END}\n")
    (tmp_path / "loop_step.txt").write_text(" 1.0e-06 x \n")
    with pytest.raises(MeasureError, match="could not convert"):
        measure.loop_margin(tmp_path)


def test_main_prints_the_loop_margin(tmp_path, monkeypatch, capsys):
    at, shape = second_order(0.5, 2 * math.pi * 10e6, 0.5e-6)
    times = [START + k * STEP for k in range(1001)]
    (tmp_path / "loop_step.txt").write_text("".join(f" {t:.8e} {shape(t):.8e}\n" for t in times))
    (tmp_path / "loop_window.txt").write_text(f"{at:.8e} {END:.8e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["loop"]) == 0
    name, equals, number = capsys.readouterr().out.split()
    assert (name, equals) == ("phase_margin_deg", "=")
    assert float(number) == pytest.approx(51.83, abs=0.3)
