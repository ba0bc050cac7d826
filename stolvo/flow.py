import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraints.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CHECK_SCRIPT = ROOT / "flow" / "check.tcl"
DESIGN = "stolvo_logic"
PLATFORM = "asap7"
VARIANT = "base"

DERATE = 0.05                  # early 0.95, late 1.05
CLOCKS = ("tx_ck2", "tx_ck1", "rx_ck2", "rx_ck1")
PORTS = ("tx_d", "rx_d")
# Timing corner -> the flow's list of its Liberty files. The rows take ss and ff; tt gives the
# insertion delays of the lane's tt corner only.
LIBRARIES = {"ss": "WC_LIB_FILES", "ff": "BC_LIB_FILES", "tt": "TC_NLDM_LIB_FILES"}
ROW_CORNERS = ("ss", "ff")
STA_MINUTES = 10


class FlowError(RuntimeError):
    """The flow or its timing could not run, or a report could not be read."""


# FOLDERS

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the stock flow")
    return Path(home)


def folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: Path(work) / name / tail for name in ("logs", "results", "reports")}


def make_command(work, *targets):
    return ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={CONFIG}", f"STOLVO_ROOT={ROOT}",
            f"WORK_HOME={Path(work).resolve()}", *targets]


# RUNS

def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_make(work, log, *targets):
    before = children_cpu_s()
    with open(log, "a") as handle:
        result = subprocess.run(make_command(work, *targets), stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}: {last_error(log)}")
    return children_cpu_s() - before


def run_flow(work, log):
    """Synthesis, the constraint check, then the stock flow to its final report. Returns the
    CPU seconds of all three."""
    Path(log).write_text("")
    cpu_s = run_make(work, log, "synth")
    cpu_s += check_constraints(work, Path(log).with_name("check.log"))
    return cpu_s + run_make(work, log)


def check_constraints(work, log):
    """Reads the constraints onto the synthesised netlist at the slow corner and fails on any
    warning, such as a clock name that matches nothing."""
    netlist = folders(work)["results"] / "1_2_yosys.v"
    if not netlist.exists():
        raise FlowError("synthesis wrote no netlist")
    variables = {"STOLVO_LIBS": " ".join(library_files(work, LIBRARIES["ss"])),
                 "STOLVO_NETLIST": str(netlist), "STOLVO_SDC": str(CONSTRAINTS)}
    text, cpu_s = run_tcl(CHECK_SCRIPT, variables, log, "the constraint check")
    findings = constraint_findings(text)
    if findings:
        raise FlowError(f"the constraints read with {len(findings)} findings, the first: {findings[0]}")
    return cpu_s


def run_tcl(script, variables, log, what):
    """One standalone OpenSTA run of a script of ours. Returns its output and CPU seconds."""
    before = children_cpu_s()
    try:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)],
                                env={**os.environ, **variables}, capture_output=True, text=True,
                                timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{what} did not end in {STA_MINUTES} minutes")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{what} stopped with exit code {result.returncode}")
    return result.stdout + result.stderr, children_cpu_s() - before


def constraint_findings(text):
    """Warnings and errors printed while the constraints were read and checked."""
    if "reading constraints" not in text or "constraints checked" not in text:
        raise FlowError("the constraint check is cut short")
    section = text.split("reading constraints", 1)[1].split("constraints checked", 1)[0]
    return [line.strip() for line in section.splitlines() if line.strip()]


def last_error(log):
    lines = Path(log).read_text(errors="replace").splitlines()
    errors = [line for line in lines if "ERROR" in line or "Error" in line]
    return errors[-1].strip() if errors else (lines[-1].strip() if lines else "empty log")


def library_files(work, variable):
    result = subprocess.run(make_command(work, f"print-{variable}"), capture_output=True, text=True)
    match = re.search(rf"^{variable}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow did not list {variable}")
    return match.group(1).split()


