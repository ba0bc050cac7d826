"""Transistor lane bench: PRBS9 words through the slice, the channel and back."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from stolvo import measure, pipeline, prbs, sources

ROOT = Path(__file__).resolve().parent.parent

UI_S = pipeline.UI_S
BIT_RATE_HZ = 16e9
BYTE_BITS = pipeline.BYTE_BITS
CK2_PERIOD_S = pipeline.CK2_PERIOD_S
LAUNCH_TOLERANCE_PS = 2.0
BLOCKS = ("clkdiv_tx", "ser8to4", "mux4to1", "predriver", "driver_nn", "clock_rx", "clock_spine",
          "delay_trim", "clock_buf", "clkdiv_rx", "slicer", "ref_ladder", "deser1to4")
KIT_CELLS = ("INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R",
             "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R")

# ROUTED CLOCK INSERTION
# Greatest insertion delay in ps of each clock tree of the routed logic at the flow's timing
# corners, from the flow bench (make flow) on the logic, constraints and floorplan of commit
# 9d8fe75. The lane clocks nothing on rx_ck1, which is listed for the flow bench.
ROUTED_INSERTION_PS = {"ss": {"tx_ck2": 70.0, "tx_ck1": 172.3, "rx_ck2": 95.8, "rx_ck1": 263.2},
                       "tt": {"tx_ck2": 49.0, "tx_ck1": 117.7, "rx_ck2": 67.7, "rx_ck1": 186.0},
                       "ff": {"tx_ck2": 36.4, "tx_ck1": 86.2, "rx_ck2": 51.3, "rx_ck1": 142.0}}
FLOW_CORNER = {"tt": "tt", "ss": "ss", "ss_cold": "ss", "ff": "ff"}   # lane corner -> flow corner
INSERTION_WINDOW_PS = 10.0   # the flow bench fails when a routed delay is further than this from the table
LOGIC_CLOCKS = ("tx_ck2", "tx_ck1", "rx_ck2")
# A tree longer than half a ck2 period is refused, because the read of rx_d after the falling
# edge of rx_ck2 would then meet the byte that follows.
MAXIMUM_INSERTION_PS = 250.0
# The adc_bridge takes a clock edge at 45 or 55 % of vdd and adds 1 ps, and the logic sees it on
# its next 1 ps step.
BENCH_CLOCK_DELAY_PS = 8.0


@dataclass(frozen=True)
class Codes:
    trim: int
    ref_a: int
    ref_b: int
    slip: int
    first_sample_phase: int
    source: str


@dataclass(frozen=True)
class Timeline:
    # The TX divider is released while ck4_0 is low after its first rise, so that ck4 has run
    # through the divider's reset before the release. first_ck2_s only bounds the block run of the
    # TX clock, which waits two periods after it; the lane takes the edges themselves from that run.
    div_release_s: float = 0.6875e-9
    first_ck2_s: float = 1.25e-9
    launch_s: float = 100e-12   # tx_d launch of the block runs, inside the port window
    # The first ck8 pulses die in clock_rx while its self-bias settles, until about 1.2 ns at ss.
    # The trained word phase then puts the release near 2 ns at every corner.
    rx_release_after_s: float = 1.5e-9
    # Two rises of rx_ck2 in reset; an even count keeps the word phase that training found.
    rx_logic_release_bytes: int = 2
    stop_s: float | None = None


@dataclass(frozen=True)
class Corner:
    name: str
    vdd_v: float
    temp_c: float
    res_scale: float
    cap_scale: float
    wire_scale: float
    run_dir: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                   "SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE",
                                   "SIGNOFF_WIRE_SCALE")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lane: missing environment {', '.join(missing)}")
        environment = os.environ
        return cls(name=environment["SIGNOFF_CORNER"],
                   vdd_v=float(environment["SIGNOFF_VDD"]),
                   temp_c=float(environment["SIGNOFF_TEMP"]),
                   res_scale=float(environment["SIGNOFF_RES_SCALE"]),
                   cap_scale=float(environment["SIGNOFF_CAP_SCALE"]),
                   wire_scale=float(environment["SIGNOFF_WIRE_SCALE"]),
                   run_dir=Path(environment["SIGNOFF_DIR"]),
                   header=Path(environment["SIGNOFF_HEADER"]),
                   netlist=Path(environment["SIGNOFF_NETLIST"]))


def insertion_delays_ps(corner_name):
    """Insertion delay of each clock that the lane's logic uses, in whole ps, at a lane corner."""
    flow_corner = FLOW_CORNER.get(corner_name)
    if flow_corner is None:
        raise SystemExit(f"lane: corner {corner_name} has no flow corner for the clock insertion delays")
    table = ROUTED_INSERTION_PS.get(flow_corner)
    if not isinstance(table, dict):
        raise SystemExit(f"lane: no clock insertion delays for flow corner {flow_corner}")
    delays_ps = {}
    for clock in LOGIC_CLOCKS:
        value = table.get(clock)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not 0.0 <= value <= MAXIMUM_INSERTION_PS:
            raise SystemExit(f"lane: the {clock} insertion delay of flow corner {flow_corner} is {value!r}, "
                             f"not 0 to {MAXIMUM_INSERTION_PS:.0f} ps")
        # The logic runs on a 1 ps time step.
        delays_ps[clock] = int(round(value))
    return delays_ps


# NETLIST

def check_cells(netlist_text):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, flags=re.I | re.M))
    wanted = list(BLOCKS) + list(KIT_CELLS)
    absent = [name for name in wanted if name not in defined]
    if absent:
        raise SystemExit(f"lane: the netlist lacks {', '.join(absent)}")


# STIMULUS

def prbs7_bits(seed, count):
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be nonzero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def bits_source(name, node, bits, ui_s, vdd_v, edge_s, start_s):
    """Source of a logic signal that starts low and holds bits[k] for one UI from start_s + k UI."""
    expression = sources.levels_expression(start_s + ui_s * np.arange(len(bits)), bits, vdd_v, edge_s)
    return sources.source_lines(name, node, expression)


def release_source(name, node, vdd_v, release_s, edge_s=15e-12):
    """Reset source, high from power-up and falling by a ramp from release_s."""
    expression = sources.levels_expression([release_s], [0], vdd_v, edge_s, start_bit=1)
    return sources.source_lines(name, node, expression)


def code_ties(prefix, code, width, supply):
    lines = []
    for bit in range(width):
        cell = "TIEHIx1_ASAP7_75t_R" if (code >> bit) & 1 else "TIELOx1_ASAP7_75t_R"
        lines.append(f"xtie_{prefix}{bit} vss {supply} {prefix}{bit} {cell}")
    return lines


def trim_ties(code, supply):
    lines = []
    for step in range(80):
        cell = "TIEHIx1_ASAP7_75t_R" if step < code else "TIELOx1_ASAP7_75t_R"
        lines.append(f"xtie_trim{step} vss {supply} trim{step} {cell}")
    return lines


def clock_source(name, node, period_s, delay_s, vdd_v, edge_s=15e-12):
    expression = sources.clock_expression(period_s, delay_s, vdd_v, edge_s)
    return sources.source_lines(name, f"{name}_src", expression) + [
        f"xsrc1_{name} vss vdd_bench {name}_src {name}_b INVx2_ASAP7_75t_R",
        f"xsrc2_{name} vss vdd_bench {name}_b {node} INVx4_ASAP7_75t_R",
    ]


def kit_buffer(name, source, node, supply):
    # The kit's BUFx4 netlist slows every time step of the lane about five times,
    # so bench buffers are pairs of kit inverters.
    return [f"xbuf1_{name} vss {supply} {source} {name}_b INVx2_ASAP7_75t_R",
            f"xbuf2_{name} vss {supply} {name}_b {node} INVx4_ASAP7_75t_R"]


