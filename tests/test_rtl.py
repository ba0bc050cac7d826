import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from stolvo import pipeline, prbs

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("prbs9_gen.sv", "ser16to8.sv", "des8to16.sv")]
ALL_RTL = sorted((ROOT / "rtl").glob("*.sv"))
TX_RTL = [ROOT / "rtl" / f"{name}.sv" for name in ("prbs9_gen", "ser16to8", "synchroniser", "tx_logic")]
BENCHES = ROOT / "tests" / "rtl"

# Received words before this index hold the reset history of des8to16.
FILL_WORDS = 3

FIXED_WORD = 0xDA94


def compile_bench(folder, top, sources):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                    *map(str, sources)], check=True, capture_output=True, text=True)
    return image


def run_bench(image, folder, *plusargs, timeout_s=60):
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                         check=True, capture_output=True, text=True, timeout=timeout_s)
    return run.stdout.splitlines()


def simulate(folder, top, sources, *plusargs):
    """Compile with Icarus and run, returning the printed lines."""
    return run_bench(compile_bench(folder, top, sources), folder, *plusargs)


def tagged_words(lines, tag):
    return [int(line.split()[1], 16) for line in lines if line.startswith(tag + " ")]


def one_value(lines, prefix):
    """Last field of the single line that starts with prefix."""
    found = [line for line in lines if line.startswith(prefix)]
    if len(found) != 1:
        raise RuntimeError(f"expected one line starting {prefix!r}, found {len(found)}")
    return int(found[0].split()[-1])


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


# RESET STATE

LANE_LOGIC = [*RTL, ROOT / "benches" / "logic" / "lane_logic.sv"]


def seeded_bytes(folder, seed=None, count=96):
    """Reset state and tx_d bytes of lane_logic built with SEED, or with its default."""
    parameters = [] if seed is None else [f"-Pprbs9_seed_tb.SEED={seed}"]
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / "prbs9_seed_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "prbs9_seed_tb", *parameters, "-o", str(image),
                    *map(str, LANE_LOGIC), str(BENCHES / "prbs9_seed_tb.sv")],
                   check=True, capture_output=True, text=True)
    lines = run_bench(image, folder, f"+bytes={count}")
    states = [int(line.split()[1], 16) for line in lines if line.startswith("state ")]
    if len(states) != 1:
        raise RuntimeError(f"expected one state line, found {len(states)}")
    return states[0], tagged_words(lines, "byte")


def test_generator_starts_from_its_seed_parameter(tmp_path):
    seed = prbs.reset_state_for_span(16, 144)
    state, tx_bytes = seeded_bytes(tmp_path, seed)
    assert state == seed
    assert len(tx_bytes) == 96
    sent = pipeline.serial_bits(tx_bytes)
    assert np.array_equal(sent, prbs.prbs9(sent.size, seed=prbs.state_bits(seed)))
    assert not np.array_equal(sent, prbs.prbs9(sent.size))
    covered = prbs.runs_covered(sent[16:160])
    assert (covered.ones.first, covered.zeros.first) == (3, 133)


def test_default_seed_is_unchanged(tmp_path):
    state, tx_bytes = seeded_bytes(tmp_path)
    assert state == 0x100
    sent = pipeline.serial_bits(tx_bytes)
    assert np.array_equal(sent, prbs.prbs9(sent.size))
    assert tx_bytes[:2] == [0x01, 0x42]


