import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from stolvo import blocks, measure
from stolvo.blocks import (FALLING_MARKER, PERIOD_S, RISING_MARKER, TRIM_GUARD_AFTER_S, TRIM_GUARD_BEFORE_S,
                           CharacterisationError, ClockEdges, MarkerError, TrimWindowError, ngspice,
                           ordinal_edges, parse_values, spine_lines, true_delay, wire)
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
MARKER_PERIOD = 4
MARKER_SEARCH_S = CLOCK_START_S + (MARKER_PERIOD - 2.5) * PERIOD_S
DIVIDER_RELEASE_S = CLOCK_START_S + 2.25 * PERIOD_S
FIRST_SWEEP_PERIOD = MARKER_PERIOD + 4

# CODE CHANGES
# The sweep starts ENTRY_AFTER_CHANGE_S before its first edge enters the trim, a little after
# the guard of the edge choice. Every code then takes one rising and one falling edge, and a
# line switches while the edges are elsewhere in the chain, between the last edge of its old
# code and the first of its new one at the nodes that its step loads.
ENTRY_AFTER_CHANGE_S = TRIM_GUARD_BEFORE_S + 3e-12
HALF_PERIODS_PER_CODE = 2
LINE_MARGIN_S = 8e-12
LINE_RESISTANCE = "2k"
LINE_EDGE_S = 5e-12
LINE_TOLERANCE_S = 5e-12

# MEASUREMENT
# A step must add more than STEP_RESOLUTION_PS to count as a delay. Two edges in one divider
# state at one code read within 0.02 ps, so a smaller step cannot be told from none. The spine's
# tap buffer gives the trim input edges of about 4 ps. With a maximum time step of 2.5 ps the
# falling-edge delay at ff then wandered by 0.5 ps from period to period at one code, and one step
# read -0.12 ps. With 1 ps it repeats within 0.02 ps. The bench runs at 2 ps, which gives the
# largest step within 0.1 ps of the 1 ps runs at every corner for little more than half their CPU,
# and leaves the smallest step at ff at 0.21 ps against 0.48 ps.
DIVIDER_SAMPLE_LEAD_S = 1e-12
STEP_RESOLUTION_PS = 0.1
TRAN_STEP = "0.5p"
TRAN_MAX_STEP = "2p"


class TrimFigureError(measure.MeasurementError):
    """The delays given cannot yield the trim figures."""


class TrimNetlistError(measure.MeasurementError):
    """The netlist does not show which chain nodes each trim step loads."""


# STEP NODES

def subckt_lines(netlist_text, name):
    """Ports and the fields of every line of one subcircuit, comments dropped."""
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\s*\.ends\b", netlist_text,
                      flags=re.I | re.M | re.S)
    if match is None:
        raise TrimNetlistError(f"the netlist holds no subcircuit {name}")
    lines = [line.split("$")[0].split() for line in match.group(2).splitlines()]
    return match.group(1).split(), [fields for fields in lines if fields]


def subckt_body(netlist_text, name):
    """Ports and instance lines of one subcircuit."""
    ports, lines = subckt_lines(netlist_text, name)
    return ports, [fields for fields in lines if fields[0][0] in "xX"]


def clock_rx_output_stages(netlist_text):
    """clock_rx's second and third restoring stages as they stand in the netlist, on the bench
    supply, from clock_src to ckr."""
    _, stage_lines = subckt_lines(netlist_text, "clock_rx")
    nets = {"stage_1": "clock_src", "stage_2": "ckr_b", "out": "ckr", "vdd": "vdd_bench", "vss": "vss"}
    lines = []
    for fields in stage_lines:
        if not re.fullmatch(r"Nstage[23]_[pn]", fields[0]):
            continue
        if any(net not in nets for net in fields[1:5]):
            raise TrimNetlistError(f"unread clock_rx stage {fields[0]}")
        lines.append(" ".join([f"Ncopy_{fields[0][1:]}", *(nets[net] for net in fields[1:5]), *fields[5:]]))
    if len(lines) != 4:
        raise TrimNetlistError(f"clock_rx shows {len(lines)} of the 4 devices of its last two stages")
    return lines