def bench_lines(corner, codes, timeline, logic, rx_release_s=None, *, aggressor_start_s):
    """Bench around the slice. The RX divider is released at rx_release_s when given, otherwise
    with the TX divider at timeline.div_release_s. The neighbours' sources start at
    aggressor_start_s."""
    vdd = corner.vdd_v
    lines = ["* SUPPLIES"]
    for supply in ("vdd_tx", "vdd_rx", "vdd_clk_tx", "vdd_clk_rx", "vdd_bench", "vdd_aggressor"):
        lines.append(f"v{supply} {supply} 0 {vdd}")
    lines.append("vvss vss 0 0")

    lines.append("* QUARTER-RATE PHASES AND FORWARDED CLOCK")
    quarter_s = 250e-12
    first_edge_s = 0.5e-9
    for phase in (0, 90, 180, 270):
        delay_s = first_edge_s + phase / 360 * quarter_s
        lines += clock_source(f"ck4_{phase}", f"ck4_{phase}", quarter_s, delay_s, vdd)
    lines += clock_source("ck8", "ck8", quarter_s / 2, first_edge_s, vdd)

    lines.append("* DIVIDER RESETS")
    release = timeline.div_release_s
    lines += release_source("div_rst", "div_rst_src", vdd, release)
    lines += kit_buffer("div_rst", "div_rst_src", "div_rst", "vdd_bench")
    if rx_release_s is None:
        lines.append("vdiv_rst_rx div_rst_rx div_rst 0")
    else:
        # The source edge leads by the delay of the kit buffer, which the lane measures back.
        edge_s = rx_release_s - RX_RELEASE_BUFFER_S
        lines += release_source("div_rst_rx", "div_rst_rx_src", vdd, edge_s)
        lines += kit_buffer("div_rst_rx", "div_rst_rx_src", "div_rst_rx", "vdd_bench")

    lines.append("* CODES")
    lines += trim_ties(codes.trim, "vdd_bench")
    lines += code_ties("ref_a", codes.ref_a, 6, "vdd_bench")
    lines += code_ties("ref_b", codes.ref_b, 6, "vdd_bench")

    lines.append("* SLICE")
    trim_nodes = " ".join(f"trim{step}" for step in range(80))
    lines.append("xtx ck4_0 ck4_90 ck4_180 ck4_270 ck8 div_rst "
                 + " ".join(f"tx_d{bit}" for bit in range(8))
                 + " tx_ck2 tx_ck1 tx_pad txclk_pad vdd_tx vdd_clk_tx vss stolvo_tx")
    lines.append("xrx rx_pad rxclk_pad "
                 + " ".join(f"ref_a{bit}" for bit in range(6)) + " "
                 + " ".join(f"ref_b{bit}" for bit in range(6)) + " "
                 + trim_nodes + " div_rst_rx "
                 + " ".join(f"rx_d{bit}" for bit in range(8))
                 + " rx_ck2 rx_ck1 vdd_rx vdd_clk_rx vss stolvo_rx")

    lines.append("* CHANNEL")
    lines.append("xbundle agg_a_pad tx_pad agg_b_pad agg_a_far rx_pad agg_b_far bundle2mm")
    lines.append("xclkline txclk_pad rxclk_pad line2mm")

    lines.append("* AGGRESSORS")
    pattern_bits = int(timeline.stop_s / UI_S) + 8
    for name, seed in AGGRESSORS:
        bits = prbs7_bits(seed, pattern_bits)
        lines += bits_source(name, f"{name}_src", bits, UI_S, vdd, 12e-12, aggressor_start_s)
        lines += kit_buffer(name, f"{name}_src", f"{name}_in", "vdd_aggressor")
        lines.append(f"xpre_{name} {name}_in {name}_up {name}_dn vdd_aggressor vss predriver")
        lines.append(f"xdrv_{name} {name}_up {name}_dn {name}_pad vdd_aggressor vss driver_nn")
        lines.append(f"cpad_{name} {name}_pad vss {{120f*cap_scale}}")
        lines.append(f"cw_{name} {name}_pad vss {{5f*cap_scale*wire_scale}}")
        lines.append(f"cpad_{name}_far {name}_far vss {{120f*cap_scale}}")
        lines.append(f"cw_{name}_far {name}_far vss {{3f*cap_scale*wire_scale}}")

    lines += logic_lines(vdd, logic)
    return lines


def logic_lines(vdd, logic):
    """TX and RX logic in one d_cosim instance, behind bridges and kit buffers."""
    lines = ["* LOGIC"]
    lines.append(f".model bridge_in adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} "
                 "rise_delay=1p fall_delay=1p)")
    lines.append(f".model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2:.4f} "
                 "t_rise=10p t_fall=10p)")
    lines.append(f'.model lane_logic d_cosim simulation="ivlng" sim_args=["{logic.program}"] delay=1p')

    lines.append("* LOGIC RESETS")
    for name, release_s in (("tx_rst", logic.tx_release_s), ("rx_rst", logic.rx_release_s)):
        lines += release_source(name, name, vdd, release_s)

    lines.append("* LOGIC INPUTS")
    # The clocks reach their bridges straight from the slice, each loaded by a kit inverter, and
    # each clock's bridge adds the insertion delay of its routed tree. A delay inside the logic
    # model left Icarus ahead of ngspice after a rejected time step ("time reversal"), while the
    # bridge's own delay is an XSPICE event that is undone with the step. The kit inverter pairs
    # on rx_d only drive the bridges.
    for node in ("tx_ck2", "tx_ck1", "rx_ck2"):
        lines.append(f"xload_{node} vss vdd_bench {node} {node}_logic INVx2_ASAP7_75t_R")
        lines.append(f"cw_{node} {node} vss {{2f*cap_scale*wire_scale}}")
    for bit in range(8):
        lines += kit_buffer(f"rx_d{bit}_logic", f"rx_d{bit}", f"rx_logic{bit}", "vdd_bench")
        lines.append(f"cw_rx_d{bit} rx_d{bit} vss {{2f*cap_scale*wire_scale}}")
        lines.append(f"cw_rx_logic{bit} rx_logic{bit} vss {{2f*cap_scale*wire_scale}}")
    lines.append("xload_rx_ck1 vss vdd_bench rx_ck1 rx_ck1_logic INVx2_ASAP7_75t_R")
    lines.append("cw_rx_ck1 rx_ck1 vss {2f*cap_scale*wire_scale}")

    # One instance holds all the logic: ngspice 45 crashes on a second d_cosim instance. Each
    # vector lists its most significant bit first.
    rx_analog = " ".join(f"rx_logic{bit}" for bit in reversed(range(8)))
    rx_digital = " ".join(f"d_rx{bit}" for bit in reversed(range(8)))
    tx_digital = " ".join(f"d_tx{bit}" for bit in reversed(range(8)))
    word_digital = " ".join(f"d_word{bit}" for bit in reversed(range(16)))
    controls = f"d_tx_rst d_tx_ck1 d_tx_ck2 d_rx_rst d_rx_ck2 {rx_digital}"
    lines.append(f"alogic_in [tx_rst rx_rst {rx_analog}] [d_tx_rst d_rx_rst {rx_digital}] bridge_in")
    for clock in LOGIC_CLOCKS:
        delay_ps = 1 + logic.insertion_ps[clock]
        lines.append(f".model bridge_{clock} adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} "
                     f"rise_delay={delay_ps}p fall_delay={delay_ps}p)")
        lines.append(f"alogic_in_{clock} [{clock}] [d_{clock}] bridge_{clock}")
    lines.append(f"alogic [{controls}] [{tx_digital} {word_digital}] null lane_logic")
    lines.append(f"alogic_out [{tx_digital}] ["
                 + " ".join(f"tx_dac{bit}" for bit in reversed(range(8))) + "] bridge_out")

    lines.append("* LOGIC OUTPUTS")
    # A dac_bridge straight into a kit gate stalls the transient, so each one drives the
    # gate through 1 kohm.
    for bit in range(8):
        lines.append(f"rdac_tx_d{bit} tx_dac{bit} tx_gate{bit} {{1k*res_scale}}")
        lines.append(f"cw_tx_gate{bit} tx_gate{bit} vss {{2f*cap_scale*wire_scale}}")
        lines += kit_buffer(f"tx_d{bit}", f"tx_gate{bit}", f"tx_d{bit}", "vdd_bench")
        lines.append(f"cw_tx_d{bit} tx_d{bit} vss {{2f*cap_scale*wire_scale}}")
    return lines


AGGRESSORS = (("agg_a", 0x5A), ("agg_b", 0x23))
AGGRESSOR_START_S = 0.3e-9
RX_RELEASE_BUFFER_S = 12e-12


# AGGRESSOR PHASE
# The coupling run of the blocks starts its neighbour sources at blocks.AGGRESSOR_START_S
# through the same kit buffer as the lane and measures the neighbours' bit 0 boundary at the
# buffer output, so the buffer delay carries over to the lane's sources.

