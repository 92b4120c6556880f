"""cocotb bench of radsync_logic around the behavioural model.

The bench drives the carrier clock of the present range and plays the analog
chain: a short moment after each strobe rises, cmp takes the model's comparator
decision for the offset, the mean DAC level of the codes that the DUT drove over
the window's integration and its range, and holds it to the next strobe. Each
search case is judged against the model's own search, and the reset test lists
every output bit that is X or Z.
"""

import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

import figures
from radsync import model

PERIOD_NS = {0: 1000, 1: 20000}
COMPARATOR_NS = 3
WARMUP_WINDOWS = 4
OUTPUTS = ("int_en", "int_en2", "dump", "strobe", "short", "code", "eoc", "done")

# search budget in falling edges: fourteen of the longest windows
SEARCH_EDGES = 14 * (model.PERIODS[0] + 1)
START_EDGES = 2 * (model.PERIODS[0] + 2)

MV = 1e-3


class Analog:
    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.lf = 0
        self.offset = 0.0
        self.switches = 0
        self.window_faults = []
        self.window_codes = []
        self.forget_windows()

    def forget_windows(self):
        self.windows_since_reset = 0
        self.window_lf = None
        self.short_before = 0
        self.unsettled = True

    # carrier clock, already delayed
    async def clock(self):
        while True:
            self.dut.clk.value = 1
            await Timer(PERIOD_NS[self.lf] // 2, "ns")
            self.dut.clk.value = 0
            await Timer(PERIOD_NS[self.lf] // 2, "ns")

    # A window is unsettled for its first four after reset, the first with the
    # input shorted and the first in a new range. Its comparator answers the wrong
    # sign on purpose, so a search that reads a warm-up window goes astray.
    async def windows(self):
        while True:
            await RisingEdge(self.dut.dump)
            await ReadOnly()
            short = int(self.dut.short.value)
            lf = int(self.dut.lf.value)
            self.windows_since_reset += 1
            self.unsettled = (self.windows_since_reset <= WARMUP_WINDOWS
                              or (short and not self.short_before) or lf != self.window_lf)
            self.short_before = short
            self.window_lf = lf

    async def comparator(self):
        while True:
            await RisingEdge(self.dut.strobe)
            await Timer(COMPARATOR_NS, "ns")
            codes = self.window_codes
            if not codes or None in codes:
                self.window_faults.append(("code unknown in a window", get_sim_time("ns")))
                self.dut.cmp.value = "x"
                continue
            lf = int(self.dut.lf.value)
            level = sum(model.dac_offset(self.parameters, code, lf) for code in codes) / len(codes)
            decision = model.window_decision(self.parameters, self.offset, level, lf)
            if self.unsettled:
                decision = 1 - decision
            self.dut.cmp.value = decision

    # Every strobe must end a whole window of the range in which it began.
    async def strobes(self):
        integrating = strobe = 0
        start = None
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            now = get_sim_time("ns")
            integrating_now = int(self.dut.int_en2.value)
            strobe_now = int(self.dut.strobe.value)
            if integrating_now and not integrating:
                start = (now, int(self.dut.lf.value), self.switches)
                self.window_codes = []
            # the code that the DAC holds until the next rising edge
            if integrating_now:
                self.window_codes.append(self.code())
            if strobe_now and not strobe:
                whole = (start is not None and integrating and not integrating_now
                         and start[2] == self.switches
                         and now - start[0] == model.PERIODS[start[1]] * PERIOD_NS[start[1]])
                if not whole:
                    self.window_faults.append(("a strobe after a broken window", now))
            integrating, strobe = integrating_now, strobe_now

    async def step(self):
        await RisingEdge(self.dut.clk)
        await Timer(1, "ns")

    async def reset(self, lf, cal):
        await self.step()
        await Timer(100, "ns")
        self.dut.rst_n.value = 0
        self.dut.cal.value = cal
        self.dut.lf.value = lf
        self.lf = lf
        self.switches += 1
        self.forget_windows()
        await RisingEdge(self.dut.clk)
        await RisingEdge(self.dut.clk)
        await Timer(PERIOD_NS[lf] // 4, "ns")
        self.dut.rst_n.value = 1

    async def set_range(self, lf):
        await self.step()
        if lf != self.lf:
            self.switches += 1
        self.lf = lf
        self.dut.lf.value = lf

    async def hold_range(self, lf):
        """Switch to lf with no search asked for and wait two windows; the problems seen."""
        await self.set_range(lf)
        problems = []
        for _ in range(2 * (model.PERIODS[lf] + 1)):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            if self.state() != (0, 1) and "a search started on a range switch" not in problems:
                problems.append("a search started on a range switch")
        return problems

    def faults_since(self, first):
        kinds = {}
        for kind, time in self.window_faults[first:]:
            kinds.setdefault(kind, []).append(time)
        return [f"{kind}, {len(times)} from {times[0]:.0f} ns" for kind, times in kinds.items()]

    def state(self):
        return int(self.dut.short.value), int(self.dut.done.value)

    def code(self):
        value = self.dut.code.value
        return value.to_unsigned() if value.is_resolvable else None

    async def raise_cal(self, pulse=False):
        await self.step()
        self.dut.cal.value = 0
        await self.step()
        self.dut.cal.value = 1
        if pulse:
            await self.step()
            self.dut.cal.value = 0

    async def wait_start(self, problems):
        for _ in range(START_EDGES):
            await FallingEdge(self.dut.clk)
            await ReadOnly()
            if self.state() == (1, 0):
                return True
        problems.append("the search did not start")
        return False

    async def wait_done(self, problems, windows_first=0, then=None):
        windows = 0
        for _ in range(SEARCH_EDGES):
            await FallingEdge(self.dut.clk)
            await ReadOnly()
            short, done = self.state()
            if done and not short:
                return True
            if not short and "the input short opened before done" not in problems:
                problems.append("the input short opened before done")
            if then is not None and int(self.dut.dump.value):
                windows += 1
                if windows == windows_first:
                    await then()
        problems.append(f"no done within {SEARCH_EDGES} falling edges")
        return False

    def verdict(self, name, offset, lf, problems, end_code=None):
        code = self.code()
        residual = bound = None

        # An offset that the DAC can't reach, by this corner's step, ends at an end code.
        lowest = model.dac_offset(self.parameters, 0, lf) - self.parameters.dac_step[lf] / 2
        highest = model.dac_offset(self.parameters, 63, lf) + self.parameters.dac_step[lf] / 2
        if end_code is None and not lowest <= offset <= highest:
            end_code = 0 if offset < lowest else 63
        if end_code is not None:
            expected = end_code
        else:
            expected, _ = model.search(self.parameters, offset, lf)
            bound = model.residual_offset_bound(self.parameters, lf)
            if code is not None:
                residual = offset - model.dac_offset(self.parameters, code, lf)
        return figures.judge(name, code, expected, residual, bound, problems)

    async def search_case(self, name, offset, lf, *, pulse=False, end_code=None):
        if self.lf != lf:
            await self.set_range(lf)
        self.offset = offset
        faults_before = len(self.window_faults)
        problems = []
        await self.raise_cal(pulse)
        if await self.wait_start(problems):
            await self.wait_done(problems)
        problems += self.faults_since(faults_before)
        return self.verdict(name, offset, lf, problems, end_code)


def ranged(lf):
    return "50 kHz" if lf else "1 MHz"


def start(dut):
    parameters = model.load(os.environ["MODEL_PARAMETERS"])
    analog = Analog(dut, parameters)
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.lf.value = 0
    dut.cal.value = 0
    dut.cmp.value = 0
    return analog


def sample_outputs(dut):
    return {name: str(getattr(dut, name).value) for name in OUTPUTS}


@cocotb.test()
async def reset_outputs(dut):
    analog = start(dut)
    samples = []

    # in reset, before the first clock edge
    await Timer(1, "ns")
    samples.append(sample_outputs(dut))
    clock = cocotb.start_soon(analog.clock())

    # in reset, clock running, both ranges
    for lf in (0, 1, 0):
        dut.lf.value = lf
        for _ in range(2):
            await FallingEdge(dut.clk)
            await Timer(1, "ns")
            samples.append(sample_outputs(dut))
    dut.cal.value = 1
    await RisingEdge(dut.clk)
    await Timer(250, "ns")
    dut.rst_n.value = 1

    # after reset, through two windows and the start of a search
    for _ in range(2 * 2 * (model.PERIODS[0] + 1)):
        await dut.clk.value_change
        await Timer(1, "ns")
        samples.append(sample_outputs(dut))

    # a reset in the middle of a window, away from the clock edges
    await RisingEdge(dut.clk)
    await Timer(100, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    samples.append(sample_outputs(dut))
    await RisingEdge(dut.clk)
    await Timer(250, "ns")
    dut.rst_n.value = 1
    for _ in range(2 * (model.PERIODS[0] + 1)):
        await FallingEdge(dut.clk)
        await Timer(1, "ns")
        samples.append(sample_outputs(dut))

    clock.cancel()
    unknown = figures.unknown_outputs(samples)
    for name in unknown:
        dut._log.info("reset: %s unknown", name)
    figures.write_result(os.environ["LOGIC_RESET"], checks=len(samples), unknown=unknown)


@cocotb.test()
async def search_cases(dut):
    analog = start(dut)
    parameters = analog.parameters
    step = parameters.dac_step
    cases = []
    for task in (analog.clock, analog.windows, analog.comparator, analog.strobes):
        cocotb.start_soon(task())

    # first search from reset, cal already high
    async def from_reset(lf, offset):
        analog.offset = offset
        faults_before = len(analog.window_faults)
        problems = []
        await analog.reset(lf, cal=1)
        if await analog.wait_start(problems):
            await analog.wait_done(problems)
        problems += analog.faults_since(faults_before)
        return analog.verdict(f"{ranged(lf)} from reset, cal high, {offset / MV:+.2f} mV",
                              offset, lf, problems)

    cases.append(await from_reset(0, 2.0 * MV))

    # cal held high starts no second search
    problems = []
    kept = analog.code()
    for _ in range(3 * (model.PERIODS[0] + 1)):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if analog.state() != (0, 1) and "a second search started" not in problems:
            problems.append("a second search started")
    cases.append(figures.judge("1 MHz, cal held high after done", analog.code(), kept,
                               problems=problems))

    # offsets of both signs across the DAC's span, then beyond it
    for lf in (0, 1):
        offsets = [-6.9 * MV, -6.0 * MV, -3.0 * MV, -0.3 * MV, -1.5 * step[lf], -0.5 * step[lf],
                   0.0, 0.5 * step[lf], 1.5 * step[lf], 0.3 * MV, 3.0 * MV, 6.0 * MV, 6.7 * MV]
        for offset in offsets:
            cases.append(await analog.search_case(
                f"{ranged(lf)}, cal raised after done, {offset / MV:+.4f} mV", offset, lf))
        for offset, end_code in ((10.0 * MV, 63), (-10.0 * MV, 0)):
            cases.append(await analog.search_case(
                f"{ranged(lf)}, beyond the span, {offset / MV:+.1f} mV", offset, lf,
                end_code=end_code))

    # a cal pulse shorter than a window
    cases.append(await analog.search_case("1 MHz, one-period cal pulse, -1.70 mV", -1.7 * MV, 0,
                                          pulse=True))

    # each range keeps its own code
    found = {}
    for lf, offset in ((0, 4.1 * MV), (1, -2.2 * MV)):
        case = await analog.search_case(f"{ranged(lf)} before a range switch, {offset / MV:+.2f} mV",
                                        offset, lf)
        cases.append(case)
        found[lf] = case.code
    for lf in (0, 1):
        problems = await analog.hold_range(lf)
        cases.append(figures.judge(f"{ranged(lf)} code kept over a range switch", analog.code(),
                                   found[lf], problems=problems))

    # a range switch during a search restarts it in the new range, and the range left
    # gets back the code that it had before its search
    for lf, offset in ((0, 1.3 * MV), (1, -4.4 * MV)):
        other = 1 - lf
        await analog.set_range(lf)
        await analog.step()
        kept = analog.code()
        analog.offset = offset
        faults_before = len(analog.window_faults)
        problems = []
        await analog.raise_cal()
        if await analog.wait_start(problems):
            await analog.wait_done(problems, windows_first=3,
                                   then=lambda other=other: analog.set_range(other))
        problems += analog.faults_since(faults_before)
        if analog.lf != other:
            problems.append("the range switch was never made")
        cases.append(analog.verdict(f"{ranged(lf)} search switched to {ranged(other)}, "
                                    f"{offset / MV:+.2f} mV", offset, other, problems))
        problems = await analog.hold_range(lf)
        cases.append(figures.judge(f"{ranged(lf)} code back after its search was switched away",
                                   analog.code(), kept, problems=problems))

    # cal raised again during a search, with a new offset
    async def new_offset():
        analog.offset = -5.1 * MV
        await analog.step()
        dut.cal.value = 0
        await analog.step()
        dut.cal.value = 1

    await analog.set_range(0)
    analog.offset = 2.6 * MV
    faults_before = len(analog.window_faults)
    problems = []
    await analog.raise_cal()
    if await analog.wait_start(problems):
        await analog.wait_done(problems, windows_first=4, then=new_offset)
    problems += analog.faults_since(faults_before)
    cases.append(analog.verdict("1 MHz, cal raised again in a search, -5.10 mV",
                                analog.offset, 0, problems))

    # a search from reset in the 50 kHz range
    cases.append(await from_reset(1, -2.5 * MV))

    for case in cases:
        dut._log.info("case %s: %s", case.name, "pass" if case.passed else case.why)
    figures.write_result(os.environ["LOGIC_CASES"],
                         cases=[figures.case_record(case) for case in cases])
