import copy
import math
from dataclasses import dataclass

import numpy as np

from stolvo.lane import UI_S, prbs7_bits

CORNER_DATA_FORMAT = 1
MINIMUM_EDGE_UI = 48
MINIMUM_COUPLING_UI = 16
TRIM_CODES = 81
REFERENCE_CODES = 64
MINIMUM_SAMPLES_PER_UI = 16
SETTLED_TOLERANCE = 0.05
COUPLING_TAIL_TOLERANCE = 0.1
COUPLING_TAIL_FLOOR_V = 2e-3
TAIL_FIT_UI = 4
RISE_HOLD_UI = 3
HANDOVER_UI = 2
FALL_ONSET = 0.005
TAIL_END_V = 0.1e-3
NEIGHBOURS = 2
AGGRESSOR_SEEDS = (0x5A, 0x23)
PRBS7_PERIOD = 127
SLICERS = ("a", "b")
VICTIM_STATES = ("victim_low", "victim_high")
SCAN_STEP_S = 0.1e-12
BOUNDARY_ROUNDING_S = 1e-21
INSTANTS_PER_BLOCK = 4096


class ModelDataError(ValueError):
    """Corner data is missing, garbled or too short for the model."""


class ModelError(ValueError):
    """The model cannot answer the question asked of it."""


# Q FUNCTION

def q_function(q):
    """Tail probability of the unit Gaussian beyond q, Q(q) = erfc(q / sqrt 2) / 2."""
    return 0.5 * math.erfc(q / math.sqrt(2.0))