def step_nodes(netlist_text, steps=STEPS):
    """Chain nodes of delay_trim that the load of each trim step switches, step k on port t<k>.

    Only a load whose control is the control port of delay_trim_step counts, so a load tied
    off in the netlist is left out of its step."""
    step_ports, step_lines = subckt_body(netlist_text, "delay_trim_step")
    loads = []
    for fields in step_lines:
        if fields[-1] != "delay_trim_load":
            continue
        if len(fields) != 5 or fields[1] not in step_ports:
            raise TrimNetlistError(f"unread load {' '.join(fields)}")
        loads.append((step_ports.index(fields[1]), fields[2]))
    _, trim_lines = subckt_body(netlist_text, "delay_trim")
    nodes = {}
    for fields in trim_lines:
        if fields[-1] != "delay_trim_step":
            continue
        nets = fields[1:-1]
        if len(nets) != len(step_ports):
            raise TrimNetlistError(f"{fields[0]} has {len(nets)} nets for {len(step_ports)} ports")
        for node_port, control_port in loads:
            control = nets[step_ports.index(control_port)] if control_port in step_ports else control_port
            line = re.fullmatch(r"t(\d+)", control)
            if line is not None:
                nodes.setdefault(int(line.group(1)), []).append(nets[node_port])
    if sorted(nodes) != list(range(steps)):
        raise TrimNetlistError(f"the netlist switches loads on {len(nodes)} of the {steps} trim lines")
    return tuple(tuple(dict.fromkeys(nodes[step])) for step in range(steps))


def chain_probes(nodes):
    """Vectors of every chain node that a step loads."""
    return tuple(f"v(xtrim.{node})" for node in sorted({node for step in nodes for node in step}))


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
    """Crossings at the trim input (ckb), its output (ckt) and the slicer clocks, each numbered
    from the first edge after the marker. ckn rises on the falling edges of ckb."""
    time_s = waves["time"]

    def edges(probe, edge, pattern):
        crossings = measure.crossing_times(time_s, waves[probe], vdd_v / 2, edge)
        return ordinal_edges(crossings, PERIOD_S, pattern, after_s=MARKER_SEARCH_S, node=f"{edge} of {probe}")

    ckb_rise = edges("v(ckb)", "rise", RISING_MARKER)
    ckb_fall = edges("v(ckb)", "fall", FALLING_MARKER)
    return ClockEdges(port_rise=ckb_rise, port_fall=ckb_fall, ckb_rise=ckb_rise, ckb_fall=ckb_fall,
                      ckt_rise=edges("v(ckt)", "rise", RISING_MARKER),
                      ckt_fall=edges("v(ckt)", "fall", FALLING_MARKER),
                      ckp_rise=edges("v(ckp)", "rise", RISING_MARKER),
                      ckn_rise=edges("v(ckn)", "rise", FALLING_MARKER))


def chain_passages(waves, vdd_v, nodes):
    """Crossings of every chain node that a step loads, numbered as the ckb rises and the ckb
    falls that caused them.

    A node of either chain may follow ckb or its complement. The crossings that carry the
    rising marker belong to the ckb rises."""
    time_s = waves["time"]
    rise_passages, fall_passages = {}, {}
    for node in sorted({node for step in nodes for node in step}):
        probe = f"v(xtrim.{node})"
        rises = measure.crossing_times(time_s, waves[probe], vdd_v / 2, "rise")
        falls = measure.crossing_times(time_s, waves[probe], vdd_v / 2, "fall")
        for with_rise, with_fall in ((rises, falls), (falls, rises)):
            try:
                rise_passages[node] = ordinal_edges(with_rise, PERIOD_S, RISING_MARKER, after_s=MARKER_SEARCH_S)
                fall_passages[node] = ordinal_edges(with_fall, PERIOD_S, FALLING_MARKER, after_s=MARKER_SEARCH_S)
                break
            except MarkerError:
                continue
        else:
            raise MarkerError(f"{probe}: no marker in either polarity")
    return rise_passages, fall_passages


def walk_ordinals(entry_s, passages_s, nodes, change_s):
    """First edge of one polarity taken at every code of the one-step walk.

    change_s[0] is the instant the walk starts and change_s[c + 1] the instant line c switched,
    so code c + 1 took effect. An edge counts for code c when it enters the trim a guard after
    the start, passes the nodes of every step that is on a guard after its line switched, and
    passes the nodes of every step still off a guard before its line switches. No edge then
    saw a load change while it crossed that load."""
    change = np.asarray(change_s, dtype=float)
    if change.size != len(nodes) + 1:
        raise TrimWindowError(f"{change.size} changes for {len(nodes)} steps")
    count = min([len(entry_s)] + [len(passages_s[node]) for step in nodes for node in step])
    entry = np.asarray(entry_s[:count], dtype=float)
    # earliest and latest crossing of each edge over the nodes of each step
    first_s = np.array([np.min([passages_s[node][:count] for node in step], axis=0) for step in nodes])
    last_s = np.array([np.max([passages_s[node][:count] for node in step], axis=0) for step in nodes])
    if np.any(first_s < entry):
        raise TrimWindowError("an edge crosses a chain node before it enters the trim")
    after_on = first_s >= change[1:, None] + TRIM_GUARD_BEFORE_S
    before_on = last_s <= change[1:, None] - TRIM_GUARD_AFTER_S
    started = entry >= change[0] + TRIM_GUARD_BEFORE_S
    ordinals = []
    for code in range(len(nodes) + 1):
        fits = np.flatnonzero(started & np.all(after_on[:code], axis=0) & np.all(before_on[code:], axis=0))
        if fits.size == 0:
            raise TrimWindowError(f"no edge crosses the trim at code {code} clear of every line change")
        ordinals.append(int(fits[0]))
    return ordinals


