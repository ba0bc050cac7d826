import numpy as np
import pytest

from stolvo import blocks, measure, sources
from stolvo.blocks import (FALLING_MARKER, PERIOD_S, RISING_MARKER, UI_S, BitIndexError,
                           CharacterisationError, ClockEdges, MarkerError, TrimWindowError)

STEP_S = 0.1e-12


# HELPERS

def clock_crossings(count, period_s, start_s, marker):
    """Rising and falling crossings of a clock with the charge-neutral marker at period `marker`."""
    rises, falls = [], []
    for period in range(count):
        rise_s = start_s + period * period_s
        if period == marker + 1:
            continue
        rises.append(rise_s)
        falls.append(rise_s + (period_s if period == marker else period_s / 2))
    return np.array(rises), np.array(falls)


def exponential_rise(low_v, high_v, start_s, tau_s, stop_s):
    time_s = np.arange(0.0, stop_s, STEP_S)
    voltage_v = np.where(time_s < start_s, low_v,
                         high_v - (high_v - low_v) * np.exp(-(time_s - start_s) / tau_s))
    return time_s, voltage_v


# WAVEFORM LEVELS

def test_resample_gives_the_ramp_on_its_grid():
    time_s = np.array([0.0, 1e-9])
    voltage_v = np.array([0.0, 1.0])
    values = blocks.resample(time_s, voltage_v, 0.25e-9, 0.5e-9, step_s=0.25e-9)
    assert values == pytest.approx([0.25, 0.5, 0.75])


def test_resample_refuses_a_window_past_the_run():
    with pytest.raises(measure.OutsideWaveformError):
        blocks.resample(np.array([0.0, 1e-9]), np.array([0.0, 1.0]), 0.8e-9, 0.5e-9)


def test_mean_level_averages_the_slicer_ripple_away():
    time_s = np.arange(0.0, 2e-9, STEP_S)
    voltage_v = 0.3 + 0.01 * np.sin(2 * np.pi * time_s / PERIOD_S)
    assert blocks.mean_level(time_s, voltage_v, 1.5e-9, PERIOD_S) == pytest.approx(0.3, abs=1e-5)


def test_level_one_ui_after_the_mid_swing_crossing():
    tau_s = 30e-12
    time_s, voltage_v = exponential_rise(0.05, 0.45, 1e-9, tau_s, 2e-9)
    # mid-swing at tau ln 2, so one UI later the rise has 0.5 exp(-UI / tau) of the swing left
    expected = 0.45 - 0.4 * 0.5 * np.exp(-UI_S / tau_s)
    level = blocks.level_after_rise(time_s, voltage_v, 0.05, 0.45, 0.5e-9, UI_S)
    assert level == pytest.approx(expected, abs=1e-4)
    # two UI later is higher, so a factor of two in the delay shows
    assert blocks.level_after_rise(time_s, voltage_v, 0.05, 0.45, 0.5e-9, 2 * UI_S) > expected + 0.01


def test_level_after_rise_refuses_swapped_levels():
    time_s, voltage_v = exponential_rise(0.05, 0.45, 1e-9, 30e-12, 2e-9)
    with pytest.raises(CharacterisationError):
        blocks.level_after_rise(time_s, voltage_v, 0.45, 0.05, 0.5e-9, UI_S)


def test_level_after_rise_needs_a_rise():
    time_s = np.arange(0.0, 1e-9, STEP_S)
    with pytest.raises(measure.NoCrossingError):
        blocks.level_after_rise(time_s, np.full(time_s.size, 0.05), 0.05, 0.45, 0.0, UI_S)


# BIT INDEX

def quarter_phases(start_s=0.5e-9, count=12):
    return {phase: start_s + phase / 90 * UI_S + 4 * UI_S * np.arange(count) for phase in (0, 90, 180, 270)}


PIN_DELAY_S = 14e-12


def test_opening_edge_is_the_port_edge_of_the_bit_window():
    port = quarter_phases()
    inner = quarter_phases(0.5e-9 + PIN_DELAY_S)
    opening_s = port[90][5]
    assert blocks.opening_edge(opening_s + PIN_DELAY_S + 20e-12, inner, port, 25) == pytest.approx(opening_s)
    assert blocks.opening_edge(port[180][7] + PIN_DELAY_S + 30e-12, inner, port, 74) == \
        pytest.approx(port[180][7])


