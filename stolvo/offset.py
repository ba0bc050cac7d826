import argparse
import copy
import functools
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stolvo import measure, sources, training
from stolvo.blocks import gmin_stepping_log_ok
from stolvo.lane import ROOT, UI_S, Corner
from stolvo.logic_bench import load_corner, reference_centre_v
from stolvo.model import LinkModel

SEEDS = tuple(range(1, 33))
SLICERS = ("a", "b")
SAMPLER_ROLES = {"slicer_a": "slicer", "slicer_b": "slicer", "clock_buf": "clock_buf", "ref_ladder": "ref_ladder"}
CLOCK_PATH_ROLES = {"clock_rx": "clock_rx", "clock_spine": "clock_spine", "delay_trim": "delay_trim"}
ROLES = {"slicer_a": 0, "slicer_b": 1, "clock_buf": 2, "ref_ladder": 3, "clock_rx": 4, "clock_spine": 5,
         "delay_trim": 6, "trim_inputs": 7}
REFERENCE_CODES = 64
PERIOD_S = 2 * UI_S

# threshold search
SEARCH_SPAN_V = 0.128
SEARCH_STEPS = 8
CLOCK_EDGE_S = 15e-12
CLOCK_FALL_S = 20e-12
RESET_PHASE_S = UI_S - CLOCK_EDGE_S / 2
DECISION_READ_S = RESET_PHASE_S + 110e-12
DECISION_STEP_S = 2e-12
REF_SOURCE_OHM = 2000.0  # with 40 fF, slower than one evaluation, like the selector tree

# reference taps
TAP_CODE_A = 32
TAP_CODE_B = 31
LADDERS_PER_RUN = 3  # the operating point of a ladder costs more in a larger deck

# clock spacing run
SPACING_TRIM_CODE = 40
TRIM_CODES = 80
LINE_IMPEDANCE_OHM = 50.0  # root of 33.5 pH over 13.4 fF, one section of line2mm
LINE_RUN_PERIODS = 12
SPACING_STOP_S = 480e-12
SPACING_FLUSH_S = 250e-12
SPACING_STEP_S = 2e-12
SETTLE_PERIODS = 24
RX_INPUT_NODE = "bias"  # behind the coupling capacitor of clock_rx
SETTLED_BIAS_V = 0.2e-3

# training
REFERENCE_STEP_RUN_US = 6.6
LONG_RUN_US = 8.5
BATCH_MODULE = "offset_samples"

# residual centres: a clock shift of 2 ps moved the centre of the clean range by 1.8 mV at
# most at tt and ss
CENTRE_SHIFT_S = 2e-12
CENTRE_SHIFT_BOUND_V = 2.5e-3
JOBS_VARIABLE = "STOLVO_OFFSET_JOBS"


class OffsetError(measure.MeasurementError):
    """The offset bench cannot give a figure: a missing or garbled input, or a failed run."""


# MISMATCH

def fin_sigma_v(vt_sigma_fin_v, fins):
    """Threshold sigma of a device of the given fin count."""
    if fins < 1:
        raise OffsetError(f"a device has {fins} fins")
    return vt_sigma_fin_v / math.sqrt(fins)


@functools.lru_cache(maxsize=64)
def subckt_lines(netlist_text, cell):
    """Lines of one subcircuit from .subckt to .ends, continuation lines joined, comments dropped."""
    joined = []
    for raw in netlist_text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    start = [k for k, line in enumerate(joined)
             if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, flags=re.I)]
    if len(start) != 1:
        raise OffsetError(f"the netlist defines {cell} {len(start)} times")
    for k in range(start[0] + 1, len(joined)):
        if joined[k].lower().startswith(".subckt"):
            raise OffsetError(f"{cell} holds a nested subcircuit")
        if joined[k].lower().startswith(".ends"):
            return tuple(joined[start[0]:k + 1])
    raise OffsetError(f"{cell} has no .ends")


NODE_COUNTS = {"N": 4, "R": 2, "C": 2, "V": 2}
GLOBAL_NODES = {"0", "gnd"}


def instance_parts(line):
    """Name, nodes and the rest of an instance line; an X line's rest is its subcircuit."""
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind == "X":
        if any("=" in token for token in tokens):
            raise OffsetError(f"cannot flatten the instance {tokens[0]}, which has parameters")
        return tokens[0], tokens[1:-1], tokens[-1:]
    if kind not in NODE_COUNTS:
        raise OffsetError(f"cannot flatten the instance {tokens[0]}")
    count = NODE_COUNTS[kind]
    if len(tokens) < count + 2:
        raise OffsetError(f"the instance line {line!r} is short")
    return tokens[0], tokens[1:1 + count], tokens[1 + count:]


@functools.lru_cache(maxsize=64)
def flat_subckt_lines(netlist_text, cell):
    """Lines of a subcircuit with every subcircuit instance in it expanded in place.

    An inner device takes the instance name after its kind letter, and an inner node that
    is no port takes it as a prefix, so each device can carry its own threshold shift."""
    lines = subckt_lines(netlist_text, cell)
    body = []
    for line in lines[1:-1]:
        if line[0].upper() != "X":
            body.append(line)
            continue
        name, nodes, (inner,) = instance_parts(line)
        inner_lines = flat_subckt_lines(netlist_text, inner)
        ports = [port.lower() for port in inner_lines[0].split()[2:]]
        if len(ports) != len(nodes) or any("=" in port or port == "params:" for port in ports):
            raise OffsetError(f"{name} gives {len(nodes)} nodes to {inner} with ports {' '.join(ports)}")
        mapping = dict(zip(ports, nodes))
        for inner_line in inner_lines[1:-1]:
            inner_name, inner_nodes, rest = instance_parts(inner_line)
            renamed = [mapping.get(node.lower(), node if node.lower() in GLOBAL_NODES else f"{name}_{node}")
                       for node in inner_nodes]
            body.append(" ".join([f"{inner_name[0]}{name}_{inner_name[1:]}", *renamed, *rest]))
    return (lines[0], *body, lines[-1])


def device_fins(line):
    found = re.search(r"\bnfin\s*=\s*(\d+)\b", line, flags=re.I)
    if not found:
        raise OffsetError(f"no fin count on the device line {line!r}")
    return int(found.group(1))


def finfet_lines(lines):
    """Indices of the FinFET lines of a subcircuit; any other instance fails."""
    indices = []
    for k, line in enumerate(lines[1:-1], start=1):
        kind = line[0].upper()
        if kind == "N":
            indices.append(k)
        elif kind not in "RCV":
            raise OffsetError(f"cannot give mismatch to the instance {line.split()[0]}")
    if not indices:
        raise OffsetError(f"{lines[0]} holds no FinFET")
    return indices


def draw_shifts_v(seed, role, fins, vt_sigma_fin_v):
    """delvtrand of each device in order, normal with the sigma of its fin count."""
    generator = np.random.default_rng((seed, ROLES[role]))
    sigmas_v = np.array([fin_sigma_v(vt_sigma_fin_v, count) for count in fins])
    return generator.standard_normal(sigmas_v.size) * sigmas_v


def mismatched_copy(lines, name, shifts_v):
    """The subcircuit under a new name with delvtrand on every FinFET."""
    indices = finfet_lines(lines)
    if len(shifts_v) != len(indices):
        raise OffsetError(f"{len(shifts_v)} shifts for {len(indices)} FinFETs")
    header = lines[0].split()
    result = list(lines)
    result[0] = " ".join([header[0], name] + header[2:])
    for index, shift_v in zip(indices, shifts_v):
        result[index] = f"{lines[index]} delvtrand={shift_v:.6e}"
    result[-1] = f".ends {name}"
    return result


def copy_name(cell, seed, role):
    suffix = role.split("_")[-1] if role.startswith("slicer") else ""
    return f"{cell}_s{seed:02d}{suffix}"