def aggressor_buffer_delay_s(data):
    from stolvo import blocks

    delay_s = data["aggressor_boundary_s"] - blocks.AGGRESSOR_START_S
    if not 0.0 < delay_s < UI_S:
        raise SystemExit(f"lane: the coupling run puts the neighbours' boundary {delay_s * 1e12:.1f} ps "
                         "after their source start, outside one UI")
    return delay_s


def aggressor_boundary_s(data, start_s):
    """Boundary of the neighbours' bit 0 at their driver inputs for sources that start at start_s."""
    return start_s + aggressor_buffer_delay_s(data)


SHIFT_ROUNDING_S = 1e-21


def aggressor_start_s(data, offset_s):
    """The first source start from AGGRESSOR_START_S that puts the neighbours' boundaries
    offset_s after the victim's."""
    if not 0.0 <= offset_s < UI_S:
        raise SystemExit(f"lane: an aggressor offset of {offset_s * 1e12:.2f} ps is outside one UI")
    nominal_s = aggressor_boundary_s(data, AGGRESSOR_START_S)
    wanted_s = data["first_bit_boundary_s"] + offset_s
    # A shift of a whole number of UI comes back from the modulo a rounding error short of
    # one UI, which would start the sources a bit late.
    shift_s = (wanted_s - nominal_s) % UI_S
    if UI_S - shift_s < SHIFT_ROUNDING_S:
        shift_s = 0.0
    return AGGRESSOR_START_S + shift_s


@dataclass(frozen=True)
class AggressorSetting:
    start_s: float
    link: object
    phase: object


def worst_aggressor_setting(data, link, codes):
    """Neighbour sources at the offset where the model's eye at the trained codes is smallest."""
    from stolvo import model

    phase = model.worst_aggressor_phase(link, codes.trim, (codes.ref_a, codes.ref_b),
                                        noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
                                        ber=TARGET_BER)
    start_s = aggressor_start_s(data, phase.offset_s)
    moved = link.with_aggressor_boundary(aggressor_boundary_s(data, start_s))
    estimate = phase.estimate
    print(f"note: over {len(phase.offsets_s)} aggressor offsets the model's eye is smallest with the "
          f"neighbours' boundaries {phase.offset_s * 1e12:.2f} ps after the victim's at the driver inputs "
          f"(block runs {link.aggressor_offset_s * 1e12:.2f} ps), sources from {start_s * 1e9:.4f} ns")
    print(f"aggressor_phase_ps = {phase.far_end_offset_s * 1e12:.2f}")
    print(f"model_eye_worst_phase_ui_1e15 = {estimate.width_ui_at_ber:.4f}")
    print(f"model_height_worst_phase_mv = {estimate.height_v * 1e3:.2f}")
    print(f"note: at the worst aggressor phase, {estimate.describe()}")
    return AggressorSetting(start_s=start_s, link=moved, phase=phase)


PROBES = {
    "rx_pad": "v(rx_pad)",
    "ckp": "v(xrx.ckp)",
    "ckn": "v(xrx.ckn)",
    "ref_a": "v(xrx.ref_a)",
    "ref_b": "v(xrx.ref_b)",
    "i_tx": "i(vvdd_tx)",
    "i_rx": "i(vvdd_rx)",
    "i_clk_tx": "i(vvdd_clk_tx)",
    "i_clk_rx": "i(vvdd_clk_rx)",
    "tx_ck2": "v(tx_ck2)",
    "tx_ck1": "v(tx_ck1)",
    "rx_ck2": "v(rx_ck2)",
    "rx_ck1": "v(rx_ck1)",
    "div_rst_rx": "v(div_rst_rx)",
    "qa": "v(xrx.qa)",
    "qb": "v(xrx.qb)",
    **{f"rx_d{bit}": f"v(rx_d{bit})" for bit in range(8)},
}


def write_deck(corner, codes, timeline, logic, rx_release_s=None, presets=(), *, aggressor_start_s):
    netlist = corner.netlist.read_text()
    check_cells(netlist)
    cells = corner.run_dir / "lane_cells.sp"
    cells.write_text(netlist)

    parts = ["* Stolvo lane",
             f".include {corner.header}",
             f".include {cells}",
             f".include {ROOT}/circuits/tops/stolvo_tx.sp",
             f".include {ROOT}/circuits/tops/stolvo_rx.sp",
             f".include {ROOT}/benches/channel_lines.sp"]
    parts += bench_lines(corner, codes, timeline, logic, rx_release_s, aggressor_start_s=aggressor_start_s)
    parts += list(presets)
    # The XSPICE bridges force trtol to 1, which xtrtol sets back to the default of 7.
    parts += [".options klu", *sources.save_lines(list(PROBES.values())),
              f".tran 0.5p {timeline.stop_s:.4e} 0 2.5p uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "set xtrtol=7",
              "run",
              "rusage traniter accept rejected",
              "wrdata lane_waves.txt " + " ".join(PROBES.values()),
              ".endc",
              ".end"]
    deck = corner.run_dir / "lane.sp"
    deck.write_text("\n".join(parts) + "\n")
    return deck


# PRESETS
# The deck has no operating point and starts from power-up, so the nodes that settle slowly are
# preset with .ic at the levels that ref_ladder and clock_rx reach on their own at this corner.

PRESET_SELF_BIAS = ("xclkrx.bias", "xclkrx.amp")


def preset_deck(corner, codes, run_dir):
    vdd = corner.vdd_v
    lines = ["* Stolvo lane presets",
             f".include {corner.header}",
             f".include {corner.netlist}",
             f"vvdd_rx vdd_rx 0 {vdd}",
             f"vvdd_clk_rx vdd_clk_rx 0 {vdd}",
             f"vvdd_bench vdd_bench 0 {vdd}",
             "vvss vss 0 0"]
    lines += code_ties("ref_a", codes.ref_a, 6, "vdd_bench")
    lines += code_ties("ref_b", codes.ref_b, 6, "vdd_bench")
    lines.append("xref " + " ".join(f"ref_a{bit}" for bit in range(6)) + " "
                 + " ".join(f"ref_b{bit}" for bit in range(6)) + " ref_a ref_b vdd_rx vss ref_ladder")
    lines.append("cw_ref_a ref_a vss {2f*cap_scale*wire_scale}")
    lines.append("cw_ref_b ref_b vss {2f*cap_scale*wire_scale}")

    # The coupling capacitor of clock_rx is open at DC, so its self-bias settles at the trip
    # point whatever level the input is tied to.
    lines.append("xtie_rxclk vss vdd_bench rxclk_pad TIELOx1_ASAP7_75t_R")
    lines.append("xclkrx rxclk_pad ckr vdd_clk_rx vss clock_rx")
    lines.append("cw_ckr ckr vss {2f*cap_scale*wire_scale}")
    # The first plain Newton pass finds the thermal nodes of idle tree devices singular at ss
    # before gmin stepping converges, so the op starts with gmin stepping.
    lines += [".options klu noopiter",
              ".control",
              "op",
              "set width=200",
              "print all > preset_op.txt",
              ".endc",
              ".end"]
    deck = run_dir / "presets.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def preset_lines(corner, codes):
    """.ic lines for the reference network, the code ties and the clock_rx self-bias."""
    run_dir = corner.run_dir / "presets"
    run_dir.mkdir(parents=True, exist_ok=True)
    # The operating point goes straight to gmin stepping, whose singular-matrix warnings
    # are harmless once it completes.
    from stolvo import blocks
    try:
        run_ngspice(preset_deck(corner, codes, run_dir), log_ok=blocks.gmin_stepping_log_ok)
        presets_v = preset_levels(run_dir / "preset_op.txt")
    except SystemExit as error:
        # Without an operating point the references start from ground and settle in about
        # 6 ns at the slow corners, before the compared bits begin.
        print(f"note: no operating point for the presets ({error}), the references start at 0 V")
        presets_v = {f"ref_{slicer}{bit}": corner.vdd_v * ((code >> bit) & 1)
                     for slicer, code in (("a", codes.ref_a), ("b", codes.ref_b)) for bit in range(6)}
        for step in range(80):
            presets_v[f"trim{step}"] = corner.vdd_v if step < codes.trim else 0.0
        return [f".ic v({name})={level_v:.6g}" for name, level_v in sorted(presets_v.items())]
    for step in range(80):
        presets_v[f"trim{step}"] = corner.vdd_v if step < codes.trim else 0.0
    print(f"note: {len(presets_v)} nodes preset, ref_a {presets_v['xrx.ref_a'] * 1e3:.1f} mV, "
          f"ref_b {presets_v['xrx.ref_b'] * 1e3:.1f} mV, clock_rx bias "
          f"{presets_v['xrx.xclkrx.bias'] * 1e3:.1f} mV")
    return [f".ic v({name})={level_v:.6g}" for name, level_v in sorted(presets_v.items())]


