# ------------------------------------------------------------------
# test_rtl_lock_detect.py  vote balance over a window
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from test_rtl_runner import simulate

WINDOW      = 128
FIRST_VOTE  = 10
WAIT_CYCLES = 2 * WINDOW


async def start(dut):
    dut.rst_n.value = 0
    dut.restart.value = 0
    dut.early.value = 0
    dut.late.value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1


async def window(dut, early, late):
    """Restart, send early and late votes (interleaved) inside one window, and return
    settled and the cycle at the first window_end."""
    await FallingEdge(dut.clk)
    dut.restart.value = 1
    await FallingEdge(dut.clk)
    dut.restart.value = 0
    votes = [1] * early + [-1] * late
    votes = [votes[i] for i in sorted(range(len(votes)), key=lambda i: (i * 7919) % len(votes))]
    for cycle in range(WAIT_CYCLES):
        index = cycle - FIRST_VOTE
        vote = votes[index] if 0 <= index < len(votes) else 0
        dut.early.value = int(vote > 0)
        dut.late.value = int(vote < 0)
        await ReadOnly()
        if int(dut.window_end.value):
            settled = int(dut.settled.value)
            await FallingEdge(dut.clk)
            dut.early.value = 0
            dut.late.value = 0
            return settled, cycle
        await FallingEdge(dut.clk)
    raise AssertionError("no window_end")


@cocotb.test()
async def lock_balance_limit(dut):
    await start(dut)
    # 8 |early - late| <= early + late, at the limit and one vote past it, both ways round
    assert (await window(dut, 36, 28))[0] == 1
    assert (await window(dut, 37, 27))[0] == 0
    assert (await window(dut, 28, 36))[0] == 1
    assert (await window(dut, 27, 37))[0] == 0
    assert (await window(dut, 50, 50))[0] == 1
    assert (await window(dut, 90, 0))[0] == 0
    assert (await window(dut, 0, 90))[0] == 0


@cocotb.test()
async def lock_needs_votes(dut):
    await start(dut)
    # a quarter of the window must carry a vote
    assert (await window(dut, 16, 16))[0] == 1
    assert (await window(dut, 16, 15))[0] == 0
    settled, cycle = await window(dut, 0, 0)
    assert settled == 0
    # totals after the window's last cycle, then two registered steps
    assert cycle == WINDOW + 2


async def steady_windows(dut, early, late, windows=3):
    """Vote on every cycle with a pattern of one window's length, and return settled at
    each window_end. Every window after the first holds exactly early and late votes."""
    await FallingEdge(dut.clk)
    dut.restart.value = 1
    await FallingEdge(dut.clk)
    dut.restart.value = 0
    votes = [1] * early + [-1] * late
    votes = [votes[i] for i in sorted(range(WINDOW), key=lambda i: (i * 7919) % WINDOW)]
    found = []
    for cycle in range(windows * WINDOW + 4):
        vote = votes[cycle % WINDOW]
        dut.early.value = int(vote > 0)
        dut.late.value = int(vote < 0)
        await ReadOnly()
        if int(dut.window_end.value):
            found.append(int(dut.settled.value))
        await FallingEdge(dut.clk)
    dut.early.value = 0
    dut.late.value = 0
    return found[1:]


@cocotb.test()
async def lock_full_windows(dut):
    await start(dut)
    # with a vote on every cycle the bound reaches 16, so a difference of 16 passes
    assert await steady_windows(dut, 72, 56) == [1, 1]
    assert await steady_windows(dut, 56, 72) == [1, 1]
    assert await steady_windows(dut, 73, 55) == [0, 0]
    assert await steady_windows(dut, 55, 73) == [0, 0]


def test_lock_detect():
    simulate("rx_lock_detect", "test_rtl_lock_detect", 3)