def mismatched_cells(netlist_text, seeds, vt_sigma_fin_v, roles=SAMPLER_ROLES):
    """Text of a mismatched copy of each role's cell for every seed, and the shifts of each
    copy by name."""
    originals = {cell: flat_subckt_lines(netlist_text, cell) for cell in set(roles.values())}
    text, shifts = [], {}
    for seed in seeds:
        for role, cell in roles.items():
            lines = originals[cell]
            fins = [device_fins(lines[k]) for k in finfet_lines(lines)]
            name = copy_name(cell, seed, role)
            shifts[name] = draw_shifts_v(seed, role, fins, vt_sigma_fin_v)
            text += mismatched_copy(lines, name, shifts[name])
    return "\n".join(text) + "\n", shifts


# DECKS

BENCH_INVERTER = """.subckt offset_bench_inverter a y vdd vss fin_n=3 fin_p=3
Nn y a vss vss nmos_rvt l=20n nfin={fin_n} asej={fin_n*7.29e-16} adej={fin_n*7.29e-16} psej={fin_n*5.4e-8} pdej={fin_n*5.4e-8}
Np y a vdd vdd pmos_rvt l=20n nfin={fin_p} asej={fin_p*7.29e-16} adej={fin_p*7.29e-16} psej={fin_p*5.4e-8} pdej={fin_p*5.4e-8}
.ends offset_bench_inverter"""


def wire(name, node, farads):
    return f"cw_{name} {node} vss {{{farads}*cap_scale*wire_scale}}"


def deck_head(corner, title, cells_path):
    return [f"* Stolvo offset: {title}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {cells_path}",
            BENCH_INVERTER,
            f"vvdd vdd 0 {corner.vdd_v}",
            "vvss vss 0 0"]


def instance_names(seeds):
    """Instance suffix of every slicer of the threshold run, slicer A of each seed first."""
    return [f"s{seed:02d}{slicer}" for seed in seeds for slicer in SLICERS]


def output_loads(suffix):
    lines = []
    for node in (f"q_{suffix}", f"qb_{suffix}"):
        lines += [f"xload_{node} {node} load_{node} vdd vss offset_bench_inverter fin_n=1 fin_p=1",
                  f"cload_{node} {node} vss {{1f*cap_scale}}"]
    return lines


def reset_state(suffix, level_v, reference_v, vdd_v):
    """Initial conditions of a slicer entering reset, its tail still high from the last
    evaluation, with its input and reference settled."""
    levels = {f"in_{suffix}": level_v, f"ref_{suffix}": reference_v, f"ck_{suffix}": 0.0,
              f"xsl_{suffix}.ckb": vdd_v, f"xsl_{suffix}.tail": vdd_v, f"xsl_{suffix}.setb": vdd_v, f"xsl_{suffix}.resetb": vdd_v,
              f"q_{suffix}": 0.0, f"qb_{suffix}": vdd_v, f"load_q_{suffix}": vdd_v, f"load_qb_{suffix}": 0.0}
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in levels.items())


def threshold_deck(corner, cells_path, suffixes, levels_v, reference_v, waves):
    """One decision of every slicer from reset, each input at its own level.

    The clock edge comes one reset phase after the start, as in the running slicer."""
    body = deck_head(corner, "slicer thresholds", cells_path)
    body += ["* CLOCK",
             f"vclock clock_source 0 pwl(0 {corner.vdd_v} {RESET_PHASE_S:.4e} {corner.vdd_v} "
             f"{RESET_PHASE_S + CLOCK_EDGE_S:.4e} 0)"]
    probes = []
    for suffix, level_v in zip(suffixes, levels_v):
        body += [f"* SLICER {suffix.upper()}",
                 f"xck_{suffix} clock_source ck_{suffix} vdd vss offset_bench_inverter fin_n=6 fin_p=8",
                 wire(f"ck_{suffix}", f"ck_{suffix}", "3f"),
                 f"vin_{suffix} in_source_{suffix} 0 {level_v:.6f}",
                 f"rin_{suffix} in_source_{suffix} in_{suffix} {{50*res_scale}}",
                 f"cpad_{suffix} in_{suffix} vss {{120f*cap_scale}}",
                 wire(f"in_{suffix}", f"in_{suffix}", "3f"),
                 f"vref_{suffix} ref_source_{suffix} 0 {reference_v:.6f}",
                 f"rref_{suffix} ref_source_{suffix} ref_{suffix} {REF_SOURCE_OHM:g}",
                 f"cref_{suffix} ref_{suffix} vss {{40f*cap_scale}}",
                 f"xsl_{suffix} ck_{suffix} in_{suffix} ref_{suffix} q_{suffix} qb_{suffix} vdd vss "
                 f"slicer_{suffix}"]
        body += output_loads(suffix)
        body.append(reset_state(suffix, level_v, reference_v, corner.vdd_v))
        probes += [f"v(xsl_{suffix}.set)", f"v(xsl_{suffix}.reset)"]
    # A slicer in reset has a floating tail and a keeper with three operating points, and the
    # operating point of the whole deck fails at some input levels, so the run starts from
    # the reset state instead.
    body += [".options klu",
             f".tran {DECISION_STEP_S:.4e} {DECISION_READ_S:.4e} uic",
             ".control", "set wr_singlescale", "set wr_vecnames", "run",
             f"wrdata {waves} " + " ".join(probes),
             ".endc", ".end"]
    return "\n".join(body) + "\n", probes


@functools.lru_cache(maxsize=8)
def trim_input_stage(netlist_text):
    """Devices of delay_trim on its input port, which load every spine tap in the top, and
    the ports of delay_trim."""
    lines = flat_subckt_lines(netlist_text, "delay_trim")
    ports = [port.lower() for port in lines[0].split()[2:]]
    stage = [line for line in lines[1:-1]
             if line[0].upper() == "N" and ports[0] in [node.lower() for node in instance_parts(line)[1][:3]]]
    if not stage:
        raise OffsetError("no device of delay_trim is on its input")
    return tuple(stage), tuple(ports)


def trim_input_lines(stage, ports, node, name, shifts_v):
    """One trim input stage on a node, its inner nodes its own."""
    mapping = {ports[0]: node, ports[-2]: "vdd", ports[-1]: "vss"}
    if len(shifts_v) != len(stage):
        raise OffsetError(f"{len(shifts_v)} shifts for a trim input stage of {len(stage)} devices")
    lines = []
    for line, shift_v in zip(stage, shifts_v):
        device, nodes, rest = instance_parts(line)
        renamed = [mapping.get(node_name.lower(), f"{name}_{node_name}") for node_name in nodes]
        lines.append(" ".join([f"N{name}_{device[1:]}", *renamed, *rest, f"delvtrand={shift_v:.6e}"]))
    return lines


def spine_taps(netlist_text):
    """Tap count of clock_spine, whose ports are in, the taps, vdd and vss."""
    ports = subckt_lines(netlist_text, "clock_spine")[0].split()[2:]
    if len(ports) < 4:
        raise OffsetError(f"clock_spine has the ports {' '.join(ports)}")
    return len(ports) - 3


def receiver_lines(tag, cells, netlist_text, load_shifts_v):
    """Pad, clock_rx and the spine as in the top: this bit on the last tap, every other tap
    loaded by the input stage of another delay_trim."""
    stage, ports = trim_input_stage(netlist_text)
    taps = spine_taps(netlist_text)
    spine_nodes = [f"spine{tap}_{tag}" for tap in range(taps - 1)] + [f"ckb_{tag}"]
    lines = [f"cpad_{tag} pad_{tag} vss {{120f*cap_scale}}",
             f"xrx_{tag} pad_{tag} ckr_{tag} vdd vss {cells['clock_rx']}",
             wire(f"ckr_{tag}", f"ckr_{tag}", "2f"),
             f"xspine_{tag} ckr_{tag} {' '.join(spine_nodes)} vdd vss {cells['clock_spine']}"]
    for tap, node in enumerate(spine_nodes[:-1]):
        lines += trim_input_lines(stage, ports, node, f"load{tap}_{tag}",
                                  load_shifts_v[tap * len(stage):(tap + 1) * len(stage)])
    return lines


