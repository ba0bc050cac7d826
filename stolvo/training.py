import json
import math
import resource
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

from stolvo import pipeline

ROOT = Path(__file__).resolve().parent.parent
RTL_FOLDER = ROOT / "rtl"
COCOTB_FOLDER = ROOT / "tests" / "cocotb"
TOP = "stolvo_logic"
TEST_MODULE = "closed_loop"
JOB_VARIABLE = "STOLVO_TRAINING_JOB"
SEED = 5179

UI_S = pipeline.UI_S
BYTE_BITS = pipeline.BYTE_BITS
CK2_PERIOD_S = pipeline.CK2_PERIOD_S
CK1_LAG_S = 20e-12                 # divider delay from ck2 rising to ck1
TRIM_STEPS = 80
LOCK_MARGIN_UI = 0.15


class TrainingError(RuntimeError):
    """The harness could not run or read a training run."""


class CodeError(ValueError):
    """A code output of the logic is unknown or not a valid code."""


# BYTES AND BITS

def tx_bits(byte_value):
    """Serial bits 8 i .. 8 i + 7 of TX byte i, tx_d bit 0 first."""
    return pipeline.serial_bits([byte_value])


def rx_bytes(decisions):
    """rx_d values of consecutive bytes, bit j of byte m from decision 8 m + j."""
    values = np.asarray(decisions)
    if values.ndim != 1 or values.size == 0 or values.size % BYTE_BITS \
            or np.any((values != 0) & (values != 1)):
        raise CodeError(f"bytes need whole groups of {BYTE_BITS} decisions of 0 or 1")
    packed = np.packbits(values.astype(np.uint8).reshape(-1, BYTE_BITS), axis=1, bitorder="little")
    return [int(value) for value in packed[:, 0]]


def thermometer_code(value, width=TRIM_STEPS):
    """Trim code c of a thermometer word with bits c-1 .. 0 high."""
    if value < 0 or value >= 1 << width:
        raise CodeError(f"trim word {value:#x} does not fit in {width} bits")
    code = value.bit_length()
    if value != (1 << code) - 1:
        raise CodeError(f"trim word {value:#x} is not a thermometer code")
    return code


# RX FRAMING

def rx_framing(corner_data, trim_code, not_before_s):
    """RX divider release midway between trimmed clock edges, at or after not_before_s."""
    return pipeline.release_between_edges(corner_data, trim_code, not_before_s)


def byte_phase(framing):
    """Sample p carried by rx_d bit 0 of byte 0, so that byte m holds samples 8 m + p + j."""
    return int(framing.byte_samples(0)[0])


def rx_ck2_rise_s(corner_data, trim_code, framing):
    """First rising edge of rx_ck2 after the release."""
    return pipeline.sample_time_s(corner_data, trim_code, framing.ck2_rise_sample(0))


# LOCK MARGIN

def lock_margin_codes(model):
    """Trim codes that span LOCK_MARGIN_UI at the mean step of the finer slicer clock."""
    steps_s = []
    for slicer in ("a", "b"):
        span_s = model.sample_delay_s(slicer, TRIM_STEPS) - model.sample_delay_s(slicer, 0)
        steps_s.append(span_s / TRIM_STEPS)
    step_s = min(steps_s)
    if not step_s > 0:
        raise TrainingError(f"trim map does not increase (mean step {step_s:.3e} s)")
    return math.ceil(LOCK_MARGIN_UI * UI_S / step_s - 1e-9)


# CODE WRITES

@dataclass(frozen=True)
class CodeJump:
    name: str
    time_ns: float
    previous: int
    code: int


class CodeWrites:
    """Every code write of the logic, checked to move by at most one code."""

    def __init__(self):
        self.codes = {}
        self.jumps = []
        self.trace = []

    def record(self, name, time_ns, code):
        previous = self.codes.get(name)
        if previous is not None and abs(code - previous) > 1:
            self.jumps.append(CodeJump(name, time_ns, previous, code))
        self.codes[name] = code
        self.trace.append((time_ns, name, code))


