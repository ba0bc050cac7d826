import re
from pathlib import Path

import numpy as np
import pytest

from stolvo import measure, trim, trim_jump
from stolvo.blocks import CharacterisationError, MarkerError, TrimWindowError
from stolvo.trim import CODES, MARKER_PERIOD, PERIOD_S, UI_S, TrimFigureError

VDD_V = 0.7
RAMP_S = 4e-12
SAMPLE_S = 1e-12
SOURCE_DELAY_S = 12e-12
BUFFER_DELAY_S = 25e-12
DIVIDER_DELAY_S = 30e-12
TRIM_NETLIST = Path(__file__).resolve().parents[1] / "circuits" / "delay_trim.sp"
# a walk of five steps on three node pairs; a node of pair p follows ckb when p is even
NODES = (("a1", "b1"), ("a2", "b2"), ("a3", "b3"), ("a1", "b1"), ("a2", "b2"))
NODE_DELAY_S = {"a1": 20e-12, "b1": 21e-12, "a2": 45e-12, "b2": 44e-12, "a3": 70e-12, "b3": 71e-12}


# HELPERS

def source_edges(stop_s):
    """Rising and falling mid-supply crossings of the bench source, marker included."""
    rises, falls = [], []
    period = 0
    while trim.CLOCK_START_S + period * PERIOD_S < stop_s:
        rise_s = trim.CLOCK_START_S + period * PERIOD_S
        if period != MARKER_PERIOD + 1:
            rises.append(rise_s)
            falls.append(rise_s + (PERIOD_S if period == MARKER_PERIOD else UI_S))
        period += 1
    return np.array(rises), np.array(falls)


def square_wave(time_s, rises_s, falls_s):
    """A wave that crosses VDD_V / 2 exactly at every given rise and fall, with linear ramps."""
    points = [(time_s[0], 0.0)]
    for instant_s, high in sorted([(t, 1) for t in rises_s] + [(t, 0) for t in falls_s]):
        before, after = (0.0, VDD_V) if high else (VDD_V, 0.0)
        points += [(instant_s - RAMP_S / 2, before), (instant_s + RAMP_S / 2, after)]
    points.append((time_s[-1], points[-1][1]))
    times, volts = zip(*points)
    return np.interp(time_s, times, volts)


def node_follows_ckb(node):
    return (int(node[1:]) + (node[0] == "b")) % 2 == 0


def sweep_waves(rise_delays_s, fall_delays_s, change_s, stop_s, odd_offset_s=0.0):
    """Waves of a trim whose delays follow the code in force when each edge crosses the nodes
    of NODES, with edges odd after the marker odd_offset_s later.

    change_s[0] starts the walk and change_s[k + 1] switches line k. An edge crosses every node
    NODE_DELAY_S after it enters, whatever the code."""
    source_rise, source_fall = source_edges(stop_s)
    ckb_rise, ckb_fall = source_rise + SOURCE_DELAY_S, source_fall + SOURCE_DELAY_S
    odd = (np.round((source_rise - trim.CLOCK_START_S) / PERIOD_S) - MARKER_PERIOD) % 2 == 1
    change = np.asarray(change_s, dtype=float)

    def code_at(entries_s):
        codes = np.zeros(entries_s.size, dtype=int)
        for step, step_nodes in enumerate(NODES[:change.size - 1]):
            passes_s = entries_s + max(NODE_DELAY_S[node] for node in step_nodes)
            codes += passes_s >= change[step + 1]
        return codes

    ckt_rise = ckb_rise + np.asarray(rise_delays_s)[code_at(ckb_rise)] - BUFFER_DELAY_S + odd * odd_offset_s
    ckt_fall = ckb_fall + np.asarray(fall_delays_s)[code_at(ckb_fall)] - BUFFER_DELAY_S + odd * odd_offset_s
    time_s = np.arange(0.0, stop_s, SAMPLE_S)
    # c4s toggles after every ckp rise and is low before the rises of even ordinals, the first
    # of which is rise MARKER_PERIOD + 1 of the run
    ckp_rise = ckt_rise + BUFFER_DELAY_S
    toggles = ckp_rise + DIVIDER_DELAY_S
    level_after = (np.arange(toggles.size) - MARKER_PERIOD) % 2
    waves = {"time": time_s,
             "v(c4s)": square_wave(time_s, toggles[level_after == 1], toggles[level_after == 0]),
             "v(ckb)": square_wave(time_s, ckb_rise, ckb_fall),
             "v(ckt)": square_wave(time_s, ckt_rise, ckt_fall),
             "v(ckp)": square_wave(time_s, ckt_rise + BUFFER_DELAY_S, ckt_fall + BUFFER_DELAY_S),
             "v(ckn)": square_wave(time_s, ckt_fall + BUFFER_DELAY_S, ckt_rise + BUFFER_DELAY_S)}
    for node, delay_s in NODE_DELAY_S.items():
        rises_s, falls_s = ckb_rise + delay_s, ckb_fall + delay_s
        waves[f"v(xtrim.{node})"] = (square_wave(time_s, rises_s, falls_s) if node_follows_ckb(node)
                                     else square_wave(time_s, falls_s, rises_s))
    return waves