def trim_load_shifts_v(netlist_text, seed, vt_sigma_fin_v):
    """Threshold shifts of the other bits' trim input stages on the spine; none without a seed."""
    stage, _ = trim_input_stage(netlist_text)
    fins = [device_fins(line) for line in stage] * (spine_taps(netlist_text) - 1)
    if seed is None:
        return np.zeros(len(fins))
    return draw_shifts_v(seed, "trim_inputs", fins, vt_sigma_fin_v)


def line_impedance_ohm(cap_scale):
    return LINE_IMPEDANCE_OHM / math.sqrt(cap_scale)


def line_deck(corner, netlist_text, waves):
    """The TX clock driver into line2mm and the receiver without mismatch, with the current
    into the RX pad, so the far end can be replayed as a source behind the line impedance."""
    vdd = corner.vdd_v
    stop_s = LINE_RUN_PERIODS * PERIOD_S
    cells = {"clock_rx": "clock_rx", "clock_spine": "clock_spine"}
    stage, ports = trim_input_stage(netlist_text)
    body = [f"* Stolvo offset: forwarded clock line",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {ROOT / 'benches' / 'channel_lines.sp'}",
            f"vvdd vdd 0 {vdd}",
            "vvss vss 0 0",
            "* TX CLOCK",
            f"vck8 ck8 0 pulse(0 {vdd} {CLOCK_FALL_S:.4e} {CLOCK_EDGE_S:.4e} {CLOCK_EDGE_S:.4e} "
            f"{PERIOD_S / 2 - CLOCK_EDGE_S:.4e} {PERIOD_S:.4e})",
            "xpin1 vss vdd ck8 pin_b INVx2_ASAP7_75t_R",
            "xpin2 vss vdd pin_b pin INVx4_ASAP7_75t_R",
            wire("pin_b", "pin_b", "0.15f"), wire("pin", "pin", "0.15f"),
            "xpre pin up dn vdd vss predriver",
            "xdrv up dn txclk_pad vdd vss driver_nn",
            wire("up", "up", "0.15f"), wire("dn", "dn", "0.15f"), wire("txclk_pad", "txclk_pad", "5f"),
            "cpad_tx txclk_pad vss {120f*cap_scale}",
            "* LINE",
            "xline txclk_pad line_end line2mm",
            "vsense line_end pad_nominal 0",
            "* RECEIVER"]
    body += receiver_lines("nominal", cells, netlist_text, trim_load_shifts_v(netlist_text, None, 0.0))
    body += trim_input_lines(stage, ports, "ckb_nominal", "trim_nominal", np.zeros(len(stage)))
    rx_nodes = internal_nodes(flat_subckt_lines(netlist_text, "clock_rx"))
    probes = ["i(vsense)"] + receiver_state_probes("nominal", rx_nodes)
    body += saved_transient(f".tran 0.5p {stop_s:.4e} 0 1p uic", probes, waves)
    return "\n".join(body) + "\n", probes, stop_s


def internal_nodes(lines):
    """Nodes of a flat subcircuit that are not its ports, in order of first use."""
    ports = {port.lower() for port in lines[0].split()[2:]} | GLOBAL_NODES
    nodes = [node for line in lines[1:-1] for node in instance_parts(line)[1] if node.lower() not in ports]
    return list(dict.fromkeys(nodes))


def receiver_state_probes(tag, rx_nodes):
    return [f"v(pad_{tag})", f"v(ckr_{tag})"] + [f"v(xrx_{tag}.{node})" for node in rx_nodes]


def settle_deck(corner, cells_path, seeds, rx_nodes, replay, start_levels_v, waves):
    """Every seed's clock_rx, and one without mismatch, each from its own pad behind the line
    impedance for SETTLE_PERIODS, all starting from the state of the line run."""
    stop_s = SETTLE_PERIODS * PERIOD_S
    body = deck_head(corner, "clock_rx settling", cells_path) + replay_source("line", "line_source", *replay)
    probes = []
    for seed in (None,) + tuple(seeds):
        tag = "nominal" if seed is None else f"s{seed:02d}"
        rx = "clock_rx" if seed is None else copy_name("clock_rx", seed, "clock_rx")
        body += [f"rline_{tag} line_source pad_{tag} {line_impedance_ohm(corner.cap_scale):.4f}",
                 f"cpad_{tag} pad_{tag} vss {{120f*cap_scale}}",
                 f"xrx_{tag} pad_{tag} ckr_{tag} vdd vss {rx}",
                 wire(f"ckr_{tag}", f"ckr_{tag}", "2f"),
                 initial_conditions(receiver_state_probes(tag, rx_nodes), start_levels_v)]
        probes += receiver_state_probes(tag, rx_nodes)
    body += saved_transient(f".tran {SPACING_STEP_S:.4e} {stop_s:.4e} uic", probes, waves)
    return "\n".join(body) + "\n", probes, stop_s


def initial_conditions(probes, levels_v):
    """An .ic card of the nodes of the probes, each at the level of its own probe name
    without the copy's tag."""
    return ".ic " + " ".join(f"{probe}={levels_v[untagged(probe)]:.6f}" for probe in probes)


def copy_tag(seed):
    return "nominal" if seed is None else f"s{seed:02d}"


def untagged(probe):
    """v(pad_s01) and v(xrx_s01.amp) become v(pad) and v(xrx.amp)."""
    return re.sub(r"^v\((pad|ckr|xrx)_(nominal|s\d\d)\b", r"v(\1", probe)


def tagged(probe, tag):
    """v(pad) and v(xrx.amp) become v(pad_s01) and v(xrx_s01.amp) for the tag s01."""
    return re.sub(r"^v\((pad|ckr|xrx)\b", rf"v(\1_{tag}", probe)


def replay_source(name, node, times_s, values_v):
    """A source that repeats one period from time zero.

    A PWL source would put a breakpoint at every point, and ngspice takes a tenth of the
    breakpoint spacing as its step after each, so the period is a table of a behavioural
    source instead."""
    points = [f"{time_s:.5e}, {value_v:.6f}," for time_s, value_v in zip(times_s, values_v)]
    points[-1] = points[-1].rstrip(",")
    return sources.folded_lines([f"b{name}", node, "0", f"v=pwl(time-{PERIOD_S:.5e}*floor(time/{PERIOD_S:.5e}),",
                                 *points, ")"], 100)