def test_opening_edge_holds_with_a_pin_delay_longer_than_the_mux():
    port = quarter_phases()
    inner = quarter_phases(0.5e-9 + 50e-12)
    change_s = port[90][5] + 50e-12 + 20e-12
    assert blocks.opening_edge(change_s, inner, port, 25) == pytest.approx(port[90][5])


def test_opening_edge_catches_a_bit_off_by_one():
    port = quarter_phases()
    inner = quarter_phases(0.5e-9 + PIN_DELAY_S)
    change_s = port[90][5] + PIN_DELAY_S + 20e-12
    with pytest.raises(BitIndexError):
        blocks.opening_edge(change_s, inner, port, 24)
    with pytest.raises(BitIndexError):
        blocks.opening_edge(change_s, inner, port, 26)


def test_opening_edge_refuses_a_late_change():
    port = quarter_phases()
    inner = quarter_phases(0.5e-9 + PIN_DELAY_S)
    inner[180] = np.array([10e-9])
    with pytest.raises(BitIndexError):
        blocks.opening_edge(port[90][5] + PIN_DELAY_S + 70e-12, inner, port, 25)


def test_opening_edge_needs_all_four_phases():
    port = quarter_phases()
    inner = quarter_phases(0.5e-9 + PIN_DELAY_S)
    del inner[270]
    with pytest.raises(measure.InvalidInputError):
        blocks.opening_edge(1e-9, inner, port, 25)


def test_bytes_put_each_serial_bit_in_its_byte_and_position():
    values = blocks.bytes_of(blocks.serial_bits(120))
    # bits 29 to 77 are ones: byte 3 holds bits 24 to 31 with bits 24 to 28 zero
    assert values[3] == 0xE0
    assert values[4] == 0xFF and values[8] == 0xFF
    assert values[9] == 0x3F
    assert values[2] == 0x00 and values[10] == 0x00


# CLOCK MARKER AND TRUE DELAYS

def test_marker_clock_source_holds_the_marker_for_a_period_each_way():
    time_s = np.arange(0, 3e-9, 0.1e-12)
    volts = sources.steps_value(time_s, 0.0, *blocks.marker_clock_steps(0.7, 3e-9), blocks.CLOCK_EDGE_S)
    rises = measure.crossing_times(time_s, volts, 0.35, "rise")
    falls = measure.crossing_times(time_s, volts, 0.35, "fall")
    marker_s = blocks.CLOCK_START_S + blocks.MARKER_PERIOD * PERIOD_S + blocks.CLOCK_EDGE_S / 2
    index = int(np.argmin(np.abs(rises - marker_s)))
    assert rises[index] == pytest.approx(marker_s, abs=0.01e-12)
    assert rises[index + 1] - rises[index] == pytest.approx(2 * PERIOD_S, abs=0.01e-12)
    assert falls[falls > rises[index]][0] - rises[index] == pytest.approx(PERIOD_S, abs=0.01e-12)
    assert rises[index] - rises[index - 1] == pytest.approx(PERIOD_S, abs=0.01e-12)


def test_marker_clock_lines_drive_the_port_through_kit_inverters():
    lines = blocks.marker_clock_lines("ck8", "ck8", 0.7, 3e-9)
    assert lines[0].startswith("bck8 ck8_src 0 v=")
    assert lines[-2].split()[3:] == ["ck8_src", "ck8_b", "INVx2_ASAP7_75t_R"]
    assert lines[-1].split()[3:] == ["ck8_b", "ck8", "INVx4_ASAP7_75t_R"]


def test_clock_path_puts_this_trim_at_the_far_tap_of_the_spine():
    lines = blocks.clock_path_lines(0.7, [f"trim{step}" for step in range(80)], loads=False)
    spine = [line.split() for line in lines if line.startswith("xspine")]
    assert len(spine) == 1
    assert spine[0][1] == "ckr" and spine[0][-4:] == ["ckb", "vdd_clk_rx", "vss", "clock_spine"]
    assert spine[0][2:-4] == [f"spine{tap}" for tap in range(16)]
    trim = next(line.split() for line in lines if line.startswith("xtrim"))
    assert trim[1] == "ckb" and trim[-1] == "delay_trim"
    clock_rx = next(line.split() for line in lines if line.startswith("xclkrx"))
    assert clock_rx[1:3] == ["rxclk_pad", "ckr"]