def preset_levels(path):
    """Lane node names and levels from the operating point that the preset deck prints."""
    if not path.exists():
        raise SystemExit(f"lane: {path} was not written")
    levels_v = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and "#" not in fields[0]:
            try:
                levels_v[fields[0]] = float(fields[2])
            except ValueError:
                raise SystemExit(f"lane: {path.name} has a garbled line: {line!r}")

    presets_v = {}
    for name, level_v in levels_v.items():
        if name in ("ref_a", "ref_b") or name.startswith("xref.") or name in PRESET_SELF_BIAS:
            presets_v["xrx." + name] = level_v
        elif re.fullmatch(r"ref_[ab]\d", name):
            presets_v[name] = level_v
    wanted = ["xrx.ref_a", "xrx.ref_b", "xrx.xref.tap63"] + [
        "xrx." + name for name in PRESET_SELF_BIAS]
    absent = [name for name in wanted if name not in presets_v]
    if absent:
        raise SystemExit(f"lane: the preset run gave no level for {', '.join(absent)}")
    return presets_v


# LOGIC

LOGIC_SOURCES = ["rtl/prbs9_gen.sv", "rtl/ser16to8.sv", "rtl/des8to16.sv",
                 "benches/logic/lane_logic.sv"]


@dataclass(frozen=True)
class LogicRun:
    program: Path
    tx_release_s: float
    rx_release_s: float
    insertion_ps: dict = field(default_factory=lambda: dict.fromkeys(LOGIC_CLOCKS, 0))


def logic_parameters(slip, seed, insertion_ps):
    parameters = [f"-Plane_logic.SLIP={slip}", f"-Plane_logic.SEED={seed}"]
    for clock in LOGIC_CLOCKS:
        parameters.append(f"-Plane_logic.{clock.upper()}_INSERTION={insertion_ps[clock]}")
    return parameters


def build_logic(run_dir, slip, seed, insertion_ps):
    program = run_dir / "lane_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "lane_logic", *logic_parameters(slip, seed, insertion_ps),
                    "-o", str(program)]
                   + [str(ROOT / name) for name in LOGIC_SOURCES], check=True)
    return program


def logic_releases(data, codes, framing, timeline, insertion_ps=None):
    """Reset releases of the TX and RX logic, each after the first clock edges it must see in
    reset and half way between two tree edges it uses."""
    insertion_ps = insertion_ps or dict.fromkeys(LOGIC_CLOCKS, 0)
    tx_release_s = (pipeline.tx_ck2_rise_s(data, 0) + insertion_ps["tx_ck2"] * 1e-12
                    + CK2_PERIOD_S / 2)
    rise_sample = framing.ck2_rise_sample(timeline.rx_logic_release_bytes)
    rx_release_s = (pipeline.sample_time_s(data, codes.trim, rise_sample - 2)
                    + insertion_ps["rx_ck2"] * 1e-12)
    return tx_release_s, rx_release_s


def read_bytes(run_dir, first_edge_s):
    """Bytes of the TX logic at each tree edge of tx_ck2 that launched one, from first_edge_s on."""
    path = run_dir / "tx_bytes.txt"
    if not path.exists():
        raise SystemExit("lane: the TX logic wrote no tx_bytes.txt")
    edges_s, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            edge_s, value = int(fields[0]) * 1e-12, int(fields[1], 16)
        except ValueError:
            raise SystemExit(f"lane: tx_bytes.txt line {number} is garbled: {line!r}")
        if edge_s > first_edge_s - CK2_PERIOD_S / 2:
            edges_s.append(edge_s)
            values.append(value)
    if not values:
        raise SystemExit("lane: the TX logic gave no bytes")
    return np.array(edges_s), np.array(values, dtype=np.int64)


def byte_sources(edges_s, values, launch_s, vdd_v, edge_s=15e-12):
    """One source expression per tx_d bit, each byte launched a fixed delay after its clock edge."""
    return [sources.levels_expression(edges_s + launch_s, (values >> bit) & 1, vdd_v, edge_s)
            for bit in range(8)]


# RUN

FATAL_LOG = re.compile(r"(?im)^(error|.*fatal|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*no such vector)")


# The Icarus shim cannot step back. When ngspice rejects a time step after the logic has run to
# its end, the shim reports the step back and the logic keeps its later time, so it sees the
# next input edges up to that much late. A step back within the bound below lies well inside
# the window of the check on the edges that the logic's flops saw, and is reported.
COSIM_REVERSAL = re.compile(r"(?m)^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$")
MAXIMUM_COSIM_REVERSAL_S = 2e-12


def cosim_reversals_s(text):
    """How far back each rejected step asked the logic to go, in s."""
    return [float(later) - float(earlier) for later, earlier in COSIM_REVERSAL.findall(text)]


def run_ngspice(deck, log_ok=None):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    reversals_s = cosim_reversals_s(text)
    if reversals_s:
        largest_ps = max(reversals_s) * 1e12
        print(f"note: the logic was asked to step back {len(reversals_s)} times, at most {largest_ps:.2f} ps")
        if largest_ps > MAXIMUM_COSIM_REVERSAL_S * 1e12:
            raise SystemExit(f"lane: the logic was asked to step back {largest_ps:.2f} ps; see {log}")
        text = COSIM_REVERSAL.sub("", text)
    fatal = FATAL_LOG.search(text)
    accepted = not fatal if log_ok is None else log_ok(text)
    if result.returncode != 0 or not accepted:
        reason = fatal.group(0) if fatal else f"exit code {result.returncode}"
        raise SystemExit(f"lane: ngspice failed ({reason}); see {log}")
    return cpu_s


def read_words(path, after_s):
    if not path.exists():
        raise SystemExit(f"lane: {path.name} was not written")
    times_s, words = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"lane: {path.name} line {number} is garbled: {line!r}")
        try:
            time_s, word = int(fields[0]) * 1e-12, int(fields[1], 16)
        except ValueError:
            raise SystemExit(f"lane: {path.name} line {number} is garbled: {line!r}")
        if time_s >= after_s:
            times_s.append(time_s)
            words.append(word)
    return np.array(times_s), np.array(words, dtype=np.int64)


# BLOCK FIGURES

def trained_codes(corner, data):
    """Train the logic on the model of this corner and return its codes."""
    from stolvo import training

    result = training.train(data, corner.run_dir / "training")
    for step, time_us in result.step_times_us.items():
        print(f"note: training step {step} took {time_us:.3f} us")
    print(f"training_us = {result.training_us:.3f}")
    print(f"training_locked = {int(result.locked)}")
    print(f"training_failed = {int(result.failed)}")
    if not result.locked or result.failed:
        raise SystemExit("lane: training on the model did not lock, so there are no trained codes")
    first_sample = result.byte_phase - pipeline.RX_FIRST_BYTE_SAMPLE
    return Codes(trim=result.trim, ref_a=result.ref_a, ref_b=result.ref_b, slip=result.slip,
                 first_sample_phase=first_sample % pipeline.WORD_SAMPLES,
                 source="trained by the logic on the model of this corner")


