# ------------------------------------------------------------------
# test_rtl_training.py  rx_logic trained around a simple lane
# ------------------------------------------------------------------
import math

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from model.pi_code import CODES, code_to_lines
from model.transmitter import prbs7
from test_rtl_runner import BUILD, RTL, simulate

CONTROL, STATUS, CTLE, DLEV, PHASE, EYE, PRBS_ERRORS, TRAIN_LO, TRAIN_HI, FREQ = range(10)
TRAIN, HALF, IDLE, PRBS_CLEAR = 1, 2, 4, 8
TRAINED, FAILED, WORD_VALID   = 1 << 4, 1 << 5, 1 << 10
TRAINING_LIMIT = 150_000
KI_SHIFT       = 7
TRACK_CYCLES   = 1500
IDLE_CYCLES    = 300
IDLE_SETTLE    = 4             # word_valid drops at the next falling edge of word_clk
RESUME_LIMIT   = 2000
FREQ_READS     = 32

# one packed input and one packed output, so the testbench touches two handles a cycle
WRAPPER = """\
`timescale 1ns / 1ps
module training_top (
    input  logic        clk_div,
    input  logic [33:0] drive,
    output logic [68:0] taps
);
    logic        pd, half, dac_range, si, sq, word_valid, word_clk;
    logic [4:0]  gdc;
    logic [2:0]  gdc2;
    logic [5:0]  dac;
    logic [15:0] sel, word, reg_rdata;

    rx_logic dut (
        .clk_div (clk_div), .rst_n (drive[33]), .dout (drive[7:0]), .eout (drive[11:8]),
        .reg_addr (drive[15:12]), .reg_wdata (drive[31:16]), .reg_write (drive[32]),
        .reg_rdata (reg_rdata), .pd (pd), .half (half), .gdc (gdc), .gdc2 (gdc2), .dac (dac),
        .dac_range (dac_range), .sel (sel), .si (si), .sq (sq), .word (word),
        .word_valid (word_valid), .word_clk (word_clk)
    );

    assign taps = {word, reg_rdata, word_clk, word_valid, sq, si, sel, dac_range, dac, gdc2, gdc,
                   half, pd};
endmodule
"""
TAPS = {}
_shift = 0
for _name, _width in (("pd", 1), ("half", 1), ("gdc", 5), ("gdc2", 3), ("dac", 6), ("dac_range", 1),
                      ("sel", 16), ("si", 1), ("sq", 1), ("word_valid", 1), ("word_clk", 1),
                      ("reg_rdata", 16), ("word", 16)):
    TAPS[_name] = (_shift, (1 << _width) - 1)
    _shift += _width


def tap(taps, name):
    shift, mask = TAPS[name]
    return (taps >> shift) & mask


LINES = {(sum(bit << k for k, bit in enumerate(sel)), si, sq): code
         for code in range(CODES) for sel, si, sq in [code_to_lines(code)]}


class Lane:
    """Samples of a triangular pulse with a CTLE-dependent post-cursor, no noise.

    The interpolator code sets the sampling instant at (code - CENTRE) / 32 UI, so the
    pulse peak lies at CENTRE; the post-cursor is cancelled at gDC 12 and gDC2 3, and
    more gDC costs main cursor. The error slicer sees the DAC code of the cycle before. A
    positive ppm is a faster transmitter, whose bits move ahead of the receiver's clock.
    """

    CENTRE    = 20
    BASE_MV   = 220.0
    FULL_MV   = 300.0

    def __init__(self, ppm=0.0, amplitude=1.0, pre=0.0):
        self.bits = [2 * int(bit) - 1 for bit in prbs7(127 * 8, seed=0x3C)]
        self.word = 0
        self.drift = 0.0
        self.ppm = ppm
        self.amplitude = amplitude
        self.pre = pre
        self.held = (0, 0)
        self.threshold = (0, 32)
        self.code = None
        self.unwrapped = 0

    def bit(self, index):
        return self.bits[index % len(self.bits)]

    def level(self, position, gdc, gdc2):
        main = self.BASE_MV * self.amplitude * (1 - gdc / 40)
        post = 0.3 * main * (1 - gdc / 12)
        second = 0.08 * main * (1 - gdc2 / 3)
        index = math.floor(position)
        fraction = position - index
        nearest = round(position)
        return (main * (self.bit(index) * (1 - fraction) + self.bit(index + 1) * fraction)
                + post * self.bit(nearest - 1) + second * self.bit(nearest - 2)
                + self.pre * main * self.bit(nearest + 1))

    def step(self, sel, si, sq, dac, dac_range, gdc, gdc2, pd):
        if pd:
            return self.held
        # the sampling instant follows the code without wrapping, as the recovered clock does
        code = LINES[(sel, si, sq)]
        if self.code is None:
            self.unwrapped = code
        else:
            self.unwrapped += (code - self.code + 32) % 64 - 32
        self.code = code
        phase = (self.unwrapped - self.CENTRE) / 32
        threshold_mv = self.threshold[1] * self.FULL_MV * (1 + self.threshold[0]) / 63
        self.threshold = (dac_range, dac)
        data = error = 0
        for i in range(8):
            value = self.level(8 * self.word + i + phase + self.drift, gdc, gdc2)
            data |= int(value > 0) << i
            if i % 2 == 0:
                error |= int(value > threshold_mv) << (i // 2)
        self.word += 1
        self.drift += 8 * self.ppm * 1e-6
        self.held = (data, error)
        return self.held


class Bench:
    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.cycles = 0
        self.words = []
        self.reset = 0
        self.pd = 1

    async def cycle(self, address=STATUS, write=0, data=0):
        await FallingEdge(self.dut.clk_div)
        taps = self.taps
        dout, eout = self.lane.step(tap(taps, "sel"), tap(taps, "si"), tap(taps, "sq"),
                                    tap(taps, "dac"), tap(taps, "dac_range"), tap(taps, "gdc"),
                                    tap(taps, "gdc2"), tap(taps, "pd"))
        self.dut.drive.value = ((1 - self.reset) << 33 | write << 32 | data << 16 | address << 12
                                | eout << 8 | dout)
        await ReadOnly()
        taps = self.taps = int(self.dut.taps.value)
        if tap(taps, "word_clk") == 0 and tap(taps, "word_valid"):
            self.words.append(tap(taps, "word"))
        self.pd = tap(taps, "pd")
        self.cycles += 1
        return tap(taps, "reg_rdata")

    async def write(self, address, data):
        await self.cycle(address, 1, data)
        await self.cycle()

    async def read(self, address):
        """The port registers the address and reg_rdata, so the value comes two cycles after
        the address, and the status address goes out meanwhile for the cycles that follow."""
        await self.cycle(address)
        await self.cycle()
        return await self.cycle()

    async def until(self, mask, limit):
        for _ in range(limit):
            status = await self.cycle()
            if status & mask:
                return status
        raise AssertionError(f"status {status:#06x} after {limit} cycles")


async def start(dut, lane):
    dut.drive.value = 0
    Clock(dut.clk_div, 4, unit="ns", impl="gpi").start()
    bench = Bench(dut, lane)
    await ReadOnly()
    bench.taps = int(dut.taps.value)
    bench.reset = 1
    for _ in range(4):
        await bench.cycle()
    bench.reset = 0
    for _ in range(4):
        await bench.cycle()
    return bench


def prbs7_clean(words):
    """Whether 16-bit words, bit 0 first, continue one PRBS7 sequence of either polarity."""
    bits = [(word >> i) & 1 for word in words for i in range(16)]
    syndrome = {bits[n] ^ bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits))}
    return len(bits) > 7 and len(syndrome) == 1


