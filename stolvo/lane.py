"""Transistor lane bench: PRBS9 words through the slice, the channel and back."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stolvo import measure

ROOT = Path(__file__).resolve().parent.parent

UI_S = 62.5e-12
BIT_RATE_HZ = 16e9
BLOCKS = ("clkdiv_tx", "ser8to4", "mux4to1", "predriver", "driver_nn", "clock_rx",
          "delay_trim", "clock_buf", "clkdiv_rx", "slicer", "ref_ladder", "deser1to4")
KIT_CELLS = ("INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R",
             "TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R")


@dataclass(frozen=True)
class Codes:
    trim: int
    ref_a: int
    ref_b: int
    source: str


# Until the training logic closes its loops on the model, the codes are the ones
# chosen by hand at tt and are used unchanged at every corner.
HAND_CODES = Codes(trim=40, ref_a=32, ref_b=32, source="chosen by hand at tt")


@dataclass(frozen=True)
class Timeline:
    stop_s: float = 27.5e-9
    div_release_s: float = 1.1875e-9
    logic_release_s: float = 4.0e-9
    first_ck2_s: float = 1.25e-9
    launch_s: float = 100e-12
    settled_s: float = 8.0e-9
    energy_start_s: float = 8.0e-9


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


# NETLIST

def remove_subcircuits(netlist_text, names):
    """Drop the named subcircuits so that their stand-ins take their place."""
    kept = []
    skipping = None
    for line in netlist_text.splitlines():
        words = line.split()
        if skipping is None and len(words) > 1 and words[0].lower() == ".subckt" \
                and words[1] in names:
            skipping = words[1]
            continue
        if skipping is not None:
            if words and words[0].lower() == ".ends":
                skipping = None
            continue
        kept.append(line)
    if skipping is not None:
        raise RuntimeError(f"lane: subcircuit {skipping} has no .ends")
    return "\n".join(kept) + "\n"


def check_cells(netlist_text, standins):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, flags=re.I | re.M))
    wanted = [name for name in BLOCKS if name not in standins] + list(KIT_CELLS)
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


def pwl_levels(times_s, bits, vdd_v, edge_s):
    """PWL text of a logic signal that starts low and moves to each bit at its time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time_s, bit in zip(times_s, bits):
        target = vdd_v if bit else 0.0
        if target != level:
            if time_s > points[-1][0]:
                points.append((time_s, level))
            points.append((time_s + edge_s, target))
            level = target
    return " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points)


def pwl_bits(bits, ui_s, vdd_v, edge_s, start_s):
    return pwl_levels(start_s + ui_s * np.arange(len(bits)), bits, vdd_v, edge_s)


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
    high_s = period_s / 2 - edge_s
    return [
        f"v{name} {name}_src 0 pulse(0 {vdd_v} {delay_s:.4e} {edge_s:.1e} {edge_s:.1e} "
        f"{high_s:.4e} {period_s:.4e})",
        f"xsrc1_{name} vss vdd_bench {name}_src {name}_b INVx2_ASAP7_75t_R",
        f"xsrc2_{name} vss vdd_bench {name}_b {node} INVx4_ASAP7_75t_R",
    ]


def kit_buffer(name, source, node, supply):
    # The kit's BUFx4 netlist slows every time step of the lane about five times,
    # so bench buffers are pairs of kit inverters.
    return [f"xbuf1_{name} vss {supply} {source} {name}_b INVx2_ASAP7_75t_R",
            f"xbuf2_{name} vss {supply} {name}_b {node} INVx4_ASAP7_75t_R"]