def code_edges(edges, passages, nodes, change_s):
    """Delay and ordinal of the rising edge (ckb rising to ckp rising) and of the falling edge
    (ckb falling to ckn rising) taken at every code; passages are the rising-edge and
    falling-edge crossings of the chain nodes."""
    rise_passages, fall_passages = passages
    rises = walk_ordinals(edges.ckb_rise, rise_passages, nodes, change_s)
    falls = walk_ordinals(edges.ckb_fall, fall_passages, nodes, change_s)
    rise_s = [true_delay(edges.ckb_rise, edges.ckp_rise, rise) for rise in rises]
    fall_s = [true_delay(edges.ckb_fall, edges.ckn_rise, fall) for fall in falls]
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


def code_delays(waves, vdd_v, change_s, nodes, rise_phase_offset_s, fall_phase_offset_s):
    """Rising-edge and falling-edge delay at every code, in divider state 0, in seconds."""
    edges = trim_edges(waves, vdd_v)
    passages = chain_passages(waves, vdd_v, nodes)
    rise_s, fall_s, rise_ordinals, fall_ordinals = code_edges(edges, passages, nodes, change_s)
    return (phase_referred_delays(rise_s, divider_phases(waves, vdd_v, edges.ckp_rise, rise_ordinals),
                                  rise_phase_offset_s),
            phase_referred_delays(fall_s, divider_phases(waves, vdd_v, edges.ckp_rise, fall_ordinals),
                                  fall_phase_offset_s))


# SCHEDULE

def source_edge_s(half_period):
    """Instant at which the source crosses mid-supply on the given half period from the start."""
    return CLOCK_START_S + half_period * UI_S


def node_delays_s(first, last, edge, codes):
    """Delay from the trim input to every chain node at every code, a straight line between the
    held codes; edge is "node_rise_s" or "node_fall_s"."""
    return {node: np.linspace(first[edge][node], last[edge][node], codes) for node in first[edge]}


def line_switch_s(old_passes_s, new_passes_s):
    """Instant for a line between the last crossing of its old code and the first of its new one
    at the nodes of its step, in the middle of what the guards leave.

    At least LINE_MARGIN_S must remain on either side, for a line that switches off its
    schedule and for the straight line between the held codes."""
    earliest_s = max(old_passes_s) + TRIM_GUARD_AFTER_S
    latest_s = min(new_passes_s) - TRIM_GUARD_BEFORE_S
    if latest_s - earliest_s < 2 * LINE_MARGIN_S:
        raise TrimWindowError(f"the edges pass the loads of a step with {(latest_s - earliest_s) * 1e12:.1f} ps "
                              "between the guards, too little for its line to switch between them")
    return (earliest_s + latest_s) / 2


@dataclass(frozen=True)
class Schedule:
    change_s: tuple  # change_s[0] starts the sweep, change_s[k + 1] switches line k
    stop_s: float


def sweep_schedule(first, last, nodes):
    """Code changes from the held codes first and last, with a rising and a falling edge for
    every code, the rising one first.

    The source-to-trim-input delays are those of the last held code."""
    lead_s = ENTRY_AFTER_CHANGE_S - min(last["source_rise_s"], last["source_fall_s"])
    start = 2 * FIRST_SWEEP_PERIOD
    rise_delays_s = node_delays_s(first, last, "node_rise_s", len(nodes) + 1)
    fall_delays_s = node_delays_s(first, last, "node_fall_s", len(nodes) + 1)

    def rise_entry_s(code):
        return source_edge_s(start + HALF_PERIODS_PER_CODE * code) + last["source_rise_s"]

    def fall_entry_s(code):
        return source_edge_s(start + HALF_PERIODS_PER_CODE * code + 1) + last["source_fall_s"]

    change_s = [source_edge_s(start) - lead_s]
    for step, step_nodes in enumerate(nodes):
        change_s.append(line_switch_s([fall_entry_s(step) + fall_delays_s[node][step] for node in step_nodes],
                                      [rise_entry_s(step + 1) + rise_delays_s[node][step + 1]
                                       for node in step_nodes]))
    return Schedule(change_s=tuple(change_s), stop_s=fall_entry_s(len(nodes)) + last["fall_s"] + UI_S)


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