def test_other_trim_inputs_load_every_near_tap_as_in_the_rx_top():
    lines = blocks.clock_path_lines(0.7, [f"trim{step}" for step in range(80)], loads=False)
    loads = [line for line in lines if line.startswith("Nload")]
    top = (blocks.ROOT / "circuits/tops/stolvo_rx.sp").read_text()
    in_top = [line.split(" $")[0] for line in top.splitlines() if line.startswith("Nload")]
    assert loads == in_top
    assert len(loads) == 64
    for tap in range(16):
        gates = [line.split()[2] for line in loads if line.startswith(f"Nload{tap}_inv")]
        assert gates == [f"spine{tap}"] * 2


def test_other_trim_input_junctions_follow_the_fins():
    pass_n, _, inverter_p, _ = blocks.other_trim_input_lines("spine3", 3, "vdd_rx")
    assert "nfin=12 asej=8.748e-15" in pass_n
    assert "nfin=18 asej=1.312e-14" in inverter_p and "psej=9.72e-07" in inverter_p


def held_line_levels(code):
    """Level of every trim line, from the source of the inverter that drives its node."""
    nodes, lines = blocks.held_code_lines(code, 0.7)
    source_v = {line.split()[1].removesuffix("_src"): float(line.split()[3])
                for line in lines if line.startswith("vtrim")}
    return nodes, [0.7 - source_v[node] for node in nodes]


def test_held_code_drives_a_thermometer_code_in_groups_of_eight():
    nodes, levels_v = held_line_levels(37)
    assert levels_v == [0.7] * 37 + [0.0] * 43
    assert nodes[32:40] == ["trim32"] * 5 + ["trim37"] * 3
    assert len(set(nodes)) == 11
    for code in (0, 80):
        nodes, levels_v = held_line_levels(code)
        assert levels_v == [0.7 if code else 0.0] * 80
        assert len(set(nodes)) == 10


def test_held_code_never_joins_lines_at_different_levels():
    for code in range(81):
        nodes, levels_v = held_line_levels(code)
        for node in set(nodes):
            assert len({level for name, level in zip(nodes, levels_v) if name == node}) == 1


def test_true_delay_counts_whole_periods():
    delay_s = 3.3 * PERIOD_S
    source_rise, _ = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    image_rise = source_rise + delay_s
    # start-up garbage before the marker reaches the image
    image_rise = np.concatenate([[0.1e-9, 0.13e-9], image_rise[3:]])
    source = blocks.ordinal_edges(source_rise, PERIOD_S, RISING_MARKER)
    image = blocks.ordinal_edges(image_rise, PERIOD_S, RISING_MARKER)
    assert blocks.true_delay(source, image, 4) == pytest.approx(delay_s)


def test_falling_edges_anchor_on_their_own_marker():
    delay_s = 2.6 * PERIOD_S
    _, source_fall = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    source = blocks.ordinal_edges(source_fall, PERIOD_S, FALLING_MARKER)
    image = blocks.ordinal_edges(source_fall + delay_s, PERIOD_S, FALLING_MARKER)
    assert blocks.true_delay(source, image, 2) == pytest.approx(delay_s)


def test_marker_pattern_of_the_other_edge_is_refused():
    rises, falls = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    with pytest.raises(MarkerError):
        blocks.marker_anchor(rises, PERIOD_S, FALLING_MARKER)
    with pytest.raises(MarkerError):
        blocks.marker_anchor(falls, PERIOD_S, RISING_MARKER)


def test_marker_with_the_wrong_period_is_refused():
    rises, _ = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    with pytest.raises(MarkerError):
        blocks.marker_anchor(rises, 2 * PERIOD_S, RISING_MARKER)


def test_lost_edge_after_the_marker_is_refused():
    rises, _ = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    with pytest.raises(MarkerError):
        blocks.marker_anchor(np.delete(rises, 20), PERIOD_S, RISING_MARKER)


def test_start_up_before_the_search_is_left_out():
    rises, _ = clock_crossings(40, PERIOD_S, 0.5e-9, marker=blocks.MARKER_PERIOD)
    delay_s = 2.2 * PERIOD_S
    # a lost pulse during start-up looks like a marker, but comes before the search
    image = np.delete(rises + delay_s, 2)
    source = blocks.ordinal_edges(rises, PERIOD_S, RISING_MARKER)
    assert blocks.true_delay(source, blocks.ordinal_edges(image, PERIOD_S, RISING_MARKER), 3) == \
        pytest.approx(delay_s)
    with pytest.raises(MarkerError):
        blocks.ordinal_edges(image, PERIOD_S, RISING_MARKER, after_s=0.0)