def write_waves(path, waves):
    names = ["time", *trim.PROBES, *trim.chain_probes(NODES)]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                      for row in rows) + "\n")


HELD = {"rise_phase_offset_s": 0.0, "fall_phase_offset_s": 0.0}


def held_code(node_scale=1.0, fall_s=210e-12):
    delays_s = {node: node_scale * delay_s for node, delay_s in NODE_DELAY_S.items()}
    return {"source_rise_s": SOURCE_DELAY_S, "source_fall_s": SOURCE_DELAY_S, "fall_s": fall_s,
            "rise_phase_offset_s": 0.0, "fall_phase_offset_s": 0.0,
            "node_rise_s": delays_s, "node_fall_s": dict(delays_s)}


def short_schedule():
    return trim.sweep_schedule(held_code(), held_code(), NODES)


def line_log(schedule, late_s=0.0):
    return "\n".join(f"trim_on {step} {instant + late_s:.6e}"
                     for step, instant in enumerate(schedule.change_s[1:])) + "\n"


# FIGURES

def test_figures_of_a_known_ramp():
    rise_ps = 100.0 + 1.5 * np.arange(CODES)
    fall_ps = 102.0 + 1.25 * np.arange(CODES)
    assert trim.monotonic(rise_ps, fall_ps) == 1
    assert trim.max_step_ps(rise_ps, fall_ps) == pytest.approx(1.5, abs=1e-9)
    assert trim.range_ps(rise_ps, fall_ps) == pytest.approx(100.0, abs=1e-9)


def test_largest_step_is_found_on_either_edge():
    even = 100.0 + 1.0 * np.arange(CODES)
    rising_worst = even.copy()
    rising_worst[41:] += 2.0
    falling_worst = even.copy()
    falling_worst[12:] += 1.5
    assert trim.max_step_ps(rising_worst, falling_worst) == pytest.approx(3.0, abs=1e-9)
    assert trim.max_step_ps(falling_worst, rising_worst) == pytest.approx(3.0, abs=1e-9)
    assert trim.max_step_ps(even, falling_worst) == pytest.approx(2.5, abs=1e-9)


def test_range_is_the_shorter_edge_in_both_orders():
    long = 100.0 + 1.0 * np.arange(CODES)
    short = 100.0 + 0.5 * np.arange(CODES)
    assert trim.range_ps(long, short) == pytest.approx(40.0, abs=1e-9)
    assert trim.range_ps(short, long) == pytest.approx(40.0, abs=1e-9)


def test_a_trim_that_shortens_the_delay_has_a_negative_range():
    rising = 200.0 - 1.0 * np.arange(CODES)
    assert trim.range_ps(rising, rising) == pytest.approx(-80.0, abs=1e-9)
    assert trim.monotonic(rising, rising) == 0


