# ------------------------------------------------------------------
# test_rtl_gearbox.py  8:16 gearbox bit order and word clock
# ------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from test_rtl_runner import simulate

CYCLES = 200


async def start(dut):
    dut.rst_n.value = 0
    dut.data.value = 0
    dut.valid.value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


@cocotb.test()
async def gearbox_order_and_edges(dut):
    await start(dut)
    generator = random.Random(7)
    sent = []
    seen = []
    for cycle in range(CYCLES):
        byte = generator.randrange(256)
        dut.data.value = byte
        dut.valid.value = int(cycle >= CYCLES // 2)
        await RisingEdge(dut.clk)
        sent.append(byte)
        await ReadOnly()
        seen.append((int(dut.word_clk.value), int(dut.word.value), int(dut.word_valid.value)))
        await FallingEdge(dut.clk)

    # word_clk is clk_div / 2
    clocks = [entry[0] for entry in seen]
    assert all(clocks[n] != clocks[n + 1] for n in range(len(clocks) - 1))

    # word and word_valid move only where word_clk falls
    falls = 0
    for n in range(1, len(seen)):
        fell = seen[n - 1][0] == 1 and seen[n][0] == 0
        if seen[n][1:] != seen[n - 1][1:]:
            assert fell, f"word moved at cycle {n} without a falling word_clk"
        if fell:
            falls += 1
            # the word holds the two bytes captured at the last two edges, earliest in word[7:0]
            assert seen[n][1] == sent[n - 1] | (sent[n] << 8)
            assert seen[n][2] == int(n - 1 >= CYCLES // 2)
    assert falls >= CYCLES // 2 - 2


@cocotb.test()
async def gearbox_bit_stream(dut):
    await start(dut)
    bits = [(n * 5 // 3) % 2 for n in range(8 * 64)]
    words = []
    for cycle in range(64):
        dut.data.value = sum(bit << i for i, bit in enumerate(bits[8 * cycle:8 * cycle + 8]))
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.word_clk.value) == 0 and cycle > 0:
            words.append((cycle, int(dut.word.value)))
        await FallingEdge(dut.clk)
    # word[0] is the earliest bit of the 16
    for cycle, word in words:
        first = 8 * (cycle - 1)
        assert [(word >> i) & 1 for i in range(16)] == bits[first:first + 16]


def test_gearbox():
    simulate("rx_gearbox", "test_rtl_gearbox", 2)
