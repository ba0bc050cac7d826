import math
import resource
import sys
from dataclasses import dataclass

import numpy as np

from stolvo import blocks, measure
from stolvo.blocks import (FALLING_MARKER, PERIOD_S, RISING_MARKER, TRIM_GUARD_AFTER_S, TRIM_GUARD_BEFORE_S,
                           CharacterisationError, ClockEdges, MarkerError, ngspice,
                           ordinal_edges, parse_values, true_delay, wire)
from stolvo.lane import UI_S, Corner

STEPS = 80
CODES = STEPS + 1

# CLOCK
# The source is a smooth square wave from a behavioural source. A PWL clock puts four breakpoints
# in every period, each one restarts the time step, and a PWL clock through kit inverters made a
# short run 1.6 times as long. Period MARKER_PERIOD stays high for a whole period and the next
# stays low, which numbers the edges on every node.
CLOCK_START_S = 0.1e-9
CLOCK_SHARPNESS = 4
MARKER_PERIOD = 6
MARKER_SEARCH_S = CLOCK_START_S + (MARKER_PERIOD - 2.5) * PERIOD_S
DIVIDER_RELEASE_S = CLOCK_START_S + 2.25 * PERIOD_S
FIRST_SWEEP_PERIOD = MARKER_PERIOD + 4

# CODE CHANGES
# Each change is placed so that the next clock edge enters the trim ENTRY_AFTER_CHANGE_S later,
# a little after the guard of the edge choice, and each code is held for whole half periods.
ENTRY_AFTER_CHANGE_S = TRIM_GUARD_BEFORE_S + 3e-12
WINDOW_MARGIN_S = 5e-12
LINE_RESISTANCE = "2k"
LINE_EDGE_S = 5e-12
LINE_TOLERANCE_S = 5e-12

# MEASUREMENT
# A step must add more than STEP_RESOLUTION_PS to count as a delay. Two edges in one divider
# state at one code read within 0.01 ps, and a step is within 0.13 ps of a run at a 1 ps maximum
# time step, so a smaller step cannot be told from none. A maximum step of 5 ps moved the steps
# by up to 0.7 ps.
DIVIDER_SAMPLE_LEAD_S = 1e-12
STEP_RESOLUTION_PS = 0.1
TRAN_STEP = "0.5p"
TRAN_MAX_STEP = "2.5p"


class TrimFigureError(measure.MeasurementError):
    """The delays given cannot yield the trim figures."""


# FIGURES

