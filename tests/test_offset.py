import math
import sys

import numpy as np
import pytest

from stolvo import offset, prbs, training
from stolvo.logic_bench import load_corner
from stolvo.model import LinkModel, ModelError, ReceiverModel
from stolvo.offset import OffsetError
from stolvo.training import TrainingResult

sys.path.insert(0, str(training.COCOTB_FOLDER))
import offset_samples  # noqa: E402

SUBCKT = """* cells
.subckt pair inp ref out vdd vss
Ninp out inp tail vdd pmos_slvt l=20n nfin=4 asej=2.9e-15 $ input device
Nref out ref tail vdd pmos_slvt l=20n
+ nfin=1 asej=7.3e-16
Cw_out out vss {0.15f*cap_scale*wire_scale}
.ends pair
.subckt other a b
Xinner a b pair
.ends other
"""


# MISMATCH

def test_fin_sigma_falls_with_the_root_of_the_fin_count():
    assert offset.fin_sigma_v(0.025, 1) == pytest.approx(0.025)
    assert offset.fin_sigma_v(0.025, 4) == pytest.approx(0.0125)
    with pytest.raises(OffsetError):
        offset.fin_sigma_v(0.025, 0)


def test_drawn_shifts_have_the_sigma_of_their_fins():
    shifts_v = offset.draw_shifts_v(3, "slicer_a", [4] * 20000, 0.025)
    assert np.std(shifts_v) == pytest.approx(0.0125, rel=0.03)
    assert abs(np.mean(shifts_v)) < 0.0005


def test_draws_repeat_by_seed_and_differ_by_role():
    first = offset.draw_shifts_v(7, "slicer_a", [6, 3], 0.025)
    assert np.array_equal(first, offset.draw_shifts_v(7, "slicer_a", [6, 3], 0.025))
    assert not np.array_equal(first, offset.draw_shifts_v(7, "slicer_b", [6, 3], 0.025))
    assert not np.array_equal(first, offset.draw_shifts_v(8, "slicer_a", [6, 3], 0.025))


def test_mismatched_copy_shifts_every_finfet_and_renames():
    lines = offset.subckt_lines(SUBCKT, "pair")
    copy = offset.mismatched_copy(lines, "pair_s01a", [0.01, -0.02])

    assert copy[0] == ".subckt pair_s01a inp ref out vdd vss"
    assert copy[1].endswith("delvtrand=1.000000e-02")
    assert "nfin=1 asej=7.3e-16 delvtrand=-2.000000e-02" in copy[2]
    assert "delvtrand" not in copy[3]
    assert copy[-1] == ".ends pair_s01a"
    assert [offset.device_fins(copy[k]) for k in offset.finfet_lines(copy)] == [4, 1]


def test_mismatched_copy_needs_one_shift_per_finfet():
    lines = offset.subckt_lines(SUBCKT, "pair")
    with pytest.raises(OffsetError):
        offset.mismatched_copy(lines, "pair_s01a", [0.01])


def test_a_subcircuit_with_instances_is_refused():
    with pytest.raises(OffsetError):
        offset.finfet_lines(offset.subckt_lines(SUBCKT, "other"))


def test_flattening_gives_each_inner_device_its_own_name_and_nodes():
    text = SUBCKT + ".subckt both a b c vdd vss\nXone a b out1 vdd vss pair\nXtwo a c out2 vdd vss pair\n.ends both\n"
    lines = offset.flat_subckt_lines(text, "both")
    assert [line.split()[:5] for line in lines[1:-1]] == [
        ["NXone_inp", "out1", "a", "Xone_tail", "vdd"], ["NXone_ref", "out1", "b", "Xone_tail", "vdd"],
        ["CXone_w_out", "out1", "vss", "{0.15f*cap_scale*wire_scale}"],
        ["NXtwo_inp", "out2", "a", "Xtwo_tail", "vdd"], ["NXtwo_ref", "out2", "c", "Xtwo_tail", "vdd"],
        ["CXtwo_w_out", "out2", "vss", "{0.15f*cap_scale*wire_scale}"]]
    assert [offset.device_fins(lines[k]) for k in offset.finfet_lines(lines)] == [4, 1, 4, 1]


