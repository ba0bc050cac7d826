from dataclasses import dataclass

import numpy as np

PRBS9_ORDER = 9
PRBS9_TAPS = (9, 5)
PRBS9_PERIOD = 2**PRBS9_ORDER - 1
PRBS9_SEED = (0, 0, 0, 0, 0, 0, 0, 0, 1)
PRBS9_LONGEST_ONES = 9
PRBS9_LONGEST_ZEROS = 8
WORD_WIDTH = 16


class PrbsError(ValueError):
    """Raised on a malformed sequence, state, matrix or word."""


class AlignmentError(PrbsError):
    """Raised when received words fit no offset of the reference."""


# INPUT CHECKS

def as_bits(values, name="bits"):
    """Return a 1-D uint8 array of 0 and 1, or raise PrbsError."""
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise PrbsError(f"{name} must be a non-empty 1-D sequence")
    if not (np.issubdtype(array.dtype, np.integer) or array.dtype == bool):
        raise PrbsError(f"{name} must hold integers 0 and 1")
    if np.any((array != 0) & (array != 1)):
        raise PrbsError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def check_taps(order, taps):
    if order < 2:
        raise PrbsError("register order must be at least 2")
    if order not in taps:
        raise PrbsError("the last stage must be a tap")
    if any(t < 1 or t > order for t in taps):
        raise PrbsError("taps must lie between 1 and the order")


def as_state(state, order):
    state_bits = as_bits(state, "state")
    if state_bits.size != order:
        raise PrbsError(f"state must have {order} bits, got {state_bits.size}")
    return state_bits


# SERIAL REFERENCE

def lfsr_bits(count, order=PRBS9_ORDER, taps=PRBS9_TAPS, seed=PRBS9_SEED):
    """Serial output of the Fibonacci register, one bit per step.

    Stage 1 takes the sum of the tapped stages, every other stage takes its
    predecessor, and the last stage is the output, as in "A Comprehensive
    Design Approach for a MZM Based PAM-4 Silicon Photonic Transmitter" (Zhu,
    Saxena, Wu), Section III. Index k of a state is stage k+1.
    """
    check_taps(order, taps)
    state = as_state(seed, order).copy()
    if count < 0:
        raise PrbsError("count must not be negative")
    output = np.empty(count, dtype=np.uint8)
    for n in range(count):
        output[n] = state[order - 1]
        feedback = np.bitwise_xor.reduce(state[[t - 1 for t in taps]])
        state[1:] = state[:-1]
        state[0] = feedback
    return output


def prbs9(count, seed=PRBS9_SEED):
    """The register's output. One period comes from the register and the rest repeats
    it, because the register loop costs about 20 us a bit and a joint period of the
    training patterns needs some 130,000 bits."""
    period = lfsr_bits(min(count, PRBS9_PERIOD), PRBS9_ORDER, PRBS9_TAPS, seed)
    return np.resize(period, count)


