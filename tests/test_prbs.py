import numpy as np
import pytest

from stolvo import prbs

OFF_PEAK = -1.0 / prbs.PRBS9_PERIOD

# T**4 for x^9 + x^5 + 1, equation (3) of "A Comprehensive Design Approach
# for a MZM Based PAM-4 Silicon Photonic Transmitter", Section III
PAPER_T4 = np.array([
    [0, 1, 0, 0, 0, 1, 0, 0, 0],
    [0, 0, 1, 0, 0, 0, 1, 0, 0],
    [0, 0, 0, 1, 0, 0, 0, 1, 0],
    [0, 0, 0, 0, 1, 0, 0, 0, 1],
    [1, 0, 0, 0, 0, 0, 0, 0, 0],
    [0, 1, 0, 0, 0, 0, 0, 0, 0],
    [0, 0, 1, 0, 0, 0, 0, 0, 0],
    [0, 0, 0, 1, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 1, 0, 0, 0, 0],
])


def has_ideal_autocorrelation(bits):
    correlation = prbs.periodic_autocorrelation(prbs.bipolar(bits))
    return bool(np.isclose(correlation[0], 1.0)
                and np.allclose(correlation[1:], OFF_PEAK, rtol=0, atol=1e-12))


# SERIAL SEQUENCE

def test_period_and_ones():
    bits = prbs.prbs9(3 * prbs.PRBS9_PERIOD)
    assert prbs.sequence_period(bits) == 511
    assert int(bits[:511].sum()) == 256


def test_repeated_period_gives_the_register_bits():
    assert np.array_equal(prbs.prbs9(1500), prbs.lfsr_bits(1500))
    seed = (1,) * 9
    assert np.array_equal(prbs.prbs9(700, seed=seed), prbs.lfsr_bits(700, seed=seed))
    assert prbs.prbs9(0).size == 0


def test_a_negative_count_and_a_short_seed_fail():
    with pytest.raises(prbs.PrbsError):
        prbs.prbs9(-1)
    with pytest.raises(prbs.PrbsError):
        prbs.prbs9(20, seed=(0,) * 8)


def test_first_bits_from_seed():
    # Stage 9 starts at 1, so the output is 1 followed by eight zeros.
    assert list(prbs.prbs9(10)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]


def test_autocorrelation_is_ideal():
    correlation = prbs.periodic_autocorrelation(prbs.bipolar(prbs.prbs9(511)))
    assert correlation[0] == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(correlation[1:], OFF_PEAK, rtol=0, atol=1e-12)
    assert correlation.size == 511


def test_flipped_bit_fails_autocorrelation():
    bits = prbs.prbs9(511)
    bits[100] ^= 1
    assert not has_ideal_autocorrelation(bits)


def test_non_primitive_polynomial_fails_autocorrelation():
    # x^9 + x + 1 has period 73, while x^9 + x^4 + 1 is primitive.
    assert prbs.sequence_period(prbs.lfsr_bits(1022, 9, (9, 4))) == 511
    bits = prbs.lfsr_bits(511, 9, (9, 1))
    assert prbs.sequence_period(prbs.lfsr_bits(1022, 9, (9, 1))) == 73
    assert not has_ideal_autocorrelation(bits)


# TRANSITION MATRIX

def test_transition_matrix_powers_match_reference():
    transition = prbs.transition_matrix()
    assert transition[0, 4] == 1 and transition[0, 8] == 1
    assert np.array_equal(prbs.matrix_power(transition, 4), PAPER_T4)
    assert not np.array_equal(prbs.matrix_power(transition, 5), PAPER_T4)
    assert np.array_equal(prbs.matrix_power(transition, 511), np.eye(9, dtype=np.uint8))


def test_sixteenth_power_equals_sixteen_steps():
    transition = prbs.transition_matrix()
    power16 = prbs.matrix_power(transition, 16)
    state = np.array(prbs.PRBS9_SEED, dtype=np.uint8)
    for _ in range(40):
        stepped = state.copy()
        for _ in range(16):
            stepped = prbs.apply_matrix(transition, stepped)
        advanced = prbs.apply_matrix(power16, state)
        assert np.array_equal(advanced, stepped)
        assert not np.array_equal(prbs.apply_matrix(prbs.matrix_power(transition, 15), state),
                                  stepped)
        state = advanced


def test_parallel_words_equal_serial_words():
    serial_words = prbs.bits_to_words(prbs.prbs9(16 * 64))
    assert prbs.parallel_words(64) == serial_words
    assert prbs.parallel_words(1) == [0x4201]


# WORDS AND BITS

