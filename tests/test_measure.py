import math
from pathlib import Path

import numpy as np
import pytest

from stolvo import measure
from stolvo.measure import (
    InvalidInputError,
    MeasurementError,
    NegativeEnergyError,
    NoCrossingError,
    OutsideWaveformError,
    TooFewBitsError,
    WaveformFileError,
    cpu_seconds_per_bit,
    crossing_times,
    energy_per_bit_j,
    read_wrdata,
    sample_at,
    words_to_bits,
)

CASES = Path(__file__).parent / "cases"
UI_S = 62.5e-12


def prbs9(count, seed=0x1FF):
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | bit) & 0x1FF
        bits.append(bit)
    return np.array(bits, dtype=np.int8)


# WRDATA FILES

def test_read_wrdata_returns_named_columns():
    data = read_wrdata(CASES / "wrdata_rc_step.txt", ["v(out)", "I(VDD)"])

    assert set(data) == {"time", "v(out)", "I(VDD)"}
    assert data["time"].size == 61
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(60e-12, abs=1e-18)
    assert data["v(out)"][6] == pytest.approx(0.7 * (1 - math.exp(-0.1)), rel=1e-6, abs=0)
    assert np.all(data["I(VDD)"] == -5e-4)


@pytest.mark.parametrize("case", [
    "wrdata_truncated_row.txt",
    "wrdata_non_numeric.txt",
    "wrdata_nan.txt",
    "wrdata_time_backwards.txt",
    "wrdata_no_names.txt",
    "wrdata_time_per_column.txt",
    "wrdata_header_only.txt",
])
def test_read_wrdata_rejects_garbled_file(case):
    with pytest.raises(WaveformFileError):
        read_wrdata(CASES / case, ["v(out)"])


def test_read_wrdata_rejects_missing_column():
    with pytest.raises(WaveformFileError, match="v\\(rx_pad\\)"):
        read_wrdata(CASES / "wrdata_rc_step.txt", ["v(out)", "v(rx_pad)"])


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(WaveformFileError):
        read_wrdata(tmp_path / "lane.txt", ["v(out)"])


# CROSSINGS AND SAMPLES

def test_crossing_of_rc_step():
    data = read_wrdata(CASES / "wrdata_rc_step.txt", ["v(out)"])

    crossings = crossing_times(data["time"], data["v(out)"], 0.35, "rise")

    assert crossings.size == 1
    assert crossings[0] == pytest.approx(5e-12 + 10e-12 * math.log(2), abs=0.05e-12)
    with pytest.raises(NoCrossingError):
        crossing_times(data["time"], data["v(out)"], 0.35, "fall")


def test_crossing_edges_are_not_swapped():
    time = np.array([0, 9, 11, 29, 31, 40]) * 1e-12
    voltage = np.array([0, 0, 1, 1, 0, 0]) * 0.7

    rises = crossing_times(time, voltage, 0.35, "rise")
    falls = crossing_times(time, voltage, 0.35, "fall")

    assert rises == pytest.approx([10e-12], abs=1e-18)
    assert falls == pytest.approx([30e-12], abs=1e-18)


def test_crossings_of_sine():
    time = np.linspace(0, 0.99e-9, 3961)
    voltage = 0.2 + 0.1 * np.sin(2 * np.pi * 4e9 * time)

    rises = crossing_times(time, voltage, 0.2, "rise")
    falls = crossing_times(time, voltage, 0.2, "fall")

    assert rises == pytest.approx(np.arange(1, 4) * 250e-12, abs=0.01e-12)
    assert falls == pytest.approx(125e-12 + np.arange(4) * 250e-12, abs=0.01e-12)


def test_crossing_rejects_bad_edge_and_lengths():
    time = np.array([0.0, 1e-12, 2e-12])
    with pytest.raises(InvalidInputError):
        crossing_times(time, [0.0, 1.0, 0.0], 0.5, "rising")
    with pytest.raises(InvalidInputError):
        crossing_times(time, [0.0, 1.0], 0.5, "rise")


