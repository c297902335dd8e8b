# ==============================================================================
# test_spanstep_seq.py   cocotb bench of the sequencer against its model
# ==============================================================================
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from reference import RESET_CODE, SETTLE_CYCLES, Sequencer

CLOCK_NS          = 50
SEED              = 20
RANDOM_CYCLES     = 20000
REQUEST_CHANCE    = 0.15
RESET_CHANCE_BUSY = 0.02
RESET_CHANCE_IDLE = 0.002
REPORTED_FAILURES = 20
MINIMUM_EVENTS    = 100

# each bit alone, the 3.75 to 4.00 dB change both ways, the whole range
DIRECTED_CODES = [0, 1, 0, 2, 0, 4, 0, 8, 0, 16, 0, 15, 16, 15, 31, 0, 31, 31, 21, 10, 21, 0]


def known(handle):
    """A signal's value as an integer, or None while any bit is X or Z."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value)


class Checker:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = Sequencer(SETTLE_CYCLES)
        self.checks = 0
        self.failures = 0
        self.applied_code = 0
        self.in_reset = True
        self.restart()

    def restart(self):
        self.before = RESET_CODE
        self.request = None
        self.busy_cycles = 0

    def expect(self, condition, text):
        self.checks += 1
        if not condition:
            self.failures += 1
            if self.failures <= REPORTED_FAILURES:
                self.dut._log.error("%s: %s", self.name, text)

    # ------------------------------------------------------------------------------
    # Inputs, driven in the low half of the clock
    # ------------------------------------------------------------------------------
    def drive_code(self, code):
        self.dut.code.value = code
        self.applied_code = code

    def assert_reset(self):
        self.dut.rst_n.value = 0
        self.in_reset = True
        self.model.reset()
        self.restart()

    def release_reset(self):
        self.dut.rst_n.value = 1
        self.in_reset = False

    # ------------------------------------------------------------------------------
    # Checks after each rising edge
    # ------------------------------------------------------------------------------
    async def cycle(self):
        await FallingEdge(self.dut.clk)
        if not self.in_reset:
            self.model.clock(self.applied_code)

        d = known(self.dut.d)
        busy = known(self.dut.busy)
        self.expect(d is not None and busy is not None, f"unknown output d={self.dut.d.value} busy={self.dut.busy.value}")
        if d is None or busy is None:
            return

        self.expect(d == self.model.d, f"d = {d:05b}, model {self.model.d:05b}")
        self.expect(busy == self.model.busy, f"busy = {busy}, model {int(self.model.busy)}")

        # The order check leans on the bench's own record of the change, not
        # on the model, so that a fault shared by both is still seen.
        if busy:
            if self.busy_cycles == 0:
                self.request = self.applied_code
            self.busy_cycles += 1
            self.expect(self.busy_cycles <= SETTLE_CYCLES, f"busy for {self.busy_cycles} cycles")
            self.expect(d >= min(self.before, self.request),
                        f"d = {d:05b} during {self.before:05b} to {self.request:05b}")
        else:
            if self.busy_cycles:
                self.expect(d == self.request, f"settled on {d:05b}, request {self.request:05b}")
            self.busy_cycles = 0
            self.before = d

    async def start(self):
        Clock(self.dut.clk, CLOCK_NS, unit="ns").start()
        self.drive_code(0)
        self.assert_reset()
        for _ in range(3):
            await self.cycle()
        self.release_reset()

    async def settle(self):
        for _ in range(SETTLE_CYCLES + 3):
            await self.cycle()
        self.expect(known(self.dut.d) == self.applied_code, f"d = {self.dut.d.value} after the wait, request {self.applied_code:05b}")

    def record(self):
        path = os.environ["SPANSTEP_LOGIC_COUNTS"]
        with open(path, "a", encoding="ascii") as counts:
            counts.write(f"{self.name} checks={self.checks} failures={self.failures}\n")
        assert self.failures == 0, f"{self.failures} of {self.checks} checks failed"


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
@cocotb.test()
async def directed_changes(dut):
    checker = Checker(dut, "directed_changes")
    await checker.start()
    for code in DIRECTED_CODES:
        checker.drive_code(code)
        await checker.settle()
    checker.record()


@cocotb.test()
async def random_requests(dut):
    rng = random.Random(SEED)
    checker = Checker(dut, "random_requests")
    await checker.start()
    reset_cycles = 0
    resets_in_change = 0
    requests_in_change = 0

    for _ in range(RANDOM_CYCLES):
        await checker.cycle()

        # Inputs move at a random time inside the low half of the clock
        await Timer(rng.randint(1, CLOCK_NS // 2 - 2), unit="ns")

        if checker.in_reset:
            reset_cycles -= 1
            if reset_cycles == 0:
                checker.release_reset()
        elif rng.random() < (RESET_CHANCE_BUSY if checker.model.busy else RESET_CHANCE_IDLE):
            resets_in_change += checker.model.busy
            checker.assert_reset()
            reset_cycles = rng.randint(1, 3)

        if rng.random() < REQUEST_CHANCE:
            requests_in_change += checker.model.busy
            checker.drive_code(rng.randrange(RESET_CODE + 1))

    checker.drive_code(rng.randrange(RESET_CODE + 1))
    if checker.in_reset:
        checker.release_reset()
    await checker.settle()

    # a seed that never resets or requests during a change tests neither
    dut._log.info("%d resets and %d requests during a change", resets_in_change, requests_in_change)
    checker.expect(resets_in_change >= MINIMUM_EVENTS, f"only {resets_in_change} resets during a change")
    checker.expect(requests_in_change >= MINIMUM_EVENTS, f"only {requests_in_change} requests during a change")
    checker.record()