def spacing_deck(corner, netlist_text, cells_paths, seeds, vt_sigma_fin_v, replay, presets_v, waves):
    """Every seed's RX clock path, and one without mismatch, each from its own pad behind the
    line impedance, with clock_rx, the loaded spine, delay_trim at SPACING_TRIM_CODE and
    clock_buf loaded by its own slicers and the four divider latches that ckp and ckn clock."""
    vdd = corner.vdd_v
    body = deck_head(corner, "slicer clock spacing", cells_paths[0])
    body.insert(4, f".include {cells_paths[1]}")
    body += ["* FAR END OF THE CLOCK LINE"]
    body += replay_source("line", "line_source", *replay)
    body += [f"vslicer_in slicer_in 0 {0.3 * vdd:.4f}",
             f"vslicer_ref slicer_ref 0 {0.25 * vdd:.4f}"]
    codes = " ".join("vdd" if step < SPACING_TRIM_CODE else "vss" for step in range(TRIM_CODES))
    probes = []
    for seed in (None,) + tuple(seeds):
        tag = "nominal" if seed is None else f"s{seed:02d}"
        roles = {**CLOCK_PATH_ROLES, "clock_buf": "clock_buf", "slicer_a": "slicer", "slicer_b": "slicer"}
        cells = {role: cell if seed is None else copy_name(cell, seed, role) for role, cell in roles.items()}
        body += [f"* RX CLOCK PATH {tag.upper()}",
                 f"rline_{tag} line_source pad_{tag} {line_impedance_ohm(corner.cap_scale):.4f}"]
        body += receiver_lines(tag, cells, netlist_text, trim_load_shifts_v(netlist_text, seed, vt_sigma_fin_v))
        body += [f"xtrim_{tag} ckb_{tag} {codes} ckt_{tag} vdd vss {cells['delay_trim']}",
                 wire(f"ckt_{tag}", f"ckt_{tag}", "0.15f"),
                 f"xbuf_{tag} ckt_{tag} ckp_{tag} ckn_{tag} vdd vss {cells['clock_buf']}",
                 wire(f"ckp_{tag}", f"ckp_{tag}", "3f"), wire(f"ckn_{tag}", f"ckn_{tag}", "3f"),
                 f"xsla_{tag} ckp_{tag} slicer_in slicer_ref qa_{tag} qab_{tag} vdd vss {cells['slicer_a']}",
                 f"xslb_{tag} ckn_{tag} slicer_in slicer_ref qb_{tag} qbb_{tag} vdd vss {cells['slicer_b']}"]
        # the latches of clkdiv_rx that ckp and ckn clock, as the divider connects them
        for name, clock, clock_bar in (("sync_master", "ckn", "ckp"), ("sync_slave", "ckp", "ckn"),
                                       ("master4", "ckn", "ckp"), ("slave4", "ckp", "ckn")):
            body.append(f"x{name}_{tag} vss {clock}_{tag} {clock_bar}_{tag} vdd {name}_q_{tag} "
                        f"{name}_qb_{tag} vdd vss clkdiv_rx_latch")
        for node in ("qa", "qab", "qb", "qbb"):
            body.append(wire(f"{node}_{tag}", f"{node}_{tag}", "0.15f"))
        body.append(".ic " + " ".join(f"{probe}={level_v:.6f}" for probe, level_v in presets_v[seed].items()))
        probes += [f"v(ckb_{tag})", f"v(ckp_{tag})", f"v(ckn_{tag})"]
    # The operating point of the slicers and latches takes gmin stepping, so the run starts
    # with every node at zero but the pads and the nodes of clock_rx, which start where the
    # settling run left them. Edges are taken once the path has flushed.
    body += saved_transient(f".tran {SPACING_STEP_S:.4e} {SPACING_STOP_S:.4e} uic", probes, waves)
    return "\n".join(body) + "\n", probes


def saved_transient(tran, probes, waves):
    """The transient with only the probes saved, and its waves written in one table."""
    return [".options klu", *sources.save_lines(probes), tran,
            ".control", "set wr_singlescale", "set wr_vecnames", "run",
            f"wrdata {waves} " + " ".join(probes),
            ".endc", ".end"]


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def taps_deck(corner, cells_path, seeds, table, nominal):
    """Operating point of some seeds' ladders, and of one without mismatch when nominal is
    set, with every ladder node and both selected outputs written out.

    Kit inverters drive the code lines as in the lane, ref_a at TAP_CODE_A and ref_b at
    TAP_CODE_B, and each output carries its slicer."""
    vdd = corner.vdd_v
    body = deck_head(corner, "reference taps", cells_path)[:-2]
    body += [f"vvdd_rx vdd_rx 0 {vdd}", f"vvdd_bench vdd_bench 0 {vdd}", "vvss vss 0 0",
             "xtie_ck vss vdd_bench slicer_ck TIELOx1_ASAP7_75t_R",
             f"vslicer_in slicer_in 0 {0.3 * vdd:.4f}",
             "* CODE LINES THROUGH KIT INVERTERS"]
    for tree, code in zip(SLICERS, (TAP_CODE_A, TAP_CODE_B)):
        for bit, value in enumerate(code_bits(code)):
            body += [f"vcode_{tree}{bit} code_{tree}{bit}_b 0 {vdd * (1 - value)}",
                     f"xcode_{tree}{bit} vss vdd_bench code_{tree}{bit}_b ref_{tree}{bit} INVx2_ASAP7_75t_R"]
    probes = [tap_probe("", 0)]
    for seed in ((None,) if nominal else ()) + tuple(seeds):
        tag = "nominal" if seed is None else f"s{seed:02d}"
        ladder = "ref_ladder" if seed is None else copy_name("ref_ladder", seed, "ref_ladder")
        body += [f"* LADDER {tag.upper()}",
                 f"xref_{tag} " + " ".join(f"ref_a{bit}" for bit in range(6)) + " "
                 + " ".join(f"ref_b{bit}" for bit in range(6))
                 + f" ref_a_{tag} ref_b_{tag} vdd_rx vss {ladder}",
                 wire(f"ref_a_{tag}", f"ref_a_{tag}", "2f"), wire(f"ref_b_{tag}", f"ref_b_{tag}", "2f")]
        for tree in SLICERS:
            slicer = "slicer" if seed is None else copy_name("slicer", seed, f"slicer_{tree}")
            body.append(f"xsl{tree}_{tag} slicer_ck slicer_in ref_{tree}_{tag} q{tree}_{tag} q{tree}b_{tag} "
                        f"vdd_rx vss {slicer}")
        probes += [f"v(ref_a_{tag})", f"v(ref_b_{tag})"]
        probes += [tap_probe(tag, code) for code in range(1, REFERENCE_CODES)]
    # The direct Newton iteration never converges with the slicers in reset and costs a
    # third of the run before gmin stepping takes over, so it is skipped.
    body += [".options klu noopiter",
             ".control", "set wr_singlescale", "set wr_vecnames", "op",
             f"wrdata {table} " + " ".join(probes),
             ".endc", ".end"]
    return "\n".join(body) + "\n", probes


# RUNS

def run_ngspice(deck_path):
    """Batch run of one deck; its CPU time is counted with this process's children.

    The log must hold no fatal line, except singular-matrix warnings inside a dynamic gmin
    stepping that completed: the operating point of a slicer in reset, whose tail floats
    between devices that are off, is found that way."""
    log = deck_path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not gmin_stepping_log_ok(log.read_text(errors="replace")):
        raise OffsetError(f"{deck_path.name}: ngspice failed; see {log}")


def write_deck(run_dir, name, text):
    path = Path(run_dir) / f"{name}.sp"
    path.write_text(text)
    return path


# MEASUREMENTS

def decisions_at_end(waves, suffixes, vdd_v):
    """True where a slicer decided 1 (set above reset) at the end of the run.

    Both latch outputs must lie at least half a supply apart, so an unresolved
    latch never counts as a decision."""
    decisions = []
    for suffix in suffixes:
        if f"v(xsl_{suffix}.set)" not in waves or f"v(xsl_{suffix}.reset)" not in waves:
            raise OffsetError(f"the run gives no decision of slicer {suffix}")
        set_v = waves[f"v(xsl_{suffix}.set)"][-1]
        reset_v = waves[f"v(xsl_{suffix}.reset)"][-1]
        if abs(set_v - reset_v) < 0.5 * vdd_v:
            raise OffsetError(f"slicer {suffix} has not decided: set {set_v:.3f} V, reset {reset_v:.3f} V")
        decisions.append(set_v > reset_v)
    return np.array(decisions)


def bisect(low_v, high_v, decided_one):
    """Next bracket of each threshold: a 1 at the middle moves the upper end down."""
    middle_v = 0.5 * (low_v + high_v)
    return np.where(decided_one, low_v, middle_v), np.where(decided_one, middle_v, high_v)