def test_sample_at_interpolates_triangle():
    time = np.array([0, 10, 20]) * 1e-12
    voltage = np.array([0.1, 0.5, 0.2])

    samples = sample_at(time, voltage, np.array([2.5, 10, 15]) * 1e-12)

    assert samples == pytest.approx([0.2, 0.5, 0.35], abs=1e-12)


@pytest.mark.parametrize("instant_s", [-1e-15, 20.001e-12])
def test_sample_at_rejects_instant_outside(instant_s):
    time = np.array([0, 10, 20]) * 1e-12
    with pytest.raises(OutsideWaveformError):
        sample_at(time, [0.1, 0.5, 0.2], [5e-12, instant_s])


# ALIGNMENT OF DECISIONS


# EYE


# ENERGY

def constant_supplies(tx_a=1e-3, rx_a=0.5e-3, clk_a=2e-3):
    time = np.linspace(0, 20e-9, 11)
    currents = {name: np.full(time.size, value) for name, value in
                (("tx", tx_a), ("rx", rx_a), ("clk", clk_a))}
    voltages = {"tx": 0.7, "rx": 0.7, "clk": 0.7}
    weights = {"tx": 1.0, "rx": 1.0, "clk": 1 / 16}
    return time, currents, voltages, weights


def test_energy_of_constant_currents():
    time, currents, voltages, weights = constant_supplies()

    energy = energy_per_bit_j(time, currents, voltages, weights, 2e-9, 12e-9, 16e9)

    expected = 0.7 * (1e-3 + 0.5e-3 + 2e-3 / 16) * 10e-9 / 160
    assert energy == pytest.approx(expected, rel=1e-9, abs=0)


def test_energy_sees_halved_current():
    time, currents, voltages, weights = constant_supplies(tx_a=0.5e-3)

    energy = energy_per_bit_j(time, currents, voltages, weights, 2e-9, 12e-9, 16e9)

    expected = 0.7 * (0.5e-3 + 0.5e-3 + 2e-3 / 16) * 10e-9 / 160
    assert energy == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("domains", [("tx", "rx", "clk"), ("clk",)])
def test_energy_rejects_source_sign(domains):
    time, currents, voltages, weights = constant_supplies()
    for domain in domains:
        currents[domain] = -currents[domain]
    with pytest.raises(NegativeEnergyError):
        energy_per_bit_j(time, currents, voltages, weights, 2e-9, 12e-9, 16e9)


def test_energy_interpolates_window_edges():
    time = np.array([0, 3, 7, 11, 14, 20]) * 1e-9
    current = 2e-3 * time / 20e-9
    voltage = np.full(time.size, 0.7)

    energy = energy_per_bit_j(time, {"tx": current}, {"tx": voltage}, {"tx": 1.0}, 5e-9, 15e-9, 16e9)

    assert energy == pytest.approx(0.7 * 1e-3 * 10e-9 / 160, rel=1e-9, abs=0)


@pytest.mark.parametrize("window_s", [(-1e-9, 10e-9), (10e-9, 21e-9)])
def test_energy_rejects_window_outside(window_s):
    time, currents, voltages, weights = constant_supplies()
    with pytest.raises(OutsideWaveformError):
        energy_per_bit_j(time, currents, voltages, weights, *window_s, 16e9)


def test_energy_rejects_mismatched_domains():
    time, currents, voltages, weights = constant_supplies()
    del weights["clk"]
    with pytest.raises(InvalidInputError):
        energy_per_bit_j(time, currents, voltages, weights, 2e-9, 12e-9, 16e9)


def test_energy_from_file_needs_sign_and_bits():
    data = read_wrdata(CASES / "wrdata_rc_step.txt", ["i(vdd)"])
    with pytest.raises(NegativeEnergyError):
        energy_per_bit_j(data["time"], {"tx": data["i(vdd)"]}, {"tx": 0.7}, {"tx": 1.0}, 0, 60e-12, 16e9)
    with pytest.raises(TooFewBitsError):
        energy_per_bit_j(data["time"], {"tx": -data["i(vdd)"]}, {"tx": 0.7}, {"tx": 1.0}, 0, 60e-12, 16e9)


# BIT COMPARISON

