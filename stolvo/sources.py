import numpy as np

# A PWL or PULSE corner is a breakpoint, at which ngspice cuts its step to a tenth and
# restarts at first order, so the bench sources are behavioural sources with tanh edges.
# A tanh edge of time constant edge_s / 2 has the mid-swing slope of a linear edge_s ramp,
# and it crosses mid-swing where that ramp does.


def edge_rate_per_s(edge_s):
    if not edge_s > 0:
        raise ValueError(f"edge time {edge_s!r} must be positive")
    return 2.0 / edge_s


def steps_value(time_s, start_v, centres_s, steps_v, edge_s):
    """Level that starts at start_v and moves by steps_v[k] with its mid-swing at centres_s[k]."""
    time_s = np.asarray(time_s, dtype=float)
    rate = edge_rate_per_s(edge_s)
    level_v = np.full(time_s.shape, float(start_v))
    for centre_s, step_v in zip(centres_s, steps_v):
        level_v = level_v + 0.5 * step_v * (1.0 + np.tanh((time_s - centre_s) * rate))
    return level_v


def steps_expression(start_v, centres_s, steps_v, edge_s):
    """The B-source expression of steps_value, in time."""
    centres_s = np.asarray(centres_s, dtype=float)
    steps_v = np.asarray(steps_v, dtype=float)
    if centres_s.shape != steps_v.shape:
        raise ValueError("need one step for every centre")
    if centres_s.size and np.any(np.diff(centres_s) <= 0):
        raise ValueError("edge centres must increase")
    rate = edge_rate_per_s(edge_s)
    offset_v = float(start_v) + 0.5 * float(steps_v.sum())
    terms = [f"{offset_v:.6g}"]
    for centre_s, step_v in zip(centres_s, steps_v):
        sign = "-" if step_v < 0 else "+"
        terms.append(f"{sign} {abs(0.5 * step_v):.6g}*tanh((time{-centre_s:+.6e})*{rate:.6e})")
    return " ".join(terms)


def level_steps(times_s, bits, high_v, edge_s, start_bit=0):
    """Centres and steps of a logic signal that moves to bits[k] by a ramp from times_s[k]."""
    centres_s, steps_v = [], []
    level = 1 if start_bit else 0
    for time_s, bit in zip(times_s, bits):
        bit = 1 if bit else 0
        if bit != level:
            centres_s.append(float(time_s) + edge_s / 2)
            steps_v.append(high_v if bit else -high_v)
            level = bit
    return centres_s, steps_v


def levels_expression(times_s, bits, high_v, edge_s, start_bit=0):
    centres_s, steps_v = level_steps(times_s, bits, high_v, edge_s, start_bit)
    return steps_expression(high_v if start_bit else 0.0, centres_s, steps_v, edge_s)


def clock_value(time_s, period_s, delay_s, high_v, edge_s):
    """Clock low until delay_s, then rising by a ramp from delay_s + n period_s and falling
    half a period later."""
    time_s = np.asarray(time_s, dtype=float)
    rate = edge_rate_per_s(edge_s)
    shifted_s = time_s - (delay_s + edge_s / 2) + period_s / 4
    phase_s = shifted_s - period_s * np.floor(shifted_s / period_s)
    level_v = 0.5 * high_v * (np.tanh((phase_s - period_s / 4) * rate)
                              - np.tanh((phase_s - 3 * period_s / 4) * rate))
    return np.where(shifted_s > 0, level_v, 0.0)


def clock_expression(period_s, delay_s, high_v, edge_s):
    """The B-source expression of clock_value, in time.

    The phase wraps a quarter period before each rise, where the level lies within a few
    microvolts of zero, so the wrap is no step the solver can see."""
    if not 4 * edge_s < period_s:
        raise ValueError(f"edges of {edge_s * 1e12:.1f} ps do not fit a {period_s * 1e12:.1f} ps period")
    rate = edge_rate_per_s(edge_s)
    shifted = f"(time{period_s / 4 - delay_s - edge_s / 2:+.6e})"
    phase = f"({shifted}-{period_s:.6e}*floor({shifted}/{period_s:.6e}))"
    return (f"u{shifted}*{0.5 * high_v:.6g}*(tanh(({phase}-{period_s / 4:.6e})*{rate:.6e})"
            f"-tanh(({phase}-{3 * period_s / 4:.6e})*{rate:.6e}))")


def folded_lines(words, width=100):
    """The words of one card, folded on continuation lines."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def source_lines(name, node, expression, width=100):
    """A behavioural voltage source from node to ground, folded on continuation lines."""
    return folded_lines(f"b{name} {node} 0 v={expression}".split(" "), width)


def save_lines(vectors, width=100):
    """A .save card of the vectors, folded on continuation lines."""
    if not vectors:
        raise ValueError("a transient must keep at least one vector")
    return folded_lines([".save", *vectors], width)