@pytest.mark.parametrize("instance", ["Xone a b pair", "Xone a b c d e f pair", "Xone a b c d e pair w=1"])
def test_flattening_a_wrong_instance_fails(instance):
    with pytest.raises(OffsetError):
        offset.flat_subckt_lines(SUBCKT + f".subckt both a b c d e\n{instance}\n.ends both\n", "both")


def test_trim_input_stage_is_every_device_on_the_input():
    text = (".subckt delay_trim in t0 out vdd vss\n"
            "Npass a0 vdd in vss nmos_slvt l=20n nfin=4\n"
            "Ninv b0 in vdd vdd pmos_slvt l=20n nfin=6\n"
            "Nnext a1 a0 vss vss nmos_slvt l=20n nfin=6\n"
            ".ends delay_trim\n")
    stage, ports = offset.trim_input_stage(text)
    assert [line.split()[0] for line in stage] == ["Npass", "Ninv"]
    lines = offset.trim_input_lines(stage, ports, "spine3_s01", "load3_s01", [0.01, -0.02])
    assert lines[0].split()[:5] == ["Nload3_s01_pass", "load3_s01_a0", "vdd", "spine3_s01", "vss"]
    assert lines[1].endswith("delvtrand=-2.000000e-02")
    with pytest.raises(OffsetError):
        offset.trim_input_lines(stage, ports, "spine3_s01", "load3_s01", [0.01])


@pytest.mark.parametrize("text", [SUBCKT.replace(".ends pair\n", ""), SUBCKT + SUBCKT, "* none\n"])
def test_a_missing_or_doubled_subcircuit_fails(text):
    with pytest.raises(OffsetError):
        offset.subckt_lines(text, "pair")


def test_a_device_without_fins_fails():
    with pytest.raises(OffsetError):
        offset.device_fins("Nx d g s b nmos_slvt l=20n")


# THRESHOLD SEARCH

def search(thresholds_v, centre_v=0.2):
    start_low = np.full(len(thresholds_v), centre_v - offset.SEARCH_SPAN_V)
    start_high = np.full(len(thresholds_v), centre_v + offset.SEARCH_SPAN_V)
    low, high = start_low.copy(), start_high.copy()
    for _ in range(offset.SEARCH_STEPS):
        middle = 0.5 * (low + high)
        low, high = offset.bisect(low, high, middle > np.asarray(thresholds_v))
    return offset.thresholds_from_brackets(low, high, start_low, start_high)


def test_bisection_finds_known_thresholds():
    found = search([0.2173, 0.1841, 0.2])
    resolution = 2 * offset.SEARCH_SPAN_V / 2 ** offset.SEARCH_STEPS
    assert resolution <= 1e-3
    assert found == pytest.approx([0.2173, 0.1841, 0.2], abs=resolution / 2 + 1e-9)


def test_a_threshold_outside_the_search_range_fails():
    with pytest.raises(OffsetError):
        search([0.2, 0.2 + offset.SEARCH_SPAN_V + 0.01])
    with pytest.raises(OffsetError):
        search([0.2 - offset.SEARCH_SPAN_V - 0.01, 0.2])


def waves_of(levels):
    waves = {"time": np.array([0.0, 1e-10])}
    for suffix, (set_v, reset_v) in levels.items():
        waves[f"v(xsl_{suffix}.set)"] = np.array([0.0, set_v])
        waves[f"v(xsl_{suffix}.reset)"] = np.array([0.0, reset_v])
    return waves


def test_decisions_follow_set_against_reset():
    waves = waves_of({"s01a": (0.68, 0.01), "s01b": (0.02, 0.69)})
    assert list(offset.decisions_at_end(waves, ["s01a", "s01b"], 0.7)) == [True, False]
    assert list(offset.decisions_at_end(waves, ["s01b", "s01a"], 0.7)) == [False, True]


def test_an_unresolved_latch_fails():
    with pytest.raises(OffsetError):
        offset.decisions_at_end(waves_of({"s01a": (0.40, 0.30)}), ["s01a"], 0.7)


def test_a_slicer_missing_from_the_run_fails():
    with pytest.raises(OffsetError):
        offset.decisions_at_end(waves_of({"s01a": (0.68, 0.01)}), ["s01a", "s02a"], 0.7)