def test_monotonic_fails_on_one_step_back_or_flat_on_either_edge():
    good = 100.0 + 1.0 * np.arange(CODES)
    back = good.copy()
    back[30:] -= 1.2
    flat = good.copy()
    flat[60:] -= 1.0
    within_resolution = good.copy()
    within_resolution[45:] -= 1.0 - 0.8 * trim.STEP_RESOLUTION_PS
    for bad in (back, flat, within_resolution):
        assert trim.monotonic(bad, good) == 0
        assert trim.monotonic(good, bad) == 0
    just_above = good.copy()
    just_above[45:] -= 1.0 - 1.2 * trim.STEP_RESOLUTION_PS
    assert trim.monotonic(just_above, good) == 1


def test_figures_refuse_missing_or_garbled_delays():
    good = 100.0 + 1.0 * np.arange(CODES)
    garbled = good.copy()
    garbled[7] = np.nan
    with pytest.raises(TrimFigureError):
        trim.monotonic(garbled, good)
    with pytest.raises(TrimFigureError):
        trim.max_step_ps(good, good[:-1])
    with pytest.raises(TrimFigureError):
        trim.range_ps(good[:1], good[:1])
    with pytest.raises(TrimFigureError):
        trim.max_step_ps(np.vstack([good, good]), np.vstack([good, good]))


# STEP NODES

def test_step_nodes_of_the_trim_circuit():
    nodes = trim.step_nodes(TRIM_NETLIST.read_text())
    assert len(nodes) == trim.STEPS
    assert nodes[0] == ("a1", "b1")
    assert nodes[11] == ("a12", "b12")
    assert nodes[12] == ("a1", "b1")
    assert nodes[79] == ("a8", "b8")
    assert trim.chain_probes(nodes[:2]) == ("v(xtrim.a1)", "v(xtrim.a2)", "v(xtrim.b1)", "v(xtrim.b2)")


def test_step_nodes_follow_the_control_port():
    text = TRIM_NETLIST.read_text()
    # chain B tied off, as the planted fault does
    tied = text.replace("Xload_b b t vss delay_trim_load", "Xload_b b vss vss delay_trim_load")
    assert trim.step_nodes(tied)[5] == ("a6",)
    # two steps with their lines crossed swap their nodes
    crossed = text.replace("Xstep0 a1 b1 t0 ", "Xstep0 a1 b1 t1 ").replace("Xstep1 a2 b2 t1 ", "Xstep1 a2 b2 t0 ")
    assert trim.step_nodes(crossed)[:2] == (("a2", "b2"), ("a1", "b1"))


def test_step_nodes_refuse_a_garbled_netlist():
    text = TRIM_NETLIST.read_text()
    for garbled in (text.replace("Xstep41 a6 b6 t41 vss delay_trim_step\n", ""),
                    text.replace("Xstep41 a6 b6 t41 vss", "Xstep41 a6 t41 vss"),
                    text.replace("Xload_a a t vss delay_trim_load", "Xload_a q t vss delay_trim_load"),
                    text.replace(".subckt delay_trim_step", ".subckt nokit_step"),
                    text.replace(".ends delay_trim\n", ""),
                    ""):
        with pytest.raises(trim.TrimNetlistError):
            trim.step_nodes(garbled)


# SCHEDULE

def test_a_line_switches_in_the_middle_of_its_guards():
    # 102 + 8 ps to 161 - 15 ps
    assert trim.line_switch_s([100e-12, 102e-12], [161e-12, 163e-12]) == pytest.approx(128e-12, abs=1e-18)
    assert trim.line_switch_s([102e-12, 100e-12], [163e-12, 161e-12]) == pytest.approx(128e-12, abs=1e-18)
    # 2 ps short of both margins
    with pytest.raises(TrimWindowError):
        trim.line_switch_s([100e-12, 102e-12], [139e-12, 141e-12])


