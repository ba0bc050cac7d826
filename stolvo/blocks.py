import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stolvo import measure, sources
from stolvo.lane import (FATAL_LOG, ROOT, UI_S, Corner, Timeline, bits_source, byte_sources, check_cells,
                         clock_source, kit_buffer, release_source)

PERIOD_S = 2 * UI_S
QUARTER_S = 4 * UI_S
BYTE_PERIOD_S = 8 * UI_S
STEP_S = 0.5e-12
CLOCK_EDGE_S = 15e-12
CLOCK_START_S = 0.5e-9
AGGRESSOR_START_S = 0.3e-9
AGGRESSOR_EDGE_S = 12e-12
TRIM_CODES = 81
REFERENCE_CODES = 64
PARALLEL_RUNS = 2
TRAN = ".tran 0.5p {stop:.4e} 0 2.5p uic"

# Serial bits of the edge run: zeros, 49 ones from bit 29, then zeros. Bit 29 opens on
# ck4_90 and bit 78 on ck4_180, so a bit index off by one or two shows as the wrong phase.
# The mux output settles to zeros only after the divider release, so the run starts late
# enough for 24 UI of zeros after that. The line settles low within 0.01 mV in 24 UI.
RISE_BIT = 29
FALL_BIT = 78
EDGE_RESPONSE_UI = FALL_BIT - RISE_BIT
SETTLED_UI = 24
LATEST_FIRST_BIT_S = 1.8e-9

# Coupled runs: the neighbour switches at bit 16 of its grid, the victim rose at bit 0.
COUPLING_BIT = 16
COUPLING_UI = 24

# Clock path: one charge-neutral marker period (high and low for a whole period each)
# names the edges, so that every delay is counted in whole periods.
MARKER_PERIOD = 12
CLOCK_SETTLED_S = 2.7e-9
TRIM_LEAD_S = 19e-12
TRIM_GUARD_BEFORE_S = 15e-12
TRIM_GUARD_AFTER_S = 8e-12
TRIM_LINE_DELAY_S = 8e-12
TRIM_LINE_SPREAD_S = 5e-12
MUX_DELAY_S = 25e-12  # mux and pin buffers, for the slicer clock phase only


class CharacterisationError(measure.MeasurementError):
    """A block run gave no usable figure."""


class MarkerError(measure.MeasurementError):
    """The clock marker is missing, garbled or followed by a lost or extra edge."""


class BitIndexError(measure.MeasurementError):
    """The serial bit that changed is not the one the byte pattern put there."""


class TrimWindowError(measure.MeasurementError):
    """No clock edge crossed the trim at one code without a code change in flight."""


# MEASUREMENTS

def resample(time_s, voltage_v, start_s, length_s, step_s=STEP_S):
    """Waveform on a uniform grid from start_s, length_s long."""
    count = int(round(length_s / step_s)) + 1
    instants_s = start_s + step_s * np.arange(count)
    return measure.sample_at(time_s, voltage_v, instants_s)


def mean_level(time_s, voltage_v, stop_s, span_s):
    """Average over the span that ends at stop_s, on a 0.5 ps grid."""
    return float(np.mean(resample(time_s, voltage_v, stop_s - span_s, span_s)))


def level_after_rise(time_s, voltage_v, low_v, high_v, after_s, delay_s):
    """Level delay_s after the first 50 % crossing of a rise from low_v to high_v."""
    if not high_v > low_v:
        raise CharacterisationError(f"settled high {high_v:.4f} V is not above low {low_v:.4f} V")
    crossings = measure.crossing_times(time_s, voltage_v, 0.5 * (low_v + high_v), "rise")
    crossings = crossings[crossings >= after_s]
    if crossings.size == 0:
        raise measure.NoCrossingError(f"no rise through mid-swing after {after_s:.4e} s")
    return float(measure.sample_at(time_s, voltage_v, [crossings[0] + delay_s])[0])


def latest_edge(edges_by_phase, instant_s):
    """Phase and time of the latest rising edge of any phase at or before instant_s."""
    latest_phase, latest_s = None, -math.inf
    for phase, edges in edges_by_phase.items():
        earlier = np.asarray(edges, dtype=float)
        earlier = earlier[earlier <= instant_s]
        if earlier.size and earlier[-1] > latest_s:
            latest_phase, latest_s = phase, float(earlier[-1])
    return latest_phase, latest_s


def opening_edge(change_s, inner_edges_s, port_edges_s, bit):
    """The ck4 rising edge at the slice port that opened the mux window of serial bit `bit`.

    inner_edges_s and port_edges_s map each phase (0, 90, 180, 270) to its rising
    crossings at the mux and at the port. The mux output changes less than one UI after
    the phase edge that opens its window, so that edge is the latest inner edge of any
    phase; it must be of phase 90 * (bit mod 4). Its port edge is the latest port edge of
    that phase less than one UI earlier.
    """
    expected = 90 * (bit % 4)
    for edges in (inner_edges_s, port_edges_s):
        if set(edges) != {0, 90, 180, 270}:
            raise measure.InvalidInputError(f"need the four ck4 phases, got {sorted(edges)}")
    phase, inner_s = latest_edge(inner_edges_s, change_s)
    if phase is None:
        raise BitIndexError(f"no ck4 edge before the change at {change_s:.4e} s")
    if phase != expected:
        raise BitIndexError(f"serial bit {bit} changed in the window of ck4_{phase}, "
                            f"expected ck4_{expected}")
    if change_s - inner_s >= UI_S:
        raise BitIndexError(f"the mux output changed {(change_s - inner_s) * 1e12:.1f} ps after "
                            "its opening edge, more than one UI")
    port = np.asarray(port_edges_s[phase], dtype=float)
    port = port[port <= inner_s]
    if port.size == 0 or inner_s - port[-1] >= UI_S:
        raise BitIndexError(f"no ck4_{phase} edge at the port within one UI before the mux")
    return float(port[-1])


def ones_run(rises_s, falls_s, shortest_s):
    """Rise and fall of the first high interval of the mux output at least shortest_s long."""
    rises = np.asarray(rises_s, dtype=float)
    falls = np.asarray(falls_s, dtype=float)
    for rise_s in rises:
        later = falls[falls > rise_s]
        if later.size == 0:
            break
        if later[0] - rise_s >= shortest_s:
            return float(rise_s), float(later[0])
    raise BitIndexError(f"the mux output never stays high for {shortest_s * 1e12:.0f} ps")


