import cocotb
from cocotb.triggers import FallingEdge, Timer

import words as checks

# Packed outputs of the testbench tops, least significant first
OUTPUTS = (("pi_gray", 6), ("pq_gray", 6), ("h_gray", 6), ("vcode", 7), ("icode", 6),
           ("trim_de", 6), ("trim_do", 6), ("trim_ee", 6), ("trim_eo", 6), ("trim_m", 6),
           ("msel", 2), ("cal_short", 1), ("bc_pull", 1), ("status", 8), ("reg_rdata", 16),
           ("clk750", 1), ("bc_line", 1))
STREAMS = ("de", "do_", "ee", "eo", "mon")
CODE_DELAY = 1            # cycles between reading a code and the model slicing with it
RUN_DELAY = 2             # cycles between asking for the clock and its first rising edge

# Registers
CONTROL, STATUS, PI_CODE, HCODE, VCODE, ICODE = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
TRIM_DE, TRIM_DO, TRIM_EE, TRIM_EO, TRIM_M, ANALOG = 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B
PRBS_ERRORS, SWEEP_WORDS, TIMEOUT, CHECK_WORDS = 0x0C, 0x0D, 0x0E, 0x0F
CAL_C1, CAL_C2, SWEEP_HLAST, SWEEP_VSTEP, PARTNER = 0x10, 0x11, 0x12, 0x13, 0x14
START, SWEEP_AFTER_CHECK, MANUAL, CDR_HOLD = 1, 2, 4, 8

# Sequencer steps as STATUS[2:0] reports them
IDLE, RESET, TRIM, MONITOR_TRIM, CALIBRATE, LOCK, CHECK, SWEEP = range(8)


def unpack(value):
    fields = {}
    for name, width in OUTPUTS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    return fields


def codes_of(fields):
    """The model's code dictionary from the logic's outputs."""
    codes = {name: fields[name] for name in ("vcode", "icode", "trim_de", "trim_do", "trim_ee", "trim_eo",
                                            "trim_m", "msel", "cal_short")}
    codes["pi_code"] = checks.binary(fields["pi_gray"])
    codes["hcode"] = checks.binary(fields["h_gray"])
    return codes


def pack(word):
    value = 0
    for index, name in enumerate(STREAMS):
        for j, bit in enumerate(word[name]):
            value |= (int(bit) & 1) << (4 * index + j)
    return value


def stream(value, name):
    return (value >> (4 * STREAMS.index(name))) & 0xF


class Chip:
    """One rx_logic closed around one lane of the model.

    Every cycle of its clock the chip's outputs are read and the model slices the next word with
    the codes read CODE_DELAY cycles before, so a code change reaches the slicers one clk1p5
    cycle after the logic makes it and the logic sees its first word two cycles after.
    """

    def __init__(self, dut, lane, suffix=""):
        self.dut = dut
        self.lane = lane
        self.suffix = suffix
        self.outputs = getattr(dut, "outputs" + suffix)
        self.words = getattr(dut, "words" + suffix)
        self.rst_n = getattr(dut, "rst_n" + suffix)
        self.clock_run = getattr(dut, "clock_run" + suffix)
        self.reg_addr = getattr(dut, "reg_addr" + suffix)
        self.reg_wdata = getattr(dut, "reg_wdata" + suffix)
        self.reg_we = getattr(dut, "reg_we" + suffix)
        self.requested = 0
        self.run_history = [0] * (RUN_DELAY - 1)
        self.fields = None
        self.delayed = []
        self.filter = None           # optional f(chip, word dict, codes) -> word dict
        self.record = False
        self.trace = []              # (step, outputs, words driven, outputs whose codes sliced them) a cycle
        self.faults = []
        self.cycles = 0
        self.unknown = 0

    # CLOCK AND RESET
    def reset(self):
        self.rst_n.value = 0
        self.run(False)

    def release(self):
        self.rst_n.value = 1

    def run(self, enable=True):
        self.requested = int(enable)
        self.clock_run.value = self.requested

    # ONE STEP
    def step(self, step_number):
        self.run_history.append(self.requested)
        clocked = self.run_history.pop(0)
        value = self.outputs.value
        if not value.is_resolvable:
            self.unknown += 1
            if len(self.faults) < 20:
                self.faults.append(f"step {step_number}: unknown output bits {value}")
            return
        self.fields = unpack(int(value))
        if not clocked:
            return
        self.cycles += 1
        fields = self.fields
        pi_code = checks.binary(fields["pi_gray"])
        if checks.binary(fields["pq_gray"]) != (pi_code + 16) % 64:
            self.fault(step_number, f"pq_gray {fields['pq_gray']:#x} is not pi_code {pi_code} + 16")
        codes = codes_of(fields)
        if self.delayed and codes["hcode"] != self.delayed[-1][0]["hcode"]:
            previous = self.delayed[-1][0]["hcode"]
            if abs(codes["hcode"] - previous) != 1:
                self.fault(step_number, f"hcode jumps from {previous} to {codes['hcode']}")
        raw = int(value)
        self.delayed.append((codes, raw))
        applied, applied_raw = self.delayed.pop(0) if len(self.delayed) > CODE_DELAY else self.delayed[0]
        word = self.lane.word(applied)
        if self.filter is not None:
            word = self.filter(self, word, applied)
        packed = pack(word)
        self.words.value = packed
        if self.record:
            self.trace.append((step_number, raw, packed, applied_raw))

    def fault(self, step_number, text):
        if len(self.faults) < 20:
            self.faults.append(f"step {step_number}: {text}")


class Bench:
    """Steps every chip once a clk1p5 period and plays the back-channel controller."""

    def __init__(self, dut, chips):
        self.dut = dut
        self.chips = chips
        self.steps = 0
        self.edge = FallingEdge(dut.clock_free)
        self.controller = getattr(dut, "controller_pull")
        self.pull_plan = None        # f(step) -> 0 or 1
        self.line = []               # bc_line level at every step while recording the line
        self.record_line = False

    async def step(self, count=1):
        for _ in range(count):
            await self.edge
            self.steps += 1
            for chip in self.chips:
                chip.step(self.steps)
            if self.pull_plan is not None:
                self.controller.value = self.pull_plan(self.steps)
            if self.record_line:
                self.line.append(int(self.dut.bc_line.value))

    async def power_on(self, chip, hold=8):
        """Reset with the word clock stopped, release, then start the clock."""
        chip.reset()
        await self.step(hold)
        chip.release()
        await self.step(2)
        chip.run()
        await self.step(RUN_DELAY + 2)

    async def until(self, condition, limit, chip=None):
        """Steps until condition(chip fields) holds; False when the limit comes first."""
        chip = chip or self.chips[0]
        for _ in range(limit):
            await self.step()
            if chip.fields is not None and condition(chip.fields):
                return True
        return False

    # REGISTER PORT
    async def write(self, address, data, chip=None):
        chip = chip or self.chips[0]
        await self.until(lambda fields: fields["clk750"] == 0, 4, chip)
        chip.reg_addr.value = address
        chip.reg_wdata.value = data
        chip.reg_we.value = 1
        await self.step()
        chip.reg_we.value = 0
        await self.step()

    async def read(self, address, chip=None):
        chip = chip or self.chips[0]
        chip.reg_addr.value = address
        await self.step(5)
        return chip.fields["reg_rdata"]


async def settle(dut):
    await Timer(1, "ns")