def test_each_code_takes_two_half_periods():
    first, last = held_code(), held_code(node_scale=1.5)
    schedule = trim.sweep_schedule(first, last, NODES)
    assert len(schedule.change_s) == len(NODES) + 1
    # the first rising edge enters ENTRY_AFTER_CHANGE_S after the start of the sweep
    entry_s = trim.source_edge_s(2 * trim.FIRST_SWEEP_PERIOD) + SOURCE_DELAY_S
    assert entry_s - schedule.change_s[0] == pytest.approx(trim.ENTRY_AFTER_CHANGE_S, abs=1e-18)
    # line k switches between the falling edge of code k and the rising edge of code k + 1 at its nodes
    for step, step_nodes in enumerate(NODES):
        scale = 1.0 + 0.5 * np.array([step, step + 1]) / len(NODES)
        fall_s = entry_s + (2 * step + 1) * UI_S + scale[0] * max(NODE_DELAY_S[node] for node in step_nodes)
        rise_s = entry_s + (2 * step + 2) * UI_S + scale[1] * min(NODE_DELAY_S[node] for node in step_nodes)
        assert schedule.change_s[step + 1] == pytest.approx(
            (fall_s + trim.TRIM_GUARD_AFTER_S + rise_s - trim.TRIM_GUARD_BEFORE_S) / 2, abs=1e-18)
    assert np.all(np.diff(schedule.change_s) > 0)
    # the last falling edge leaves ckn before the stop
    assert schedule.stop_s == pytest.approx(entry_s + (2 * len(NODES) + 1) * UI_S + 210e-12 + UI_S, abs=1e-18)


# WINDOW RULE

def walk_edges(count=12):
    """Entries one period apart and a node pair that each edge crosses 100 and 101 ps later."""
    entry_s = 1e-9 + PERIOD_S * np.arange(count)
    return entry_s, {"a1": entry_s + 100e-12, "b1": entry_s + 101e-12, "a2": entry_s + 150e-12}


def test_walk_takes_the_first_edge_clear_of_every_change():
    entry_s, passes_s = walk_edges()
    nodes = (("a1", "b1"), ("a2",))
    # line 0 switches 30 ps after edge 2 has crossed a1 and b1, line 1 after edge 5 has crossed a2
    change_s = [entry_s[1] - 20e-12, passes_s["b1"][2] + 30e-12, passes_s["a2"][5] + 40e-12]
    assert trim.walk_ordinals(entry_s, passes_s, nodes, change_s) == [1, 3, 6]
    # edge 3 crosses a1 14 ps after line 0 switches, short of the guard, and code 1 takes edge 4
    late_s = [change_s[0], passes_s["a1"][3] - 14e-12, change_s[2]]
    assert trim.walk_ordinals(entry_s, passes_s, nodes, late_s) == [1, 4, 6]
    # edge 1 leaves b1 exactly the guard before line 0 switches and still counts
    early_s = [change_s[0], passes_s["b1"][1] + trim.TRIM_GUARD_AFTER_S, change_s[2]]
    assert trim.walk_ordinals(entry_s, passes_s, nodes, early_s) == [1, 2, 6]
    # with a start 8 ps before edge 1 enters, code 0 takes edge 2
    assert trim.walk_ordinals(entry_s, passes_s, nodes, [entry_s[1] - 8e-12] + change_s[1:])[0] == 2


def test_walk_refuses_a_swapped_edge_or_a_missing_window():
    entry_s, passes_s = walk_edges()
    nodes = (("a1", "b1"),)
    # crossings of the other polarity, half a period ahead of these entries
    swapped = {node: values - 0.5 * PERIOD_S - 80e-12 for node, values in passes_s.items()}
    with pytest.raises(TrimWindowError):
        trim.walk_ordinals(entry_s, swapped, nodes, [entry_s[1] - 20e-12, passes_s["b1"][2] + 30e-12])
    # a line that switches 7 ps after the only edge of code 0 crosses its nodes
    with pytest.raises(TrimWindowError):
        trim.walk_ordinals(entry_s, passes_s, nodes, [entry_s[1] - 20e-12, passes_s["b1"][1] + 7e-12])
    # a line that switches after the last edge leaves no edge for the last code
    with pytest.raises(TrimWindowError):
        trim.walk_ordinals(entry_s, passes_s, nodes, [entry_s[1] - 20e-12, passes_s["b1"][-1] + 30e-12])
    with pytest.raises(TrimWindowError):
        trim.walk_ordinals(entry_s, passes_s, nodes, [entry_s[1] - 20e-12])


