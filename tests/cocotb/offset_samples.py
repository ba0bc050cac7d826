import os

import cocotb
from cocotb.simtime import get_sim_time

from closed_loop import ClosedLoop
from stolvo import offset, training

JOBS = offset.read_jobs(os.environ[offset.JOBS_VARIABLE]) if offset.JOBS_VARIABLE in os.environ else []


# One test per sample, so that cocotb ends each sample's tasks and clocks before the next.
@cocotb.test()
@cocotb.parametrize(index=range(len(JOBS)))
async def train_sample(dut, index):
    corner_data, case, result_path = JOBS[index]
    data = offset.shift_time_base(corner_data, get_sim_time("ps") * 1e-12)
    result = await ClosedLoop(dut, data, case).run()
    training.write_result(result_path, result)