def sequence_period(bits):
    """Smallest p for which the sequence repeats with period p."""
    sequence = as_bits(bits, "sequence")
    for period in range(1, sequence.size // 2 + 1):
        if np.array_equal(sequence[period:], sequence[:-period]):
            return period
    raise PrbsError("sequence is shorter than two periods")


# TRANSITION MATRIX

def transition_matrix(order=PRBS9_ORDER, taps=PRBS9_TAPS):
    """T with next_state = T @ state over GF(2)."""
    check_taps(order, taps)
    matrix = np.zeros((order, order), dtype=np.uint8)
    for t in taps:
        matrix[0, t - 1] ^= 1
    for k in range(1, order):
        matrix[k, k - 1] = 1
    return matrix


def as_matrix(matrix):
    array = np.asarray(matrix)
    if array.ndim != 2 or array.shape[0] != array.shape[1] or array.size == 0:
        raise PrbsError("matrix must be square and non-empty")
    if np.any((array != 0) & (array != 1)):
        raise PrbsError("matrix holds values other than 0 and 1")
    return array.astype(np.uint8)


def gf2_product(left, right):
    return (np.asarray(left, dtype=np.int64) @ np.asarray(right, dtype=np.int64) % 2).astype(np.uint8)


def matrix_power(matrix, power):
    """T**power over GF(2) by repeated squaring."""
    base = as_matrix(matrix)
    if power < 0:
        raise PrbsError("power must not be negative")
    result = np.eye(base.shape[0], dtype=np.uint8)
    while power:
        if power & 1:
            result = gf2_product(result, base)
        base = gf2_product(base, base)
        power >>= 1
    return result


def apply_matrix(matrix, state):
    square = as_matrix(matrix)
    return gf2_product(square, as_state(state, square.shape[0]))


def parallel_words(count, width=WORD_WIDTH, order=PRBS9_ORDER, taps=PRBS9_TAPS,
                   seed=PRBS9_SEED):
    """Words built as the RTL builds them, from rows of the powers of T.

    Bit i of a word is the last row of T**i applied to the state, and the
    state advances by T**width once a word.
    """
    transition = transition_matrix(order, taps)
    output_rows = np.array([matrix_power(transition, i)[order - 1] for i in range(width)])
    word_step = matrix_power(transition, width)
    state = as_state(seed, order)
    words = []
    for _ in range(count):
        word_bits = gf2_product(output_rows, state)
        words.append(int(np.dot(word_bits.astype(np.int64), 1 << np.arange(width))))
        state = gf2_product(word_step, state)
    return words


# RESET STATES
# A state is also written as the integer of the RTL parameter SEED, bit k for stage k+1, so
# the default state (0, ..., 0, 1) is 0x100.

def state_value(state, order=PRBS9_ORDER):
    register = as_state(state, order)
    return int(np.dot(register.astype(np.int64), 1 << np.arange(order)))


def state_bits(value, order=PRBS9_ORDER):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise PrbsError(f"a state value must be an integer, got {value!r}")
    if not 0 < value < 2**order:
        raise PrbsError(f"a state value must lie between 1 and {2**order - 1}, got {value}")
    return tuple(int(bit) for bit in (int(value) >> np.arange(order)) & 1)


def state_after(steps, seed=PRBS9_SEED):
    """State of the register the given number of serial steps after seed."""
    if steps < 0:
        raise PrbsError("steps must not be negative")
    return tuple(int(bit) for bit in apply_matrix(matrix_power(transition_matrix(), steps), seed))


@dataclass(frozen=True)
class Run:
    """Longest run of one polarity: its length and its first bit, None when the bit never occurs."""
    length: int
    first: object

    @property
    def last(self):
        return None if self.first is None else self.first + self.length - 1


@dataclass(frozen=True)
class RunsCovered:
    ones: Run
    zeros: Run


def longest_run(bits, level):
    """The first of the longest runs of level in bits."""
    serial = as_bits(bits)
    matches = np.concatenate(([0], (serial == level).astype(np.int8), [0]))
    edges = np.flatnonzero(np.diff(matches))
    if edges.size == 0:
        return Run(0, None)
    starts, stops = edges[0::2], edges[1::2]
    longest = int(np.argmax(stops - starts))
    return Run(int(stops[longest] - starts[longest]), int(starts[longest]))


def runs_covered(bits):
    """Length and first position of the longest run of ones and of zeros."""
    return RunsCovered(ones=longest_run(bits, 1), zeros=longest_run(bits, 0))


def reset_state_for_span(first_bit, count):
    """Reset state that puts PRBS9's run of nine ones and run of eight zeros inside a span.

    Bit 0 is the first serial bit after reset, bit 0 of the generator's first word, and the
    line carries each word from its bit 0 up. Of the states whose bits first_bit to
    first_bit + count - 1 hold both runs, the one whose runs lie furthest from the span's
    ends is returned, as the integer of the RTL parameter SEED; on a tie, the earliest in
    the sequence from 0x100.
    """
    if isinstance(first_bit, bool) or not isinstance(first_bit, (int, np.integer)) or first_bit < 0:
        raise PrbsError(f"first_bit must be a non-negative integer, got {first_bit!r}")
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise PrbsError(f"count must be a positive integer, got {count!r}")
    period = prbs9(PRBS9_PERIOD)
    best_margin, best_steps = -1, None
    for steps in range(PRBS9_PERIOD):
        start = (steps + first_bit) % PRBS9_PERIOD
        span = np.resize(np.roll(period, -start), count)
        runs = runs_covered(span)
        if runs.ones.length != PRBS9_LONGEST_ONES or runs.zeros.length != PRBS9_LONGEST_ZEROS:
            continue
        margin = min(runs.ones.first, runs.zeros.first,
                     count - 1 - runs.ones.last, count - 1 - runs.zeros.last)
        if margin > best_margin:
            best_margin, best_steps = margin, steps
    if best_steps is None:
        raise PrbsError(f"no reset state puts both longest runs in {count} bits from bit {first_bit}")
    return state_value(state_after(best_steps))


# AUTOCORRELATION

def bipolar(bits):
    """Map 0 and 1 to -1 and +1."""
    return 2.0 * as_bits(bits, "sequence") - 1.0


def periodic_autocorrelation(sequence):
    """R(k) = (1/N) sum_j t(j) t(j+k mod N) of a +-1 sequence of period N."""
    levels = np.asarray(sequence, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise PrbsError("sequence must be a non-empty 1-D sequence")
    if not np.all(np.abs(levels) == 1.0):
        raise PrbsError("sequence must hold only -1 and +1")
    length = levels.size
    return np.array([np.dot(levels, np.roll(levels, -shift)) / length
                     for shift in range(length)])


# WORDS AND BITS

def words_to_bits(words, width=WORD_WIDTH):
    """Serial bits of the words, bit 0 of each word first."""
    values = np.asarray(words)
    if values.ndim != 1 or values.size == 0:
        raise PrbsError("words must be a non-empty 1-D sequence")
    if not np.issubdtype(values.dtype, np.integer):
        raise PrbsError("words must be integers")
    if np.any(values < 0) or np.any(values >= 2**width):
        raise PrbsError(f"a word does not fit in {width} bits")
    shifts = np.arange(width)
    return ((values.astype(np.int64)[:, None] >> shifts) & 1).astype(np.uint8).ravel()


def bits_to_words(bits, width=WORD_WIDTH):
    """Words from serial bits, the first bit of each group as bit 0."""
    serial = as_bits(bits)
    if serial.size % width:
        raise PrbsError(f"bit count {serial.size} is not a multiple of {width}")
    groups = serial.reshape(-1, width).astype(np.int64)
    return [int(v) for v in groups @ (1 << np.arange(width))]


def first_word_mismatch(received_words, expected_words):
    """Index of the first word that differs, or None when all agree.

    Raises when there are fewer expected words than received ones.
    """
    received = list(received_words)
    expected = list(expected_words)
    if not received:
        raise PrbsError("no received words")
    if len(expected) < len(received):
        raise PrbsError("fewer expected words than received words")
    for index, (got, want) in enumerate(zip(received, expected)):
        if got != want:
            return index
    return None


def word_offset(received_words, reference_bits, width=WORD_WIDTH):
    """Smallest bit offset at which every received word matches the reference.

    Received word j must equal the width bits of the reference that start at
    offset + j * width. Raises AlignmentError when no offset fits.
    """
    received = words_to_bits(received_words, width)
    reference = as_bits(reference_bits, "reference")
    span = received.size
    if reference.size < span:
        raise PrbsError("reference is shorter than the received words")
    for offset in range(reference.size - span + 1):
        if np.array_equal(reference[offset:offset + span], received):
            return offset
    raise AlignmentError("received words fit no offset of the reference")
