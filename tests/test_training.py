import json
import sys

import numpy as np
import pytest

from stolvo import logic_bench, pipeline, prbs, training

sys.path.insert(0, str(training.COCOTB_FOLDER))
import closed_loop  # noqa: E402
import synthetic_corner  # noqa: E402


# BYTES AND BITS

def test_tx_byte_bit_zero_is_first_serial_bit():
    assert list(training.tx_bits(0x01)) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert list(training.tx_bits(0x80)) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert list(training.tx_bits(0x06)) == [0, 1, 1, 0, 0, 0, 0, 0]


def test_rx_bytes_take_decision_j_as_bit_j():
    decisions = [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]
    assert training.rx_bytes(decisions) == [0x01, 0x80]
    assert training.rx_bytes(decisions[8:] + decisions[:8]) == [0x80, 0x01]


def test_bytes_round_trip():
    values = list(range(256))
    bits = np.concatenate([training.tx_bits(value) for value in values])
    assert training.rx_bytes(bits) == values


@pytest.mark.parametrize("decisions", [[0, 1, 2, 0, 0, 0, 0, 0], [1, 0, 1], []])
def test_garbled_decisions_fail(decisions):
    with pytest.raises(training.CodeError):
        training.rx_bytes(decisions)


def test_thermometer_codes():
    assert training.thermometer_code(0) == 0
    assert training.thermometer_code(0b111) == 3
    assert training.thermometer_code((1 << 80) - 1) == 80
    for value in (0b101, 0b110, 1 << 80):
        with pytest.raises(training.CodeError):
            training.thermometer_code(value)


# BYTE PHASE

def framing_data(ckp_delays_s, ckn_delays_s):
    return {"ck8_rise0_s": 0.0, "first_bit_boundary_s": 0.0, "tx_ck2_rise_s": [0.0],
            "trim": {"codes": list(range(len(ckp_delays_s))), "ckp_delay_s": ckp_delays_s,
                     "ckn_delay_s": ckn_delays_s}}


def test_byte_phase_from_the_divider_rule():
    # Slicer A edges at 62.5 k + 10 ps: the first one at or after 1 ns is sample 16,
    # so the divider counts from sample 18 and byte 0 starts 8 samples before it.
    data = framing_data([10e-12, 140e-12], [20e-12, 150e-12])
    framing = training.rx_framing(data, 0, 1.0e-9)
    assert framing.first_sample == 18
    assert training.byte_phase(framing) == 18 + pipeline.RX_FIRST_BYTE_SAMPLE
    assert framing.release_s == pytest.approx(0.5 * (16 * 62.5e-12 + 10e-12 + 17 * 62.5e-12 + 20e-12))
    rise_sample = 18 + pipeline.RX_CK2_RISE_SAMPLE
    delay_s = 10e-12 if rise_sample % 2 == 0 else 20e-12
    assert training.rx_ck2_rise_s(data, 0, framing) == pytest.approx(rise_sample * 62.5e-12 + delay_s)


def test_byte_phase_moves_with_the_trimmed_clock():
    # 130 ps more delay puts sample 14 past 1 ns, two samples earlier.
    data = framing_data([10e-12, 140e-12], [20e-12, 150e-12])
    early = training.byte_phase(training.rx_framing(data, 1, 1.0e-9))
    late = training.byte_phase(training.rx_framing(data, 0, 1.0e-9))
    assert late - early == 2
    swapped = framing_data([140e-12, 10e-12], [150e-12, 20e-12])
    assert training.byte_phase(training.rx_framing(swapped, 0, 1.0e-9)) == early


# LOCK MARGIN

class TrimStub:
    def __init__(self, step_a_s, step_b_s):
        self.steps_s = {"a": step_a_s, "b": step_b_s}

    def sample_delay_s(self, slicer, code):
        return 300e-12 + code * self.steps_s[slicer]


def test_lock_margin_in_codes_rounds_up():
    # 0.15 UI is 9.375 ps.
    assert training.lock_margin_codes(TrimStub(1e-12, 1e-12)) == 10
    assert training.lock_margin_codes(TrimStub(2.2e-12, 2.2e-12)) == 5
    assert training.lock_margin_codes(TrimStub(0.9375e-12, 0.9375e-12)) == 10


def test_lock_margin_takes_the_finer_slicer_clock():
    assert training.lock_margin_codes(TrimStub(2.2e-12, 1.1e-12)) == 9
    assert training.lock_margin_codes(TrimStub(1.1e-12, 2.2e-12)) == 9


def test_lock_margin_fails_on_a_flat_trim():
    with pytest.raises(training.TrainingError):
        training.lock_margin_codes(TrimStub(0.0, 1e-12))


# CODE WRITES

def test_single_steps_pass():
    writes = training.CodeWrites()
    for time_ns, code in enumerate((40, 41, 40, 39, 39)):
        writes.record("trim", time_ns, code)
    writes.record("ref_a", 5, 12)
    writes.record("ref_a", 6, 13)
    assert writes.jumps == []


@pytest.mark.parametrize("codes", [(40, 42), (42, 40), (16, 0), (0, 31)])
def test_jumps_fail_in_both_directions(codes):
    writes = training.CodeWrites()
    writes.record("trim", 1.0, codes[0])
    writes.record("trim", 2.0, codes[1])
    assert writes.jumps == [training.CodeJump("trim", 2.0, codes[0], codes[1])]


def test_codes_are_checked_apart():
    writes = training.CodeWrites()
    writes.record("ref_a", 1.0, 20)
    writes.record("ref_b", 2.0, 40)
    writes.record("ref_a", 3.0, 40)
    assert [jump.name for jump in writes.jumps] == ["ref_a"]


# DECISIONS AHEAD OF THE BYTES