def test_words_to_bits_puts_bit_zero_first():
    bits = words_to_bits([0x0001, 0x8000])

    assert bits.size == 32
    assert bits[0] == 1 and bits[31] == 1
    assert not np.any(bits[1:31])
    assert words_to_bits([0xA4], width=8).tolist() == [0, 0, 1, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("words", [[0x10000], [-1], [1.0], []])
def test_words_to_bits_rejects_bad_words(words):
    with pytest.raises(InvalidInputError):
        words_to_bits(words)


# SIMULATION COST

def test_cpu_seconds_per_bit():
    assert cpu_seconds_per_bit(480.0, 480) == pytest.approx(1.0)
    assert cpu_seconds_per_bit(240.0, 480) == pytest.approx(0.5)


@pytest.mark.parametrize("cpu_s, bits", [(480.0, 0), (-1.0, 480), (480.0, 480.0), (float("nan"), 480)])
def test_cpu_seconds_per_bit_rejects_bad_input(cpu_s, bits):
    with pytest.raises(MeasurementError):
        cpu_seconds_per_bit(cpu_s, bits)


# BYTES AT CLOCK EDGES

def byte_waves(values, vdd=0.7, period=500e-12, change=60e-12, edge=10e-12, step=1e-12):
    """rx_d bits that change a fixed delay after each rising edge of a 2 GHz clock."""
    time = np.arange(0.0, period * (len(values) + 1), step)
    ramp = np.clip((time % period) / edge, 0, 1)
    clock = np.where((time % period) < period / 2, vdd * ramp, 0.0)
    bits = []
    for bit in range(8):
        levels = np.zeros_like(time)
        for index, value in enumerate(values):
            start = index * period + change
            levels[time >= start] = vdd * ((value >> bit) & 1)
        bits.append(levels)
    return time, bits, clock


def test_sample_bytes_after_fall_reads_the_byte_of_the_same_period():
    values = [0x01, 0x80, 0x5A, 0xC3]
    time, bits, clock = byte_waves(values)
    edges, read = measure.sample_bytes_after_fall(time, bits, clock, 0.7, after_s=50e-12)
    assert edges[0] == pytest.approx(250e-12, abs=1.5e-12)
    # a read behind the rising edge would still see the byte before
    assert list(read[:4]) == values


def test_sample_bytes_after_fall_catches_a_late_change():
    values = [0x01, 0x80, 0x5A, 0xC3]
    time, bits, clock = byte_waves(values, change=320e-12)
    _, read = measure.sample_bytes_after_fall(time, bits, clock, 0.7, after_s=50e-12)
    assert read[1] == values[0]


def test_sample_bytes_after_fall_needs_eight_bits_and_a_clock():
    time, bits, clock = byte_waves([0x0F, 0xF0])
    with pytest.raises(measure.InvalidInputError):
        measure.sample_bytes_after_fall(time, bits[:7], clock, 0.7, after_s=50e-12)
    with pytest.raises(measure.NoCrossingError):
        measure.sample_bytes_after_fall(time, bits, np.zeros_like(time), 0.7, after_s=50e-12)


# TRANSIENT STATISTICS

STATISTICS_LOG = """No. of Data Rows : 5035
Transient iterations = 10068

Accepted timepoints = 5035

Rejected timepoints = 12
Note: Simulation executed from .control section
"""


def test_transient_statistics_read_points_and_iterations():
    statistics = measure.transient_statistics(STATISTICS_LOG)
    assert statistics.accepted == 5035
    assert statistics.rejected == 12
    assert statistics.newton_iterations == 10068


@pytest.mark.parametrize("log_text", [
    STATISTICS_LOG.replace("Accepted timepoints = 5035", ""),
    STATISTICS_LOG.replace("Transient iterations = 10068", "Transient iterations = 1.0e4"),
    STATISTICS_LOG.replace("Rejected timepoints = 12", "Rejected timepoints ="),
    STATISTICS_LOG + "Accepted timepoints = 5035\n",
    STATISTICS_LOG.replace("Accepted timepoints = 5035", "Accepted timepoints = 0"),
    "",
])
def test_transient_statistics_refuse_a_missing_garbled_or_repeated_line(log_text):
    with pytest.raises(measure.LogError):
        measure.transient_statistics(log_text)