def thresholds_from_brackets(low_v, high_v, start_low_v, start_high_v):
    """Middle of each final bracket; a bracket at an end of the search range fails."""
    width_v = high_v - low_v
    at_end = (low_v <= start_low_v + 1e-9) | (high_v >= start_high_v - 1e-9)
    if np.any(at_end):
        raise OffsetError(f"{int(np.count_nonzero(at_end))} thresholds lie outside the search range "
                          f"of {SEARCH_SPAN_V * 1e3:.0f} mV about the reference")
    if np.any(width_v <= 0):
        raise OffsetError("a threshold bracket is empty")
    return 0.5 * (low_v + high_v)


def read_operating_point(path, names):
    """Values of an operating point written by wrdata with wr_singlescale and wr_vecnames:
    a header of names after the scale column, and one row of numbers."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error}") from None
    if len(lines) != 2:
        raise OffsetError(f"{path} holds {len(lines)} lines, a header and one row expected")
    header, row = [name.lower() for name in lines[0]], lines[1]
    if len(row) != len(header):
        raise OffsetError(f"{path} has {len(header)} names and {len(row)} values")
    try:
        values = [float(token) for token in row]
    except ValueError as error:
        raise OffsetError(f"{path} holds a value that is not a number: {error}") from None
    result = {}
    for name in names:
        key = name.lower()
        if header[1:].count(key) != 1:
            raise OffsetError(f"{path} has {header[1:].count(key)} columns {name}")
        value = values[1 + header[1:].index(key)]
        if not math.isfinite(value):
            raise OffsetError(f"{path} gives {name} as {value}")
        result[name] = value
    return result


def tap_probe(tag, code):
    """Node of a ladder's tap; code 0 selects vss."""
    return "v(vss)" if code == 0 else f"v(xref_{tag}.tap{code})"


def ladder_taps(values, tag):
    """Levels of codes 0 to 63 of one ladder, each tree's selected output less its tap
    added to all of its codes."""
    taps_v = np.array([values[tap_probe(tag, code)] for code in range(REFERENCE_CODES)])
    if np.any(np.diff(taps_v) <= 0):
        raise OffsetError(f"the taps of ladder {tag} do not rise with the code")
    drops_v = {tree: values[f"v(ref_{tree}_{tag})"] - taps_v[code]
               for tree, code in zip(SLICERS, (TAP_CODE_A, TAP_CODE_B))}
    return {tree: taps_v + drops_v[tree] for tree in SLICERS}, drops_v


def clock_shifts_s(nominal_s, sample_s):
    """Mean shift of a sample's clock edges from the nominal ones, edge by edge."""
    nominal_s, sample_s = np.asarray(nominal_s), np.asarray(sample_s)
    if nominal_s.size == 0 or nominal_s.size != sample_s.size:
        raise OffsetError(f"{sample_s.size} clock edges against {nominal_s.size} nominal ones")
    shifts_s = sample_s - nominal_s
    if np.any(np.abs(shifts_s) > PERIOD_S / 4):
        raise OffsetError(f"a clock edge moved {np.abs(shifts_s).max() * 1e12:.1f} ps, "
                          "so the edges cannot be paired")
    return float(np.mean(shifts_s))


def crossings_s(time_s, voltage_v, level_v, edge):
    try:
        return measure.crossing_times(time_s, voltage_v, level_v, edge)
    except measure.MeasurementError as error:
        raise OffsetError(str(error)) from None


def last_pair_s(first_s, second_s, name):
    """The last crossing of first_s that a crossing of second_s follows, and that one."""
    paired = [value for value in first_s if np.any(second_s > value)]
    if not paired:
        raise OffsetError(f"no {name} in the run")
    return paired[-1], float(second_s[second_s > paired[-1]][0])


def spacing_edges_s(time_s, ckp_v, ckn_v, level_v):
    """The last ckp rise of the run that a ckn rise follows, and that ckn rise.

    The run starts from a state that sends stray edges down the path, so the last edges
    are the settled ones."""
    ckp_rise_s, ckn_rise_s = last_pair_s(crossings_s(time_s, ckp_v, level_v, "rise"),
                                         crossings_s(time_s, ckn_v, level_v, "rise"), "ckp rise before a ckn rise")
    if abs(ckn_rise_s - ckp_rise_s - UI_S) > UI_S / 2:
        raise OffsetError(f"ckn rises {(ckn_rise_s - ckp_rise_s) * 1e12:.1f} ps after ckp, "
                          "so the edges cannot be paired")
    return ckp_rise_s, ckn_rise_s


def high_time_s(time_s, voltage_v, level_v):
    """Fall less rise of the last complete high phase of the run."""
    rises_s = crossings_s(time_s, voltage_v, level_v, "rise")
    falls_s = crossings_s(time_s, voltage_v, level_v, "fall")
    complete_s = falls_s[falls_s > rises_s[0]]
    if complete_s.size == 0:
        raise OffsetError("no complete high phase in the run")
    return float(complete_s[-1] - rises_s[rises_s < complete_s[-1]][-1])


def worst_signed(values):
    """The value of the largest magnitude, the first one on a tie."""
    values = list(values)
    if not values:
        raise OffsetError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise OffsetError("a value to compare is not finite")
    return max(values, key=abs)


def replay_period(time_s, pad_v, current_a, impedance_ohm, start_s, step_s):
    """One period of the source behind the line impedance that gives the recorded far end,
    on an even grid from start_s, the last point equal to the first."""
    if start_s < time_s[0] or start_s + PERIOD_S > time_s[-1]:
        raise OffsetError(f"the line run does not hold the period from {start_s * 1e12:.1f} ps")
    count = round(PERIOD_S / step_s)
    offsets_s = np.arange(count) * (PERIOD_S / count)
    source_v = np.interp(start_s + offsets_s, time_s, pad_v + impedance_ohm * current_a)
    return np.append(offsets_s, PERIOD_S), np.append(source_v, source_v[0])


# SAMPLE OF THE LINK

def sample_corner_data(corner_data, taps_v, clock_shift_s):
    """Corner data of one sample: its own reference taps and its slicer clocks moved.

    taps_v holds the ref_a and ref_b levels of codes 0 to 63, and clock_shift_s the
    shift of the ckp and ckn edges from the block run's."""
    data = copy.deepcopy(corner_data)
    for slicer in SLICERS:
        levels = np.asarray(taps_v[slicer], dtype=float)
        if levels.shape != (REFERENCE_CODES,) or not np.all(np.isfinite(levels)):
            raise OffsetError(f"ref_{slicer} needs {REFERENCE_CODES} finite levels")
        data["reference"][f"ref_{slicer}_v"] = [float(value) for value in levels]
    for slicer, key in zip(SLICERS, ("ckp_delay_s", "ckn_delay_s")):
        data["trim"][key] = [value + clock_shift_s[slicer] for value in corner_data["trim"][key]]
    return data


def codes_after_reference(result):
    """Trim and reference codes in force when the second reference step hands over to the
    divider reset, from the code trace of the run; None when that step was never reached."""
    handover = [time_ns for time_ns, step in result.steps if step == "divider_reset"]
    if not handover:
        return None
    codes = {}
    for time_ns, name, code in result.trace:
        if time_ns <= handover[0]:
            codes[name] = code
    missing = [name for name in ("trim", "ref_a", "ref_b") if name not in codes]
    if missing:
        raise OffsetError(f"{result.case}: no {', '.join(missing)} before the reference step ended")
    return codes


def residual_v(model, slicer, trim_code, ref_code, offset_v):
    """Threshold of a trained slicer, reference plus offset, less its own eye centre."""
    return model.reference_v(slicer, ref_code) - reference_centre_v(model, slicer, trim_code, offset_v)


def worst_residual(residuals_v):
    """(seed, slicer, residual) of the largest magnitude; the first one on a tie."""
    if not residuals_v:
        raise OffsetError("no residual offsets to compare")
    key = max(residuals_v, key=lambda item: abs(residuals_v[item]))
    return key[0], key[1], residuals_v[key]


@dataclass
class Sample:
    seed: int
    offset_v: dict
    taps_v: dict
    clock_shift_s: dict
    tree_drop_v: dict
    codes: dict | None = None
    exact: set | None = None
    residual_v: dict | None = None
    run_us: float = 0.0