def bench_lines(corner, codes, timeline, tx_pwl):
    vdd = corner.vdd_v
    lines = ["* SUPPLIES"]
    for supply in ("vdd_tx", "vdd_rx", "vdd_clk", "vdd_bench", "vdd_aggressor"):
        lines.append(f"v{supply} {supply} 0 {vdd}")
    lines.append("vvss vss 0 0")

    lines.append("* QUARTER-RATE PHASES AND FORWARDED CLOCK")
    quarter_s = 250e-12
    first_edge_s = 0.5e-9
    for phase in (0, 90, 180, 270):
        delay_s = first_edge_s + phase / 360 * quarter_s
        lines += clock_source(f"ck4_{phase}", f"ck4_{phase}", quarter_s, delay_s, vdd)
    lines += clock_source("ck8", "ck8", quarter_s / 2, first_edge_s, vdd)

    lines.append("* DIVIDER AND LOGIC RESETS")
    release = timeline.div_release_s
    lines.append(f"vdiv_rst div_rst_src 0 pwl(0 {vdd} {release:.4e} {vdd} "
                 f"{release + 15e-12:.4e} 0)")
    lines += kit_buffer("div_rst", "div_rst_src", "div_rst", "vdd_bench")
    logic = timeline.logic_release_s
    lines.append(f"vlogic_rst logic_rst 0 pwl(0 {vdd} {logic:.4e} {vdd} "
                 f"{logic + 15e-12:.4e} 0)")

    lines.append("* REFERENCE CURRENT")
    lines.append("iiref vdd_bench iref 20u")

    lines.append("* CODES")
    lines += trim_ties(codes.trim, "vdd_bench")
    lines += code_ties("ref_a", codes.ref_a, 6, "vdd_bench")
    lines += code_ties("ref_b", codes.ref_b, 6, "vdd_bench")

    lines.append("* SLICE")
    trim_nodes = " ".join(f"trim{step}" for step in range(80))
    lines.append("xtx ck4_0 ck4_90 ck4_180 ck4_270 ck8 div_rst "
                 + " ".join(f"tx_d{bit}" for bit in range(8))
                 + " tx_ck2 tx_ck1 tx_pad txclk_pad vdd_tx vdd_clk vss stolvo_tx")
    lines.append("xrx rx_pad rxclk_pad iref "
                 + " ".join(f"ref_a{bit}" for bit in range(6)) + " "
                 + " ".join(f"ref_b{bit}" for bit in range(6)) + " "
                 + trim_nodes + " div_rst "
                 + " ".join(f"rx_d{bit}" for bit in range(8))
                 + " rx_ck2 rx_ck1 vdd_rx vdd_clk vss stolvo_rx")

    lines.append("* CHANNEL")
    lines.append("xbundle agg_a_pad tx_pad agg_b_pad agg_a_far rx_pad agg_b_far bundle2mm")
    lines.append("xclkline txclk_pad rxclk_pad line2mm")

    lines.append("* AGGRESSORS")
    pattern_bits = int(timeline.stop_s / UI_S) + 8
    for name, seed in (("agg_a", 0x5A), ("agg_b", 0x23)):
        bits = prbs7_bits(seed, pattern_bits)
        lines.append(f"v{name} {name}_src 0 pwl({pwl_bits(bits, UI_S, vdd, 12e-12, 0.3e-9)})")
        lines += kit_buffer(name, f"{name}_src", f"{name}_in", "vdd_aggressor")
        lines.append(f"xpre_{name} {name}_in {name}_up {name}_dn vdd_aggressor vss predriver")
        lines.append(f"xdrv_{name} {name}_up {name}_dn {name}_pad vdd_aggressor vss driver_nn")
        lines.append(f"cpad_{name} {name}_pad vss {{120f*cap_scale}}")
        lines.append(f"cw_{name} {name}_pad vss {{5f*cap_scale*wire_scale}}")
        lines.append(f"cpad_{name}_far {name}_far vss {{120f*cap_scale}}")
        lines.append(f"cw_{name}_far {name}_far vss {{3f*cap_scale*wire_scale}}")

    lines.append("* LOGIC")
    for bit in range(8):
        lines.append(f"vtx_logic{bit} tx_logic{bit} 0 pwl({tx_pwl[bit]})")
        lines += kit_buffer(f"tx_d{bit}", f"tx_logic{bit}", f"tx_d{bit}", "vdd_bench")
        lines.append(f"cw_tx_d{bit} tx_d{bit} vss {{2f*cap_scale*wire_scale}}")
    for bit in range(8):
        lines.append(f"xload_rx_d{bit} vss vdd_bench rx_d{bit} rx_logic{bit} INVx2_ASAP7_75t_R")
        lines.append(f"cw_rx_d{bit} rx_d{bit} vss {{2f*cap_scale*wire_scale}}")
    for node in ("tx_ck2", "tx_ck1", "rx_ck2", "rx_ck1"):
        lines.append(f"xload_{node} vss vdd_bench {node} {node}_logic INVx2_ASAP7_75t_R")
        lines.append(f"cw_{node} {node} vss {{2f*cap_scale*wire_scale}}")
    return lines


PROBES = {
    "rx_pad": "v(rx_pad)",
    "ckp": "v(xrx.ckp)",
    "ckn": "v(xrx.ckn)",
    "ref_a": "v(xrx.ref_a)",
    "ref_b": "v(xrx.ref_b)",
    "i_tx": "i(vvdd_tx)",
    "i_rx": "i(vvdd_rx)",
    "i_clk": "i(vvdd_clk)",
    "rx_ck2": "v(rx_ck2)",
    **{f"rx_d{bit}": f"v(rx_d{bit})" for bit in range(8)},
}