class DelayReceiver:
    """Sample k decides serial bit k - 3."""

    lag = -3

    def __init__(self):
        self.calls = 0

    def bits_needed(self, last_sample):
        return last_sample + self.lag + 1

    def decide(self, bits, first_sample, count):
        self.calls += 1
        return bits[first_sample + self.lag:first_sample + self.lag + count].astype(np.uint8)


def present(decisions, sent, bytes_wanted, first=8):
    values = []
    for m in range(bytes_wanted):
        needed = first + 8 * m + 8 + DelayReceiver.lag
        values.append(decisions.byte(first + 8 * m, sent[:needed + 2]))
    return values


def expected(sent, bytes_wanted, first=8):
    return training.rx_bytes(sent[first + DelayReceiver.lag:first + DelayReceiver.lag + 8 * bytes_wanted])


def test_decisions_ahead_equal_decisions_on_the_bits_sent():
    sent = prbs.prbs9(2048)
    receiver = DelayReceiver()
    decisions = closed_loop.Decisions(receiver)
    assert present(decisions, sent, 150, first=600) == expected(sent, 150, first=600)
    assert receiver.calls < 20


def test_decisions_ahead_follow_a_change_of_stream():
    fixed = pipeline.serial_bits([0x94, 0xDA])
    sent = np.concatenate((prbs.prbs9(1024), np.tile(fixed, 40), prbs.prbs9(600, seed=(1,) * 9)))
    decisions = closed_loop.Decisions(DelayReceiver())
    assert present(decisions, sent, 200, first=600) == expected(sent, 200, first=600)


def test_prediction_continues_prbs9_and_the_fixed_word():
    sent = prbs.prbs9(1200)
    assert np.array_equal(closed_loop.predicted_bits(sent[:700], 1200), sent)
    fixed = np.tile(pipeline.serial_bits([0x94, 0xDA]), 10)
    assert np.array_equal(closed_loop.predicted_bits(fixed[:40], 160), fixed)


# STEPS AND WORDS

@pytest.mark.parametrize("first_ps, second_ps", [(300_000, 1_200_000), (1_200_000, 300_000)])
def test_step_times_from_the_step_marks(first_ps, second_ps):
    marks = [(0, 0), (50_000, 1), (50_000 + first_ps, 2), (50_000 + first_ps + second_ps, 8)]
    times = closed_loop.step_times_us(marks, 50_000 + first_ps + second_ps)
    assert times == {"density": first_ps / 1e6, "deskew": second_ps / 1e6}


def test_word_phase_of_the_fixed_word():
    fixed = pipeline.serial_bits([0x94, 0xDA])
    sent = np.concatenate((prbs.prbs9(37), np.tile(fixed, 4), prbs.prbs9(50)))
    assert closed_loop.word_phase(sent, 0xDA94) == 37 % 16
    assert closed_loop.word_phase(prbs.prbs9(400), 0xDA94) is None


def test_word_alignment_finds_the_latency_and_wrong_words():
    sent = np.tile(prbs.prbs9(511), 4)
    words = prbs.bits_to_words(sent[1000:1000 + 16 * 30])
    assert closed_loop.word_alignment(sent, words, 1200) == (1000, 0)
    words[4] ^= 0x0100
    words[9] ^= 0x0001
    assert closed_loop.word_alignment(sent, words, 1200) == (1000, 2)


# CORNER DATA AND THE RESET TEST

def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.load_corner("ss", tmp_path)


@pytest.mark.parametrize("text", ["{not json", json.dumps({"format": 1, "corner": "ff"}),
                                  json.dumps({"format": 2, "corner": "ss"}),
                                  json.dumps({"format": 1, "corner": "ss"})])
def test_garbled_corner_file_fails(tmp_path, text):
    (tmp_path / "corner_ss.json").write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_corner("ss", tmp_path)


def test_bench_exits_non_zero_without_corner_data(tmp_path, capsys):
    assert logic_bench.main(["--cases", str(tmp_path), "--work", str(tmp_path / "work")]) != 0
    assert "missing" in capsys.readouterr().out


def test_reset_summary_is_parsed():
    text = "unknown rx_word[3] at 1250\nchecked cycles 40\nunknown outputs 1\n"
    assert logic_bench.parse_reset_summary(text) == (40, 1)


@pytest.mark.parametrize("text", ["checked cycles 40\n", "unknown outputs 0\n",
                                  "checked cycles 40\nunknown outputs 0\nstray line\n",
                                  "checked cycles 0\nunknown outputs 0\n",
                                  "checked cycles 40\nunknown outputs 0\nunknown outputs 0\n"])
def test_garbled_reset_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_summary(text)


# A WHOLE RUN

def test_dead_line_ends_with_the_failure_flag(tmp_path):
    data = synthetic_corner.corner_data("ss")
    result = training.train(data, tmp_path, training.Case(name="dead_line", line_gain=0.0))
    assert result.failed and not result.locked_ever
    assert result.code_jumps == [] and result.faults == []


# BENCH OUTPUT

def test_report_counts_listed_misses_and_failures():
    verdicts = [logic_bench.Verdict("dead_line", True, "failure flag", ()),
                logic_bench.Verdict("closed_channel", False, "reported lock", ()),
                logic_bench.Verdict("corner_ff", False, "no lock", ())]
    lines = logic_bench.report(verdicts, 3, 400, 12.0)
    assert "failures = 1" in lines and "listed_misses = 1" in lines
    assert "unknown_outputs = 3" in lines
    assert any(line.startswith("note: listed miss closed_channel") for line in lines)
    assert any(line.startswith("note: FAIL corner_ff") for line in lines)
    assert all(line.startswith("note: ") or " = " in line for line in lines)
