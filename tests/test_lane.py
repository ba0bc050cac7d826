import numpy as np
import pytest

from stolvo import lane, measure


def evaluate(expression, time_s):
    names = {"tanh": np.tanh, "floor": np.floor, "u": lambda x: np.where(x > 0, 1.0, 0.0),
             "time": np.asarray(time_s, dtype=float)}
    return eval(expression, {"__builtins__": {}}, names)


def test_byte_sources_launch_each_bit_after_its_edge():
    edges_s = np.array([1e-9, 1.5e-9, 2e-9])
    values = np.array([0x01, 0x80, 0x00])
    expressions = lane.byte_sources(edges_s, values, 100e-12, 0.7, edge_s=10e-12)
    time_s = np.arange(0, 2.5e-9, 0.1e-12)
    bit0 = evaluate(expressions[0], time_s)
    bit7 = evaluate(expressions[7], time_s)
    # bit 0 rises 100 ps after the first edge and falls 100 ps after the second
    assert measure.crossing_times(time_s, bit0, 0.35, "rise") == pytest.approx([1.105e-9], abs=0.01e-12)
    assert measure.crossing_times(time_s, bit0, 0.35, "fall") == pytest.approx([1.605e-9], abs=0.01e-12)
    # bit 7 rises with the second byte only
    assert measure.crossing_times(time_s, bit7, 0.35, "rise") == pytest.approx([1.605e-9], abs=0.01e-12)
    assert expressions[3] == "0"


def test_read_words_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "received_words.txt"
    path.write_text("1000 4201\n2000 zz\n")
    with pytest.raises(SystemExit):
        lane.read_words(path, 0.0)


def test_read_words_skips_words_before_the_settling_time(tmp_path):
    path = tmp_path / "received_words.txt"
    path.write_text("1000 0000\n7000 4201\n8000 390c\n")
    times_s, words = lane.read_words(path, 6.5e-9)
    assert list(words) == [0x4201, 0x390C]
    assert times_s[0] == pytest.approx(7e-9)


