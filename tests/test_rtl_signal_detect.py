# ------------------------------------------------------------------
# test_rtl_signal_detect.py  error-slicer density and transitions
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from test_rtl_runner import simulate

KEPT_WORDS    = 32
SAMPLES       = 4 * KEPT_WORDS
FINISH_CYCLES = 4


async def start(dut):
    dut.rst_n.value = 0
    for name in ("start", "word", "last", "data", "error"):
        getattr(dut, name).value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def detect(dut, ones, data):
    """One detect slot with ones error bits set among 128 samples, returning present.

    data is one word for the whole slot or a list of 32; the word before the slot is 0xFF.
    """
    words = data if isinstance(data, list) else [data] * KEPT_WORDS
    dut.data.value = 0xFF
    dut.start.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.start.value = 0
    errors = [1] * ones + [0] * (SAMPLES - ones)
    for index in range(KEPT_WORDS):
        dut.data.value = words[index]
        dut.error.value = sum(bit << k for k, bit in enumerate(errors[4 * index:4 * index + 4]))
        dut.word.value = 1
        dut.last.value = int(index == KEPT_WORDS - 1)
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
    dut.word.value = 0
    dut.last.value = 0
    for _ in range(FINISH_CYCLES):
        await ReadOnly()
        if int(dut.finished.value):
            break
        await FallingEdge(dut.clk)
    else:
        raise AssertionError("finished never rose")
    present = int(dut.present.value)
    await FallingEdge(dut.clk)
    return present


@cocotb.test()
async def detect_limits(dut):
    await start(dut)
    toggling = 0b01100110
    assert await detect(dut, 64, toggling) == 1
    # 25 and 75 % pass, one sample beyond either fails
    assert await detect(dut, 32, toggling) == 1
    assert await detect(dut, 96, toggling) == 1
    assert await detect(dut, 31, toggling) == 0
    assert await detect(dut, 97, toggling) == 0
    # a stopped slicer reads e stuck at 0 or 1
    assert await detect(dut, 0, toggling) == 0
    assert await detect(dut, SAMPLES, toggling) == 0


@cocotb.test()
async def detect_needs_transitions(dut):
    await start(dut)
    assert await detect(dut, 64, 0x00) == 0
    assert await detect(dut, 64, 0xFF) == 0
    # one transition a word is exactly the 32 needed, one in two words is too few
    assert await detect(dut, 64, [0x00, 0xFF] * (KEPT_WORDS // 2)) == 1
    assert await detect(dut, 64, [0x00, 0x00, 0xFF, 0xFF] * (KEPT_WORDS // 4)) == 0


def test_signal_detect():
    simulate("rx_signal_detect", "test_rtl_signal_detect", 2)