def test_word_bit_order():
    assert list(prbs.words_to_bits([0x0001, 0x8000])) == [1] + [0] * 30 + [1]
    assert prbs.bits_to_words([1] + [0] * 15) == [1]
    words = [0x1234, 0xBEEF, 0x0F0F]
    assert prbs.bits_to_words(prbs.words_to_bits(words)) == words


def test_word_offset_finds_shift():
    reference = prbs.prbs9(600)
    received = prbs.bits_to_words(reference[37:37 + 160])
    assert prbs.word_offset(received, reference) == 37


def test_word_offset_rejects_reversed_bits():
    reference = prbs.prbs9(1200)
    received = prbs.bits_to_words(reference[37:37 + 160])
    reversed_words = [int(f"{w:016b}"[::-1], 2) for w in received]
    with pytest.raises(prbs.AlignmentError):
        prbs.word_offset(reversed_words, reference)


def test_first_word_mismatch():
    words = prbs.parallel_words(8)
    assert prbs.first_word_mismatch(words, words) is None
    changed = list(words)
    changed[5] ^= 0x0010
    assert prbs.first_word_mismatch(changed, words) == 5
    assert prbs.first_word_mismatch(words, changed) == 5


# GARBLED INPUT

@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.5, 1.0], [[0, 1], [1, 0]], ["a", "b"]])
def test_bad_bits_raise(bits):
    with pytest.raises(prbs.PrbsError):
        prbs.bits_to_words(bits)


def test_bad_inputs_raise():
    with pytest.raises(prbs.PrbsError):
        prbs.bits_to_words([0, 1] * 5)
    with pytest.raises(prbs.PrbsError):
        prbs.words_to_bits([0x10000])
    with pytest.raises(prbs.PrbsError):
        prbs.words_to_bits([-1])
    with pytest.raises(prbs.PrbsError):
        prbs.prbs9(10, seed=(1, 0, 0))
    with pytest.raises(prbs.PrbsError):
        prbs.prbs9(10, seed=(0, 0, 0, 0, 0, 0, 0, 0, 3))
    with pytest.raises(prbs.PrbsError):
        prbs.apply_matrix(prbs.transition_matrix(), [1, 0, 1])
    with pytest.raises(prbs.PrbsError):
        prbs.matrix_power(np.ones((2, 3)), 2)
    with pytest.raises(prbs.PrbsError):
        prbs.periodic_autocorrelation([1.0, -1.0, 0.5])
    with pytest.raises(prbs.PrbsError):
        prbs.lfsr_bits(10, 9, (5, 4))
    with pytest.raises(prbs.PrbsError):
        prbs.first_word_mismatch([1, 2, 3], [1, 2])
    with pytest.raises(prbs.PrbsError):
        prbs.word_offset([1, 2, 3], prbs.prbs9(20))
    with pytest.raises(prbs.PrbsError):
        prbs.sequence_period([1, 0, 1])


# LONGEST RUNS AND RESET STATES

def test_longest_runs_from_the_default_seed():
    covered = prbs.runs_covered(prbs.prbs9(prbs.PRBS9_PERIOD))
    assert covered.zeros == prbs.Run(8, 1)
    assert covered.ones == prbs.Run(9, 382)
    assert (covered.zeros.last, covered.ones.last) == (8, 390)


def test_runs_keep_their_polarity_and_order():
    ones_first = np.array([0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 1], dtype=np.uint8)
    covered = prbs.runs_covered(ones_first)
    assert covered.ones == prbs.Run(3, 1)
    assert covered.zeros == prbs.Run(5, 7)
    swapped = prbs.runs_covered(1 - ones_first)
    assert swapped.ones == prbs.Run(5, 7)
    assert swapped.zeros == prbs.Run(3, 1)
    zeros_first = ones_first[::-1].copy()
    covered = prbs.runs_covered(zeros_first)
    assert covered.zeros == prbs.Run(5, 1)
    assert covered.ones == prbs.Run(3, 9)


def test_the_first_of_equal_runs_is_given_and_a_missing_level_has_no_position():
    assert prbs.runs_covered([1, 1, 0, 1, 1]).ones == prbs.Run(2, 0)
    covered = prbs.runs_covered([1, 1, 1])
    assert covered.zeros == prbs.Run(0, None)
    assert covered.zeros.last is None


def test_a_span_from_the_second_word_of_the_default_seed_holds_neither_run():
    covered = prbs.runs_covered(prbs.prbs9(160)[16:])
    assert covered.ones.length < prbs.PRBS9_LONGEST_ONES
    assert covered.zeros.length < prbs.PRBS9_LONGEST_ZEROS