def test_chain_passages_number_each_node_by_the_ckb_edge():
    schedule, rise_s, fall_s, waves = known_sweep()
    edges = trim.trim_edges(waves, VDD_V)
    rise_passes, fall_passes = trim.chain_passages(waves, VDD_V, NODES)
    assert set(rise_passes) == set(NODE_DELAY_S)
    for node, delay_s in NODE_DELAY_S.items():
        count = min(len(rise_passes[node]), len(edges.ckb_rise))
        assert rise_passes[node][:count] - edges.ckb_rise[:count] == pytest.approx(delay_s, abs=0.02e-12)
        count = min(len(fall_passes[node]), len(edges.ckb_fall))
        assert fall_passes[node][:count] - edges.ckb_fall[:count] == pytest.approx(delay_s, abs=0.02e-12)
    waves["v(xtrim.a2)"] = np.full(waves["time"].size, VDD_V)
    with pytest.raises(measure.MeasurementError):
        trim.chain_passages(waves, VDD_V, NODES)


# DELAYS FROM WAVEFORMS

def known_sweep(codes=6):
    schedule = short_schedule()
    rise_s = 180e-12 + 1.5e-12 * np.arange(codes)
    fall_s = 186e-12 + 1.0e-12 * np.arange(codes)
    return schedule, rise_s, fall_s, sweep_waves(rise_s, fall_s, schedule.change_s, schedule.stop_s + 10e-12)


def no_offset(codes=6):
    return np.zeros(codes)


def test_code_delays_read_each_edge_at_its_own_code():
    schedule, rise_s, fall_s, waves = known_sweep()
    measured_rise, measured_fall = trim.code_delays(waves, VDD_V, schedule.change_s, NODES, no_offset(),
                                                    no_offset())
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)


def test_code_delays_take_two_half_periods_a_code():
    schedule, _, _, waves = known_sweep()
    edges = trim.trim_edges(waves, VDD_V)
    passages = trim.chain_passages(waves, VDD_V, NODES)
    _, _, rise_ordinals, fall_ordinals = trim.code_edges(edges, passages, NODES, schedule.change_s)
    first = trim.FIRST_SWEEP_PERIOD - (MARKER_PERIOD + 2)
    assert list(rise_ordinals) == list(first + np.arange(6))
    assert list(fall_ordinals) == list(first + np.arange(6))


def test_delays_are_referred_to_divider_state_zero():
    delays_s = np.array([100e-12, 101.2e-12, 102e-12, 103.3e-12])
    offsets_s = np.array([0.2e-12, 0.3e-12, -0.4e-12, 0.5e-12])
    referred = trim.phase_referred_delays(delays_s, np.array([0, 1, 1, 0]), offsets_s)
    assert referred == pytest.approx([100e-12, 100.9e-12, 102.4e-12, 103.3e-12], abs=1e-18)
    with pytest.raises(TrimFigureError):
        trim.phase_referred_delays(delays_s, np.array([0, 1, 1]), offsets_s)


def test_code_delays_use_the_divider_state_of_the_edge_taken():
    schedule, rise_s, fall_s, _ = known_sweep()
    waves = sweep_waves(rise_s, fall_s, schedule.change_s, schedule.stop_s + 10e-12, odd_offset_s=0.25e-12)
    edges = trim.trim_edges(waves, VDD_V)
    passages = trim.chain_passages(waves, VDD_V, NODES)
    _, _, rise_ordinals, fall_ordinals = trim.code_edges(edges, passages, NODES, schedule.change_s)
    # one period a code takes edges in both divider states in turn
    assert set(rise_ordinals % 2) == {0, 1} and set(fall_ordinals % 2) == {0, 1}
    assert list(trim.divider_phases(waves, VDD_V, edges.ckp_rise, rise_ordinals)) == list(rise_ordinals % 2)
    offset_s = np.full(6, 0.25e-12)
    measured_rise, measured_fall = trim.code_delays(waves, VDD_V, schedule.change_s, NODES, offset_s, offset_s)
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)
    # an offset of the wrong sign shows
    measured_rise, _ = trim.code_delays(waves, VDD_V, schedule.change_s, NODES, -offset_s, offset_s)
    assert measured_rise == pytest.approx(rise_s + 0.5e-12 * (rise_ordinals % 2), abs=0.02e-12)


