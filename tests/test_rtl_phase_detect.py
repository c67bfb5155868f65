# ------------------------------------------------------------------
# test_rtl_phase_detect.py  Mueller-Muller vote sign
# ------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from test_rtl_runner import simulate

RANDOM_WORDS = 1000


def reference_vote(previous, data, error):
    """Sign of the summed e[2k] (d[2k-1] - d[2k+1]) over even bits decided 1, as in model/cdr.py."""
    d = [1 if (data >> i) & 1 else -1 for i in range(8)]
    total = 0
    for bit in range(0, 8, 2):
        if d[bit] != 1:
            continue
        e = 1 if (error >> (bit // 2)) & 1 else -1
        before = d[bit - 1] if bit else (1 if previous else -1)
        total += e * (before - d[bit + 1])
    return (total > 0) - (total < 0)


async def start(dut):
    dut.data.value = 0
    dut.error.value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)


async def vote(dut, data, error):
    """The vote on a word, which the detector captures at the next rising edge."""
    dut.data.value = data
    dut.error.value = error
    await RisingEdge(dut.clk)
    await ReadOnly()
    result = int(dut.early.value) - int(dut.late.value)
    await FallingEdge(dut.clk)
    return result


@cocotb.test()
async def phase_detect_hand_words(dut):
    await start(dut)
    await vote(dut, 0x00, 0x0)
    # a rising edge into a 1 sampled below dLev reads early (previous bit 0, then 1 1)
    assert await vote(dut, 0b00000011, 0b0000) == 1
    # a falling edge after a 1 below dLev reads late (previous bit 1, then 1 0)
    await vote(dut, 0x80, 0x0)
    assert await vote(dut, 0b00000001, 0b0000) == -1
    # the same patterns with e = 1 change sign
    await vote(dut, 0x00, 0x0)
    assert await vote(dut, 0b00000011, 0b0001) == -1
    await vote(dut, 0x80, 0x0)
    assert await vote(dut, 0b00000001, 0b0001) == 1
    # even bits decided 0 never vote, whatever e says
    await vote(dut, 0x00, 0x0)
    assert await vote(dut, 0b10101010, 0b1111) == 0
    # a level run (1 1 1) carries no timing
    await vote(dut, 0xFF, 0x0)
    assert await vote(dut, 0xFF, 0b0000) == 0
    # one early and one late term cancel
    await vote(dut, 0x00, 0x0)
    assert await vote(dut, 0b00000111, 0b0000) == 0
    # two early against one late
    await vote(dut, 0x00, 0x0)
    assert await vote(dut, 0b11000111, 0b0000) == 1


@cocotb.test()
async def phase_detect_random_words(dut):
    await start(dut)
    generator = random.Random(11)
    previous = 0
    counts = {-1: 0, 0: 0, 1: 0}
    for _ in range(RANDOM_WORDS):
        data = generator.randrange(256)
        error = generator.randrange(16)
        got = await vote(dut, data, error)
        expected = reference_vote(previous, data, error)
        assert got == expected, f"word {data:08b} e {error:04b} previous {previous}: {got} != {expected}"
        counts[expected] += 1
        previous = data >> 7
    assert min(counts.values()) > RANDOM_WORDS // 10


def test_phase_detect():
    simulate("rx_phase_detect", "test_rtl_phase_detect", 2)
