import numpy as np
import pytest

from stolvo import prbs
from stolvo.measure import (
    AmbiguousAlignment,
    ConstantStream,
    InvalidInputError,
    SlicerEye,
    TooFewBitsError,
    agreement_pct,
    best_decoding_phase,
    compare_words,
    decode_levels,
    slicer_eye,
    split_errors,
    worse_slicer,
)

UI_S = 62.5e-12
LOW_V = 0.1
HIGH_V = 0.4


def ramp_wave(bits, ramp_s, delay_s=0.0):
    """Linear ramps of ramp_s centred on every bit boundary, levels LOW_V and HIGH_V."""
    levels = np.where(bits == 1, HIGH_V, LOW_V)
    points = [(0.0, levels[0])]
    for k in range(1, bits.size):
        if levels[k] != levels[k - 1]:
            boundary = k * UI_S + delay_s
            points.append((boundary - ramp_s / 2, levels[k - 1]))
            points.append((boundary + ramp_s / 2, levels[k]))
    points.append(((bits.size + 2) * UI_S, levels[-1]))
    time, voltage = zip(*points)
    return np.array(time), np.array(voltage)


def centre_samples(bits):
    used = np.arange(3, bits.size - 3)
    return (used + 0.5) * UI_S, bits[used]


def fixed_threshold_width_ui(reference_v, ramp_s):
    # A ramp centred on the boundary crosses the reference at this distance from it.
    rising = -ramp_s / 2 + ramp_s * (reference_v - LOW_V) / (HIGH_V - LOW_V)
    falling = -ramp_s / 2 + ramp_s * (HIGH_V - reference_v) / (HIGH_V - LOW_V)
    return (UI_S - (max(rising, falling) - min(rising, falling))) / UI_S


# SLICER EYE

def test_slicer_eye_width_at_a_low_reference():
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12)
    instants, expected = centre_samples(bits)

    eye = slicer_eye(time, voltage, instants, expected, 0.13, UI_S)

    assert eye.width_ui == pytest.approx(fixed_threshold_width_ui(0.13, 20e-12), abs=2e-3)
    assert eye.width_ui == pytest.approx(46.5 / 62.5, abs=2e-3)
    assert eye.height_v == pytest.approx(0.3, abs=1e-9)
    assert eye.one_margin_v == pytest.approx(0.27, abs=1e-9)
    assert eye.zero_margin_v == pytest.approx(0.03, abs=1e-9)


def test_a_floating_threshold_would_read_the_whole_ui():
    # the ramps cross mid-swing on the boundaries, so a threshold free to move with time
    # separates the levels over the whole UI, while the slicer at 0.13 V sees 0.744 UI
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12)
    instants, expected = centre_samples(bits)

    middle = slicer_eye(time, voltage, instants, expected, 0.25, UI_S)
    low = slicer_eye(time, voltage, instants, expected, 0.13, UI_S)

    assert middle.width_ui == pytest.approx(1.0, abs=2e-3)
    assert low.width_ui < middle.width_ui - 0.2


def test_slicer_eye_sees_a_mirrored_reference():
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12)
    instants, expected = centre_samples(bits)

    eye = slicer_eye(time, voltage, instants, expected, 0.37, UI_S)

    assert eye.one_margin_v == pytest.approx(0.03, abs=1e-9)
    assert eye.zero_margin_v == pytest.approx(0.27, abs=1e-9)


def test_slicer_eye_narrows_with_a_doubled_ramp():
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 40e-12)
    instants, expected = centre_samples(bits)

    eye = slicer_eye(time, voltage, instants, expected, 0.13, UI_S)

    assert eye.width_ui == pytest.approx(fixed_threshold_width_ui(0.13, 40e-12), abs=2e-3)
    assert eye.width_ui == pytest.approx(30.5 / 62.5, abs=2e-3)


def test_slicer_eye_with_reference_outside_is_closed():
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12)
    instants, expected = centre_samples(bits)

    eye = slicer_eye(time, voltage, instants, expected, 0.45, UI_S)

    assert eye.width_ui == 0.0
    assert eye.one_margin_v == pytest.approx(-0.05, abs=1e-9)


def test_slicer_eye_rejects_bad_input():
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12)
    instants, expected = centre_samples(bits)
    with pytest.raises(InvalidInputError):
        slicer_eye(time, voltage, instants, expected[:-1], 0.2, UI_S)
    with pytest.raises(InvalidInputError):
        slicer_eye(time, voltage, instants, expected, float("nan"), UI_S)
    with pytest.raises(TooFewBitsError):
        slicer_eye(time, voltage, instants[:10], expected[:10], 0.2, UI_S)
    garbled = voltage.copy()
    garbled[5] = np.nan
    with pytest.raises(InvalidInputError):
        slicer_eye(time, garbled, instants, expected, 0.2, UI_S)