def test_clock_without_marker_is_refused():
    rises = 0.5e-9 + PERIOD_S * np.arange(30)
    with pytest.raises(MarkerError):
        blocks.marker_anchor(rises, PERIOD_S, RISING_MARKER)


def test_garbled_crossings_are_refused():
    with pytest.raises(MarkerError):
        blocks.marker_anchor([1e-9, 0.9e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9], PERIOD_S, RISING_MARKER)
    with pytest.raises(MarkerError):
        blocks.marker_anchor([1e-9, 2e-9], PERIOD_S, RISING_MARKER)


def test_edge_arriving_before_it_leaves_is_refused():
    with pytest.raises(MarkerError):
        blocks.true_delay(np.array([1e-9]), np.array([0.9e-9]), 0)
    with pytest.raises(MarkerError):
        blocks.true_delay(np.array([1e-9]), np.array([1.2e-9]), 1)


# TRIM WINDOWS

def test_clean_ordinal_takes_the_first_edge_inside_the_window():
    entry_s = np.array([1.0, 1.5, 2.0, 2.5]) * 1e-9
    exit_s = entry_s + 0.3e-9
    assert blocks.clean_ordinal(entry_s, exit_s, 1.4e-9, 2.4e-9) == 1
    assert blocks.clean_ordinal(entry_s, exit_s, 1.6e-9, 2.4e-9) == 2


def test_clean_ordinal_refuses_a_window_too_short_for_the_delay():
    entry_s = np.array([1.0, 1.5, 2.0]) * 1e-9
    with pytest.raises(TrimWindowError):
        blocks.clean_ordinal(entry_s, entry_s + 0.6e-9, 1.4e-9, 2.0e-9)


def sweep_edges(ckp_delays_s, ckn_delays_s, change_s, count=400):
    """Edges of a clock path whose delays follow the code in force when each edge enters."""
    port_rise = 3e-9 + PERIOD_S * np.arange(count)
    port_fall = port_rise + PERIOD_S / 2
    front_s, buffer_s = 90e-12, 25e-12

    def code_at(times_s):
        return np.clip(np.searchsorted(change_s, times_s, side="right") - 1, 0, len(change_s) - 1)

    ckb_rise, ckb_fall = port_rise + front_s, port_fall + front_s
    trim_rise = np.asarray(ckp_delays_s)[code_at(ckb_rise)] - front_s - buffer_s
    trim_fall = np.asarray(ckn_delays_s)[code_at(ckb_fall)] - front_s - buffer_s
    return ClockEdges(port_rise=port_rise, port_fall=port_fall, ckb_rise=ckb_rise, ckb_fall=ckb_fall,
                      ckt_rise=ckb_rise + trim_rise, ckt_fall=ckb_fall + trim_fall,
                      ckp_rise=ckb_rise + trim_rise + buffer_s, ckn_rise=ckb_fall + trim_fall + buffer_s)


def test_sweep_delays_read_every_code_from_its_own_window():
    codes = 6
    ckp_s = 400e-12 + 1.5e-12 * np.arange(codes)
    ckn_s = 402e-12 + 1.4e-12 * np.arange(codes)
    window_s = 4 * PERIOD_S
    change_s = 3.2e-9 + window_s * np.arange(codes)
    edges = sweep_edges(ckp_s, ckn_s, change_s)
    measured_ckp, measured_ckn = blocks.sweep_delays(edges, change_s)
    assert measured_ckp == pytest.approx(ckp_s, abs=1e-15)
    assert measured_ckn == pytest.approx(ckn_s, abs=1e-15)


def test_sweep_delays_refuse_windows_shorter_than_the_trim():
    codes = 4
    ckp_s = 400e-12 + 1.5e-12 * np.arange(codes)
    change_s = 3.2e-9 + 2 * UI_S * np.arange(codes)
    edges = sweep_edges(ckp_s, ckp_s, change_s)
    with pytest.raises(TrimWindowError):
        blocks.sweep_delays(edges, change_s)