# REFERENCE TAPS

def operating_point(tags, step_v=0.007, drop_a_v=-30e-6, drop_b_v=-1e-6):
    names, values = ["v(vss)"], [0.0]
    for number, tag in enumerate(tags):
        taps_v = [(number + 1) * step_v * code for code in range(64)]
        names += [f"v(ref_a_{tag})", f"v(ref_b_{tag})"] + [f"v(xref_{tag}.tap{code})" for code in range(1, 64)]
        values += [taps_v[offset.TAP_CODE_A] + drop_a_v, taps_v[offset.TAP_CODE_B] + drop_b_v] + taps_v[1:]
    return names, values


def write_operating_point(path, names, values):
    path.write_text(" ".join(["v(ref_a_nominal)"] + names) + "\n"
                    + " ".join(str(value) for value in [values[0]] + values) + "\n")


def test_taps_of_each_ladder_with_the_drop_of_its_tree(tmp_path):
    names, values = operating_point(["s01", "s02"])
    write_operating_point(tmp_path / "taps.txt", names, values)
    read = offset.read_operating_point(tmp_path / "taps.txt", names)
    taps, drops = offset.ladder_taps(read, "s02")
    assert taps["a"][0] == pytest.approx(-30e-6)
    assert taps["b"][63] == pytest.approx(0.014 * 63 - 1e-6)
    assert drops == pytest.approx({"a": -30e-6, "b": -1e-6})


def test_a_ladder_missing_from_the_operating_point_fails(tmp_path):
    names, values = operating_point(["s01"])
    write_operating_point(tmp_path / "taps.txt", names, values)
    with pytest.raises(OffsetError):
        offset.read_operating_point(tmp_path / "taps.txt", names + ["v(ref_a_s02)"])


@pytest.mark.parametrize("damage", ["short_row", "text", "nan", "second_row", "repeated_name"])
def test_a_garbled_operating_point_fails(tmp_path, damage):
    names, values = operating_point(["s01"])
    write_operating_point(tmp_path / "taps.txt", names, values)
    header, row = (tmp_path / "taps.txt").read_text().splitlines()
    tokens = row.split()
    if damage == "short_row":
        row = " ".join(tokens[:-1])
    elif damage == "text":
        row = " ".join(tokens[:5] + ["singular"] + tokens[6:])
    elif damage == "nan":
        row = " ".join(tokens[:5] + ["nan"] + tokens[6:])
    elif damage == "second_row":
        row = row + "\n" + row
    else:
        header = header.replace("v(xref_s01.tap7)", "v(xref_s01.tap6)")
    (tmp_path / "taps.txt").write_text(header + "\n" + row + "\n")
    with pytest.raises(OffsetError):
        offset.read_operating_point(tmp_path / "taps.txt", names)


def test_taps_that_do_not_rise_fail(tmp_path):
    names, values = operating_point(["s01"])
    values[2 + 40], values[2 + 41] = values[2 + 41], values[2 + 40]
    write_operating_point(tmp_path / "taps.txt", names, values)
    with pytest.raises(OffsetError):
        offset.ladder_taps(offset.read_operating_point(tmp_path / "taps.txt", names), "s01")


# CLOCK SHIFTS

def test_clock_shift_is_the_mean_edge_shift():
    nominal = np.array([100e-12, 225e-12, 350e-12])
    assert offset.clock_shifts_s(nominal, nominal + 1.5e-12) == pytest.approx(1.5e-12)
    assert offset.clock_shifts_s(nominal, nominal - 0.7e-12) == pytest.approx(-0.7e-12)


@pytest.mark.parametrize("sample", [np.array([101e-12, 226e-12]), np.array([140e-12, 265e-12, 390e-12])])
def test_unpaired_clock_edges_fail(sample):
    with pytest.raises(OffsetError):
        offset.clock_shifts_s(np.array([100e-12, 225e-12, 350e-12]), sample)


# CLOCK SPACING

TIME_S = np.arange(0, 500e-12, 0.25e-12)