def test_a_zero_seed_fails_to_build(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        seeded_bytes(tmp_path, 0)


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


# CHECKER

def slicer_stream(count_bits):
    """Serial PRBS9 as check_tb makes it: b[n + 9] = b[n + 4] ^ b[n], b[0] = 1."""
    bits = np.zeros(count_bits, dtype=np.uint8)
    bits[0] = 1
    for n in range(9, count_bits):
        bits[n] = bits[n - 5] ^ bits[n - 9]
    return bits


def checker_errors(slicer_words, free_run_from=None):
    """Errors per word of one slicer's checker, from the transition matrix.

    State index k is stage k + 1 and index 0 holds the newest bit. Bit j of a
    word is predicted by the last row of T^(9 + j); the state then takes the
    received bits, or in free run the predicted ones, which equals T^8.
    """
    transition = prbs.transition_matrix()
    rows = np.array([prbs.matrix_power(transition, 9 + j)[8] for j in range(8)])
    state = np.zeros(9, dtype=np.uint8)
    previous = np.zeros(8, dtype=np.uint8)
    errors = []
    for index, bits in enumerate(slicer_words):
        predicted = prbs.gf2_product(rows, state)
        constant = np.array_equal(bits, previous) and (bits.min() == bits.max())
        errors.append(int(np.count_nonzero(predicted != bits)) + int(constant))
        source = predicted if free_run_from is not None and index >= free_run_from else bits
        stepped = np.concatenate([source[::-1], state[:1]])
        if source is predicted:
            assert np.array_equal(stepped, prbs.apply_matrix(prbs.matrix_power(transition, 8), state))
        state = stepped
        previous = bits
    return errors


def check_run(folder, *plusargs):
    lines = simulate(folder, "check_tb", [ROOT / "rtl" / "prbs9_check.sv", BENCHES / "check_tb.sv"],
                     *plusargs)
    rows = [line.split() for line in lines if line.startswith("word ")]
    if len(rows) != 120:
        raise RuntimeError(f"check_tb printed {len(rows)} words, expected 120")
    errors_a = [int(row[3]) for row in rows]
    errors_b = [int(row[5]) for row in rows]
    ones_a = [int(row[7]) for row in rows]
    return errors_a, errors_b, ones_a, one_value(lines, "injected")


def bench_slicer_words(offset=0, error_period=0, error_bit=0, stuck_a=None, zero_words=0):
    """Slicer bits of each word exactly as check_tb feeds them."""
    stream = slicer_stream(16 * 122)
    words_a, words_b = [], []
    for k in range(120):
        word = np.zeros(16, dtype=np.uint8) if k < zero_words else stream[16 * k + offset:16 * k + offset + 16].copy()
        if error_period and k >= 20 and (k - 20) % error_period == 0:
            word[error_bit] ^= 1
        words_a.append(np.full(8, stuck_a, dtype=np.uint8) if stuck_a is not None else word[0::2])
        words_b.append(word[1::2])
    return words_a, words_b


def test_checker_clean_at_every_offset(tmp_path):
    for offset in range(16):
        errors_a, errors_b, _, _ = check_run(tmp_path, f"+offset={offset}")
        assert sum(errors_a[2:]) == 0 and sum(errors_b[2:]) == 0, offset
        words_a, words_b = bench_slicer_words(offset)
        assert errors_a == checker_errors(words_a)
        assert errors_b == checker_errors(words_b)


def test_checker_free_run_counts_each_error_once_on_its_slicer(tmp_path):
    for error_bit, slicer in ((0, "a"), (6, "a"), (5, "b")):
        errors_a, errors_b, _, injected = check_run(
            tmp_path, "+error_period=10", f"+error_bit={error_bit}", "+free_run_word=3")
        assert injected == 10
        hit, quiet = (errors_a, errors_b) if slicer == "a" else (errors_b, errors_a)
        assert sum(hit[3:]) == injected
        assert sum(quiet[3:]) == 0
        words_a, words_b = bench_slicer_words(error_period=10, error_bit=error_bit)
        assert errors_a == checker_errors(words_a, free_run_from=3)
        assert errors_b == checker_errors(words_b, free_run_from=3)


def test_checker_errors_on_a_never_show_on_b(tmp_path):
    errors_a, errors_b, _, injected = check_run(tmp_path, "+error_period=7", "+error_bit=2")
    assert injected == 15
    assert sum(errors_b[2:]) == 0
    words_a, _ = bench_slicer_words(error_period=7, error_bit=2)
    expected = checker_errors(words_a)
    assert errors_a == expected
    # Seeded from received bits, each error is seen again through the next predictions.
    assert sum(expected[2:]) > injected


def test_checker_constant_span_is_an_error(tmp_path):
    for level in (0, 1):
        errors_a, errors_b, ones_a, _ = check_run(tmp_path, f"+stuck_a={level}")
        assert all(count >= 1 for count in errors_a[2:])
        assert sum(errors_b[2:]) == 0
        assert set(ones_a[2:]) == {8 * level}
        words_a, _ = bench_slicer_words(stuck_a=level)
        assert errors_a == checker_errors(words_a)


def test_checker_all_zero_seed_never_passes(tmp_path):
    errors_a, errors_b, _, _ = check_run(tmp_path, "+zero_words=10", "+free_run_word=5")
    assert all(count >= 1 for count in errors_a[2:])
    assert all(count >= 1 for count in errors_b[2:])


def test_checker_model_catches_a_wrong_row():
    words_a, _ = bench_slicer_words()
    shifted = [np.roll(bits, 1) for bits in words_a]
    assert sum(checker_errors(shifted)[2:]) > 0


# FIXED WORD

def rotations(word):
    return [((word >> k) | (word << (16 - k))) & 0xFFFF for k in range(16)]


def test_rotation_check_catches_a_periodic_word():
    assert len(set(rotations(0xA5A5))) < 16
    assert len(set(rotations(FIXED_WORD))) == 16


def test_fixed_word_then_prbs9_again(tmp_path):
    sent = tagged_words(simulate(tmp_path, "tx_tb", [*TX_RTL, BENCHES / "tx_tb.sv"]), "sent")
    reference = prbs.bits_to_words(prbs.prbs9(16 * len(sent)))
    fixed = [index for index, word in enumerate(sent) if word == FIXED_WORD]
    assert len(fixed) >= 18
    assert fixed == list(range(fixed[0], fixed[-1] + 1))
    assert len(set(rotations(sent[fixed[0]]))) == 16
    # The generator runs on while the fixed word is sent.
    others = [index for index in range(len(sent)) if index not in fixed]
    assert others[0] == 0 and others[-1] > fixed[-1] + 10
    assert all(sent[index] == reference[index] for index in others)


# RESET

def reset_report(folder, *plusargs):
    lines = simulate(folder, "logic_reset_tb", [*ALL_RTL, BENCHES / "logic_reset_tb.sv"], *plusargs)
    checked = [int(line.split()[-1]) for line in lines if line.startswith("checked cycles")]
    unknown = [int(line.split()[-1]) for line in lines if line.startswith("unknown outputs")]
    if len(checked) != 1 or len(unknown) != 1:
        raise RuntimeError("reset testbench printed no summary")
    return checked[0], unknown[0]


def test_no_unknown_output_after_reset(tmp_path):
    checked, unknown = reset_report(tmp_path)
    assert checked >= 300
    assert unknown == 0


def test_reset_check_catches_missing_reset(tmp_path):
    checked, unknown = reset_report(tmp_path, "+skip_reset")
    assert checked >= 300
    assert unknown > 0


DECLARATION_WITH_VALUE = re.compile(r"^\s*(logic|bit|int|integer|reg|wire|\w+_t)\b[^;(]*=")


def rtl_faults(text):
    """Initial blocks and declaration initialisers in one source."""
    faults = []
    for line in text.splitlines():
        code = line.split("//")[0]
        if re.search(r"\binitial\b", code):
            faults.append(f"initial block: {line.strip()}")
        if DECLARATION_WITH_VALUE.match(code):
            faults.append(f"declaration initialiser: {line.strip()}")
    return faults


def test_rtl_has_no_initial_block_or_initialiser():
    assert len(ALL_RTL) >= 15
    for source in ALL_RTL:
        assert rtl_faults(source.read_text()) == [], source.name


def test_rtl_scan_catches_initialisers():
    assert len(rtl_faults("  initial begin\n  end\n")) == 1
    assert len(rtl_faults("  logic [3:0] count = '0;\n")) == 1
    assert len(rtl_faults("  state_t state = IDLE;\n")) == 1
    assert rtl_faults("  logic [3:0] count;\n  assign count = '0;\n") == []


# TRAINING

# Budgets and time-outs of the steps in words of rx_ck1
BUDGET_WORDS = {1: 800, 2: 1800, 3: 1300, 4: 1800, 5: 50, 6: 200, 7: 100}
TIME_OUT_WORDS = {step: round(1.3 * words) for step, words in BUDGET_WORDS.items()}

TRAINING_CASES = {
    "open": [],
    "other_lag": ["+lag_bits=40", "+restart_shift_ps=0"],
    "seek": ["+density_low_a=35", "+density_high_a=60", "+clean_ref_low_a=40", "+clean_ref_high_a=55",
             "+density_low_b=4", "+density_high_b=28", "+clean_ref_low_b=8", "+clean_ref_high_b=24"],
    "hold": ["+hold_codes"],
    "hold_then_train": ["+hold_codes", "+restart"],
    "dead_line": ["+dead"],
    "stuck_b": ["+stuck_b"],
    "trim_margin": ["+clean_trim_high_a=36"],
    "reference_margin": ["+clean_ref_low_a=27", "+clean_ref_high_a=30"],
    "density_jump": ["+density_low_b=40", "+density_high_b=39"],
    "check_errors": ["+error_step=7", "+error_bytes=40"],
    "boundary_errors": ["+error_step=6", "+error_bytes=4"],
    "density_everywhere": ["+density_low_a=0", "+density_high_a=63", "+density_low_b=0",
                           "+density_high_b=63"],
    "open_everywhere_b": ["+density_low_b=0", "+density_high_b=63", "+clean_ref_low_b=0",
                          "+clean_ref_high_b=63", "+clean_trim_low_b=0", "+clean_trim_high_b=80"],
    "density_narrow": ["+density_low_a=37", "+density_high_a=38", "+density_low_b=25",
                       "+density_high_b=26"],
}


def training_result(lines):
    steps, visits = {}, []
    for line in lines:
        if line.startswith("step "):
            fields = line.split()
            if fields[1] != "0":
                steps[int(fields[1])] = int(fields[3])
                visits.append((int(fields[1]), int(fields[3])))
    result = [line.split() for line in lines if line.startswith("result ")]
    if len(result) != 1:
        raise RuntimeError("training_tb printed no result")
    fields = result[0]
    values = {fields[i]: int(fields[i + 1]) for i in range(1, len(fields) - 1, 2)}
    failure = [line.split() for line in lines if line.startswith("failure ")][0]
    aligned = [line.split() for line in lines if line.startswith("aligned words")][0]
    errors = [line.split() for line in lines if line.startswith("errors after lock")][0]
    values.update(steps=steps, visits=visits, failed_step=int(failure[2]), cause=int(failure[4]),
                  aligned=int(aligned[2]), compared=int(aligned[4]),
                  errors_a=int(errors[4]), errors_b=int(errors[6]),
                  jumps=one_value(lines, "code jumps"), lines=lines)
    if any(line.startswith("training words") for line in lines):
        values["training_words"] = one_value(lines, "training words")
    density = [line.split() for line in lines if line.startswith("density codes ")]
    if density:
        values["density_codes"] = (int(density[0][3]), int(density[0][5]))
    return values


@pytest.fixture(scope="module")
def training(tmp_path_factory):
    folder = tmp_path_factory.mktemp("training")
    image = compile_bench(folder, "training_tb", [*ALL_RTL, BENCHES / "training_tb.sv"])

    def run(case):
        case_folder = folder / case
        case_folder.mkdir()
        return training_result(run_bench(image, case_folder, *TRAINING_CASES[case], timeout_s=300))

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(TRAINING_CASES, pool.map(run, TRAINING_CASES)))
    return results