def print_block_figures(corner, data, link, codes, drift=True):
    from stolvo import blocks, model

    levels = data["levels"]
    print(f"settled_high_mv = {levels['settled_high_v'] * 1e3:.1f}")
    print(f"settled_low_mv = {levels['settled_low_v'] * 1e3:.1f}")
    print(f"level_one_ui_after_rise_mv = {levels['one_ui_after_lone_rise_v'] * 1e3:.1f}")
    print(f"trim_code = {codes.trim}")
    print(f"ref_a_code = {codes.ref_a}")
    print(f"ref_b_code = {codes.ref_b}")
    print(f"slip = {codes.slip}")
    if codes.trim in (0, 80):
        print(f"note: the trained trim code {codes.trim} sits at an end of the range")

    estimates = {}
    for slicer, reference in (("a", codes.ref_a), ("b", codes.ref_b)):
        estimates[slicer] = model.eye_estimate(link, slicer, codes.trim, reference,
                                               noise_v_rms=NOISE_V_RMS, jitter_s_rms=JITTER_S_RMS,
                                               ber=TARGET_BER)
        estimate = estimates[slicer]
        print(f"model_eye_{slicer}_ui_1e15 = {estimate.width_ui_at_ber:.4f}")
        print(f"model_height_{slicer}_mv = {estimate.height_v * 1e3:.2f}")
    worse = model.worse(list(estimates.values()))
    print(f"note: {worse.describe()}")
    print(f"model_eye_ui_1e15 = {worse.width_ui_at_ber:.4f}")

    # drift of both sampling instants that the estimate holds through
    tolerances = [model.drift_tolerance(link, slicer, codes.trim, reference, noise_v_rms=NOISE_V_RMS,
                                        jitter_s_rms=JITTER_S_RMS, ber=TARGET_BER)
                  for slicer, reference in (("a", codes.ref_a), ("b", codes.ref_b))]
    for tolerance in tolerances:
        print(f"model_drift_tolerance_{tolerance.slicer}_early_ps = {tolerance.early_s * 1e12:.2f}")
        print(f"model_drift_tolerance_{tolerance.slicer}_late_ps = {tolerance.late_s * 1e12:.2f}")
    early, late = model.lane_drift_tolerance(tolerances)
    print(f"note: the estimate at {TARGET_BER:.0e} holds with both sampling instants moved up to "
          f"{early.early_s * 1e12:.2f} ps early (slicer {early.slicer.upper()}) and "
          f"{late.late_s * 1e12:.2f} ps late (slicer {late.slicer.upper()})")
    print(f"model_drift_tolerance_early_ps = {early.early_s * 1e12:.2f}")
    print(f"model_drift_tolerance_late_ps = {late.late_s * 1e12:.2f}")

    ckp_s, ckn_s = pipeline_delays(data, codes.trim)
    print(f"clock_path_ps = {ckp_s * 1e12:.2f}")
    print(f"slicer_clock_spacing_ps = {(UI_S + ckn_s - ckp_s) * 1e12:.2f}")
    if not drift:
        return
    drift_dir = corner.run_dir / "drift"
    drift_dir.mkdir(exist_ok=True)
    high = blocks.clock_path_delay(corner, drift_dir, codes.trim, corner.vdd_v + 0.010)
    low = blocks.clock_path_delay(corner, drift_dir, codes.trim, corner.vdd_v - 0.010)
    print(f"clock_path_drift_ps_per_10mv = {(high[0] - low[0]) / 2 * 1e12:.3f}")
    rise_v, fall_v = model.supply_step_tolerated_v(early.early_s, late.late_s, (high[0] - low[0]) / 0.020)
    print(f"note: the clock path drift leaves the estimate holding for a vdd_rx rise of {rise_v * 1e3:.1f} mV "
          f"and a fall of {fall_v * 1e3:.1f} mV after training")
    print(f"model_supply_rise_tolerated_mv = {rise_v * 1e3:.1f}")
    print(f"model_supply_fall_tolerated_mv = {fall_v * 1e3:.1f}")


def pipeline_delays(data, trim_code):
    trim = data["trim"]
    index = list(trim["codes"]).index(trim_code)
    return float(trim["ckp_delay_s"][index]), float(trim["ckn_delay_s"][index])


# LANE FIGURES

def aggressor_bits(count):
    return tuple(np.array(prbs7_bits(seed, count), dtype=np.int8) for _, seed in AGGRESSORS)


def expected_bits_at(instants_s, sent_bits, centre0_s):
    """Sent bit whose centre at the pad lies nearest each instant."""
    index = bit_index_at(instants_s, centre0_s)
    if np.any(index < 0) or np.any(index >= sent_bits.size):
        raise measure.OutsideWaveformError("a sampling instant lies outside the sent bits")
    return sent_bits[index]


def bit_index_at(instants_s, centre0_s):
    """Serial bit whose centre at the pad lies nearest each instant."""
    return np.rint((np.asarray(instants_s) - centre0_s) / UI_S).astype(int)


def decided_instants(instants_s, centre0_s, first_bit, end_s):
    """Sampling instants that decide serial bit first_bit or a later one, and that lie one UI
    before end_s, where the eye scan ends."""
    instants_s = np.asarray(instants_s)
    keep = (bit_index_at(instants_s, centre0_s) >= first_bit) & (instants_s + UI_S <= end_s)
    return instants_s[keep]


def slicer_eyes(waves, grid_s, model_v, instants, sent_bits, centre0_s):
    """Eye of each slicer on the schematic and on the model, at the same instants, bits and
    references. instants maps a slicer to its sampling instants."""
    time_s = waves["time"]
    rx_v = waves[PROBES["rx_pad"]]
    eyes, model_eyes = {}, {}
    for slicer, reference in (("a", "ref_a"), ("b", "ref_b")):
        instants_s = instants[slicer]
        if instants_s.size == 0:
            raise measure.TooFewBitsError(f"slicer {slicer} decided no bit")
        expected = expected_bits_at(instants_s, sent_bits, centre0_s)
        inside = (time_s >= instants_s[0]) & (time_s <= instants_s[-1])
        reference_v = float(np.mean(waves[PROBES[reference]][inside]))
        eyes[slicer] = measure.slicer_eye(time_s, rx_v, instants_s, expected, reference_v, UI_S)
        model_eyes[slicer] = measure.slicer_eye(grid_s, model_v, instants_s, expected, reference_v,
                                                UI_S)
    return eyes, model_eyes


def _rise_crossing_s(data):
    """Delay from a bit boundary at the TX port to the 50 % crossing of a rise at the pad."""
    rise_v = np.asarray(data["edges"]["rise_v"])
    middle_v = 0.5 * (rise_v[0] + rise_v[-1])
    index = int(np.flatnonzero(rise_v >= middle_v)[0])
    return index * data["step_s"]


def print_lane_eyes(eyes, model_eyes):
    for slicer in ("a", "b"):
        eye = eyes[slicer]
        print(f"eye_decisions_{slicer} = {eye.ones + eye.zeros}")
        print(f"eye_height_{slicer}_mv = {eye.height_v * 1e3:.2f}")
        print(f"eye_width_{slicer}_ui = {eye.width_ui:.3f}")
        print(f"margin_one_{slicer}_mv = {eye.one_margin_v * 1e3:.2f}")
        print(f"margin_zero_{slicer}_mv = {eye.zero_margin_v * 1e3:.2f}")
        print(f"model_eye_height_{slicer}_mv = {model_eyes[slicer].height_v * 1e3:.2f}")
        print(f"model_eye_width_{slicer}_ui = {model_eyes[slicer].width_ui:.3f}")
    lowest, narrowest = measure.worse_slicer(eyes)
    print(f"note: lowest eye on slicer {lowest}, narrowest on slicer {narrowest}")
    print(f"eye_height_mv = {eyes[lowest].height_v * 1e3:.2f}")
    print(f"eye_width_ui = {eyes[narrowest].width_ui:.3f}")
    print(f"height_vs_model_pct = "
          f"{measure.agreement_pct(eyes[lowest].height_v, model_eyes[lowest].height_v):.1f}")
    print(f"width_vs_model_pct = "
          f"{measure.agreement_pct(eyes[narrowest].width_ui, model_eyes[narrowest].width_ui):.1f}")


def check_release(waves, vdd_v, framing):
    """The RX divider reset must leave between a ckp rising edge and the ckn edge after it."""
    time_s = waves["time"]
    released_s = measure.crossing_times(time_s, waves[PROBES["div_rst_rx"]], vdd_v / 2, "fall")
    if released_s.size != 1:
        raise SystemExit(f"lane: div_rst_rx fell {released_s.size} times")
    ckp_s = measure.crossing_times(time_s, waves[PROBES["ckp"]], vdd_v / 2, "rise")
    ckn_s = measure.crossing_times(time_s, waves[PROBES["ckn"]], vdd_v / 2, "rise")
    before_s = ckp_s[ckp_s < released_s[0]]
    after_s = ckn_s[ckn_s > released_s[0]]
    if before_s.size == 0 or after_s.size == 0:
        raise SystemExit("lane: no clock edge around the RX divider release")
    early_ps = (released_s[0] - before_s[-1]) * 1e12
    late_ps = (after_s[0] - released_s[0]) * 1e12
    print(f"note: RX divider released {early_ps:.1f} ps after ckp and {late_ps:.1f} ps before ckn")
    if min(early_ps, late_ps) < RELEASE_MARGIN_PS or after_s[0] - before_s[-1] > UI_S * 1.5:
        raise SystemExit("lane: the RX divider release is not between the expected clock edges")