def square_v(rise_s, high_s, edge_s=4e-12, period_s=125e-12):
    """A 0.7 V clock of trapezoid edges, rising through 0.35 V at rise_s and every period after."""
    phase_s = np.mod(TIME_S - rise_s + edge_s / 2, period_s)
    rising = np.clip(phase_s / edge_s, 0, 1)
    falling = np.clip((phase_s - high_s) / edge_s, 0, 1)
    return 0.7 * (rising - falling)


def test_spacing_edges_are_the_last_settled_pair():
    # ckp rises at 100, 225, 350 and 475 ps; ckn rises 65.5 ps after each and falls 10 ps later,
    # so a factor of 2, the wrong ckn edge or swapped clocks would show
    ckp_v = square_v(100e-12, 62.5e-12)
    ckn_v = square_v(165.5e-12, 10e-12)
    ckp_rise_s, ckn_rise_s = offset.spacing_edges_s(TIME_S, ckp_v, ckn_v, 0.35)
    assert ckp_rise_s == pytest.approx(350e-12, abs=0.05e-12)
    assert ckn_rise_s - ckp_rise_s - offset.UI_S == pytest.approx(3e-12, abs=0.05e-12)


def test_early_ckn_gives_a_negative_spacing():
    ckp_rise_s, ckn_rise_s = offset.spacing_edges_s(TIME_S, square_v(100e-12, 62.5e-12), square_v(160e-12, 62.5e-12),
                                                    0.35)
    assert ckn_rise_s - ckp_rise_s - offset.UI_S == pytest.approx(-2.5e-12, abs=0.05e-12)


@pytest.mark.parametrize("ckn_v", [np.zeros(TIME_S.size), square_v(110e-12, 62.5e-12), np.full(TIME_S.size, np.nan)])
def test_spacing_without_a_paired_ckn_rise_fails(ckn_v):
    with pytest.raises(OffsetError):
        offset.spacing_edges_s(TIME_S, square_v(100e-12, 62.5e-12), ckn_v, 0.35)


def test_high_time_of_the_last_complete_phase():
    assert offset.high_time_s(TIME_S, square_v(50e-12, 61e-12), 0.35) == pytest.approx(61e-12, abs=0.05e-12)
    assert offset.high_time_s(TIME_S, 0.7 - square_v(50e-12, 61e-12), 0.35) == pytest.approx(64e-12, abs=0.05e-12)
    with pytest.raises(OffsetError):
        offset.high_time_s(TIME_S, np.zeros(TIME_S.size), 0.35)


def clock_waves(tags):
    """ckb, ckp and ckn of copies given as (ckb high time, ckp rise, ckn rise less ckp rise)."""
    waves = {"time": TIME_S}
    for tag, (high_s, ckp_s, gap_s) in tags.items():
        waves[f"v(ckb_{tag})"] = square_v(40e-12, high_s)
        waves[f"v(ckp_{tag})"] = square_v(ckp_s, 62.5e-12)
        waves[f"v(ckn_{tag})"] = square_v(ckp_s + gap_s, 62.5e-12)
    return waves


def test_clock_figures_against_the_copy_without_mismatch():
    waves = clock_waves({"nominal": (62.5e-12, 100e-12, 62.5e-12), "s01": (63.5e-12, 101e-12, 64e-12),
                         "s02": (61.75e-12, 99e-12, 60e-12)})
    results, nominal = offset.clock_figures(waves, (1, 2), 0.35)
    assert nominal["spacing"] == pytest.approx(0, abs=0.05e-12)
    assert nominal["high"] == pytest.approx(62.5e-12, abs=0.05e-12)
    assert results[1]["spacing_s"] == pytest.approx(1.5e-12, abs=0.05e-12)
    assert results[2]["spacing_s"] == pytest.approx(-2.5e-12, abs=0.05e-12)
    assert results[1]["shared_s"] == pytest.approx(1e-12, abs=0.05e-12)
    assert results[2]["shared_s"] == pytest.approx(-0.75e-12, abs=0.05e-12)
    assert results[1]["clock_shift_s"] == pytest.approx({"a": 1e-12, "b": 2.5e-12}, abs=0.05e-12)
    assert results[2]["clock_shift_s"] == pytest.approx({"a": -1e-12, "b": -3.5e-12}, abs=0.05e-12)