def harness_problems(result):
    problems = [f"code jump {jump['name']} {jump['previous']} to {jump['code']}" for jump in result.code_jumps]
    return problems + list(result.faults)


# TRAINING OF ALL SEEDS IN ONE SIMULATION

def shift_time_base(corner_data, start_s):
    """The same corner with every absolute time later by start_s, for a run that starts then."""
    data = dict(corner_data)
    for key in ("ck8_rise0_s", "first_bit_boundary_s", "aggressor_boundary_s"):
        data[key] = corner_data[key] + start_s
    data["tx_ck2_rise_s"] = [value + start_s for value in corner_data["tx_ck2_rise_s"]]
    return data


def write_jobs(path, corner_data, samples, run_us, folder):
    """One job a sample: its taps, clock shifts, offsets and where its result goes."""
    jobs = []
    for sample in samples:
        jobs.append({"seed": sample.seed,
                     "taps_v": {slicer: [float(value) for value in sample.taps_v[slicer]] for slicer in SLICERS},
                     "clock_shift_s": sample.clock_shift_s,
                     "offset_v": [sample.offset_v[slicer] for slicer in SLICERS],
                     "run_us": run_us,
                     "result": str(Path(folder) / f"seed{sample.seed:02d}.json")})
    Path(path).write_text(json.dumps({"corner_data": corner_data, "jobs": jobs}))
    return [Path(job["result"]) for job in jobs]


def read_jobs(path):
    """(corner data, case, result path) of every job of a jobs file."""
    content = json.loads(Path(path).read_text())
    jobs = []
    for job in content["jobs"]:
        data = sample_corner_data(content["corner_data"], job["taps_v"], job["clock_shift_s"])
        case = training.Case(name=f"seed{job['seed']:02d}", slicer_offset_v=tuple(job["offset_v"]),
                             run_us=job["run_us"])
        jobs.append((data, case, Path(job["result"])))
    return jobs


def train_batch(corner_data, samples, run_us, folder, build_dir):
    """Training results of the samples, from one Icarus run with one test a sample."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_paths = write_jobs(folder / "jobs.json", corner_data, samples, run_us, folder)
    for path in result_paths:
        path.unlink(missing_ok=True)
    runner = training.build(build_dir)
    try:
        tests, failures = training.run_tests(runner, BATCH_MODULE, folder,
                                             {JOBS_VARIABLE: str(folder / "jobs.json")})
    except training.TrainingError as error:
        raise OffsetError(str(error)) from error
    if tests != len(samples) or failures:
        raise OffsetError(f"{failures} of {tests} training tests failed for {len(samples)} samples, "
                          f"see {folder / 'cocotb.log'}")
    trained = []
    for path in result_paths:
        if not path.exists():
            raise OffsetError(f"the training run wrote no {path.name}")
        trained.append(training.TrainingResult(**json.loads(path.read_text())))
    return trained


def finish_sample(corner_data, sample, result, centres):
    """Codes and residuals of a sample once its references are set, each residual against
    the centre of the corner's eye without the sample's clock shifts."""
    problems = harness_problems(result)
    if problems:
        raise OffsetError(f"seed {sample.seed}: {'; '.join(problems)}")
    codes = codes_after_reference(result)
    if codes is None:
        failure = result.failure or {}
        raise OffsetError(f"seed {sample.seed}: training did not set its references "
                          f"(step {failure.get('step')}, cause {failure.get('cause')})")
    sample.codes = codes
    sample.residual_v = {}
    for slicer in SLICERS:
        level_v = sample.taps_v[slicer][codes[f"ref_{slicer}"]]
        sample.residual_v[slicer] = level_v + sample.offset_v[slicer] - centres(slicer, codes["trim"])
    sample.exact = set()
    return sample


def exact_candidates(samples):
    """Slicers whose residual can be the worst once their own clock shifts are in the centre.

    A shift of CENTRE_SHIFT_S or less moves a centre by CENTRE_SHIFT_BOUND_V or less, so
    every slicer within twice that of the largest residual is measured again, and every
    slicer of a seed whose clock moved further."""
    largest_v = max(abs(value) for sample in samples for value in sample.residual_v.values())
    candidates = []
    for sample in samples:
        moved = max(abs(value) for value in sample.clock_shift_s.values()) > CENTRE_SHIFT_S
        for slicer in SLICERS:
            if moved or abs(sample.residual_v[slicer]) >= largest_v - 2 * CENTRE_SHIFT_BOUND_V:
                candidates.append((sample, slicer))
    return candidates


def measure_residuals(corner_data, samples):
    """Residuals of every slicer, the candidates for the worst against their own eye."""
    nominal = LinkModel.from_corner_data(corner_data)
    cache = {}

    def centre_v(slicer, trim_code):
        if (slicer, trim_code) not in cache:
            cache[slicer, trim_code] = reference_centre_v(nominal, slicer, trim_code, 0.0)
        return cache[slicer, trim_code]

    samples = [finish_sample(corner_data, sample, result, centre_v) for sample, result in samples]
    for sample, slicer in exact_candidates(samples):
        model = LinkModel.from_corner_data(sample_corner_data(corner_data, sample.taps_v, sample.clock_shift_s))
        sample.residual_v[slicer] = residual_v(model, slicer, sample.codes["trim"],
                                               sample.codes[f"ref_{slicer}"], sample.offset_v[slicer])
        sample.exact.add(slicer)
    return samples


def train_samples(corner_data, samples, folder, build_dir):
    """The real logic's reference search on every sample, stopped once both references are set.

    A sample that has neither reached the second deskew by REFERENCE_STEP_RUN_US nor failed
    is trained again for LONG_RUN_US."""
    results = dict(zip((sample.seed for sample in samples),
                       train_batch(corner_data, samples, REFERENCE_STEP_RUN_US, Path(folder) / "short", build_dir)))
    late = [sample for sample in samples
            if codes_after_reference(results[sample.seed]) is None and not results[sample.seed].failed]
    if late:
        results.update(zip((sample.seed for sample in late),
                           train_batch(corner_data, late, LONG_RUN_US, Path(folder) / "long", build_dir)))
    for sample in samples:
        sample.run_us = LONG_RUN_US if sample in late else REFERENCE_STEP_RUN_US
    return measure_residuals(corner_data, [(sample, results[sample.seed]) for sample in samples])


# TRANSISTOR RUNS OF ALL SEEDS

def measure_taps(corner, run_dir, cells_path, seeds):
    """ref_a and ref_b at every code on every seed's ladder, and on the nominal one."""
    taps, drops = {}, {}
    groups = [seeds[start:start + LADDERS_PER_RUN] for start in range(0, len(seeds), LADDERS_PER_RUN)]
    for number, group in enumerate(groups):
        table = Path(run_dir) / f"taps_{number}.txt"
        table.unlink(missing_ok=True)
        text, probes = taps_deck(corner, cells_path, group, table.name, nominal=number == 0)
        run_ngspice(write_deck(run_dir, f"taps_{number}", text))
        values = read_operating_point(table, probes)
        for seed in ((None,) if number == 0 else ()) + tuple(group):
            tag = "nominal" if seed is None else f"s{seed:02d}"
            taps[seed], drops[seed] = ladder_taps(values, tag)
    return taps, drops