def test_ckb_high_time_is_the_longest_rise_to_fall():
    rises = 1e-9 + PERIOD_S * np.arange(6)
    highs = np.array([60e-12, 60e-12, 65e-12, 60e-12, 61e-12, 60e-12])
    assert blocks.ckb_high_max_s(rises, rises + highs) == pytest.approx(65e-12, abs=1e-16)
    assert blocks.ckb_high_max_s(rises, rises + highs[::-1]) == pytest.approx(65e-12, abs=1e-16)
    # A fall ahead of the first rise belongs to no high time.
    falls = np.concatenate([[rises[0] - 70e-12], rises + highs])
    assert blocks.ckb_high_max_s(rises, falls) == pytest.approx(65e-12, abs=1e-16)


def test_ckb_high_time_needs_a_fall_after_a_rise():
    rises = 1e-9 + PERIOD_S * np.arange(3)
    with pytest.raises(CharacterisationError):
        blocks.ckb_high_max_s(rises, rises[:1] - np.array([30e-12, 20e-12, 10e-12]))


def schedule_front(trim_delay_s, high_s):
    return blocks.Front(ck8_rise0_s=0.0, kit_delay_s=0.0, pad_delay_s=0.0, ckb_rise_s=3e-9 + 90e-12,
                        trim_delay_max_s=trim_delay_s, ckb_high_max_s=high_s)


@pytest.mark.parametrize("trim_delay_s", [100e-12, 175e-12, 260e-12])
def test_trim_schedule_holds_each_code_whole_periods(trim_delay_s):
    schedule = blocks.trim_schedule(schedule_front(trim_delay_s, UI_S), range(0, 81, 8))
    periods = schedule.window_s / PERIOD_S
    assert periods == pytest.approx(round(periods), abs=1e-9) and round(periods) >= 2
    assert schedule.window_s >= blocks.TRIM_LEAD_S + UI_S + trim_delay_s + blocks.TRIM_GUARD_AFTER_S


def test_trim_schedule_reads_every_code_when_ckb_is_short_high():
    """The case of the slow corner with a slower clock driver: ckb high 2.8 ps short of one UI,
    a trim delay of 175 ps and every trim line 1.3 ps late. Windows of five half periods put
    every other window on a falling edge 16.2 ps after its code, inside the 15 ps guard plus
    the lateness, and lost it."""
    trim_s, high_s = 175e-12, UI_S - 2.8e-12
    front = schedule_front(trim_s, high_s)
    schedule = blocks.trim_schedule(front, range(0, 81, 8))
    count = 200
    ckb_rise = front.ckb_rise_s + PERIOD_S * (np.arange(count) - 20)
    ckb_fall = ckb_rise + high_s
    change_s = np.array([schedule.change_s(position) for position in range(len(schedule.codes))])
    change_s[1:] += 1.3e-12
    edges = ClockEdges(port_rise=ckb_rise - 90e-12, port_fall=ckb_fall - 90e-12, ckb_rise=ckb_rise,
                       ckb_fall=ckb_fall, ckt_rise=ckb_rise + trim_s, ckt_fall=ckb_fall + trim_s,
                       ckp_rise=ckb_rise + trim_s + 25e-12, ckn_rise=ckb_fall + trim_s + 25e-12)
    ckp_s, ckn_s = blocks.sweep_delays(edges, change_s)
    assert ckp_s == pytest.approx(np.full(len(schedule.codes), trim_s + 115e-12), abs=1e-15)
    assert ckn_s == pytest.approx(np.full(len(schedule.codes), trim_s + 115e-12), abs=1e-15)


def test_slicer_spacing_is_ckn_less_ckp_in_both_orders():
    data = {"trim": {"ckp_delay_s": [300e-12, 301e-12], "ckn_delay_s": [301.5e-12, 300e-12]}}
    spacing = blocks.slicer_spacing_s(data)
    assert spacing == pytest.approx([1.5e-12, -1e-12])


def test_port_duty_error_is_fall_less_rise_less_one_ui():
    rises = 1e-9 + PERIOD_S * np.arange(10)
    edges = ClockEdges(port_rise=rises, port_fall=rises + UI_S + 0.8e-12, ckb_rise=rises, ckb_fall=rises,
                       ckt_rise=rises, ckt_fall=rises, ckp_rise=rises, ckn_rise=rises)
    assert blocks.port_duty_error_s(edges) == pytest.approx(0.8e-12)


# COUPLED RESPONSES

