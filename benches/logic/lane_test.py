# ------------------------------------------------------------------
# lane_test.py  rx_logic closed around the sample model
# ------------------------------------------------------------------
import json
import os
import pathlib
import pickle

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import sample

# ------------------------------------------------------------------
# register map
# ------------------------------------------------------------------

CONTROL, STATUS, CTLE, DLEV, PHASE, EYE, PRBS_ERRORS, TRAIN_LO, TRAIN_HI, FREQ = range(10)
REGISTERS   = 10
TRAIN       = 1 << 0
HALF        = 1 << 1
IDLE        = 1 << 2
PRBS_CLEAR  = 1 << 3
TRAINED     = 1 << 4
FAILED      = 1 << 5
WORD_VALID  = 1 << 10

# taps of logic_top, bit 0 first
FIELDS = (
    ("pd", 1), ("half", 1), ("gdc", 5), ("gdc2", 3), ("dac", 6), ("dac_range", 1),
    ("sel", 16), ("si", 1), ("sq", 1), ("word_valid", 1), ("word_clk", 1),
    ("reg_rdata", 16), ("word", 16),
)
SHIFTS = {name: (sum(width for _, width in FIELDS[:index]), (1 << width) - 1)
          for index, (name, width) in enumerate(FIELDS)}

RESET_CYCLES = 8
EYE_WORDS    = 256            # last words whose error-slicer phase sets the model's eye
TRACE_NAMES  = ("pd", "half", "gdc", "gdc2", "dac", "dac_range", "pi", "word_valid", "status")


def field(taps, name):
    shift, mask = SHIFTS[name]
    return (taps >> shift) & mask


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

class LaneBench:
    def __init__(self, dut, setup):
        self.dut = dut
        self.setup = setup
        self.model = sample.SampleModel(setup["parameters"], setup["preset"], setup["stimulus"],
                                        pulse=setup["pulse"])
        self.period_ns = 8 * setup["parameters"].ui_s * 1e9
        self.trace = {name: [] for name in TRACE_NAMES}
        self.words = []
        self.word_clk = 0
        self.status = 0
        self.rdata = 0
        self.events = {}
        self.host = (0, 0, STATUS)

    def drive_host(self, write, data, address):
        self.host = (write, data, address)
        self.dut.host.value = (write << 20) | (data << 4) | address

    async def cycle(self):
        """One clk_div cycle: read what the logic set at the rising edge, answer with the model's word."""
        await FallingEdge(self.dut.clk_div)
        taps = self.resolved_taps()
        codes = sample.Codes(
            gdc=field(taps, "gdc"), gdc2=field(taps, "gdc2"), dac=field(taps, "dac"),
            dac_range=field(taps, "dac_range"),
            pi=sample.lines_to_code(field(taps, "sel"), field(taps, "si"), field(taps, "sq")),
            pd=field(taps, "pd"), half=field(taps, "half"),
        )
        dout, eout = self.model.step(codes)
        self.dut.lane.value = (eout << 8) | dout

        self.rdata = field(taps, "reg_rdata")
        if self.host[2] == STATUS:
            self.status = self.rdata
        trace = self.trace
        trace["pd"].append(codes.pd)
        trace["half"].append(codes.half)
        trace["gdc"].append(codes.gdc)
        trace["gdc2"].append(codes.gdc2)
        trace["dac"].append(codes.dac)
        trace["dac_range"].append(codes.dac_range)
        trace["pi"].append(codes.pi)
        trace["word_valid"].append(field(taps, "word_valid"))
        trace["status"].append(self.status)

        word_clk = field(taps, "word_clk")
        if word_clk and not self.word_clk:
            self.words.append((len(trace["pi"]) - 1, field(taps, "word"), field(taps, "word_valid")))
        self.word_clk = word_clk

    def resolved_taps(self):
        """The logic's outputs as an integer; an unknown bit is noted and read as 0.

        An X or Z on an output is a failure of the logic, so every case of the run fails
        on it, but the run goes on to its end rather than stopping the simulator.
        """
        value = self.dut.taps.value
        if value.is_resolvable:
            return int(value)
        self.events.setdefault("unknown_output", self.now)
        return int(str(value).translate(str.maketrans("xXzZuUwW-", "000000000")), 2)

    @property
    def now(self):
        return len(self.trace["pi"])

    async def write(self, address, data):
        self.drive_host(1, data, address)
        await self.cycle()
        self.drive_host(0, 0, STATUS)
        await self.cycle()

    async def read(self, address):
        self.drive_host(0, 0, address)
        await self.cycle()
        await self.cycle()
        value = self.rdata
        self.drive_host(0, 0, STATUS)
        await self.cycle()
        return value

    async def run_until(self, done, limit):
        """Cycles until done(status) holds or the limit passes; returns whether it held."""
        for _ in range(limit):
            await self.cycle()
            if done(self.status):
                return True
        return False