def measure_line(corner, run_dir, netlist_text):
    """One period of the source that replays the far end of the clock line, and the pad and
    clock_rx levels where that period starts, a quarter period after a pad fall, where the
    pad is flat."""
    waves_path = Path(run_dir) / "line_waves.txt"
    waves_path.unlink(missing_ok=True)
    text, probes, stop_s = line_deck(corner, netlist_text, waves_path.name)
    run_ngspice(write_deck(run_dir, "line", text))
    waves = measure.read_wrdata(waves_path, probes)
    if waves["time"][-1] < stop_s - 1e-13:
        raise OffsetError(f"the line run stopped at {waves['time'][-1] * 1e12:.1f} ps")
    time_s, pad_v = waves["time"], waves["v(pad_nominal)"]
    level_v = 0.5 * (pad_v[time_s > stop_s - 2 * PERIOD_S].max() + pad_v[time_s > stop_s - 2 * PERIOD_S].min())
    falls_s = crossings_s(time_s, pad_v, level_v, "fall")
    start_s = falls_s[falls_s < stop_s - 1.25 * PERIOD_S][-1] + PERIOD_S / 4
    replay = replay_period(time_s, pad_v, waves["i(vsense)"], line_impedance_ohm(corner.cap_scale),
                           start_s, SPACING_STEP_S / 4)
    levels_v = {untagged(probe): float(np.interp(start_s, time_s, waves[probe])) for probe in probes[1:]}
    return replay, levels_v


def measure_settled_states(corner, run_dir, netlist_text, cells_path, seeds, replay, start_levels_v):
    """Levels of the pad and every node of each copy's clock_rx after SETTLE_PERIODS, at the
    phase where the replayed period starts, and the shift of each seed's ckr high time.

    The input of clock_rx settles through its feedback resistor over nanoseconds, and a
    copy that starts off its own level moves the high time for the whole spacing run, so
    each copy settles first and a bias still moving fails the bench."""
    rx_nodes = internal_nodes(flat_subckt_lines(netlist_text, "clock_rx"))
    waves_path = Path(run_dir) / "settle_waves.txt"
    waves_path.unlink(missing_ok=True)
    text, probes, stop_s = settle_deck(corner, cells_path, seeds, rx_nodes, replay, start_levels_v,
                                       waves_path.name)
    run_ngspice(write_deck(run_dir, "settle", text))
    waves = measure.read_wrdata(waves_path, probes)
    time_s = waves["time"]
    if time_s[-1] < stop_s - 1e-13:
        raise OffsetError(f"the settling run stopped at {time_s[-1] * 1e12:.1f} ps")
    states, high_s = {}, {}
    for seed in (None,) + tuple(seeds):
        tag = "nominal" if seed is None else f"s{seed:02d}"
        states[seed] = {untagged(probe): float(waves[probe][-1]) for probe in receiver_state_probes(tag, rx_nodes)}
        bias = waves[f"v(xrx_{tag}.{RX_INPUT_NODE})"]
        moved_v = bias[-1] - np.interp(stop_s - PERIOD_S, time_s, bias)
        if abs(moved_v) > SETTLED_BIAS_V:
            raise OffsetError(f"the clock_rx input of copy {tag} still moved {moved_v * 1e3:.2f} mV "
                              "in the last period of the settling run")
        high_s[seed] = high_time_s(time_s, waves[f"v(ckr_{tag})"], corner.vdd_v / 2)
    return states, {seed: high_s[seed] - high_s[None] for seed in seeds}


def measure_clock_spacing(corner, run_dir, netlist_text, cells_paths, seeds, vt_sigma_fin_v):
    """Spacing, shared part and ckp and ckn shifts of every seed's RX clock path, the path
    without mismatch, and each seed's shift of the ckr high time from clock_rx alone.

    The shared part is the shift of the high time at the spine's tap, which delay_trim and
    clock_buf pass on to the spacing about one for one."""
    replay, line_levels_v = measure_line(corner, run_dir, netlist_text)
    states, rx_shifts_s = measure_settled_states(corner, run_dir, netlist_text, cells_paths[1], seeds, replay,
                                                 line_levels_v)
    presets_v = {seed: {tagged(probe, copy_tag(seed)): level_v for probe, level_v in states[seed].items()}
                 for seed in states}
    waves_path = Path(run_dir) / "spacing_waves.txt"
    waves_path.unlink(missing_ok=True)
    text, probes = spacing_deck(corner, netlist_text, cells_paths, seeds, vt_sigma_fin_v, replay, presets_v,
                                waves_path.name)
    run_ngspice(write_deck(run_dir, "spacing", text))
    waves = measure.read_wrdata(waves_path, probes)
    if waves["time"][-1] < SPACING_STOP_S - 1e-13:
        raise OffsetError(f"the spacing run stopped at {waves['time'][-1] * 1e12:.1f} ps")
    results, nominal = clock_figures(waves, seeds, corner.vdd_v / 2)
    return results, nominal, rx_shifts_s


def clock_figures(waves, seeds, level_v):
    """Spacing, shared part and ckp and ckn shifts of every seed, and the spacing without
    mismatch, from the ckb, ckp and ckn waves of each copy."""
    time_s = waves["time"]

    def path(tag):
        ckp_rise_s, ckn_rise_s = spacing_edges_s(time_s, waves[f"v(ckp_{tag})"], waves[f"v(ckn_{tag})"], level_v)
        return {"spacing": ckn_rise_s - ckp_rise_s - UI_S, "ckp": ckp_rise_s, "ckn": ckn_rise_s,
                "high": high_time_s(time_s, waves[f"v(ckb_{tag})"], level_v)}

    nominal = path("nominal")
    if nominal["ckp"] < SPACING_FLUSH_S:
        raise OffsetError(f"the last ckp rise with a ckn rise after it comes at {nominal['ckp'] * 1e12:.1f} ps, "
                          f"before the path has flushed at {SPACING_FLUSH_S * 1e12:.0f} ps")
    results = {}
    for seed in seeds:
        sample = path(f"s{seed:02d}")
        results[seed] = {"spacing_s": sample["spacing"], "shared_s": sample["high"] - nominal["high"],
                         "clock_shift_s": {slicer: clock_shifts_s([nominal[node]], [sample[node]])
                                           for slicer, node in zip(SLICERS, ("ckp", "ckn"))}}
    return results, nominal


def measure_offsets(corner, run_dir, cells_path, seeds, reference_v):
    """Input-referred offset of every slicer, by bisection on one decision from reset."""
    suffixes = instance_names(seeds)
    start_low_v = np.full(len(suffixes), reference_v - SEARCH_SPAN_V)
    start_high_v = np.full(len(suffixes), reference_v + SEARCH_SPAN_V)
    low_v, high_v = start_low_v.copy(), start_high_v.copy()
    for step in range(SEARCH_STEPS):
        waves_path = Path(run_dir) / f"thresholds_{step}_waves.txt"
        waves_path.unlink(missing_ok=True)
        levels_v = 0.5 * (low_v + high_v)
        text, probes = threshold_deck(corner, cells_path, suffixes, levels_v, reference_v, waves_path.name)
        run_ngspice(write_deck(run_dir, f"thresholds_{step}", text))
        waves = measure.read_wrdata(waves_path, probes)
        if waves["time"][-1] < DECISION_READ_S - 1e-13:
            raise OffsetError(f"threshold run {step} stopped at {waves['time'][-1] * 1e12:.1f} ps")
        low_v, high_v = bisect(low_v, high_v, decisions_at_end(waves, suffixes, corner.vdd_v))
    thresholds_v = thresholds_from_brackets(low_v, high_v, start_low_v, start_high_v)
    offsets = {}
    for seed in seeds:
        offsets[seed] = {slicer: float(thresholds_v[suffixes.index(f"s{seed:02d}{slicer}")] - reference_v)
                         for slicer in SLICERS}
    return offsets


# BENCH

def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def vt_sigma_fin_from_environment():
    text = os.environ.get("SIGNOFF_VT_SIGMA_FIN")
    if not text:
        raise OffsetError("the corner gives no vt_sigma_fin (SIGNOFF_VT_SIGMA_FIN)")
    try:
        value = float(text)
    except ValueError:
        raise OffsetError(f"vt_sigma_fin is not a number: {text!r}") from None
    if not 0 < value < 0.2:
        raise OffsetError(f"vt_sigma_fin of {value} V is not a threshold sigma")
    return value