def run_sta(work, corner, log):
    """Standalone OpenSTA on the routed netlist and parasitics at one corner, with the derate."""
    results = folders(work)["results"]
    netlist, parasitics = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, parasitics):
        if not path.exists():
            raise FlowError(f"{path.name} was not written by the flow")
    variables = {"STOLVO_CORNER": corner,
                 "STOLVO_LIBS": " ".join(library_files(work, LIBRARIES[corner])),
                 "STOLVO_NETLIST": str(netlist), "STOLVO_SPEF": str(parasitics),
                 "STOLVO_SDC": str(CONSTRAINTS), "STOLVO_DERATE": str(DERATE)}
    return run_tcl(STA_SCRIPT, variables, log, f"timing at {corner}")


# REPORTS

def route_violations(logs):
    """Detailed-routing DRC violations from the route stage's metrics, checked against its log."""
    metrics_path, log_path = logs / "5_2_route.json", logs / "5_2_route.log"
    if not metrics_path.exists() or not log_path.exists():
        raise FlowError("the route stage left no metrics or no log")
    try:
        metrics = json.loads(metrics_path.read_text())
        count = int(metrics["detailedroute__route__drc_errors"])
    except (ValueError, KeyError, TypeError):
        raise FlowError("5_2_route.json holds no count of routing violations")
    return count, parse_route_log(log_path.read_text(errors="replace"), count)


def parse_route_log(text, count):
    """Antenna violations after routing. The last DRT-0199 count must equal the metric."""
    totals = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", text)
    if not totals:
        raise FlowError("the route log holds no count of violations")
    if int(totals[-1]) != count:
        raise FlowError(f"the route log ends at {totals[-1]} violations and its metrics at {count}")
    antennas = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", text)
    if not antennas:
        raise FlowError("the route log holds no antenna check")
    return int(antennas[-1])


STAGE_LINE = re.compile(r"CPU time: user ([\d.]+) sys ([\d.]+)")


def stage_cpu_s(logs):
    """CPU seconds of each stage of the flow from the closing line of its log."""
    times = {}
    for log in sorted(Path(logs).glob("[0-9]_*.log")):
        found = STAGE_LINE.findall(log.read_text(errors="replace"))
        if found:
            times[log.stem] = sum(float(user) + float(system) for user, system in found)
    if not times:
        raise FlowError("no stage log of the flow gives its CPU time")
    return times


STA_FIGURE = re.compile(r"^(\w+)(?: (\w+))? = (\S+)$")


def parse_sta(text):
    """Figures of one run of flow/sta.tcl, with the clock latencies from its closing report."""
    if "end of report" not in text:
        raise FlowError("the timing report is cut short")
    figures = {}
    for line in text.splitlines():
        match = STA_FIGURE.match(line.strip())
        if match:
            name, qualifier, value = match.groups()
            key = f"{name}:{qualifier}" if qualifier else name
            try:
                figures[key] = float(value)
            except ValueError:
                figures[key] = value
    needed = ["derate_late", "derate_early", "setup_slack_ps", "hold_slack_ps"]
    needed += [f"port_{delay}_slack_ps:{port}" for port in PORTS for delay in ("max", "min")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"the timing report lacks {', '.join(missing)}")
    for name in needed:
        if not isinstance(figures[name], float):
            raise FlowError(f"the timing report gives {name} as {figures[name]!r}")
    figures["insertion_ps"] = parse_clock_latency(text)
    return figures


def parse_clock_latency(text):
    """Network latency of each clock's rising edge at its sinks, least and greatest, in ps."""
    latency = {}
    for block in re.split(r"^Clock ", text, flags=re.M)[1:]:
        name = block.split(None, 1)[0]
        rise = block.split("fall -> fall")[0]
        if "rise -> rise" not in rise:
            continue
        values = re.findall(r"^\s*(-?[\d.]+)\s+network latency", rise, re.M)
        if len(values) != 2:
            raise FlowError(f"the latency report of {name} is garbled")
        latency[name] = (float(values[0]), float(values[1]))
    missing = [clock for clock in CLOCKS if clock not in latency]
    if missing:
        raise FlowError(f"the latency report lacks {', '.join(missing)}")
    return latency


