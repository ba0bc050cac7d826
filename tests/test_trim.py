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


def sweep_waves(rise_delays_s, fall_delays_s, change_s, stop_s, odd_offset_s=0.0):
    """Waves of a trim whose delays follow the code in force when each edge enters it, with
    edges odd after the marker odd_offset_s later."""
    source_rise, source_fall = source_edges(stop_s)
    ckr_rise, ckr_fall = source_rise + SOURCE_DELAY_S, source_fall + SOURCE_DELAY_S
    odd = (np.round((source_rise - trim.CLOCK_START_S) / PERIOD_S) - MARKER_PERIOD) % 2 == 1

    def code_at(times_s):
        return np.clip(np.searchsorted(change_s, times_s, side="right") - 1, 0, len(rise_delays_s) - 1)

    ckt_rise = ckr_rise + np.asarray(rise_delays_s)[code_at(ckr_rise)] - BUFFER_DELAY_S + odd * odd_offset_s
    ckt_fall = ckr_fall + np.asarray(fall_delays_s)[code_at(ckr_fall)] - BUFFER_DELAY_S + odd * odd_offset_s
    time_s = np.arange(0.0, stop_s, SAMPLE_S)
    # c4s toggles after every ckp rise and is low before the rises of even ordinals, the first
    # of which is rise MARKER_PERIOD + 1 of the run
    ckp_rise = ckt_rise + BUFFER_DELAY_S
    toggles = ckp_rise + DIVIDER_DELAY_S
    level_after = (np.arange(toggles.size) - MARKER_PERIOD) % 2
    return {"time": time_s,
            "v(c4s)": square_wave(time_s, toggles[level_after == 1], toggles[level_after == 0]),
            "v(ckr)": square_wave(time_s, ckr_rise, ckr_fall),
            "v(ckt)": square_wave(time_s, ckt_rise, ckt_fall),
            "v(ckp)": square_wave(time_s, ckt_rise + BUFFER_DELAY_S, ckt_fall + BUFFER_DELAY_S),
            "v(ckn)": square_wave(time_s, ckt_fall + BUFFER_DELAY_S, ckt_rise + BUFFER_DELAY_S)}


def write_waves(path, waves):
    names = ["time", *trim.PROBES]
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                      for row in rows) + "\n")


HELD = {"rise_phase_offset_s": 0.0, "fall_phase_offset_s": 0.0}


def short_schedule(codes, trim_delay_s=200e-12):
    return trim.sweep_schedule(np.full(codes, trim_delay_s), (SOURCE_DELAY_S, SOURCE_DELAY_S))


def line_log(schedule, late_s=0.0):
    return "\n".join(f"trim_on {step} {instant + late_s:.6e}"
                     for step, instant in enumerate(schedule.change_s[1:-1])) + "\n"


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


# SCHEDULE

def test_window_holds_both_edges_through_the_trim():
    # 18 + 62.5 + 220 + 8 + 5 ps = 313.5 ps, just over five half periods
    assert trim.window_half_periods(220e-12, 0.0) == 6
    assert trim.window_half_periods(218e-12, 0.0) == 5
    # the later polarity adds its lag
    assert trim.window_half_periods(218e-12, 2e-12) == 6
    assert trim.window_half_periods(1e-12, 0.0) == 2


def test_each_change_leads_its_first_edge_into_the_trim():
    source_s = (18e-12, 20e-12)
    schedule = trim.sweep_schedule(np.linspace(110e-12, 220e-12, CODES), source_s)
    assert len(schedule.change_s) == CODES + 1
    # the earlier polarity reaches the trim ENTRY_AFTER_CHANGE_S after each change
    entry_s = np.array(schedule.change_s) + trim.ENTRY_AFTER_CHANGE_S - min(source_s)
    offsets = (entry_s - trim.CLOCK_START_S) / UI_S
    assert np.allclose(offsets, np.round(offsets), atol=1e-6)
    windows = np.diff(schedule.change_s)
    assert windows[0] == pytest.approx(4 * UI_S)
    # the last two codes share the longest window, which the edge choice assumes for the last
    assert windows[-1] == pytest.approx(6 * UI_S)
    assert windows[-2] == pytest.approx(6 * UI_S)
    assert np.all(np.diff(windows) > -1e-15)


