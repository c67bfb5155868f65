# ------------------------------------------------------------------
# test_rtl_sequencer.py  step time-outs and training cycle count
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from test_rtl_runner import BUILD, RTL, simulate

OFF, WAKE, DETECT, FAILED = 0, 1, 2, 12
COUNTED        = set(range(1, 11))
NO_SIGNAL      = 1
SETTLE_CYCLES  = 8

# 4100 cycles of wake borrow through every part of the 13-bit timer, and the count that
# follows carries out of the first and the second 6-bit part of the training count
LENGTHS = {"T_WAKE": 4100, "DETECT_TIMEOUT": 17}
INPUTS  = ("train_start", "train_start_next", "idle", "idle_next", "half_next", "detect_finished",
           "signal_present", "lock_window_end", "lock_settled", "scan_done", "scan_height",
           "scan_range", "prbs_locked", "prbs_density_ok", "prbs_word_error")


async def start(dut):
    dut.rst_n.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def train_write(dut):
    """A train_start pulse, with train_start_next a cycle ahead of it as the register port
    drives it."""
    dut.train_start_next.value = 1
    await FallingEdge(dut.clk)
    dut.train_start_next.value = 0
    dut.train_start.value = 1
    await FallingEdge(dut.clk)
    dut.train_start.value = 0


@cocotb.test()
async def sequencer_steps_last_their_length(dut):
    await start(dut)
    await train_write(dut)

    # the length of each state, and the cycles spent in the counted ones
    runs, counted = [], 0
    for _ in range(sum(LENGTHS.values()) + 20):
        await ReadOnly()
        state = int(dut.state.value)
        counted += state in COUNTED
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
        await FallingEdge(dut.clk)
    assert [state for state, _ in runs] == [WAKE, DETECT, FAILED]
    assert runs[0][1] == LENGTHS["T_WAKE"]
    assert runs[1][1] == LENGTHS["DETECT_TIMEOUT"]
    assert int(dut.cause.value) == NO_SIGNAL

    # the count lags the states by a cycle and its parts settle a cycle after each carry
    for _ in range(SETTLE_CYCLES):
        await FallingEdge(dut.clk)
    assert counted == LENGTHS["T_WAKE"] + LENGTHS["DETECT_TIMEOUT"]
    assert int(dut.train_cycles.value) == counted


@cocotb.test()
async def sequencer_count_restarts_with_training(dut):
    await start(dut)
    await train_write(dut)
    for _ in range(100):
        await FallingEdge(dut.clk)

    # A second train write in the middle of a step clears the count. The step was already
    # counted, so the count goes on from the next edge.
    await train_write(dut)
    await ReadOnly()
    assert int(dut.state.value) == WAKE
    assert int(dut.train_cycles.value) == 0
    for _ in range(70):
        await FallingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.train_cycles.value) == 70


def test_sequencer():
    simulate("rx_sequencer", "test_rtl_sequencer", 2, sources=[RTL / "rx_sequencer.sv"],
             parameters=LENGTHS, build_dir=BUILD / "rx_sequencer_lengths")
