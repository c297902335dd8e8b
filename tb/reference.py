# ==============================================================================
# reference.py   cycle model of the rise-before-fall sequencer
# ==============================================================================
RESET_CODE = 0b11111
SETTLE_CYCLES = 8


class Sequencer:
    """Applied bits d and busy after each rising clock edge."""

    def __init__(self, settle_cycles=SETTLE_CYCLES):
        if settle_cycles < 1:
            raise ValueError(f"settle_cycles must be at least 1, got {settle_cycles}")
        self.settle_cycles = settle_cycles
        self.reset()

    def reset(self):
        self.d = RESET_CODE
        self.target = RESET_CODE
        self.busy = False
        self.remaining = 0

    def clock(self, code):
        if not 0 <= code <= RESET_CODE:
            raise ValueError(f"code must be a 5-bit value, got {code}")

        # A request that arrives while busy waits for the next free edge
        if self.busy:
            self.remaining -= 1
            if self.remaining == 0:
                self.d = self.target
                self.busy = False
        elif code != self.d:
            self.d |= code
            self.target = code
            self.busy = True
            self.remaining = self.settle_cycles