def q_for_ber(ber):
    """The q with Q(q) = ber, by bisection (Q(7.94) = 1e-15)."""
    if not 0.0 < ber < 0.5:
        raise ModelError(f"ber must lie between 0 and 0.5, got {ber}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if q_function(middle) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# CORNER DATA CHECKS

def _field(data, path):
    node = data
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ModelDataError(f"corner data lacks {'.'.join(path)}")
        node = node[key]
    return node


def _number(data, *path):
    value = _field(data, path)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ModelDataError(f"{'.'.join(path)} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelDataError(f"{'.'.join(path)} is not finite: {value!r}")
    return float(value)


def _vector(data, path, minimum_length):
    name = ".".join(path)
    try:
        values = np.asarray(_field(data, path), dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelDataError(f"{name} is not a list of numbers: {error}") from error
    if values.ndim != 1:
        raise ModelDataError(f"{name} must be a flat list, got shape {values.shape}")
    if values.size < minimum_length:
        raise ModelDataError(f"{name} has {values.size} values, at least {minimum_length} are needed")
    if not np.all(np.isfinite(values)):
        index = int(np.flatnonzero(~np.isfinite(values))[0])
        raise ModelDataError(f"{name} holds a non-finite value at index {index}")
    return values


def _codes(data, path, count):
    codes = _vector(data, path, 1)
    if codes.size != count or not np.array_equal(codes, np.arange(count)):
        raise ModelDataError(f"{'.'.join(path)} must be the codes 0 to {count - 1} in order")


def _sample_step_s(data, ui_s):
    step_s = _number(data, "step_s")
    if step_s <= 0:
        raise ModelDataError(f"step_s must be positive, got {step_s}")
    per_ui = ui_s / step_s
    if per_ui < MINIMUM_SAMPLES_PER_UI:
        raise ModelDataError(
            f"step_s {step_s:.3e} s gives {per_ui:.2f} samples per UI, at least {MINIMUM_SAMPLES_PER_UI} are needed")
    if abs(per_ui - round(per_ui)) > 1e-6 * per_ui:
        raise ModelDataError(f"step_s {step_s:.4e} s does not divide the UI {ui_s:.4e} s")
    return step_s


def _check_settled(name, value_v, target_v, swing_v):
    if abs(value_v - target_v) > SETTLED_TOLERANCE * swing_v:
        raise ModelDataError(
            f"{name} is {value_v:.4f} V where the settled level {target_v:.4f} V of the edge responses "
            f"is expected (more than {SETTLED_TOLERANCE:.0%} of the swing away)")


def hold_rise_tail(rise_v, fall_v, samples_per_ui, hold_ui=RISE_HOLD_UI):
    """Hold the rise at its level hold_ui after its mid crossing, and scale the fall to match.

    The source follower approaches its settled high slowly, and any later fall cuts that
    approach off. Superposed, the unfinished part of every rise would be carried into every
    later bit, so alternating patterns would drift far below the low level. Both edges
    therefore share the swing that the rise reaches hold_ui after its crossing. Long runs of
    ones are then modelled at that level rather than at the settled high. Returns the held
    rise, the scaled fall and the held high level.
    """
    rise = np.asarray(rise_v, dtype=float)
    fall = np.asarray(fall_v, dtype=float)
    low_v, high_v = rise[0], fall[0]
    above = np.flatnonzero(rise >= 0.5 * (low_v + high_v))
    if above.size == 0:
        raise ModelDataError("edges.rise_v never crosses the middle of its swing")
    hold = above[0] + hold_ui * samples_per_ui
    if hold >= rise.size:
        raise ModelDataError(f"edges.rise_v ends before {hold_ui} UI after its crossing")
    held_v = float(rise[hold])
    held = np.minimum(rise, held_v)
    held[hold:] = held_v
    scaled = low_v + (fall - low_v) * (held_v - low_v) / (high_v - low_v)
    return held, scaled, held_v


def extend_decaying_tail(values_v, samples_per_ui, span_ui=TAIL_FIT_UI, floor_v=TAIL_END_V):
    """Continue a coupled response whose record ends before it has settled.

    A victim held high recovers through the bleed resistor alone, so its coupled bump can
    outlast the record. When the last span_ui UIs decay with one sign, the record is continued
    by the exponential through the means of their first and last UI until it is below
    floor_v. A tail that is flat, grows or changes sign is returned as it is, so the settling
    check still refuses it.
    """
    values = np.asarray(values_v, dtype=float)
    window = span_ui * samples_per_ui
    if values.size < 2 * window:
        return values
    first_v = values[-window:-window + samples_per_ui].mean()
    last_v = values[-samples_per_ui:].mean()
    if abs(last_v) <= floor_v or np.sign(first_v) != np.sign(last_v) or abs(last_v) >= abs(first_v):
        return values
    tau_samples = (window - samples_per_ui) / np.log(first_v / last_v)
    extra = int(np.ceil(tau_samples * np.log(abs(last_v) / floor_v)))
    tail = values[-1] * np.exp(-np.arange(1, extra + 1) / tau_samples)
    return np.concatenate([values, tail])


def _check_coupling_settled(name, values_v, samples_per_ui):
    largest_v = float(np.max(np.abs(values_v)))
    allowed_v = max(COUPLING_TAIL_TOLERANCE * largest_v, COUPLING_TAIL_FLOOR_V)
    for where, value_v in (("first sample", values_v[0]), ("last UI", values_v[-samples_per_ui:].mean())):
        if abs(value_v) > allowed_v:
            raise ModelDataError(
                f"{name} is {value_v * 1e3:.2f} mV at its {where}, against a peak of {largest_v * 1e3:.2f} mV; "
                "a coupled response must start and end at zero")


# EDGE RESPONSES

@dataclass(frozen=True)
class EdgeResponse:
    """Change of a voltage after one edge, sampled from the edge on, held at final_v after the record."""
    change_v: np.ndarray
    final_v: float
    step_s: float

    @property
    def length_s(self):
        return (self.change_v.size - 1) * self.step_s

    def at(self, age_s):
        """The change at each age, zero before the edge and final_v after the record."""
        position = np.asarray(age_s, dtype=float) / self.step_s
        return np.interp(position, np.arange(self.change_v.size), self.change_v,
                         left=0.0, right=self.final_v)


def _crossing_s(response, level_v):
    """First time an edge response crosses level_v (relative to the level before the edge)."""
    change = response.change_v
    beyond = np.flatnonzero(np.sign(change - level_v) == np.sign(response.final_v))
    if beyond.size == 0 or beyond[0] == 0:
        raise ModelDataError("an edge response never crosses its mid level")
    k = int(beyond[0])
    fraction = (level_v - change[k - 1]) / (change[k] - change[k - 1])
    return (k - 1 + fraction) * response.step_s


# LINK MODEL

class LinkModel:
    """Edge superposition at the victim slicer input, with coupled edges of two neighbours.

    The victim's serial bits start from a settled low line. Each rising or
    falling edge of the victim adds its own edge response, and each
    neighbour's edge adds a coupled response. The victim counts as held high
    at a neighbour's bit boundary when the victim bit current there and the
    bit before are both 1, so the settled follower carries the coupled charge.
    A low line, or one whose driver is switching, is held by a conducting
    device and takes the victim-low response. line_gain scales the victim's
    own swing about its settled low level and leaves the coupling alone (0
    gives a dead line).
    """

    def __init__(self, *, corner, ui_s, low_v, high_v, rise, fall, coupling,
                 first_bit_boundary_s, aggressor_boundary_s, ck8_rise0_s,
                 delay_s, reference_v, line_gain=1.0, fall_cuts_rise=True):
        if not (math.isfinite(line_gain) and line_gain >= 0):
            raise ModelError(f"line_gain must be finite and not negative, got {line_gain}")
        self.corner = corner
        self.ui_s = ui_s
        self.low_v = low_v
        self.high_v = high_v
        self.rise = rise
        self.fall = fall
        self.coupling = coupling
        self.first_bit_boundary_s = first_bit_boundary_s
        self.ck8_rise0_s = ck8_rise0_s
        self.delay_s = delay_s
        self.reference_table_v = reference_v
        self.line_gain = float(line_gain)
        self.fall_cuts_rise = bool(fall_cuts_rise)

        self.victim_taps = int(math.ceil(max(rise.length_s, fall.length_s) / ui_s)) + 1
        self.coupling_taps = int(math.ceil(max(r.length_s for r in coupling.values()) / ui_s)) + 1
        self._place_aggressors(aggressor_boundary_s)
        middle_v = 0.5 * (high_v - low_v)
        self.fall_crossing_s = _crossing_s(fall, -middle_v)
        self.crossing_s = 0.5 * (_crossing_s(rise, middle_v) + self.fall_crossing_s)
        self.handover_s = self.fall_crossing_s + HANDOVER_UI * ui_s

        # the fall above the low level from its onset to its lowest point, for its inverse
        swing_v = -fall.final_v
        onset = max(int(np.flatnonzero(np.abs(fall.change_v) > FALL_ONSET * swing_v)[0]) - 1, 0)
        self.fall_onset_s = onset * fall.step_s
        after_onset = swing_v + fall.change_v[onset:]
        self._fall_from_onset_v = np.minimum.accumulate(after_onset[:int(np.argmin(after_onset)) + 1])

    def _place_aggressors(self, aggressor_boundary_s):
        if not math.isfinite(aggressor_boundary_s):
            raise ModelError(f"aggressor_boundary_s must be finite, got {aggressor_boundary_s}")
        self.aggressor_boundary_s = float(aggressor_boundary_s)
        lead_s = self.aggressor_boundary_s - self.first_bit_boundary_s
        # A lead of a whole number of UI can come back from the sum of the boundaries a
        # rounding error short, which would read as a whole UI of offset one bit earlier.
        whole_bits = round(lead_s / self.ui_s)
        if abs(lead_s - whole_bits * self.ui_s) < BOUNDARY_ROUNDING_S:
            self.aggressor_lag_bits, self.aggressor_offset_s = whole_bits, 0.0
        else:
            self.aggressor_lag_bits = math.floor(lead_s / self.ui_s)
            self.aggressor_offset_s = lead_s - self.aggressor_lag_bits * self.ui_s

    def with_aggressor_boundary(self, aggressor_boundary_s):
        """The same link with the neighbours' bit 0 boundary at aggressor_boundary_s."""
        moved = copy.copy(self)
        moved._place_aggressors(aggressor_boundary_s)
        return moved

    def with_aggressor_offset(self, offset_s):
        """The same link with the neighbours' boundaries offset_s after the victim's, 0 to 1 UI,
        and the same lag in whole bits."""
        if not (math.isfinite(offset_s) and 0.0 <= offset_s < self.ui_s):
            raise ModelError(f"the aggressor offset must lie from 0 to one UI, got {offset_s}")
        return self.with_aggressor_boundary(
            self.first_bit_boundary_s + self.aggressor_lag_bits * self.ui_s + offset_s)

    @property
    def coupled_peak_s(self):
        """Age of the peak of a neighbour's coupled bump on a low victim, mean of rise and fall."""
        ages_s = [np.argmax(np.abs(self.coupling["victim_low", edge].change_v)) * self.coupling["victim_low", edge].step_s
                  for edge in ("rise", "fall")]
        return float(np.mean(ages_s))

    def far_end_aggressor_offset_s(self):
        """Neighbours' edges after the victim's at the far end, -UI/2 to UI/2.

        A neighbour's edge is counted at the peak of its coupled bump on a low victim, the
        victim's at the mid crossing of its own edges.
        """
        lead_s = self.aggressor_offset_s + self.coupled_peak_s - self.crossing_s
        return lead_s - self.ui_s * math.floor(lead_s / self.ui_s + 0.5)

    @classmethod
    def from_corner_data(cls, data, line_gain=1.0, rise_hold_ui=RISE_HOLD_UI, fall_cuts_rise=True):
        """The model of one corner. rise_hold_ui None keeps the edges as measured, and
        fall_cuts_rise False superposes every rise whole."""
        if not isinstance(data, dict):
            raise ModelDataError("corner data must be a dict")
        if _field(data, ("format",)) != CORNER_DATA_FORMAT:
            raise ModelDataError(f"corner data format {data['format']!r}, expected {CORNER_DATA_FORMAT}")
        ui_s = _number(data, "ui_s")
        if abs(ui_s - UI_S) > 1e-6 * UI_S:
            raise ModelDataError(f"ui_s is {ui_s:.6e} s, the lane runs at {UI_S:.6e} s")
        step_s = _sample_step_s(data, ui_s)
        samples_per_ui = int(round(ui_s / step_s))

        # each edge starts from the level that the other settles to
        edge_length = MINIMUM_EDGE_UI * samples_per_ui + 1
        rise_v = _vector(data, ("edges", "rise_v"), edge_length)
        fall_v = _vector(data, ("edges", "fall_v"), edge_length)
        low_v, high_v = float(rise_v[0]), float(fall_v[0])
        swing_v = high_v - low_v
        if swing_v <= 0:
            raise ModelDataError(f"fall_v starts at {high_v:.4f} V, not above the start of rise_v at {low_v:.4f} V")
        _check_settled("levels.settled_low_v", _number(data, "levels", "settled_low_v"), low_v, swing_v)
        _check_settled("levels.settled_high_v", _number(data, "levels", "settled_high_v"), high_v, swing_v)
        _check_settled("edges.rise_v at its end", rise_v[-1], high_v, swing_v)
        _check_settled("edges.fall_v at its end", fall_v[-1], low_v, swing_v)
        if rise_hold_ui is not None:
            rise_v, fall_v, high_v = hold_rise_tail(rise_v, fall_v, samples_per_ui, rise_hold_ui)
        swing_v = high_v - low_v
        rise = EdgeResponse(rise_v - low_v, swing_v, step_s)
        fall = EdgeResponse(fall_v - high_v, -swing_v, step_s)

        coupling = {}
        coupling_length = MINIMUM_COUPLING_UI * samples_per_ui + 1
        for state in VICTIM_STATES:
            for edge in ("rise_v", "fall_v"):
                values_v = _vector(data, ("coupling", state, edge), coupling_length)
                values_v = extend_decaying_tail(values_v, samples_per_ui)
                _check_coupling_settled(f"coupling.{state}.{edge}", values_v, samples_per_ui)
                coupling[state, edge[:4]] = EdgeResponse(values_v, 0.0, step_s)

        _codes(data, ("trim", "codes"), TRIM_CODES)
        delay_s = {}
        for slicer, key in zip(SLICERS, ("ckp_delay_s", "ckn_delay_s")):
            delay_s[slicer] = _vector(data, ("trim", key), TRIM_CODES)
            if delay_s[slicer].size != TRIM_CODES or np.any(delay_s[slicer] <= 0):
                raise ModelDataError(f"trim.{key} needs one positive delay per code")
        _codes(data, ("reference", "codes"), REFERENCE_CODES)
        reference_v = {}
        for slicer in SLICERS:
            reference_v[slicer] = _vector(data, ("reference", f"ref_{slicer}_v"), REFERENCE_CODES)
            if reference_v[slicer].size != REFERENCE_CODES:
                raise ModelDataError(f"reference.ref_{slicer}_v needs one voltage per code")

        return cls(corner=str(_field(data, ("corner",))), ui_s=ui_s, low_v=low_v, high_v=high_v,
                   rise=rise, fall=fall, coupling=coupling,
                   first_bit_boundary_s=_number(data, "first_bit_boundary_s"),
                   aggressor_boundary_s=_number(data, "aggressor_boundary_s"),
                   ck8_rise0_s=_number(data, "ck8_rise0_s"),
                   delay_s=delay_s, reference_v=reference_v, line_gain=line_gain,
                   fall_cuts_rise=fall_cuts_rise)

    # CODES

    def _slicer(self, slicer):
        if slicer not in SLICERS:
            raise ModelError(f"slicer must be 'a' or 'b', got {slicer!r}")
        return slicer

    def reference_v(self, slicer, code):
        table = self.reference_table_v[self._slicer(slicer)]
        if not 0 <= code < table.size:
            raise ModelError(f"reference code {code} outside 0 to {table.size - 1}")
        return float(table[code])

    def sample_delay_s(self, slicer, trim_code):
        table = self.delay_s[self._slicer(slicer)]
        if not 0 <= trim_code < table.size:
            raise ModelError(f"trim code {trim_code} outside 0 to {table.size - 1}")
        return float(table[trim_code])

    @property
    def trim_codes(self):
        return self.delay_s["a"].size

    @property
    def reference_codes(self):
        return self.reference_table_v["a"].size

    def sample_offset_s(self, slicer, trim_code):
        """Instant of sample 0 of a slicer after the boundary of victim bit 0 (sample k is k UI later)."""
        return self.ck8_rise0_s + self.sample_delay_s(slicer, trim_code) - self.first_bit_boundary_s

    def sampling_phase_s(self, slicer, trim_code):
        """Sampling instant of a slicer measured from the boundary of the bit it takes.

        The bit taken is the one whose eye, between the crossing that opens it
        and the next, holds the instant.
        """
        offset_s = self.sample_offset_s(slicer, trim_code)
        return self.crossing_s + (offset_s - self.crossing_s) % self.ui_s

    def high_share(self, fall_age_s):
        """Part of a coupled charge on a held-high victim that is left at each age of the victim's next fall.

        The settled follower holds a high line weakly, so a neighbour's edge leaves a slow
        residual there. The victim's fall turns the pull-down on and takes the line to its low
        level whatever it started from, so the residual goes as the fall progresses: the share
        is 1 - f(t) / (V_L - V_H) within [0, 1], and zero from HANDOVER_UI after the fall's
        crossing on, where the fall has settled.
        """
        age_s = np.asarray(fall_age_s, dtype=float)
        share = np.clip(1.0 - self.fall.at(age_s) / self.fall.final_v, 0.0, 1.0)
        return np.where(age_s < self.handover_s, share, 0.0)

    def fall_advance_s(self, level_v):
        """Time after its onset at which the fall, above the low level, passes level_v."""
        samples = np.arange(self._fall_from_onset_v.size)
        return np.interp(-np.asarray(level_v, dtype=float), -self._fall_from_onset_v, samples) * self.fall.step_s

    def rise_cut_v(self, rise_age_s, fall_age_s):
        """Rise term of a victim rise whose next fall has the given age.

        The follower stops when the pull-down turns on, and the pull-down discharges the
        line as a current source does, so the line follows the fall response from the
        point where that passes the level the rise had reached at the fall's onset. The
        rise term is therefore S + F(a + d) - F(a), with F the fall above the low level,
        a the fall's age and d its advance to that level. Before the onset the rise runs
        on, and from HANDOVER_UI after the fall's crossing the line has settled, so the
        rise term is the whole swing.
        """
        rise_age = np.asarray(rise_age_s, dtype=float)
        fall_age = np.asarray(fall_age_s, dtype=float)
        if not self.fall_cuts_rise:
            return self.rise.at(np.broadcast_arrays(rise_age, fall_age)[0])
        swing_v = self.rise.final_v
        level_v = self.rise.at(rise_age - fall_age + self.fall_onset_s)
        advanced_v = (self.fall.at(fall_age + self.fall_advance_s(level_v)) - self.fall.at(fall_age))
        cut_v = np.where(fall_age < self.handover_s, swing_v + advanced_v, swing_v)
        return np.where(fall_age < self.fall_onset_s, self.rise.at(rise_age), cut_v)

    # SUPERPOSITION

    def _victim_sum_v(self, bits, ages_s):
        """Victim edge sum at each age after the boundary of bit 0, settled low removed."""
        taps = self.victim_taps
        last = np.floor(ages_s / self.ui_s).astype(np.int64)
        if np.any(last >= bits.size):
            raise ModelError(f"an instant needs victim bit {int(last.max())}, only {bits.size} bits given")
        last = np.maximum(last, -1)
        padded = np.concatenate((np.zeros(taps + 1, dtype=np.int8), bits))
        index = last[:, None] - np.arange(taps)[None, :] + taps + 1
        now, before = padded[index], padded[index - 1]
        ages = ages_s[:, None] - (last[:, None] - np.arange(taps)[None, :]) * self.ui_s
        rising = (now == 1) & (before == 0)
        falling = (now == 0) & (before == 1)
        settled_v = (self.high_v - self.low_v) * padded[last + 1]

        # each rise is cut by the victim's next fall
        fall_index = next_zero(padded)[index]
        fall_ages = ages - (fall_index - index) * self.ui_s
        rise_v = np.where(fall_index < padded.size, self.rise_cut_v(ages, fall_ages), self.rise.at(ages))
        return settled_v + np.sum(np.where(rising, rise_v, 0.0)
                                  + np.where(falling, self.fall.at(ages), 0.0), axis=1)

    def _coupled_v(self, bits, aggressor, ages_s):
        """Coupled edge sum of one neighbour at each age after the boundary of its bit 0."""
        taps = self.coupling_taps
        last = np.floor(ages_s / self.ui_s).astype(np.int64)
        if np.any(last >= aggressor.size):
            raise ModelError(
                f"an instant needs aggressor bit {int(last.max())}, only {aggressor.size} bits given")
        edges = last[:, None] - np.arange(taps)[None, :]
        padded = np.concatenate((np.zeros(1, dtype=np.int8), aggressor))
        valid = edges >= 0
        now = np.where(valid, padded[np.clip(edges, -1, None) + 1], 0)
        before = np.where(valid, padded[np.clip(edges, -1, None)], 0)
        victim_index = edges + self.aggressor_lag_bits
        clipped = np.clip(victim_index, 0, bits.size - 1)
        victim_high = ((victim_index >= 1) & (bits[clipped] == 1)
                       & (bits[np.clip(victim_index - 1, 0, bits.size - 1)] == 1))
        ages = ages_s[:, None] - edges * self.ui_s

        # the victim's next fall ends the residual of a held-high victim
        fall_bit = next_zero(bits)[clipped]
        victim_ages_s = ages_s[:, None] + (self.aggressor_boundary_s - self.first_bit_boundary_s)
        share = np.where(fall_bit < bits.size, self.high_share(victim_ages_s - fall_bit * self.ui_s), 1.0)

        total_v = np.zeros(ages.shape)
        for state, high in (("victim_low", False), ("victim_high", True)):
            chosen = victim_high == high
            scale = share if high else 1.0
            total_v += np.where(chosen & (now == 1) & (before == 0), scale * self.coupling[state, "rise"].at(ages), 0.0)
            total_v += np.where(chosen & (now == 0) & (before == 1), scale * self.coupling[state, "fall"].at(ages), 0.0)
        return total_v.sum(axis=1)

    def voltage(self, bits, instants_s, aggressor_bits=None):
        """Victim slicer input at each instant (lane time base).

        Victim bit n has its boundary at first_bit_boundary_s + n UI, neighbour
        bit n at aggressor_boundary_s + n UI. Every line is low before its bit 0.
        """
        victim = _bits(bits, "bits")
        instants = np.atleast_1d(np.asarray(instants_s, dtype=float))
        if instants.ndim != 1 or not np.all(np.isfinite(instants)):
            raise ModelError("instants_s must be a flat list of finite times")
        neighbours = []
        if aggressor_bits is not None:
            if len(aggressor_bits) != NEIGHBOURS:
                raise ModelError(f"aggressor_bits must hold {NEIGHBOURS} bit arrays")
            neighbours = [_bits(pattern, f"aggressor_bits[{number}]") for number, pattern in enumerate(aggressor_bits)]

        # in blocks of instants, so a dense time grid keeps the tap arrays small
        voltage_v = np.empty(instants.size)
        for start in range(0, instants.size, INSTANTS_PER_BLOCK):
            block = instants[start:start + INSTANTS_PER_BLOCK]
            block_v = self.low_v + self.line_gain * self._victim_sum_v(victim, block - self.first_bit_boundary_s)
            for pattern in neighbours:
                block_v = block_v + self._coupled_v(victim, pattern, block - self.aggressor_boundary_s)
            voltage_v[start:start + INSTANTS_PER_BLOCK] = block_v
        return voltage_v

    # PEAK DISTORTION

    def worst_levels(self, phase_s):
        """Lowest one and highest zero at a sampling phase after a bit's boundary.

        Peak-distortion analysis (Casper et al., "An accurate and efficient
        analysis method for multi-Gb/s chip-to-chip signaling schemes", 2002
        Symposium on VLSI Circuits) over every victim pattern and
        every pattern of both neighbours. With edge responses the voltage is
        a sum of terms of consecutive bit pairs, so a dynamic programme over
        the last victim bit and the last neighbour bit is exact. Both
        neighbours share the coupled responses and their boundaries, so their
        worst patterns are equal and the coupled term counts twice.
        """
        phases = np.atleast_1d(np.asarray(phase_s, dtype=float))
        lowest_one = self._extreme_level(phases, 1, lowest=True)
        highest_zero = self._extreme_level(phases, 0, lowest=False)
        if np.ndim(phase_s) == 0:
            return float(lowest_one[0]), float(highest_zero[0])
        return lowest_one, highest_zero

    def highest_one_v(self, phases_s):
        """Highest level of a one at each phase, over every pattern."""
        return self._extreme_level(np.atleast_1d(np.asarray(phases_s, dtype=float)), 1, lowest=False)

    def _extreme_level(self, phases_s, bit, lowest):
        ui = self.ui_s
        sign = 1.0 if lowest else -1.0
        memory_s = max(self.rise.length_s, self.fall.length_s, self.coupling_taps * ui + ui)
        first = math.floor((phases_s.min() - memory_s) / ui) - 1
        last = max(0, math.floor(phases_s.max() / ui) + 1)
        swing_v = self.line_gain * (self.high_v - self.low_v)

        # victim falls young enough to leave part of a held-high residual, then none and past
        oldest = max(first + 1, math.floor((phases_s.min() - self.handover_s) / ui) + 1)
        falls = np.arange(oldest, last + 1)
        none, past = falls.size, falls.size + 1
        share = np.ones((phases_s.size, falls.size + 2))
        fall_ages_s = phases_s[:, None] - falls[None, :] * ui
        share[:, :falls.size] = self.high_share(fall_ages_s)
        share[:, past] = 0.0

        # backwards from the sample, cost[p, b, a, f] of the boundaries after bit m, the level
        # times sign, minimised, with victim bit b and neighbour bit a at m and f the victim's
        # first fall after m
        cost = np.full((phases_s.size, 2, 2, falls.size + 2), np.inf)
        cost[:, :, :, none] = 0.0
        if last == 0:
            cost[:, 1 - bit] = np.inf
        for m in range(last, first, -1):
            victim_age = phases_s - m * ui
            coupled_age = victim_age - self.aggressor_offset_s
            # a rise is cut by the first fall after it
            rise_v = np.empty((phases_s.size, falls.size + 2))
            rise_v[:, :falls.size] = self.rise_cut_v(victim_age[:, None], fall_ages_s)
            rise_v[:, none] = self.rise.at(victim_age)
            rise_v[:, past] = self.rise.final_v if self.fall_cuts_rise else self.rise.at(victim_age)
            victim_v = {(0, 1): self.line_gain * rise_v,
                        (1, 0): self.line_gain * self.fall.at(victim_age)[:, None]}
            fall_state = m - oldest if m >= oldest else past
            new = np.full(cost.shape, np.inf)
            for b_before, b_now in ((0, 0), (0, 1), (1, 0), (1, 1)):
                high = b_before & b_now
                step_v = victim_v.get((b_before, b_now), np.zeros((phases_s.size, 1)))
                for a_before, a_now in ((0, 0), (0, 1), (1, 0), (1, 1)):
                    coupled_v = 0.0
                    if a_before != a_now:
                        edge = "rise" if a_now else "fall"
                        response = self.coupling[VICTIM_STATES[high], edge].at(coupled_age)[:, None]
                        coupled_v = NEIGHBOURS * response * (share if high else 1.0)
                    candidate = cost[:, b_now, a_now, :] + sign * (step_v + coupled_v)
                    if (b_before, b_now) == (1, 0):
                        new[:, 1, a_before, fall_state] = np.minimum(new[:, 1, a_before, fall_state],
                                                                     candidate.min(axis=1))
                    else:
                        new[:, b_before, a_before, :] = np.minimum(new[:, b_before, a_before, :], candidate)
            cost = new
            if m - 1 == 0:
                cost[:, 1 - bit] = np.inf
        settled = sign * (self.low_v + swing_v * np.arange(2.0))
        return sign * (cost + settled[None, :, None, None]).min(axis=(1, 2, 3))

    def eye_centre(self, scan_step_s=SCAN_STEP_S, level_step_v=0.5e-3):
        """Phase and reference at the middle of the widest worst-case opening of one bit's eye.

        Returns (phase_s, reference_v, width_s); the width is 0 for a closed eye,
        whose centre is then the phase of the least negative height.
        """
        phases_s = self.crossing_s - 0.5 * self.ui_s + np.arange(0.0, 2 * self.ui_s, scan_step_s)
        lowest_one, highest_zero = self.worst_levels(phases_s)
        height_v = lowest_one - highest_zero
        if height_v.max() <= 0:
            best = int(np.argmax(height_v))
            return float(phases_s[best]), float(0.5 * (lowest_one[best] + highest_zero[best])), 0.0
        best_width, best_phase_s, best_reference_v = -1.0, None, None
        for reference_v in np.arange(highest_zero.min(), lowest_one.max(), level_step_v):
            open_ = (lowest_one > reference_v) & (reference_v > highest_zero)
            runs = np.flatnonzero(np.diff(np.concatenate(([0], open_.astype(np.int8), [0]))))
            for start, stop in zip(runs[::2], runs[1::2]):
                width_s = (stop - start) * scan_step_s
                if width_s > best_width:
                    best_width = width_s
                    best_phase_s = 0.5 * (phases_s[start] + phases_s[stop - 1])
                    best_reference_v = reference_v
        return float(best_phase_s), float(best_reference_v), float(best_width)


def next_zero(bits):
    """Index of the first 0 after each bit (strictly later), or the length where none follows."""
    bits = np.asarray(bits)
    later = np.full(bits.size, bits.size, dtype=np.int64)
    zeros = np.flatnonzero(bits == 0)
    position = np.searchsorted(zeros, np.arange(bits.size), side="right")
    found = position < zeros.size
    later[found] = zeros[position[found]]
    return later


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{name} must be a non-empty flat sequence of bits")
    if np.any((array != 0) & (array != 1)):
        raise ModelError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


# EYE ESTIMATE

@dataclass(frozen=True)
class Estimate:
    slicer: str
    trim_code: int
    ref_code: int
    reference_v: float
    phase_s: float
    lowest_one_v: float
    highest_zero_v: float
    height_v: float
    width_ui: float
    height_v_at_ber: float
    width_ui_at_ber: float
    q: float
    noise_v_rms: float
    jitter_s_rms: float
    ber: float

    @property
    def one_margin_v(self):
        return self.lowest_one_v - self.reference_v

    @property
    def zero_margin_v(self):
        return self.reference_v - self.highest_zero_v

    def describe(self):
        return (f"slicer {self.slicer} (trim {self.trim_code}, ref {self.ref_code}): "
                f"estimate at {self.ber:.0e} with {self.noise_v_rms * 1e3:.1f} mV rms noise and "
                f"{self.jitter_s_rms * 1e12:.2f} ps rms jitter, width {self.width_ui_at_ber:.3f} UI, "
                f"height {self.height_v_at_ber * 1e3:.1f} mV; worst case width {self.width_ui:.3f} UI, "
                f"height {self.height_v * 1e3:.1f} mV, margin to ones {self.one_margin_v * 1e3:.1f} mV, "
                f"to zeros {self.zero_margin_v * 1e3:.1f} mV")


def _open_interval(phases_s, opening, centre):
    """Length of the run of positive opening around index centre, edges interpolated."""
    if opening[centre] <= 0:
        return 0.0
    start_s, stop_s = _open_ends(phases_s, opening, centre)
    return stop_s - start_s


def _open_ends(phases_s, opening, centre):
    """First and last phase of the run of positive opening around index centre, edges interpolated."""
    ends = []
    for step in (-1, 1):
        index = centre
        while 0 <= index + step < opening.size and opening[index + step] > 0:
            index += step
        if not 0 <= index + step < opening.size:
            raise ModelError("the eye is open across the whole scan, its edge is not seen")
        fraction = opening[index] / (opening[index] - opening[index + step])
        ends.append(phases_s[index] + fraction * (phases_s[index + step] - phases_s[index]))
    return ends[0], ends[1]


def margins_v(model, slicer, trim_code, ref_code, phases_s):
    """Worst-case margin min(lowest one - reference, reference - highest zero) at each phase."""
    reference_v = model.reference_v(slicer, ref_code)
    lowest_one, highest_zero = model.worst_levels(np.asarray(phases_s, dtype=float))
    return np.minimum(lowest_one - reference_v, reference_v - highest_zero)


def bathtub_q(margin_v, scan_step_s, noise_v_rms, jitter_s_rms):
    """q at each point of a phase scan: the largest q for which the worst-case margin stays
    at least q noise_v_rms over q jitter_s_rms either side.

    The worst-case eye comes from peak distortion and the random noise and
    jitter are Gaussian, each taken at the same q, as in the dual-Dirac
    treatment of the bathtub (Ou et al., "Jitter models for the design and
    test of Gbps-speed serial interconnects", IEEE Design and Test of
    Computers, 2004). The BER estimate at each phase is Q(q).
    """
    margin = np.asarray(margin_v, dtype=float)
    window = margin.copy()
    best = np.full(margin.size, -np.inf)
    radius = 0
    while True:
        reach_q = radius * scan_step_s / jitter_s_rms
        best = np.maximum(best, np.minimum(window / noise_v_rms, reach_q))
        if radius >= margin.size or reach_q >= window.max() / noise_v_rms:
            return best
        radius += 1
        left = np.concatenate((np.full(radius, -np.inf), margin[:-radius]))
        right = np.concatenate((margin[radius:], np.full(radius, -np.inf)))
        window = np.minimum(window, np.minimum(left, right))


def ber_from_q(q):
    return np.array([q_function(value) if np.isfinite(value) else (0.0 if value > 0 else 1.0)
                     for value in np.atleast_1d(q)])


def eye_estimate(model, slicer, trim_code, ref_code, noise_v_rms=2e-3, jitter_s_rms=0.5e-12,
                 ber=1e-15, scan_step_s=SCAN_STEP_S):
    """Worst-case eye of one slicer at its reference and the estimate at ber.

    The worst case comes from peak distortion at the slicer's own sampling
    phase and reference. The estimate takes q noise_v_rms off the height at
    each side and q jitter_s_rms off the width at each side, Q(q) = ber.
    """
    if noise_v_rms <= 0 or jitter_s_rms <= 0:
        raise ModelError("the estimate needs positive noise and jitter")
    q = q_for_ber(ber)
    phase_s = model.sampling_phase_s(slicer, trim_code)
    reference_v = model.reference_v(slicer, ref_code)
    count = int(round(model.ui_s / scan_step_s))
    phases_s = phase_s + np.arange(-count, count + 1) * scan_step_s
    lowest_one, highest_zero = model.worst_levels(phases_s)
    margin = np.minimum(lowest_one - reference_v, reference_v - highest_zero)
    width_s = _open_interval(phases_s, margin, count)
    noise_width_s = _open_interval(phases_s, margin - q * noise_v_rms, count)
    height_v = float(lowest_one[count] - highest_zero[count])
    return Estimate(
        slicer=slicer, trim_code=trim_code, ref_code=ref_code, reference_v=reference_v,
        phase_s=phase_s, lowest_one_v=float(lowest_one[count]), highest_zero_v=float(highest_zero[count]),
        height_v=height_v, width_ui=width_s / model.ui_s,
        height_v_at_ber=height_v - 2 * q * noise_v_rms,
        width_ui_at_ber=max(0.0, noise_width_s - 2 * q * jitter_s_rms) / model.ui_s,
        q=q, noise_v_rms=noise_v_rms, jitter_s_rms=jitter_s_rms, ber=ber)


def worse(estimates):
    """The estimate with the narrower eye at its ber, the lower one on a tie."""
    estimates = list(estimates)
    if not estimates:
        raise ModelError("no estimates to compare")
    return min(estimates, key=lambda e: (e.width_ui_at_ber, e.height_v_at_ber))


# AGGRESSOR PHASE

AGGRESSOR_PHASE_STEPS = 16


@dataclass(frozen=True)
class AggressorPhase:
    """The neighbours' offset at which the worse slicer's eye is smallest, and the scan.

    offset_s counts from the victim's bit boundaries to the neighbours', both at the
    driver inputs, within one UI; far_end_offset_s is the same offset at the far end.
    """
    offset_s: float
    far_end_offset_s: float
    aggressor_boundary_s: float
    estimate: Estimate
    offsets_s: tuple
    estimates: tuple


def worst_aggressor_phase(model, trim_code, ref_codes, steps=AGGRESSOR_PHASE_STEPS, noise_v_rms=2e-3,
                          jitter_s_rms=0.5e-12, ber=1e-15, scan_step_s=SCAN_STEP_S):
    """Scan the neighbours' offset over one UI in steps and return the offset of the smallest eye.

    At each offset both slicers' estimates are taken at the given trim and reference codes
    (ref_codes holds slicer A's, then B's), and the worse of the two counts, as the blocks
    bench reports it. The smallest is the narrowest at ber, then the lowest; of equal eyes
    the first offset is taken.
    """
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < 2:
        raise ModelError(f"the scan needs an integer number of steps, at least 2, got {steps!r}")
    ref_codes = tuple(ref_codes)
    if len(ref_codes) != len(SLICERS):
        raise ModelError(f"ref_codes must hold one code per slicer, got {ref_codes!r}")
    offsets_s = tuple(float(step * model.ui_s / steps) for step in range(steps))
    estimates = []
    for offset_s in offsets_s:
        moved = model.with_aggressor_offset(offset_s)
        estimates.append(worse([eye_estimate(moved, slicer, trim_code, ref_code, noise_v_rms=noise_v_rms,
                                             jitter_s_rms=jitter_s_rms, ber=ber, scan_step_s=scan_step_s)
                                for slicer, ref_code in zip(SLICERS, ref_codes)]))
    smallest = worse(estimates)
    index = next(number for number, estimate in enumerate(estimates) if estimate is smallest)
    moved = model.with_aggressor_offset(offsets_s[index])
    return AggressorPhase(offset_s=offsets_s[index], far_end_offset_s=moved.far_end_aggressor_offset_s(),
                          aggressor_boundary_s=moved.aggressor_boundary_s, estimate=smallest,
                          offsets_s=offsets_s, estimates=tuple(estimates))


# DRIFT TOLERANCE

@dataclass(frozen=True)
class DriftTolerance:
    """Shift of a slicer's sampling instant, each way, up to which the estimate at ber still holds."""
    slicer: str
    early_s: float
    late_s: float


def held_interval_s(phases_s, margin_v, centre, noise_v_rms, jitter_s_rms, q):
    """Phases around phases_s[centre] at which the estimate at q holds: the worst-case margin
    stays above q noise_v_rms for q jitter_s_rms either side. None when it fails at the centre."""
    opening_v = np.asarray(margin_v, dtype=float) - q * noise_v_rms
    if opening_v[centre] <= 0:
        return None
    start_s, stop_s = _open_ends(np.asarray(phases_s, dtype=float), opening_v, centre)
    start_s, stop_s = start_s + q * jitter_s_rms, stop_s - q * jitter_s_rms
    if not start_s <= phases_s[centre] <= stop_s:
        return None
    return start_s, stop_s


def drift_tolerance(model, slicer, trim_code, ref_code, noise_v_rms=2e-3, jitter_s_rms=0.5e-12,
                    ber=1e-15, scan_step_s=SCAN_STEP_S):
    """How far one slicer's sampling instant may move early and late, at its trained trim and
    reference codes, before the estimate at ber fails. Zero both ways when it fails unmoved.

    Both slicers take their instants from one clock path, so a drift of that path moves
    both by the same time, and the lane tolerates the smaller figure of the two each way.
    """
    if not all(math.isfinite(value) and value > 0 for value in (noise_v_rms, jitter_s_rms)):
        raise ModelError("the tolerance needs positive, finite noise and jitter")
    q = q_for_ber(ber)
    phase_s = model.sampling_phase_s(slicer, trim_code)
    count = int(round(model.ui_s / scan_step_s))
    phases_s = phase_s + np.arange(-count, count + 1) * scan_step_s
    held = held_interval_s(phases_s, margins_v(model, slicer, trim_code, ref_code, phases_s), count,
                           noise_v_rms, jitter_s_rms, q)
    if held is None:
        return DriftTolerance(slicer, 0.0, 0.0)
    start_s, stop_s = held
    return DriftTolerance(slicer, early_s=phase_s - start_s, late_s=stop_s - phase_s)


def lane_drift_tolerance(tolerances):
    """The smaller early and the smaller late tolerance over the slicers, with the slicer of each."""
    tolerances = list(tolerances)
    if not tolerances:
        raise ModelError("no tolerances to compare")
    early = min(tolerances, key=lambda tolerance: tolerance.early_s)
    late = min(tolerances, key=lambda tolerance: tolerance.late_s)
    return early, late


def supply_step_tolerated_v(early_s, late_s, drift_s_per_v):
    """Rise and fall of vdd_rx after training that the clock path drift leaves within the tolerance.

    A path that gets faster with supply (drift below zero) moves the instants early as the
    supply rises, so a rise spends the early tolerance and a fall the late one.
    """
    if not all(math.isfinite(value) for value in (early_s, late_s, drift_s_per_v)):
        raise ModelError("the supply step needs finite tolerances and drift")
    if early_s < 0 or late_s < 0:
        raise ModelError(f"tolerances must not be negative, got {early_s:.3e} s and {late_s:.3e} s")
    if drift_s_per_v == 0:
        return math.inf, math.inf
    if drift_s_per_v < 0:
        return early_s / -drift_s_per_v, late_s / -drift_s_per_v
    return late_s / drift_s_per_v, early_s / drift_s_per_v


# RECEIVER

@dataclass(frozen=True)
class _TrimTables:
    """Responses sampled at both slicers' instants at one trim code, row 0 for slicer A.

    Victim taps run oldest edge first and are split into the parts odd and
    even in the bit step d = b[n] - b[n-1] (d = 1 rising, -1 falling), so an
    edge adds d odd + d^2 even. The coupled sums of both neighbours are
    tabulated by PRBS7 phase, apart from the part switched by the victim state.
    """
    bit_lag: np.ndarray
    taken_lag: np.ndarray
    odd_v: np.ndarray
    even_v: np.ndarray
    edge_lag: np.ndarray
    coupled_v: dict
    base_v: np.ndarray
    high_change_v: np.ndarray
    high_v: np.ndarray
    high_share: np.ndarray
    rise_cut_v: np.ndarray


class ReceiverModel:
    """Slicer decisions bit by bit at the present trim and reference codes.

    The neighbours send PRBS7 from the given seeds, as in the lane, each low
    before its bit 0. A slicer decides 1 when its input exceeds its reference
    plus its offset.
    """

    def __init__(self, model, slicer_offset_v=(0.0, 0.0), stuck=None, aggressor_seeds=AGGRESSOR_SEEDS):
        if len(slicer_offset_v) != 2 or not all(math.isfinite(v) for v in slicer_offset_v):
            raise ModelError("slicer_offset_v must be two finite voltages")
        if stuck is not None and (len(stuck) != 2 or stuck[0] not in SLICERS or stuck[1] not in (0, 1)):
            raise ModelError(f"stuck must be None or ('a'|'b', 0|1), got {stuck!r}")
        if len(aggressor_seeds) != NEIGHBOURS:
            raise ModelError(f"aggressor_seeds must hold {NEIGHBOURS} seeds")
        self.model = model
        self.offset_v = np.array(slicer_offset_v, dtype=float)
        self.stuck = stuck

        # edges of both neighbours together, by PRBS7 phase (phase 0 is bit 127, 254 ...)
        patterns = np.array([prbs7_bits(seed, PRBS7_PERIOD + 1) for seed in aggressor_seeds], dtype=np.int64)
        steps = np.diff(patterns, axis=1)
        self.rises = np.roll((steps == 1).sum(axis=0), 1)
        self.falls = np.roll((steps == -1).sum(axis=0), 1)
        self.first_rises = int(patterns[:, 0].sum())

        self.victim_offsets = np.arange(-model.victim_taps, 1)
        self.coupled_offsets = np.arange(-model.coupling_taps + 1, 1)
        phases = (np.arange(PRBS7_PERIOD)[:, None] + self.coupled_offsets[None, :]) % PRBS7_PERIOD
        self.phase_rises = self.rises[phases]
        self.phase_falls = self.falls[phases]
        self.tables = {}
        self.set_codes(model.trim_codes // 2, model.reference_codes // 2, model.reference_codes // 2)

    def _tables(self, trim_code):
        model = self.model
        ui = model.ui_s
        bit_lag, taken_lag, odd, even, edge_lag, base, high_change, high, share, cut = ([] for _ in range(10))
        fall_ages = np.arange(int(math.ceil(model.handover_s / ui)) + 2)
        coupled = {key: [] for key in model.coupling}
        for slicer in SLICERS:
            offset_s = model.sample_offset_s(slicer, trim_code)
            lag = math.floor(offset_s / ui)
            ages_s = offset_s - lag * ui - self.victim_offsets[1:] * ui
            rise_v = model.line_gain * model.rise.at(ages_s)
            fall_v = model.line_gain * model.fall.at(ages_s)
            bit_lag.append(lag)
            taken_lag.append(math.floor((offset_s - model.crossing_s) / ui))
            odd.append(0.5 * (rise_v - fall_v))
            even.append(0.5 * (rise_v + fall_v))
            share.append(model.high_share(offset_s - lag * ui + fall_ages * ui))

            # change of rise j when step i is the victim's next fall, and none in the last column
            change_v = np.zeros((ages_s.size, ages_s.size + 1))
            change_v[:, :-1] = model.line_gain * (model.rise_cut_v(ages_s[:, None], ages_s[None, :])
                                                  - model.rise.at(ages_s)[:, None])
            cut.append(np.triu(change_v, 1))

            coupled_offset_s = offset_s - model.aggressor_offset_s - model.aggressor_lag_bits * ui
            lag = math.floor(coupled_offset_s / ui)
            ages_s = coupled_offset_s - lag * ui - self.coupled_offsets * ui
            edge_lag.append(lag)
            taps = {key: response.at(ages_s) for key, response in model.coupling.items()}
            for key in taps:
                coupled[key].append(taps[key])
            base.append(self.phase_rises @ taps["victim_low", "rise"]
                        + self.phase_falls @ taps["victim_low", "fall"])
            high_change.append(self.phase_rises * (taps["victim_high", "rise"] - taps["victim_low", "rise"])
                               + self.phase_falls * (taps["victim_high", "fall"] - taps["victim_low", "fall"]))
            high.append(self.phase_rises * taps["victim_high", "rise"] + self.phase_falls * taps["victim_high", "fall"])
        return _TrimTables(np.array(bit_lag), np.array(taken_lag), np.array(odd), np.array(even), np.array(edge_lag),
                           {key: np.array(value) for key, value in coupled.items()},
                           np.array(base), np.array(high_change), np.array(high), np.array(share),
                           np.array(cut))

    def set_codes(self, trim_code, ref_a_code, ref_b_code):
        model = self.model
        model.sample_delay_s("a", trim_code)
        if trim_code not in self.tables:
            self.tables[trim_code] = self._tables(trim_code)
        self.trim_code = int(trim_code)
        self.present = self.tables[trim_code]
        self.threshold_v = np.array([model.reference_v("a", ref_a_code), model.reference_v("b", ref_b_code)]) \
            + self.offset_v

    def bits_needed(self, last_sample):
        """Serial bits that the decisions up to last_sample depend on, at the present trim code."""
        return int(max(k + self.present.bit_lag[k % 2] + 1 for k in (last_sample - 1, last_sample)))

    def taken_bits(self, first_sample, count):
        """Serial bit that each sample takes at the present trim code: the bit whose eye,
        from the crossing that opens it to the next, holds the sampling instant."""
        samples = first_sample + np.arange(count)
        return samples + self.present.taken_lag[samples % 2]

    def _neighbour_edges(self, edges):
        """Rising and falling edges of both neighbours together at each neighbour bit."""
        phase = edges % PRBS7_PERIOD
        rises = np.where(edges > 0, self.rises[phase], 0)
        falls = np.where(edges > 0, self.falls[phase], 0)
        return np.where(edges == 0, self.first_rises, rises), falls

    def sample_voltage_v(self, bits, samples):
        """Slicer input at the given sample numbers, at the present trim code."""
        model = self.model
        tables = self.present
        samples = np.asarray(samples, dtype=np.int64)
        parity = samples % 2
        last = samples + tables.bit_lag[parity]
        edge_last = samples + tables.edge_lag[parity]
        state_last = edge_last + model.aggressor_lag_bits
        low = int(min(last.min() - model.victim_taps, state_last.min() - model.coupling_taps))
        high = int(last.max()) + 1
        if high > len(bits):
            raise ModelError(f"sample {int(samples.max())} needs serial bit {high - 1}, only {len(bits)} bits given")
        victim = _window(bits, low, high)

        # victim edges
        window = victim[(last - low)[:, None] + self.victim_offsets[None, :]]
        steps = np.diff(window, axis=1)
        total_v = (model.low_v + model.line_gain * (model.high_v - model.low_v) * window[:, 0]
                   + (steps * tables.odd_v[parity] + steps * steps * tables.even_v[parity]).sum(axis=1))

        # each rise cut by the victim's next fall
        taps = steps.shape[1]
        fall_step = np.where(steps == -1, np.arange(taps)[None, :], taps)
        next_fall = np.minimum.accumulate(fall_step[:, ::-1], axis=1)[:, ::-1]
        next_fall = np.concatenate((next_fall[:, 1:], np.full((steps.shape[0], 1), taps)), axis=1)
        cut_v = tables.rise_cut_v[parity[:, None], np.arange(taps)[None, :], next_fall]
        total_v = total_v + np.where(steps == 1, cut_v, 0.0).sum(axis=1)

        # neighbour edges, coupled by the victim state at each
        state_index = (state_last - low)[:, None] + self.coupled_offsets[None, :]
        states = victim[state_index] * victim[state_index - 1]

        # share of a held-high residual left at the victim's next fall
        fall_age = (last - low)[:, None] - next_zero(victim)[state_index]
        oldest = tables.high_share.shape[1] - 1
        share = np.where(fall_age < 0, 1.0,
                         tables.high_share[parity[:, None], np.clip(fall_age, 0, oldest)] * (fall_age <= oldest))
        if edge_last.min() - model.coupling_taps + 1 >= 1:
            phase = edge_last % PRBS7_PERIOD
            return (total_v + tables.base_v[parity, phase]
                    + (states * (tables.high_change_v[parity, phase] - (1.0 - share) * tables.high_v[parity, phase])
                       ).sum(axis=1))
        rises, falls = self._neighbour_edges(edge_last[:, None] + self.coupled_offsets[None, :])
        coupled = {key: value[parity] for key, value in tables.coupled_v.items()}
        low_state = 1 - states
        high_state = states * share
        return total_v + (rises * (low_state * coupled["victim_low", "rise"] + high_state * coupled["victim_high", "rise"])
                          + falls * (low_state * coupled["victim_low", "fall"] + high_state * coupled["victim_high", "fall"])
                          ).sum(axis=1)

    def decide(self, bits, first_sample, count):
        if count <= 0:
            return np.zeros(0, dtype=np.uint8)
        samples = first_sample + np.arange(count)
        return self.slice_input(samples, self.sample_voltage_v(bits, samples))

    def slice_input(self, samples, voltage_v):
        """Decisions on the slicer input of the samples at the present thresholds."""
        decisions = (voltage_v > self.threshold_v[samples % 2]).astype(np.uint8)
        if self.stuck is not None:
            slicer, level = self.stuck
            decisions[samples % 2 == SLICERS.index(slicer)] = level
        return decisions


def _window(bits, low, high):
    """bits[low:high] as 0/1 integers, zero before bit 0."""
    result = np.zeros(high - low, dtype=np.int64)
    start = max(low, 0)
    if high > start:
        part = np.asarray(bits[start:high])
        if part.max() > 1 or part.min() < 0:
            raise ModelError(f"bits {start} to {high - 1} hold values other than 0 and 1")
        result[start - low:] = part
    return result


# TOO-CLOSED CHANNEL

LONE_ONE_AFTER_LONGEST_ZEROS = (1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0)


class PatternClosedReceiver(ReceiverModel):
    """A receiver whose eye is closed only for a lone 1 after the run of eight zeros of
    PRBS9 with both neighbours falling at its boundary.

    No edge-superposition channel can close the eye for that bit alone. The
    edge and coupled responses settle within a few UI, so every 1 that rises
    with both neighbours falling at its boundary reaches the same level to
    within the residual of the responses, and scaling the coupled responses
    until the lone 1 fails makes all of them fail (about one bit in 64 of
    the lane's patterns). This receiver therefore takes a good model and
    lowers its slicer input at exactly those bits, by the largest height of
    the worst-case eye between the highest one and the highest zero over one
    bit's eye plus drop_margin_v. Each such bit then lies below the highest
    zero at every phase, so no trim or reference code decides it correctly,
    while every other bit sees the good eye. With PRBS9 data and the two
    PRBS7 neighbours the bit comes once in 511 bits and both neighbours fall
    with it one time in 16, about one error in 8000 bits.
    """

    def __init__(self, model, drop_margin_v=1e-3, **receiver_options):
        super().__init__(model, **receiver_options)
        phases_s = model.crossing_s + np.arange(0.0, model.ui_s, SCAN_STEP_S)
        _, highest_zero = model.worst_levels(phases_s)
        self.drop_v = float(np.max(model.highest_one_v(phases_s) - highest_zero)) + drop_margin_v
        self.pattern = np.array(LONE_ONE_AFTER_LONGEST_ZEROS, dtype=np.int64)
        self.pattern_offsets = np.arange(-9, 2)

    def closed_bits(self, bits, taken):
        """Which of the taken serial bits are the closed pattern."""
        taken = np.asarray(taken, dtype=np.int64)
        victim = _window(bits, int(taken.min()) - 9, int(taken.max()) + 2)
        index = (taken - int(taken.min()) + 9)[:, None] + self.pattern_offsets[None, :]
        lone_one = np.all(victim[index] == self.pattern[None, :], axis=1)
        edges = taken - self.model.aggressor_lag_bits
        rises, falls = self._neighbour_edges(edges)
        return lone_one & (falls == NEIGHBOURS)

    def sample_voltage_v(self, bits, samples):
        samples = np.asarray(samples, dtype=np.int64)
        voltage_v = super().sample_voltage_v(bits, samples)
        taken = samples + self.present.taken_lag[samples % 2]
        if np.any(taken + 1 >= len(bits)):
            raise ModelError(f"sample {int(samples.max())} needs serial bit {int(taken.max()) + 1} "
                             f"to see the closed pattern, only {len(bits)} bits given")
        return voltage_v - self.drop_v * self.closed_bits(bits, taken)