RELEASE_MARGIN_PS = 10.0
DECISION_DELAY_S = 45e-12


def framing_mismatches(waves, vdd_v, framing, after_s, capture_delay_s):
    """Bytes on rx_d read after after_s that differ from the slicer decisions that the framing
    puts into them. Each byte is read capture_delay_s after a falling edge of rx_ck2, where the
    tree edge of des8to16 takes it."""
    time_s = waves["time"]
    released_s = measure.crossing_times(time_s, waves[PROBES["div_rst_rx"]], vdd_v / 2, "fall")[0]
    ckp_s = measure.crossing_times(time_s, waves[PROBES["ckp"]], vdd_v / 2, "rise")
    ckn_s = measure.crossing_times(time_s, waves[PROBES["ckn"]], vdd_v / 2, "rise")
    first_s = ckp_s[ckp_s > released_s][0]
    instants_s = np.sort(np.concatenate([ckp_s[ckp_s >= first_s], ckn_s[ckn_s > first_s]]))
    instants_s = instants_s[instants_s + DECISION_DELAY_S < time_s[-1]]
    decisions = np.empty(instants_s.size, dtype=np.int8)
    decisions[0::2] = measure.decode_levels(time_s, waves[PROBES["qa"]],
                                            instants_s[0::2] + DECISION_DELAY_S, vdd_v / 2)
    decisions[1::2] = measure.decode_levels(time_s, waves[PROBES["qb"]],
                                            instants_s[1::2] + DECISION_DELAY_S, vdd_v / 2)
    fall_s, values = measure.sample_bytes_after_fall(
        time_s, [waves[PROBES[f"rx_d{bit}"]] for bit in range(8)], waves[PROBES["rx_ck2"]],
        vdd_v, after_s=capture_delay_s)
    values = values[fall_s > released_s]
    fall_s = fall_s[fall_s > released_s]
    checked = mismatched = 0
    for byte_index, (edge_s, value) in enumerate(zip(fall_s, values)):
        samples = framing.byte_samples(byte_index) - framing.first_sample
        if edge_s < after_s or samples.min() < 0 or samples.max() >= decisions.size:
            continue
        checked += 1
        bits = (int(value) >> np.arange(8)) & 1
        mismatched += int(not np.array_equal(bits, decisions[samples]))
    if checked == 0:
        raise measure.TooFewBitsError("no byte after the RX logic release to check the framing on")
    return checked, mismatched


# PLAN
# The compared words are fixed before the run from the block runs' timing: the first word that
# des8to16 loads from bytes captured out of reset and whose bits the TX logic sent from PRBS9,
# and the words after it. The run stops once the last of them is logged.

MAXIMUM_BITS_BEFORE_COMPARED = 60
# rx_ck2 rises within a sample of its planned sample, and the logic logs a word on the tree edge
# of that rise, less than 100 ps after the rx_ck2 insertion delay.
LOG_MARGIN_S = 100e-12
RISE_TOLERANCE_SAMPLES = 2


@dataclass(frozen=True)
class Plan:
    framing: pipeline.RxFraming
    first_prbs_bit: int
    first_word_rise: int
    words: int
    first_compared_bit: int
    boundary0_s: float
    stop_s: float

    @property
    def word_rises(self):
        return self.first_word_rise + 2 * np.arange(self.words)

    @property
    def compared_bits(self):
        return pipeline.WORD_SAMPLES * self.words

    def pad_boundary_s(self, bit):
        """Boundary of serial bit bit at the pad, where a rise crosses mid-swing."""
        return self.boundary0_s + bit * UI_S

    @property
    def bits_before_compared(self):
        return int(round(self.pad_boundary_s(self.first_compared_bit) / UI_S))


def plan_lane(data, codes, timeline, words, rx_insertion_s=0.0):
    """Compared words and stop of a lane run, from the block runs' timing, the trained codes and
    the insertion delay of rx_ck2."""
    # The RX divider release keeps the model's place in the 16-sample word of the divider, or
    # the trained slip would frame the words a whole number of samples away.
    framing = pipeline.release_between_edges(data, codes.trim, timeline.rx_release_after_s,
                                             codes.first_sample_phase)
    boundary0_s = data["first_bit_boundary_s"] + _rise_crossing_s(data)
    first_prbs_bit = BYTE_BITS * pipeline.FIRST_PRBS_BYTE

    def bits_of(samples):
        instants_s = np.array([pipeline.sample_time_s(data, codes.trim, int(sample))
                               for sample in samples])
        return np.floor((instants_s - boundary0_s) / UI_S).astype(int)

    rise = pipeline.first_full_word_rise(timeline.rx_logic_release_bytes, codes.slip)
    while bits_of(pipeline.word_samples(framing, rise, codes.slip)[:1])[0] < first_prbs_bit:
        rise += 2
    bits = bits_of(pipeline.word_samples(framing, rise, codes.slip))
    if not np.array_equal(bits, bits[0] + np.arange(pipeline.WORD_SAMPLES)):
        raise SystemExit(f"lane: the word on rx_ck2 rise {rise} holds serial bits {bits.tolist()}")
    if (bits[0] - first_prbs_bit) % pipeline.WORD_SAMPLES:
        raise SystemExit(f"lane: the framing and slip put a received word at serial bit {bits[0]}, "
                         f"off the sent words that start at bit {first_prbs_bit}")
    # the last word is logged on the rise after the one that loads it
    last_log_sample = framing.ck2_rise_sample(rise + 2 * (words - 1) + 1) + 1
    stop_s = pipeline.sample_time_s(data, codes.trim, last_log_sample) + rx_insertion_s + LOG_MARGIN_S
    return Plan(framing=framing, first_prbs_bit=first_prbs_bit, first_word_rise=rise, words=words,
                first_compared_bit=int(bits[0]), boundary0_s=boundary0_s, stop_s=stop_s)


def print_plan(plan, timeline, logic):
    print(f"note: TX divider released at {timeline.div_release_s * 1e9:.3f} ns, TX logic at "
          f"{logic.tx_release_s * 1e9:.3f} ns, RX divider at {plan.framing.release_s * 1e9:.3f} ns, "
          f"RX logic at {logic.rx_release_s * 1e9:.3f} ns")
    print(f"note: {plan.words} words compared from serial bit {plan.first_compared_bit}, at the pad "
          f"from {plan.pad_boundary_s(plan.first_compared_bit) * 1e9:.3f} ns, loaded on rx_ck2 rises "
          f"{plan.word_rises[0]} to {plan.word_rises[-1]}; the run stops at {plan.stop_s * 1e9:.3f} ns")
    print(f"bits_before_compared = {plan.bits_before_compared}")


# RECEIVED WORDS

def words_on_rises(word_times_s, words, rises_s, wanted_rises):
    """The received word loaded on each wanted rise of rx_ck2. A word is logged on the tree edge
    of the rise that loads it, before the next rise."""
    word_times_s = np.asarray(word_times_s, dtype=float)
    rises_s = np.asarray(rises_s, dtype=float)
    rise_of_word = np.searchsorted(rises_s, word_times_s, side="right") - 1
    chosen = []
    for rise in wanted_rises:
        found = np.flatnonzero(rise_of_word == rise)
        if found.size != 1:
            raise measure.TooFewBitsError(f"the RX logic logged {found.size} words on rx_ck2 rise {rise}")
        chosen.append(int(words[found[0]]))
    return np.array(chosen, dtype=np.int64)


def check_first_rise(rises_s, data, codes, plan):
    """The first rx_ck2 rise after the RX divider release must be the one the plan counts from."""
    if len(rises_s) == 0:
        raise measure.NoCrossingError("rx_ck2 never rose after the RX divider release")
    planned_s = pipeline.sample_time_s(data, codes.trim, plan.framing.ck2_rise_sample(0))
    offset_s = rises_s[0] - planned_s
    print(f"note: the first rx_ck2 rise lies {offset_s * 1e12:.1f} ps from the instant of its "
          "planned sample")
    if abs(offset_s) > RISE_TOLERANCE_SAMPLES * UI_S:
        raise measure.MeasurementError(f"the first rx_ck2 rise lies {offset_s * 1e12:.1f} ps from the "
                                       "planned one, so the plan counts the rises wrong")