def test_divider_state_refuses_a_divider_switching_at_the_edge():
    schedule, rise_s, fall_s, waves = known_sweep()
    edges = trim.trim_edges(waves, VDD_V)
    waves["v(c4s)"] = np.full(waves["time"].size, VDD_V / 2)
    with pytest.raises(CharacterisationError):
        trim.divider_phases(waves, VDD_V, edges.ckp_rise, [0, 1])


def test_code_delays_refuse_a_line_that_switches_under_an_edge():
    schedule, rise_s, fall_s, waves = known_sweep()
    # line 2 switches as the falling edge of code 2 crosses a3
    change_s = list(schedule.change_s)
    change_s[3] = trim.source_edge_s(2 * trim.FIRST_SWEEP_PERIOD + 5) + SOURCE_DELAY_S + NODE_DELAY_S["a3"]
    with pytest.raises(TrimWindowError):
        trim.code_delays(waves, VDD_V, change_s, NODES, no_offset(), no_offset())


def test_code_delays_refuse_a_lost_clock_pulse():
    schedule, _, _, waves = known_sweep()
    lost_s = schedule.change_s[2] + 100e-12
    waves["v(ckp)"] = np.where(np.abs(waves["time"] - lost_s) < 70e-12, 0.0, waves["v(ckp)"])
    with pytest.raises(MarkerError):
        trim.code_delays(waves, VDD_V, schedule.change_s, NODES, no_offset(), no_offset())


def test_held_delays_of_a_held_code():
    stop_s = trim.HELD_STOP_S + PERIOD_S
    waves = sweep_waves([230e-12], [237e-12], np.array([0.0]), stop_s)
    held = trim.held_delays(waves, VDD_V, NODES)
    assert held["source_rise_s"] == pytest.approx(SOURCE_DELAY_S, abs=0.02e-12)
    assert held["source_fall_s"] == pytest.approx(SOURCE_DELAY_S, abs=0.02e-12)
    assert held["rise_s"] == pytest.approx(230e-12, abs=0.02e-12)
    assert held["rise_phase_offset_s"] == pytest.approx(0.0, abs=0.02e-12)
    for node, delay_s in NODE_DELAY_S.items():
        assert held["node_rise_s"][node] == pytest.approx(delay_s, abs=0.02e-12)
        assert held["node_fall_s"][node] == pytest.approx(delay_s, abs=0.02e-12)
    waves = sweep_waves([230e-12], [237e-12], np.array([0.0]), stop_s, odd_offset_s=-0.3e-12)
    held = trim.held_delays(waves, VDD_V, NODES)
    assert held["rise_s"] == pytest.approx(230e-12, abs=0.02e-12)
    assert held["rise_phase_offset_s"] == pytest.approx(-0.3e-12, abs=0.02e-12)
    assert held["fall_phase_offset_s"] == pytest.approx(-0.3e-12, abs=0.02e-12)
    waves["v(c4s)"] = np.zeros(waves["time"].size)
    with pytest.raises(CharacterisationError):
        trim.held_delays(waves, VDD_V, NODES)
    assert held["fall_s"] == pytest.approx(237e-12, abs=0.02e-12)
    assert held["trim_rise_s"] == pytest.approx(230e-12 - BUFFER_DELAY_S, abs=0.02e-12)


# SWEEP RUN FILES

def test_sweep_result_from_its_files(tmp_path):
    schedule, rise_s, fall_s, waves = known_sweep()
    write_waves(tmp_path / "waves.txt", waves)
    measured_rise, measured_fall = trim.sweep_result(tmp_path / "waves.txt", line_log(schedule),
                                                     schedule, VDD_V, NODES, HELD, HELD)
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)


