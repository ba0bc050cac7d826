import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from stolvo import prbs

MINIMUM_BITS_PER_LEVEL = 16
MINIMUM_DECISIONS = 16
ALIGNMENT_MARGIN = 0.25


# ERRORS

class MeasurementError(Exception):
    """A figure cannot be measured from the data given."""


class WaveformFileError(MeasurementError):
    """A wrdata file is missing, garbled or lacks a requested column."""


class InvalidInputError(MeasurementError):
    """An argument has the wrong shape, a non-finite value or a bad option."""


class OutsideWaveformError(MeasurementError):
    """An instant or a window lies outside the simulated time."""


class NoCrossingError(MeasurementError):
    """A waveform never crosses the level with the requested edge."""


class TooFewBitsError(MeasurementError):
    """Too few bits, or too few of one value, for the figure to mean anything."""


class EyeScanError(MeasurementError):
    """The eye stays open across the whole scan, so its edges are not seen."""


class NegativeEnergyError(MeasurementError):
    """A supply domain returns more energy than it draws over the window."""


class AlignmentError(MeasurementError):
    """No offset of the sent stream fits the received bits."""


class AmbiguousAlignment(AlignmentError):
    """More than one offset fits equally well, so the comparison means nothing."""


class ConstantStream(AlignmentError):
    """The received bits are all 0 or all 1, as from a divider held in reset."""


# RESULTS

@dataclass(frozen=True)
class EyeResult:
    height_v: float
    width_ui: float
    centre_offset_s: float | None
    left_offset_s: float | None
    right_offset_s: float | None
    lowest_one_v: float
    highest_zero_v: float
    lowest_one_index: int
    highest_zero_index: int
    ones: int
    zeros: int


@dataclass(frozen=True)
class Comparison:
    offset: int
    bits_compared: int
    bit_errors: int
    first_error_index: int | None
    aligned_run: int


# INPUT CHECKS