# FIGURES

def derate_pct(corners):
    """Derate in force, read back from each run's path ratios: the smaller of late and early."""
    spans = []
    for figures in corners.values():
        spans += [figures["derate_late"] - 1.0, 1.0 - figures["derate_early"]]
    return 100.0 * min(spans)


def worst_slack_ns(corners, name):
    return min(figures[name] for figures in corners.values()) / 1000.0


def insertion_misses(corners, stated_ps, window_ps):
    """Clocks whose routed insertion delay lies further than window_ps from the lane's."""
    misses = []
    for corner, figures in corners.items():
        if corner not in stated_ps:
            raise FlowError(f"the lane states no insertion delays for {corner}")
        for clock in CLOCKS:
            routed_ps = figures["insertion_ps"][clock][1]
            if abs(routed_ps - stated_ps[corner][clock]) > window_ps:
                misses.append(f"{clock} at {corner}: routed {routed_ps:.1f} ps, "
                              f"lane {stated_ps[corner][clock]:.1f} ps")
    return misses


def lane_insertion():
    from stolvo import lane

    try:
        return lane.ROUTED_INSERTION_PS, lane.INSERTION_WINDOW_PS
    except AttributeError:
        raise FlowError("the lane states no routed insertion delays")


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="stolvo.flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--timing-only", action="store_true",
                        help="time the routed result already in --out")
    args = parser.parse_args(argv)
    work = Path(args.out).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    try:
        flow_cpu_s = 0.0 if args.timing_only else run_flow(work, work / "flow.log")
        logs = folders(work)["logs"]
        violations, antennas = route_violations(logs)
        corners, sta_cpu_s = {}, 0.0
        for corner in LIBRARIES:
            text, cpu_s = run_sta(work, corner, work / f"sta_{corner}.log")
            corners[corner] = parse_sta(text)
            sta_cpu_s += cpu_s
        stated_ps, window_ps = lane_insertion()
        misses = insertion_misses(corners, stated_ps, window_ps)
        stages = stage_cpu_s(logs)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    rows = {corner: corners[corner] for corner in ROW_CORNERS}
    print(f"violations = {violations + antennas}")
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {worst_slack_ns(rows, 'setup_slack_ps'):.4f}")
    print(f"hold_slack_ns = {worst_slack_ns(rows, 'hold_slack_ps'):.4f}")
    print(f"derate_pct = {derate_pct(rows):.3f}")
    for corner, figures in corners.items():
        print(f"note: at {corner} the worst setup endpoint is {figures.get('setup_endpoint')} "
              f"and the worst hold endpoint {figures.get('hold_endpoint')}")
        for name in ("setup_slack_ps", "hold_slack_ps"):
            print(f"{name}_{corner} = {figures[name]:.2f}")
        for port in PORTS:
            print(f"{port}_setup_slack_ps_{corner} = {figures[f'port_max_slack_ps:{port}']:.2f}")
            print(f"{port}_hold_slack_ps_{corner} = {figures[f'port_min_slack_ps:{port}']:.2f}")
        for clock in CLOCKS:
            least_ps, greatest_ps = figures["insertion_ps"][clock]
            print(f"insertion_{clock}_{corner}_ps = {greatest_ps:.2f}")
            print(f"insertion_{clock}_{corner}_least_ps = {least_ps:.2f}")
    for stage, cpu_s in stages.items():
        print(f"note: stage {stage} took {cpu_s:.0f} CPU s")
    print(f"flow_cpu_s = {flow_cpu_s:.0f}")
    print(f"sta_cpu_s = {sta_cpu_s:.0f}")
    print(f"cpu_s = {flow_cpu_s + sta_cpu_s:.0f}")
    if misses:
        for miss in misses:
            print(f"flow: routed insertion delay outside the lane's window: {miss}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