# DELAYS FROM WAVEFORMS

def known_sweep(codes=6):
    schedule = short_schedule(codes)
    change_s = np.array(schedule.change_s[:-1])
    rise_s = 180e-12 + 1.5e-12 * np.arange(codes)
    fall_s = 186e-12 + 1.0e-12 * np.arange(codes)
    stop_s = schedule.change_s[-1] + PERIOD_S + 10e-12
    return schedule, rise_s, fall_s, sweep_waves(rise_s, fall_s, change_s, stop_s)


def no_offset(codes=6):
    return np.zeros(codes)


def test_code_delays_read_each_edge_at_its_own_code():
    schedule, rise_s, fall_s, waves = known_sweep()
    measured_rise, measured_fall = trim.code_delays(waves, VDD_V, schedule.change_s[:-1], no_offset(),
                                                    no_offset())
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)


def test_delays_are_referred_to_divider_state_zero():
    delays_s = np.array([100e-12, 101.2e-12, 102e-12, 103.3e-12])
    offsets_s = np.array([0.2e-12, 0.3e-12, -0.4e-12, 0.5e-12])
    referred = trim.phase_referred_delays(delays_s, np.array([0, 1, 1, 0]), offsets_s)
    assert referred == pytest.approx([100e-12, 100.9e-12, 102.4e-12, 103.3e-12], abs=1e-18)
    with pytest.raises(TrimFigureError):
        trim.phase_referred_delays(delays_s, np.array([0, 1, 1]), offsets_s)


def test_code_delays_use_the_divider_state_of_the_edge_taken():
    schedule, rise_s, fall_s, _ = known_sweep()
    change_s = np.array(schedule.change_s[:-1])
    stop_s = schedule.change_s[-1] + PERIOD_S + 10e-12
    waves = sweep_waves(rise_s, fall_s, change_s, stop_s, odd_offset_s=0.25e-12)
    edges = trim.trim_edges(waves, VDD_V)
    _, _, rise_ordinals, fall_ordinals = trim.code_edges(edges, change_s)
    # windows of five half periods take edges in both divider states in turn
    assert set(rise_ordinals % 2) == {0, 1} and set(fall_ordinals % 2) == {0, 1}
    assert list(trim.divider_phases(waves, VDD_V, edges.ckp_rise, rise_ordinals)) == list(rise_ordinals % 2)
    offset_s = np.full(6, 0.25e-12)
    measured_rise, measured_fall = trim.code_delays(waves, VDD_V, change_s, offset_s, offset_s)
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)
    # an offset of the wrong sign shows
    measured_rise, _ = trim.code_delays(waves, VDD_V, change_s, -offset_s, offset_s)
    assert measured_rise == pytest.approx(rise_s + 0.5e-12 * (rise_ordinals % 2), abs=0.02e-12)


def test_divider_state_refuses_a_divider_switching_at_the_edge():
    schedule, rise_s, fall_s, waves = known_sweep()
    edges = trim.trim_edges(waves, VDD_V)
    waves["v(c4s)"] = np.full(waves["time"].size, VDD_V / 2)
    with pytest.raises(CharacterisationError):
        trim.divider_phases(waves, VDD_V, edges.ckp_rise, [0, 1])


def test_code_delays_refuse_windows_shorter_than_the_trim():
    schedule, _, _, _ = known_sweep()
    change_s = np.array(schedule.change_s[:-1])
    long_s = np.full(len(change_s), 330e-12)
    waves = sweep_waves(long_s, long_s, change_s, schedule.change_s[-1] + 2 * PERIOD_S)
    with pytest.raises(TrimWindowError):
        trim.code_delays(waves, VDD_V, change_s, no_offset(), no_offset())


