# ------------------------------------------------------------------
# test_rtl_prbs.py  PRBS7 checker lock, polarity and error count
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.transmitter import prbs7
from test_rtl_runner import simulate

LOCK_WORDS       = 80        # density window of 32 words, then 4 clean words
CHECK_WORDS      = 400
WORD_ERROR_DELAY = 2
SATURATE_WORDS   = 8400


async def start(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.restart.value = 0
    dut.data.value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.enable.value = 1


async def feed(dut, bits):
    """Send bits 8 a word, bit 0 first, and return the words that raised word_error,
    which follows its word by two cycles."""
    flagged = []
    for index in range(len(bits) // 8):
        dut.data.value = sum(int(bit) << i for i, bit in enumerate(bits[8 * index:8 * index + 8]))
        await ReadOnly()
        if int(dut.word_error.value):
            flagged.append(index - WORD_ERROR_DELAY)
        await FallingEdge(dut.clk)
    return flagged


def stream(words, invert=False, seed=0x5A):
    bits = [int(bit) for bit in prbs7(8 * words, seed=seed)]
    return [bit ^ 1 for bit in bits] if invert else bits


@cocotb.test()
async def prbs_locks_true(dut):
    await start(dut)
    await feed(dut, stream(LOCK_WORDS + CHECK_WORDS))
    assert int(dut.locked.value) == 1
    assert int(dut.inverted.value) == 0
    assert int(dut.density_ok.value) == 1
    assert int(dut.errors.value) == 0


@cocotb.test()
async def prbs_locks_inverted(dut):
    await start(dut)
    await feed(dut, stream(LOCK_WORDS + CHECK_WORDS, invert=True))
    assert int(dut.locked.value) == 1
    assert int(dut.inverted.value) == 1
    assert int(dut.errors.value) == 0


@cocotb.test()
async def prbs_counts_each_error_once(dut):
    await start(dut)
    bits = stream(LOCK_WORDS + CHECK_WORDS, invert=True, seed=0x11)
    # single errors, a pair in one word, and a pair across a word boundary
    flips = [8 * (LOCK_WORDS + 10) + 3,
             8 * (LOCK_WORDS + 50) + 0, 8 * (LOCK_WORDS + 50) + 1,
             8 * (LOCK_WORDS + 90) + 7, 8 * (LOCK_WORDS + 91) + 0,
             8 * (LOCK_WORDS + 200) + 5]
    for position in flips:
        bits[position] ^= 1
    flagged = await feed(dut, bits)
    assert int(dut.locked.value) == 1
    assert int(dut.errors.value) == len(flips)
    assert flagged == sorted({position // 8 for position in flips})


@cocotb.test()
async def prbs_ignores_flat_streams(dut):
    await start(dut)
    await feed(dut, [0] * 8 * (LOCK_WORDS + CHECK_WORDS))
    assert int(dut.locked.value) == 0
    assert int(dut.density_ok.value) == 0
    assert int(dut.errors.value) == 0
    await feed(dut, [1] * 8 * (LOCK_WORDS + CHECK_WORDS))
    assert int(dut.locked.value) == 0
    assert int(dut.errors.value) == 0


@cocotb.test()
async def prbs_stops_counting_at_low_density(dut):
    await start(dut)
    await feed(dut, stream(LOCK_WORDS))
    assert int(dut.locked.value) == 1
    # data stuck at 0 after lock: errors until the density window closes, then none
    await feed(dut, [0] * 8 * 64)
    stuck = int(dut.errors.value)
    assert 0 < stuck <= 8 * 32
    assert int(dut.density_ok.value) == 0
    await feed(dut, [0] * 8 * 200)
    assert int(dut.errors.value) == stuck


@cocotb.test()
async def prbs_restart_relocks(dut):
    await start(dut)
    await feed(dut, stream(LOCK_WORDS, seed=0x33))
    assert int(dut.locked.value) == 1
    dut.restart.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.restart.value = 0
    assert int(dut.locked.value) == 0
    assert int(dut.errors.value) == 0
    await feed(dut, stream(LOCK_WORDS + 20, invert=True, seed=0x40))
    assert int(dut.locked.value) == 1
    assert int(dut.inverted.value) == 1


@cocotb.test()
async def prbs_count_saturates(dut):
    await start(dut)
    bits = stream(LOCK_WORDS + SATURATE_WORDS, seed=0x21)
    # every bit wrong after lock: 8 errors a word
    for position in range(8 * LOCK_WORDS, len(bits)):
        bits[position] ^= 1
    await feed(dut, bits[:8 * LOCK_WORDS])
    assert int(dut.locked.value) == 1
    await feed(dut, bits[8 * LOCK_WORDS:8 * (LOCK_WORDS + 8000)])
    assert 8 * 7990 <= int(dut.errors.value) < 0xFFFF
    await feed(dut, bits[8 * (LOCK_WORDS + 8000):])
    assert int(dut.errors.value) == 0xFFFF


def test_prbs_check():
    simulate("rx_prbs_check", "test_rtl_prbs", 7)