async def train(bench):
    await bench.write(CONTROL, TRAIN)
    status = await bench.until(TRAINED | FAILED, TRAINING_LIMIT)
    cycles = await bench.read(TRAIN_LO) | (await bench.read(TRAIN_HI) << 16)
    registers = [await bench.read(address) for address in range(10)]
    bench.dut._log.info("registers after training: %s", " ".join(f"{value:#06x}" for value in registers))
    return status, cycles


@cocotb.test()
async def training_locks_and_tracks(dut):
    bench = await start(dut, Lane())
    status, cycles = await train(bench)
    assert status & TRAINED, f"status {status:#06x}"
    assert 0 < cycles < TRAINING_LIMIT
    ctle = await bench.read(CTLE)
    assert abs((ctle & 0x1F) - 12) <= 3, f"gDC {ctle & 0x1F}"
    assert (await bench.read(EYE)) & 0x3F > 10

    # clean data out while tracking
    await bench.write(CONTROL, TRAIN | PRBS_CLEAR)
    bench.words.clear()
    for _ in range(TRACK_CYCLES):
        await bench.cycle()
    assert await bench.read(PRBS_ERRORS) == 0
    assert len(bench.words) >= TRACK_CYCLES // 2 - 4
    assert prbs7_clean(bench.words)

    # idle stops the front end and holds the codes, and leaving it brings word_valid back
    await bench.write(CONTROL, TRAIN | IDLE)
    for _ in range(IDLE_SETTLE):
        await bench.cycle()
    phase = await bench.read(PHASE)
    for _ in range(IDLE_CYCLES):
        assert await bench.cycle() & WORD_VALID == 0
    assert bench.pd == 1
    assert await bench.read(PHASE) == phase
    await bench.write(CONTROL, TRAIN)
    status = await bench.until(WORD_VALID, RESUME_LIMIT)
    assert status & TRAINED


@cocotb.test()
async def training_at_300_ppm(dut):
    bench = await start(dut, Lane(ppm=300.0))
    status, _ = await train(bench)
    assert status & TRAINED, f"status {status:#06x}"
    # The frequency register hunts by about 10 units around its mean, so the mean of
    # FREQ_READS reads is taken.
    reads = [await bench.read(FREQ) for _ in range(FREQ_READS)]
    frequency = sum(value - ((value & 0x8000) << 1) for value in reads) / len(reads)
    # 300 ppm is 0.077 code a cycle. The transmitter is faster, so the phase register
    # must move to earlier samples.
    codes_per_cycle = frequency / 2 ** KI_SHIFT
    assert -0.11 <= codes_per_cycle <= -0.05, frequency
    bench.words.clear()
    await bench.write(CONTROL, TRAIN | PRBS_CLEAR)
    for _ in range(TRACK_CYCLES):
        await bench.cycle()
    assert await bench.read(PRBS_ERRORS) == 0


@cocotb.test()
async def training_without_an_eye_fails(dut):
    # A pre-cursor as large as the main cursor leaves no clean decision: data read 1 only
    # where two bits agree, so whatever the search finds, the PRBS check cannot pass.
    bench = await start(dut, Lane(pre=1.0))
    status, cycles = await train(bench)
    assert status & FAILED
    assert (status >> 6) & 7 in (2, 3, 4), f"cause {(status >> 6) & 7}"
    assert cycles < TRAINING_LIMIT


def test_training():
    build_dir = BUILD / "rx_logic_training"
    build_dir.mkdir(parents=True, exist_ok=True)
    wrapper = build_dir / "training_top.sv"
    wrapper.write_text(WRAPPER)
    simulate("training_top", "test_rtl_training", 3, sources=[*sorted(RTL.glob("*.sv")), wrapper],
             build_dir=build_dir)
