# Offset trim tester

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge

PERIOD_PS = 390625
HIGH_PS = 195312
RATIO = 128
IDLE_LEVEL = 0
DELAY = 7
WARMUP = 512
SETTLE = 256

# One sinc2 output errs by up to 0.94 mV against the input. The mean of
# consecutive outputs is a trapezoid filter with the same four corners at a
# sixteenth of the weight, so 16 outputs err by at most 0.06 mV, under a
# quarter step. An even count spans whole 256-clock periods of the idle
# pattern, whose own mean then drops out exactly.
WINDOWS = 16


def pins(code):
    """TRIM[5:0] for a signed code, TRIM[5] the sign."""
    if not -31 <= code <= 31:
        raise ValueError(f"trim code {code} is outside -31 to 31")
    return (0x20 if code < 0 else 0) | abs(code)


def sinc2(bits, ratio=RATIO):
    """Decimate bits of +1 and -1 with a sinc2 filter of 2 ratio - 1 taps."""
    length = 2 * ratio - 1
    taps = [(ratio - abs(k - (ratio - 1))) / ratio**2 for k in range(length)]
    if len(bits) < length:
        raise ValueError(f"{len(bits)} bits are fewer than one sinc2 window of {length}")
    return [
        sum(tap * bit for tap, bit in zip(taps, bits[end - length + 1 : end + 1]))
        for end in range(length - 1, len(bits), ratio)
    ]


def nearer(code_a, offset_a, code_b, offset_b):
    return code_b if abs(offset_b) < abs(offset_a) else code_a


async def search(measure):
    """Sign from code 0, then the magnitude by successive approximation.

    measure returns the input-referred offset in mV at a code, and a larger
    code must raise it. Returns the chosen code and every code measured.
    """
    seen = {0: await measure(0)}
    sign = -1 if seen[0] > 0 else 1
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        trial = sign * (magnitude | bit)
        seen[trial] = await measure(trial)
        if sign * seen[trial] < 0:
            magnitude |= bit

    # the last code that leaves the sign of code 0 or the next one beyond it
    chosen = sign * magnitude
    beyond = sign * min(magnitude + 1, 31)
    if beyond not in seen:
        seen[beyond] = await measure(beyond)
    return nearer(chosen, seen[chosen], beyond, seen[beyond]), seen


class Tester:
    def __init__(self, dut):
        self.dut = dut

    async def clocks(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.test_en.value = 1
        dut.level.value = IDLE_LEVEL
        dut.fsel.value = 0
        dut.delay.value = DELAY
        dut.trim.value = pins(0)
        cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps", period_high=HIGH_PS).start())
        await self.clocks(4)
        dut.rst_n.value = 1
        await self.clocks(WARMUP)

    async def offset_mv(self, code):
        # drive the pins between rising edges, so the model takes them cleanly
        self.dut.trim.value = pins(code)
        await self.clocks(SETTLE)
        bits = []
        for _ in range(RATIO * (WINDOWS + 1) - 1):
            await FallingEdge(self.dut.clk)
            bits.append(1.0 if int(self.dut.bs.value) else -1.0)
        outputs = sinc2(bits)
        offset = 1000.0 * sum(outputs) / len(outputs)
        self.dut._log.info(f"code {code:+d}: {len(outputs)} windows, offset {offset:.4f} mV")
        return offset


@cocotb.test()
async def trim(dut):
    """Find the trim code that cancels the offset"""
    tester = Tester(dut)
    await tester.power_up()
    found, seen = await search(tester.offset_mv)
    dut._log.info(f"found code {found:+d}, residual {seen[found]:.4f} mV")

    result = os.environ.get("TRIM_RESULT")
    if result:
        with open(result, "w") as handle:
            for code in sorted(seen):
                handle.write(f"code {code} {seen[code]:.6f}\n")
            handle.write(f"found {found}\n")