def deck_body(vdd_v, lines, output_stages, marker=True):
    """The bench around the trim, with lines[k] the source lines of trim line k and output_stages
    the copy of clock_rx's last two stages."""
    body = [f"vvdd_rx vdd_rx 0 {vdd_v}", f"vvdd_clk_rx vdd_clk_rx 0 {vdd_v}", f"vvdd_bench vdd_bench 0 {vdd_v}",
            "vvss vss 0 0"]
    body += ["* 8 GHZ SOURCE"] + clock_source(vdd_v, marker)
    # The last two stages of clock_rx stand for it, because its coupled input needs a line and a
    # settled self-bias. The spine behind them sets the edges at the trim.
    body += ["* CLOCK_RX OUTPUT STAGES", *output_stages,
             wire("ckr_b", "ckr_b", "0.15f"), wire("ckr", "ckr", "2f")]
    body += ["* CLOCK SPINE, THIS BIT AT ITS FAR TAP"] + spine_lines("ckr", "ckb", "vdd_clk_rx", "vdd_clk_rx")
    body += ["* TRIM AND CLOCK BUFFER",
             "xtrim ckb " + " ".join(f"trim{step}" for step in range(STEPS)) + " ckt vdd_rx vss delay_trim",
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
            for step in range(len(schedule.change_s) - 1)]


def line_searches(vdd_v, schedule):
    """Control lines that print the instant each trim line crosses mid-supply."""
    lines = []
    for step in range(len(schedule.change_s) - 1):
        search_s = schedule.change_s[step + 1] - PERIOD_S
        lines += ["let trim_on = -1",
                  f"meas tran trim_on when v(trim{step})={vdd_v / 2:.4f} rise=1 td={search_s:.5e}",
                  f"echo trim_on {step} $&trim_on"]
    return lines


PROBES = ("v(ckb)", "v(ckt)", "v(ckp)", "v(ckn)", "v(c4s)")


def deck_text(corner, title, body, stop_s, waves, probes, after_run=()):
    tran = f".tran {TRAN_STEP} {stop_s:.5e} 0 {TRAN_MAX_STEP} uic"
    return "\n".join([f"* Stolvo trim: {title}", f".include {corner.header}", f".include {corner.netlist}",
                      *body, *blocks.transient_lines(tran, waves, probes, after_run)]) + "\n"


def simulate(corner, run_dir, name, body, stop_s, probes, after_run=()):
    """Run one deck; return the path of its waves and the text of its log."""
    deck = run_dir / f"{name}.sp"
    waves = run_dir / f"{name}_waves.txt"
    deck.write_text(deck_text(corner, name, body, stop_s, waves.name, probes, after_run=after_run))
    if waves.exists():
        waves.unlink()
    ngspice(deck)
    return waves, deck.with_suffix(".log").read_text(errors="replace")


def read_waves(path, stop_s, probes):
    waves = measure.read_wrdata(path, list(probes))
    if waves["time"][-1] < stop_s - 1e-12:
        raise CharacterisationError(f"{path.name}: the transient stopped at {waves['time'][-1]:.4e} s, "
                                    f"before {stop_s:.4e} s")
    return waves


# HELD CODES

HELD_EDGE = FIRST_SWEEP_PERIOD - (MARKER_PERIOD + 2)  # the pair that the sweep takes at code 0
HELD_STOP_S = CLOCK_START_S + (MARKER_PERIOD + 2 + HELD_EDGE + 4) * PERIOD_S