# ------------------------------------------------------------------
# scenario
# ------------------------------------------------------------------

@cocotb.test()
async def lane(dut):
    folder = pathlib.Path(os.environ["LANE_RUN_DIR"])
    with open(folder / "setup.pkl", "rb") as handle:
        setup = pickle.load(handle)
    limits = setup["limits"]
    bench = LaneBench(dut, setup)
    half = HALF if setup["parameters"].half else 0

    # reset with the clock running
    dut.rst_n.value = 0
    dut.lane.value = 0
    bench.drive_host(0, 0, STATUS)
    await Timer(1, unit="ns")
    Clock(dut.clk_div, bench.period_ns, unit="ns", impl="gpi").start()
    for _ in range(RESET_CYCLES):
        await bench.cycle()
    dut.rst_n.value = 1
    for _ in range(RESET_CYCLES):
        await bench.cycle()

    # training
    await bench.write(CONTROL, half)
    bench.events["train"] = bench.now
    await bench.write(CONTROL, half | TRAIN)
    ended = await bench.run_until(lambda status: status & (TRAINED | FAILED), limits["train"])
    bench.events["train_end"] = bench.now if ended else -1

    # tracking
    if bench.status & TRAINED:
        bench.model.start_tones(setup["tracking_tones"])
        await bench.write(CONTROL, half | TRAIN | PRBS_CLEAR)
        bench.events["track"] = bench.now
        for _ in range(limits["track"]):
            await bench.cycle()
        bench.events["track_end"] = bench.now
        bench.events["prbs_errors_track"] = await bench.read(PRBS_ERRORS)

        # idle and exit
        if setup["scenario"] == "idle":
            bench.events["idle"] = bench.now
            await bench.write(CONTROL, half | TRAIN | IDLE)
            for _ in range(limits["idle"]):
                await bench.cycle()
            bench.events["exit"] = bench.now
            await bench.write(CONTROL, half | TRAIN)
            back = await bench.run_until(lambda status: status & WORD_VALID, limits["exit"])
            bench.events["exit_valid"] = bench.now if back else -1
            if back:
                await bench.write(CONTROL, half | TRAIN | PRBS_CLEAR)
                bench.events["after_exit"] = bench.now
                for _ in range(limits["track"]):
                    await bench.cycle()
                bench.events["after_exit_end"] = bench.now

    # registers
    registers = [await bench.read(address) for address in range(REGISTERS)]
    save(folder, bench, registers)


def save(folder, bench, registers):
    model = bench.model
    record = model.record.arrays()
    trace = {f"trace_{name}": np.array(values, dtype=np.int32) for name, values in bench.trace.items()}
    pair = (registers[CTLE] & 0x1F, (registers[CTLE] >> 5) & 0x7)
    summary = dict(bench.events)
    summary["registers"] = registers
    summary["latency_words"] = model.latency_words
    summary["offsets_mv"] = [float(value) for value in model.offsets_mv]
    summary["centre_ui"] = float(model.table(pair).centre_ui)
    offset = float(np.mean(record["phase_error"][-EYE_WORDS:, 2, :]))
    summary["expected_eye"] = model.expected_eye(pair, offset, (registers[EYE] >> 6) & 1)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    np.savez_compressed(
        folder / "lane.npz",
        words=np.array(bench.words, dtype=np.int64).reshape(-1, 3),
        phase_error=record["phase_error"].mean(axis=2).astype(np.float32),
        bit=(record["bit"][:, 0, :] % sample.PRBS7_PERIOD).astype(np.int16),
        settled=record["settled"],
        word=record["word"],
        **trace,
    )