def test_periodic_baseline_removes_the_slicer_ripple():
    time_s = np.arange(0.0, 3e-9, STEP_S)
    ripple_v = 0.002 * np.sin(2 * np.pi * time_s / PERIOD_S) + 0.001 * np.cos(4 * np.pi * time_s / PERIOD_S)
    edge_s = 1.3e-9
    after_s = np.clip(time_s - edge_s, 0.0, None)
    bump_v = 0.02 * np.exp(-after_s / 50e-12) * after_s / 50e-12
    voltage_v = 0.01 + ripple_v + bump_v
    length_s = 1e-9
    baseline = blocks.periodic_baseline(time_s, voltage_v, edge_s, PERIOD_S, length_s, step_s=0.5e-12)
    change = blocks.resample(time_s, voltage_v, edge_s, length_s) - baseline
    expected = blocks.resample(time_s, bump_v, edge_s, length_s)
    assert change == pytest.approx(expected, abs=2e-5)


def test_neighbour_bits_make_one_edge_each():
    rise = blocks.neighbour_bits("rise")
    fall = blocks.neighbour_bits("fall")
    held = blocks.neighbour_bits("held")
    edge = blocks.COUPLING_BIT
    assert rise[:edge].sum() == 0 and rise[edge:].all()
    assert fall[:edge].all() and fall[edge:].sum() == 0
    assert held.all()
    assert blocks.neighbour_bits(None).sum() == 0


# REFERENCES AND LOGS

def write_references(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))


def test_read_references_gives_both_trees_by_code(tmp_path):
    codes = np.arange(64)
    rows = np.column_stack([codes, 0.007 * codes + 0.01, codes, 0.007 * codes + 0.011])
    write_references(tmp_path / "references.txt", rows)
    ref_a, ref_b = blocks.read_references(tmp_path / "references.txt")
    assert ref_a[10] == pytest.approx(0.08)
    assert ref_b[63] == pytest.approx(0.452)


def test_read_references_refuses_a_missing_code(tmp_path):
    codes = np.delete(np.arange(64), 30)
    rows = np.column_stack([codes, 0.007 * codes, codes, 0.007 * codes])
    write_references(tmp_path / "references.txt", rows)
    with pytest.raises(CharacterisationError):
        blocks.read_references(tmp_path / "references.txt")


def test_read_references_refuses_codes_out_of_order(tmp_path):
    codes = np.arange(64)[::-1]
    rows = np.column_stack([codes, 0.007 * codes, codes, 0.007 * codes])
    write_references(tmp_path / "references.txt", rows)
    with pytest.raises(CharacterisationError):
        blocks.read_references(tmp_path / "references.txt")


def test_read_references_refuses_a_garbled_or_missing_file(tmp_path):
    (tmp_path / "references.txt").write_text("0 0.01 0 zz\n")
    with pytest.raises(CharacterisationError):
        blocks.read_references(tmp_path / "references.txt")
    with pytest.raises(CharacterisationError):
        blocks.read_references(tmp_path / "absent.txt")


def test_gmin_stepping_log_passes_only_completed_steppings():
    good = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
            "Note: Dynamic gmin stepping completed\n")
    assert blocks.gmin_stepping_log_ok(good)
    assert not blocks.gmin_stepping_log_ok("Note: Starting dynamic gmin stepping\n")
    assert not blocks.gmin_stepping_log_ok(good + "Error: no such vector v(ref_c)\n")
    assert not blocks.gmin_stepping_log_ok(good + "doAnalyses: TRAN:  Timestep too small\n")


def test_transient_keeps_the_probes_and_the_measured_lines_only():
    after_run = ["let trim_on = -1",
                 "meas tran trim_on when v(trim8)=0.3500 rise=1 td=1.00000e-09",
                 "echo trim_on 8 $&trim_on",
                 "meas tran trim_on when v(trim16)=0.3500 rise=1 td=1.20000e-09",
                 "meas tran late when v(ckp)=0.3500 fall=1"]
    lines = blocks.transient_lines(".tran 0.5p 2n 0 2.5p uic", "waves.txt", ["v(ckp)", "v(xtx.serial)"],
                                   after_run)
    saves = [line for line in lines if line.startswith(".save")]
    assert saves == [".save v(ckp) v(xtx.serial) v(trim8) v(trim16)"]
    assert lines.index(saves[0]) < lines.index(".tran 0.5p 2n 0 2.5p uic")
    assert "wrdata waves.txt v(ckp) v(xtx.serial)" in lines