def marker_anchor(crossings_s, period_s, pattern, after_s=-math.inf):
    """Index of the first edge after the clock marker in one edge sequence.

    Only crossings after after_s count, so that start-up is left out. The marker is
    the first group of intervals longer than 1.25 periods; their lengths in periods
    must match pattern within a quarter period, two normal intervals must come before
    it, and every later interval must be one period within a quarter, so that no
    edge was lost or added after it.
    """
    crossings = np.asarray(crossings_s, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MarkerError("crossings must be finite and increasing")
    offset = int(np.searchsorted(crossings, after_s, side="right"))
    counted = crossings[offset:]
    if counted.size < len(pattern) + 4:
        raise MarkerError(f"{counted.size} crossings are too few to hold the marker")
    intervals = np.diff(counted) / period_s
    long = np.flatnonzero(intervals > 1.25)
    if long.size == 0:
        raise MarkerError("no marker in the edge sequence")
    first = int(long[0])
    last = first + len(pattern) - 1
    if first < 2:
        raise MarkerError("the marker has no normal period before it")
    group = intervals[first:last + 1]
    if group.size != len(pattern) or np.any(np.abs(group - np.asarray(pattern)) > 0.25):
        raise MarkerError(f"marker intervals {np.round(intervals[first:first + 3], 3).tolist()} periods, "
                          f"expected {list(pattern)}")
    before = intervals[first - 2:first]
    if np.any(np.abs(before - 1.0) > 0.25):
        raise MarkerError(f"intervals {np.round(before, 3).tolist()} before the marker are not one period")
    after = intervals[last + 1:]
    if after.size == 0:
        raise MarkerError("no edge follows the marker")
    if np.any(np.abs(after - 1.0) > 0.25):
        index = int(np.flatnonzero(np.abs(after - 1.0) > 0.25)[0])
        raise MarkerError(f"an edge is lost or added {index + 1} edges after the marker")
    return offset + last + 1


RISING_MARKER = (2.0,)
FALLING_MARKER = (1.5, 1.5)


# Start-up is over at every clock node three and a half periods before the marker
# leaves the port.
MARKER_SEARCH_S = CLOCK_START_S + (MARKER_PERIOD - 3.5) * PERIOD_S


def ordinal_edges(crossings_s, period_s, pattern, after_s=MARKER_SEARCH_S, node="clock"):
    """Edges from the first one after the marker, numbered from zero."""
    crossings = np.asarray(crossings_s, dtype=float)
    try:
        return crossings[marker_anchor(crossings, period_s, pattern, after_s):]
    except MarkerError as error:
        raise MarkerError(f"{node}: {error}") from None


def clean_ordinal(entry_s, exit_s, window_start_s, window_stop_s):
    """First edge that enters at or after window_start_s and leaves by window_stop_s."""
    count = min(len(entry_s), len(exit_s))
    entry = np.asarray(entry_s[:count], dtype=float)
    leave = np.asarray(exit_s[:count], dtype=float)
    if np.any(leave < entry):
        raise TrimWindowError("an edge leaves the trim before it enters")
    fits = np.flatnonzero((entry >= window_start_s) & (leave <= window_stop_s))
    if fits.size == 0:
        raise TrimWindowError(f"no edge crosses the trim between {window_start_s:.4e} and "
                              f"{window_stop_s:.4e} s")
    return int(fits[0])


def periodic_baseline(time_s, voltage_v, edge_s, period_s, length_s, step_s=STEP_S):
    """The period before edge_s repeated from edge_s on, for a waveform that is
    periodic with the slicer clocks until the edge."""
    count = int(round(length_s / step_s)) + 1
    offsets_s = step_s * np.arange(count)
    phases_s = edge_s - period_s + np.mod(offsets_s, period_s)
    return measure.sample_at(time_s, voltage_v, phases_s)


def parse_values(log_text, prefix, indices):
    """Values of the lines 'PREFIX INDEX VALUE', one for every index asked for."""
    found = {}
    for match in re.finditer(rf"(?m)^{prefix}\s+(\d+)\s+(\S+)\s*$", log_text):
        try:
            index, value = int(match.group(1)), float(match.group(2))
        except ValueError:
            raise CharacterisationError(f"garbled line: {match.group(0)!r}") from None
        found[index] = value
    missing = [index for index in indices if index not in found]
    if missing:
        raise CharacterisationError(f"{prefix}: no value for {missing[:8]}")
    return np.array([found[index] for index in indices])


# STIMULUS

def marker_clock_steps(vdd_v, stop_s):
    """Edge centres and steps of the lane's 8 GHz source, but with period MARKER_PERIOD high
    for a whole period and the next low for a whole period."""
    centres_s, steps_v = [], []
    period = 0
    while CLOCK_START_S + period * PERIOD_S < stop_s:
        rise_s = CLOCK_START_S + period * PERIOD_S
        if period == MARKER_PERIOD + 1:
            period += 1
            continue
        fall_s = rise_s + (PERIOD_S if period == MARKER_PERIOD else PERIOD_S / 2)
        centres_s += [rise_s + CLOCK_EDGE_S / 2, fall_s + CLOCK_EDGE_S / 2]
        steps_v += [vdd_v, -vdd_v]
        period += 1
    return centres_s, steps_v


def marker_clock_lines(name, node, vdd_v, stop_s):
    """The marker clock through the same pair of kit inverters as the lane's source."""
    expression = sources.steps_expression(0.0, *marker_clock_steps(vdd_v, stop_s), CLOCK_EDGE_S)
    return sources.source_lines(name, f"{name}_src", expression) + [
        f"xsrc1_{name} vss vdd_bench {name}_src {name}_b INVx2_ASAP7_75t_R",
        f"xsrc2_{name} vss vdd_bench {name}_b {node} INVx4_ASAP7_75t_R"]


def serial_bits(count):
    bits = np.zeros(count, dtype=np.int64)
    bits[RISE_BIT:FALL_BIT] = 1
    return bits


def bytes_of(bits):
    padded = np.concatenate([bits, np.zeros(-len(bits) % 8, dtype=np.int64)])
    return (padded.reshape(-1, 8) << np.arange(8)).sum(axis=1)


# DECKS

RX_DIE_SUPPLIES = ("vdd_rx", "vdd_clk_rx")


def supplies(vdd_v, names, vdd_rx_v=None):
    """Bench supplies; vdd_rx_v moves the RX die's supplies together, as they are one net there."""
    lines = []
    for supply in names:
        volts = vdd_rx_v if (supply in RX_DIE_SUPPLIES and vdd_rx_v is not None) else vdd_v
        lines.append(f"v{supply} {supply} 0 {volts}")
    lines.append("vvss vss 0 0")
    return lines


def wire(name, node, farads):
    return f"cw_{name} {node} vss {{{farads}*cap_scale*wire_scale}}"


def pad(name, node):
    return f"cpad_{name} {node} vss {{120f*cap_scale}}"


SPINE_TAPS = 17


def other_trim_input_lines(node, index, supply):
    """Input stage of another bit's delay_trim on a spine tap: its pass gate and split inverter."""
    def device(name, drain, gate, source, bulk, kind, fins):
        return (f"N{name} {drain} {gate} {source} {bulk} {kind} l=20n nfin={fins} asej={fins * 0.729e-15:.4g} "
                f"adej={fins * 0.729e-15:.4g} psej={fins * 5.4e-8:.4g} pdej={fins * 5.4e-8:.4g}")
    prefix = f"load{index}"
    return [device(f"{prefix}_pass_n", node, supply, f"{prefix}_a", "vss", "nmos_slvt", 12),
            device(f"{prefix}_pass_p", node, "vss", f"{prefix}_a", supply, "pmos_slvt", 12),
            device(f"{prefix}_inv_p", f"{prefix}_b", node, supply, supply, "pmos_slvt", 18),
            device(f"{prefix}_inv_n", f"{prefix}_b", node, "vss", "vss", "nmos_slvt", 18)]


def spine_lines(source, trim_input, supply, load_supply):
    """clock_spine from source to trim_input at its far tap, the other sixteen taps loaded by the
    input stages of the other bits' delay_trim, as in the RX top."""
    taps = [f"spine{tap}" for tap in range(SPINE_TAPS - 1)]
    lines = [f"xspine {source} {' '.join(taps)} {trim_input} {supply} vss clock_spine",
             "* TRIM INPUTS OF THE OTHER SIXTEEN BITS"]
    for index, node in enumerate(taps):
        lines += other_trim_input_lines(node, index, load_supply)
    return lines


def clock_path_lines(vdd_v, trim_nodes, loads):
    """ck8 port to ckp and ckn as in the slice tops, with its stated wire loads; this bit's
    delay_trim sits at the far tap of the spine."""
    lines = ["* FORWARDED CLOCK, TX SIDE",
             "xpin1_ck8 vss vdd_clk_tx ck8 pin_ck8_b INVx2_ASAP7_75t_R",
             "xpin2_ck8 vss vdd_clk_tx pin_ck8_b pin_ck8 INVx4_ASAP7_75t_R",
             wire("pin_ck8_b", "pin_ck8_b", "0.15f"), wire("pin_ck8", "pin_ck8", "0.15f"),
             "xpreclk pin_ck8 clk_up clk_dn vdd_clk_tx vss predriver",
             "xdrvclk clk_up clk_dn txclk_pad vdd_clk_tx vss driver_nn",
             wire("clk_up", "clk_up", "0.15f"), wire("clk_dn", "clk_dn", "0.15f"),
             wire("txclk_pad", "txclk_pad", "5f"), pad("txclk", "txclk_pad"),
             "xclkline txclk_pad rxclk_pad line2mm",
             "* FORWARDED CLOCK, RX SIDE",
             pad("rxclk", "rxclk_pad"),
             "xclkrx rxclk_pad ckr vdd_clk_rx vss clock_rx",
             wire("ckr", "ckr", "2f"),
             *spine_lines("ckr", "ckb", "vdd_clk_rx", "vdd_clk_rx"),
             "xtrim ckb " + " ".join(trim_nodes) + " ckt vdd_rx vss delay_trim",
             wire("ckt", "ckt", "0.15f"),
             "xbuf ckt ckp ckn vdd_rx vss clock_buf",
             wire("ckp", "ckp", "3f"), wire("ckn", "ckn", "3f")]
    if loads:
        lines += ["* CLOCK LOADS",
                  "xdiv ckp ckn div_rst c4m c4mb c4s c4sb rx_ck2 c2b rx_ck1 c1b vdd_rx vss clkdiv_rx",
                  "xsla ckp slicer_in slicer_ref qa qab vdd_rx vss slicer",
                  "xslb ckn slicer_in slicer_ref qb qbb vdd_rx vss slicer",
                  f"vslicer_in slicer_in 0 {0.3 * vdd_v:.4f}",
                  f"vslicer_ref slicer_ref 0 {0.25 * vdd_v:.4f}"]
        for node in ("c4m", "c4mb", "c4s", "c4sb"):
            lines.append(wire(node, node, "2f"))
        for node in ("c2b", "c1b", "qa", "qab", "qb", "qbb"):
            lines.append(wire(node, node, "0.15f"))
        for node in ("rx_ck2", "rx_ck1"):
            lines.append(f"xload_{node} vss vdd_bench {node} {node}_logic INVx2_ASAP7_75t_R")
            lines.append(wire(node, node, "2f"))
        release_s = Timeline().div_release_s
        lines += release_source("div_rst", "div_rst_src", vdd_v, release_s, CLOCK_EDGE_S)
        lines += kit_buffer("div_rst", "div_rst_src", "div_rst", "vdd_bench")
    return lines


def deck_text(corner, title, body, stop_s, probes, waves, tops=False, after_run=()):
    parts = [f"* Stolvo blocks: {title}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f".include {ROOT}/benches/channel_lines.sp"]
    if tops:
        parts.append(f".include {ROOT}/circuits/tops/stolvo_tx.sp")
    parts += body
    parts += transient_lines(TRAN.format(stop=stop_s), waves, probes, after_run)
    return "\n".join(parts) + "\n"


def transient_lines(tran, waves, probes, after_run=()):
    """The transient, its waves written in one table, then the lines after the run.

    Only the probes and the vectors that a meas line reads are kept. Every node of the lane
    deck takes 800 MB over its run."""
    return [".options klu", *sources.save_lines(saved_vectors(probes, after_run)), tran, ".control",
            "set wr_singlescale", "set wr_vecnames", "run", f"wrdata {waves} " + " ".join(probes),
            *after_run, ".endc", ".end"]


def saved_vectors(probes, control_lines=()):
    """The probes, then every vector that a meas line among the control lines reads, once each."""
    vectors = list(probes)
    for line in control_lines:
        if line.split(" ", 1)[0] == "meas":
            vectors += re.findall(r"\b[vi]\([^()]+\)", line)
    return list(dict.fromkeys(vectors))


@dataclass(frozen=True)
class Run:
    name: str
    deck: Path
    waves: Path
    probes: tuple
    stop_s: float


def write_run(corner, run_dir, name, body, stop_s, probes, tops=False, after_run=()):
    waves = run_dir / f"{name}_waves.txt"
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text(corner, name, body, stop_s, probes, waves.name, tops, after_run))
    return Run(name, deck, waves, tuple(probes), stop_s)


RUN_CPU_S = {}


def ngspice(deck, log_ok=None):
    """Run a deck in batch mode and keep its CPU time in RUN_CPU_S under the deck's name.

    The log must hold no fatal line of the lane's list, or pass log_ok when given."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_S[deck.stem] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if log_ok is not None:
        good = log_ok(text)
    else:
        fatal = FATAL_LOG.search(text)
        good = fatal is None
    if process.returncode != 0 or not good:
        raise CharacterisationError(f"{deck.stem}: ngspice failed; see {log}")


def simulate(run):
    """Run a deck and read its waves; a transient that stopped early fails."""
    if run.waves.exists():
        run.waves.unlink()
    ngspice(run.deck)
    waves = measure.read_wrdata(run.waves, list(run.probes))
    if waves["time"][-1] < run.stop_s - 1e-12:
        raise CharacterisationError(f"{run.name}: the transient stopped at {waves['time'][-1]:.4e} s, "
                                    f"before {run.stop_s:.4e} s")
    return waves


# CLOCK FRONT RUN

def front_deck(corner, run_dir):
    vdd = corner.vdd_v
    groups = TRIM_CODES // SWEEP_STRIDE
    stop_s = CLOCK_SETTLED_S + (groups + 6) * PERIOD_S
    body = supplies(vdd, ("vdd_clk_tx", "vdd_clk_rx", "vdd_rx", "vdd_bench"))
    body += ["* 8 GHZ SOURCE WITH MARKER"] + marker_clock_lines("ck8", "ck8", vdd, stop_s + PERIOD_S)
    body += clock_path_lines(vdd, [f"trim{step - step % SWEEP_STRIDE}" for step in range(80)], loads=False)

    # The marker passes the trim at code 0. A pulse next to the marker, narrowed by the
    # history of clock_rx, dies in the longest trim at ss with doubled wire loads, while
    # the steady clock passes; the code therefore climbs to 80 after the marker, one
    # group a period, which moves every edge by less than a quarter period.
    body.append("* CODE 0 TO 80 AFTER THE MARKER")
    for group in range(groups):
        step = group * SWEEP_STRIDE
        body += release_source(f"trim{step}", f"trim{step}_src", vdd, CLOCK_SETTLED_S + group * PERIOD_S,
                               CLOCK_EDGE_S)
        body.append(f"xtrim_driver{step} vss vdd_bench trim{step}_src trim{step} INVx2_ASAP7_75t_R")
    probes = ["v(ck8_src)", "v(ck8)", "v(rxclk_pad)", "v(ckb)", "v(ckt)"]
    return write_run(corner, run_dir, "clock_front", body, stop_s, probes)


@dataclass(frozen=True)
class Front:
    ck8_rise0_s: float
    kit_delay_s: float
    pad_delay_s: float
    ckb_rise_s: float
    trim_delay_max_s: float
    ckb_high_max_s: float


def measure_front(corner, waves):
    """Lane ck8 timing, the clock pad delay and the longest trim delay, for the schedules."""
    time_s = waves["time"]
    half_v = corner.vdd_v / 2
    port_rise = measure.crossing_times(time_s, waves["v(ck8)"], half_v, "rise")
    port_rise = port_rise[port_rise > CLOCK_START_S]
    before_marker = port_rise[port_rise < CLOCK_START_S + (MARKER_PERIOD + 0.5) * PERIOD_S]
    if before_marker.size < MARKER_PERIOD:
        raise CharacterisationError(f"only {before_marker.size} ck8 edges before the marker")
    lane_edges = np.arange(before_marker.size)
    phases_s = before_marker - lane_edges * PERIOD_S
    ck8_rise0_s = float(np.median(phases_s[1:]))
    kit_delay_s = ck8_rise0_s - (CLOCK_START_S + CLOCK_EDGE_S / 2)

    pad_v = waves["v(rxclk_pad)"]
    settled = time_s > CLOCK_SETTLED_S
    pad_mid_v = 0.5 * (pad_v[settled].max() + pad_v[settled].min())
    def edges(probe, level_v, edge, pattern):
        return ordinal_edges(measure.crossing_times(time_s, waves[probe], level_v, edge),
                             PERIOD_S, pattern, node=f"{edge} of {probe}")

    port = ordinal_edges(port_rise, PERIOD_S, RISING_MARKER, node="rise of v(ck8)")
    pad = edges("v(rxclk_pad)", pad_mid_v, "rise", RISING_MARKER)
    ckb = edges("v(ckb)", half_v, "rise", RISING_MARKER)
    ckt_rise = edges("v(ckt)", half_v, "rise", RISING_MARKER)
    ckb_fall = edges("v(ckb)", half_v, "fall", FALLING_MARKER)
    ckt_fall = edges("v(ckt)", half_v, "fall", FALLING_MARKER)
    last = min(len(ckt_rise), len(ckb), len(ckt_fall), len(ckb_fall)) - 1
    trim_delay_max_s = max(ckt_rise[last] - ckb[last], ckt_fall[last] - ckb_fall[last])
    return Front(ck8_rise0_s=ck8_rise0_s, kit_delay_s=kit_delay_s,
                 pad_delay_s=float(pad[min(len(pad), len(port)) - 1] - port[min(len(pad), len(port)) - 1]),
                 ckb_rise_s=float(ckb[-1]), trim_delay_max_s=float(trim_delay_max_s),
                 ckb_high_max_s=ckb_high_max_s(ckb, ckb_fall))


def ckb_high_max_s(rise_s, fall_s):
    """Longest high time at the trim input, each rise paired with the first fall after it."""
    rise = np.asarray(rise_s, dtype=float)
    fall = np.asarray(fall_s, dtype=float)
    following = np.searchsorted(fall, rise, side="right")
    paired = following < fall.size
    if not np.any(paired):
        raise CharacterisationError("no falling edge of ckb follows a rising one")
    return float(np.max(fall[following[paired]] - rise[paired]))


# TRIM SWEEP

# The sweep measures every SWEEP_STRIDE-th code in one transient and the map between them is
# interpolated, which keeps the bench within its CPU budget. The trim bench measures every code.
SWEEP_STRIDE = 8
SWEEP_CODES = tuple(range(0, TRIM_CODES, SWEEP_STRIDE))


def trim_driver(step, high, vdd_v):
    """A trim line held by a kit inverter, as in the sweep, and not by a tie cell.

    A trim line may carry the load current of its steps, and a tie cell holds it more
    weakly than an inverter. With the first delay_trim, whose steps loaded their lines,
    41 lines high on tie cells gave 1.8 ps less delay at ss than on inverters."""
    return [f"vtrim{step} trim{step}_src 0 {0.0 if high else vdd_v}",
            f"xtrim_driver{step} vss vdd_bench trim{step}_src trim{step} INVx2_ASAP7_75t_R"]


def held_code_lines(code, vdd_v):
    """Trim nodes and drivers of a code held for the whole run.

    As in the sweep, the lines of one group of SWEEP_STRIDE steps that sit at one level
    share a node and a kit inverter, which leaves 10 or 11 inverters in place of 80."""
    nodes, lines = [], []
    for step in range(80):
        group_start = step - step % SWEEP_STRIDE
        first = max(group_start, code) if step >= code else group_start
        nodes.append(f"trim{first}")
        if first == step:
            lines += trim_driver(step, step < code, vdd_v)
    return nodes, lines


@dataclass(frozen=True)
class Schedule:
    codes: tuple
    start_s: float
    window_s: float

    def change_s(self, position):
        """Nominal instant at which the trim lines take the code at this position of the sweep;
        the first code holds from the start of the run."""
        return self.start_s + position * self.window_s


def trim_schedule(front, codes):
    """Code changes TRIM_LEAD_S before a rising edge at the trim input ckb, each code held for
    whole periods that fit the rise and the fall after it through the longest trim delay.

    Whole periods put a rising edge first in every window; with half periods every other
    window began on a falling edge, whose lead was shorter by the duty error of ckb. The
    lead exceeds the guard of the edge choice, so a ckb edge that comes a fraction of a
    picosecond earlier than in the clock front run still counts, and the spread covers
    a trim line that switches a few picoseconds off its schedule."""
    need_s = (TRIM_LEAD_S + max(UI_S, front.ckb_high_max_s) + front.trim_delay_max_s
              + TRIM_GUARD_AFTER_S + TRIM_LINE_SPREAD_S)
    halves = 2 * max(2, math.ceil(need_s / PERIOD_S))
    periods = math.ceil((CLOCK_SETTLED_S + TRIM_LEAD_S - front.ckb_rise_s) / PERIOD_S)
    start_s = front.ckb_rise_s + periods * PERIOD_S - TRIM_LEAD_S
    return Schedule(codes=tuple(codes), start_s=start_s, window_s=halves * UI_S)


def switching_steps(schedule, position):
    """Trim lines that go high when the sweep moves to this position."""
    return range(schedule.codes[position - 1], schedule.codes[position])


def sweep_deck(corner, run_dir, schedule):
    vdd = corner.vdd_v
    positions = range(1, len(schedule.codes))
    stop_s = schedule.change_s(len(schedule.codes)) + PERIOD_S
    body = supplies(vdd, ("vdd_clk_tx", "vdd_clk_rx", "vdd_rx", "vdd_bench"))
    body += ["* 8 GHZ SOURCE WITH MARKER"] + marker_clock_lines("ck8", "ck8", vdd, stop_s + PERIOD_S)
    # The lines that switch together share one node, driven by one kit inverter for each line,
    # so the node switches as fast as a line on its own inverter under 36-fin trim steps.
    first_step = {}
    for position in positions:
        for step in switching_steps(schedule, position):
            first_step[step] = schedule.codes[position - 1]
    nodes = [f"trim{first_step.get(step, step)}" for step in range(80)]
    body += clock_path_lines(vdd, nodes, loads=True)
    body.append("* TRIM LINES, ONE SWEEP CODE PER WINDOW")
    for position in positions:
        step = schedule.codes[position - 1]
        fall_s = schedule.change_s(position) - TRIM_LINE_DELAY_S - CLOCK_EDGE_S / 2
        body += release_source(f"trim{step}", f"trim{step}_src", vdd, fall_s, CLOCK_EDGE_S)
        body += [f"xtrim_driver{line} vss vdd_bench trim{step}_src trim{step} INVx2_ASAP7_75t_R"
                 for line in switching_steps(schedule, position)]
    for step in range(80):
        if step not in first_step:
            body += trim_driver(step, step < schedule.codes[0], vdd)
    # The search for each line's rise starts a period before its schedule, because every
    # line spikes through mid-supply in the first femtoseconds after power-up.
    after_run = []
    for position in positions:
        step = schedule.codes[position - 1]
        search_s = schedule.change_s(position) - PERIOD_S
        after_run += ["let trim_on = -1",
                      f"meas tran trim_on when v(trim{step})={vdd / 2:.4f} rise=1 td={search_s:.5e}",
                      f"echo trim_on {step} $&trim_on"]
    probes = ["v(ck8)", "v(ckb)", "v(ckt)", "v(ckp)", "v(ckn)"]
    return write_run(corner, run_dir, "trim_sweep", body, stop_s, probes, after_run=after_run)


def run_sweep(corner, run_dir, schedule):
    """ckp and ckn delays at every code, interpolated between the codes of the sweep."""
    run = sweep_deck(corner, run_dir, schedule)
    waves = simulate(run)
    positions = range(1, len(schedule.codes))
    first_steps = [schedule.codes[position - 1] for position in positions]
    line_on_s = parse_values(run.deck.with_suffix(".log").read_text(errors="replace"), "trim_on",
                             first_steps)
    late_s = line_on_s - np.array([schedule.change_s(position) for position in positions])
    if np.any(np.abs(late_s) > 15e-12):
        raise CharacterisationError(f"a trim line switched {np.max(np.abs(late_s)) * 1e12:.1f} ps "
                                    "away from its schedule")
    change_s = np.concatenate([[schedule.change_s(0)], line_on_s])
    edges = clock_edges(waves, corner.vdd_v, corner.vdd_v)
    ckp_sweep_s, ckn_sweep_s = sweep_delays(edges, change_s)
    for name, delays_s in (("ckp", ckp_sweep_s), ("ckn", ckn_sweep_s)):
        if np.any(np.diff(delays_s) <= 0):
            raise CharacterisationError(f"the {name} delay does not grow from sweep code to code")
    codes = np.arange(TRIM_CODES)
    return (np.interp(codes, schedule.codes, ckp_sweep_s),
            np.interp(codes, schedule.codes, ckn_sweep_s), port_duty_error_s(edges))


@dataclass(frozen=True)
class ClockEdges:
    port_rise: np.ndarray
    port_fall: np.ndarray
    ckb_rise: np.ndarray
    ckb_fall: np.ndarray
    ckt_rise: np.ndarray
    ckt_fall: np.ndarray
    ckp_rise: np.ndarray
    ckn_rise: np.ndarray


def clock_edges(waves, vdd_v, vdd_rx_v):
    """Crossings of every clock node, numbered from the first edge after the marker.

    ckp follows ck8 and ckn is its complement, so ckn rises on the falling pattern."""
    time_s = waves["time"]

    def edges(probe, level_v, edge, pattern):
        return ordinal_edges(measure.crossing_times(time_s, waves[probe], level_v, edge),
                             PERIOD_S, pattern, node=f"{edge} of {probe}")

    return ClockEdges(
        port_rise=edges("v(ck8)", vdd_v / 2, "rise", RISING_MARKER),
        port_fall=edges("v(ck8)", vdd_v / 2, "fall", FALLING_MARKER),
        ckb_rise=edges("v(ckb)", vdd_rx_v / 2, "rise", RISING_MARKER),
        ckb_fall=edges("v(ckb)", vdd_rx_v / 2, "fall", FALLING_MARKER),
        ckt_rise=edges("v(ckt)", vdd_rx_v / 2, "rise", RISING_MARKER),
        ckt_fall=edges("v(ckt)", vdd_rx_v / 2, "fall", FALLING_MARKER),
        ckp_rise=edges("v(ckp)", vdd_rx_v / 2, "rise", RISING_MARKER),
        ckn_rise=edges("v(ckn)", vdd_rx_v / 2, "rise", FALLING_MARKER))


def true_delay(source_s, image_s, ordinal):
    if ordinal >= len(source_s) or ordinal >= len(image_s):
        raise MarkerError(f"edge {ordinal} after the marker was not simulated")
    delay_s = image_s[ordinal] - source_s[ordinal]
    if delay_s <= 0:
        raise MarkerError(f"edge {ordinal} arrives before it leaves ({delay_s * 1e12:.1f} ps)")
    return float(delay_s)


def window_ordinals(edges, change_s):
    """Ordinals of the first rising and first falling edge that cross the trim inside each
    code's window, a guard after the code took effect and a guard before the next; the
    last code's window is as long as the one before."""
    bounds_s = list(change_s) + [change_s[-1] + (change_s[-1] - change_s[-2])]
    rises, falls = [], []
    for code in range(len(change_s)):
        start_s = bounds_s[code] + TRIM_GUARD_BEFORE_S
        stop_s = bounds_s[code + 1] - TRIM_GUARD_AFTER_S
        rises.append(clean_ordinal(edges.ckb_rise, edges.ckt_rise, start_s, stop_s))
        falls.append(clean_ordinal(edges.ckb_fall, edges.ckt_fall, start_s, stop_s))
    return rises, falls


def sweep_delays(edges, change_s):
    """ckp and ckn delay at every code from the edges that crossed the trim inside
    the code's window; change_s[c] is the measured instant code c took effect."""
    rises, falls = window_ordinals(edges, change_s)
    ckp_s = [true_delay(edges.port_rise, edges.ckp_rise, rise) for rise in rises]
    ckn_s = [true_delay(edges.port_fall, edges.ckn_rise, fall) for fall in falls]
    return np.array(ckp_s), np.array(ckn_s)


def port_duty_error_s(edges):
    count = min(len(edges.port_rise), len(edges.port_fall))
    return float(np.median(edges.port_fall[:count] - edges.port_rise[:count]) - UI_S)


# CLOCK PATH AT ONE CODE

def clock_path_delay(corner, run_dir, code, vdd_rx_v):
    """ckp and ckn delay from the ck8 port at one trim code and one vdd_rx."""
    run_dir = Path(run_dir)
    vdd = corner.vdd_v
    stop_s = CLOCK_SETTLED_S + 6 * PERIOD_S
    body = supplies(vdd, ("vdd_clk_tx", "vdd_clk_rx", "vdd_rx", "vdd_bench"), vdd_rx_v=vdd_rx_v)
    body += ["* 8 GHZ SOURCE WITH MARKER"] + marker_clock_lines("ck8", "ck8", vdd, stop_s + PERIOD_S)
    nodes, drivers = held_code_lines(code, vdd)
    body += clock_path_lines(vdd, nodes, loads=True)
    body += [f"* CODE {code}"] + drivers
    name = f"clock_path_code{code}_{round(vdd_rx_v * 1e4)}e-4v"
    probes = ["v(ck8)", "v(ckb)", "v(ckt)", "v(ckp)", "v(ckn)"]
    waves = simulate(write_run(corner, run_dir, name, body, stop_s, probes))
    edges = clock_edges(waves, vdd, vdd_rx_v)
    rise = int(np.flatnonzero(edges.port_rise >= CLOCK_SETTLED_S)[0])
    fall = int(np.flatnonzero(edges.port_fall >= CLOCK_SETTLED_S)[0])
    return (true_delay(edges.port_rise, edges.ckp_rise, rise),
            true_delay(edges.port_fall, edges.ckn_rise, fall))


# REFERENCES

def reference_deck(corner, run_dir):
    """DC sweep of the code, both trees at the same code, each point solved from the last.

    Behavioural sources split the swept code into its bits, and kit inverters drive
    the code lines, so the ladder sees the same source as in the lane."""
    vdd = corner.vdd_v
    body = supplies(vdd, ("vdd_rx", "vdd_bench"))
    body += ["* CODE LINES THROUGH KIT INVERTERS", "vcode code 0 0"]
    for bit in range(6):
        weight = 2 ** bit
        body.append(f"bcode{bit} code{bit}_b 0 v={vdd}*(1-floor(v(code)/{weight}+0.01)"
                    f"+2*floor(v(code)/{2 * weight}+0.01))")
        for ladder in ("a", "b"):
            body.append(f"xcode_{ladder}{bit} vss vdd_bench code{bit}_b ref_{ladder}{bit} "
                        "INVx2_ASAP7_75t_R")
    body += ["xref " + " ".join(f"ref_a{bit}" for bit in range(6)) + " "
             + " ".join(f"ref_b{bit}" for bit in range(6)) + " ref_a ref_b vdd_rx vss ref_ladder",
             wire("ref_a", "ref_a", "2f"), wire("ref_b", "ref_b", "2f"),
             "* SLICER LOADS",
             "xtie_ck vss vdd_bench slicer_ck TIELOx1_ASAP7_75t_R",
             f"vslicer_in slicer_in 0 {0.3 * vdd:.4f}",
             "xsla slicer_ck slicer_in ref_a qa qab vdd_rx vss slicer",
             "xslb slicer_ck slicer_in ref_b qb qbb vdd_rx vss slicer",
             # Plain Newton iteration fails at every code, so noopiter skips those 100
             # iterations a code and goes straight to gmin stepping.
             ".options klu noopiter",
             ".control",
             f"dc vcode 0 {REFERENCE_CODES - 1} 1",
             "wrdata references.txt v(ref_a) v(ref_b)",
             ".endc",
             ".end"]
    text = "\n".join(["* Stolvo blocks: references", f".include {corner.header}",
                      f".include {corner.netlist}"] + body) + "\n"
    deck = Path(run_dir) / "references.sp"
    deck.write_text(text)
    return deck


def read_references(path):
    """ref_a and ref_b at codes 0 to 63 from the wrdata file of the code sweep."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"cannot read {path}: {error}") from None
    if rows.shape != (REFERENCE_CODES, 4):
        raise CharacterisationError(f"{path} holds {rows.shape} values, expected "
                                    f"{REFERENCE_CODES} rows of code, ref_a, code, ref_b")
    if not np.allclose(rows[:, 0], np.arange(REFERENCE_CODES)) or not np.allclose(rows[:, 2], rows[:, 0]):
        raise CharacterisationError(f"{path} does not list codes 0 to {REFERENCE_CODES - 1} in order")
    if not np.all(np.isfinite(rows)):
        raise CharacterisationError(f"{path} holds a non-finite level")
    return rows[:, 1], rows[:, 3]


def gmin_stepping_log_ok(text):
    """True when the log has no fatal line besides singular-matrix warnings met inside
    dynamic gmin stepping, and every gmin stepping it started completed."""
    started = text.count("Starting dynamic gmin stepping")
    completed = text.count("Dynamic gmin stepping completed")
    if started != completed or re.search(r"(?i)gmin stepping failed|no convergence", text):
        return False
    for match in FATAL_LOG.finditer(text):
        if not re.match(r"(?i)warning: singular matrix", match.group(0)):
            return False
    return True


def run_references(corner, run_dir):
    deck = reference_deck(corner, run_dir)
    results = Path(run_dir) / "references.txt"
    if results.exists():
        results.unlink()
    # The ladder's selector trees solve at DC only through gmin stepping, which warns of a
    # singular matrix on the way. Those warnings pass, a stepping that failed does not.
    ngspice(deck, log_ok=gmin_stepping_log_ok)
    ref_a_v, ref_b_v = read_references(results)
    for name, levels in (("ref_a", ref_a_v), ("ref_b", ref_b_v)):
        if levels.min() <= 0 or levels.max() >= corner.vdd_v:
            raise CharacterisationError(f"{name} leaves the supply range: {levels.min():.4f} "
                                        f"to {levels.max():.4f} V")
    return ref_a_v, ref_b_v


# SLICER CLOCKS FOR THE DATA RUNS

def slicer_clock_lines(front, vdd_v):
    """ckp rising at the middle of the data bit at the slicer input, ckn half a period later.

    The data reach the far pad about one clock pad delay after their ck4 edge, plus
    the mux, so the clocks sit where training puts them, at the eye centre."""
    centre_s = front.ck8_rise0_s + front.pad_delay_s + MUX_DELAY_S + UI_S / 2
    delay_s = CLOCK_START_S + np.mod(centre_s - front.kit_delay_s - CLOCK_START_S
                                     - CLOCK_EDGE_S / 2, PERIOD_S)
    return (clock_source("slicer_ckp", "ckp", PERIOD_S, delay_s, vdd_v)
            + clock_source("slicer_ckn", "ckn", PERIOD_S, delay_s + UI_S, vdd_v)
            + [wire("ckp", "ckp", "3f"), wire("ckn", "ckn", "3f")])


def slicer_lines(suffix, node, references):
    ref_a_v, ref_b_v = references
    return [f"xsla{suffix} ckp {node} ref_a{suffix} qa{suffix} qab{suffix} vdd_rx vss slicer",
            f"xslb{suffix} ckn {node} ref_b{suffix} qb{suffix} qbb{suffix} vdd_rx vss slicer",
            f"vref_a{suffix} ref_a{suffix} 0 {ref_a_v:.5f}",
            f"vref_b{suffix} ref_b{suffix} 0 {ref_b_v:.5f}"] + [
        wire(f"q{name}{suffix}", f"q{name}{suffix}", "0.15f") for name in ("a", "ab", "b", "bb")]


def line_driver(name, source, supply):
    return [f"xpre_{name} {source} {name}_up {name}_dn {supply} vss predriver",
            f"xdrv_{name} {name}_up {name}_dn {name}_pad {supply} vss driver_nn",
            pad(name, f"{name}_pad"), wire(f"{name}_pad", f"{name}_pad", "5f")]


# EDGE RUN

def tx_lines(corner, timeline, byte_expressions):
    """The TX top on the lane's clocks, divider reset, byte sources and logic loads."""
    vdd = corner.vdd_v
    body = supplies(vdd, ("vdd_tx", "vdd_rx", "vdd_clk_tx", "vdd_bench", "vdd_aggressor"))
    body.append("* QUARTER-RATE PHASES AND FORWARDED CLOCK")
    for phase in (0, 90, 180, 270):
        body += clock_source(f"ck4_{phase}", f"ck4_{phase}", QUARTER_S,
                             CLOCK_START_S + phase / 360 * QUARTER_S, vdd)
    body += clock_source("ck8", "ck8", PERIOD_S, CLOCK_START_S, vdd)
    body.append("* DIVIDER RESET")
    release_s = timeline.div_release_s
    body += release_source("div_rst", "div_rst_src", vdd, release_s, CLOCK_EDGE_S)
    body += kit_buffer("div_rst", "div_rst_src", "div_rst", "vdd_bench")
    body.append("* BYTES")
    for bit in range(8):
        body += sources.source_lines(f"tx_logic{bit}", f"tx_logic{bit}", byte_expressions[bit])
        body += kit_buffer(f"tx_d{bit}", f"tx_logic{bit}", f"tx_d{bit}", "vdd_bench")
        body.append(wire(f"tx_d{bit}", f"tx_d{bit}", "2f"))
    for node in ("tx_ck2", "tx_ck1"):
        body.append(f"xload_{node} vss vdd_bench {node} {node}_logic INVx2_ASAP7_75t_R")
        body.append(wire(node, node, "2f"))
    body += ["* TX",
             "xtx ck4_0 ck4_90 ck4_180 ck4_270 ck8 div_rst "
             + " ".join(f"tx_d{bit}" for bit in range(8))
             + " tx_ck2 tx_ck1 tx_pad txclk_pad vdd_tx vdd_clk_tx vss stolvo_tx"]
    return body


def tx_clock_deck(corner, run_dir, timeline):
    """The TX with its bytes held at zero, for the tx_ck2 edges that launch the bytes."""
    stop_s = timeline.first_ck2_s + 2 * BYTE_PERIOD_S
    body = tx_lines(corner, timeline, ["0"] * 8)
    body += ["* PADS", "ctx_pad tx_pad vss {245f*cap_scale}", "ctxclk_pad txclk_pad vss {245f*cap_scale}"]
    return write_run(corner, run_dir, "tx_clock", body, stop_s, ["v(tx_ck2)"], tops=True)


def measure_tx_clock(corner, waves, timeline):
    """First tx_ck2 rising edge after the divider release."""
    edges = measure.crossing_times(waves["time"], waves["v(tx_ck2)"], corner.vdd_v / 2, "rise")
    edges = edges[edges > timeline.div_release_s]
    if edges.size < 2 or abs(edges[1] - edges[0] - BYTE_PERIOD_S) > 5e-12:
        raise CharacterisationError(f"tx_ck2 edges {np.round(edges * 1e12, 1)} ps do not run at 2 GHz")
    return float(edges[0])


def edge_deck(corner, run_dir, front, references, timeline, first_ck2_s):
    vdd = corner.vdd_v
    stop_s = LATEST_FIRST_BIT_S + (FALL_BIT + EDGE_RESPONSE_UI) * UI_S + 0.1e-9
    byte_count = math.ceil((stop_s - first_ck2_s) / BYTE_PERIOD_S)
    edges_s = first_ck2_s + BYTE_PERIOD_S * np.arange(byte_count)
    values = bytes_of(serial_bits(8 * byte_count))
    body = tx_lines(corner, timeline, byte_sources(edges_s, values, timeline.launch_s, vdd))
    body += ["* CHANNEL",
             "xbundle agg_a_pad tx_pad agg_b_pad agg_a_far rx_pad agg_b_far bundle2mm",
             "xclkline txclk_pad rxclk_pad line2mm", pad("rxclk", "rxclk_pad"),
             "* QUIET NEIGHBOURS"]
    for name in ("agg_a", "agg_b"):
        body.append(f"xtie_{name} vss vdd_aggressor {name}_in TIELOx1_ASAP7_75t_R")
        body += line_driver(name, f"{name}_in", "vdd_aggressor")
        body += [pad(f"{name}_far", f"{name}_far"), wire(f"{name}_far", f"{name}_far", "3f")]
    body += ["* RX PAD AND SLICERS", pad("rx", "rx_pad"), wire("rx_pad", "rx_pad", "3f")]
    body += slicer_clock_lines(front, vdd)
    body += slicer_lines("", "rx_pad", references)
    probes = (["v(rx_pad)", "v(xtx.serial)", "v(tx_ck2)"] + [f"v(ck4_{phase})" for phase in (0, 90, 180, 270)]
              + [f"v(xtx.ph{phase})" for phase in (0, 90, 180, 270)])
    return write_run(corner, run_dir, "edges", body, stop_s, probes, tops=True)


@dataclass(frozen=True)
class Edges:
    rise_v: np.ndarray
    fall_v: np.ndarray
    settled_low_v: float
    settled_high_v: float
    one_ui_after_lone_rise_v: float
    first_bit_boundary_s: float
    tx_ck2_rise_s: list
    launch_offset_s: float


def measure_edges(corner, waves, timeline, first_ck2_s):
    time_s = waves["time"]
    half_v = corner.vdd_v / 2

    # TX CLOCK AND BYTE LAUNCH
    ck2_rise = measure.crossing_times(time_s, waves["v(tx_ck2)"], half_v, "rise")
    ck2_rise = ck2_rise[ck2_rise > timeline.div_release_s]
    if ck2_rise.size < 4:
        raise CharacterisationError(f"only {ck2_rise.size} tx_ck2 edges after the divider release")
    if abs(ck2_rise[0] - first_ck2_s) > 2e-12:
        raise CharacterisationError(f"tx_ck2 rose {(ck2_rise[0] - first_ck2_s) * 1e12:.1f} ps away from "
                                    "the edge that launched the bytes")
    launch_offset_s = first_ck2_s + timeline.launch_s - ck2_rise[0]
    if not 0 < launch_offset_s < 150e-12:
        raise BitIndexError(f"byte 0 enters {launch_offset_s * 1e12:.1f} ps after the first tx_ck2 "
                            "edge, outside the 0 to 150 ps launch window")
    periods = np.diff(ck2_rise[:4])
    if np.any(np.abs(periods - BYTE_PERIOD_S) > 5e-12):
        raise CharacterisationError(f"tx_ck2 periods {np.round(periods * 1e12, 1)} ps")

    # BIT INDEX
    port_edges = {phase: measure.crossing_times(time_s, waves[f"v(ck4_{phase})"], half_v, "rise")
                  for phase in (0, 90, 180, 270)}
    inner_edges = {phase: measure.crossing_times(time_s, waves[f"v(xtx.ph{phase})"], half_v, "rise")
                   for phase in (0, 90, 180, 270)}
    serial_v = waves["v(xtx.serial)"]
    serial_rise = measure.crossing_times(time_s, serial_v, half_v, "rise")
    serial_fall = measure.crossing_times(time_s, serial_v, half_v, "fall")
    run_rise_s, run_fall_s = ones_run(serial_rise, serial_fall, (FALL_BIT - RISE_BIT - 2) * UI_S)
    rise_zero_s = opening_edge(run_rise_s, inner_edges, port_edges, RISE_BIT)
    fall_zero_s = opening_edge(run_fall_s, inner_edges, port_edges, FALL_BIT)
    run_ui = (fall_zero_s - rise_zero_s) / UI_S
    if abs(run_ui - (FALL_BIT - RISE_BIT)) > 0.25:
        raise BitIndexError(f"the run of ones lasts {run_ui:.2f} UI, the bytes hold "
                            f"{FALL_BIT - RISE_BIT}")
    settled = (time_s >= rise_zero_s - SETTLED_UI * UI_S) & (time_s <= run_rise_s - 5e-12)
    if rise_zero_s < SETTLED_UI * UI_S or serial_v[settled].max() >= half_v:
        raise CharacterisationError(f"the mux output was not low for {SETTLED_UI} UI before the run of ones")
    if fall_zero_s + EDGE_RESPONSE_UI * UI_S > time_s[-1]:
        raise CharacterisationError("the run stops before the fall response is complete")

    # RESPONSES AND LEVELS
    rx_v = waves["v(rx_pad)"]
    length_s = EDGE_RESPONSE_UI * UI_S
    low_v = mean_level(time_s, rx_v, rise_zero_s, PERIOD_S)
    high_v = mean_level(time_s, rx_v, fall_zero_s, PERIOD_S)
    one_ui_v = level_after_rise(time_s, rx_v, low_v, high_v, rise_zero_s, UI_S)
    return Edges(rise_v=resample(time_s, rx_v, rise_zero_s, length_s),
                 fall_v=resample(time_s, rx_v, fall_zero_s, length_s),
                 settled_low_v=low_v, settled_high_v=high_v, one_ui_after_lone_rise_v=one_ui_v,
                 first_bit_boundary_s=float(rise_zero_s - RISE_BIT * UI_S),
                 tx_ck2_rise_s=[float(edge) for edge in ck2_rise[:4]],
                 launch_offset_s=float(launch_offset_s))


# COUPLED RUN

# Victim state and the neighbour's bits on its grid: low before and after, or high from bit 0.
BUNDLES = {
    "low_rise": (0, "rise"), "low_fall": (0, "fall"),
    "high_rise": (1, "rise"), "high_fall": (1, "fall"),
    "high_quiet_low": (1, None), "high_quiet_high": (1, "held"),
}


def neighbour_bits(motion):
    bits = np.zeros(COUPLING_BIT + COUPLING_UI + 8, dtype=np.int64)
    if motion == "rise":
        bits[COUPLING_BIT:] = 1
    elif motion in ("fall", "held"):
        bits[:COUPLING_BIT if motion == "fall" else None] = 1
    return bits


def coupling_deck(corner, run_dir, front, references):
    vdd = corner.vdd_v
    stop_s = AGGRESSOR_START_S + (COUPLING_BIT + COUPLING_UI) * UI_S + 0.1e-9
    body = supplies(vdd, ("vdd_tx", "vdd_rx", "vdd_bench", "vdd_aggressor"))
    body += ["* SLICER CLOCKS"] + slicer_clock_lines(front, vdd)
    probes = []
    for name, (victim_high, motion) in BUNDLES.items():
        body.append(f"* BUNDLE {name.upper()}")
        victim, neighbour, quiet = f"victim_{name}", f"near_{name}", f"quiet_{name}"
        if victim_high:
            body += bits_source(victim, f"{victim}_src", [1], UI_S, vdd, AGGRESSOR_EDGE_S,
                                AGGRESSOR_START_S)
            body += kit_buffer(victim, f"{victim}_src", f"{victim}_in", "vdd_tx")
        else:
            body.append(f"xtie_{victim} vss vdd_tx {victim}_in TIELOx1_ASAP7_75t_R")
        if motion is None:
            body.append(f"xtie_{neighbour} vss vdd_aggressor {neighbour}_in TIELOx1_ASAP7_75t_R")
        else:
            body += bits_source(neighbour, f"{neighbour}_src", neighbour_bits(motion), UI_S, vdd,
                                AGGRESSOR_EDGE_S, AGGRESSOR_START_S)
            body += kit_buffer(neighbour, f"{neighbour}_src", f"{neighbour}_in", "vdd_aggressor")
            probes.append(f"v({neighbour}_in)")
        body.append(f"xtie_{quiet} vss vdd_aggressor {quiet}_in TIELOx1_ASAP7_75t_R")
        body += line_driver(victim, f"{victim}_in", "vdd_tx")
        body += line_driver(neighbour, f"{neighbour}_in", "vdd_aggressor")
        body += line_driver(quiet, f"{quiet}_in", "vdd_aggressor")
        body.append(f"xbundle_{name} {neighbour}_pad {victim}_pad {quiet}_pad "
                    f"{neighbour}_far rx_{name} {quiet}_far bundle2mm")
        for far in (f"{neighbour}_far", f"{quiet}_far", f"rx_{name}"):
            body += [pad(far, far), wire(far, far, "3f")]
        body += slicer_lines(f"_{name}", f"rx_{name}", references)
        probes.append(f"v(rx_{name})")
    return write_run(corner, run_dir, "coupling", body, stop_s, probes)


@dataclass(frozen=True)
class Coupling:
    responses: dict
    aggressor_boundary_s: float


def measure_coupling(corner, waves):
    time_s = waves["time"]
    half_v = corner.vdd_v / 2
    nominal_s = AGGRESSOR_START_S + COUPLING_BIT * UI_S
    offsets_s = []
    for name, edge in (("low_rise", "rise"), ("high_rise", "rise"),
                       ("low_fall", "fall"), ("high_fall", "fall")):
        crossings = measure.crossing_times(time_s, waves[f"v(near_{name}_in)"], half_v, edge)
        crossings = crossings[np.abs(crossings - nominal_s) < UI_S / 2]
        if crossings.size != 1:
            raise CharacterisationError(f"{name}: {crossings.size} neighbour edges near bit {COUPLING_BIT}")
        offsets_s.append(crossings[0] - nominal_s)
    if max(offsets_s) - min(offsets_s) > 10e-12:
        raise CharacterisationError(f"neighbour edges spread over {np.ptp(offsets_s) * 1e12:.1f} ps")
    aggressor_boundary_s = AGGRESSOR_START_S + float(np.mean(offsets_s))
    zero_s = aggressor_boundary_s + COUPLING_BIT * UI_S
    length_s = COUPLING_UI * UI_S

    def change(name, baseline_v):
        return resample(time_s, waves[f"v(rx_{name})"], zero_s, length_s) - baseline_v

    def periodic(name):
        return periodic_baseline(time_s, waves[f"v(rx_{name})"], zero_s, PERIOD_S, length_s)

    def quiet(name):
        return resample(time_s, waves[f"v(rx_{name})"], zero_s, length_s)

    responses = {
        "victim_low": {"rise_v": change("low_rise", periodic("low_rise")),
                       "fall_v": change("low_fall", periodic("low_fall"))},
        "victim_high": {"rise_v": change("high_rise", quiet("high_quiet_low")),
                        "fall_v": change("high_fall", quiet("high_quiet_high"))},
    }
    for state, pair in responses.items():
        for name, response in pair.items():
            lead = response[:int(round(20e-12 / STEP_S))]
            if np.max(np.abs(lead)) > 1e-3:
                raise CharacterisationError(f"{state} {name}: the response moves before the neighbour "
                                            "edge can reach the far end")
    return Coupling(responses=responses, aggressor_boundary_s=aggressor_boundary_s)


# CHARACTERISATION

def _rounded(values, digits=7):
    return [round(float(value), digits) for value in values]


def characterise(corner, run_dir):
    """Run every block deck at the corner and return the corner data."""
    return _characterise(corner, run_dir)[0]


def _characterise(corner, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    check_cells(Path(corner.netlist).read_text())
    timeline = Timeline()
    RUN_CPU_S.clear()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        def clocks():
            front = measure_front(corner, simulate(front_deck(corner, run_dir)))
            tx_waves = simulate(tx_clock_deck(corner, run_dir, timeline))
            return front, measure_tx_clock(corner, tx_waves, timeline)

        clocks_job = pool.submit(clocks)
        references_job = pool.submit(run_references, corner, run_dir)
        front, first_ck2_s = clocks_job.result()
        schedules = [trim_schedule(front, SWEEP_CODES)]
        sweep_jobs = [pool.submit(run_sweep, corner, run_dir, schedule) for schedule in schedules]
        ref_a_v, ref_b_v = references_job.result()
        middle = (ref_a_v[REFERENCE_CODES // 2], ref_b_v[REFERENCE_CODES // 2])
        edges_job = pool.submit(lambda: measure_edges(
            corner, simulate(edge_deck(corner, run_dir, front, middle, timeline, first_ck2_s)),
            timeline, first_ck2_s))
        coupling_job = pool.submit(lambda: measure_coupling(
            corner, simulate(coupling_deck(corner, run_dir, front, middle))))
        sweeps = [job.result() for job in sweep_jobs]
        edges = edges_job.result()
        coupling = coupling_job.result()

    ckp_delay_s = np.concatenate([sweep[0] for sweep in sweeps])
    ckn_delay_s = np.concatenate([sweep[1] for sweep in sweeps])
    if ckp_delay_s.size != TRIM_CODES:
        raise CharacterisationError(f"the sweep gave {ckp_delay_s.size} codes")
    duty_error_s = float(np.mean([sweep[2] for sweep in sweeps]))
    # The model places sample 2k + 1 one UI after sample 2k, so ckn is counted from that
    # nominal instant and carries the duty error of ck8 at the port.
    ckn_delay_s = ckn_delay_s + duty_error_s

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    data = {
        "format": 1,
        "corner": corner.name, "vdd_v": corner.vdd_v, "temp_c": corner.temp_c,
        "res_scale": corner.res_scale, "cap_scale": corner.cap_scale,
        "wire_scale": corner.wire_scale,
        "ui_s": UI_S,
        "step_s": STEP_S,
        "edges": {"rise_v": _rounded(edges.rise_v), "fall_v": _rounded(edges.fall_v)},
        "coupling": {state: {name: _rounded(response) for name, response in pair.items()}
                     for state, pair in coupling.responses.items()},
        "aggressor_boundary_s": coupling.aggressor_boundary_s,
        "first_bit_boundary_s": edges.first_bit_boundary_s,
        "tx_ck2_rise_s": edges.tx_ck2_rise_s,
        "ck8_rise0_s": front.ck8_rise0_s,
        "trim": {"codes": list(range(TRIM_CODES)),
                 "ckp_delay_s": [float(value) for value in ckp_delay_s],
                 "ckn_delay_s": [float(value) for value in ckn_delay_s]},
        "reference": {"codes": list(range(REFERENCE_CODES)),
                      "ref_a_v": _rounded(ref_a_v), "ref_b_v": _rounded(ref_b_v)},
        "levels": {"settled_low_v": edges.settled_low_v, "settled_high_v": edges.settled_high_v,
                   "one_ui_after_lone_rise_v": edges.one_ui_after_lone_rise_v},
        "cpu_s": round(cpu_s, 1),
    }
    (run_dir / "corner_data.json").write_text(json.dumps(data, indent=1) + "\n")
    figures = {
        **{f"cpu_s_{name}": cpu for name, cpu in RUN_CPU_S.items()},
        "launch_offset_ps": edges.launch_offset_s * 1e12,
        "ck8_port_duty_error_ps": duty_error_s * 1e12,
        "trim_window_ps": schedules[0].window_s * 1e12,
    }
    return data, figures


# REPORT

def slicer_spacing_s(data):
    """ckn instant less ckp instant less one UI, for every code."""
    trim = data["trim"]
    return np.array(trim["ckn_delay_s"]) - np.array(trim["ckp_delay_s"])


def report(data, figures):
    levels = data["levels"]
    coupling = data["coupling"]
    trim = data["trim"]
    ckp_ps = np.array(trim["ckp_delay_s"]) * 1e12
    ckn_ps = np.array(trim["ckn_delay_s"]) * 1e12
    spacing_ps = slicer_spacing_s(data) * 1e12
    lines = {
        "settled_low_v": levels["settled_low_v"],
        "settled_high_v": levels["settled_high_v"],
        "level_one_ui_after_rise_mv": levels["one_ui_after_lone_rise_v"] * 1e3,
        "coupling_high_dip_mv": min(min(coupling["victim_high"]["rise_v"]),
                                    min(coupling["victim_high"]["fall_v"])) * 1e3,
        "coupling_high_bump_mv": max(max(coupling["victim_high"]["rise_v"]),
                                     max(coupling["victim_high"]["fall_v"])) * 1e3,
        "coupling_low_bump_mv": max(max(coupling["victim_low"]["rise_v"]),
                                    max(coupling["victim_low"]["fall_v"])) * 1e3,
        "coupling_low_dip_mv": min(min(coupling["victim_low"]["rise_v"]),
                                   min(coupling["victim_low"]["fall_v"])) * 1e3,
        "ckp_delay_code0_ps": ckp_ps[0],
        "ckp_delay_code80_ps": ckp_ps[80],
        "ckn_delay_code0_ps": ckn_ps[0],
        "ckn_delay_code80_ps": ckn_ps[80],
        "trim_step_max_ps": max(np.diff(ckp_ps).max(), np.diff(ckn_ps).max()),
        "trim_step_min_ps": min(np.diff(ckp_ps).min(), np.diff(ckn_ps).min()),
        "slicer_clock_spacing_code40_ps": spacing_ps[40],
        "slicer_clock_spacing_worst_ps": spacing_ps[np.argmax(np.abs(spacing_ps))],
        "ck8_port_duty_error_ps": figures["ck8_port_duty_error_ps"],
        "ref_a_code0_mv": data["reference"]["ref_a_v"][0] * 1e3,
        "ref_a_code63_mv": data["reference"]["ref_a_v"][63] * 1e3,
        "ref_b_code0_mv": data["reference"]["ref_b_v"][0] * 1e3,
        "ref_b_code63_mv": data["reference"]["ref_b_v"][63] * 1e3,
        "first_bit_boundary_ps": data["first_bit_boundary_s"] * 1e12,
        "aggressor_boundary_ps": data["aggressor_boundary_s"] * 1e12,
        "ck8_rise0_ps": data["ck8_rise0_s"] * 1e12,
        "tx_launch_offset_ps": figures["launch_offset_ps"],
        "trim_window_ps": figures["trim_window_ps"],
        "cpu_s": data["cpu_s"],
        **{name: value for name, value in figures.items() if name.startswith("cpu_s_")},
    }
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    corner = Corner.from_environment()
    try:
        data, figures = _characterise(corner, corner.run_dir)
    except measure.MeasurementError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    report(data, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