def test_code_delays_refuse_a_lost_clock_pulse():
    schedule, _, _, waves = known_sweep()
    lost_s = schedule.change_s[2] + 100e-12
    waves["v(ckp)"] = np.where(np.abs(waves["time"] - lost_s) < 70e-12, 0.0, waves["v(ckp)"])
    with pytest.raises(MarkerError):
        trim.code_delays(waves, VDD_V, schedule.change_s[:-1], no_offset(), no_offset())


def test_held_delays_of_a_held_code():
    stop_s = trim.HELD_STOP_S + PERIOD_S
    waves = sweep_waves([230e-12], [237e-12], np.array([0.0]), stop_s)
    held = trim.held_delays(waves, VDD_V)
    assert held["source_rise_s"] == pytest.approx(SOURCE_DELAY_S, abs=0.02e-12)
    assert held["source_fall_s"] == pytest.approx(SOURCE_DELAY_S, abs=0.02e-12)
    assert held["rise_s"] == pytest.approx(230e-12, abs=0.02e-12)
    assert held["rise_phase_offset_s"] == pytest.approx(0.0, abs=0.02e-12)
    waves = sweep_waves([230e-12], [237e-12], np.array([0.0]), stop_s, odd_offset_s=-0.3e-12)
    held = trim.held_delays(waves, VDD_V)
    assert held["rise_s"] == pytest.approx(230e-12, abs=0.02e-12)
    assert held["rise_phase_offset_s"] == pytest.approx(-0.3e-12, abs=0.02e-12)
    assert held["fall_phase_offset_s"] == pytest.approx(-0.3e-12, abs=0.02e-12)
    waves["v(c4s)"] = np.zeros(waves["time"].size)
    with pytest.raises(CharacterisationError):
        trim.held_delays(waves, VDD_V)
    assert held["fall_s"] == pytest.approx(237e-12, abs=0.02e-12)
    assert held["trim_rise_s"] == pytest.approx(230e-12 - BUFFER_DELAY_S, abs=0.02e-12)


# SWEEP RUN FILES

def test_sweep_result_from_its_files(tmp_path):
    schedule, rise_s, fall_s, waves = known_sweep()
    write_waves(tmp_path / "waves.txt", waves)
    measured_rise, measured_fall = trim.sweep_result(tmp_path / "waves.txt", line_log(schedule),
                                                     schedule, VDD_V, HELD, HELD)
    assert measured_rise == pytest.approx(rise_s, abs=0.02e-12)
    assert measured_fall == pytest.approx(fall_s, abs=0.02e-12)


def test_sweep_result_refuses_a_missing_or_late_line(tmp_path):
    schedule, _, _, waves = known_sweep()
    write_waves(tmp_path / "waves.txt", waves)
    missing = "\n".join(line_log(schedule).splitlines()[1:])
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", missing, schedule, VDD_V, HELD, HELD)
    garbled = line_log(schedule).replace("trim_on 2 ", "trim_on 2 1.0e-9x")
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", garbled, schedule, VDD_V, HELD, HELD)
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "waves.txt", line_log(schedule, late_s=8e-12), schedule, VDD_V, HELD, HELD)


def test_sweep_result_refuses_a_short_or_garbled_waves_file(tmp_path):
    schedule, _, _, waves = known_sweep()
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    write_waves(tmp_path / "short.txt", short)
    with pytest.raises(CharacterisationError):
        trim.sweep_result(tmp_path / "short.txt", line_log(schedule), schedule, VDD_V, HELD, HELD)
    write_waves(tmp_path / "waves.txt", waves)
    text = (tmp_path / "waves.txt").read_text().replace("v(ckn)", "v(ckx)")
    (tmp_path / "renamed.txt").write_text(text)
    with pytest.raises(measure.WaveformFileError):
        trim.sweep_result(tmp_path / "renamed.txt", line_log(schedule), schedule, VDD_V, HELD, HELD)
    with pytest.raises(measure.WaveformFileError):
        trim.sweep_result(tmp_path / "absent.txt", line_log(schedule), schedule, VDD_V, HELD, HELD)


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