def test_parse_values_needs_every_index():
    text = "trim_on = 2.5e-09\ntrim_on 0 2.5e-09\ntrim_on 1 2.8e-09\n"
    assert blocks.parse_values(text, "trim_on", [0, 1]) == pytest.approx([2.5e-9, 2.8e-9])
    with pytest.raises(CharacterisationError):
        blocks.parse_values(text, "trim_on", range(3))
    with pytest.raises(CharacterisationError):
        blocks.parse_values("trim_on 0 oops\n", "trim_on", [0])


# COUPLED RUN AS A WHOLE

class FakeCorner:
    vdd_v = 0.7


def logistic_edge(time_s, crossing_s, rising, width_s=4e-12):
    step = 1.0 / (1.0 + np.exp(-(time_s - crossing_s) / width_s))
    return 0.7 * (step if rising else 1.0 - step)


def coupled_waves(kit_delay_s):
    time_s = np.arange(0.0, 3.0e-9, 0.25e-12)
    nominal_s = blocks.AGGRESSOR_START_S + blocks.COUPLING_BIT * UI_S
    crossing_s = nominal_s + kit_delay_s
    zero_s = crossing_s
    ripple_v = 0.001 * np.sin(2 * np.pi * time_s / PERIOD_S)
    after_s = np.clip(time_s - zero_s - 40e-12, 0.0, None)
    bump_v = 0.02 * (after_s / 30e-12) * np.exp(-after_s / 30e-12)
    creep_v = 0.005 * time_s / 3e-9
    waves = {"time": time_s}
    for name, rising in (("low_rise", True), ("high_rise", True), ("low_fall", False), ("high_fall", False)):
        waves[f"v(near_{name}_in)"] = logistic_edge(time_s, crossing_s, rising)
    waves["v(rx_low_rise)"] = 0.01 + ripple_v + bump_v
    waves["v(rx_low_fall)"] = 0.01 + ripple_v - bump_v
    waves["v(rx_high_quiet_low)"] = 0.45 + creep_v + ripple_v
    waves["v(rx_high_quiet_high)"] = 0.46 + creep_v + ripple_v
    waves["v(rx_high_rise)"] = 0.45 + creep_v + ripple_v + 2 * bump_v
    waves["v(rx_high_fall)"] = 0.46 + creep_v + ripple_v - 2 * bump_v
    return waves, zero_s, bump_v


def test_coupling_responses_and_neighbour_boundary_are_recovered():
    waves, zero_s, bump_v = coupled_waves(kit_delay_s=18e-12)
    coupling = blocks.measure_coupling(FakeCorner(), waves)
    assert coupling.aggressor_boundary_s == pytest.approx(blocks.AGGRESSOR_START_S + 18e-12, abs=0.05e-12)
    expected = blocks.resample(waves["time"], bump_v, zero_s, blocks.COUPLING_UI * UI_S)
    responses = coupling.responses
    assert responses["victim_low"]["rise_v"] == pytest.approx(expected, abs=1e-5)
    assert responses["victim_low"]["fall_v"] == pytest.approx(-expected, abs=1e-5)
    assert responses["victim_high"]["rise_v"] == pytest.approx(2 * expected, abs=1e-5)
    assert responses["victim_high"]["fall_v"] == pytest.approx(-2 * expected, abs=1e-5)


def test_coupling_refuses_a_response_ahead_of_its_neighbour():
    waves, zero_s, bump_v = coupled_waves(kit_delay_s=18e-12)
    early = np.where(waves["time"] > zero_s - 30e-12, 0.01, 0.0)
    waves["v(rx_low_rise)"] = waves["v(rx_low_rise)"] + early
    with pytest.raises(CharacterisationError):
        blocks.measure_coupling(FakeCorner(), waves)


def test_coupling_needs_every_neighbour_edge():
    waves, _, _ = coupled_waves(kit_delay_s=18e-12)
    waves["v(near_high_fall_in)"] = np.full(waves["time"].size, 0.7)
    with pytest.raises(measure.MeasurementError):
        blocks.measure_coupling(FakeCorner(), waves)


# EDGE RUN AS A WHOLE

def pwl_wave(time_s, rises_s, falls_s, high_v=0.7, edge_s=10e-12):
    """Logic waveform from its 50 % crossings, with linear edges."""
    points = [(0.0, 0.0)]
    for instant_s, level_v in sorted([(t, high_v) for t in rises_s] + [(t, 0.0) for t in falls_s]):
        points += [(instant_s - edge_s / 2, high_v - level_v), (instant_s + edge_s / 2, level_v)]
    times, levels = zip(*points)
    return np.interp(time_s, times, levels)