def test_training_locks_on_each_slicers_own_window(training):
    result = training["open"]
    assert (result["locked"], result["failed"]) == (1, 0)
    assert result["trim"] == (26 + 58) // 2
    assert result["ref_a"] == (20 + 40) // 2
    assert result["ref_b"] == (30 + 50) // 2
    assert (result["errors_a"], result["errors_b"]) == (0, 0)
    assert result["aligned"] == result["compared"] == 200


def test_density_search_seeks_from_outside_its_limits(training):
    # Slicer A starts with too many ones and seeks up, B with too few and seeks down.
    result = training["seek"]
    assert (result["locked"], result["failed"]) == (1, 0)
    assert (result["ref_a"], result["ref_b"]) == ((40 + 55) // 2, (8 + 24) // 2)
    assert result["steps"][1] <= BUDGET_WORDS[1]


def test_density_window_over_every_code_finishes_in_budget(training):
    # The coarse scan measures every fourth code and both ends, so the
    # middle of the measured codes that pass is that of the whole range.
    result = training["density_everywhere"]
    assert result["steps"][1] <= BUDGET_WORDS[1]
    assert result["density_codes"] == (31, 31)
    assert (result["locked"], result["failed"]) == (1, 0)
    assert (result["trim"], result["ref_a"], result["ref_b"]) == (42, 30, 40)
    for case in ("open", "seek", "open_everywhere_b", "density_narrow"):
        assert training[case]["steps"][1] <= BUDGET_WORDS[1], case


def test_density_scan_keeps_the_middle_of_the_measured_codes(training):
    # Slicer A passes at references 14 to 44 and is measured at 16 to 44,
    # slicer B passes at 22 to 56 and is measured at 24 to 56.
    assert training["open"]["density_codes"] == ((16 + 44) // 2, (24 + 56) // 2)
    assert training["seek"]["density_codes"] == ((36 + 60) // 2, (4 + 28) // 2)


def test_every_code_open_on_one_slicer_locks_in_budget(training):
    result = training["open_everywhere_b"]
    assert (result["locked"], result["failed"]) == (1, 0)
    assert (result["trim"], result["ref_a"], result["ref_b"]) == ((22 + 58) // 2, 30, 31)
    assert result["aligned"] == result["compared"] == 200
    for step, words in result["steps"].items():
        assert words <= BUDGET_WORDS[step], (step, words)


def test_density_window_between_measured_codes_is_found(training):
    # Both windows lie between two measured codes of the coarse scan, A while
    # seeking up and B while seeking down, so only the scan of the codes
    # between them finds them. Reference 25 lies outside the clean window of
    # B, so the deskew then fails.
    result = training["density_narrow"]
    assert result["density_codes"] == (37, 25)
    assert (result["locked"], result["failed"]) == (0, 1)
    assert (result["failed_step"], result["cause"]) == (2, 3)


def test_training_finds_the_word_boundary_at_another_lag(training):
    first, other = training["open"], training["other_lag"]
    assert other["locked"] == 1
    assert other["aligned"] == other["compared"] == 200
    assert other["slip"] != first["slip"]


# The reference step runs twice: after the first deskew and again at the trim of the second.
STEP_ORDER = [1, 2, 3, 4, 3, 5, 6, 7]
TRAINING_BUDGET_WORDS = sum(BUDGET_WORDS[step] for step in STEP_ORDER)


def test_training_steps_within_budgets(training):
    for case in ("open", "other_lag", "seek"):
        visits = training[case]["visits"]
        assert [step for step, _ in visits][:len(STEP_ORDER)] == STEP_ORDER, (case, visits)
        for step, words in visits[:len(STEP_ORDER)]:
            assert words <= BUDGET_WORDS[step], (case, step, words)
        assert training[case]["training_words"] <= TRAINING_BUDGET_WORDS


def test_codes_move_one_step_per_word(training):
    for case, result in training.items():
        assert result["jumps"] == 0, case


def test_hold_mode_loads_codes_without_training(training):
    result = training["hold"]
    assert (result["trim"], result["ref_a"], result["ref_b"], result["slip"]) == (10, 5, 60, 9)
    assert (result["locked"], result["failed"]) == (0, 0)
    assert "hold status 004a" in result["lines"]


def test_training_restarts_when_hold_is_cleared(training):
    # Training starts from the held codes, ref_a below and ref_b above their density limits.
    result = training["hold_then_train"]
    assert "hold codes trim 10 ref_a 5 ref_b 60 slip 9" in result["lines"]
    assert (result["locked"], result["failed"]) == (1, 0)
    assert (result["trim"], result["ref_a"], result["ref_b"]) == (42, 30, 40)
    assert result["aligned"] == result["compared"] == 200


@pytest.mark.parametrize("case, failed_step, cause", [
    ("dead_line", 1, 2),
    ("stuck_b", 1, 2),
    ("trim_margin", 4, 6),
    ("reference_margin", 3, 5),
    ("density_jump", 1, 2),
    ("check_errors", 7, 7),
    ("boundary_errors", 6, 1),
])
def test_closed_channel_fails_and_never_locks(training, case, failed_step, cause):
    result = training[case]
    assert (result["locked"], result["failed"]) == (0, 1)
    assert (result["failed_step"], result["cause"]) == (failed_step, cause)
    if cause == 1:
        assert result["steps"][failed_step] == TIME_OUT_WORDS[failed_step] + 1


# REFERENCE SWEEPS OF BOTH SLICERS

def sweep_pair(folder, bands, starts=(0, 32)):
    """Final code, run and margin of both sweeps, each clean over its band of codes."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = folder / "code_sweep_pair_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "code_sweep_pair_tb",
                    f"-Pcode_sweep_pair_tb.START_A={starts[0]}",
                    f"-Pcode_sweep_pair_tb.START_B={starts[1]}", "-o", str(image),
                    str(ROOT / "rtl" / "code_sweep.sv"), str(ROOT / "rtl" / "code_walk.sv"),
                    str(BENCHES / "code_sweep_pair_tb.sv")],
                   check=True, capture_output=True, text=True)
    plusargs = [f"+{edge}_{slicer}={code}" for slicer, band in zip("ab", bands) if band is not None
                for edge, code in zip(("low", "high"), band)]
    lines = run_bench(image, folder, *plusargs)
    result = {}
    for slicer in ("a", "b"):
        found = [line.split() for line in lines if line.startswith(slicer + " ")]
        if len(found) != 1:
            raise RuntimeError(f"no result line for slicer {slicer}: {lines}")
        code, first, length, margin_ok, failed = map(int, found[0][1:])
        result[slicer] = {"code": code, "first": first, "length": length,
                          "margin_ok": bool(margin_ok), "failed": bool(failed)}
    return result


def test_whole_runs_keep_their_middles(tmp_path):
    result = sweep_pair(tmp_path, ((10, 40), (12, 43)))
    assert (result["a"]["code"], result["b"]["code"]) == (25, 27)


@pytest.mark.parametrize("starts", [(0, 32), (32, 0)])
def test_a_run_cut_at_code_0_is_centred_on_the_other_slicers_length(tmp_path, starts):
    # The sweep that starts at 32 walks to 63 first and measures its last code later.
    result = sweep_pair(tmp_path, ((5, 50), (0, 38)), starts)
    assert result["a"]["code"] == 27
    assert (result["b"]["first"], result["b"]["length"]) == (0, 39)
    assert result["b"]["code"] == 38 - 22
    assert result["b"]["margin_ok"]


def test_the_cut_run_may_be_either_slicers(tmp_path):
    result = sweep_pair(tmp_path, ((0, 38), (5, 50)))
    assert (result["a"]["code"], result["b"]["code"]) == (16, 27)


def test_a_run_cut_at_code_63_is_centred_from_its_first_code(tmp_path):
    result = sweep_pair(tmp_path, ((20, 63), (10, 55)))
    assert (result["a"]["code"], result["b"]["code"]) == (20 + 22, 32)


def test_both_runs_cut_take_the_longer_as_the_eye_height(tmp_path):
    result = sweep_pair(tmp_path, ((0, 32), (0, 33)))
    assert (result["a"]["code"], result["b"]["code"]) == (32 - 16, 16)


def test_a_centre_below_the_ladder_fails_the_margin(tmp_path):
    result = sweep_pair(tmp_path, ((0, 20), (10, 55)))
    assert result["a"]["code"] == 0
    assert not result["a"]["margin_ok"]
    assert result["b"]["margin_ok"]


def test_a_slicer_never_clean_fails_its_sweep_alone(tmp_path):
    result = sweep_pair(tmp_path, ((10, 40), (70, 80)))
    assert result["b"]["failed"] and not result["a"]["failed"]
    assert result["a"]["code"] == 25


def test_a_band_missing_from_the_sweep_pair_fails(tmp_path):
    with pytest.raises(RuntimeError):
        sweep_pair(tmp_path, ((10, 40), None))