def test_read_words_needs_its_file(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_words(tmp_path / "missing.txt", 0.0)


def test_trim_ties_form_a_thermometer_code():
    lines = lane.trim_ties(3, "vdd_bench")
    assert len(lines) == 80
    assert all("TIEHI" in line for line in lines[:3])
    assert all("TIELO" in line for line in lines[3:])


def test_code_ties_put_bit_zero_first():
    lines = lane.code_ties("ref_a", 0b000101, 6, "vdd_bench")
    assert ["TIEHI" in line for line in lines] == [True, False, True, False, False, False]


def test_bits_source_holds_each_bit_for_one_ui():
    lines = lane.bits_source("agg", "agg_src", [1, 1, 0], 62.5e-12, 0.7, 10e-12, 0.0)
    assert lines[0].startswith("bagg agg_src 0 v=")
    expression = " ".join([lines[0].split("v=", 1)[1]] + [line[2:] for line in lines[1:]])
    time_s = np.arange(0, 0.3e-9, 0.1e-12)
    volts = evaluate(expression, time_s)
    # rise at 0, held for two UI, fall at the start of the third
    assert measure.crossing_times(time_s, volts, 0.35, "rise") == pytest.approx([5e-12], abs=0.01e-12)
    assert measure.crossing_times(time_s, volts, 0.35, "fall") == pytest.approx([130e-12], abs=0.01e-12)


def test_release_source_falls_once_after_its_release():
    lines = lane.release_source("div_rst", "div_rst_src", 0.7, 1.1875e-9)
    expression = " ".join([lines[0].split("v=", 1)[1]] + [line[2:] for line in lines[1:]])
    time_s = np.arange(0, 2e-9, 0.1e-12)
    volts = evaluate(expression, time_s)
    assert volts[0] == pytest.approx(0.7)
    assert measure.crossing_times(time_s, volts, 0.35, "fall") == pytest.approx([1.195e-9], abs=0.01e-12)


# ROUTED CLOCK INSERTION

def test_insertion_delays_follow_the_flow_corner_of_the_lane_corner(monkeypatch):
    monkeypatch.setitem(lane.ROUTED_INSERTION_PS, "tt", {"tx_ck2": 30.0, "tx_ck1": 35.0, "rx_ck2": 55.0})
    monkeypatch.setitem(lane.ROUTED_INSERTION_PS, "ss", {"tx_ck2": 40.0, "tx_ck1": 45.0, "rx_ck2": 75.0})
    assert lane.insertion_delays_ps("tt") == {"tx_ck2": 30, "tx_ck1": 35, "rx_ck2": 55}
    assert lane.insertion_delays_ps("ss_cold") == lane.insertion_delays_ps("ss")
    assert lane.insertion_delays_ps("ss") == {"tx_ck2": 40, "tx_ck1": 45, "rx_ck2": 75}


def test_insertion_table_covers_every_flow_corner_and_clock():
    assert set(lane.FLOW_CORNER.values()) == set(lane.ROUTED_INSERTION_PS)
    for delays_ps in lane.ROUTED_INSERTION_PS.values():
        assert set(delays_ps) == {"tx_ck2", "tx_ck1", "rx_ck2", "rx_ck1"}


def test_insertion_delays_round_to_the_logic_time_step(monkeypatch):
    monkeypatch.setitem(lane.ROUTED_INSERTION_PS, "tt", {"tx_ck2": 30.4, "tx_ck1": 35.6, "rx_ck2": 55.0})
    assert lane.insertion_delays_ps("tt") == {"tx_ck2": 30, "tx_ck1": 36, "rx_ck2": 55}


def test_insertion_delays_need_a_flow_corner():
    with pytest.raises(SystemExit, match="no flow corner"):
        lane.insertion_delays_ps("ff_hot_low")


@pytest.mark.parametrize("delays_ps", [
    {"tx_ck2": 30.0, "tx_ck1": 35.0},
    {"tx_ck2": 30.0, "tx_ck1": 35.0, "rx_ck2": "55"},
    {"tx_ck2": 30.0, "tx_ck1": -1.0, "rx_ck2": 55.0},
    {"tx_ck2": 30.0, "tx_ck1": 35.0, "rx_ck2": 260.0},
    {"tx_ck2": 30.0, "tx_ck1": 35.0, "rx_ck2": True},
    None,
])
def test_insertion_delays_refuse_a_garbled_table(monkeypatch, delays_ps):
    monkeypatch.setitem(lane.ROUTED_INSERTION_PS, "tt", delays_ps)
    with pytest.raises(SystemExit):
        lane.insertion_delays_ps("tt")


def test_logic_parameters_set_each_tree_delay():
    parameters = lane.logic_parameters(6, 0x1A5, {"tx_ck2": 40, "tx_ck1": 45, "rx_ck2": 75})
    assert parameters == ["-Plane_logic.SLIP=6", "-Plane_logic.SEED=421",
                          "-Plane_logic.TX_CK2_INSERTION=40", "-Plane_logic.TX_CK1_INSERTION=45",
                          "-Plane_logic.RX_CK2_INSERTION=75"]


def test_read_bytes_keeps_the_edges_from_the_first_one_after_release(tmp_path):
    (tmp_path / "tx_bytes.txt").write_text("3 00\n1322 00\n1822 01\n2322 42\n")
    edges_s, values = lane.read_bytes(tmp_path, 1.322e-9)
    assert list(values) == [0x00, 0x01, 0x42]
    assert edges_s[0] == pytest.approx(1.322e-9)


def test_read_bytes_refuses_a_garbled_line(tmp_path):
    (tmp_path / "tx_bytes.txt").write_text("1322 00\n1822\n")
    with pytest.raises(SystemExit):
        lane.read_bytes(tmp_path, 1.322e-9)


def test_read_bytes_needs_its_file(tmp_path):
    with pytest.raises(SystemExit):
        lane.read_bytes(tmp_path, 1.322e-9)


def test_logic_lines_hold_one_instance_behind_resistors_and_kit_gates():
    logic = lane.LogicRun(program="lane_logic.vvp", tx_release_s=2.07e-9, rx_release_s=3.7e-9)
    lines = lane.logic_lines(0.7, logic)
    assert sum(line.startswith("alogic ") for line in lines) == 1
    instance = next(line for line in lines if line.startswith("alogic "))
    # the most significant bit of each vector comes first
    assert instance.startswith("alogic [d_tx_rst d_tx_ck1 d_tx_ck2 d_rx_rst d_rx_ck2 d_rx7 ")
    assert "[d_tx7 " in instance and instance.rstrip().endswith("d_word0] null lane_logic")
    for bit in range(8):
        assert f"rdac_tx_d{bit} tx_dac{bit} tx_gate{bit} {{1k*res_scale}}" in lines
        assert f"xbuf1_tx_d{bit} vss vdd_bench tx_gate{bit} tx_d{bit}_b INVx2_ASAP7_75t_R" in lines
    assert not any(line.startswith("v") and ("tx_d" in line or "rx_d" in line) for line in lines)


def test_each_clock_bridge_carries_its_insertion_delay():
    logic = lane.LogicRun(program="lane_logic.vvp", tx_release_s=2.07e-9, rx_release_s=3.7e-9,
                          insertion_ps={"tx_ck2": 70, "tx_ck1": 172, "rx_ck2": 96})
    lines = lane.logic_lines(0.7, logic)
    for clock, delay_ps in (("tx_ck2", 71), ("tx_ck1", 173), ("rx_ck2", 97)):
        model = next(line for line in lines if line.startswith(f".model bridge_{clock} "))
        assert f"rise_delay={delay_ps}p fall_delay={delay_ps}p" in model
        assert f"alogic_in_{clock} [{clock}] [d_{clock}] bridge_{clock}" in lines
    shared = next(line for line in lines if line.startswith("alogic_in "))
    assert "ck" not in shared
    assert "rise_delay=1p" in next(line for line in lines if line.startswith(".model bridge_in "))


def release_case():
    data = {"tx_ck2_rise_s": [1.322e-9], "ck8_rise0_s": 0.5e-9,
            "trim": {"codes": [40], "ckp_delay_s": [199.3e-12], "ckn_delay_s": [138.7e-12]}}
    codes = lane.Codes(trim=40, ref_a=32, ref_b=32, slip=0, first_sample_phase=0, source="test")
    timeline = lane.Timeline()
    framing = lane.pipeline.release_between_edges(data, 40, timeline.rx_release_after_s)
    return data, codes, timeline, framing


def test_logic_resets_leave_between_the_edges_they_meet():
    data, codes, timeline, framing = release_case()
    tx_release_s, rx_release_s = lane.logic_releases(data, codes, framing, timeline)
    # half a ck2 period after the first tx_ck2 rise, which resets the TX logic
    assert tx_release_s == pytest.approx(1.322e-9 + 250e-12)
    # two samples before the rx_ck2 rise that ends the RX logic reset, after two in reset
    assert timeline.rx_logic_release_bytes == 2
    rise_sample = framing.first_sample + 3 + 8 * 2
    assert rx_release_s == pytest.approx(
        lane.pipeline.sample_time_s(data, 40, rise_sample) - 2 * lane.UI_S)


def test_logic_resets_move_with_the_tree_edges():
    data, codes, timeline, framing = release_case()
    plain = lane.logic_releases(data, codes, framing, timeline)
    moved = lane.logic_releases(data, codes, framing, timeline,
                                {"tx_ck2": 40, "tx_ck1": 45, "rx_ck2": 75})
    assert moved[0] - plain[0] == pytest.approx(40e-12)
    assert moved[1] - plain[1] == pytest.approx(75e-12)


def test_preset_levels_map_the_block_nodes_into_the_lane(tmp_path):
    path = tmp_path / "preset_op.txt"
    path.write_text("iref = 3.37e-01\nref_a = 2.07e-01\nref_b = 2.06e-01\nref_a5 = 7.0e-01\n"
                    "xref.tap63 = 4.03e-01\nxref.a_level1_0 = 6.3e-03\nxclkrx.bias = 3.37e-01\n"
                    "xclkrx.amp = 3.38e-01\nxclkrx.stage_1 = 3.37e-01\nckr = 5.2e-01\n"
                    "n.xref.nbias_diode#di = 2.0e-08\n")
    levels_v = lane.preset_levels(path)
    assert levels_v["xrx.ref_a"] == pytest.approx(0.207)
    assert levels_v["xrx.ref_b"] == pytest.approx(0.206)
    assert levels_v["xrx.xref.a_level1_0"] == pytest.approx(6.3e-3)
    assert levels_v["ref_a5"] == pytest.approx(0.7)
    assert levels_v["xrx.xclkrx.amp"] == pytest.approx(0.338)
    # the restoring stages, the output and the device-internal nodes are left to start at 0 V
    assert "xrx.xclkrx.stage_1" not in levels_v and "ckr" not in levels_v
    assert not any("#" in name for name in levels_v)


def test_preset_levels_refuse_a_garbled_line(tmp_path):
    path = tmp_path / "preset_op.txt"
    path.write_text("iref = 3.37e-01\nref_a = nan?\n")
    with pytest.raises(SystemExit):
        lane.preset_levels(path)


def test_preset_levels_need_the_references_and_the_self_bias(tmp_path):
    path = tmp_path / "preset_op.txt"
    path.write_text("iref = 3.37e-01\nref_a = 2.07e-01\nref_b = 2.06e-01\nxref.tap63 = 4.03e-01\n")
    with pytest.raises(SystemExit):
        lane.preset_levels(path)
    with pytest.raises(SystemExit):
        lane.preset_levels(tmp_path / "missing.txt")


# PLAN

def plan_data(boundary_shift_s=0.0):
    """Corner data whose sample k decides serial bit k at the middle of its unit interval."""
    ui_s = lane.UI_S
    rise_v = [0.0] * 200 + [0.4] * 100
    return {"first_bit_boundary_s": 0.72e-9 - 100e-12 - ui_s / 2 + boundary_shift_s,
            "tx_ck2_rise_s": [0.82e-9, 1.32e-9], "ck8_rise0_s": 0.52e-9,
            "edges": {"rise_v": rise_v, "fall_v": rise_v[::-1]}, "step_s": 0.5e-12,
            "trim": {"codes": list(range(81)), "ckp_delay_s": [0.2e-9] * 81,
                     "ckn_delay_s": [0.2e-9] * 81}}


PLAN_TIMELINE = lane.Timeline(rx_release_after_s=0.9e-9)


def plan_codes(first_sample_phase):
    return lane.Codes(trim=40, ref_a=23, ref_b=23, slip=6, first_sample_phase=first_sample_phase,
                      source="test")


def test_plan_compares_from_the_first_prbs_word():
    plan = lane.plan_lane(plan_data(), plan_codes(10), PLAN_TIMELINE, 9)
    # released before sample 10, whose word on rise 7 starts at sample 24, the first PRBS9 bit
    assert plan.framing.first_sample == 10
    assert plan.first_word_rise == 7
    assert plan.first_compared_bit == 24 == plan.first_prbs_bit
    assert plan.word_rises.tolist() == list(range(7, 25, 2))
    assert plan.compared_bits == 144
    assert plan.bits_before_compared == 35
    # the last word loads on rise 23 and is logged on rise 24, sample 10 + 3 + 192
    assert plan.stop_s == pytest.approx(0.72e-9 + 206 * lane.UI_S + 100e-12)


def test_plan_stops_later_by_the_rx_ck2_insertion_delay():
    plain = lane.plan_lane(plan_data(), plan_codes(10), PLAN_TIMELINE, 9)
    moved = lane.plan_lane(plan_data(), plan_codes(10), PLAN_TIMELINE, 9, rx_insertion_s=75e-12)
    assert moved.stop_s - plain.stop_s == pytest.approx(75e-12)
    assert moved.word_rises.tolist() == plain.word_rises.tolist()


def test_plan_waits_for_the_prbs_bits_of_a_late_transmitter():
    plan = lane.plan_lane(plan_data(boundary_shift_s=16 * lane.UI_S), plan_codes(10),
                          PLAN_TIMELINE, 9)
    assert plan.first_word_rise == 9
    assert plan.first_compared_bit == 24
    assert plan.bits_before_compared == 35 + 16


def test_plan_refuses_words_off_the_sent_words():
    with pytest.raises(SystemExit):
        lane.plan_lane(plan_data(), plan_codes(12), PLAN_TIMELINE, 9)


# RECEIVED WORDS

def test_words_on_rises_take_the_word_logged_after_each_rise():
    rises_s = 1e-9 + 0.5e-9 * np.arange(10)
    word_times_s = rises_s[[3, 5, 7]] + 25e-12
    words = np.array([0x1111, 0x2222, 0x3333])
    assert lane.words_on_rises(word_times_s, words, rises_s, [5, 7]).tolist() == [0x2222, 0x3333]
    with pytest.raises(measure.TooFewBitsError):
        lane.words_on_rises(word_times_s, words, rises_s, [7, 9])
    with pytest.raises(measure.TooFewBitsError):
        lane.words_on_rises(np.append(word_times_s, rises_s[7] + 40e-12), np.append(words, 0x4444),
                            rises_s, [7])


def test_sent_word_bits_count_eight_bits_a_tx_ck2_edge():
    first_edge_s = 0.82e-9
    times_s = first_edge_s + 0.5e-9 * np.array([3, 5, 7]) + 20e-12
    assert lane.sent_word_bits(times_s, first_edge_s).tolist() == [24, 40, 56]


def test_first_rise_must_be_the_planned_one():
    plan = lane.plan_lane(plan_data(), plan_codes(10), PLAN_TIMELINE, 9)
    planned_s = 0.72e-9 + (10 + 3) * lane.UI_S
    lane.check_first_rise(np.array([planned_s + 40e-12]), plan_data(), plan_codes(10), plan)
    with pytest.raises(measure.MeasurementError):
        lane.check_first_rise(np.array([planned_s + 8 * lane.UI_S]), plan_data(), plan_codes(10), plan)
    with pytest.raises(measure.NoCrossingError):
        lane.check_first_rise(np.array([]), plan_data(), plan_codes(10), plan)


# LOGIC CLOCKS

def test_delays_after_edges_count_from_the_latest_edge_before():
    edges_s = 1e-9 + 0.5e-9 * np.arange(4)
    later_s = edges_s[[0, 2, 3]] + np.array([40e-12, 42e-12, 41e-12])
    assert lane.delays_after_edges_s(edges_s, later_s) == pytest.approx([40e-12, 42e-12, 41e-12])
    with pytest.raises(measure.MeasurementError):
        lane.delays_after_edges_s(edges_s, [0.9e-9])
    with pytest.raises(measure.NoCrossingError):
        lane.delays_after_edges_s(edges_s, [])


def test_logic_clock_must_lie_one_insertion_delay_after_its_edge():
    assert lane.logic_clock_failure("rx_ck2", np.array([75.4e-12, 76.9e-12]), 75) is None
    assert "rx_ck2" in lane.logic_clock_failure("rx_ck2", np.array([75.4e-12, 96e-12]), 75)
    # a logic built without the delay sees the edge at once
    assert lane.logic_clock_failure("tx_ck2", np.array([1.5e-12, 2e-12]), 40) is not None


def test_ck1_sample_holds_while_the_ck1_tree_edge_trails(capsys):
    delays_ps = {"tx_ck2": 30, "tx_ck1": 35, "rx_ck2": 55}
    assert lane.check_ck1_sample(np.array([29.3e-12, 34.8e-12]), delays_ps) == []
    printed = capsys.readouterr().out
    assert "tx_ck1_lag_ps = 29.30" in printed
    # the port edge comes inside the tx_ck2 tree, so the routed path needs holding
    assert "held 0.7 ps" in printed
    assert lane.check_ck1_sample(np.array([50e-12]), delays_ps) == []
    assert "held" not in capsys.readouterr().out


def test_ck1_sample_fails_when_the_ck1_tree_edge_leads():
    failures = lane.check_ck1_sample(np.array([20e-12]), {"tx_ck2": 45, "tx_ck1": 20, "rx_ck2": 55})
    assert len(failures) == 1 and "5.0 ps" in failures[0]


# EYES OVER EVERY DECIDED BIT

def pad_waves(bits, centre0_s, dent_index=None, dent_v=0.3, high_v=0.4, edge_s=20e-12):
    ui_s = lane.UI_S
    time_s = np.arange(0.0, centre0_s + (bits.size + 1) * ui_s, 0.5e-12)
    levels_v = high_v * bits.astype(float)
    if dent_index is not None:
        levels_v[dent_index] = dent_v
    boundaries_s = centre0_s - ui_s / 2 + ui_s * np.arange(bits.size)
    points_s = np.ravel(np.column_stack([boundaries_s + edge_s / 2, boundaries_s + ui_s - edge_s / 2]))
    pad_v = np.interp(time_s, points_s, np.repeat(levels_v, 2))
    reference = np.full(time_s.size, high_v / 2)
    return {"time": time_s, lane.PROBES["rx_pad"]: pad_v,
            lane.PROBES["ref_a"]: reference, lane.PROBES["ref_b"]: reference}


def eye_case(dent_index):
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 200).astype(np.int8)
    bits[190] = bits[191] = 1
    centre0_s = 1e-9
    waves = pad_waves(bits, centre0_s, dent_index)
    centres_s = centre0_s + lane.UI_S * np.arange(bits.size)
    instants = {"a": lane.decided_instants(centres_s[0::2], centre0_s, 24, waves["time"][-1]),
                "b": lane.decided_instants(centres_s[1::2], centre0_s, 24, waves["time"][-1])}
    return waves, instants, bits, centre0_s


