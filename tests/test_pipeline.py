import pytest

from stolvo import pipeline
from stolvo.pipeline import PipelineError

UI_S = 62.5e-12


def corner_data(ckp_delay_s=200e-12, ckn_delay_s=205e-12):
    codes = list(range(81))
    return {
        "first_bit_boundary_s": 2.0e-9,
        "tx_ck2_rise_s": [1.32e-9, 1.82e-9],
        "ck8_rise0_s": 0.52e-9,
        "trim": {"codes": codes,
                 "ckp_delay_s": [ckp_delay_s + code * 1e-12 for code in codes],
                 "ckn_delay_s": [ckn_delay_s + code * 1e-12 for code in codes]},
    }


def test_serial_bits_put_bit_zero_of_the_first_byte_first():
    bits = pipeline.serial_bits([0x01, 0x80])
    assert bits.tolist() == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]


def test_serial_bits_reject_a_word():
    with pytest.raises(PipelineError):
        pipeline.serial_bits([0x100])


def test_sample_times_alternate_slicers():
    data = corner_data()
    even = pipeline.sample_time_s(data, 10, 4)
    odd = pipeline.sample_time_s(data, 10, 5)
    assert even == pytest.approx(0.52e-9 + 4 * UI_S + 210e-12)
    assert odd - even == pytest.approx(UI_S + 5e-12)
    assert pipeline.slicer_of_sample(4) == "a" and pipeline.slicer_of_sample(5) == "b"


def test_sample_time_needs_the_trim_map():
    data = corner_data()
    del data["trim"]
    with pytest.raises(PipelineError):
        pipeline.sample_time_s(data, 10, 0)
    with pytest.raises(PipelineError):
        pipeline.sample_time_s(corner_data(), 81, 0)


@pytest.mark.parametrize("not_before_s", [0.7e-9, 1.5e-9, 1.53e-9])
def test_release_lies_between_a_ckp_and_the_next_ckn(not_before_s):
    data = corner_data()
    framing = pipeline.release_between_edges(data, 40, not_before_s)
    rise_s = pipeline.sample_time_s(data, 40, framing.first_sample - 2)
    next_s = pipeline.sample_time_s(data, 40, framing.first_sample - 1)
    assert framing.first_sample % 2 == 0
    assert rise_s >= not_before_s
    assert framing.release_s == pytest.approx(0.5 * (rise_s + next_s))


def test_byte_framing_counts_from_the_first_sample():
    framing = pipeline.RxFraming(release_s=1e-9, first_sample=20)
    assert framing.byte_samples(0).tolist() == list(range(12, 20))
    assert framing.byte_samples(2).tolist() == list(range(28, 36))
    assert framing.ck2_fall_sample(1) - framing.ck2_rise_sample(1) == 4


@pytest.mark.parametrize("phase", [0, 6, 14])
def test_release_keeps_the_word_phase_of_the_model(phase):
    data = corner_data()
    framing = pipeline.release_between_edges(data, 40, 1.5e-9, first_sample_phase=phase)
    plain = pipeline.release_between_edges(data, 40, 1.5e-9)
    assert framing.first_sample % 16 == phase
    assert plain.first_sample <= framing.first_sample < plain.first_sample + 16


def test_release_refuses_an_odd_word_phase():
    with pytest.raises(PipelineError):
        pipeline.release_between_edges(corner_data(), 40, 1.5e-9, first_sample_phase=3)


def test_word_bits_send_the_low_byte_first_and_bit_zero_first():
    bits = pipeline.word_bits([0x0001, 0x0100, 0x8000])
    assert bits.tolist()[:16] == [1] + [0] * 15
    assert bits.tolist()[16:32] == [0] * 8 + [1] + [0] * 7
    assert bits.tolist()[32:] == [0] * 15 + [1]
    # the same bits as ser16to8's bytes, low byte first
    assert pipeline.word_bits([0x8001]).tolist() == pipeline.serial_bits([0x01, 0x80]).tolist()


def test_word_bits_reject_a_value_wider_than_a_word():
    with pytest.raises(PipelineError):
        pipeline.word_bits([0x10000])


@pytest.mark.parametrize("slip, first", [(0, 28), (6, 34), (15, 43)])
def test_word_samples_take_the_slip_from_the_oldest_byte(slip, first):
    framing = pipeline.RxFraming(release_s=1e-9, first_sample=20)
    # rise 7 loads bytes 2 to 5; byte 2 holds samples 28 to 35
    samples = pipeline.word_samples(framing, 7, slip)
    assert samples.tolist() == list(range(first, first + 16))
    assert pipeline.word_samples(framing, 9, slip)[0] == first + 16


def test_word_samples_refuse_a_slip_of_a_whole_word():
    with pytest.raises(PipelineError):
        pipeline.word_samples(pipeline.RxFraming(release_s=1e-9, first_sample=20), 7, 16)


@pytest.mark.parametrize("release_rise, slip, rise", [(2, 6, 7), (2, 10, 7), (3, 6, 8), (4, 15, 9)])
def test_first_full_word_rise_waits_for_bytes_out_of_reset(release_rise, slip, rise):
    assert pipeline.first_full_word_rise(release_rise, slip) == rise
    framing = pipeline.RxFraming(release_s=1e-9, first_sample=20)
    oldest = pipeline.word_samples(framing, rise, slip)[0]
    assert oldest >= framing.byte_samples(release_rise)[0]
    assert (rise - release_rise) % 2 == 1


def test_first_full_word_rise_needs_a_rise_in_reset():
    with pytest.raises(PipelineError):
        pipeline.first_full_word_rise(0, 6)
