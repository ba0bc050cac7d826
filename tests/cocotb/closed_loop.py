import os

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer, ValueChange

from stolvo import pipeline, training
from stolvo.model import LinkModel, PatternClosedReceiver, ReceiverModel

# REGISTER MAP
REG_STATUS = 0x1
REG_SLIP = 0x5
REG_MARGIN = 0x6
REG_FAILURE = 0xC
REG_WORDS = 0xD
STEP_FIELD = 0xF
STEP_NAMES = {0: "start", 1: "density", 2: "deskew", 3: "reference", 4: "deskew_again",
              5: "divider_reset", 6: "word_boundary", 7: "check", 8: "locked", 9: "failed",
              10: "hold"}
TRAINING_STEPS = (1, 2, 3, 4, 5, 6, 7)

RESET_CK1_CYCLES = 4
WORD_BITS = 16
SMALLEST_BATCH = 16
LARGEST_BATCH = 256
PRBS9_PERIOD = 511
BYTE_TABLE = np.array([training.tx_bits(value) for value in range(256)], dtype=np.uint8)


def now_ps():
    return int(get_sim_time("ps"))


def to_ps(time_s):
    return int(round(time_s * 1e12))


def unsigned(value):
    """Integer of a value with only 0 and 1 bits, else None."""
    text = str(value)
    return None if text.strip("01") else int(text, 2)


# TX BIT PREDICTION

def predicted_bits(sent, length):
    """The bits sent so far, continued to length as the TX would continue them.

    A stream that repeats every word continues as the fixed word, any other as
    PRBS9, which repeats every 511 bits. Decisions made on the prediction are
    checked against the bits once sent.
    """
    known = sent.size
    bits = np.zeros(max(length, known), dtype=np.uint8)
    bits[:known] = sent
    if known >= 2 * WORD_BITS and np.array_equal(sent[-WORD_BITS:], sent[-2 * WORD_BITS:-WORD_BITS]):
        period = WORD_BITS
    elif known >= PRBS9_PERIOD:
        period = PRBS9_PERIOD
    else:
        return bits
    for start in range(known, length, period):
        stop = min(start + period, length)
        bits[start:stop] = bits[start - period:stop - period]
    return bits


def step_times_us(marks, end_ps):
    """Time spent in each training step from (time_ps, step) marks, up to end_ps."""
    times = {}
    marks = list(marks) + [(end_ps, None)]
    for (start_ps, step), (stop_ps, _) in zip(marks, marks[1:]):
        if step in TRAINING_STEPS and stop_ps > start_ps:
            name = STEP_NAMES[step]
            times[name] = times.get(name, 0.0) + (stop_ps - start_ps) / 1e6
    return times


def word_phase(sent, fixed_word):
    """Position modulo 16 of the first fixed word sent twice in a row, or None."""
    pattern = pipeline.serial_bits([fixed_word & 0xFF, fixed_word >> 8])
    twice = np.concatenate((pattern, pattern))
    if sent.size < twice.size:
        return None
    windows = np.lib.stride_tricks.sliding_window_view(sent, twice.size)
    found = np.flatnonzero(np.all(windows == twice, axis=1))
    return None if found.size == 0 else int(found[0] % WORD_BITS)


def word_alignment(sent, words, newest_bit):
    """Offset in the sent bits of the received words, and the count of wrong words.

    The offset is searched over the PRBS9 period before newest_bit, the last
    bit sent when the first word was read, so that one period of latency
    cannot alias.
    """
    received = pipeline.serial_bits([byte for word in words for byte in (word & 0xFF, word >> 8)])
    best = None
    for offset in range(max(0, newest_bit - PRBS9_PERIOD), min(newest_bit, sent.size - received.size) + 1):
        wrong = np.count_nonzero(sent[offset:offset + received.size] != received)
        if best is None or wrong < best[1]:
            best = (offset, wrong)
    if best is None:
        return None, len(words)
    offset = best[0]
    mismatch = (sent[offset:offset + received.size] != received).reshape(-1, WORD_BITS)
    return offset, int(np.count_nonzero(np.any(mismatch, axis=1)))