def write_deck(corner, codes, timeline, standins, tx_pwl):
    netlist = corner.netlist.read_text()
    if standins:
        netlist = remove_subcircuits(netlist, standins)
    check_cells(netlist, standins)
    cells = corner.run_dir / "lane_cells.sp"
    cells.write_text(netlist)

    parts = ["* Stolvo lane",
             f".include {corner.header}",
             f".include {cells}"]
    if standins:
        parts.append(f".include {ROOT}/benches/standin/blocks.sp")
    parts += [f".include {ROOT}/circuits/tops/stolvo_tx.sp",
              f".include {ROOT}/circuits/tops/stolvo_rx.sp",
              f".include {ROOT}/benches/channel_lines.sp"]
    parts += bench_lines(corner, codes, timeline, tx_pwl)
    # Sparse 1.3 stalls at the first logic clock edge with the co-simulation in
    # the deck, so the lane uses KLU.
    parts += [".options klu",
              f".tran 0.5p {timeline.stop_s:.4e} 0 2.5p uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "run",
              "wrdata lane_waves.txt " + " ".join(PROBES.values()),
              ".endc",
              ".end"]
    deck = corner.run_dir / "lane.sp"
    deck.write_text("\n".join(parts) + "\n")
    return deck


# LOGIC

LOGIC_SOURCES = {
    "tx_replay": ["rtl/prbs9_gen.sv", "rtl/ser16to8.sv", "benches/logic/lane_tx.sv",
                  "benches/logic/tx_replay.sv"],
    "rx_replay": ["rtl/des8to16.sv", "benches/logic/lane_rx.sv", "benches/logic/rx_replay.sv"],
}


