import copy
import dataclasses
import itertools
import json
import math
from pathlib import Path

import numpy as np
import pytest

from stolvo import model, prbs
from stolvo.lane import prbs7_bits
from stolvo.model import (
    LinkModel,
    ModelDataError,
    ModelError,
    PatternClosedReceiver,
    ReceiverModel,
    eye_estimate,
    worse,
)

UI_S = 62.5e-12
STEP_S = 0.5e-12
LOW_V = 0.02
HIGH_V = 0.37
SWING_V = HIGH_V - LOW_V
DELAY_S = 25e-12
RISE_TAU_S = 22e-12
FALL_TAU_S = 12e-12
FIRST_BIT_S = 1.3e-9
CASES = Path(__file__).resolve().parent / "cases"


# SYNTHETIC CORNER DATA

def exponential_edge(time_s, tau_s, delay_s=DELAY_S):
    """First-order RC edge from 0 to 1, starting after delay_s."""
    return 1 - np.exp(-np.clip(time_s - delay_s, 0, None) / tau_s)


def ramp_edge(time_s, duration_s, delay_s=DELAY_S):
    return np.clip((time_s - delay_s) / duration_s, 0, 1)


def bump(time_s, peak_v, tau_s, delay_s=DELAY_S):
    """Coupled pulse a t/tau exp(1 - t/tau), peak_v at tau_s after the delay."""
    age = np.clip(time_s - delay_s, 0, None) / tau_s
    return peak_v * age * np.exp(1 - age)


def corner_data(rise=lambda t: exponential_edge(t, RISE_TAU_S),
                fall=lambda t: exponential_edge(t, FALL_TAU_S),
                coupling=None, aggressor_boundary_s=0.32e-9, ck8_rise0_s=0.51e-9):
    """Corner data as the block runs write it, with edges given as 0-to-1 shapes."""
    edge_time_s = np.arange(48 * 128 + 1) * STEP_S
    coupling_time_s = np.arange(20 * 128 + 1) * STEP_S
    if coupling is None:
        coupling = {("victim_low", "rise"): lambda t: bump(t, 0.025, 12e-12),
                    ("victim_low", "fall"): lambda t: bump(t, -0.025, 12e-12),
                    ("victim_high", "rise"): lambda t: bump(t, 0.02, 20e-12),
                    ("victim_high", "fall"): lambda t: bump(t, -0.04, 20e-12)}
    return {
        "format": 1, "corner": "synthetic", "vdd_v": 0.7, "temp_c": 25.0,
        "res_scale": 1.0, "cap_scale": 1.0, "wire_scale": 1.0,
        "ui_s": UI_S, "step_s": STEP_S,
        "edges": {"rise_v": (LOW_V + SWING_V * rise(edge_time_s)).tolist(),
                  "fall_v": (HIGH_V - SWING_V * fall(edge_time_s)).tolist()},
        "coupling": {state: {f"{edge}_v": coupling[state, edge](coupling_time_s).tolist()
                             for edge in ("rise", "fall")}
                     for state in ("victim_low", "victim_high")},
        "aggressor_boundary_s": aggressor_boundary_s,
        "first_bit_boundary_s": FIRST_BIT_S,
        "tx_ck2_rise_s": [1.25e-9, 1.75e-9],
        "ck8_rise0_s": ck8_rise0_s,
        "trim": {"codes": list(range(81)),
                 "ckp_delay_s": (250e-12 + 1e-12 * np.arange(81)).tolist(),
                 "ckn_delay_s": (250.5e-12 + 1e-12 * np.arange(81)).tolist()},
        "reference": {"codes": list(range(64)),
                      "ref_a_v": (0.195 + 0.0065 * (np.arange(64) - 30)).tolist(),
                      "ref_b_v": (0.197 + 0.0065 * (np.arange(64) - 30)).tolist()},
        "levels": {"settled_low_v": LOW_V, "settled_high_v": HIGH_V, "one_ui_after_lone_rise_v": 0.3},
        "cpu_s": 1.0,
    }


def quiet_coupling():
    return {(state, edge): (lambda t: 0 * t)
            for state in ("victim_low", "victim_high") for edge in ("rise", "fall")}


def only_coupling(state, edge, shape):
    coupling = quiet_coupling()
    coupling[state, edge] = shape
    return coupling


@pytest.fixture(scope="module")
def good():
    return LinkModel.from_corner_data(corner_data(), rise_hold_ui=None)


# PRBS9

def test_prbs9_autocorrelation_is_minus_one_over_511_off_peak():
    correlation = prbs.periodic_autocorrelation(prbs.bipolar(prbs.prbs9(511)))
    assert correlation[0] == pytest.approx(1.0)
    assert np.allclose(correlation[1:], -1 / 511, rtol=0, atol=1e-12)


def test_neighbour_patterns_repeat_every_127_bits():
    for seed in model.AGGRESSOR_SEEDS:
        bits = np.array(prbs7_bits(seed, 254))
        assert np.array_equal(bits[:127], bits[127:])
        assert int(bits[:127].sum()) == 64


# CORNER DATA CHECKS

def _remove(path):
    def change(data):
        node = data
        for key in path[:-1]:
            node = node[key]
        del node[path[-1]]
    return change


def _set(path, value):
    def change(data):
        node = data
        for key in path[:-1]:
            node = node[key]
        node[path[-1]] = value(node[path[-1]]) if callable(value) else value
    return change


def _swap_edges(data):
    edges = data["edges"]
    edges["rise_v"], edges["fall_v"] = edges["fall_v"], edges["rise_v"]


def _with_nan(values):
    values = list(values)
    values[300] = float("nan")
    return values