def test_sweep_result_refuses_a_missing_or_late_line(tmp_path):
    schedule, _, _, waves = known_sweep()
    write_waves(tmp_path / "waves.txt", waves)
    missing = "\n".join(line_log(schedule).splitlines()[1:])
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", missing, schedule, VDD_V, NODES, HELD, HELD)
    garbled = line_log(schedule).replace("trim_on 2 ", "trim_on 2 1.0e-9x")
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", garbled, schedule, VDD_V, NODES, HELD, HELD)
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", line_log(schedule, late_s=8e-12), schedule, VDD_V, NODES,
                          HELD, HELD)


def test_sweep_result_refuses_a_short_or_garbled_waves_file(tmp_path):
    schedule, _, _, waves = known_sweep()
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    write_waves(tmp_path / "short.txt", short)
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "short.txt", line_log(schedule), schedule, VDD_V, NODES, HELD, HELD)
    write_waves(tmp_path / "waves.txt", waves)
    for old, new in (("v(ckn)", "v(ckx)"), ("v(xtrim.a2)", "v(xtrim.a9)")):
        (tmp_path / "renamed.txt").write_text((tmp_path / "waves.txt").read_text().replace(old, new))
        with pytest.raises(measure.WaveformFileError):
            trim.sweep_result(tmp_path / "renamed.txt", line_log(schedule), schedule, VDD_V, NODES, HELD, HELD)
    with pytest.raises(measure.WaveformFileError):
        trim.sweep_result(tmp_path / "absent.txt", line_log(schedule), schedule, VDD_V, NODES, HELD, HELD)


# CODE JUMPS

def divider_rises(start_s, stop_s, lost_at_s=None, shift_at_s=None, shift_s=0.0, extra=0):
    """c1 rises every eight periods, one period later after a lost edge (or earlier after a
    gained one), and shift_s later after a change of the trim delay."""
    rises = start_s + trim_jump.DIVIDER_PERIODS * PERIOD_S * np.arange(40)
    if lost_at_s is not None:
        rises = np.where(rises > lost_at_s, rises + extra * PERIOD_S, rises)
    if shift_at_s is not None:
        rises = np.where(rises > shift_at_s, rises + shift_s, rises)
    return rises[rises < stop_s]


def test_divider_slip_reads_a_lost_and_a_gained_edge():
    write_s = 3.03e-9
    for extra in (1, -1, 2, -3):
        rises = divider_rises(1.7e-9, 8e-9, lost_at_s=write_s, extra=extra)
        assert trim_jump.divider_slip(rises, write_s, 8e-9) == extra


def test_divider_slip_takes_a_delay_change_for_no_slip():
    write_s = 3.03e-9
    for shift_s in (-50e-12, 50e-12):
        rises = divider_rises(1.2e-9, 8e-9, shift_at_s=write_s, shift_s=shift_s)
        assert trim_jump.divider_slip(rises, write_s, 8e-9) == 0
    # a lost edge with the delay 50 ps shorter is still a lost edge
    rises = divider_rises(1.2e-9, 8e-9, lost_at_s=write_s, extra=1, shift_at_s=write_s, shift_s=-50e-12)
    assert trim_jump.divider_slip(rises, write_s, 8e-9) == 1


def test_divider_slip_needs_the_divider_on_both_sides():
    rises = divider_rises(1.2e-9, 2.9e-9)
    with pytest.raises(trim_jump.SlipError):
        trim_jump.divider_slip(rises, 3.03e-9, 8e-9)
    with pytest.raises(trim_jump.SlipError):
        trim_jump.divider_slip(np.array([]), 3.03e-9, 8e-9)
    irregular = np.append(divider_rises(1.2e-9, 5e-9), [5.3e-9, 6.1e-9])
    with pytest.raises(trim_jump.SlipError):
        trim_jump.divider_slip(irregular, 3.03e-9, 8e-9)


