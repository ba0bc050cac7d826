import numpy as np
import pytest

from stolvo import measure, sources

PERIOD_S = 125e-12


def evaluate(expression, time_s):
    """The expression as ngspice reads it, in numpy."""
    names = {"tanh": np.tanh, "floor": np.floor, "u": lambda x: np.where(x > 0, 1.0, 0.0),
             "time": np.asarray(time_s, dtype=float)}
    return eval(expression, {"__builtins__": {}}, names)


def folded(lines):
    assert all(line.startswith("+ ") for line in lines[1:])
    return " ".join([lines[0]] + [line[2:] for line in lines[1:]])


def test_clock_crosses_mid_swing_where_the_linear_ramp_does():
    time_s = np.arange(0, 1.2e-9, 0.1e-12)
    level_v = sources.clock_value(time_s, PERIOD_S, 0.5e-9, 0.7, 15e-12)
    rises = measure.crossing_times(time_s, level_v, 0.35, "rise")
    falls = measure.crossing_times(time_s, level_v, 0.35, "fall")
    assert rises[:3] == pytest.approx(0.5075e-9 + PERIOD_S * np.arange(3), abs=0.01e-12)
    assert falls[:3] == pytest.approx(0.5075e-9 + PERIOD_S / 2 + PERIOD_S * np.arange(3), abs=0.01e-12)


def test_clock_is_low_before_its_delay_and_settles_between_edges():
    time_s = np.arange(0, 1e-9, 0.1e-12)
    level_v = sources.clock_value(time_s, PERIOD_S, 0.5e-9, 0.7, 15e-12)
    assert np.all(level_v[time_s < 0.47e-9] < 1e-4)
    high = (time_s > 0.5075e-9 + 30e-12) & (time_s < 0.5075e-9 + 32e-12)
    assert np.all(np.abs(level_v[high] - 0.7) < 1e-3)


def test_clock_edge_has_the_mid_swing_slope_of_its_ramp():
    # a 15 ps ramp of 0.7 V rises 46.7 mV/ps at mid-swing, a 30 ps one half as fast
    for edge_s in (15e-12, 30e-12):
        time_s = 0.5e-9 + edge_s / 2 + np.array([-0.05e-12, 0.05e-12])
        level_v = sources.clock_value(time_s, PERIOD_S * 2, 0.5e-9, 0.7, edge_s)
        assert np.diff(level_v)[0] / 0.1e-12 == pytest.approx(0.7 / edge_s, rel=1e-3)


def test_clock_expression_reads_as_the_clock():
    time_s = np.arange(0, 1.5e-9, 0.25e-12)
    expression = sources.clock_expression(PERIOD_S, 0.5e-9, 0.7, 15e-12)
    assert evaluate(expression, time_s) == pytest.approx(
        sources.clock_value(time_s, PERIOD_S, 0.5e-9, 0.7, 15e-12), abs=1e-5)


def test_clock_expression_refuses_edges_that_do_not_fit():
    with pytest.raises(ValueError):
        sources.clock_expression(50e-12, 0.5e-9, 0.7, 15e-12)
    with pytest.raises(ValueError):
        sources.clock_expression(PERIOD_S, 0.5e-9, 0.7, 0.0)


def test_levels_follow_the_bits_in_order():
    times_s = 0.3e-9 + 62.5e-12 * np.arange(5)
    bits = [1, 1, 0, 1, 0]
    expression = sources.levels_expression(times_s, bits, 0.7, 12e-12)
    centres_s = times_s + 6e-12 + 31.25e-12
    assert evaluate(expression, centres_s) == pytest.approx([0.7, 0.7, 0.0, 0.7, 0.0], abs=1e-3)
    rises = measure.crossing_times(np.arange(0, 0.7e-9, 0.1e-12),
                                   evaluate(expression, np.arange(0, 0.7e-9, 0.1e-12)), 0.35, "rise")
    assert rises == pytest.approx([0.306e-9, 0.4935e-9], abs=0.01e-12)


def test_release_level_starts_high_and_falls_once():
    expression = sources.levels_expression([1.1875e-9], [0], 0.7, 15e-12, start_bit=1)
    time_s = np.arange(0, 2e-9, 0.1e-12)
    level_v = evaluate(expression, time_s)
    assert level_v[0] == pytest.approx(0.7)
    falls = measure.crossing_times(time_s, level_v, 0.35, "fall")
    assert falls == pytest.approx([1.195e-9], abs=0.01e-12)
    with pytest.raises(measure.NoCrossingError):
        measure.crossing_times(time_s, level_v, 0.35, "rise")


def test_steps_expression_refuses_edges_out_of_order():
    with pytest.raises(ValueError):
        sources.steps_expression(0.0, [2e-9, 1e-9], [0.7, -0.7], 15e-12)
    with pytest.raises(ValueError):
        sources.steps_expression(0.0, [1e-9, 2e-9], [0.7], 15e-12)


def test_source_lines_fold_without_breaking_a_word():
    expression = sources.levels_expression(62.5e-12 * np.arange(40), [1, 0] * 20, 0.7, 12e-12)
    lines = sources.source_lines("agg", "agg_src", expression, width=80)
    assert len(lines) > 10
    assert folded(lines) == f"bagg agg_src 0 v={expression}"


def test_save_card_keeps_every_vector_once_in_order():
    vectors = [f"v(trim{step})" for step in range(30)] + ["i(vvdd_tx)", "v(xrx.ckp)"]
    lines = sources.save_lines(vectors, width=60)
    assert len(lines) > 1 and all(len(line) <= 60 for line in lines)
    assert lines[0].startswith(".save ")
    assert folded(lines).split()[1:] == vectors


def test_save_card_refuses_an_empty_list():
    with pytest.raises(ValueError):
        sources.save_lines([])