def test_clock_figures_before_the_path_has_flushed_fail():
    waves = clock_waves({"nominal": (62.5e-12, 100e-12, 62.5e-12), "s01": (62.5e-12, 100e-12, 62.5e-12)})
    waves = {name: values[TIME_S < 300e-12] for name, values in waves.items()}
    with pytest.raises(OffsetError):
        offset.clock_figures(waves, (1,), 0.35)


def test_states_move_between_copies_by_tag():
    assert offset.untagged("v(xrx_s07.amp)") == "v(xrx.amp)"
    assert offset.untagged("v(pad_nominal)") == "v(pad)"
    assert offset.tagged("v(xrx.bias)", "s12") == "v(xrx_s12.bias)"
    assert offset.tagged(offset.untagged("v(ckr_s03)"), "s04") == "v(ckr_s04)"


def test_internal_nodes_leave_out_ports_and_ground():
    lines = offset.subckt_lines(SUBCKT, "pair")
    assert offset.internal_nodes(lines) == ["tail"]


def test_clock_figures_of_a_missing_copy_fail():
    waves = clock_waves({"nominal": (62.5e-12, 100e-12, 62.5e-12)})
    with pytest.raises(KeyError):
        offset.clock_figures(waves, (1,), 0.35)


@pytest.mark.parametrize("values, worst", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 3.5], 3.5), ([3.5, -3.0], 3.5),
                                           ([2.0, -2.5], -2.5), ([-2.5, 2.0], -2.5), ([0.4], 0.4)])