def test_jump_lines_follow_the_writes():
    assert trim_jump.code_sequence() == [16, 0, 31, 12]
    writes_s = trim_jump.write_times_s(3)
    assert writes_s[1] - writes_s[0] == pytest.approx(trim_jump.WRITE_SPACING_PERIODS * PERIOD_S)
    assert (writes_s[0] - trim.CLOCK_START_S) / PERIOD_S == pytest.approx(trim_jump.FIRST_WRITE_PERIOD + 3 / 8)
    # line 5 is on at 16, off at 0, on at 31 and stays on at 12
    source = trim_jump.line_source(5, [16, 0, 31, 12], writes_s, VDD_V)[0]
    assert source.count("tanh") == 2 and "v = 0.7000*(1-0.5*" in source and "+0.5*" in source
    # line 20 is on only between the writes of 31 and 12
    source = trim_jump.line_source(20, [16, 0, 31, 12], writes_s, VDD_V)[0]
    assert "v = 0.7000*(0+0.5*" in source and source.count("tanh") == 2
    # line 40 never switches
    assert "tanh" not in trim_jump.line_source(40, [16, 0, 31, 12], writes_s, VDD_V)[0]


def test_trim_deck_takes_its_input_from_the_far_tap_of_the_spine():
    body = trim.deck_body(0.7, [trim.held_line(step, False, 0.7) for step in range(trim.STEPS)],
                          trim.clock_rx_output_stages(CLOCK_RX_TEXT))
    assert "Ncopy_stage3_p ckr ckr_b vdd_bench vdd_bench pmos_slvt l=20n nfin=8" in body
    spine = [line.split() for line in body if line.startswith("xspine")]
    assert len(spine) == 1
    assert spine[0][1] == "ckr" and spine[0][-4:] == ["ckb", "vdd_clk_rx", "vss", "clock_spine"]
    trim_line = next(line.split() for line in body if line.startswith("xtrim"))
    assert trim_line[1] == "ckb"
    assert any(line.split()[:2] == ["vvdd_clk_rx", "vdd_clk_rx"] for line in body)
    assert len([line for line in body if line.startswith("Nload")]) == 64
    assert trim.PROBES[0] == "v(ckb)"


CLOCK_RX_TEXT = """.subckt clock_rx in out vdd vss
Nstage1_p stage_1 amp vdd vdd pmos_slvt l=20n nfin=5 $ first
Nstage2_p stage_2 stage_1 vdd vdd pmos_slvt l=20n nfin=6 $ second
Nstage2_n stage_2 stage_1 vss vss nmos_slvt l=20n nfin=7
Nstage3_p out stage_2 vdd vdd pmos_slvt l=20n nfin=8 $ output
Nstage3_n out stage_2 vss vss nmos_slvt l=20n nfin=9
Cw_out out vss 1f
.ends clock_rx
"""


def test_the_trim_deck_copies_the_last_two_stages_of_clock_rx():
    lines = trim.clock_rx_output_stages(CLOCK_RX_TEXT)
    assert lines == ["Ncopy_stage2_p ckr_b clock_src vdd_bench vdd_bench pmos_slvt l=20n nfin=6",
                     "Ncopy_stage2_n ckr_b clock_src vss vss nmos_slvt l=20n nfin=7",
                     "Ncopy_stage3_p ckr ckr_b vdd_bench vdd_bench pmos_slvt l=20n nfin=8",
                     "Ncopy_stage3_n ckr ckr_b vss vss nmos_slvt l=20n nfin=9"]


def test_the_copy_of_clock_rx_reads_the_project_netlist():
    text = (TRIM_NETLIST.parent / "clock_rx.sp").read_text()
    fins = [re.search(r"nfin=(\d+)", line).group(1) for line in trim.clock_rx_output_stages(text)]
    assert fins == [re.search(r"nfin=(\d+)", line).group(1) for line in text.splitlines()
                    if re.match(r"Nstage[23]_", line)]


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit clock_rx"),
    (CLOCK_RX_TEXT.replace("Nstage3_n out stage_2 vss vss nmos_slvt l=20n nfin=9\n", ""), "3 of the 4 devices"),
    (CLOCK_RX_TEXT.replace("Nstage3_n out stage_2 vss vss", "Nstage3_n out stage_x vss vss"), "unread clock_rx stage"),
])
def test_a_clock_rx_without_its_output_stages_fails(text, message):
    with pytest.raises(trim.TrimNetlistError, match=message):
        trim.clock_rx_output_stages(text)
