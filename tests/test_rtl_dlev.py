# ------------------------------------------------------------------
# test_rtl_dlev.py  sign-LMS data level and range switch
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from test_rtl_runner import simulate

START = 32


async def start(dut):
    dut.rst_n.value = 0
    for name in ("load", "half", "fine", "enable", "decided", "error"):
        getattr(dut, name).value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


def even(data):
    return sum(((data >> (2 * k)) & 1) << k for k in range(4))


async def word(dut, data, error, enable=1, load=0, half=0, fine=0):
    """One word, then one idle cycle, because the level moves a cycle after its word."""
    dut.fine.value = fine
    dut.decided.value = even(data)
    dut.error.value = error
    dut.enable.value = enable
    dut.load.value = load
    dut.half.value = half
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    dut.load.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.code.value), int(dut.range.value)


@cocotb.test()
async def dlev_climbs_and_switches_range(dut):
    await start(dut)
    assert (int(dut.code.value), int(dut.range.value)) == (START, 0)
    # every even bit decided 1 and above the level moves one code a word
    trace = [await word(dut, 0x55, 0xF) for _ in range(63 - START)]
    assert trace[-1] == (63, 0)
    assert [code for code, _ in trace] == list(range(START + 1, 64))
    # at 63 in range 0 the next step lands at 32 in range 1, near the same level
    assert await word(dut, 0x55, 0xF) == (32, 1)
    for _ in range(40):
        state = await word(dut, 0x55, 0xF)
    assert state == (63, 1)


@cocotb.test()
async def dlev_falls_and_holds(dut):
    await start(dut)
    for _ in range(START + 10):
        state = await word(dut, 0x55, 0x0)
    assert state == (0, 0)
    # balanced votes, odd bits alone and disabled words hold the level
    await word(dut, 0x55, 0xF, load=1)
    assert await word(dut, 0x55, 0b0011) == (START, 0)
    assert await word(dut, 0xAA, 0x0) == (START, 0)
    assert await word(dut, 0x55, 0x0, enable=0) == (START, 0)
    # three of four below the level
    assert await word(dut, 0x55, 0b0100) == (START - 1, 0)
    # samples decided 0 do not count, so one sample above moves it up
    assert await word(dut, 0x01, 0b0001) == (START, 0)


@cocotb.test()
async def dlev_half_speed_starts_in_range_1(dut):
    await start(dut)
    assert await word(dut, 0, 0, enable=0, load=1, half=1) == (START, 1)
    assert await word(dut, 0, 0, enable=0, load=1, half=0) == (START, 0)


@cocotb.test()
async def dlev_tracking_moves_after_a_net_8_words(dut):
    await start(dut)
    above, below = (0x55, 0xF), (0x55, 0x0)
    for _ in range(7):
        assert await word(dut, *above, fine=1) == (START, 0)
    assert await word(dut, *above, fine=1) == (START + 1, 0)

    # opposite words cancel, in either order
    for _ in range(3):
        await word(dut, *below, fine=1)
    for _ in range(10):
        assert await word(dut, *above, fine=1) == (START + 1, 0)
    assert await word(dut, *above, fine=1) == (START + 2, 0)
    for _ in range(7):
        await word(dut, *above, fine=1)
    for _ in range(14):
        assert await word(dut, *below, fine=1) == (START + 2, 0)
    assert await word(dut, *below, fine=1) == (START + 1, 0)

    # leaving the tracking gear drops the count, and every word moves the level again
    for _ in range(5):
        await word(dut, *above, fine=1)
    assert await word(dut, *above) == (START + 2, 0)
    assert await word(dut, *below) == (START + 1, 0)


def test_dlev():
    simulate("rx_dlev", "test_rtl_dlev", 4)