def test_decided_instants_run_from_the_first_prbs_bit_to_the_end_of_the_scan():
    centre0_s = 1e-9
    centres_s = centre0_s + lane.UI_S * np.arange(200)
    end_s = centres_s[-1] - 0.5 * lane.UI_S
    kept = lane.decided_instants(centres_s[0::2], centre0_s, 24, end_s)
    # bits 24 to 196; bit 198 lies less than one UI before the end
    assert kept.size == (196 - 24) // 2 + 1
    assert kept[0] == pytest.approx(centres_s[24])


@pytest.mark.parametrize("dent_index, low_slicer", [(190, "a"), (191, "b")])
def test_eye_counts_every_decision_and_sees_a_late_weak_bit(dent_index, low_slicer, capsys):
    waves, instants, bits, centre0_s = eye_case(dent_index)
    grid_s = waves["time"]
    eyes, model_eyes = lane.slicer_eyes(waves, grid_s, waves[lane.PROBES["rx_pad"]], instants,
                                        bits, centre0_s)
    for slicer in ("a", "b"):
        assert eyes[slicer].ones + eyes[slicer].zeros == instants[slicer].size
        assert model_eyes[slicer] == eyes[slicer]
    other = "b" if low_slicer == "a" else "a"
    # bit 190 or 191, near the end of the run, sets one slicer's height
    assert eyes[low_slicer].height_v == pytest.approx(0.3, abs=1e-3)
    assert eyes[other].height_v == pytest.approx(0.4, abs=1e-3)
    lane.print_lane_eyes(eyes, model_eyes)
    printed = capsys.readouterr().out
    assert f"eye_decisions_a = {instants['a'].size}" in printed
    assert f"eye_decisions_b = {instants['b'].size}" in printed
    assert "eye_height_mv = 300.00" in printed
    assert f"note: lowest eye on slicer {low_slicer}" in printed