def sent_word_bits(sent_times_s, first_edge_s):
    """Serial bit of the first bit of each sent word, from the tx_ck2 edge that launched it and
    the one that launched byte 0."""
    edges = np.rint((np.asarray(sent_times_s) - first_edge_s) / CK2_PERIOD_S).astype(int)
    return BYTE_BITS * edges


def received_bits(words):
    return pipeline.word_bits(words).astype(np.int8)


def split_at_pad(time_s, rx_v, boundary0_s, first_bits, sent_bits, received_words, threshold_v):
    """TX and RX errors on every bit of the compared words, with the pad decoded at its best
    phase, and the centre of serial bit 0 at that phase. first_bits holds the serial bit of the
    first bit of each compared sent word, and received_words the words compared with them."""
    indices = (np.asarray(first_bits)[:, None] + np.arange(pipeline.WORD_SAMPLES)).ravel()
    boundaries_s = boundary0_s + indices * UI_S
    phase_s = measure.best_decoding_phase(time_s, rx_v, boundaries_s, sent_bits[indices],
                                          threshold_v, UI_S)
    pad_bits = measure.decode_levels(time_s, rx_v, boundaries_s + phase_s, threshold_v)
    split = measure.split_errors(sent_bits[indices], pad_bits, received_bits(received_words))
    return split, boundary0_s + phase_s


# LOGIC CLOCKS

