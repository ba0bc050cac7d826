"""Clock-edge bookkeeping shared by the lane deck and the model that the logic trains on."""

from dataclasses import dataclass

import numpy as np

UI_S = 62.5e-12
BYTE_BITS = 8
CK2_PERIOD_S = BYTE_BITS * UI_S
WORD_SAMPLES = 16


class PipelineError(ValueError):
    """The corner data lacks a timing figure, or a request falls outside the stream."""


# TX SIDE
# Byte i is launched on the i-th rising edge of tx_ck2 after the TX divider release and carries
# serial bits 8 i to 8 i + 7, tx_d bit 0 first. tx_ck1 rises on the even edges. ser16to8 sends the
# low byte of a word first, so word bit j goes out j bits after word bit 0. With the TX logic
# reset over tx_ck2 edge 0 only, the first PRBS9 word loads on the tx_ck1 edge of edge 2 and
# leaves as bytes 3 and 4.

FIRST_PRBS_BYTE = 3

def serial_bits(tx_bytes):
    values = np.asarray(tx_bytes, dtype=np.int64)
    if values.ndim != 1 or np.any((values < 0) | (values > 255)):
        raise PipelineError("tx_bytes must be a list of bytes")
    return ((values[:, None] >> np.arange(BYTE_BITS)) & 1).astype(np.uint8).ravel()


def word_bits(words):
    """Serial bits of 16-bit words as ser16to8 sends them, word bit 0 first."""
    values = np.asarray(words, dtype=np.int64)
    if values.ndim != 1 or np.any((values < 0) | (values > 0xFFFF)):
        raise PipelineError("words must be a list of 16-bit values")
    return serial_bits(np.stack([values & 0xFF, values >> BYTE_BITS], axis=1).ravel())


def tx_ck2_rise_s(corner_data, index):
    """Time of the index-th rising edge of tx_ck2 after the TX divider release, lane time base."""
    edges = _timing(corner_data, "tx_ck2_rise_s")
    return float(edges[0]) + index * CK2_PERIOD_S


def bit_boundary_s(corner_data, bit_index):
    return _timing(corner_data, "first_bit_boundary_s") + bit_index * UI_S


# RX SIDE
# Sample k is taken by slicer A (ckp rising) when k is even and by slicer B (ckn rising) when k is
# odd. Sample 0 comes from the ck8 port edge at ck8_rise0_s.

def slicer_of_sample(sample):
    return "a" if sample % 2 == 0 else "b"


def sample_time_s(corner_data, trim_code, sample):
    """Instant of sample k at the slicer, lane time base."""
    trim = corner_data.get("trim")
    if not trim or "ckp_delay_s" not in trim or "ckn_delay_s" not in trim:
        raise PipelineError("corner data has no trim map")
    codes = list(trim["codes"])
    if trim_code not in codes:
        raise PipelineError(f"trim code {trim_code} is not in the trim map")
    column = "ckp_delay_s" if sample % 2 == 0 else "ckn_delay_s"
    delay_s = float(trim[column][codes.index(trim_code)])
    return _timing(corner_data, "ck8_rise0_s") + sample * UI_S + delay_s


# RX DIVIDER
# The divider reset is released midway between a ckp rising edge and the ckn rising edge after it,
# while ckp is high. clkdiv_rx retimes the release, so its internal reset falls on the next ckp
# rising edge, which takes sample first_sample. Byte n, read on the n-th falling edge of rx_ck2
# after the release, holds samples first_sample + RX_FIRST_BYTE_SAMPLE + 8 n + j in rx_d bit j.
# rx_ck2 rises about RX_CK2_RISE_SAMPLE samples after first_sample and every 8 samples after
# that, falls 4 samples after each rise, and rx_ck1 rises with the even rises of rx_ck2. The
# figures were counted on the slicer outputs, the divider and rx_d of the transistor lane at tt,
# and every lane run checks the framing again.

RX_FIRST_BYTE_SAMPLE = -8
RX_CK2_RISE_SAMPLE = 3


@dataclass(frozen=True)
class RxFraming:
    release_s: float
    first_sample: int

    def byte_samples(self, byte_index):
        start = self.first_sample + RX_FIRST_BYTE_SAMPLE + BYTE_BITS * byte_index
        return np.arange(start, start + BYTE_BITS)

    def ck2_rise_sample(self, byte_index):
        return self.first_sample + RX_CK2_RISE_SAMPLE + BYTE_BITS * byte_index

    def ck2_fall_sample(self, byte_index):
        return self.ck2_rise_sample(byte_index) + BYTE_BITS // 2


# RX WORDS
# des8to16 takes byte n on the n-th falling edge of rx_ck2 after the divider release and shifts it
# into its 32-bit history on the next rising edge. With its reset released just before rise r, it
# loads a word on rises r + 1, r + 3 and so on, and the word loaded on rise n holds bits slip to
# slip + 15 of bytes n - 5 to n - 2, oldest byte first. It is logged one rise later.

OLDEST_WORD_BYTE = -5


def word_samples(framing, rise_index, slip):
    """The 16 samples of the word that des8to16 loads on rise rise_index, first in time first."""
    if not 0 <= slip < WORD_SAMPLES:
        raise PipelineError(f"slip {slip} lies outside 0 to 15")
    positions = slip + np.arange(WORD_SAMPLES)
    byte_index = rise_index + OLDEST_WORD_BYTE + positions // BYTE_BITS
    return (framing.first_sample + RX_FIRST_BYTE_SAMPLE + BYTE_BITS * byte_index
            + positions % BYTE_BITS)


def first_full_word_rise(release_rise, slip):
    """First rise on which des8to16, released just before rise release_rise, loads a word whose
    bytes were all captured out of reset."""
    if release_rise < 1:
        raise PipelineError("the RX logic must see a rise of rx_ck2 in reset")
    rise = release_rise - OLDEST_WORD_BYTE - (slip % WORD_SAMPLES) // BYTE_BITS
    if (rise - release_rise) % 2 == 0:
        rise += 1
    return rise


def release_between_edges(corner_data, trim_code, not_before_s, first_sample_phase=None):
    """Release instant of the RX divider reset at or after not_before_s, and its first sample.

    The divider counts 16 samples a word, so a lane that must keep the word framing of a
    trained model passes first_sample_phase, the model's first sample modulo 16, and the
    release moves on to the next edge that gives the same phase.
    """
    sample = 0
    while sample_time_s(corner_data, trim_code, sample) < not_before_s:
        sample += 2
    if first_sample_phase is not None:
        if first_sample_phase % 2:
            raise PipelineError("the first sample after a release is a ckp sample, so it is even")
        while (sample + 2 - first_sample_phase) % WORD_SAMPLES:
            sample += 2
    rise_s = sample_time_s(corner_data, trim_code, sample)
    next_s = sample_time_s(corner_data, trim_code, sample + 1)
    return RxFraming(release_s=0.5 * (rise_s + next_s), first_sample=sample + 2)


def _timing(corner_data, key):
    if key not in corner_data:
        raise PipelineError(f"corner data has no {key}")
    return corner_data[key]
