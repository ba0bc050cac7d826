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


def test_logic_resets_leave_between_the_edges_they_meet():
    data = {"tx_ck2_rise_s": [1.322e-9], "ck8_rise0_s": 0.5e-9,
            "trim": {"codes": [40], "ckp_delay_s": [199.3e-12], "ckn_delay_s": [138.7e-12]}}
    codes = lane.Codes(trim=40, ref_a=32, ref_b=32, slip=0, first_sample_phase=0, source="test")
    timeline = lane.Timeline()
    framing = lane.pipeline.release_between_edges(data, 40, timeline.rx_release_after_s)
    tx_release_s, rx_release_s = lane.logic_releases(data, codes, framing, timeline)
    # half a ck2 period after the second tx_ck2 rise
    assert tx_release_s == pytest.approx(1.322e-9 + 500e-12 + 250e-12)
    # two samples before the rx_ck2 rise that ends the RX logic reset
    rise_sample = framing.first_sample + 3 + 8 * timeline.rx_logic_release_bytes
    assert rx_release_s == pytest.approx(
        lane.pipeline.sample_time_s(data, 40, rise_sample) - 2 * lane.UI_S)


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