def test_eye_needs_decisions_of_each_slicer():
    waves, instants, bits, centre0_s = eye_case(None)
    instants["b"] = instants["b"][:0]
    with pytest.raises(measure.TooFewBitsError):
        lane.slicer_eyes(waves, waves["time"], waves[lane.PROBES["rx_pad"]], instants, bits, centre0_s)


# TX AND RX ERRORS ON EVERY COMPARED BIT

def split_case():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 200).astype(np.int8)
    centre0_s = 1e-9
    waves = pad_waves(bits, centre0_s)
    first_bits = np.array([24, 40, 56])
    words = np.array([int(np.dot(bits[first:first + 16], 1 << np.arange(16))) for first in first_bits])
    return waves, bits, centre0_s, first_bits, words


def test_split_counts_every_compared_bit_in_serial_order():
    waves, bits, centre0_s, first_bits, words = split_case()
    boundary0_s = centre0_s - lane.UI_S / 2
    split, found_s = lane.split_at_pad(waves["time"], waves[lane.PROBES["rx_pad"]], boundary0_s,
                                       first_bits, bits, words, 0.2)
    assert (split.bits, split.tx_errors, split.rx_errors) == (48, 0, 0)
    assert found_s == pytest.approx(centre0_s, abs=3e-12)
    # the received words read most significant bit first would differ
    reversed_words = [int(f"{word:016b}"[::-1], 2) for word in words]
    split, _ = lane.split_at_pad(waves["time"], waves[lane.PROBES["rx_pad"]], boundary0_s,
                                 first_bits, bits, reversed_words, 0.2)
    assert split.rx_errors > 0


