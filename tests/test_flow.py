import json

import pytest

from stolvo import flow

LATENCY = """
Clock rx_ck1
rise -> rise
    min     max
  20.00   20.00 source latency
 221.40         network latency u1/CLK
         243.90 network latency u2/CLK
---------------
 241.40  263.90 latency
          22.50 skew

fall -> fall
    min     max
  20.00   20.00 source latency
 201.00         network latency u1/CLK
         230.00 network latency u2/CLK
---------------
 221.00  250.00 latency
          29.00 skew

"""


def latency_report(values):
    text = ""
    for clock, (least, greatest) in values.items():
        text += (f"Clock {clock}\nrise -> rise\n    min     max\n   0.00    0.00 source latency\n"
                 f" {least:.2f}         network latency a/CLK\n"
                 f"         {greatest:.2f} network latency b/CLK\n---------------\n\n"
                 "fall -> fall\n    min     max\n   0.00    0.00 source latency\n"
                 "  1.00         network latency a/CLK\n          2.00 network latency b/CLK\n\n")
    return text


def sta_report(setup=12.5, hold=3.25, late=1.05, early=0.95):
    clocks = {"tx_ck2": (20.0, 25.0), "tx_ck1": (30.0, 35.0), "rx_ck2": (70.0, 76.5),
              "rx_ck1": (220.0, 243.9)}
    return (f"derate_late = {late:.5f}\nderate_early = {early:.5f}\n"
            f"setup_slack_ps = {setup}\nsetup_endpoint = a/D\nhold_slack_ps = {hold}\n"
            "hold_endpoint = b/D\nmax_slack_ps rx_ck1 = 40.00\n"
            "port_max_slack_ps tx_d = 31.00\nport_min_slack_ps tx_d = 8.00\n"
            "port_max_slack_ps rx_d = 120.00\nport_min_slack_ps rx_d = 300.00\n"
            + latency_report(clocks) + "end of report\n")


# LATENCY

def test_latency_takes_the_rising_edge_least_and_greatest():
    text = LATENCY + latency_report({"tx_ck2": (1, 2), "tx_ck1": (1, 2), "rx_ck2": (1, 2)})
    assert flow.parse_clock_latency(text)["rx_ck1"] == (221.4, 243.9)


def test_latency_with_a_clock_missing_fails():
    with pytest.raises(flow.FlowError, match="tx_ck2"):
        flow.parse_clock_latency(LATENCY)


def test_latency_with_one_network_line_fails():
    garbled = LATENCY.replace("         243.90 network latency u2/CLK\n", "", 1)
    with pytest.raises(flow.FlowError, match="garbled"):
        flow.parse_clock_latency(garbled)


# TIMING REPORT

def test_timing_report_known_figures():
    figures = flow.parse_sta(sta_report())
    assert figures["setup_slack_ps"] == 12.5
    assert figures["hold_slack_ps"] == 3.25
    assert figures["port_max_slack_ps:tx_d"] == 31.0
    assert figures["port_min_slack_ps:rx_d"] == 300.0
    assert figures["insertion_ps"]["rx_ck2"] == (70.0, 76.5)


def test_timing_report_cut_short_fails():
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.parse_sta(sta_report().replace("end of report\n", ""))


def test_timing_report_without_port_section_fails():
    text = sta_report().replace("port_max_slack_ps rx_d = 120.00\n", "")
    with pytest.raises(flow.FlowError, match="port_max_slack_ps:rx_d"):
        flow.parse_sta(text)


def test_timing_report_with_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="setup_slack_ps"):
        flow.parse_sta(sta_report(setup="INF?"))


# FIGURES

def test_derate_is_read_back_as_five_percent():
    corners = {"ss": flow.parse_sta(sta_report()), "ff": flow.parse_sta(sta_report())}
    assert flow.derate_pct(corners) == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_derate_takes_the_smaller_in_either_order(order):
    weak = flow.parse_sta(sta_report(late=1.025))
    full = flow.parse_sta(sta_report(early=0.94))
    corners = dict(zip(order, (weak, full)))
    assert flow.derate_pct(corners) == pytest.approx(2.5, abs=1e-6)