# WORSE SLICER

def eye_of(height_v, width_ui):
    return SlicerEye(height_v=height_v, width_ui=width_ui, lowest_one_v=0.3, highest_zero_v=0.1,
                     reference_v=0.2, one_margin_v=0.1, zero_margin_v=0.1, ones=20, zeros=20)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worse_slicer_in_both_orders(order):
    weak, strong = order
    eyes = {weak: eye_of(0.12, 0.7), strong: eye_of(0.20, 0.5)}

    lowest, narrowest = worse_slicer(eyes)

    assert lowest == weak
    assert narrowest == strong


def test_worse_slicer_needs_eyes():
    with pytest.raises(InvalidInputError):
        worse_slicer({})


# AGREEMENT

def test_agreement_in_both_directions():
    assert agreement_pct(0.200, 0.180) == pytest.approx(10.0)
    assert agreement_pct(0.200, 0.220) == pytest.approx(10.0)
    assert agreement_pct(0.100, 0.200) == pytest.approx(100.0)


@pytest.mark.parametrize("schematic", [0.0, -0.1, float("nan")])
def test_agreement_rejects_a_closed_schematic_eye(schematic):
    with pytest.raises(InvalidInputError):
        agreement_pct(schematic, 0.1)


# TX AND RX ERRORS

def test_split_errors_tells_tx_from_rx():
    sent = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    pad = np.array([0, 1, 0, 0, 1, 0, 0, 1])        # one bit wrong on the line
    received = np.array([0, 1, 0, 0, 1, 1, 0, 1])   # that bit, and one more in the receiver

    split = split_errors(sent, pad, received)

    assert (split.tx_errors, split.rx_errors, split.bits) == (1, 1, 8)


def test_split_errors_rejects_unequal_lengths():
    with pytest.raises(InvalidInputError):
        split_errors([0, 1, 1], [0, 1], [0, 1, 1])


@pytest.mark.parametrize("delay_s", [-12e-12, 12e-12])
def test_best_decoding_phase_follows_the_eye(delay_s):
    bits = prbs.prbs9(200).astype(np.int8)
    time, voltage = ramp_wave(bits, 20e-12, delay_s=delay_s)
    boundaries = np.arange(3, 190) * UI_S

    phase = best_decoding_phase(time, voltage, boundaries, bits[3:190], 0.25, UI_S, steps=50)

    # half the best margin is reached 5 ps from the centre of each 20 ps ramp, cut at 0 and 1 UI
    opens_s = max(0.0, delay_s + 5e-12)
    closes_s = min(UI_S, UI_S + delay_s - 5e-12)
    assert phase == pytest.approx(0.5 * (opens_s + closes_s), abs=1.5e-12)
    decoded = decode_levels(time, voltage, boundaries + phase, 0.25)
    assert np.array_equal(decoded, bits[3:190])


# WHOLE-WORD COMPARISON

def words(count, seed=(0, 0, 0, 0, 0, 0, 0, 0, 1)):
    return np.array(prbs.bits_to_words(prbs.prbs9(16 * count, seed=seed)), dtype=np.int64)


def test_compare_words_finds_a_whole_word_shift():
    sent = words(30)
    received = sent[3:23].copy()
    received[5] ^= 0x0010

    result = compare_words(sent, received, max_shift_words=6)

    assert result.shift_words == 3
    assert result.bits_compared == 320
    assert result.bit_errors == 1
    assert result.first_error_index == 5 * 16 + 4


def test_compare_words_never_aligns_a_bit_shift():
    sent = words(30)
    bits = prbs.words_to_bits(sent)
    received = np.array(prbs.bits_to_words(bits[3 * 16 + 5:3 * 16 + 5 + 20 * 16]), dtype=np.int64)

    result = compare_words(sent, received, max_shift_words=6)

    assert result.bit_errors > 60


def test_compare_words_rejects_constant_and_short_streams():
    sent = words(30)
    with pytest.raises(ConstantStream):
        compare_words(sent, np.zeros(10, dtype=np.int64), max_shift_words=4)
    with pytest.raises(TooFewBitsError):
        compare_words(sent[:12], sent[2:12], max_shift_words=4)
    with pytest.raises(InvalidInputError):
        compare_words(sent, np.array([0x1FFFF, 3]), max_shift_words=4)


def test_compare_words_rejects_a_tie():
    sent = np.array([0x1234, 0x5678] * 10, dtype=np.int64)
    with pytest.raises(AmbiguousAlignment):
        compare_words(sent, sent[:8], max_shift_words=4)
