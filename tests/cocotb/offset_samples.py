import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time

from closed_loop import STEP_NAMES, ClosedLoop, Decisions
from stolvo import offset, training
from stolvo.model import ModelError, ReceiverModel

HANDOVER_STEP = next(step for step, name in STEP_NAMES.items() if name == "divider_reset")
TRIM_STEP_BATCH = 128  # the deskew moves the trim every 300 samples or so

JOBS = offset.read_jobs(os.environ[offset.JOBS_VARIABLE]) if offset.JOBS_VARIABLE in os.environ else []


class SlicedReceiver(ReceiverModel):
    """Receiver that keeps the slicer input of its last decisions, so that they can be
    taken again at new references without the link model."""

    def __init__(self, model, **options):
        super().__init__(model, **options)
        self.input_v = None
        self.input_samples = None
        self.input_trim = None

    def decide(self, bits, first_sample, count):
        if count <= 0:
            return np.zeros(0, dtype=np.uint8)
        self.input_samples = first_sample + np.arange(count)
        self.input_v = self.sample_voltage_v(bits, self.input_samples)
        self.input_trim = self.trim_code
        return self.slice()

    def slice(self):
        """Decisions on the kept input at the present thresholds."""
        if self.input_v is None:
            raise ModelError("no slicer input kept to decide on")
        return self.slice_input(self.input_samples, self.input_v)


class SlicedDecisions(Decisions):
    """Decisions whose batch is sliced again, not computed again, when only the
    reference codes change. The reference search changes them every few bytes,
    and the link model costs far more than the comparison."""

    def codes_changed(self):
        receiver = self.receiver
        if self.values is None or receiver.input_v is None or receiver.input_trim != receiver.trim_code:
            super().codes_changed()
            self.size = TRIM_STEP_BATCH
            return
        self.values = receiver.slice()
        self.bytes = training.rx_bytes(self.values)


class SampleLoop(ClosedLoop):
    """The closed loop of one sample, ended once the second reference step hands over to
    the divider reset, since the codes in force then are all that the bench takes."""

    def __init__(self, dut, corner_data, case):
        super().__init__(dut, corner_data, case)
        self.receiver = SlicedReceiver(self.link, slicer_offset_v=case.slicer_offset_v, stuck=case.stuck)
        self.decisions = SlicedDecisions(self.receiver)

    def step_changed(self, step):
        if step == HANDOVER_STEP:
            self.done.set()


# One test per sample, so that cocotb ends each sample's tasks and clocks before the next.
@cocotb.test()
@cocotb.parametrize(index=range(len(JOBS)))
async def train_sample(dut, index):
    corner_data, case, result_path = JOBS[index]
    data = offset.shift_time_base(corner_data, get_sim_time("ps") * 1e-12)
    result = await SampleLoop(dut, data, case).run()
    training.write_result(result_path, result)