def run_logic(run_dir, top, plusargs):
    program = run_dir / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program)]
                   + [str(ROOT / name) for name in LOGIC_SOURCES[top]], check=True)
    result = subprocess.run(["vvp", "-n", str(program)] + plusargs, cwd=run_dir,
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise SystemExit(f"lane: {top} failed: {result.stdout}{result.stderr}")


def transmit_bytes(run_dir, timeline):
    """Bytes of the TX logic at each rising edge of the 2 GHz clock."""
    run_logic(run_dir, "tx_replay", [f"+first_edge_ps={round(timeline.first_ck2_s * 1e12)}",
                                     f"+release_ps={round(timeline.logic_release_s * 1e12)}",
                                     f"+stop_ps={round(timeline.stop_s * 1e12)}"])
    edges_s, values = [], []
    for number, line in enumerate((run_dir / "tx_bytes.txt").read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"lane: tx_bytes.txt line {number} is garbled: {line!r}")
        edges_s.append(int(fields[0]) * 1e-12)
        values.append(int(fields[1], 16))
    if not values:
        raise SystemExit("lane: the TX logic gave no bytes")
    return np.array(edges_s), np.array(values, dtype=np.int64)


def byte_pwl(edges_s, values, launch_s, vdd_v, edge_s=15e-12):
    """One PWL per tx_d bit, each byte launched a fixed delay after its clock edge."""
    return [pwl_levels(edges_s + launch_s, (values >> bit) & 1, vdd_v, edge_s)
            for bit in range(8)]


def receive_words(run_dir, timeline, time_s, waves, vdd_v):
    """Bytes held on rx_d at each rising edge of rx_ck2, through the RX logic."""
    edges_s, values = measure.sample_bytes(
        time_s, [waves[PROBES[f"rx_d{bit}"]] for bit in range(8)],
        waves[PROBES["rx_ck2"]], vdd_v, before_s=10e-12)
    with open(run_dir / "rx_bytes.txt", "w") as handle:
        for edge_s, value in zip(edges_s, values):
            handle.write(f"{round(edge_s * 1e12)} {value:02x}\n")
    run_logic(run_dir, "rx_replay", [f"+release_ps={round(timeline.logic_release_s * 1e12)}"])


# RUN

FATAL_LOG = re.compile(r"(?im)^(error|.*fatal|.*simulation\(s\) aborted|.*timestep too small"
                       r"|.*singular matrix|.*no such vector)")


def run_ngspice(deck):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    fatal = FATAL_LOG.search(text)
    if result.returncode != 0 or fatal:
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.lane")
    parser.add_argument("--standin", default=os.environ.get("STOLVO_STANDIN", ""),
                        help="comma-separated blocks replaced by behavioural stand-ins, or 'all'")
    args = parser.parse_args(argv)
    standins = BLOCKS if args.standin == "all" else tuple(
        name for name in args.standin.split(",") if name)
    unknown = [name for name in standins if name not in BLOCKS]
    if unknown:
        parser.error(f"unknown blocks {unknown}")

    corner = Corner.from_environment()
    timeline = Timeline()
    codes = HAND_CODES
    edges_s, tx_values = transmit_bytes(corner.run_dir, timeline)
    tx_pwl = byte_pwl(edges_s, tx_values, timeline.launch_s, corner.vdd_v)
    deck = write_deck(corner, codes, timeline, standins, tx_pwl)
    cpu_s = run_ngspice(deck)

    waves = measure.read_wrdata(corner.run_dir / "lane_waves.txt", list(PROBES.values()))
    time_s = waves["time"]
    receive_words(corner.run_dir, timeline, time_s, waves, corner.vdd_v)

    failures = []
    print(f"note: codes {codes.source}: trim {codes.trim}, ref_a {codes.ref_a}, ref_b {codes.ref_b}")
    print(f"note: stand-ins {', '.join(standins) if standins else 'none'}")

    # BITS
    _, sent_words = read_words(corner.run_dir / "sent_words.txt", 0.0)
    _, received_words = read_words(corner.run_dir / "received_words.txt", timeline.settled_s)
    sent_bits = measure.words_to_bits(sent_words)
    try:
        comparison = measure.compare_bits(sent_bits, measure.words_to_bits(received_words),
                                          align_bits=32)
        print(f"note: comparison aligned at sent bit {comparison.offset}")
        print(f"bits_compared = {comparison.bits_compared}")
        print(f"bit_errors = {comparison.bit_errors}")
        print(f"alignment_bit = {comparison.offset}")
    except measure.MeasurementError as error:
        failures.append(f"bit comparison: {error}")

    # EYE AT THE SLICER INPUT
    rx_v = waves[PROBES["rx_pad"]]
    try:
        instants, references = [], []
        for clock, reference in (("ckp", "ref_a"), ("ckn", "ref_b")):
            edges = measure.crossing_times(time_s, waves[PROBES[clock]], corner.vdd_v / 2, "rise")
            edges = edges[(edges > timeline.settled_s) & (edges < timeline.stop_s - 2 * UI_S)]
            instants.append(edges)
            references.append(measure.sample_at(time_s, waves[PROBES[reference]], edges))
        order = np.argsort(np.concatenate(instants))
        instants_s = np.concatenate(instants)[order]
        reference_v = np.concatenate(references)[order]
        samples_v = measure.sample_at(time_s, rx_v, instants_s)
        decisions = (samples_v > reference_v).astype(int)
        offset = measure.align_samples_to_bits(decisions, sent_bits,
                                               search=len(sent_bits) - len(decisions))
        expected = sent_bits[offset:offset + len(decisions)]
        eye = measure.eye_at_instants(time_s, rx_v, instants_s, expected, UI_S)
        print(f"note: slicer samples aligned at sent bit {offset}")
        print(f"eye_height_mv = {eye.height_v * 1e3:.2f}")
        print(f"eye_width_ui = {eye.width_ui:.3f}")
    except measure.MeasurementError as error:
        failures.append(f"eye: {error}")

    # ENERGY
    energy_j = measure.energy_per_bit_j(
        time_s,
        {"tx": -waves[PROBES["i_tx"]], "rx": -waves[PROBES["i_rx"]], "clk": -waves[PROBES["i_clk"]]},
        {"tx": corner.vdd_v, "rx": corner.vdd_v, "clk": corner.vdd_v},
        {"tx": 1.0, "rx": 1.0, "clk": 1.0 / 16},
        timeline.energy_start_s, timeline.stop_s, BIT_RATE_HZ)
    print(f"energy_pj_per_bit = {energy_j * 1e12:.4f}")

    simulated_bits = round(timeline.stop_s * BIT_RATE_HZ)
    print(f"trim_code = {codes.trim}")
    print(f"ref_a_code = {codes.ref_a}")
    print(f"ref_b_code = {codes.ref_b}")
    print(f"simulated_bits = {simulated_bits}")
    print(f"cpu_s_per_bit = {measure.cpu_seconds_per_bit(cpu_s, simulated_bits):.3f}")

    # A figure that could not be measured fails the run after the others are printed.
    for failure in failures:
        print(f"lane: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
