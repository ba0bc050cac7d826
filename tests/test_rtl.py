import shutil
import subprocess
from pathlib import Path

import pytest

from stolvo import prbs

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("prbs9_gen.sv", "ser16to8.sv", "des8to16.sv")]
BENCHES = ROOT / "tests" / "rtl"

# Received words before this index hold the reset history of des8to16.
FILL_WORDS = 3


def simulate(folder, top, sources, *plusargs):
    """Compile with Icarus and run, returning the printed lines."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                         check=True, capture_output=True, text=True, timeout=60)
    return run.stdout.splitlines()


def tagged_words(lines, tag):
    return [int(line.split()[1], 16) for line in lines if line.startswith(tag + " ")]


@pytest.fixture(scope="module")
def generator_words(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prbs9_gen")
    lines = simulate(folder, "prbs9_gen_tb", [RTL[0], BENCHES / "prbs9_gen_tb.sv"], "+words=96")
    return tagged_words(lines, "word")


def loopback(folder, slip, words=60):
    lines = simulate(folder, "loopback_tb", [*RTL, BENCHES / "loopback_tb.sv"],
                     f"+slip={slip}", f"+words={words}")
    return tagged_words(lines, "sent"), tagged_words(lines, "received")


# PRBS9 GENERATOR

def test_generator_matches_serial_reference(generator_words):
    assert len(generator_words) == 96
    reference = prbs.bits_to_words(prbs.prbs9(16 * 96))
    assert prbs.first_word_mismatch(generator_words, reference) is None


def test_comparison_catches_wrong_seed(generator_words):
    wrong_seed = prbs.bits_to_words(prbs.prbs9(16 * 96, seed=(1, 0, 0, 0, 0, 0, 0, 0, 0)))
    assert prbs.first_word_mismatch(generator_words, wrong_seed) == 0


def test_comparison_catches_wrong_bit_order(generator_words):
    reference = prbs.bits_to_words(prbs.prbs9(16 * 96))
    reversed_words = [int(f"{w:016b}"[::-1], 2) for w in generator_words]
    assert prbs.first_word_mismatch(reversed_words, reference) == 0
    swapped_bytes = [((w & 0xFF) << 8) | (w >> 8) for w in generator_words]
    assert prbs.first_word_mismatch(swapped_bytes, reference) == 0


# LOOPBACK

def expected_received(sent_bits, slip, count):
    """Received word FILL_WORDS + k carries sent bits 16 k + slip onwards."""
    return prbs.bits_to_words(sent_bits[slip:slip + 16 * count])


def test_loopback_every_slip(tmp_path):
    for slip in range(16):
        sent, received = loopback(tmp_path, slip)
        assert len(received) >= 40
        assert sent[:2] == [0x4201, 0x390C]
        compared = received[FILL_WORDS:-1]
        sent_bits = prbs.words_to_bits(sent)
        expected = expected_received(sent_bits, slip, len(compared))
        assert prbs.first_word_mismatch(compared, expected) is None
        assert prbs.word_offset(compared, sent_bits) == slip


def test_loopback_comparison_catches_wrong_seed_and_order(tmp_path):
    slip = 6
    sent, received = loopback(tmp_path, slip)
    compared = received[FILL_WORDS:-1]
    sent_bits = prbs.words_to_bits(sent)
    wrong_seed_bits = prbs.prbs9(sent_bits.size, seed=(0, 1, 0, 0, 0, 0, 0, 0, 0))
    wrong_seed = expected_received(wrong_seed_bits, slip, len(compared))
    assert prbs.first_word_mismatch(compared, wrong_seed) == 0
    reversed_words = [int(f"{w:016b}"[::-1], 2) for w in compared]
    expected = expected_received(sent_bits, slip, len(compared))
    assert prbs.first_word_mismatch(reversed_words, expected) == 0
    with pytest.raises(prbs.AlignmentError):
        prbs.word_offset(reversed_words, sent_bits)


# RESET

def reset_report(folder, *plusargs):
    lines = simulate(folder, "reset_tb", [*RTL, BENCHES / "reset_tb.sv"], *plusargs)
    checked = [int(line.split()[-1]) for line in lines if line.startswith("checked cycles")]
    unknown = [int(line.split()[-1]) for line in lines if line.startswith("unknown outputs")]
    if len(checked) != 1 or len(unknown) != 1:
        raise RuntimeError("reset testbench printed no summary")
    return checked[0], unknown[0]


def test_no_unknown_output_after_reset(tmp_path):
    checked, unknown = reset_report(tmp_path)
    assert checked >= 30
    assert unknown == 0


def test_reset_check_catches_missing_reset(tmp_path):
    checked, unknown = reset_report(tmp_path, "+skip_reset")
    assert checked >= 30
    assert unknown > 0