def test_worst_signed_is_the_largest_magnitude_in_either_order(values, worst):
    assert offset.worst_signed(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_signed_of_nothing_or_garbage_fails(values):
    with pytest.raises(OffsetError):
        offset.worst_signed(values)


def test_replay_period_adds_the_line_drop():
    time_s = np.linspace(0, 500e-12, 2001)
    pad_v = 0.2 + 0.1 * np.sin(2 * np.pi * 8e9 * time_s)
    current_a = 1e-3 * np.cos(2 * np.pi * 8e9 * time_s)
    times_s, source_v = offset.replay_period(time_s, pad_v, current_a, 50.0, 250e-12, 0.5e-12)
    assert times_s[0] == 0 and times_s[-1] == pytest.approx(offset.PERIOD_S)
    assert np.all(np.diff(times_s) > 0)
    assert source_v[0] == source_v[-1]
    # at 250 ps the pad is at 0.2 V and the current at +1 mA, so the source is 50 mV above
    assert source_v[0] == pytest.approx(0.25, abs=1e-4)
    assert source_v[125] == pytest.approx(0.2 + 0.1 * np.sin(2 * np.pi * 8e9 * 312.5e-12) + 0.05 * np.cos(2 * np.pi * 8e9 * 312.5e-12), abs=1e-4)
    with pytest.raises(OffsetError):
        offset.replay_period(time_s, pad_v, current_a, 50.0, 400e-12, 0.5e-12)


# SAMPLE OF THE LINK

def corner_data():
    return {"trim": {"codes": list(range(81)), "ckp_delay_s": [200e-12 + 1e-12 * k for k in range(81)],
                     "ckn_delay_s": [201e-12 + 1e-12 * k for k in range(81)]},
            "reference": {"codes": list(range(64)), "ref_a_v": [0.007 * (k + 1) for k in range(64)],
                          "ref_b_v": [0.007 * (k + 1) for k in range(64)]}}


def test_sample_data_carries_its_taps_and_clock_shifts():
    data = corner_data()
    taps = {"a": np.linspace(0.01, 0.45, 64), "b": np.linspace(0.02, 0.46, 64)}
    sample = offset.sample_corner_data(data, taps, {"a": 1e-12, "b": -2e-12})
    assert sample["reference"]["ref_a_v"][0] == pytest.approx(0.01)
    assert sample["reference"]["ref_b_v"][0] == pytest.approx(0.02)
    assert sample["trim"]["ckp_delay_s"][10] == pytest.approx(211e-12)
    assert sample["trim"]["ckn_delay_s"][10] == pytest.approx(209e-12)
    assert data["trim"]["ckp_delay_s"][10] == pytest.approx(210e-12)


def test_sample_data_needs_every_tap():
    with pytest.raises(OffsetError):
        offset.sample_corner_data(corner_data(), {"a": np.zeros(63), "b": np.zeros(64)}, {"a": 0, "b": 0})


class Taps:
    """Taps 7 mV apart."""

    def reference_v(self, slicer, code):
        return 0.007 * (code + 1)


def test_residual_is_threshold_less_centre(monkeypatch):
    # a slicer with offset v is centred by a reference at 0.2 V - v
    monkeypatch.setattr(offset, "reference_centre_v", lambda model, slicer, trim, offset_v: 0.2 - offset_v)
    # ref code 29 is 0.21 V; with +5 mV of offset the threshold is 0.215 V, 15 mV above 0.2 V
    assert offset.residual_v(Taps(), "a", 40, 29, 0.005) == pytest.approx(0.015)
    assert offset.residual_v(Taps(), "a", 40, 29, -0.005) == pytest.approx(0.005)
    assert offset.residual_v(Taps(), "b", 40, 26, 0.0) == pytest.approx(-0.011)


def sample_with(seed, residuals_v, shift_s=0.5e-12):
    sample = offset.Sample(seed=seed, offset_v={"a": 0.0, "b": 0.0}, taps_v={}, tree_drop_v={},
                           clock_shift_s={"a": shift_s, "b": -shift_s})
    sample.residual_v = dict(zip(offset.SLICERS, residuals_v))
    return sample


def test_candidates_for_the_worst_in_both_orders():
    bound_v = offset.CENTRE_SHIFT_BOUND_V
    samples = [sample_with(1, (0.020, -0.003)), sample_with(2, (0.001, -(0.020 - 1.5 * bound_v))),
               sample_with(3, (0.020 - 2.5 * bound_v, 0.0))]
    for order in (samples, samples[::-1]):
        found = {(sample.seed, slicer) for sample, slicer in offset.exact_candidates(order)}
        assert found == {(1, "a"), (2, "b")}


def test_a_seed_whose_clock_moved_far_is_a_candidate():
    samples = [sample_with(1, (0.020, 0.0)), sample_with(2, (0.001, 0.001), shift_s=2.5e-12)]
    found = {(sample.seed, slicer) for sample, slicer in offset.exact_candidates(samples)}
    assert found == {(1, "a"), (2, "a"), (2, "b")}


def test_worst_residual_in_both_orders():
    first = {(1, "a"): 0.004, (1, "b"): -0.012, (2, "a"): 0.009}
    second = dict(reversed(list(first.items())))
    assert offset.worst_residual(first) == (1, "b", -0.012)
    assert offset.worst_residual(second) == (1, "b", -0.012)
    assert offset.worst_residual({(3, "a"): 0.002, (3, "b"): 0.005}) == (3, "b", 0.005)
    assert offset.worst_residual({(3, "b"): 0.005, (3, "a"): 0.002}) == (3, "b", 0.005)
    with pytest.raises(OffsetError):
        offset.worst_residual({})


def result_with(steps, trace):
    return TrainingResult(case="seed01", trim=None, ref_a=None, ref_b=None, slip=None, locked=False,
                          failed=False, locked_ever=False, lock_lost=False, step_times_us={},
                          training_us=None, training_words=None, failure=None, rx_release_s=None,
                          byte_phase=None, lock_margin_codes=3, steps=steps, trace=trace)


def test_codes_are_those_at_the_end_of_the_second_reference_step():
    steps = [(10.0, "density"), (200.0, "deskew"), (1900.0, "reference"), (3200.0, "deskew_again"),
             (4800.0, "reference"), (6100.0, "divider_reset")]
    trace = [(1.0, "trim", 40), (1.0, "ref_a", 32), (1.0, "ref_b", 32), (1500.0, "trim", 24),
             (3100.0, "ref_a", 21), (3150.0, "ref_b", 23), (4700.0, "trim", 25),
             (6000.0, "ref_a", 20), (6050.0, "ref_b", 24), (6150.0, "ref_a", 19)]
    assert offset.codes_after_reference(result_with(steps, trace)) == {"trim": 25, "ref_a": 20, "ref_b": 24}


def test_no_codes_before_the_second_reference_step_ends():
    steps = [(10.0, "density"), (200.0, "deskew"), (1900.0, "reference"), (3200.0, "deskew_again"),
             (4800.0, "reference")]
    assert offset.codes_after_reference(result_with(steps, [(1.0, "trim", 40)])) is None
    with pytest.raises(OffsetError):
        offset.codes_after_reference(result_with(steps + [(6100.0, "divider_reset")], [(1.0, "trim", 40)]))


# CORNER

@pytest.mark.parametrize("text", [None, "", "0.025x", "25"])
def test_vt_sigma_must_come_from_the_corner(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VT_SIGMA_FIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VT_SIGMA_FIN", text)
    with pytest.raises(OffsetError):
        offset.vt_sigma_fin_from_environment()


def test_vt_sigma_of_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VT_SIGMA_FIN", "0.025")
    assert offset.vt_sigma_fin_from_environment() == pytest.approx(0.025)


# TRAINING OF ALL SEEDS IN ONE SIMULATION

def timed_corner_data():
    data = corner_data()
    data.update({"ck8_rise0_s": 0.5e-9, "first_bit_boundary_s": 1.7e-9, "aggressor_boundary_s": 0.3e-9,
                 "tx_ck2_rise_s": [1.3e-9, 1.8e-9]})
    return data


def test_time_base_moves_every_absolute_time_alike():
    data = timed_corner_data()
    moved = offset.shift_time_base(data, 7e-9)
    assert moved["ck8_rise0_s"] == pytest.approx(7.5e-9)
    assert moved["first_bit_boundary_s"] == pytest.approx(8.7e-9)
    assert moved["aggressor_boundary_s"] == pytest.approx(7.3e-9)
    assert moved["tx_ck2_rise_s"] == pytest.approx([8.3e-9, 8.8e-9])
    assert moved["trim"] == data["trim"]
    assert data["ck8_rise0_s"] == pytest.approx(0.5e-9)


def test_jobs_carry_each_sample(tmp_path):
    taps = {"a": np.linspace(0.01, 0.45, 64), "b": np.linspace(0.02, 0.46, 64)}
    samples = [offset.Sample(seed=seed, offset_v={"a": 0.01 * seed, "b": -0.02}, taps_v=taps,
                             clock_shift_s={"a": 1e-12, "b": -1e-12}, tree_drop_v={"a": 0.0, "b": 0.0})
               for seed in (4, 9)]
    paths = offset.write_jobs(tmp_path / "jobs.json", timed_corner_data(), samples, 3.3, tmp_path)
    jobs = offset.read_jobs(tmp_path / "jobs.json")

    assert [path.name for path in paths] == ["seed04.json", "seed09.json"]
    data, case, result = jobs[1]
    assert case.name == "seed09" and case.slicer_offset_v == pytest.approx((0.09, -0.02))
    assert case.run_us == pytest.approx(3.3)
    assert result == paths[1]
    assert data["reference"]["ref_b_v"][0] == pytest.approx(0.02)
    assert data["trim"]["ckp_delay_s"][0] == pytest.approx(201e-12)
    assert data["trim"]["ckn_delay_s"][0] == pytest.approx(200e-12)


# LEVEL OF THE THRESHOLD RUNS

class StubEye:
    def __init__(self, width_s, lowest_one_v=0.31, highest_zero_v=0.05):
        self.width_s, self.levels_v = width_s, (lowest_one_v, highest_zero_v)
        self.phases_s = []

    def eye_centre(self):
        return 40e-12, 0.09, self.width_s

    def worst_levels(self, phases_s):
        self.phases_s.append(float(phases_s[0]))
        return np.array([self.levels_v[0]]), np.array([self.levels_v[1]])


def test_threshold_runs_sit_midway_between_the_levels_at_the_widest_phase():
    eye = StubEye(30e-12)
    assert offset.threshold_reference_v(eye) == pytest.approx(0.18)
    assert eye.phases_s == [40e-12]


def test_threshold_runs_on_a_closed_eye_fail():
    with pytest.raises(OffsetError):
        offset.threshold_reference_v(StubEye(0.0))

# DECISIONS OF THE TRAINING RUN

OFFSETS_V = (0.012, -0.02)


@pytest.fixture(scope="module")
def tt_link():
    return LinkModel.from_corner_data(load_corner("tt"))


def fresh_decisions(link, bits, first, count, codes):
    receiver = ReceiverModel(link, slicer_offset_v=OFFSETS_V)
    receiver.set_codes(*codes)
    return receiver.decide(bits, first, count)


def test_kept_input_decides_as_a_fresh_receiver_at_new_references(tt_link):
    bits = prbs.prbs9(3000)
    receiver = offset_samples.SlicedReceiver(tt_link, slicer_offset_v=OFFSETS_V)
    receiver.set_codes(40, 32, 32)
    before = receiver.decide(bits, 600, 256)
    receiver.set_codes(40, 20, 44)
    after = receiver.slice()
    assert np.array_equal(before, fresh_decisions(tt_link, bits, 600, 256, (40, 32, 32)))
    assert np.array_equal(after, fresh_decisions(tt_link, bits, 600, 256, (40, 20, 44)))
    assert not np.array_equal(before, after)


def test_batch_is_kept_at_a_reference_change_and_dropped_at_a_trim_change(tt_link):
    bits = prbs.prbs9(3000)
    receiver = offset_samples.SlicedReceiver(tt_link, slicer_offset_v=OFFSETS_V)
    receiver.set_codes(40, 32, 32)
    decisions = offset_samples.SlicedDecisions(receiver)
    decisions.byte(600, bits)
    receiver.set_codes(40, 20, 44)
    decisions.codes_changed()
    size = decisions.values.size
    assert decisions.bytes == training.rx_bytes(fresh_decisions(tt_link, bits, 600, size, (40, 20, 44)))
    receiver.set_codes(41, 20, 44)
    decisions.codes_changed()
    assert decisions.values is None and decisions.size == offset_samples.TRIM_STEP_BATCH


def test_slicing_before_any_decision_fails(tt_link):
    with pytest.raises(ModelError):
        offset_samples.SlicedReceiver(tt_link).slice()


def test_report_prints_the_spacing_figures_of_the_seeds():
    samples = []
    for seed in (1, 2, 3):
        sample = offset.Sample(seed=seed, offset_v={"a": 0.001, "b": -0.002},
                               taps_v={"a": np.linspace(0, 0.5, 64), "b": np.linspace(0, 0.5, 64)},
                               clock_shift_s={"a": 0.0, "b": 0.0}, tree_drop_v={"a": 1e-5, "b": 2e-5},
                               codes={"trim": 40, "ref_a": 30, "ref_b": 31}, exact=set(),
                               residual_v={"a": 0.001 * seed, "b": -0.001})
        samples.append(sample)
    checks = {"reference_v": 0.2, "nominal_tap_error_v": 1e-4,
              "spacing_s": {1: 1.5e-12, 2: -2.5e-12, 3: 2.0e-12}, "shared_s": {1: 0.3e-12, 2: -0.1e-12, 3: 0.4e-12},
              "nominal_path": {"spacing": 0.2e-12, "ckp": 330e-12, "ckn": 392e-12, "high": 62.4e-12},
              "rx_shifts_s": {1: 0.1e-12, 2: -0.2e-12, 3: 0.0}, "cpu_parts_s": {"spacing": 100.0}}
    figures = dict(line.split(" = ") for line in offset.report(samples, 0.025, checks, 200.0) if " = " in line)
    assert float(figures["spacing_worst_ps"]) == pytest.approx(-2.5)
    assert float(figures["spacing_min_ps"]) == pytest.approx(-2.5)
    assert float(figures["spacing_max_ps"]) == pytest.approx(2.0)
    assert float(figures["spacing_samples"]) == 3
    assert float(figures["spacing_shared_worst_ps"]) == pytest.approx(0.4)
    assert float(figures["spacing_nominal_ps"]) == pytest.approx(0.2)
    assert float(figures["worst_mv"]) == pytest.approx(3.0)
    assert float(figures["cpu_s_spacing"]) == pytest.approx(100.0)