GARBLED = {
    "missing rise": _remove(("edges", "rise_v")),
    "missing victim_high": _remove(("coupling", "victim_high")),
    "missing trim": _remove(("trim",)),
    "missing levels": _remove(("levels", "settled_high_v")),
    "missing first boundary": _remove(("first_bit_boundary_s",)),
    "nan in fall": _set(("edges", "fall_v"), _with_nan),
    "nan in coupling": _set(("coupling", "victim_low", "rise_v"), _with_nan),
    "text in reference": _set(("reference", "ref_a_v"), lambda v: v[:5] + ["x"] + v[6:]),
    "rise too short": _set(("edges", "rise_v"), lambda v: v[:40 * 128]),
    "coupling too short": _set(("coupling", "victim_high", "fall_v"), lambda v: v[:10 * 128]),
    "step does not divide the UI": _set(("step_s",), 0.7e-12),
    "step zero": _set(("step_s",), 0.0),
    "step too coarse": _set(("step_s",), 12.5e-12),
    "step not a number": _set(("step_s",), "0.5p"),
    "ui of another rate": _set(("ui_s",), 100e-12),
    "format 2": _set(("format",), 2),
    "rise and fall swapped": _swap_edges,
    "rise not settled": _set(("edges", "rise_v"), lambda v: list(np.array(v) * 0.7)),
    "coupling not settled": _set(("coupling", "victim_low", "fall_v"), lambda v: list(np.array(v) - 0.01)),
    "trim code missing": _set(("trim", "codes"), lambda v: v[:-1]),
    "trim delay missing": _set(("trim", "ckn_delay_s"), lambda v: v[:-1]),
    "negative trim delay": _set(("trim", "ckp_delay_s"), lambda v: [-x for x in v]),
    "reference short": _set(("reference", "ref_b_v"), lambda v: v[:63]),
    "levels inverted": _set(("levels", "settled_low_v"), 0.5),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_corner_data_is_refused(case):
    data = copy.deepcopy(corner_data())
    GARBLED[case](data)
    with pytest.raises(ModelDataError):
        LinkModel.from_corner_data(data)


def test_codes_map_to_delays_and_references(good):
    assert good.sample_delay_s("a", 40) == pytest.approx(290e-12)
    assert good.sample_delay_s("b", 40) == pytest.approx(290.5e-12)
    assert good.reference_v("a", 30) == pytest.approx(0.195)
    assert good.reference_v("b", 31) == pytest.approx(0.2035)
    with pytest.raises(ModelError):
        good.reference_v("c", 3)
    with pytest.raises(ModelError):
        good.sample_delay_s("a", 81)


# SUPERPOSITION

def test_lone_pulse_falls_from_the_level_its_rise_reached(good):
    # the fall is first order, so from the level L at its onset it decays as L exp(-t / tau)
    bits = np.array([0, 0, 1, 0, 0, 0, 0, 0])
    time_s = np.arange(0, 4 * UI_S, 1e-12)
    voltage_v = good.voltage(bits, FIRST_BIT_S + 2 * UI_S + time_s)
    onset_s = good.fall_onset_s
    assert DELAY_S <= onset_s <= DELAY_S + STEP_S
    level_v = SWING_V * exponential_edge(UI_S + onset_s, RISE_TAU_S)
    fall_age_s = time_s - UI_S
    expected_v = np.where(fall_age_s < onset_s, LOW_V + SWING_V * exponential_edge(time_s, RISE_TAU_S),
                          LOW_V + level_v * np.exp(-np.clip(fall_age_s - onset_s, 0, None) / FALL_TAU_S))
    assert np.allclose(voltage_v, expected_v, rtol=0, atol=0.5e-3)

    # superposed, the unfinished rise would keep pushing the line up through the fall
    superposed_v = (LOW_V + SWING_V * exponential_edge(time_s, RISE_TAU_S)
                    - SWING_V * exponential_edge(time_s - UI_S, FALL_TAU_S))
    assert np.max(np.abs(superposed_v - expected_v)) > 0.003


def test_long_runs_settle_to_the_levels(good):
    bits = np.array([1] * 60 + [0] * 60)
    voltage_v = good.voltage(bits, FIRST_BIT_S + np.array([59.9, 119.9]) * UI_S)
    assert voltage_v == pytest.approx([HIGH_V, LOW_V], abs=1e-9)


def test_instant_beyond_the_bits_is_refused(good):
    with pytest.raises(ModelError):
        good.voltage(np.array([0, 1, 0]), [FIRST_BIT_S + 3.2 * UI_S])


def test_coupled_response_follows_the_victim_state():
    shape_low = lambda t: bump(t, -0.03, 10e-12)
    shape_high = lambda t: bump(t, -0.05, 10e-12)
    coupling = quiet_coupling()
    coupling["victim_low", "fall"] = shape_low
    coupling["victim_high", "fall"] = shape_high
    link = LinkModel.from_corner_data(corner_data(coupling=coupling, aggressor_boundary_s=FIRST_BIT_S + 20e-12), rise_hold_ui=None)
    time_s = np.arange(0, 3 * UI_S, 1e-12)
    instants_s = FIRST_BIT_S + 5 * UI_S + 20e-12 + time_s
    quiet = np.zeros(12, dtype=int)
    falling = np.array([1] * 5 + [0] * 7)
    held_high = np.ones(12, dtype=int)
    rising = np.array([0] * 5 + [1] * 7)
    held_low = np.zeros(12, dtype=int)
    for victim, shape in ((held_high, shape_high), (rising, shape_low), (held_low, shape_low)):
        change_v = (link.voltage(victim, instants_s, (falling, quiet))
                    - link.voltage(victim, instants_s, (quiet, quiet)))
        assert np.allclose(change_v, shape(time_s), rtol=0, atol=1e-6)


def tent(time_s, peak_v, width_s, delay_s=DELAY_S):
    """Triangular coupled pulse, peak_v at width_s / 2 after the delay and zero after width_s."""
    return peak_v * np.clip(1 - np.abs(2 * (time_s - delay_s) / width_s - 1), 0, None)


def test_victim_fall_ends_a_held_high_residual():
    # a slow bump on a held-high victim, then the victim falls 3 UI after the neighbour's edge
    shape = lambda t: bump(t, 0.03, 60e-12)
    offset_s = 20e-12
    link = LinkModel.from_corner_data(corner_data(
        coupling=only_coupling("victim_high", "rise", shape), aggressor_boundary_s=FIRST_BIT_S + offset_s),
        rise_hold_ui=None)
    victim = np.array([1] * 8 + [0] * 6)
    rising = np.array([0] * 5 + [1] * 9)
    quiet = np.zeros(14, dtype=int)
    edge_s = FIRST_BIT_S + 5 * UI_S + offset_s
    fall_s = FIRST_BIT_S + 8 * UI_S
    instants_s = fall_s + np.arange(-30e-12, 5 * UI_S, 1e-12)
    change_v = link.voltage(victim, instants_s, (rising, quiet)) - link.voltage(victim, instants_s, (quiet, quiet))

    fall_age_s = instants_s - fall_s
    left = np.where(fall_age_s < DELAY_S, 1.0, np.exp(-np.clip(fall_age_s - DELAY_S, 0, None) / FALL_TAU_S))
    left[fall_age_s >= link.handover_s] = 0.0
    expected_v = shape(instants_s - edge_s) * left
    assert np.allclose(change_v, expected_v, rtol=0, atol=1e-6)
    assert change_v[0] > 0.02 and np.all(change_v[fall_age_s >= link.handover_s] == 0.0)


def test_held_high_victim_keeps_its_residual():
    shape = lambda t: bump(t, 0.03, 60e-12)
    link = LinkModel.from_corner_data(corner_data(
        coupling=only_coupling("victim_high", "rise", shape), aggressor_boundary_s=FIRST_BIT_S + 20e-12),
        rise_hold_ui=None)
    victim = np.ones(14, dtype=int)
    rising = np.array([0] * 5 + [1] * 9)
    quiet = np.zeros(14, dtype=int)
    instants_s = FIRST_BIT_S + 8 * UI_S + np.arange(0, 5 * UI_S, 1e-12)
    change_v = link.voltage(victim, instants_s, (rising, quiet)) - link.voltage(victim, instants_s, (quiet, quiet))
    assert np.allclose(change_v, shape(instants_s - FIRST_BIT_S - 5 * UI_S - 20e-12), rtol=0, atol=1e-6)


def test_worst_levels_with_a_held_high_residual_match_every_short_pattern():
    # held-high pulses last two UI, so the victim's falls in the window cut them part way
    fast = corner_data(
        rise=lambda t: exponential_edge(t, 6e-12, 10e-12), fall=lambda t: exponential_edge(t, 4e-12, 10e-12),
        coupling=short_coupling(lambda t: tent(t, 0.06, 2 * UI_S, 10e-12), lambda t: tent(t, -0.08, 2 * UI_S, 10e-12)),
        aggressor_boundary_s=FIRST_BIT_S + 30e-12)
    link = LinkModel.from_corner_data(fast, rise_hold_ui=None)
    phases_s = np.array([14e-12, 20e-12, 45e-12])
    assert_worst_levels_match_every_short_pattern(link, phases_s)

    # kept whole after the victim's fall, the residual would raise the highest zero
    shares = link.high_share(phases_s)
    assert 0.2 < shares[0] < 0.6 and shares[2] < 1e-3


def test_receiver_agrees_with_superposition(good):
    receiver = ReceiverModel(good)
    bits = prbs.prbs9(900)
    neighbours = [np.array(prbs7_bits(seed, 1200)) for seed in model.AGGRESSOR_SEEDS]
    for trim in (0, 37, 80):
        receiver.set_codes(trim, 30, 30)
        samples = np.arange(0, 700)
        slicer_delay_s = np.where(samples % 2 == 0, good.sample_delay_s("a", trim), good.sample_delay_s("b", trim))
        instants_s = good.ck8_rise0_s + samples * UI_S + slicer_delay_s
        expected_v = good.voltage(bits, instants_s, neighbours)
        for first in (0, 5, 64, 301):
            got_v = receiver.sample_voltage_v(bits, samples[first:first + 33])
            assert np.allclose(got_v, expected_v[first:first + 33], rtol=0, atol=1e-12)


# PEAK DISTORTION AGAINST FIRST-ORDER EDGES

def rc_worst_levels(phase_s, rise_tau_s=RISE_TAU_S, fall_tau_s=FALL_TAU_S):
    """Closed form for first-order edges with the rise slower than the fall, phase from
    the edge start within one UI and no coupling.

    Backwards from a sampled 1 the edges alternate up, down, up ..., and the level
    is H - S (sum of up residuals - sum of down residuals), with residual
    exp(-age/tau). The most recent up sits at the sampled bit; each later pair
    (down at j, up at j + 1) lowers the one by h(j) = a_r x_r^(j+1) - a_f x_f^j,
    which is positive and falling in j here, so the worst one takes the pairs at
    j = 1, 3, 5 ... (an alternating history). For a 0 every such pair raises the
    level by less than nothing, so the worst zero is a lone fall after a long run.
    """
    x_r, x_f = math.exp(-UI_S / rise_tau_s), math.exp(-UI_S / fall_tau_s)
    a_r, a_f = math.exp(-phase_s / rise_tau_s), math.exp(-phase_s / fall_tau_s)
    assert a_r * x_r**2 * (1 - x_r) > a_f * x_f * (1 - x_f)
    residual = a_r + a_r * x_r**2 / (1 - x_r**2) - a_f * x_f / (1 - x_f**2)
    return LOW_V + SWING_V * (1 - residual), LOW_V + SWING_V * a_f


@pytest.mark.parametrize("phase_s", [23e-12, 30e-12, 40e-12, 55e-12])
def test_worst_levels_match_first_order_edges(phase_s):
    link = LinkModel.from_corner_data(corner_data(coupling=quiet_coupling()), rise_hold_ui=None,
                                      fall_cuts_rise=False)
    lowest_one, highest_zero = link.worst_levels(DELAY_S + phase_s)
    expected_one, expected_zero = rc_worst_levels(phase_s)
    assert lowest_one == pytest.approx(expected_one, abs=1e-6)
    assert highest_zero == pytest.approx(expected_zero, abs=1e-6)


@pytest.mark.parametrize("case", ["rise and fall swapped", "half gain"])
def test_wrong_channel_fails_the_closed_form(case):
    if case == "half gain":
        link = LinkModel.from_corner_data(corner_data(coupling=quiet_coupling()), line_gain=0.5,
                                          rise_hold_ui=None, fall_cuts_rise=False)
    else:
        link = LinkModel.from_corner_data(corner_data(
            rise=lambda t: exponential_edge(t, FALL_TAU_S), fall=lambda t: exponential_edge(t, RISE_TAU_S),
            coupling=quiet_coupling()), rise_hold_ui=None, fall_cuts_rise=False)
    lowest_one, highest_zero = link.worst_levels(DELAY_S + 23e-12)
    expected_one, expected_zero = rc_worst_levels(23e-12)
    assert abs(lowest_one - expected_one) > 5e-3 or abs(highest_zero - expected_zero) > 5e-3


def held_one_v(phase_s):
    """Closed form for a 1 whose bit before is also 1: the latest rise is a UI older and
    the pairs sit at j = 2, 4, 6 ... (same residuals as rc_worst_levels)."""
    x_r, x_f = math.exp(-UI_S / RISE_TAU_S), math.exp(-UI_S / FALL_TAU_S)
    a_r, a_f = math.exp(-phase_s / RISE_TAU_S), math.exp(-phase_s / FALL_TAU_S)
    assert a_r * x_r**3 * (1 - x_r) > a_f * x_f**2 * (1 - x_f)
    residual = a_r * x_r + a_r * x_r**3 / (1 - x_r**2) - a_f * x_f**2 / (1 - x_f**2)
    return LOW_V + SWING_V * (1 - residual)


def test_worst_crosstalk_by_victim_state():
    # a 4 ps bump dies within one UI, so only the neighbours' edge in the sampled bit
    # counts; 60 ps after the edge start a held 1 minus both dips lies below a rising 1
    dip_v = -0.04
    dip = lambda t: bump(t, dip_v, 4e-12)
    offset_s = 56e-12
    phase_s = offset_s + DELAY_S + 4e-12
    rising_one_v, expected_zero_v = rc_worst_levels(phase_s - DELAY_S)
    held_v = held_one_v(phase_s - DELAY_S)
    assert held_v + 2 * dip_v < rising_one_v < held_v

    for state, expected_one_v in (("victim_high", held_v + 2 * dip_v), ("victim_low", rising_one_v + 2 * dip_v)):
        link = LinkModel.from_corner_data(corner_data(
            coupling=only_coupling(state, "fall", dip), aggressor_boundary_s=FIRST_BIT_S + offset_s),
            rise_hold_ui=None, fall_cuts_rise=False)
        lowest_one, highest_zero = link.worst_levels(phase_s)
        assert lowest_one == pytest.approx(expected_one_v, abs=1e-6)
        assert highest_zero == pytest.approx(expected_zero_v, abs=1e-6)
    assert abs((held_v + 2 * dip_v) - (rising_one_v + 2 * dip_v)) > 0.01


def short_coupling(high_rise, high_fall):
    """Fast victim-low bumps and the given held-high responses."""
    return {("victim_low", "rise"): lambda t: bump(t, 0.03, 4e-12, 10e-12),
            ("victim_low", "fall"): lambda t: bump(t, -0.03, 4e-12, 10e-12),
            ("victim_high", "rise"): high_rise,
            ("victim_high", "fall"): high_fall}


def assert_worst_levels_match_every_short_pattern(link, phases_s):
    lowest_one, highest_zero = every_short_pattern(link, phases_s)
    worst_one, worst_zero = link.worst_levels(phases_s)
    assert np.allclose(worst_one, lowest_one, rtol=0, atol=1e-9)
    assert np.allclose(worst_zero, highest_zero, rtol=0, atol=1e-9)
    return worst_one, worst_zero


def every_short_pattern(link, phases_s, sampled=40):
    """Lowest one and highest zero over every pattern of 5 victim and 2 x 4 neighbour bits."""
    instants_s = FIRST_BIT_S + sampled * UI_S + phases_s
    lowest_one = np.full(phases_s.size, np.inf)
    highest_zero = np.full(phases_s.size, -np.inf)
    for victim_bits in itertools.product((0, 1), repeat=5):
        victim = np.zeros(sampled + 3, dtype=int)
        victim[sampled - 3:sampled + 2] = victim_bits
        for first, second in itertools.product(itertools.product((0, 1), repeat=4), repeat=2):
            neighbours = [np.zeros(sampled + 3, dtype=int) for _ in range(2)]
            neighbours[0][sampled - 2:sampled + 2] = first
            neighbours[1][sampled - 2:sampled + 2] = second
            voltage_v = link.voltage(victim, instants_s, neighbours)
            if victim[sampled]:
                lowest_one = np.minimum(lowest_one, voltage_v)
            else:
                highest_zero = np.maximum(highest_zero, voltage_v)
    return lowest_one, highest_zero


def test_worst_levels_match_every_short_pattern():
    fast = corner_data(
        rise=lambda t: exponential_edge(t, 6e-12, 10e-12), fall=lambda t: exponential_edge(t, 4e-12, 10e-12),
        coupling=short_coupling(lambda t: bump(t, 0.025, 4e-12, 10e-12), lambda t: bump(t, -0.045, 4e-12, 10e-12)),
        aggressor_boundary_s=FIRST_BIT_S + 30e-12)
    link = LinkModel.from_corner_data(fast)
    assert_worst_levels_match_every_short_pattern(link, np.array([14e-12, 45e-12, 80e-12]))


def test_worst_levels_with_a_cut_rise_match_every_short_pattern():
    # a ramp rise of 1.5 UI is still climbing when a fall one UI later cuts it
    slow = corner_data(
        rise=lambda t: ramp_edge(t, 1.5 * UI_S, 10e-12), fall=lambda t: exponential_edge(t, 4e-12, 10e-12),
        coupling=short_coupling(lambda t: bump(t, 0.025, 4e-12, 10e-12), lambda t: bump(t, -0.045, 4e-12, 10e-12)),
        aggressor_boundary_s=FIRST_BIT_S + 30e-12)
    link = LinkModel.from_corner_data(slow, rise_hold_ui=None)
    phases_s = np.array([14e-12, 45e-12, 80e-12])
    worst_one, worst_zero = assert_worst_levels_match_every_short_pattern(link, phases_s)

    superposed_one, superposed_zero = LinkModel.from_corner_data(
        slow, rise_hold_ui=None, fall_cuts_rise=False).worst_levels(phases_s)
    assert np.max(np.abs(superposed_one - worst_one)) + np.max(np.abs(superposed_zero - worst_zero)) > 0.01


# EYE ESTIMATE

RAMP_RISE_S = 20e-12
RAMP_FALL_S = 10e-12


def ramp_model():
    """Ramps shorter than a UI leave no ISI; trim 40 samples 40 ps after the edge start."""
    return LinkModel.from_corner_data(corner_data(
        rise=lambda t: ramp_edge(t, RAMP_RISE_S), fall=lambda t: ramp_edge(t, RAMP_FALL_S),
        coupling=quiet_coupling(), ck8_rise0_s=0.5125e-9))


def ramp_width_ui(noise_v_rms, jitter_s_rms, q=7.941345):
    """Width at the mid-swing reference: a one is safe from rise_time (1/2 + d) after the
    edge until the next fall is fall_time (1/2 - d) old, d = q noise / swing."""
    share = q * noise_v_rms / SWING_V
    open_s = UI_S + RAMP_FALL_S * (0.5 - share) - RAMP_RISE_S * (0.5 + share)
    return (open_s - 2 * q * jitter_s_rms) / UI_S


def test_q_at_1e15():
    assert model.q_for_ber(1e-15) == pytest.approx(7.941345, abs=1e-5)


def test_eye_estimate_on_a_known_eye():
    link = ramp_model()
    estimate = eye_estimate(link, "a", 40, 30)
    assert estimate.phase_s == pytest.approx(DELAY_S + 40e-12, abs=1e-15)
    assert estimate.reference_v == pytest.approx(LOW_V + SWING_V / 2)
    assert estimate.height_v == pytest.approx(SWING_V, abs=1e-9)
    assert estimate.width_ui == pytest.approx((UI_S + RAMP_FALL_S / 2 - RAMP_RISE_S / 2) / UI_S, abs=1e-5)
    assert estimate.height_v_at_ber == pytest.approx(SWING_V - 2 * 7.941345 * 2e-3, abs=1e-6)
    assert estimate.width_ui_at_ber == pytest.approx(ramp_width_ui(2e-3, 0.5e-12), abs=1e-5)
    assert "2.0 mV rms noise" in estimate.describe() and "0.50 ps rms jitter" in estimate.describe()


@pytest.mark.parametrize("noise_v_rms, jitter_s_rms", [(4e-3, 0.5e-12), (2e-3, 1e-12)])
def test_eye_estimate_shows_twice_the_noise_or_jitter(noise_v_rms, jitter_s_rms):
    link = ramp_model()
    nominal = eye_estimate(link, "a", 40, 30)
    doubled = eye_estimate(link, "a", 40, 30, noise_v_rms=noise_v_rms, jitter_s_rms=jitter_s_rms)
    assert doubled.width_ui_at_ber == pytest.approx(ramp_width_ui(noise_v_rms, jitter_s_rms), abs=1e-5)
    assert doubled.width_ui_at_ber < nominal.width_ui_at_ber - 0.02
    assert doubled.height_v_at_ber == pytest.approx(SWING_V - 2 * 7.941345 * noise_v_rms, abs=1e-6)
    assert doubled.width_ui == nominal.width_ui


def test_eye_estimate_at_a_reference_outside_the_eye():
    estimate = eye_estimate(ramp_model(), "a", 40, 63)
    assert estimate.width_ui == 0.0 and estimate.width_ui_at_ber == 0.0
    assert estimate.one_margin_v < 0


def test_bathtub_meets_the_estimate_width():
    link = ramp_model()
    estimate = eye_estimate(link, "a", 40, 30)
    phases_s = estimate.phase_s + np.arange(-625, 626) * 0.1e-12
    margin_v = model.margins_v(link, "a", 40, 30, phases_s)
    q = model.bathtub_q(margin_v, 0.1e-12, 2e-3, 0.5e-12)
    below = np.flatnonzero(q >= estimate.q)
    assert (below.size - 1) * 0.1e-12 / UI_S == pytest.approx(estimate.width_ui_at_ber, abs=0.004)
    assert model.ber_from_q(q[625:626])[0] < 1e-30
    assert model.ber_from_q(q[:1])[0] > 0.1


def _estimate(width_ui, height_v, slicer):
    return model.Estimate(slicer=slicer, trim_code=40, ref_code=30, reference_v=0.2, phase_s=0.0,
                          lowest_one_v=0.3, highest_zero_v=0.1, height_v=0.2, width_ui=0.7,
                          height_v_at_ber=height_v, width_ui_at_ber=width_ui, q=7.94,
                          noise_v_rms=2e-3, jitter_s_rms=0.5e-12, ber=1e-15)


def test_worse_slicer_in_both_orders():
    narrow, wide = _estimate(0.55, 0.15, "a"), _estimate(0.61, 0.12, "b")
    assert worse([narrow, wide]) is narrow
    assert worse([wide, narrow]) is narrow
    low, high = _estimate(0.6, 0.11, "a"), _estimate(0.6, 0.14, "b")
    assert worse([low, high]) is low
    assert worse([high, low]) is low
    with pytest.raises(ModelError):
        worse([])


# DRIFT TOLERANCE

Q_1E15 = 7.941345


def ramp_held_interval_s(reference_v, noise_v_rms=2e-3, jitter_s_rms=0.5e-12, q=Q_1E15):
    """Phases after a bit's boundary at which the ramp eye holds the estimate: a one clears the
    reference by q noise once the rise has passed it by that much, until the next fall comes as
    close, and the instant keeps q jitter from either end."""
    rise_share = (reference_v + q * noise_v_rms - LOW_V) / SWING_V
    fall_share = (HIGH_V - reference_v - q * noise_v_rms) / SWING_V
    start_s = DELAY_S + RAMP_RISE_S * rise_share + q * jitter_s_rms
    stop_s = DELAY_S + UI_S + RAMP_FALL_S * fall_share - q * jitter_s_rms
    return start_s, stop_s


@pytest.mark.parametrize("slicer, noise_v_rms, jitter_s_rms", [
    ("a", 2e-3, 0.5e-12), ("b", 2e-3, 0.5e-12), ("a", 4e-3, 0.5e-12), ("a", 2e-3, 1e-12)])
def test_drift_tolerance_on_a_known_eye(slicer, noise_v_rms, jitter_s_rms):
    # trim 30 samples slicer A 10 ps before the middle of the ramp eye, B half a ps later
    link = ramp_model()
    tolerance = model.drift_tolerance(link, slicer, 30, 30, noise_v_rms=noise_v_rms, jitter_s_rms=jitter_s_rms)
    phase_s = DELAY_S + 30e-12 + (0.5e-12 if slicer == "b" else 0.0)
    start_s, stop_s = ramp_held_interval_s(link.reference_v(slicer, 30), noise_v_rms, jitter_s_rms)
    assert tolerance.slicer == slicer
    assert tolerance.early_s == pytest.approx(phase_s - start_s, abs=0.01e-12)
    assert tolerance.late_s == pytest.approx(stop_s - phase_s, abs=0.01e-12)
    assert tolerance.late_s > 2 * tolerance.early_s
    estimate = eye_estimate(link, slicer, 30, 30, noise_v_rms=noise_v_rms, jitter_s_rms=jitter_s_rms)
    assert tolerance.early_s + tolerance.late_s == pytest.approx(estimate.width_ui_at_ber * UI_S, abs=0.01e-12)


def test_drift_tolerance_is_zero_where_the_estimate_fails_unmoved():
    link = ramp_model()
    start_s, _ = ramp_held_interval_s(link.reference_v("a", 30))
    # trim 14 samples inside the eye but within the jitter's reach of its opening edge
    assert DELAY_S + 14e-12 < start_s < DELAY_S + 15e-12
    assert model.drift_tolerance(link, "a", 14, 30) == model.DriftTolerance("a", 0.0, 0.0)
    assert model.drift_tolerance(link, "a", 15, 30).early_s == pytest.approx(DELAY_S + 15e-12 - start_s, abs=0.01e-12)
    assert model.drift_tolerance(link, "a", 40, 63) == model.DriftTolerance("a", 0.0, 0.0)


@pytest.mark.parametrize("change", [
    {"slicer": "c"}, {"trim_code": 81}, {"ref_code": -1}, {"noise_v_rms": 0.0},
    {"jitter_s_rms": float("nan")}, {"noise_v_rms": float("inf")}, {"ber": 0.0}])
def test_drift_tolerance_refuses_bad_inputs(change):
    arguments = {"slicer": "a", "trim_code": 30, "ref_code": 30, **change}
    with pytest.raises(ModelError):
        model.drift_tolerance(ramp_model(), **arguments)


def test_lane_takes_the_smaller_tolerance_each_way_in_both_orders():
    late_a = model.DriftTolerance("a", early_s=5e-12, late_s=14e-12)
    late_b = model.DriftTolerance("b", early_s=7e-12, late_s=12e-12)
    for order in ([late_a, late_b], [late_b, late_a]):
        early, late = model.lane_drift_tolerance(order)
        assert (early.slicer, early.early_s) == ("a", 5e-12)
        assert (late.slicer, late.late_s) == ("b", 12e-12)
    with pytest.raises(ModelError):
        model.lane_drift_tolerance([])


def test_supply_step_spends_the_tolerance_the_drift_points_at():
    # 3 ps per 10 mV, faster with supply: a rise moves the instants early
    rise_v, fall_v = model.supply_step_tolerated_v(6e-12, 15e-12, -3e-12 / 10e-3)
    assert rise_v == pytest.approx(20e-3) and fall_v == pytest.approx(50e-3)
    rise_v, fall_v = model.supply_step_tolerated_v(6e-12, 15e-12, 3e-12 / 10e-3)
    assert rise_v == pytest.approx(50e-3) and fall_v == pytest.approx(20e-3)
    assert model.supply_step_tolerated_v(6e-12, 15e-12, 0.0) == (math.inf, math.inf)


def test_blocks_bench_prints_the_tolerance_of_the_lane(capsys):
    from stolvo import lane

    data = corner_data(rise=lambda t: ramp_edge(t, RAMP_RISE_S), fall=lambda t: ramp_edge(t, RAMP_FALL_S),
                       coupling=quiet_coupling(), ck8_rise0_s=0.5125e-9)
    codes = lane.Codes(trim=30, ref_a=30, ref_b=30, slip=0, first_sample_phase=0, source="test")
    lane.print_block_figures(None, data, LinkModel.from_corner_data(data), codes, drift=False)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    start_a_s, _ = ramp_held_interval_s(0.195)
    _, stop_b_s = ramp_held_interval_s(0.197)
    early_ps = (DELAY_S + 30e-12 - start_a_s) * 1e12
    late_ps = (stop_b_s - DELAY_S - 30.5e-12) * 1e12
    assert float(printed["model_drift_tolerance_a_early_ps"]) == pytest.approx(early_ps, abs=0.01)
    assert float(printed["model_drift_tolerance_early_ps"]) == pytest.approx(early_ps, abs=0.01)
    assert float(printed["model_drift_tolerance_late_ps"]) == pytest.approx(late_ps, abs=0.01)
    assert float(printed["model_drift_tolerance_b_late_ps"]) == pytest.approx(late_ps, abs=0.01)


@pytest.mark.parametrize("early_s, late_s, drift_s_per_v", [
    (-1e-12, 15e-12, -3e-10), (6e-12, float("nan"), -3e-10), (6e-12, 15e-12, float("inf"))])
def test_supply_step_refuses_bad_inputs(early_s, late_s, drift_s_per_v):
    with pytest.raises(ModelError):
        model.supply_step_tolerated_v(early_s, late_s, drift_s_per_v)


# RECEIVER

def _centre_codes(link):
    phase_s, reference_v, _ = link.eye_centre()
    trim = int(np.argmin([abs(link.sampling_phase_s("a", code) - phase_s) for code in range(81)]))
    ref = int(np.argmin(np.abs(link.reference_table_v["a"] - reference_v)))
    return trim, ref


def _errors(receiver, bits, first, count):
    decisions = receiver.decide(bits, first, count)
    return decisions != bits[receiver.taken_bits(first, count)]


def test_receiver_is_clean_at_the_eye_centre(good):
    trim, ref = _centre_codes(good)
    receiver = ReceiverModel(good)
    receiver.set_codes(trim, ref, ref)
    bits = np.tile(prbs.prbs9(511), 4)
    assert not _errors(receiver, bits, 40, 1500).any()


def test_slicer_offset_moves_the_threshold(good):
    trim, ref = _centre_codes(good)
    bits = np.tile(prbs.prbs9(511), 2)
    for offset_v in (0.4, -0.4):
        receiver = ReceiverModel(good, slicer_offset_v=(offset_v, 0.0))
        receiver.set_codes(trim, ref, ref)
        decisions = receiver.decide(bits, 40, 400)
        assert np.all(decisions[0::2] == (1 if offset_v < 0 else 0))
        assert not _errors(receiver, bits, 40, 400)[1::2].any()


@pytest.mark.parametrize("stuck", [("a", 0), ("b", 1)])
def test_stuck_slicer(good, stuck):
    trim, ref = _centre_codes(good)
    receiver = ReceiverModel(good, stuck=stuck)
    receiver.set_codes(trim, ref, ref)
    decisions = receiver.decide(np.tile(prbs.prbs9(511), 2), 41, 300)
    stuck_parity = "ab".index(stuck[0])
    assert np.all(decisions[(np.arange(41, 341) % 2) == stuck_parity] == stuck[1])
    assert 0 < decisions[(np.arange(41, 341) % 2) != stuck_parity].mean() < 1


def test_dead_line_decides_zeros():
    link = LinkModel.from_corner_data(corner_data(), line_gain=0.0)
    receiver = ReceiverModel(link)
    receiver.set_codes(40, 20, 20)
    assert not receiver.decide(np.tile(prbs.prbs9(511), 2), 40, 500).any()


def test_receiver_needs_the_bits_it_samples(good):
    receiver = ReceiverModel(good)
    bits = prbs.prbs9(300)
    last = max(k for k in range(400) if receiver.bits_needed(k) <= bits.size)
    receiver.decide(bits, last - 15, 16)
    with pytest.raises(ModelError):
        receiver.decide(bits, last - 14, 16)


def test_receiver_refuses_bad_options(good):
    with pytest.raises(ModelError):
        ReceiverModel(good, stuck=("c", 0))
    with pytest.raises(ModelError):
        ReceiverModel(good, slicer_offset_v=(0.0,))
    with pytest.raises(ModelError):
        ReceiverModel(good).set_codes(81, 0, 0)
    with pytest.raises(ModelError):
        ReceiverModel(good).set_codes(0, 64, 0)


# TOO-CLOSED CHANNEL

def test_pattern_closed_channel_errs_only_on_its_pattern(good):
    trim, ref = _centre_codes(good)
    period = 511 * 127
    bits = np.tile(prbs.prbs9(511), 135)
    good_receiver = ReceiverModel(good)
    closed = PatternClosedReceiver(good)
    errors = []
    for receiver in (good_receiver, closed):
        receiver.set_codes(trim, ref, ref)
        errors.append(np.concatenate([_errors(receiver, bits, first, 4096)
                                      for first in range(100, 100 + period, 4096)])[:period])
    assert not errors[0].any()
    failed = np.flatnonzero(errors[1])
    taken = closed.taken_bits(100, period)[failed]
    assert 6 <= failed.size <= 10
    for bit in taken:
        assert list(bits[bit - 9:bit + 2]) == list(model.LONE_ONE_AFTER_LONGEST_ZEROS)
    assert period / failed.size == pytest.approx(8000, rel=0.25)


def test_pattern_closed_channel_is_closed_at_every_code(good):
    closed = PatternClosedReceiver(good)
    bits = np.tile(prbs.prbs9(511), 20)
    closed_bits = np.flatnonzero(closed.closed_bits(bits, np.arange(9, bits.size - 2))) + 9
    assert closed_bits.size >= 1
    for trim in (0, 20, 40, 60, 80):
        closed.set_codes(trim, 30, 30)
        taken = closed.taken_bits(0, bits.size - 100)
        for sample in np.flatnonzero(np.isin(taken, closed_bits)):
            slicer = "ab"[sample % 2]
            _, highest_zero_v = good.worst_levels(good.sampling_phase_s(slicer, trim))
            assert closed.sample_voltage_v(bits, [sample])[0] < highest_zero_v


# BATHTUB PLOT

def test_bathtub_plot_from_corner_data(tmp_path, capsys):
    import json

    import matplotlib.image

    from stolvo import plot_bathtub

    source = tmp_path / "corner_data.json"
    source.write_text(json.dumps(corner_data()))
    output = tmp_path / "bathtub.png"
    plot_bathtub.main([str(source), "--output", str(output)])
    assert matplotlib.image.imread(output).shape[:2] == (400, 600)
    printed = capsys.readouterr().out
    assert printed.count("estimate at 1e-15 with 2.0 mV rms noise and 0.50 ps rms jitter") == 2


def test_bathtub_plot_refuses_garbled_corner_data(tmp_path):
    import json

    from stolvo import plot_bathtub

    data = corner_data()
    del data["coupling"]["victim_low"]
    source = tmp_path / "corner_data.json"
    source.write_text(json.dumps(data))
    with pytest.raises(ModelDataError):
        plot_bathtub.main([str(source), "--output", str(tmp_path / "bathtub.png")])


def test_margin_scan_is_the_worst_case_height_over_one_ui(good):
    from stolvo import plot_margins

    phases_s, height_v = plot_margins.height_scan(good)
    assert phases_s[0] == 0.0 and phases_s[-1] == pytest.approx(UI_S)
    lowest_one_v, highest_zero_v = good.worst_levels(good.crossing_s + phases_s[[10, 60]])
    assert height_v[[10, 60]] == pytest.approx(lowest_one_v - highest_zero_v, abs=1e-12)


def test_margin_scan_plot_needs_every_corner(tmp_path):
    import json

    from stolvo import plot_margins

    for corner in ("tt", "ss", "ss_cold"):
        (tmp_path / f"corner_{corner}.json").write_text(json.dumps(corner_data()))
    with pytest.raises(FileNotFoundError):
        plot_margins.main(["--cases", str(tmp_path), "--output", str(tmp_path / "scan.png")])


# COUPLED TAILS

def test_decaying_tail_is_continued_by_its_exponential():
    samples_per_ui = 125
    step_ui = 1 / samples_per_ui
    age_ui = np.arange(24 * samples_per_ui + 1) * step_ui
    tau_ui = 6.0
    values_v = 0.025 * np.exp(-age_ui / tau_ui)
    extended = model.extend_decaying_tail(values_v, samples_per_ui)
    assert extended.size > values_v.size
    later_ui = np.arange(extended.size) * step_ui
    assert extended == pytest.approx(0.025 * np.exp(-later_ui / tau_ui), abs=2e-4)
    assert abs(extended[-1]) <= 0.1e-3 + 1e-9


@pytest.mark.parametrize("shape", ["flat", "growing", "sign"])
def test_tail_that_does_not_decay_is_left_alone(shape):
    samples_per_ui = 125
    age_ui = np.arange(24 * samples_per_ui + 1) / samples_per_ui
    values_v = {"flat": np.full(age_ui.size, 0.004),
                "growing": 0.001 * np.exp(age_ui / 10),
                "sign": 0.004 * np.cos(age_ui / 3)}[shape]
    assert np.array_equal(model.extend_decaying_tail(values_v, samples_per_ui), values_v)


# HELD RISE

def test_rise_is_held_three_ui_after_its_crossing():
    samples_per_ui = 125
    step_s = UI_S / samples_per_ui
    time_s = np.arange(48 * samples_per_ui + 1) * step_s
    rise_v = LOW_V + SWING_V * (1 - np.exp(-time_s / 60e-12))
    fall_v = LOW_V + SWING_V * np.exp(-time_s / 10e-12)
    held, scaled, high_v = model.hold_rise_tail(rise_v, fall_v, samples_per_ui)
    crossing = int(np.flatnonzero(rise_v >= LOW_V + SWING_V / 2)[0])
    expected_v = LOW_V + SWING_V * (1 - np.exp(-time_s[crossing + 3 * samples_per_ui] / 60e-12))
    assert high_v == pytest.approx(expected_v, abs=1e-12)
    assert held[-1] == high_v and held[:crossing].tolist() == rise_v[:crossing].tolist()
    assert scaled[0] == pytest.approx(high_v) and scaled[-1] == pytest.approx(LOW_V, abs=1e-6)
    # a slower rise is held further from the settled level
    _, _, slower_v = model.hold_rise_tail(LOW_V + SWING_V * (1 - np.exp(-time_s / 120e-12)),
                                          fall_v, samples_per_ui)
    assert slower_v < high_v


def test_held_rise_needs_a_crossing():
    flat = np.zeros(6001)
    with pytest.raises(model.ModelDataError):
        model.hold_rise_tail(flat, flat + 0.3, 125)


# AGGRESSOR PHASE

PHASE_TRIM = 40
PHASE_REF = 24
PHASE_SCAN_STEP_S = 1e-12


def narrow_bump_link(worst_step, peak_v=0.06, tau_s=3e-12):
    """A link whose neighbours' bumps peak at slicer A's sampling instant when their boundaries
    are worst_step sixteenths of a UI after the victim's."""
    quiet = LinkModel.from_corner_data(corner_data(coupling=quiet_coupling()), rise_hold_ui=None)
    phase_s = quiet.sampling_phase_s("a", PHASE_TRIM)
    delay_s = (phase_s - worst_step * UI_S / 16 - tau_s) % UI_S
    coupling = {(state, edge): (lambda t, sign=(1 if edge == "rise" else -1): bump(t, sign * peak_v, tau_s, delay_s))
                for state in ("victim_low", "victim_high") for edge in ("rise", "fall")}
    return LinkModel.from_corner_data(corner_data(coupling=coupling), rise_hold_ui=None)


def key(estimate):
    return (estimate.width_ui_at_ber, estimate.height_v_at_ber)


@pytest.mark.parametrize("worst_step", [3, 12])
def test_worst_aggressor_phase_puts_the_bump_on_the_sampling_instant(worst_step):
    link = narrow_bump_link(worst_step)
    phase = model.worst_aggressor_phase(link, PHASE_TRIM, (PHASE_REF, PHASE_REF), scan_step_s=PHASE_SCAN_STEP_S)
    assert phase.offsets_s == pytest.approx([step * UI_S / 16 for step in range(16)], abs=1e-18)
    assert phase.offset_s == pytest.approx(worst_step * UI_S / 16, abs=1e-18)
    assert phase.estimate is phase.estimates[worst_step]
    assert phase.estimate.slicer == "a"
    assert phase.aggressor_boundary_s == pytest.approx(
        FIRST_BIT_S + link.aggressor_lag_bits * UI_S + worst_step * UI_S / 16, abs=1e-18)
    others = [key(estimate) for number, estimate in enumerate(phase.estimates) if number != worst_step]
    assert all(key(phase.estimate) < other for other in others)
    # the neighbouring offsets on either side give wider eyes, and not equal ones
    before, after = phase.estimates[worst_step - 1], phase.estimates[worst_step + 1]
    assert before.width_ui_at_ber > phase.estimate.width_ui_at_ber + 0.1
    assert after.width_ui_at_ber > phase.estimate.width_ui_at_ber + 0.1
    assert before.width_ui_at_ber != pytest.approx(after.width_ui_at_ber, abs=0.02)


def test_worst_aggressor_phase_without_coupling_takes_the_first_offset():
    link = LinkModel.from_corner_data(corner_data(coupling=quiet_coupling()), rise_hold_ui=None)
    phase = model.worst_aggressor_phase(link, PHASE_TRIM, (PHASE_REF, PHASE_REF), steps=4,
                                        scan_step_s=PHASE_SCAN_STEP_S)
    assert phase.offset_s == 0.0
    assert len({key(estimate) for estimate in phase.estimates}) == 1


@pytest.mark.parametrize("steps, ref_codes, trim", [(1, (24, 24), 40), (2.5, (24, 24), 40), (True, (24, 24), 40),
                                                    (4, (24,), 40), (4, (24, 24, 24), 40), (4, (24, 64), 40),
                                                    (4, (24, 24), 81)])
def test_worst_aggressor_phase_refuses_a_garbled_request(good, steps, ref_codes, trim):
    with pytest.raises(ModelError):
        model.worst_aggressor_phase(good, trim, ref_codes, steps=steps, scan_step_s=PHASE_SCAN_STEP_S)


def test_aggressor_offset_moves_with_the_boundary(good):
    # the block runs put the neighbours 20 ps after the victim, 16 bits earlier
    assert good.aggressor_offset_s == pytest.approx(20e-12, abs=1e-18)
    assert good.aggressor_lag_bits == -16
    later = good.with_aggressor_boundary(good.aggressor_boundary_s + 5e-12)
    assert later.aggressor_offset_s == pytest.approx(25e-12, abs=1e-18)
    wrapped = good.with_aggressor_boundary(good.aggressor_boundary_s + 50e-12)
    assert wrapped.aggressor_offset_s == pytest.approx(7.5e-12, abs=1e-18)
    assert wrapped.aggressor_lag_bits == -15
    assert good.aggressor_offset_s == pytest.approx(20e-12, abs=1e-18)
    moved = good.with_aggressor_offset(40e-12)
    assert (moved.aggressor_offset_s, moved.aggressor_lag_bits) == (pytest.approx(40e-12, abs=1e-18), -16)
    for wrong in (-1e-12, UI_S, float("nan")):
        with pytest.raises(ModelError):
            good.with_aggressor_offset(wrong)


@pytest.mark.parametrize("error_s", [-1e-24, 0.0, 1e-24])
def test_a_boundary_a_rounding_error_off_a_whole_bit_has_no_offset(good, error_s):
    boundary_s = good.first_bit_boundary_s - 16 * UI_S + error_s
    moved = good.with_aggressor_boundary(boundary_s)
    assert (moved.aggressor_offset_s, moved.aggressor_lag_bits) == (0.0, -16)


@pytest.mark.parametrize("lead_s, offset_s, lag_bits", [(-16 * UI_S - 0.01e-12, UI_S - 0.01e-12, -17),
                                                        (-16 * UI_S + 0.01e-12, 0.01e-12, -16)])
def test_a_boundary_just_off_a_whole_bit_keeps_its_offset(good, lead_s, offset_s, lag_bits):
    moved = good.with_aggressor_boundary(good.first_bit_boundary_s + lead_s)
    assert moved.aggressor_offset_s == pytest.approx(offset_s, abs=1e-18)
    assert moved.aggressor_lag_bits == lag_bits
    with pytest.raises(ModelError):
        good.with_aggressor_boundary(float("inf"))


def test_far_end_offset_counts_from_the_victim_crossing_to_the_coupled_peak(good):
    # victim crossings at 25 ps plus ln 2 times 22 ps and 12 ps, bumps peaking 12 ps after 25 ps
    crossing_s = DELAY_S + math.log(2.0) * 0.5 * (RISE_TAU_S + FALL_TAU_S)
    assert good.crossing_s == pytest.approx(crossing_s, abs=0.05e-12)
    assert good.coupled_peak_s == pytest.approx(37e-12, abs=1e-18)
    assert good.far_end_aggressor_offset_s() == pytest.approx(20e-12 + 37e-12 - crossing_s, abs=0.05e-12)
    later = good.with_aggressor_offset(60e-12)
    assert later.far_end_aggressor_offset_s() == pytest.approx(60e-12 + 37e-12 - crossing_s - UI_S, abs=0.05e-12)


# LANE AGGRESSOR SOURCES

@pytest.fixture(scope="module")
def corner_tt():
    return json.loads((CASES / "corner_tt.json").read_text())


def test_lane_sources_at_the_nominal_start_give_the_block_run_boundary(corner_tt):
    from stolvo import blocks, lane

    assert lane.AGGRESSOR_START_S == blocks.AGGRESSOR_START_S
    assert lane.aggressor_boundary_s(corner_tt, lane.AGGRESSOR_START_S) == corner_tt["aggressor_boundary_s"]
    link = LinkModel.from_corner_data(corner_tt)
    assert lane.aggressor_start_s(corner_tt, link.aggressor_offset_s) == pytest.approx(lane.AGGRESSOR_START_S,
                                                                                       abs=1e-18)


@pytest.mark.parametrize("offset_s", [0.0, 10e-12, 35.15625e-12, UI_S - 0.1e-12])
def test_lane_source_start_gives_the_model_offset(corner_tt, offset_s):
    from stolvo import lane

    link = LinkModel.from_corner_data(corner_tt)
    start_s = lane.aggressor_start_s(corner_tt, offset_s)
    assert lane.AGGRESSOR_START_S <= start_s < lane.AGGRESSOR_START_S + UI_S
    moved = link.with_aggressor_boundary(lane.aggressor_boundary_s(corner_tt, start_s))
    assert moved.aggressor_offset_s == pytest.approx(offset_s, abs=1e-18)


def test_a_later_offset_starts_the_sources_later(corner_tt):
    from stolvo import lane

    early_s = lane.aggressor_start_s(corner_tt, 10e-12)
    assert lane.aggressor_start_s(corner_tt, 15e-12) - early_s == pytest.approx(5e-12, abs=1e-18)
    assert (lane.aggressor_start_s(corner_tt, 5e-12) - early_s) % UI_S == pytest.approx(UI_S - 5e-12, abs=1e-18)


@pytest.mark.parametrize("boundary_s", [0.29e-9, 0.3e-9, 0.3e-9 + UI_S + 1e-12, None])
def test_a_coupling_run_from_another_start_is_refused(corner_tt, boundary_s):
    from stolvo import lane

    data = dict(corner_tt)
    if boundary_s is None:
        del data["aggressor_boundary_s"]
    else:
        data["aggressor_boundary_s"] = boundary_s
    with pytest.raises((SystemExit, KeyError)):
        lane.aggressor_start_s(data, 10e-12)


def test_a_whole_ui_shift_starts_the_sources_on_time():
    from stolvo import lane

    data = {"aggressor_boundary_s": 0.3e-9 + 19e-12}
    for whole_ui in range(-40, 41):
        data["first_bit_boundary_s"] = data["aggressor_boundary_s"] + whole_ui * UI_S
        assert lane.aggressor_start_s(data, 0.0) == pytest.approx(lane.AGGRESSOR_START_S, abs=1e-18)
        assert lane.aggressor_start_s(data, UI_S - 1e-12) == pytest.approx(lane.AGGRESSOR_START_S + UI_S - 1e-12,
                                                                           abs=1e-18)


@pytest.mark.parametrize("offset_s", [-1e-12, UI_S, float("nan")])
def test_an_offset_outside_one_ui_is_refused(corner_tt, offset_s):
    from stolvo import lane

    with pytest.raises(SystemExit):
        lane.aggressor_start_s(corner_tt, offset_s)


def test_the_lane_moves_its_sources_and_its_model_to_the_worst_phase(corner_tt, monkeypatch, capsys):
    from stolvo import lane

    link = LinkModel.from_corner_data(corner_tt)
    estimate = eye_estimate(link, "a", 40, 24)
    found = model.AggressorPhase(offset_s=30e-12, far_end_offset_s=-12e-12, aggressor_boundary_s=0.0,
                                 estimate=estimate, offsets_s=(0.0, 30e-12), estimates=(estimate, estimate))
    asked = []
    monkeypatch.setattr(model, "worst_aggressor_phase",
                        lambda *args, **options: asked.append((args[1:], options)) or found)
    codes = lane.Codes(trim=40, ref_a=24, ref_b=25, slip=0, first_sample_phase=0, source="test")
    setting = lane.worst_aggressor_setting(corner_tt, link, codes)
    assert asked[0][0] == (40, (24, 25))
    assert setting.start_s == pytest.approx(lane.aggressor_start_s(corner_tt, 30e-12), abs=1e-18)
    assert setting.link.aggressor_offset_s == pytest.approx(30e-12, abs=1e-18)
    assert link.aggressor_offset_s == pytest.approx((corner_tt["aggressor_boundary_s"]
                                                     - corner_tt["first_bit_boundary_s"]) % UI_S, abs=1e-18)
    printed = capsys.readouterr().out
    assert "aggressor_phase_ps = -12.00" in printed
    assert f"model_eye_worst_phase_ui_1e15 = {estimate.width_ui_at_ber:.4f}" in printed


def test_bench_lines_start_both_neighbours_at_the_given_instant(monkeypatch):
    from stolvo import lane

    starts = {}

    def recording_source(name, node, bits, ui_s, vdd_v, edge_s, start_s):
        starts[name] = start_s
        return []

    monkeypatch.setattr(lane, "bits_source", recording_source)
    corner = lane.Corner(name="tt", vdd_v=0.7, temp_c=25.0, res_scale=1.0, cap_scale=1.0, wire_scale=1.0,
                         run_dir=Path("run"), header=Path("header.sp"), netlist=Path("cells.sp"))
    codes = lane.Codes(trim=40, ref_a=24, ref_b=25, slip=0, first_sample_phase=0, source="test")
    logic = lane.LogicRun(program=Path("lane_logic.vvp"), tx_release_s=2e-9, rx_release_s=3e-9)
    lane.bench_lines(corner, codes, dataclasses.replace(lane.Timeline(), stop_s=15e-9), logic, aggressor_start_s=0.3271e-9)
    assert starts == {"agg_a": 0.3271e-9, "agg_b": 0.3271e-9}
    with pytest.raises(TypeError):
        lane.bench_lines(corner, codes, dataclasses.replace(lane.Timeline(), stop_s=15e-9), logic)