def check_corner_data(corner, corner_data):
    """The stored block-run data must be of the corner that runs."""
    for key, value in (("vdd_v", corner.vdd_v), ("temp_c", corner.temp_c), ("res_scale", corner.res_scale),
                       ("cap_scale", corner.cap_scale), ("wire_scale", corner.wire_scale)):
        if not math.isclose(float(corner_data.get(key, math.nan)), value, rel_tol=1e-6, abs_tol=1e-9):
            raise OffsetError(f"the corner data has {key} {corner_data.get(key)}, the corner {value}")


def threshold_reference_v(model):
    """Middle of the worst-case eye's levels at the phase of its widest opening, where the
    references train to. The widest opening itself lies low in a fast corner's eye."""
    phase_s, _, width_s = model.eye_centre()
    if width_s <= 0:
        raise OffsetError("the eye of the corner data is closed")
    lowest_one_v, highest_zero_v = model.worst_levels(np.array([phase_s]))
    return float(0.5 * (lowest_one_v[0] + highest_zero_v[0]))


def run(corner, vt_sigma_fin_v, cases_folder, seeds=SEEDS):
    run_dir = Path(corner.run_dir) / "offset"
    run_dir.mkdir(parents=True, exist_ok=True)
    corner_data = load_corner(corner.name, cases_folder)
    check_corner_data(corner, corner_data)
    netlist_text = Path(corner.netlist).read_text()
    cells_path = run_dir / "mismatch_cells.sp"
    cells_path.write_text(mismatched_cells(netlist_text, seeds, vt_sigma_fin_v)[0])
    path_cells_path = run_dir / "mismatch_clock_path.sp"
    path_cells_path.write_text(mismatched_cells(netlist_text, seeds, vt_sigma_fin_v, CLOCK_PATH_ROLES)[0])

    model = LinkModel.from_corner_data(corner_data)
    reference_v = threshold_reference_v(model)
    cpu_marks = [cpu_s()]
    taps, drops = measure_taps(corner, run_dir, cells_path, seeds)
    cpu_marks.append(cpu_s())
    clock, nominal_path, rx_shifts_s = measure_clock_spacing(corner, run_dir, netlist_text,
                                                             (cells_path, path_cells_path), seeds, vt_sigma_fin_v)
    cpu_marks.append(cpu_s())
    offsets = measure_offsets(corner, run_dir, cells_path, seeds, reference_v)
    cpu_marks.append(cpu_s())

    samples = [Sample(seed=seed, offset_v=offsets[seed], taps_v=taps[seed], clock_shift_s=clock[seed]["clock_shift_s"],
                      tree_drop_v=drops[seed]) for seed in seeds]
    samples = train_samples(corner_data, samples, run_dir / "training", run_dir / "sim_build")
    cpu_marks.append(cpu_s())
    checks = {"reference_v": reference_v,
              "spacing_s": {seed: clock[seed]["spacing_s"] for seed in seeds},
              "shared_s": {seed: clock[seed]["shared_s"] for seed in seeds},
              "nominal_path": nominal_path,
              "rx_shifts_s": rx_shifts_s,
              "cpu_parts_s": dict(zip(("taps", "spacing", "thresholds", "training"), np.diff(cpu_marks))),
              "nominal_tap_error_v": float(np.max(np.abs(taps[None]["a"] - corner_data["reference"]["ref_a_v"])))}
    return samples, checks


def report(samples, vt_sigma_fin_v, checks, cpu_total_s):
    lines = [f"note: seeds {', '.join(str(sample.seed) for sample in samples)}; delvtrand on every FinFET "
             f"of both slicers, the clock buffer and the reference ladder, sigma "
             f"{vt_sigma_fin_v * 1e3:.1f} mV / sqrt(nfin)",
             "note: spacing run with delvtrand on every FinFET of clock_rx, clock_spine, the trim input "
             f"stages on its other taps, delay_trim at code {SPACING_TRIM_CODE}, clock_buf and its slicers, "
             "each path driven from its own pad by the replayed far end of line2mm",
             f"note: spacing edges at ckp {checks['nominal_path']['ckp'] * 1e12:.1f} ps and ckn "
             f"{checks['nominal_path']['ckn'] * 1e12:.1f} ps, ckb high for {checks['nominal_path']['high'] * 1e12:.2f} ps "
             "without mismatch",
             f"note: clock_rx alone in the settling run (2 fF on ckr) moves the ckr high time by "
             f"{worst_signed(checks['rx_shifts_s'].values()) * 1e12:+.2f} ps at worst",
             f"note: offsets measured against a reference at {checks['reference_v'] * 1e3:.1f} mV",
             f"note: the ladder without mismatch is within {checks['nominal_tap_error_v'] * 1e3:.2f} mV "
             "of the block run's reference table"]
    for sample in samples:
        lines.append(
            f"note: seed {sample.seed}: offset a {sample.offset_v['a'] * 1e3:+.2f} mV, "
            f"b {sample.offset_v['b'] * 1e3:+.2f} mV; ref_a code 32 {sample.taps_v['a'][32] * 1e3:.2f} mV, "
            f"ref_b {sample.taps_v['b'][32] * 1e3:.2f} mV; ckp {sample.clock_shift_s['a'] * 1e12:+.2f} ps, "
            f"ckn {sample.clock_shift_s['b'] * 1e12:+.2f} ps; spacing {checks['spacing_s'][sample.seed] * 1e12:+.2f} ps, "
            f"shared {checks['shared_s'][sample.seed] * 1e12:+.2f} ps; trim {sample.codes['trim']}, "
            f"ref_a {sample.codes['ref_a']}, ref_b {sample.codes['ref_b']}; residual a "
            f"{sample.residual_v['a'] * 1e3:+.2f} mV, b {sample.residual_v['b'] * 1e3:+.2f} mV"
            f"{'; own eye for ' + ' and '.join(sorted(sample.exact)) if sample.exact else ''}")
    residuals = {(sample.seed, slicer): sample.residual_v[slicer] for sample in samples for slicer in SLICERS}
    seed, slicer, worst_v = worst_residual(residuals)
    offsets = {(sample.seed, slicer): sample.offset_v[slicer] for sample in samples for slicer in SLICERS}
    _, _, largest_offset_v = worst_residual(offsets)
    spacings_s = list(checks["spacing_s"].values())
    lines.append(f"note: worst residual on slicer {slicer} of seed {seed}")
    figures = {
        "worst_mv": abs(worst_v) * 1e3,
        "samples": len(samples),
        "offset_largest_mv": abs(largest_offset_v) * 1e3,
        "offset_sigma_mv": float(np.std(list(offsets.values()))) * 1e3,
        "tree_drop_max_uv": max(abs(value) for sample in samples for value in sample.tree_drop_v.values()) * 1e6,
        "spacing_worst_ps": worst_signed(spacings_s) * 1e12,
        "spacing_min_ps": min(spacings_s) * 1e12,
        "spacing_max_ps": max(spacings_s) * 1e12,
        "spacing_samples": len(spacings_s),
        "spacing_shared_worst_ps": worst_signed(checks["shared_s"].values()) * 1e12,
        "spacing_nominal_ps": checks["nominal_path"]["spacing"] * 1e12,
        **{f"cpu_s_{part}": value for part, value in checks["cpu_parts_s"].items()},
        "cpu_s": cpu_total_s,
    }
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.offset")
    parser.add_argument("--cases", type=Path, default=ROOT / "tests" / "cases", help="folder of the corner data")
    args = parser.parse_args(argv)
    corner = Corner.from_environment()
    try:
        vt_sigma_fin_v = vt_sigma_fin_from_environment()
        samples, checks = run(corner, vt_sigma_fin_v, args.cases)
    except (measure.MeasurementError, training.TrainingError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for line in report(samples, vt_sigma_fin_v, checks, cpu_s()):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
