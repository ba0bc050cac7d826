import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from stolvo import measure
from stolvo.blocks import PERIOD_S, RUN_CPU_S, CharacterisationError, ngspice
from stolvo.lane import UI_S, Corner
from stolvo.trim import (LINE_EDGE_S, LINE_RESISTANCE, STEPS, clock_rx_output_stages, deck_body, deck_text,
                         source_edge_s)

# Each run holds the first code from power-up and then writes the others in turn, every write
# at the same phase of the clock, so the later writes also meet the charge that the earlier
# ones left on the open steps. The clock has no marker, which would take an edge from the divider.
WRITES = ((16, 0), (0, 31), (31, 12))
PHASES = 8
FIRST_WRITE_PERIOD = 14
WRITE_SPACING_PERIODS = 12
SETTLE_S = 0.4e-9
DIVIDER_PERIODS = 8  # c1 rises once every eight periods of ckp
PARALLEL_RUNS = 2
PROBES = ("v(ckb)", "v(ckp)", "v(rx_ck1)")


class SlipError(measure.MeasurementError):
    """The divider output around a write cannot be read."""


def write_times_s(phase):
    """Instants of the writes, phase eighths of a period after a rising source edge."""
    first_s = source_edge_s(2 * FIRST_WRITE_PERIOD) + phase * PERIOD_S / PHASES
    return [first_s + index * WRITE_SPACING_PERIODS * PERIOD_S for index in range(len(WRITES))]


def line_source(step, codes, writes_s, vdd_v):
    """Trim line `step` for a code sequence: codes[0] from power-up, codes[i] from writes_s[i - 1]."""
    levels = [1 if step < code else 0 for code in codes]
    terms = [f"{levels[0]}"]
    for before, after, instant_s in zip(levels, levels[1:], writes_s):
        if after != before:
            sign = "+" if after > before else "-"
            terms.append(f"{sign}0.5*(1+tanh((time-{instant_s:.5e})/{LINE_EDGE_S:.1e}))")
    return [f"bline{step} line{step}_src 0 v = {vdd_v:.4f}*({''.join(terms)})",
            f"rline{step} line{step}_src trim{step} {{{LINE_RESISTANCE}*res_scale}}"]


def code_sequence():
    codes = [WRITES[0][0]]
    for before, after in WRITES:
        if before != codes[-1]:
            raise ValueError(f"write {before} to {after} does not start from code {codes[-1]}")
        codes.append(after)
    return codes


def divider_slip(c1_rise_s, write_s, next_write_s):
    """Whole ckp periods that the divider gained (negative) or lost (positive) at a write.

    The last c1 rise before the write and the first one after the trim has settled are a whole
    number of divider periods apart when no edge was gained or lost; a lost edge moves c1 one
    period of ckp later. The trim delay changes by less than half a period at each of WRITES, so it
    cannot be taken for a slip."""
    rises = np.asarray(c1_rise_s, dtype=float)
    before = rises[rises < write_s]
    after = rises[(rises > write_s + SETTLE_S) & (rises < next_write_s)]
    if before.size == 0 or after.size == 0:
        raise SlipError(f"no c1 rise on both sides of the write at {write_s:.4e} s")
    periods = int(round((after[0] - before[-1]) / PERIOD_S))
    slip = (periods + DIVIDER_PERIODS // 2) % DIVIDER_PERIODS - DIVIDER_PERIODS // 2
    if after.size > 1 and np.any(np.abs(np.diff(after) - DIVIDER_PERIODS * PERIOD_S) > UI_S / 2):
        raise SlipError(f"c1 is not periodic after the write at {write_s:.4e} s")
    return slip


def shortest_pulse_s(time_s, voltage_v, vdd_v, start_s, stop_s):
    """Shortest high or low time of a clock between two instants."""
    rises = measure.crossing_times(time_s, voltage_v, vdd_v / 2, "rise")
    falls = measure.crossing_times(time_s, voltage_v, vdd_v / 2, "fall")
    crossings = np.sort(np.concatenate([rises, falls]))
    crossings = crossings[(crossings > start_s) & (crossings < stop_s)]
    if crossings.size < 2:
        raise SlipError(f"ckp does not switch between {start_s:.4e} and {stop_s:.4e} s")
    return float(np.min(np.diff(crossings)))


def run_phase(corner, run_dir, phase):
    vdd = corner.vdd_v
    writes_s = write_times_s(phase)
    stop_s = writes_s[-1] + WRITE_SPACING_PERIODS * PERIOD_S
    codes = code_sequence()
    lines = [line_source(step, codes, writes_s, vdd) for step in range(STEPS)]
    name = f"trim_jump_phase{phase}"
    deck = run_dir / f"{name}.sp"
    waves_path = run_dir / f"{name}_waves.txt"
    deck.write_text(deck_text(corner, name, deck_body(vdd, lines, clock_rx_output_stages(corner.netlist.read_text()),
                                                         marker=False), stop_s, waves_path.name, PROBES))
    ngspice(deck)
    waves = measure.read_wrdata(waves_path, list(PROBES))
    if waves["time"][-1] < stop_s - 1e-12:
        raise CharacterisationError(f"{name}: the transient stopped at {waves['time'][-1]:.4e} s")
    time_s = waves["time"]
    c1_rise_s = measure.crossing_times(time_s, waves["v(rx_ck1)"], vdd / 2, "rise")
    results = []
    for index, write_s in enumerate(writes_s):
        next_s = writes_s[index + 1] if index + 1 < len(writes_s) else stop_s
        results.append((divider_slip(c1_rise_s, write_s, next_s),
                        shortest_pulse_s(time_s, waves["v(ckp)"], vdd, write_s, write_s + SETTLE_S)))
    return results


def main():
    corner = Corner.from_environment()
    try:
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            runs = list(pool.map(lambda phase: run_phase(corner, corner.run_dir, phase), range(PHASES)))
    except measure.MeasurementError as error:
        print(f"trim_jump: {error}", file=sys.stderr)
        return 1
    for index, (before, after) in enumerate(WRITES):
        slips = [runs[phase][index][0] for phase in range(PHASES)]
        pulses_ps = [runs[phase][index][1] * 1e12 for phase in range(PHASES)]
        for phase in range(PHASES):
            print(f"note: write {before} to {after} at phase {phase}/{PHASES}: divider slip {slips[phase]:+d}, "
                  f"shortest ckp pulse {pulses_ps[phase]:.1f} ps")
        print(f"slipped_{before}_to_{after} = {sum(slip != 0 for slip in slips)}")
        print(f"lost_{before}_to_{after} = {sum(slip > 0 for slip in slips)}")
        print(f"gained_{before}_to_{after} = {sum(slip < 0 for slip in slips)}")
        print(f"shortest_pulse_{before}_to_{after}_ps = {min(pulses_ps):.1f}")
    print(f"cpu_s = {sum(RUN_CPU_S.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