class Decisions:
    """Receiver decisions computed in batches ahead of the bytes that carry them.

    A batch holds while the codes stay, and each decision is used only once
    the bits it depends on have been sent and equal the predicted ones.
    """

    def __init__(self, receiver):
        self.receiver = receiver
        self.first = 0
        self.values = None
        self.bytes = None
        self.assumed = None
        self.checked = 0
        self.size = SMALLEST_BATCH

    def codes_changed(self):
        self.values = None
        self.size = SMALLEST_BATCH

    def byte(self, first, sent):
        """rx_d value of the byte whose bit 0 is sample first."""
        last = first + training.BYTE_BITS - 1
        needed = self.receiver.bits_needed(last)
        if needed > sent.size:
            raise training.TrainingError(
                f"sample {last} needs serial bit {needed - 1}, only {sent.size} bits sent")
        if self.values is not None and first >= self.first \
                and last < self.first + self.values.size and self.confirmed(sent, needed):
            return self.bytes[(first - self.first) // training.BYTE_BITS]
        if self.values is not None:
            self.size = min(2 * self.size, LARGEST_BATCH)
        self.first = first
        length = self.receiver.bits_needed(first + self.size - 1)
        self.assumed = predicted_bits(sent, length)
        self.checked = sent.size
        self.values = self.receiver.decide(self.assumed, first, self.size)
        self.bytes = training.rx_bytes(self.values)
        return self.bytes[0]

    def confirmed(self, sent, needed):
        if needed > self.checked:
            if sent[self.checked:needed].tobytes() != self.assumed[self.checked:needed].tobytes():
                return False
            self.checked = needed
        return True


class ClosedLoop:
    """The logic top with the receiver model in both loops."""

    def __init__(self, dut, corner_data, case):
        self.dut = dut
        self.data = corner_data
        self.case = case
        self.link = LinkModel.from_corner_data(corner_data, line_gain=case.line_gain)
        receiver = PatternClosedReceiver if case.closed_pattern else ReceiverModel
        self.receiver = receiver(self.link, slicer_offset_v=case.slicer_offset_v, stuck=case.stuck)
        self.decisions = Decisions(self.receiver)
        self.margin_codes = training.lock_margin_codes(self.link)
        self.fixed_word = int(dut.FIXED_WORD.value)

        self.bits = np.zeros(training.BYTE_BITS * int(case.run_us * 1e-6 / training.CK2_PERIOD_S),
                             dtype=np.uint8)
        self.bytes_sent = 0
        self.writes = training.CodeWrites()
        self.faults = []
        self.codes = {}

        period_ps = to_ps(training.CK2_PERIOD_S)
        self.tx_ck2 = Clock(dut.tx_ck2, period_ps, unit="ps", impl="gpi")
        self.tx_ck1 = Clock(dut.tx_ck1, 2 * period_ps, unit="ps", impl="gpi")
        self.rx_ck2 = Clock(dut.rx_ck2, period_ps, unit="ps", impl="gpi")
        self.rx_ck1 = Clock(dut.rx_ck1, 2 * period_ps, unit="ps", impl="gpi")
        self.byte_index = 0
        self.byte_phase = None
        self.rx_release_s = None

        self.release_ps = None
        self.locked_ps = None
        self.failed_ps = None
        self.lock_lost = False
        self.steps = []
        self.words = []
        self.done = Event()

    # FAULTS

    def fault(self, text):
        if len(self.faults) < 50:
            self.faults.append(f"{now_ps() / 1000:.3f} ns: {text}")

    def resolved(self, signal, name):
        value = signal.value
        number = unsigned(value)
        if number is None:
            self.fault(f"{name} is unknown ({value})")
        return number

    # TX

    async def transmit(self):
        # tx_d is read at the falling edge after the rising edge that launches it.
        dut = self.dut
        while True:
            await FallingEdge(dut.tx_ck2)
            value = dut.tx_d.value
            byte = unsigned(value)
            if byte is None:
                if self.release_ps is not None:
                    self.fault(f"tx_d is unknown ({value})")
                byte = 0
            start = training.BYTE_BITS * self.bytes_sent
            if start + training.BYTE_BITS > self.bits.size:
                self.bits = np.concatenate((self.bits, np.zeros_like(self.bits)))
            self.bits[start:start + training.BYTE_BITS] = BYTE_TABLE[byte]
            self.bytes_sent += 1

    # RX

    async def receive(self):
        # rx_d changes on the rising edge of rx_ck2, half a period from the
        # falling edge that captures it.
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_ck2)
            if self.byte_phase is None:
                continue
            first = self.byte_phase + training.BYTE_BITS * self.byte_index
            sent = self.bits[:training.BYTE_BITS * self.bytes_sent]
            dut.rx_d.value = self.decisions.byte(first, sent)
            self.byte_index += 1

    def start_rx_clocks(self, first_rise_ps):
        async def start():
            await Timer(first_rise_ps - now_ps(), unit="ps")
            self.rx_ck2.start(start_high=True)
            await Timer(to_ps(training.CK1_LAG_S), unit="ps")
            self.rx_ck1.start(start_high=True)

        return cocotb.start_soon(start())

    async def stop_rx_clocks(self):
        # Both clocks stop low, after a falling edge of rx_ck2 with rx_ck1 low,
        # so that no short pulse reaches the RX logic.
        dut = self.dut
        while True:
            await FallingEdge(dut.rx_ck2)
            if dut.rx_ck1.value == 0:
                break
        self.rx_ck2.stop()
        self.rx_ck1.stop()
        dut.rx_ck2.value = 0
        dut.rx_ck1.value = 0

    async def release_rx_divider(self, not_before_s):
        """Restart the RX clocks with the byte phase of the divider rule at the present trim."""
        trim = self.codes["trim"]
        framing = training.rx_framing(self.data, trim, not_before_s)
        self.rx_release_s = framing.release_s
        self.byte_phase = training.byte_phase(framing)
        self.byte_index = 0
        self.decisions.codes_changed()
        await self.start_rx_clocks(to_ps(training.rx_ck2_rise_s(self.data, trim, framing)))

    async def divider_resets(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_div_rst)
            await self.stop_rx_clocks()
            if dut.rx_div_rst.value == 1:
                await FallingEdge(dut.rx_div_rst)
            await self.release_rx_divider(now_ps() * 1e-12)

    # CODES AND FLAGS

    def read_code(self, name):
        value = self.resolved(getattr(self.dut, name), name)
        if value is None or name != "trim":
            return value
        try:
            return training.thermometer_code(value)
        except training.CodeError as error:
            self.fault(str(error))
            return None

    def take_code(self, name):
        code = self.read_code(name)
        if code is None:
            return
        self.writes.record(name, now_ps() / 1000, code)
        self.codes[name] = code
        self.receiver.set_codes(self.codes["trim"], self.codes["ref_a"], self.codes["ref_b"])
        self.decisions.codes_changed()

    async def watch_code(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            self.take_code(name)

    async def watch_flags(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.locked), ValueChange(dut.failed))
            locked = self.resolved(dut.locked, "locked")
            failed = self.resolved(dut.failed, "failed")
            if locked == 1 and self.locked_ps is None:
                self.locked_ps = now_ps()
                cocotb.start_soon(self.collect_words())
                cocotb.start_soon(self.finish_after(self.case.hold_us))
            if locked == 0 and self.locked_ps is not None:
                self.lock_lost = True
            if failed == 1 and self.failed_ps is None:
                self.failed_ps = now_ps()
                cocotb.start_soon(self.finish_after(self.case.hold_us))

    async def watch_step(self):
        dut = self.dut
        while True:
            await ValueChange(dut.reg_rdata)
            if int(dut.reg_addr.value) != REG_STATUS:
                continue
            status = self.resolved(dut.reg_rdata, "status register")
            if status is not None and self.steps[-1][1] != status & STEP_FIELD:
                self.steps.append((now_ps(), status & STEP_FIELD))
                self.step_changed(status & STEP_FIELD)

    def step_changed(self, step):
        pass

    async def collect_words(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.rx_ck1)
            if dut.rx_word_valid.value == 1:
                self.words.append((now_ps(), self.resolved(dut.rx_word, "rx_word")))

    async def finish_after(self, hold_us):
        await Timer(int(hold_us * 1e6), unit="ps")
        self.done.set()

    # REGISTERS

    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.rx_ck1)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.rx_ck1)
        dut.reg_we.value = 0
        dut.reg_addr.value = REG_STATUS

    async def read_register(self, address):
        dut = self.dut
        await FallingEdge(dut.rx_ck1)
        dut.reg_addr.value = address
        await FallingEdge(dut.rx_ck1)
        value = self.resolved(dut.reg_rdata, f"register {address:#x}")
        dut.reg_addr.value = REG_STATUS
        return value

    # SEQUENCE

    async def run(self):
        dut = self.dut
        dut.tx_rst.value = 1
        dut.rx_rst.value = 1
        dut.reg_we.value = 0
        dut.reg_addr.value = REG_STATUS
        dut.reg_wdata.value = 0
        dut.rx_d.value = 0
        for clock in (dut.tx_ck2, dut.tx_ck1, dut.rx_ck2, dut.rx_ck1):
            clock.value = 0

        # The corner data hold absolute times, so a run that starts later in the same
        # simulation comes with its times moved by its start.
        await Timer(to_ps(pipeline.tx_ck2_rise_s(self.data, 0)) - now_ps(), unit="ps")
        self.tx_ck2.start(start_high=True)
        await Timer(to_ps(training.CK1_LAG_S), unit="ps")
        self.tx_ck1.start(start_high=True)
        cocotb.start_soon(self.transmit())
        cocotb.start_soon(self.receive())

        # Reset runs on free RX clocks until the codes take their reset values,
        # then the RX divider is released by the divider rule at the reset trim.
        await self.start_rx_clocks(now_ps() + to_ps(training.CK2_PERIOD_S) // 2)
        for _ in range(RESET_CK1_CYCLES):
            await RisingEdge(dut.rx_ck1)
        await self.stop_rx_clocks()
        for name in ("trim", "ref_a", "ref_b"):
            code = self.read_code(name)
            if code is None:
                raise training.TrainingError(f"{name} has no valid code in reset")
            self.codes[name] = code
        for name in ("trim", "ref_a", "ref_b"):
            self.take_code(name)
        await self.release_rx_divider(now_ps() * 1e-12)
        for _ in range(RESET_CK1_CYCLES):
            await RisingEdge(dut.rx_ck1)

        # The register file clears in reset, so the lock margin is written
        # after rx_rst and before tx_rst lets training start.
        await FallingEdge(dut.rx_ck1)
        dut.rx_rst.value = 0
        await self.write_register(REG_MARGIN, self.margin_codes)
        margin = await self.read_register(REG_MARGIN)
        if margin != self.margin_codes:
            self.fault(f"lock margin reads {margin}, {self.margin_codes} written")

        for name in ("trim", "ref_a", "ref_b"):
            cocotb.start_soon(self.watch_code(name))
        cocotb.start_soon(self.watch_flags())
        cocotb.start_soon(self.divider_resets())

        await FallingEdge(dut.tx_ck1)
        dut.tx_rst.value = 0
        self.release_ps = now_ps()
        status = self.resolved(dut.reg_rdata, "status register")
        self.steps.append((self.release_ps, None if status is None else status & STEP_FIELD))
        cocotb.start_soon(self.watch_step())

        await First(self.done.wait(), Timer(int(self.case.run_us * 1e6), unit="ps"))
        registers = {}
        for name, address in (("slip", REG_SLIP), ("failure", REG_FAILURE), ("words", REG_WORDS)):
            registers[name] = await self.read_register(address)
        return self.result(registers)

    # RESULT

    def end_ps(self):
        flags = [t for t in (self.locked_ps, self.failed_ps) if t is not None]
        return min(flags) if flags else now_ps()

    def word_check(self):
        """Words after lock against the sent bits, and the framing against the word boundary."""
        words = [(time_ps, word) for time_ps, word in self.words if word is not None]
        if not words:
            return 0, 0, None, None
        sent = self.bits[:training.BYTE_BITS * self.bytes_sent]
        tx_start_ps = to_ps(pipeline.tx_ck2_rise_s(self.data, 0))
        newest = training.BYTE_BITS * ((words[0][0] - tx_start_ps) // to_ps(training.CK2_PERIOD_S))
        offset, wrong = word_alignment(sent, [word for _, word in words], newest)
        phase = word_phase(sent, self.fixed_word)
        phase_error = None if offset is None or phase is None else (offset - phase) % WORD_BITS
        return len(words), wrong, offset, phase_error

    def result(self, registers):
        codes = {name: self.read_code(name) for name in ("trim", "ref_a", "ref_b")}
        words_checked, word_errors, offset, phase_error = self.word_check()
        flag_ps = self.end_ps() if (self.locked_ps or self.failed_ps) else None
        failure = registers["failure"]
        return training.TrainingResult(
            case=self.case.name, trim=codes["trim"], ref_a=codes["ref_a"], ref_b=codes["ref_b"],
            slip=registers["slip"], locked=self.resolved(self.dut.locked, "locked") == 1,
            failed=self.resolved(self.dut.failed, "failed") == 1,
            locked_ever=self.locked_ps is not None, lock_lost=self.lock_lost,
            step_times_us=step_times_us(self.steps, self.end_ps()),
            training_us=None if flag_ps is None else (flag_ps - self.release_ps) / 1e6,
            training_words=registers["words"],
            failure=None if failure is None or failure == 0 else
            {"step": STEP_NAMES.get(failure & 0xF), "cause": failure >> 4},
            rx_release_s=self.rx_release_s, byte_phase=self.byte_phase,
            lock_margin_codes=self.margin_codes,
            code_jumps=[vars(jump) for jump in self.writes.jumps], faults=self.faults,
            words_checked=words_checked, word_errors=word_errors,
            word_latency_bits=offset, word_phase_error=phase_error, trace=self.writes.trace,
            steps=[(time_ps / 1000, STEP_NAMES.get(step)) for time_ps, step in self.steps],
            release_ns=self.release_ps / 1000,
            simulated_us=(now_ps() - self.release_ps) / 1e6)


@cocotb.test()
async def train_on_model(dut):
    corner_data, case, result_path = training.read_job(os.environ[training.JOB_VARIABLE])
    loop = ClosedLoop(dut, corner_data, case)
    result = await loop.run()
    training.write_result(result_path, result)