def test_a_span_with_only_the_zeros_run():
    covered = prbs.runs_covered(prbs.prbs9(144))
    assert covered.zeros == prbs.Run(8, 1)
    assert covered.ones.length < prbs.PRBS9_LONGEST_ONES


def test_state_values_follow_the_rtl_parameter():
    assert prbs.state_value(prbs.PRBS9_SEED) == 0x100
    assert prbs.state_bits(0x100) == prbs.PRBS9_SEED
    assert prbs.state_bits(0x001) == (1, 0, 0, 0, 0, 0, 0, 0, 0)
    assert prbs.state_after(0) == prbs.PRBS9_SEED
    assert prbs.state_after(prbs.PRBS9_PERIOD) == prbs.PRBS9_SEED
    later = prbs.state_after(37)
    assert np.array_equal(prbs.prbs9(50, seed=later), prbs.prbs9(87)[37:])


def test_reset_state_for_the_span_from_the_second_word():
    seed = prbs.reset_state_for_span(16, 144)
    assert seed == prbs.state_value(prbs.state_after(363)) == 0x143
    covered = prbs.runs_covered(prbs.prbs9(160, seed=prbs.state_bits(seed))[16:])
    assert covered.ones == prbs.Run(9, 3)
    assert covered.zeros == prbs.Run(8, 133)
    assert 144 - 1 - covered.zeros.last == 3


def test_every_state_from_360_to_366_holds_both_runs_and_363_is_centred():
    margins = {}
    for steps in range(355, 372):
        covered = prbs.runs_covered(prbs.prbs9(160, seed=prbs.state_after(steps))[16:])
        both = (covered.ones.length == 9) and (covered.zeros.length == 8)
        assert both == (360 <= steps <= 366), steps
        if both:
            margins[steps] = min(covered.ones.first, 143 - covered.zeros.last)
    assert margins == {360: 0, 361: 1, 362: 2, 363: 3, 364: 2, 365: 1, 366: 0}


def span_margins(first_bit, count):
    """Margin of the runs from the span's ends, and which run comes first, for every state."""
    found = {}
    for steps in range(prbs.PRBS9_PERIOD):
        seed = prbs.state_after(steps)
        covered = prbs.runs_covered(prbs.prbs9(first_bit + count, seed=seed)[first_bit:])
        if covered.ones.length == 9 and covered.zeros.length == 8:
            margin = min(covered.ones.first, covered.zeros.first,
                         count - 1 - covered.ones.last, count - 1 - covered.zeros.last)
            order = "ones first" if covered.ones.first < covered.zeros.first else "zeros first"
            found[prbs.state_value(seed)] = (margin, order)
    return found


def test_reset_state_takes_the_wider_margin_of_either_order():
    # 392 bits hold the zeros run before the ones run with at most one bit to spare, and
    # the ones run before the zeros run with far more.
    margins = span_margins(0, 392)
    best = {order: max(m for m, o in margins.values() if o == order)
            for order in ("ones first", "zeros first")}
    assert best == {"ones first": 127, "zeros first": 1}
    seed = prbs.reset_state_for_span(0, 392)
    assert margins[seed] == (127, "ones first")


def test_equal_margins_take_the_earlier_state():
    margins = span_margins(16, 145)
    tied = [seed for seed, (margin, _) in margins.items() if margin == 3]
    assert sorted(tied) == sorted([prbs.state_value(prbs.state_after(steps)) for steps in (362, 363)])
    assert prbs.reset_state_for_span(16, 145) == prbs.state_value(prbs.state_after(362))


def test_a_span_too_short_for_both_runs_fails():
    assert prbs.reset_state_for_span(16, 138)
    with pytest.raises(prbs.PrbsError):
        prbs.reset_state_for_span(16, 137)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.5, 1.0], [[0, 1], [1, 0]], ["a", "b"]])
def test_garbled_runs_input_fails(bits):
    with pytest.raises(prbs.PrbsError):
        prbs.runs_covered(bits)


@pytest.mark.parametrize("first_bit, count", [(-1, 144), (16, 0), (16, -5), (16.5, 144),
                                              (16, 144.0), (True, 144), ("16", 144)])
def test_garbled_span_fails(first_bit, count):
    with pytest.raises(prbs.PrbsError):
        prbs.reset_state_for_span(first_bit, count)


@pytest.mark.parametrize("value", [0, 512, -3, 1.5, True, "0x143"])
def test_garbled_state_value_fails(value):
    with pytest.raises(prbs.PrbsError):
        prbs.state_bits(value)