def test_split_puts_a_wrong_received_bit_on_the_receiver():
    waves, bits, centre0_s, first_bits, words = split_case()
    words[2] ^= 1 << 15
    split, _ = lane.split_at_pad(waves["time"], waves[lane.PROBES["rx_pad"]],
                                 centre0_s - lane.UI_S / 2, first_bits, bits, words, 0.2)
    assert (split.bits, split.tx_errors, split.rx_errors) == (48, 0, 1)


def test_split_needs_a_received_word_for_each_sent_word():
    waves, bits, centre0_s, first_bits, words = split_case()
    with pytest.raises(measure.InvalidInputError):
        lane.split_at_pad(waves["time"], waves[lane.PROBES["rx_pad"]], centre0_s - lane.UI_S / 2,
                          first_bits, bits, words[:2], 0.2)


# CO-SIMULATION STEPS BACK

def test_cosim_reversals_known_answer():
    text = ("Error: time reversal (8.985e-09->8.983811051e-09) in Icarus Shim VPI!\n"
            "Error: time reversal (9.132e-09->9.130703643e-09) in Icarus Shim VPI!\n")
    assert lane.cosim_reversals_s(text) == pytest.approx([1.188949e-12, 1.296357e-12], rel=1e-5)


def test_other_errors_are_not_reversals():
    assert lane.cosim_reversals_s("Error: no such vector v(x)\n") == []


def test_a_long_step_back_fails_and_a_short_one_is_reported(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "lane.sp"
    deck.write_text("* empty\n")

    def fake_run(text):
        def run(*args, **kwargs):
            kwargs["stdout"].write(text)
            return subprocess.CompletedProcess(args, 0)
        return run

    import subprocess
    monkeypatch.setattr(lane.subprocess, "run", fake_run(
        "Error: time reversal (8.985e-09->8.983811051e-09) in Icarus Shim VPI!\n"))
    lane.run_ngspice(deck)
    assert "step back 1 times, at most 1.19 ps" in capsys.readouterr().out
    monkeypatch.setattr(lane.subprocess, "run", fake_run(
        "Error: time reversal (8.985e-09->8.980e-09) in Icarus Shim VPI!\n"))
    with pytest.raises(SystemExit, match="5.00 ps"):
        lane.run_ngspice(deck)
    monkeypatch.setattr(lane.subprocess, "run", fake_run(
        "Error: time reversal (8.985e-09->8.984e-09) in Icarus Shim VPI!\nError: singular matrix\n"))
    with pytest.raises(SystemExit, match="ngspice failed"):
        lane.run_ngspice(deck)