def _finite_vector(values, name, minimum_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise InvalidInputError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1:
        raise InvalidInputError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise TooFewBitsError(f"{name} has {array.size} values, at least {minimum_length} are needed")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise InvalidInputError(f"{name} holds a non-finite value at index {index}")
    return array


def _finite_scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise InvalidInputError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise InvalidInputError(f"{name} is not finite: {value!r}")
    return number


def _positive_scalar(value, name):
    number = _finite_scalar(value, name)
    if number <= 0:
        raise InvalidInputError(f"{name} must be positive, got {number}")
    return number


def _positive_integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise InvalidInputError(f"{name} must be an integer, got {value!r}")
    if value <= 0:
        raise InvalidInputError(f"{name} must be positive, got {value}")
    return int(value)


def _increasing_time(time_s, name="time_s"):
    time = _finite_vector(time_s, name, minimum_length=2)
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise InvalidInputError(f"{name} does not increase at index {index} ({time[index]:.6e} s)")
    return time


def _waveform(time_s, values, name):
    time = _increasing_time(time_s)
    signal = _finite_vector(values, name, minimum_length=2)
    if signal.size != time.size:
        raise InvalidInputError(f"{name} has {signal.size} samples but time_s has {time.size}")
    return time, signal


def _bit_vector(bits, name, minimum_length=1):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise InvalidInputError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise TooFewBitsError(f"{name} has {array.size} bits, at least {minimum_length} are needed")
    if array.dtype == bool:
        return array.astype(np.int8)
    try:
        numbers = array.astype(float)
    except (TypeError, ValueError) as error:
        raise InvalidInputError(f"{name} is not numeric: {error}") from error
    binary = (numbers == 0) | (numbers == 1)
    if not np.all(binary):
        index = int(np.flatnonzero(~binary)[0])
        raise InvalidInputError(f"{name} holds {array[index]!r} at index {index}, bits must be 0 or 1")
    return numbers.astype(np.int8)


def _is_constant(bits):
    return bool(np.all(bits == bits[0]))


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first line holds the vector names and the first of them must be
    ``time``. Names are matched without case because ngspice keeps vectors in
    lower case. The result holds ``time`` and every requested name as float
    arrays. Raises WaveformFileError on a missing file, a missing or repeated
    name, a short or non-numeric row, a non-finite value or a time column that
    does not increase.
    """
    if isinstance(names, str):
        raise InvalidInputError(f"names must be a list of vector names, got the string {names!r}")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformFileError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise WaveformFileError(f"{path} is empty")

    header_line, header = lines[0]
    columns = [token.lower() for token in header]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise WaveformFileError(f"{path} has no column names, write it with wr_vecnames set")
    if columns[0] != "time":
        raise WaveformFileError(f"{path} starts with column {header[0]!r}, expected time")
    repeated = sorted({column for column in columns if columns.count(column) > 1})
    if repeated:
        raise WaveformFileError(
            f"{path} repeats columns {repeated}, write it with wr_singlescale set")

    wanted = list(names)
    indices = {}
    for name in ["time"] + wanted:
        key = str(name).lower()
        if key not in columns:
            raise WaveformFileError(f"{path} has no column {name!r}, it holds {header}")
        indices[name] = columns.index(key)

    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformFileError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    for number, tokens in rows:
        if len(tokens) != len(columns):
            raise WaveformFileError(
                f"{path} line {number} has {len(tokens)} values, expected {len(columns)}")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError as error:
        for number, tokens in rows:
            for token in tokens:
                try:
                    float(token)
                except ValueError:
                    raise WaveformFileError(
                        f"{path} line {number} holds non-numeric {token!r}") from None
        raise WaveformFileError(f"{path} holds a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise WaveformFileError(
            f"{path} line {rows[row][0]} holds {rows[row][1][column]!r} in column {header[column]}")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise WaveformFileError(f"{path} line {rows[row][0]} does not advance in time")

    return {name: data[:, index].copy() for name, index in indices.items()}


# WAVEFORM MEASUREMENTS

def crossing_times(time_s, voltage_v, level_v, edge):
    """Return the times at which voltage_v crosses level_v on the given edge.

    Each crossing is interpolated linearly between the two samples around it.
    A sample exactly at the level counts as above it, so rises and falls
    alternate. Raises NoCrossingError when there is no crossing of that edge.
    """
    time, voltage = _waveform(time_s, voltage_v, "voltage_v")
    level = _finite_scalar(level_v, "level_v")
    above = voltage >= level
    if edge == "rise":
        before = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        before = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise InvalidInputError(f"edge must be 'rise' or 'fall', got {edge!r}")
    if before.size == 0:
        raise NoCrossingError(f"no {edge} through {level} V in {time[0]:.6e} to {time[-1]:.6e} s")

    fraction = (level - voltage[before]) / (voltage[before + 1] - voltage[before])
    return time[before] + fraction * (time[before + 1] - time[before])


def _interpolate(time, values, instants):
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        instant = instants[np.flatnonzero(outside)[0]]
        raise OutsideWaveformError(
            f"instant {instant:.6e} s lies outside {time[0]:.6e} to {time[-1]:.6e} s")
    return np.interp(instants, time, values)


def sample_at(time_s, voltage_v, instants_s):
    """Return voltage_v interpolated linearly at every instant.

    Raises OutsideWaveformError when an instant lies before the first or after
    the last sample.
    """
    time, voltage = _waveform(time_s, voltage_v, "voltage_v")
    instants = _finite_vector(instants_s, "instants_s")
    return _interpolate(time, voltage, instants)


def sample_bytes_after_fall(time_s, bit_voltages_v, clock_v, vdd_v, after_s):
    """Return the falling edges of the clock and the byte on the bits after_s behind each.

    This is how a flip-flop on the falling edge sees the bits behind a clock insertion delay of
    after_s. Bit k of bit_voltages_v is bit k of the byte and is 1 above vdd_v / 2. Raises
    InvalidInputError unless exactly eight bits are given, and MeasurementError when a bit sits
    within a tenth of vdd_v of the threshold when it is read.
    """
    vdd = _positive_scalar(vdd_v, "vdd_v")
    after = _finite_scalar(after_s, "after_s")
    if len(bit_voltages_v) != 8:
        raise InvalidInputError(f"expected 8 bit waveforms, got {len(bit_voltages_v)}")
    edges = crossing_times(time_s, clock_v, vdd / 2, "fall")
    time = np.asarray(time_s, dtype=float)
    edges = edges[edges + after < time[-1]]
    if edges.size == 0:
        raise NoCrossingError("no falling clock edge early enough to read the bits behind it")
    return edges, _read_byte(time_s, bit_voltages_v, edges + after, vdd)


def _read_byte(time_s, bit_voltages_v, instants, vdd):
    values = np.zeros(instants.size, dtype=np.int64)
    for bit, voltage_v in enumerate(bit_voltages_v):
        sampled = sample_at(time_s, voltage_v, instants)
        undecided = np.abs(sampled - vdd / 2) < 0.1 * vdd
        if np.any(undecided):
            index = np.flatnonzero(undecided)[0]
            raise MeasurementError(
                f"bit {bit} is {sampled[index]:.3f} V at {instants[index]:.6e} s, "
                "too near the threshold to read")
        values |= (sampled > vdd / 2).astype(np.int64) << bit
    return values


def _eye_edge(offsets, opening, start, step):
    index = start
    while 0 <= index + step < offsets.size:
        if opening[index + step] <= 0:
            fraction = opening[index] / (opening[index] - opening[index + step])
            return offsets[index] + fraction * (offsets[index + step] - offsets[index])
        index += step
    raise EyeScanError(
        f"the eye is still open at an offset of {offsets[index]:.6e} s, the scan cannot find its edge")


# ENERGY

def _window_integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points))


def domain_energy_j(time_s, supply_current_a, supply_v, weight, t_start_s, t_stop_s):
    """Return the weighted energy drawn by each supply domain over the window.

    Current is positive when drawn from the supply into the circuit. ngspice
    reports the current of a voltage source as negative when the source
    delivers power, so pass the negated source current. supply_v may be a
    constant or a waveform on time_s. Raises NegativeEnergyError for a domain
    that returns energy over the window, which points to a sign error.
    """
    time = _increasing_time(time_s)
    start = _finite_scalar(t_start_s, "t_start_s")
    stop = _finite_scalar(t_stop_s, "t_stop_s")
    if stop <= start:
        raise InvalidInputError(f"t_stop_s {stop} must be later than t_start_s {start}")
    if start < time[0] or stop > time[-1]:
        raise OutsideWaveformError(
            f"window {start:.6e} to {stop:.6e} s lies outside {time[0]:.6e} to {time[-1]:.6e} s")

    domains = set(supply_current_a)
    if not domains:
        raise InvalidInputError("no supply domains given")
    if set(supply_v) != domains or set(weight) != domains:
        raise InvalidInputError(
            f"domains differ: currents {sorted(supply_current_a)}, "
            f"voltages {sorted(supply_v)}, weights {sorted(weight)}")

    energies = {}
    for domain in sorted(domains):
        current = _finite_vector(supply_current_a[domain], f"current of {domain}", minimum_length=2)
        if current.size != time.size:
            raise InvalidInputError(f"current of {domain} has {current.size} samples, time_s has {time.size}")
        if np.ndim(supply_v[domain]) == 0:
            voltage = np.full(time.size, _positive_scalar(supply_v[domain], f"voltage of {domain}"))
        else:
            voltage = _finite_vector(supply_v[domain], f"voltage of {domain}", minimum_length=2)
            if voltage.size != time.size:
                raise InvalidInputError(
                    f"voltage of {domain} has {voltage.size} samples, time_s has {time.size}")
        scale = _positive_scalar(weight[domain], f"weight of {domain}")

        energy = scale * _window_integral(time, voltage * current, start, stop)
        if energy < 0:
            raise NegativeEnergyError(
                f"domain {domain} returns {-energy:.6e} J over the window, check the current sign")
        energies[domain] = energy
    return energies


def energy_per_bit_j(time_s, supply_current_a, supply_v, weight, t_start_s, t_stop_s, bit_rate_hz):
    """Return the weighted supply energy over the window divided by the bits in it.

    The bits in the window are bit_rate_hz times its duration. Sign and weight
    rules are those of domain_energy_j.
    """
    energies = domain_energy_j(time_s, supply_current_a, supply_v, weight, t_start_s, t_stop_s)
    rate = _positive_scalar(bit_rate_hz, "bit_rate_hz")
    bits = rate * (float(t_stop_s) - float(t_start_s))
    if bits < 1:
        raise TooFewBitsError(f"the window holds {bits:.3f} bits, at least 1 is needed")
    total = sum(energies.values())
    if total <= 0:
        raise NegativeEnergyError(f"total energy over the window is {total:.6e} J")
    return total / bits


# BIT STREAMS

def words_to_bits(words, width=16):
    """Unpack words into a serial bit stream, bit 0 of each word first in time."""
    size = _positive_integer(width, "width")
    try:
        return prbs.words_to_bits(words, size).astype(np.int8)
    except prbs.PrbsError as error:
        raise InvalidInputError(str(error)) from error


# SIMULATION COST

class LogError(MeasurementError):
    """An ngspice log lacks a statistic, or holds it garbled or twice."""


@dataclass(frozen=True)
class TransientStatistics:
    accepted: int
    rejected: int
    newton_iterations: int


STATISTIC_LINES = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
                   "newton_iterations": "Transient iterations"}


def transient_statistics(log_text):
    """Accepted and rejected time points and Newton iterations of a transient, from the lines that
    ngspice's ``rusage traniter accept rejected`` prints into the log.

    Each line must appear exactly once and hold a whole number. Raises LogError otherwise.
    """
    values = {}
    for field, label in STATISTIC_LINES.items():
        lines = re.findall(rf"(?m)^\s*{label}\s*=(.*)$", log_text)
        if len(lines) != 1:
            raise LogError(f"the log holds {len(lines)} lines of {label!r}, expected one")
        text = lines[0].strip()
        if not re.fullmatch(r"\d+", text):
            raise LogError(f"the log gives {label!r} as {text!r}, not a whole number")
        values[field] = int(text)
    if values["accepted"] == 0:
        raise LogError("the log gives no accepted time point")
    return TransientStatistics(**values)


def cpu_seconds_per_bit(cpu_s, simulated_bits):
    """Return the CPU time of a run divided by the bits it simulated."""
    seconds = _positive_scalar(cpu_s, "cpu_s")
    bits = _positive_integer(simulated_bits, "simulated_bits")
    return seconds / bits


# SLICER EYES

@dataclass(frozen=True)
class SlicerEye:
    height_v: float
    width_ui: float
    lowest_one_v: float
    highest_zero_v: float
    reference_v: float
    one_margin_v: float
    zero_margin_v: float
    ones: int
    zeros: int


def slicer_eye(time_s, voltage_v, instants_s, bits, reference_v, ui_s, scan_step_s=0.25e-12):
    """Measure one slicer's eye on its own sampling instants against its own reference.

    Height is the lowest one less the highest zero at the instants. Width is the length in UI of
    the offsets around zero, scanned from -1 UI to +1 UI, over which every one stays above the
    fixed reference and every zero below it, so a threshold that floats with time never widens
    the eye. one_margin_v is the lowest one less the reference and zero_margin_v the reference
    less the highest zero. A reference outside the eye gives width 0 and a negative margin.
    """
    time, voltage = _waveform(time_s, voltage_v, "voltage_v")
    instants = _finite_vector(instants_s, "instants_s")
    levels = _bit_vector(bits, "bits")
    if levels.size != instants.size:
        raise InvalidInputError(f"bits has {levels.size} values but instants_s has {instants.size}")
    reference = _finite_scalar(reference_v, "reference_v")
    ui = _positive_scalar(ui_s, "ui_s")
    step = _positive_scalar(scan_step_s, "scan_step_s")
    if step >= ui:
        raise InvalidInputError(f"scan_step_s {step} must be shorter than ui_s {ui}")

    ones = np.flatnonzero(levels == 1)
    zeros = np.flatnonzero(levels == 0)
    if ones.size < MINIMUM_BITS_PER_LEVEL or zeros.size < MINIMUM_BITS_PER_LEVEL:
        raise TooFewBitsError(
            f"{ones.size} ones and {zeros.size} zeros, at least {MINIMUM_BITS_PER_LEVEL} of each are needed")

    count = int(np.floor(ui / step + 1e-9))
    offsets = np.arange(-count, count + 1) * step
    centre = count
    samples = _interpolate(time, voltage, (instants[None, :] + offsets[:, None]).ravel())
    samples = samples.reshape(offsets.size, instants.size)
    lowest_one = samples[:, ones].min(axis=1)
    highest_zero = samples[:, zeros].max(axis=1)
    opening = np.minimum(lowest_one - reference, reference - highest_zero)

    if opening[centre] <= 0:
        width = 0.0
    else:
        left = _eye_edge(offsets, opening, centre, -1)
        right = _eye_edge(offsets, opening, centre, 1)
        width = (right - left) / ui

    return SlicerEye(
        height_v=float(lowest_one[centre] - highest_zero[centre]),
        width_ui=float(width),
        lowest_one_v=float(lowest_one[centre]),
        highest_zero_v=float(highest_zero[centre]),
        reference_v=reference,
        one_margin_v=float(lowest_one[centre] - reference),
        zero_margin_v=float(reference - highest_zero[centre]),
        ones=int(ones.size),
        zeros=int(zeros.size),
    )


def worse_slicer(eyes):
    """Return the name of the slicer with the lower height and the one with the narrower width.

    eyes maps a slicer name to its SlicerEye. Ties go to the name that sorts first.
    """
    if not eyes:
        raise InvalidInputError("no slicer eyes given")
    names = sorted(eyes)
    lowest = min(names, key=lambda name: eyes[name].height_v)
    narrowest = min(names, key=lambda name: eyes[name].width_ui)
    return lowest, narrowest


def agreement_pct(schematic_value, model_value):
    """Difference of the model from the schematic in percent of the schematic figure."""
    schematic = _finite_scalar(schematic_value, "schematic_value")
    model = _finite_scalar(model_value, "model_value")
    if schematic <= 0:
        raise InvalidInputError(
            f"the schematic figure {schematic} must be positive to compare against")
    return abs(model - schematic) / schematic * 100.0


# TX AND RX ERRORS

@dataclass(frozen=True)
class ErrorSplit:
    tx_errors: int
    rx_errors: int
    bits: int


def split_errors(sent_bits, pad_bits, received_bits):
    """Count bits sent wrong onto the line apart from bits the receiver got wrong.

    pad_bits are the bits decoded at the far pad, and received_bits those that the receive logic
    returned, each lined up with sent_bits. A TX error is a pad bit that differs from the sent bit.
    An RX error is a received bit that differs from the pad bit.
    """
    sent = _bit_vector(sent_bits, "sent_bits")
    pad = _bit_vector(pad_bits, "pad_bits")
    received = _bit_vector(received_bits, "received_bits")
    if not sent.size == pad.size == received.size:
        raise InvalidInputError(
            f"lengths differ: sent {sent.size}, pad {pad.size}, received {received.size}")
    return ErrorSplit(tx_errors=int(np.count_nonzero(pad != sent)),
                      rx_errors=int(np.count_nonzero(received != pad)),
                      bits=int(sent.size))


def best_decoding_phase(time_s, voltage_v, boundaries_s, bits, threshold_v, ui_s, steps=25):
    """Phase inside the unit interval, from its boundary, at which the pad's levels best match bits.

    The phases tried are steps points evenly across one UI. At each, the margin is the smallest
    distance of a level from the threshold on its correct side. The phase returned is the middle of
    the longest run of phases whose margin is at least half the best one, so a flat eye gives its
    centre rather than its first point.
    """
    time, voltage = _waveform(time_s, voltage_v, "voltage_v")
    boundaries = _finite_vector(boundaries_s, "boundaries_s")
    levels = _bit_vector(bits, "bits")
    if levels.size != boundaries.size:
        raise InvalidInputError(f"bits has {levels.size} values but boundaries_s has {boundaries.size}")
    threshold = _finite_scalar(threshold_v, "threshold_v")
    ui = _positive_scalar(ui_s, "ui_s")
    count = _positive_integer(steps, "steps")
    phases = (np.arange(count) + 0.5) / count * ui
    sign = np.where(levels == 1, 1.0, -1.0)
    margins = np.array([np.min(sign * (_interpolate(time, voltage, boundaries + phase) - threshold))
                        for phase in phases])
    best = margins.max()
    if best <= 0:
        raise EyeScanError(f"no phase decodes every bit, the best margin is {best:.4f} V")
    good = margins >= best / 2
    runs, first = [], None
    for index, flag in enumerate(np.append(good, False)):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            runs.append((index - first, first, index - 1))
            first = None
    _, first, last = max(runs)
    return float(0.5 * (phases[first] + phases[last]))


def decode_levels(time_s, voltage_v, instants_s, threshold_v):
    """Bits read from voltage_v at each instant, 1 above the threshold."""
    time, voltage = _waveform(time_s, voltage_v, "voltage_v")
    instants = _finite_vector(instants_s, "instants_s")
    threshold = _finite_scalar(threshold_v, "threshold_v")
    return (_interpolate(time, voltage, instants) > threshold).astype(np.int8)


# WORD COMPARISON AT A KNOWN SLIP

@dataclass(frozen=True)
class WordComparison:
    shift_words: int
    bits_compared: int
    bit_errors: int
    first_error_index: int | None


def _word_errors(sent, received, shift):
    difference = np.bitwise_xor(received, sent[shift:shift + received.size])
    return ((difference[:, None] >> np.arange(16)) & 1).ravel()


def compare_words(sent_words, received_words, max_shift_words):
    """Compare received words with the sent words at a whole-word shift.

    received_words[r] is compared with sent_words[r + shift] for every shift from 0 to
    max_shift_words, and only those. The shift kept has the fewest bit errors and must be the only
    one with that count. A shift of the bits by anything other than whole words therefore shows as
    errors and is never aligned away.
    """
    sent = np.asarray(sent_words, dtype=np.int64)
    received = np.asarray(received_words, dtype=np.int64)
    if sent.ndim != 1 or received.ndim != 1:
        raise InvalidInputError("words must be one-dimensional")
    if np.any((sent < 0) | (sent > 0xFFFF)) or np.any((received < 0) | (received > 0xFFFF)):
        raise InvalidInputError("words must be 16-bit values")
    shifts = int(max_shift_words)
    if shifts < 1:
        raise InvalidInputError("max_shift_words must be at least 1, so that a shift is judged")
    if received.size < 2:
        raise TooFewBitsError(f"{received.size} received words, at least 2 are needed")
    if sent.size < received.size + shifts:
        raise TooFewBitsError(
            f"{sent.size} sent words, {received.size + shifts} are needed to search {shifts} shifts")
    if np.all(received == received[0]) and received[0] in (0, 0xFFFF):
        raise ConstantStream(f"every received word is {received[0]:04x}")

    counts = np.array([_word_errors(sent, received, shift).sum() for shift in range(shifts + 1)])
    best = int(np.argmin(counts))
    if np.count_nonzero(counts == counts[best]) > 1:
        tied = np.flatnonzero(counts == counts[best])[:4].tolist()
        raise AmbiguousAlignment(f"shifts {tied} all give {counts[best]} errors")
    errors = np.flatnonzero(_word_errors(sent, received, best))
    return WordComparison(shift_words=best, bits_compared=16 * int(received.size),
                          bit_errors=int(errors.size),
                          first_error_index=int(errors[0]) if errors.size else None)