def square(time_s, first_s, period_s, stop_s):
    rises = np.arange(first_s, stop_s, period_s)
    return pwl_wave(time_s, rises, rises + period_s / 2)


TX_CK2_S = 1.27e-9


def edge_waves(rise_bit=blocks.RISE_BIT, fall_bit=blocks.FALL_BIT, first_bit_s=1.51e-9):
    time_s = np.arange(0.0, 12e-9, 0.5e-12)
    stop_s = time_s[-1]
    waves = {"time": time_s, "v(tx_ck2)": square(time_s, TX_CK2_S, 8 * UI_S, stop_s)}
    for phase in (0, 90, 180, 270):
        first_s = 0.51e-9 + phase / 90 * UI_S
        waves[f"v(ck4_{phase})"] = square(time_s, first_s, 4 * UI_S, stop_s)
        waves[f"v(xtx.ph{phase})"] = square(time_s, first_s + 14e-12, 4 * UI_S, stop_s)
    rise_s = first_bit_s + rise_bit * UI_S
    fall_s = first_bit_s + fall_bit * UI_S
    waves["v(xtx.serial)"] = pwl_wave(time_s, [rise_s + 40e-12], [fall_s + 40e-12])
    tau_s = 30e-12
    arrive_rise_s, arrive_fall_s = rise_s + 120e-12, fall_s + 120e-12
    rising = np.clip(time_s - arrive_rise_s, 0.0, None)
    falling = np.clip(time_s - arrive_fall_s, 0.0, None)
    waves["v(rx_pad)"] = (0.05 + 0.4 * (1 - np.exp(-rising / tau_s)) * (time_s > arrive_rise_s)
                          - 0.4 * (1 - np.exp(-falling / tau_s)) * (time_s > arrive_fall_s))
    return waves, tau_s


def test_edge_run_gives_boundary_levels_and_responses():
    waves, tau_s = edge_waves()
    edges = blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S)
    assert edges.first_bit_boundary_s == pytest.approx(1.51e-9, abs=1e-15)
    assert edges.launch_offset_s == pytest.approx(100e-12, abs=0.1e-12)
    assert edges.tx_ck2_rise_s[1] - edges.tx_ck2_rise_s[0] == pytest.approx(8 * UI_S, abs=0.1e-12)
    assert edges.settled_low_v == pytest.approx(0.05, abs=1e-6)
    assert edges.settled_high_v == pytest.approx(0.45, abs=1e-6)
    assert edges.one_ui_after_lone_rise_v == pytest.approx(0.45 - 0.2 * np.exp(-UI_S / tau_s), abs=2e-4)
    assert len(edges.rise_v) == round(blocks.EDGE_RESPONSE_UI * UI_S / blocks.STEP_S) + 1
    assert edges.rise_v[0] == pytest.approx(0.05) and edges.rise_v[-1] == pytest.approx(0.45, abs=1e-4)
    assert edges.fall_v[0] == pytest.approx(0.45, abs=1e-4)
    assert edges.fall_v[-1] == pytest.approx(0.05, abs=1e-4)


def test_edge_run_catches_a_serial_bit_one_late():
    waves, _ = edge_waves(rise_bit=blocks.RISE_BIT + 1, fall_bit=blocks.FALL_BIT + 1)
    with pytest.raises(BitIndexError):
        blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S)


def test_edge_run_catches_a_run_four_bits_short():
    waves, _ = edge_waves(fall_bit=blocks.FALL_BIT - 4)
    with pytest.raises(BitIndexError):
        blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S)


def test_edge_run_refuses_bytes_launched_from_another_edge():
    waves, _ = edge_waves()
    with pytest.raises(CharacterisationError):
        blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S + 10e-12)


def test_edge_run_catches_start_up_toggles_in_the_zeros():
    waves, _ = edge_waves()
    glitch = pwl_wave(waves["time"], [3.0e-9], [3.1e-9])
    waves["v(xtx.serial)"] = np.maximum(waves["v(xtx.serial)"], glitch)
    with pytest.raises(CharacterisationError):
        blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S)


def test_edge_run_needs_the_mux_output():
    waves, _ = edge_waves()
    del waves["v(xtx.serial)"]
    with pytest.raises(KeyError):
        blocks.measure_edges(FakeCorner(), waves, blocks.Timeline(), TX_CK2_S)