def test_a_derate_that_speeds_up_late_paths_is_negative():
    corners = {"ss": flow.parse_sta(sta_report(late=0.95))}
    assert flow.derate_pct(corners) == pytest.approx(-5.0, abs=1e-6)


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_slack_in_either_order(order):
    low = flow.parse_sta(sta_report(setup=-40.0))
    high = flow.parse_sta(sta_report(setup=80.0))
    corners = dict(zip(order, (low, high)))
    assert flow.worst_slack_ns(corners, "setup_slack_ps") == pytest.approx(-0.040)


def test_insertion_inside_and_outside_the_window():
    corners = {"ss": flow.parse_sta(sta_report())}
    stated = {"ss": {"tx_ck2": 25.0, "tx_ck1": 35.0, "rx_ck2": 76.5, "rx_ck1": 243.9}}
    assert flow.insertion_misses(corners, stated, 10.0) == []
    early = {"ss": {**stated["ss"], "rx_ck2": 60.0}}
    late = {"ss": {**stated["ss"], "rx_ck2": 93.0}}
    assert flow.insertion_misses(corners, early, 10.0)[0].startswith("rx_ck2 at ss")
    assert flow.insertion_misses(corners, late, 10.0)[0].startswith("rx_ck2 at ss")


def test_insertion_for_a_corner_the_lane_does_not_state_fails():
    corners = {"ff": flow.parse_sta(sta_report())}
    with pytest.raises(flow.FlowError, match="ff"):
        flow.insertion_misses(corners, {"ss": {}}, 10.0)


# ROUTING

def route_log(count, antennas=0):
    return ("[INFO DRT-0199]   Number of violations = 118.\n"
            f"[INFO DRT-0199]   Number of violations = {count}.\n"
            f"[INFO ANT-0002] Found {antennas} net violations.\n")


def test_route_log_known_counts():
    assert flow.parse_route_log(route_log(0, antennas=3), 0) == 3


def test_route_log_that_disagrees_with_its_metrics_fails():
    with pytest.raises(flow.FlowError, match="ends at 2"):
        flow.parse_route_log(route_log(2), 0)


def test_route_log_without_antenna_check_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.parse_route_log("[INFO DRT-0199]   Number of violations = 0.\n", 0)


def test_route_metrics_without_the_count_fail(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"other": 1}))
    (tmp_path / "5_2_route.log").write_text(route_log(0))
    with pytest.raises(flow.FlowError, match="no count"):
        flow.route_violations(tmp_path)


def test_route_stage_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="route stage"):
        flow.route_violations(tmp_path)


def test_route_metrics_and_log_agree(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (tmp_path / "5_2_route.log").write_text(route_log(0, antennas=1))
    assert flow.route_violations(tmp_path) == (0, 1)


# STAGE TIMES

def test_stage_cpu_adds_user_and_system(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 9:50.00[h:]min:sec. CPU time: user 900.50 sys 10.25 (160%).\n")
    (tmp_path / "notes.log").write_text("CPU time: user 1.00 sys 1.00\n")
    assert flow.stage_cpu_s(tmp_path) == {"5_2_route": pytest.approx(910.75)}


def test_stage_cpu_without_logs_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="CPU"):
        flow.stage_cpu_s(tmp_path)


# CONSTRAINT CHECK

def test_constraints_that_read_clean_have_no_findings():
    text = "Warning 1212: lib line 3\nreading constraints\nconstraints checked\n"
    assert flow.constraint_findings(text) == []


def test_a_dropped_clock_reference_is_a_finding():
    text = ("reading constraints\nWarning 138: constraints.sdc line 40, clock arg 'c2' clock not found.\n"
            "constraints checked\n")
    assert flow.constraint_findings(text) == [
        "Warning 138: constraints.sdc line 40, clock arg 'c2' clock not found."]


def test_a_check_cut_short_fails():
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.constraint_findings("reading constraints\nWarning: x\n")
