# ------------------------------------------------------------------
# test_rtl_eye_search.py  binary threshold search
# ------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from test_rtl_runner import simulate

STEPS      = 6
KEPT_WORDS = 32


async def start(dut):
    dut.rst_n.value = 0
    for name in ("start", "start_range", "word", "last", "decided", "error"):
        getattr(dut, name).value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def search(dut, lowest, generator, start_range=0, ones=True):
    """Run six steps on an eye whose lowest sample decided 1 sits between code lowest and
    lowest + 1, and return (height, range of the search)."""
    dut.start_range.value = start_range
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    # the DAC copies trial and range in the start cycle, so both must be ready then
    assert int(dut.trial.value) == 32
    assert int(dut.range.value) == start_range
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for step in range(STEPS):
        trial = int(dut.trial.value)
        worst = generator.randrange(KEPT_WORDS)
        for index in range(KEPT_WORDS):
            data = generator.randrange(256) if ones else 0xAA
            error = 0
            for k in range(4):
                # samples sit well above the eye except one word that holds the lowest
                level = lowest if index == worst else 63
                error |= int(trial <= level) << k
            data |= 0x01 if ones else 0
            dut.decided.value = sum(((data >> (2 * k)) & 1) << k for k in range(4))
            dut.error.value = error
            dut.word.value = 1
            dut.last.value = int(index == KEPT_WORDS - 1)
            await RisingEdge(dut.clk)
            await FallingEdge(dut.clk)
        # a dLev slot between steps feeds nothing to the search
        dut.word.value = 0
        dut.last.value = 0
        for _ in range(5):
            await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
    await ReadOnly()
    height, search_range = int(dut.height.value), int(dut.height_range.value)
    await FallingEdge(dut.clk)
    return height, search_range


@cocotb.test()
async def eye_search_finds_height(dut):
    await start(dut)
    generator = random.Random(3)
    for lowest in (0, 1, 17, 32, 40, 62, 63):
        assert await search(dut, lowest, generator) == (lowest, 0), lowest
    assert await search(dut, 25, generator, start_range=1) == (25, 1)
    # the result keeps its range while the resting range follows dLev again
    dut.start_range.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    assert (int(dut.range.value), int(dut.height_range.value)) == (0, 1)


@cocotb.test()
async def eye_search_needs_samples_decided_1(dut):
    await start(dut)
    generator = random.Random(4)
    height, _ = await search(dut, 63, generator, ones=False)
    assert height == 0


def test_eye_search():
    simulate("rx_eye_search", "test_rtl_eye_search", 2)