def held_delays(waves, vdd_v, nodes):
    """Delays of two edge pairs in turn at a held code, one in each divider state: through the
    trim (ckb to ckt), to the slicer clocks (ckb to ckp and ckn), from the source to the trim
    input and from the trim input to every chain node that a step loads. Delays are given in
    divider state 0, with the offset of state 1."""
    edges = trim_edges(waves, vdd_v)
    rise_passages, fall_passages = chain_passages(waves, vdd_v, nodes)
    pair = np.array([HELD_EDGE, HELD_EDGE + 1])
    if pair[-1] >= min(len(edges.ckb_rise), len(edges.ckb_fall), len(edges.ckp_rise)):
        raise MarkerError(f"edge {pair[-1]} after the marker was not simulated")
    phases = divider_phases(waves, vdd_v, edges.ckp_rise, pair)
    if phases[0] == phases[1]:
        raise CharacterisationError("the divider holds its state over two ckp edges")
    first, second = pair[np.argsort(phases)]
    first_rise = 2 * (MARKER_PERIOD + 2 + first)
    rise_s = true_delay(edges.ckb_rise, edges.ckp_rise, first)
    fall_s = true_delay(edges.ckb_fall, edges.ckn_rise, first)
    return {"trim_rise_s": true_delay(edges.ckb_rise, edges.ckt_rise, first),
            "trim_fall_s": true_delay(edges.ckb_fall, edges.ckt_fall, first),
            "rise_s": rise_s,
            "fall_s": fall_s,
            "rise_phase_offset_s": true_delay(edges.ckb_rise, edges.ckp_rise, second) - rise_s,
            "fall_phase_offset_s": true_delay(edges.ckb_fall, edges.ckn_rise, second) - fall_s,
            "source_rise_s": float(edges.ckb_rise[first] - source_edge_s(first_rise)),
            "source_fall_s": float(edges.ckb_fall[first] - source_edge_s(first_rise + 1)),
            "node_rise_s": {node: true_delay(edges.ckb_rise, passes_s, first)
                            for node, passes_s in rise_passages.items()},
            "node_fall_s": {node: true_delay(edges.ckb_fall, passes_s, first)
                            for node, passes_s in fall_passages.items()}}


def run_held(corner, run_dir, code, nodes, output_stages):
    lines = [held_line(step, step < code, corner.vdd_v) for step in range(STEPS)]
    probes = PROBES + chain_probes(nodes)
    path, _ = simulate(corner, run_dir, f"trim_code{code}", deck_body(corner.vdd_v, lines, output_stages),
                       HELD_STOP_S, probes)
    return held_delays(read_waves(path, HELD_STOP_S, probes), corner.vdd_v, nodes)


# SWEEP

def sweep_result(waves_path, log_text, schedule, vdd_v, nodes, first, last):
    """Rising-edge and falling-edge delay at every code of a sweep run, in divider state 0, with
    the state offsets of the held codes first and last."""
    waves = read_waves(waves_path, schedule.stop_s, PROBES + chain_probes(nodes))
    steps = range(len(schedule.change_s) - 1)
    line_on_s = parse_values(log_text, "trim_on", steps)
    late_s = line_on_s - np.array(schedule.change_s[1:])
    if np.any(np.abs(late_s) > LINE_TOLERANCE_S):
        raise CharacterisationError(f"a trim line crossed mid-supply {np.max(np.abs(late_s)) * 1e12:.1f} ps "
                                    "away from its schedule")
    change_s = np.concatenate([[schedule.change_s[0]], line_on_s])
    codes = change_s.size
    rise_offset_s = np.linspace(first["rise_phase_offset_s"], last["rise_phase_offset_s"], codes)
    fall_offset_s = np.linspace(first["fall_phase_offset_s"], last["fall_phase_offset_s"], codes)
    return code_delays(waves, vdd_v, change_s, nodes, rise_offset_s, fall_offset_s)


def run_sweep(corner, run_dir, schedule, nodes, first, last, output_stages):
    path, log_text = simulate(corner, run_dir, "trim_sweep",
                              deck_body(corner.vdd_v, sweep_lines(corner.vdd_v, schedule), output_stages),
                              schedule.stop_s,
                              PROBES + chain_probes(nodes), line_searches(corner.vdd_v, schedule))
    return sweep_result(path, log_text, schedule, corner.vdd_v, nodes, first, last)


# REPORT

def cpu_s(since):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return now.ru_utime - since.ru_utime + now.ru_stime - since.ru_stime


def main():
    corner = Corner.from_environment()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        netlist_text = corner.netlist.read_text()
        nodes = step_nodes(netlist_text)
        output_stages = clock_rx_output_stages(netlist_text)
        first = run_held(corner, corner.run_dir, 0, nodes, output_stages)
        last = run_held(corner, corner.run_dir, STEPS, nodes, output_stages)
        schedule = sweep_schedule(first, last, nodes)
        held_cpu_s = cpu_s(started)
        rise_s, fall_s = run_sweep(corner, corner.run_dir, schedule, nodes, first, last, output_stages)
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
    print(f"window_ps = {np.mean(np.diff(schedule.change_s)) * 1e12:.1f}")
    print(f"held_cpu_s = {held_cpu_s:.1f}")
    print(f"cpu_s = {cpu_s(started):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