# CASES AND RESULTS

@dataclass(frozen=True)
class Case:
    name: str = "nominal"
    slicer_offset_v: tuple = (0.0, 0.0)
    stuck: tuple | None = None        # ("a" or "b", level)
    line_gain: float = 1.0
    closed_pattern: bool = False      # the eye closed for one rare pattern only
    run_us: float = 14.0              # simulated time after reset release
    hold_us: float = 0.2              # simulated time kept after lock or failure


@dataclass
class TrainingResult:
    case: str
    trim: int | None
    ref_a: int | None
    ref_b: int | None
    slip: int | None
    locked: bool
    failed: bool
    locked_ever: bool
    lock_lost: bool
    step_times_us: dict
    training_us: float | None
    training_words: int | None
    failure: dict | None
    rx_release_s: float | None
    byte_phase: int | None
    lock_margin_codes: int
    code_jumps: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    words_checked: int = 0
    word_errors: int = 0
    word_latency_bits: int | None = None
    word_phase_error: int | None = None
    trace: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    release_ns: float = 0.0
    simulated_us: float = 0.0
    cpu_s: float = 0.0


# RUN

def rtl_sources():
    sources = sorted(RTL_FOLDER.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise TrainingError(f"{RTL_FOLDER / (TOP + '.sv')} is missing")
    return sources


_runners = {}


def build(build_dir):
    """Icarus build of the logic top, once per build folder and process."""
    build_dir = Path(build_dir).resolve()
    if build_dir in _runners:
        return _runners[build_dir]
    runner = get_runner("icarus")
    build_dir.mkdir(parents=True, exist_ok=True)
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_args=["-g2012"],
                     build_dir=build_dir, always=True, log_file=build_dir / "build.log")
    except RuntimeError as error:
        raise TrainingError(f"Icarus build failed, see {build_dir / 'build.log'}") from error
    _runners[build_dir] = runner
    return runner


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_tests(runner, module, folder, environment):
    """Tests and failures of one cocotb run of the logic top in folder."""
    # The simulator takes its Python path from this process.
    added = [str(path) for path in (ROOT, COCOTB_FOLDER) if str(path) not in sys.path]
    sys.path[:0] = added
    try:
        results = runner.test(test_module=module, hdl_toplevel=TOP, test_dir=folder, extra_env=environment,
                              seed=SEED, log_file=folder / "cocotb.log")
        return get_results(results)
    except (RuntimeError, SystemExit) as error:
        raise TrainingError(f"the cocotb run failed, see {folder / 'cocotb.log'}") from error
    finally:
        del sys.path[:len(added)]


def train(corner_data, work_dir, case=None, build_dir=None):
    case = case or Case()
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    runner = build(build_dir or work_dir / "sim_build")

    result_path = work_dir / "result.json"
    result_path.unlink(missing_ok=True)
    job_path = work_dir / "job.json"
    job_path.write_text(json.dumps({"corner_data": corner_data, "case": asdict(case),
                                    "result": str(result_path)}))

    cpu_before_s = children_cpu_s()
    tests, failures = run_tests(runner, TEST_MODULE, work_dir, {JOB_VARIABLE: str(job_path)})
    if tests != 1 or failures:
        raise TrainingError(f"training test failed, see {work_dir / 'cocotb.log'}")
    if not result_path.exists():
        raise TrainingError(f"training run wrote no result, see {work_dir / 'cocotb.log'}")
    fields = json.loads(result_path.read_text())
    fields["cpu_s"] = children_cpu_s() - cpu_before_s
    return TrainingResult(**fields)


def read_job(path):
    job = json.loads(Path(path).read_text())
    case = job["case"]
    case["slicer_offset_v"] = tuple(case["slicer_offset_v"])
    if case["stuck"] is not None:
        case["stuck"] = tuple(case["stuck"])
    return job["corner_data"], Case(**case), Path(job["result"])


def write_result(path, result):
    fields = asdict(result)
    Path(path).write_text(json.dumps(fields))
