# ------------------------------------------------------------------
# test_rtl_logic.py  rx_logic registers, start-up and loop latency
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.transmitter import prbs7
from test_rtl_runner import BUILD, RTL, simulate

CONTROL, STATUS, CTLE, DLEV, PHASE, EYE, PRBS_ERRORS, TRAIN_LO, TRAIN_HI, FREQ = range(10)
TRAIN, HALF, IDLE = 1, 2, 4
T_WAKE = 20

OFF, WAKE, DETECT, SETTLE = 0, 1, 2, 3
FAILED, IDLE_STATE        = 12, 13
NO_SIGNAL                 = 1


class Lane:
    """Drives dout and eout every cycle from a PRBS7 stream and an error rule."""

    def __init__(self, dut):
        self.dut = dut
        self.bits = [int(bit) for bit in prbs7(127 * 8, seed=0x2B)]
        self.index = 0
        self.mode = "zero"

    async def run(self):
        while True:
            await FallingEdge(self.dut.clk_div)
            if self.mode == "hold":
                continue
            if self.mode == "zero":
                data, error = 0, 0
            else:
                word = self.bits[self.index:self.index + 8]
                self.index = (self.index + 8) % len(self.bits)
                data = sum(bit << i for i, bit in enumerate(word))
                # e follows the decision, or sticks at 1 as a stopped slicer would
                even = [word[2 * k] for k in range(4)]
                error = 0xF if self.mode == "stuck" else sum(bit << k for k, bit in enumerate(even))
            self.dut.dout.value = data
            self.dut.eout.value = error


async def start(dut):
    dut.rst_n.value = 0
    dut.dout.value = 0
    dut.eout.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    Clock(dut.clk_div, 4, unit="ns", impl="gpi").start()
    lane = Lane(dut)
    cocotb.start_soon(lane.run())
    for _ in range(3):
        await FallingEdge(dut.clk_div)
    dut.rst_n.value = 1
    for _ in range(3):
        await FallingEdge(dut.clk_div)
    return lane


async def write(dut, address, value):
    await FallingEdge(dut.clk_div)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk_div)
    dut.reg_write.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk_div)
    dut.reg_addr.value = address
    await ReadOnly()
    return int(dut.reg_rdata.value)


async def wait_state(dut, states, limit):
    for _ in range(limit):
        status = await read(dut, STATUS)
        if status & 0xF in states:
            return status
    raise AssertionError(f"state {status & 0xF} after {limit} cycles, waiting for {states}")


@cocotb.test()
async def logic_reset_values(dut):
    await start(dut)
    assert int(dut.pd.value) == 1
    assert int(dut.word_valid.value) == 0
    for address in range(16):
        assert await read(dut, address) == 0 or address == DLEV
    assert await read(dut, DLEV) == 32
    await write(dut, CONTROL, HALF)
    assert await read(dut, CONTROL) == HALF
    assert int(dut.half.value) == 1


@cocotb.test()
async def logic_no_transitions_fails_no_signal(dut):
    await start(dut)
    await write(dut, CONTROL, TRAIN)
    status = await wait_state(dut, {WAKE}, 4)
    assert int(dut.pd.value) == 0
    await wait_state(dut, {DETECT}, T_WAKE + 4)
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert (int(dut.dac_range.value), int(dut.dac.value)) == (0, 7)
    status = await wait_state(dut, {FAILED}, 200)
    assert status & (1 << 5)
    assert (status >> 6) & 7 == NO_SIGNAL
    assert 0 < await read(dut, TRAIN_LO) < 200

    # idle sets pd, and leaving it without training returns to off
    await write(dut, CONTROL, IDLE)
    await wait_state(dut, {IDLE_STATE}, 4)
    assert int(dut.pd.value) == 1
    await write(dut, CONTROL, 0)
    await wait_state(dut, {OFF}, 4)


@cocotb.test()
async def logic_stuck_error_bit_fails_no_signal(dut):
    lane = await start(dut)
    lane.mode = "stuck"
    await write(dut, CONTROL, TRAIN)
    status = await wait_state(dut, {FAILED, SETTLE}, T_WAKE + 200)
    assert status & 0xF == FAILED and (status >> 6) & 7 == NO_SIGNAL


@cocotb.test()
async def logic_signal_passes_detect_and_votes_reach_sel_in_2_cycles(dut):
    lane = await start(dut)
    lane.mode = "prbs"
    await write(dut, CONTROL, TRAIN | HALF)
    await wait_state(dut, {SETTLE}, T_WAKE + 200)

    # silence the votes, then one word with a single early vote
    lane.mode = "zero"
    for _ in range(8):
        await FallingEdge(dut.clk_div)
        dut.reg_addr.value = PHASE
    await ReadOnly()
    sel = int(dut.sel.value)
    code = int(dut.reg_rdata.value) & 0x3F
    lane.mode = "hold"
    await FallingEdge(dut.clk_div)
    assert int(dut.sel.value) == sel
    dut.dout.value = 0b00000011
    dut.eout.value = 0b0000
    await FallingEdge(dut.clk_div)
    dut.dout.value = 0
    changes, codes = [], []
    for edge in range(4):
        await RisingEdge(dut.clk_div)
        await ReadOnly()
        changes.append(int(dut.sel.value) != sel)
        codes.append((int(dut.reg_rdata.value) & 0x3F) - code)
        await FallingEdge(dut.clk_div)
        dut.dout.value = 0
    # captured at edge 0, phase register at edge 1, sel at edge 2, 1 code at half speed
    assert codes == [1, 1, 1, 1]
    assert changes == [False, True, True, True]

def test_logic():
    simulate("rx_logic", "test_rtl_logic", 4, sources=sorted(RTL.glob("*.sv")),
             parameters={"T_WAKE": T_WAKE}, build_dir=BUILD / "rx_logic_short_wake")