def code_steps_ps(delays_ps):
    """Delay added by each step, from one code to the next."""
    delays = np.asarray(delays_ps, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise TrimFigureError(f"need the delays of at least two codes, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise TrimFigureError("a delay is not a finite number")
    return np.diff(delays)


def _both_edges(rise_ps, fall_ps):
    rise_steps = code_steps_ps(rise_ps)
    fall_steps = code_steps_ps(fall_ps)
    if rise_steps.size != fall_steps.size:
        raise TrimFigureError(f"{rise_steps.size + 1} rising and {fall_steps.size + 1} falling delays")
    return rise_steps, fall_steps


def monotonic(rise_ps, fall_ps):
    """1 when every step delays both edges further by more than STEP_RESOLUTION_PS, else 0."""
    rise_steps, fall_steps = _both_edges(rise_ps, fall_ps)
    return int(np.all(rise_steps > STEP_RESOLUTION_PS) and np.all(fall_steps > STEP_RESOLUTION_PS))


def max_step_ps(rise_ps, fall_ps):
    """Largest step of either edge."""
    rise_steps, fall_steps = _both_edges(rise_ps, fall_ps)
    return float(max(rise_steps.max(), fall_steps.max()))


def range_ps(rise_ps, fall_ps):
    """Delay added from the first to the last code, the smaller of the two edges."""
    rise_steps, fall_steps = _both_edges(rise_ps, fall_ps)
    return float(min(rise_steps.sum(), fall_steps.sum()))


# EDGES AND DELAYS

def trim_edges(waves, vdd_v):
    """Crossings at the trim input (ckr), its output (ckt) and the slicer clocks, each numbered
    from the first edge after the marker. ckn rises on the falling edges of ckr."""
    time_s = waves["time"]

    def edges(probe, edge, pattern):
        crossings = measure.crossing_times(time_s, waves[probe], vdd_v / 2, edge)
        return ordinal_edges(crossings, PERIOD_S, pattern, after_s=MARKER_SEARCH_S, node=f"{edge} of {probe}")

    ckr_rise = edges("v(ckr)", "rise", RISING_MARKER)
    ckr_fall = edges("v(ckr)", "fall", FALLING_MARKER)
    return ClockEdges(port_rise=ckr_rise, port_fall=ckr_fall, ckr_rise=ckr_rise, ckr_fall=ckr_fall,
                      ckt_rise=edges("v(ckt)", "rise", RISING_MARKER),
                      ckt_fall=edges("v(ckt)", "fall", FALLING_MARKER),
                      ckp_rise=edges("v(ckp)", "rise", RISING_MARKER),
                      ckn_rise=edges("v(ckn)", "rise", FALLING_MARKER))


def code_edges(edges, change_s):
    """Delay and ordinal of the rising edge (ckr rising to ckp rising) and of the falling edge
    (ckr falling to ckn rising) taken at every code.

    change_s[c] is the instant at which code c took effect. Each code takes the first edge that
    enters the trim a guard after its code took effect and leaves it a guard before the next
    code, so no measured edge saw two codes. The last code's window is as long as the one before."""
    rises, falls = blocks.window_ordinals(edges, list(np.asarray(change_s, dtype=float)))
    rise_s = [true_delay(edges.ckr_rise, edges.ckp_rise, rise) for rise in rises]
    fall_s = [true_delay(edges.ckr_fall, edges.ckn_rise, fall) for fall in falls]
    return np.array(rise_s), np.array(fall_s), np.array(rises), np.array(falls)


def divider_phases(waves, vdd_v, ckp_rise_s, ordinals):
    """State of c4s just before the ckp rising edge of each ordinal, 1 when high.

    The divider toggles on every rising edge of ckp, so the slicer clocks see its two states on
    alternate edges. The falling edge of an ordinal comes half a period after its rising edge
    and is given the same state."""
    instants_s = np.asarray(ckp_rise_s, dtype=float)[np.asarray(ordinals, dtype=int)] - DIVIDER_SAMPLE_LEAD_S
    levels_v = measure.sample_at(waves["time"], waves["v(c4s)"], instants_s)
    near = np.abs(levels_v - vdd_v / 2) < 0.25 * vdd_v
    if np.any(near):
        raise CharacterisationError(f"c4s at {levels_v[near][0]:.3f} V is switching at a ckp edge")
    return (levels_v > vdd_v / 2).astype(int)


def phase_referred_delays(delays_s, phases, phase_offset_s):
    """Delays referred to divider state 0; in state 1 an edge comes phase_offset_s[c] later at code c."""
    delays = np.asarray(delays_s, dtype=float)
    phase = np.asarray(phases)
    offsets = np.asarray(phase_offset_s, dtype=float)
    if offsets.shape != delays.shape or phase.shape != delays.shape:
        raise TrimFigureError(f"{delays.size} delays, {phase.size} divider states and {offsets.size} offsets")
    return np.where(phase == 1, delays - offsets, delays)


def code_delays(waves, vdd_v, change_s, rise_phase_offset_s, fall_phase_offset_s):
    """Rising-edge and falling-edge delay at every code, in divider state 0, in seconds."""
    edges = trim_edges(waves, vdd_v)
    rise_s, fall_s, rise_ordinals, fall_ordinals = code_edges(edges, change_s)
    return (phase_referred_delays(rise_s, divider_phases(waves, vdd_v, edges.ckp_rise, rise_ordinals),
                                  rise_phase_offset_s),
            phase_referred_delays(fall_s, divider_phases(waves, vdd_v, edges.ckp_rise, fall_ordinals),
                                  fall_phase_offset_s))


# SCHEDULE

def source_edge_s(half_period):
    """Instant at which the source crosses mid-supply on the given half period from the start."""
    return CLOCK_START_S + half_period * UI_S


def window_half_periods(trim_delay_s, source_spread_s):
    """Half periods from a change to the next that hold an edge of each polarity through the trim.

    source_spread_s is how much later one polarity reaches the trim input than the other."""
    need_s = ENTRY_AFTER_CHANGE_S + source_spread_s + UI_S + trim_delay_s + TRIM_GUARD_AFTER_S + WINDOW_MARGIN_S
    return max(2, math.ceil(need_s / UI_S))


@dataclass(frozen=True)
class Schedule:
    change_s: tuple  # change_s[c] is the instant code c takes effect, and the last entry ends the sweep


def sweep_schedule(trim_delays_s, source_delays_s):
    """Code changes for estimated trim delays at every code and the source-to-trim-input delay
    of both edges.

    The window of each code also holds the next code's delay, so the last code, whose window
    the edge choice takes equal to the one before, fits as well."""
    delays_s = np.asarray(trim_delays_s, dtype=float)
    lead_s = ENTRY_AFTER_CHANGE_S - min(source_delays_s)
    spread_s = max(source_delays_s) - min(source_delays_s)
    half_period = 2 * FIRST_SWEEP_PERIOD
    change_s = []
    for code in range(delays_s.size):
        change_s.append(source_edge_s(half_period) - lead_s)
        half_period += window_half_periods(max(delays_s[code], delays_s[min(code + 1, delays_s.size - 1)]),
                                           spread_s)
    change_s.append(source_edge_s(half_period) - lead_s)
    return Schedule(change_s=tuple(change_s))


# DECK

def clock_source(vdd_v, marker=True):
    """Smooth 8 GHz square wave rising through mid-supply at CLOCK_START_S, with the marker."""
    frequency = 1 / PERIOD_S
    marker_s = CLOCK_START_S + MARKER_PERIOD * PERIOD_S
    phase = f"sin(2*pi*{frequency:.6e}*(time-{CLOCK_START_S:.5e}))"
    if marker:
        phase = (f"((time >= {marker_s:.5e}) && (time < {marker_s + 2 * PERIOD_S:.5e}) ? "
                 f"sin(pi*{frequency:.6e}*(time-{marker_s:.5e})) : {phase})")
    return [f"bclock clock_src 0 v = {vdd_v / 2:.4f}*(1+tanh({CLOCK_SHARPNESS}*{phase}))"]


def step_source(name, node, on_s, vdd_v, rising=True):
    """A line that crosses mid-supply at on_s, through about a kit inverter's resistance."""
    sign = "" if rising else "-"
    return [f"b{name} {name}_src 0 v = {vdd_v / 2:.4f}*(1+tanh({sign}(time-{on_s:.5e})/{LINE_EDGE_S:.1e}))",
            f"r{name} {name}_src {node} {{{LINE_RESISTANCE}*res_scale}}"]


def deck_body(vdd_v, lines, marker=True):
    """The bench around the trim, with lines[k] the source lines of trim line k."""
    body = [f"vvdd_rx vdd_rx 0 {vdd_v}", f"vvdd_bench vdd_bench 0 {vdd_v}", "vvss vss 0 0"]
    body += ["* 8 GHZ SOURCE"] + clock_source(vdd_v, marker)
    body += ["* CLOCK_RX OUTPUT STAGES",
             "ninput_p ckr_b clock_src vdd_bench vdd_bench pmos_lvt l=20n nfin=4 asej=2.916e-15 "
             "adej=2.916e-15 psej=2.16e-07 pdej=2.16e-07",
             "ninput_n ckr_b clock_src vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 "
             "psej=2.16e-07 pdej=2.16e-07",
             "noutput_p ckr ckr_b vdd_bench vdd_bench pmos_lvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 "
             "psej=5.4e-07 pdej=5.4e-07",
             "noutput_n ckr ckr_b vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 "
             "psej=4.32e-07 pdej=4.32e-07",
             wire("ckr_b", "ckr_b", "0.15f"), wire("ckr", "ckr", "2f")]
    body += ["* TRIM AND CLOCK BUFFER",
             "xtrim ckr " + " ".join(f"trim{step}" for step in range(STEPS)) + " ckt vdd_rx vss delay_trim",
             wire("ckt", "ckt", "0.15f"),
             "xbuf ckt ckp ckn vdd_rx vss clock_buf",
             wire("ckp", "ckp", "3f"), wire("ckn", "ckn", "3f")]
    body += ["* SLICERS AND DIVIDER",
             "xdiv ckp ckn div_rst c4m c4mb c4s c4sb rx_ck2 c2b rx_ck1 c1b vdd_rx vss clkdiv_rx",
             "xsla ckp slicer_in slicer_ref qa qab vdd_rx vss slicer",
             "xslb ckn slicer_in slicer_ref qb qbb vdd_rx vss slicer",
             f"vslicer_in slicer_in 0 {0.3 * vdd_v:.4f}",
             f"vslicer_ref slicer_ref 0 {0.25 * vdd_v:.4f}"]
    body += step_source("div_rst", "div_rst", DIVIDER_RELEASE_S, vdd_v, rising=False)
    # The deserialisers and the logic stand as their wire loads.
    for node in ("c4m", "c4mb", "c4s", "c4sb", "rx_ck2", "rx_ck1"):
        body.append(wire(node, node, "2f"))
    for node in ("c2b", "c1b", "qa", "qab", "qb", "qbb"):
        body.append(wire(node, node, "0.15f"))
    body.append("* TRIM LINES")
    for step_lines in lines:
        body += step_lines
    return body


def held_line(step, high, vdd_v):
    return [f"vline{step} line{step}_src 0 {vdd_v if high else 0.0}",
            f"rline{step} line{step}_src trim{step} {{{LINE_RESISTANCE}*res_scale}}"]


def sweep_lines(vdd_v, schedule):
    """One step more for every code, line k rising as code k + 1 takes effect."""
    return [step_source(f"line{step}", f"trim{step}", schedule.change_s[step + 1], vdd_v)
            for step in range(len(schedule.change_s) - 2)]


def line_searches(vdd_v, schedule):
    """Control lines that print the instant each trim line crosses mid-supply."""
    lines = []
    for step in range(len(schedule.change_s) - 2):
        search_s = schedule.change_s[step + 1] - PERIOD_S
        lines += ["let trim_on = -1",
                  f"meas tran trim_on when v(trim{step})={vdd_v / 2:.4f} rise=1 td={search_s:.5e}",
                  f"echo trim_on {step} $&trim_on"]
    return lines


PROBES = ("v(ckr)", "v(ckt)", "v(ckp)", "v(ckn)", "v(c4s)")


def deck_text(corner, title, body, stop_s, waves, probes=PROBES, after_run=()):
    tran = f".tran {TRAN_STEP} {stop_s:.5e} 0 {TRAN_MAX_STEP} uic"
    return "\n".join([f"* Stolvo trim: {title}", f".include {corner.header}", f".include {corner.netlist}",
                      *body, *blocks.transient_lines(tran, waves, probes, after_run)]) + "\n"


def simulate(corner, run_dir, name, body, stop_s, after_run=()):
    """Run one deck; return the path of its waves and the text of its log."""
    deck = run_dir / f"{name}.sp"
    waves = run_dir / f"{name}_waves.txt"
    deck.write_text(deck_text(corner, name, body, stop_s, waves.name, after_run=after_run))
    if waves.exists():
        waves.unlink()
    ngspice(deck)
    return waves, deck.with_suffix(".log").read_text(errors="replace")


def read_waves(path, stop_s):
    waves = measure.read_wrdata(path, list(PROBES))
    if waves["time"][-1] < stop_s - 1e-12:
        raise CharacterisationError(f"{path.name}: the transient stopped at {waves['time'][-1]:.4e} s, "
                                    f"before {stop_s:.4e} s")
    return waves


# HELD CODES

HELD_EDGE = FIRST_SWEEP_PERIOD - (MARKER_PERIOD + 2)  # the pair that the sweep takes at code 0
HELD_STOP_S = CLOCK_START_S + (MARKER_PERIOD + 2 + HELD_EDGE + 4) * PERIOD_S


def held_delays(waves, vdd_v):
    """Delays of two edge pairs in turn at a held code, one in each divider state: through the
    trim (ckr to ckt), to the slicer clocks (ckr to ckp and ckn), and from the source to the trim
    input. Delays are given in divider state 0, with the offset of state 1."""
    edges = trim_edges(waves, vdd_v)
    pair = np.array([HELD_EDGE, HELD_EDGE + 1])
    if pair[-1] >= min(len(edges.ckr_rise), len(edges.ckr_fall), len(edges.ckp_rise)):
        raise MarkerError(f"edge {pair[-1]} after the marker was not simulated")
    phases = divider_phases(waves, vdd_v, edges.ckp_rise, pair)
    if phases[0] == phases[1]:
        raise CharacterisationError("the divider holds its state over two ckp edges")
    first, second = pair[np.argsort(phases)]
    first_rise = 2 * (MARKER_PERIOD + 2 + first)
    rise_s = true_delay(edges.ckr_rise, edges.ckp_rise, first)
    fall_s = true_delay(edges.ckr_fall, edges.ckn_rise, first)
    return {"trim_rise_s": true_delay(edges.ckr_rise, edges.ckt_rise, first),
            "trim_fall_s": true_delay(edges.ckr_fall, edges.ckt_fall, first),
            "rise_s": rise_s,
            "fall_s": fall_s,
            "rise_phase_offset_s": true_delay(edges.ckr_rise, edges.ckp_rise, second) - rise_s,
            "fall_phase_offset_s": true_delay(edges.ckr_fall, edges.ckn_rise, second) - fall_s,
            "source_rise_s": float(edges.ckr_rise[first] - source_edge_s(first_rise)),
            "source_fall_s": float(edges.ckr_fall[first] - source_edge_s(first_rise + 1))}


def run_held(corner, run_dir, code):
    lines = [held_line(step, step < code, corner.vdd_v) for step in range(STEPS)]
    path, _ = simulate(corner, run_dir, f"trim_code{code}", deck_body(corner.vdd_v, lines), HELD_STOP_S)
    return held_delays(read_waves(path, HELD_STOP_S), corner.vdd_v)


# SWEEP

def window_estimate_s(first, last):
    """Trim delay at every code for the windows, a straight line between the held codes.

    The delay grows faster at the top codes, so the line lies above it in between."""
    first_s = max(first["trim_rise_s"], first["trim_fall_s"])
    last_s = max(last["trim_rise_s"], last["trim_fall_s"])
    return np.linspace(first_s, last_s, CODES)


def sweep_result(waves_path, log_text, schedule, vdd_v, first, last):
    """Rising-edge and falling-edge delay at every code of a sweep run, in divider state 0, with
    the state offsets of the held codes first and last."""
    stop_s = schedule.change_s[-1] + PERIOD_S
    waves = read_waves(waves_path, stop_s)
    steps = range(len(schedule.change_s) - 2)
    line_on_s = parse_values(log_text, "trim_on", steps)
    late_s = line_on_s - np.array(schedule.change_s[1:-1])
    if np.any(np.abs(late_s) > LINE_TOLERANCE_S):
        raise CharacterisationError(f"a trim line crossed mid-supply {np.max(np.abs(late_s)) * 1e12:.1f} ps "
                                    "away from its schedule")
    change_s = np.concatenate([[schedule.change_s[0]], line_on_s])
    codes = change_s.size
    rise_offset_s = np.linspace(first["rise_phase_offset_s"], last["rise_phase_offset_s"], codes)
    fall_offset_s = np.linspace(first["fall_phase_offset_s"], last["fall_phase_offset_s"], codes)
    return code_delays(waves, vdd_v, change_s, rise_offset_s, fall_offset_s)


def run_sweep(corner, run_dir, schedule, first, last):
    stop_s = schedule.change_s[-1] + PERIOD_S
    path, log_text = simulate(corner, run_dir, "trim_sweep",
                              deck_body(corner.vdd_v, sweep_lines(corner.vdd_v, schedule)), stop_s,
                              line_searches(corner.vdd_v, schedule))
    return sweep_result(path, log_text, schedule, corner.vdd_v, first, last)


# REPORT

def cpu_s(since):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return now.ru_utime - since.ru_utime + now.ru_stime - since.ru_stime


def main():
    corner = Corner.from_environment()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        first = run_held(corner, corner.run_dir, 0)
        last = run_held(corner, corner.run_dir, STEPS)
        schedule = sweep_schedule(window_estimate_s(first, last),
                                  (last["source_rise_s"], last["source_fall_s"]))
        held_cpu_s = cpu_s(started)
        rise_s, fall_s = run_sweep(corner, corner.run_dir, schedule, first, last)
    except measure.MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    rise_ps, fall_ps = rise_s * 1e12, fall_s * 1e12
    for code in range(CODES):
        print(f"note: code {code} rising {rise_ps[code]:.3f} ps, falling {fall_ps[code]:.3f} ps")
    for name, held, code in (("code0", first, 0), ("code80", last, STEPS)):
        print(f"note: held at code {code}, rising {held['rise_s'] * 1e12:.3f} ps, "
              f"falling {held['fall_s'] * 1e12:.3f} ps, divider state 1 "
              f"{held['rise_phase_offset_s'] * 1e12:+.3f} and {held['fall_phase_offset_s'] * 1e12:+.3f} ps")
        print(f"held_{name}_error_ps = "
              f"{max(abs(held['rise_s'] * 1e12 - rise_ps[code]), abs(held['fall_s'] * 1e12 - fall_ps[code])):.3f}")
    rise_steps, fall_steps = _both_edges(rise_ps, fall_ps)
    print(f"monotonic = {monotonic(rise_ps, fall_ps)}")
    print(f"max_step_ps = {max_step_ps(rise_ps, fall_ps):.3f}")
    print(f"range_ps = {range_ps(rise_ps, fall_ps):.3f}")
    print(f"max_step_rise_ps = {rise_steps.max():.3f}")
    print(f"max_step_fall_ps = {fall_steps.max():.3f}")
    print(f"min_step_ps = {min(rise_steps.min(), fall_steps.min()):.3f}")
    print(f"delay_code0_rise_ps = {rise_ps[0]:.3f}")
    print(f"delay_code0_fall_ps = {fall_ps[0]:.3f}")
    print(f"delay_code80_rise_ps = {rise_ps[-1]:.3f}")
    print(f"delay_code80_fall_ps = {fall_ps[-1]:.3f}")
    print(f"window_ps = {np.mean(np.diff(schedule.change_s[:-1])) * 1e12:.1f}")
    print(f"held_cpu_s = {held_cpu_s:.1f}")
    print(f"cpu_s = {cpu_s(started):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