def delays_after_edges_s(edges_s, later_s):
    """Time from the latest of edges_s before each of later_s to it."""
    edges_s = np.asarray(edges_s, dtype=float)
    later_s = np.asarray(later_s, dtype=float)
    if edges_s.size == 0 or later_s.size == 0:
        raise measure.NoCrossingError("no edges to measure a delay between")
    index = np.searchsorted(edges_s, later_s, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasurementError("an edge comes before every edge it is measured from")
    return later_s - edges_s[index]


def logic_clock_failure(clock, delays_s, insertion_ps):
    """Why the edges that the logic's flops saw do not lie one insertion delay after the
    simulated clock edges, or None when they do. The logic logs whole picoseconds."""
    low_ps = float(np.min(delays_s)) * 1e12
    high_ps = float(np.max(delays_s)) * 1e12
    if low_ps < insertion_ps - 1.0 or high_ps > insertion_ps + BENCH_CLOCK_DELAY_PS:
        return (f"the logic saw {clock} {low_ps:.1f} to {high_ps:.1f} ps after its simulated edges, "
                f"off its insertion delay of {insertion_ps} ps")
    return None


def check_ck1_sample(ck1_lag_s, insertion_ps):
    """Failures of the ck1 sample model in ser16to8, from the delay of each tx_ck1 edge after
    its tx_ck2 rise at the ports."""
    lag_ps = float(np.min(ck1_lag_s)) * 1e12
    print(f"tx_ck1_lag_ps = {lag_ps:.2f}")
    if lag_ps < insertion_ps["tx_ck2"]:
        print(f"note: tx_ck1 moves {lag_ps:.1f} ps after tx_ck2 at the ports, within the tx_ck2 "
              f"insertion delay, so the routed path from the tx_ck1 port to the ck1 sample of "
              f"ser16to8 must be held {insertion_ps['tx_ck2'] - lag_ps:.1f} ps beyond its hold time")
    trail_ps = lag_ps + insertion_ps["tx_ck1"] - insertion_ps["tx_ck2"]
    if trail_ps <= 0:
        return [f"the tx_ck1 tree edge leads the tx_ck2 tree edge by {-trail_ps:.1f} ps, so "
                "ser16to8 samples the new ck1 level in the model"]
    return []


# SIMULATION STATISTICS

def print_statistics(statistics, deck_cpu_s, block_cpu_s, simulated_bits):
    print(f"time_points = {statistics.accepted}")
    print(f"rejected_time_points = {statistics.rejected}")
    print(f"newton_iterations = {statistics.newton_iterations}")
    print(f"simulated_bits = {simulated_bits}")
    print(f"cpu_s_block_runs = {block_cpu_s:.1f}")
    print(f"cpu_s_deck = {deck_cpu_s:.1f}")
    print(f"cpu_s_per_bit = {measure.cpu_seconds_per_bit(deck_cpu_s, simulated_bits):.3f}")


NOISE_V_RMS = 2e-3
JITTER_S_RMS = 0.5e-12
TARGET_BER = 1e-15
DEFAULT_BITS = 144


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.lane")
    parser.add_argument("--bench", choices=("blocks", "lane"), default="lane")
    parser.add_argument("--bits", type=int, default=DEFAULT_BITS,
                        help="bits compared end to end, rounded up to whole words")
    args = parser.parse_args(argv)
    if args.bits < DEFAULT_BITS:
        parser.error(f"--bits must be at least {DEFAULT_BITS}")

    # The block runs import the deck helpers of this module, so they are imported here.
    from stolvo import blocks, model

    corner = Corner.from_environment()
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    # BLOCK RUNS, MODEL AND TRAINING
    data = blocks.characterise(corner, corner.run_dir / "blocks")
    block_cpu_s = sum(blocks.RUN_CPU_S.values())
    (corner.run_dir / "corner_data.json").write_text(json.dumps(data, indent=1) + "\n")
    link = model.LinkModel.from_corner_data(data)
    codes = trained_codes(corner, data)
    print(f"note: codes {codes.source}")
    for name, cpu_s in blocks.RUN_CPU_S.items():
        print(f"note: block run {name} took {cpu_s:.1f} CPU s")
    print_block_figures(corner, data, link, codes, drift=args.bench == "blocks")
    if args.bench == "blocks":
        print(f"cpu_s_block_runs = {block_cpu_s:.1f}")
        finished = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {finished.ru_utime - started.ru_utime:.1f}")
        return 0

    # PLAN
    insertion_ps = insertion_delays_ps(corner.name)
    print(f"note: logic clocks behind the insertion delays of flow corner {FLOW_CORNER[corner.name]}")
    for clock in LOGIC_CLOCKS:
        print(f"insertion_{clock}_ps = {insertion_ps[clock]}")
    words = -(-args.bits // pipeline.WORD_SAMPLES)
    plan = plan_lane(data, codes, Timeline(), words, rx_insertion_s=insertion_ps["rx_ck2"] * 1e-12)
    timeline = replace(Timeline(), stop_s=plan.stop_s)
    first_edge_s = pipeline.tx_ck2_rise_s(data, 0)
    first_launch_s = first_edge_s + insertion_ps["tx_ck2"] * 1e-12
    # The PRBS9 reset state puts the run of nine ones and the run of eight zeros in the
    # compared span.
    seed = prbs.reset_state_for_span(plan.first_compared_bit - plan.first_prbs_bit,
                                     plan.compared_bits)
    print(f"note: PRBS9 reset state 0x{seed:03x}")
    # The bridges carry the insertion delays, so the logic model adds none of its own.
    logic = LogicRun(build_logic(corner.run_dir, codes.slip, seed, dict.fromkeys(LOGIC_CLOCKS, 0)),
                     *logic_releases(data, codes, plan.framing, timeline, insertion_ps),
                     insertion_ps=insertion_ps)
    print_plan(plan, timeline, logic)
    failures = []
    if plan.bits_before_compared > MAXIMUM_BITS_BEFORE_COMPARED:
        failures.append(f"{plan.bits_before_compared} simulated bits come before the compared span, "
                        f"more than {MAXIMUM_BITS_BEFORE_COMPARED}")

    # TRANSISTOR LANE
    aggressors = worst_aggressor_setting(data, link, codes)
    link = aggressors.link
    deck = write_deck(corner, codes, timeline, logic, rx_release_s=plan.framing.release_s,
                      presets=preset_lines(corner, codes), aggressor_start_s=aggressors.start_s)
    deck_cpu_s = run_ngspice(deck)
    try:
        statistics = measure.transient_statistics(deck.with_suffix(".log").read_text(errors="replace"))
    except measure.MeasurementError as error:
        raise SystemExit(f"lane: {error}")
    launches_s, tx_values = read_bytes(corner.run_dir, first_launch_s)

    waves = measure.read_wrdata(corner.run_dir / "lane_waves.txt", list(PROBES.values()))
    time_s = waves["time"]

    # tx_d launches one insertion delay after the tx_ck2 edges of the block run
    half_v = corner.vdd_v / 2
    simulated_s = measure.crossing_times(time_s, waves[PROBES["tx_ck2"]], half_v, "rise")
    simulated_s = simulated_s[simulated_s > timeline.div_release_s]
    assumed_s = first_edge_s + CK2_PERIOD_S * np.arange(simulated_s.size)
    launch_error_ps = float(np.max(np.abs(simulated_s - assumed_s))) * 1e12
    print(f"tx_launch_error_ps = {launch_error_ps:.2f}")
    if launch_error_ps > LAUNCH_TOLERANCE_PS:
        failures.append(f"tx_ck2 moved {launch_error_ps:.1f} ps from the edges that launched tx_d")
    try:
        launch_delays_s = delays_after_edges_s(simulated_s, launches_s)
        print(f"logic_delay_tx_ck2_ps = {float(np.mean(launch_delays_s)) * 1e12:.2f}")
        failure = logic_clock_failure("tx_ck2", launch_delays_s, insertion_ps["tx_ck2"])
        if failure:
            failures.append(failure)
        ck1_edges_s = np.sort(np.concatenate(
            [measure.crossing_times(time_s, waves[PROBES["tx_ck1"]], half_v, direction)
             for direction in ("rise", "fall")]))
        ck1_edges_s = ck1_edges_s[ck1_edges_s > simulated_s[0]]
        failures += check_ck1_sample(delays_after_edges_s(simulated_s, ck1_edges_s), insertion_ps)
    except measure.MeasurementError as error:
        failures.append(f"logic clocks: {error}")

    check_release(waves, corner.vdd_v, plan.framing)
    checked, mismatched = framing_mismatches(waves, corner.vdd_v, plan.framing, logic.rx_release_s,
                                             insertion_ps["rx_ck2"] * 1e-12)
    print(f"note: {mismatched} of {checked} rx_d bytes differ from the slicer decisions that the "
          "framing puts into them")
    if mismatched:
        failures.append("the RX framing of the model does not hold on the transistors")

    # BITS, END TO END
    sent_bits = pipeline.serial_bits(tx_values).astype(np.int8)
    sent_times_s, sent_words = read_words(corner.run_dir / "sent_words.txt", 0.0)
    word_times_s, all_received = read_words(corner.run_dir / "received_words.txt", 0.0)
    first_sent_bits = sent_word_bits(sent_times_s, first_launch_s)
    if first_sent_bits.size == 0 or first_sent_bits[0] != plan.first_prbs_bit:
        failures.append(f"the first sent word left from serial bit {first_sent_bits[:1].tolist()}, "
                        f"the plan has {plan.first_prbs_bit}")
    compared = None
    try:
        released_s = measure.crossing_times(time_s, waves[PROBES["div_rst_rx"]], corner.vdd_v / 2,
                                            "fall")[0]
        rises_s = measure.crossing_times(time_s, waves[PROBES["rx_ck2"]], corner.vdd_v / 2, "rise")
        rises_s = rises_s[rises_s > released_s]
        check_first_rise(rises_s, data, codes, plan)
        capture_delays_s = delays_after_edges_s(rises_s, word_times_s)
        print(f"logic_delay_rx_ck2_ps = {float(np.mean(capture_delays_s)) * 1e12:.2f}")
        failure = logic_clock_failure("rx_ck2", capture_delays_s, insertion_ps["rx_ck2"])
        if failure:
            failures.append(failure)
        received_words = words_on_rises(word_times_s, all_received, rises_s, plan.word_rises)
        comparison = measure.compare_words(sent_words, received_words,
                                           max_shift_words=sent_words.size - received_words.size)
        compared = slice(comparison.shift_words, comparison.shift_words + received_words.size)
        print(f"note: received words match the sent words {comparison.shift_words} words later")
        print(f"bits_compared = {comparison.bits_compared}")
        print(f"bit_errors = {comparison.bit_errors}")
        if comparison.bits_compared < args.bits:
            failures.append(f"{comparison.bits_compared} bits compared, fewer than {args.bits}")
    except measure.MeasurementError as error:
        failures.append(f"bit comparison: {error}")

    # PRBS9 RUNS IN THE COMPARED SPAN
    if compared is not None:
        runs = prbs.runs_covered(pipeline.word_bits(sent_words[compared]))
        print(f"run_ones_covered = {runs.ones.length}")
        print(f"run_zeros_covered = {runs.zeros.length}")
        if runs.ones.length < prbs.PRBS9_LONGEST_ONES or runs.zeros.length < prbs.PRBS9_LONGEST_ZEROS:
            failures.append(f"the compared span holds runs of {runs.ones.length} ones and "
                            f"{runs.zeros.length} zeros, not PRBS9's {prbs.PRBS9_LONGEST_ONES} "
                            f"and {prbs.PRBS9_LONGEST_ZEROS}")

    # PAD DECODING AND TX AND RX ERRORS
    centre0_s = None
    try:
        if compared is None:
            raise measure.TooFewBitsError("no compared words to decode the pad on")
        threshold_v = 0.5 * (data["levels"]["settled_high_v"] + data["levels"]["settled_low_v"])
        split, centre0_s = split_at_pad(time_s, waves[PROBES["rx_pad"]], plan.boundary0_s,
                                        first_sent_bits[compared], sent_bits, received_words,
                                        threshold_v)
        print(f"tx_bit_errors = {split.tx_errors}")
        print(f"rx_bit_errors = {split.rx_errors}")
        print(f"note: TX and RX errors counted on {split.bits} bits decoded at the pad")
        if split.bits != comparison.bits_compared:
            failures.append(f"TX and RX errors counted on {split.bits} of "
                            f"{comparison.bits_compared} compared bits")
    except measure.MeasurementError as error:
        failures.append(f"pad decoding: {error}")

    # EYES OVER EVERY DECIDED BIT
    try:
        if centre0_s is None:
            raise measure.TooFewBitsError("no decoding phase at the pad to place the bits on")
        instants = {}
        for slicer, clock in (("a", "ckp"), ("b", "ckn")):
            edges = measure.crossing_times(time_s, waves[PROBES[clock]], corner.vdd_v / 2, "rise")
            instants[slicer] = decided_instants(edges, centre0_s, plan.first_prbs_bit, time_s[-1])
        first_s = min(instants["a"][0], instants["b"][0]) - 2 * UI_S
        grid_s = np.arange(first_s, time_s[-1] + 1e-12, 0.5e-12)
        model_v = link.voltage(sent_bits, grid_s, aggressor_bits(sent_bits.size + 64))
        eyes, model_eyes = slicer_eyes(waves, grid_s, model_v, instants, sent_bits, centre0_s)
        print_lane_eyes(eyes, model_eyes)
    except measure.MeasurementError as error:
        failures.append(f"eye: {error}")

    # ENERGY
    # The forwarded-clock path serves the slice's 16 data bits, so each bit carries a sixteenth.
    # The window spans the compared bits at the pad.
    domains = ("tx", "rx", "clk_tx", "clk_rx")
    currents_a = {domain: -waves[PROBES[f"i_{domain}"]] for domain in domains}
    weights = {"tx": 1.0, "rx": 1.0, "clk_tx": 1.0 / 16, "clk_rx": 1.0 / 16}
    supplies_v = {domain: corner.vdd_v for domain in domains}
    energy_start_s = plan.pad_boundary_s(plan.first_compared_bit)
    energy_stop_s = plan.pad_boundary_s(plan.first_compared_bit + plan.compared_bits)
    energies_j = measure.domain_energy_j(time_s, currents_a, supplies_v, weights,
                                         energy_start_s, energy_stop_s)
    for domain in domains:
        print(f"energy_{domain}_pj_per_bit = {energies_j[domain] / plan.compared_bits * 1e12:.4f}")
    energy_j = measure.energy_per_bit_j(time_s, currents_a, supplies_v, weights,
                                        energy_start_s, energy_stop_s, BIT_RATE_HZ)
    print(f"energy_pj_per_bit = {energy_j * 1e12:.4f}")

    # COST
    print_statistics(statistics, deck_cpu_s, block_cpu_s, round(timeline.stop_s / UI_S))
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {finished.ru_utime - started.ru_utime:.1f}")

    # A figure that could not be measured fails the run after the others are printed.
    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
