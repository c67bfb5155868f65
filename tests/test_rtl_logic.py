# ------------------------------------------------------------------
# test_rtl_logic.py  rx_logic registers, start-up and loop latency
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.pi_code import code_to_lines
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
    """The register as it stood before the second rising edge after the address, which loads
    reg_rdata."""
    await FallingEdge(dut.clk_div)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk_div)
    await RisingEdge(dut.clk_div)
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
async def logic_host_port_is_registered(dut):
    await start(dut)
    # a write is taken at the first edge and acts at the second
    await FallingEdge(dut.clk_div)
    dut.reg_addr.value = CONTROL
    dut.reg_wdata.value = HALF
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert int(dut.half.value) == 0
    await FallingEdge(dut.clk_div)
    dut.reg_write.value = 0
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert int(dut.half.value) == 1

    # The address is taken at one edge, and rdata takes that register at the next, as it
    # stood before that edge. CONTROL was addressed at the write's edges.
    assert int(dut.reg_rdata.value) == 0
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert int(dut.reg_rdata.value) == HALF
    await FallingEdge(dut.clk_div)
    dut.reg_addr.value = DLEV
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert int(dut.reg_rdata.value) == HALF
    await RisingEdge(dut.clk_div)
    await ReadOnly()
    assert int(dut.reg_rdata.value) == 32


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

    # silence the votes, then words whose votes are early, early, none, late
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
    words = [0b00000011, 0b00000011, 0b10000000, 0b00000001]
    steps = [1, 1, 0, -1]
    seen = []
    for edge in range(len(words) + 4):
        dut.dout.value = words[edge] if edge < len(words) else 0
        dut.eout.value = 0
        await RisingEdge(dut.clk_div)
        await ReadOnly()
        seen.append((lines(dut), int(dut.reg_rdata.value) & 0x3F))
        await FallingEdge(dut.clk_div)

    # A word is captured at edge 0 and its vote registered at edge 1, and the phase and
    # the lines move together at edge 2, by 1 code a vote at half speed. PHASE reads the
    # phase of the edge before, because reg_rdata is registered.
    def expected(edge):
        return (code + sum(steps[:max(0, edge - 1)])) % 64

    for edge, (found, phase) in enumerate(seen):
        assert found == code_lines(expected(edge)), f"edge {edge}: lines of code {expected(edge)} expected"
        assert phase == expected(edge - 1), f"edge {edge}: code {phase}, expected {expected(edge - 1)}"


def lines(dut):
    sel = int(dut.sel.value)
    return [(sel >> k) & 1 for k in range(16)], int(dut.si.value), int(dut.sq.value)


def code_lines(code):
    sel, si, sq = code_to_lines(code)
    return [int(bit) for bit in sel], int(si), int(sq)


def test_logic():
    simulate("rx_logic", "test_rtl_logic", 5, sources=sorted(RTL.glob("*.sv")),
             parameters={"T_WAKE": T_WAKE}, build_dir=BUILD / "rx_logic_short_wake")
