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
TRACE_NAMES  = ("pd", "half", "gdc", "gdc2", "dac", "dac_range", "pi", "word_valid", "status", "rdata")


def field(taps, name):
    shift, mask = SHIFTS[name]
    return (taps >> shift) & mask


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

class JitterKeepingModel(sample.SampleModel):
    """The sample model, keeping each word's mean random and dual-Dirac jitter per slicer (even, odd, error)."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.sample_jitter = []

    def draw_noise(self):
        jitter, noise = super().draw_noise()
        self.sample_jitter.append(np.reshape(jitter, (3, sample.PERIODS)).mean(axis=1))
        return jitter, noise


class LaneBench:
    def __init__(self, dut, setup):
        self.dut = dut
        self.setup = setup
        self.model = JitterKeepingModel(setup["parameters"], setup["preset"], setup["stimulus"],
                                        pulse=setup["pulse"])
        self.period_ns = 8 * setup["parameters"].ui_s * 1e9
        self.trace = {name: [] for name in TRACE_NAMES}
        self.words = []
        self.word_clk = 0
        self.status = 0
        self.rdata = 0
        self.events = {}
        self.host = (0, 0, STATUS)
        self.address_read = STATUS

    def drive_host(self, write, data, address):
        self.host = (write, data, address)
        self.dut.host.value = (write << 20) | (data << 4) | address

    async def cycle(self, check=None, then=None):
        """One clk_div cycle: read what the logic set at the rising edge, answer with the model's word.

        The port registers the address, and reg_rdata is registered after the read
        multiplexer, so the value read now is that of the address driven a cycle before, as the
        register stood in the cycle before. The status and rdata traces take it one entry back.
        check(status) is taken on it before the model steps, and then() runs if it holds, so
        that an action on the status reaches the model in the same cycle as with a read that
        is not registered. Returns whether check held.
        """
        await FallingEdge(self.dut.clk_div)
        taps = self.resolved_taps()
        trace = self.trace
        self.rdata = field(taps, "reg_rdata")
        if self.address_read == STATUS:
            self.status = self.rdata
        self.address_read = self.host[2]
        if trace["status"]:
            trace["status"][-1] = self.status
            trace["rdata"][-1] = self.rdata
        held = check is not None and bool(check(self.status))
        if held and then is not None:
            then()

        codes = sample.Codes(
            gdc=field(taps, "gdc"), gdc2=field(taps, "gdc2"), dac=field(taps, "dac"),
            dac_range=field(taps, "dac_range"),
            pi=sample.lines_to_code(field(taps, "sel"), field(taps, "si"), field(taps, "sq")),
            pd=field(taps, "pd"), half=field(taps, "half"),
        )
        dout, eout = self.model.step(codes)
        self.dut.lane.value = (eout << 8) | dout

        # the status and rdata entries of this cycle stand until the next read replaces them
        trace["pd"].append(codes.pd)
        trace["half"].append(codes.half)
        trace["gdc"].append(codes.gdc)
        trace["gdc2"].append(codes.gdc2)
        trace["dac"].append(codes.dac)
        trace["dac_range"].append(codes.dac_range)
        trace["pi"].append(codes.pi)
        trace["word_valid"].append(field(taps, "word_valid"))
        trace["status"].append(self.status)
        trace["rdata"].append(self.rdata)

        word_clk = field(taps, "word_clk")
        if word_clk and not self.word_clk:
            self.words.append((len(trace["pi"]) - 1, field(taps, "word"), field(taps, "word_valid")))
        self.word_clk = word_clk
        return held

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

    async def write(self, address, data, then=STATUS):
        """One cycle of write strobe, then the address then; returns the cycle it acts in.

        The port registers the write and acts at the next edge, so a write put out now acts
        in the cycle after the next one.
        """
        self.drive_host(1, data, address)
        acting = self.now + 1
        await self.cycle()
        self.drive_host(0, 0, then)
        return acting

    async def read(self, address, then=(0, 0, STATUS)):
        """A register's value in the second cycle of the read, which takes three.

        The address is held for two cycles and the host drives then (write, data, address)
        in the third, in which the value arrives.
        """
        self.drive_host(0, 0, address)
        await self.cycle()
        await self.cycle()
        self.drive_host(*then)
        await self.cycle()
        return self.rdata

    async def run_until(self, done, limit, then=None):
        """Cycles until done(status) holds or the limit passes; returns the count of cycles up
        to the one whose status held, that one included, or -1. then() runs before the model's
        step in the cycle that sees it."""
        for _ in range(limit):
            if await self.cycle(check=done, then=then):
                return self.now - 1
        return -1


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
    # The port acts on a write a cycle after it takes it, so every write below goes out a
    # cycle earlier than the cycle it is meant for, and the last reset cycle carries the first.
    dut.rst_n.value = 0
    dut.lane.value = 0
    bench.drive_host(0, 0, STATUS)
    await Timer(1, unit="ns")
    Clock(dut.clk_div, bench.period_ns, unit="ns", impl="gpi").start()
    for _ in range(RESET_CYCLES):
        await bench.cycle()
    dut.rst_n.value = 1
    for _ in range(RESET_CYCLES - 1):
        await bench.cycle()

    # training
    await bench.write(CONTROL, half)
    await bench.cycle()
    bench.events["train"] = await bench.write(CONTROL, half | TRAIN)

    def tones():
        if bench.status & TRAINED:
            bench.model.start_tones(setup["tracking_tones"])

    bench.events["train_end"] = await bench.run_until(lambda status: status & (TRAINED | FAILED),
                                                      limits["train"], then=tones)

    # tracking
    # The tones start with the model's step that sees the trained state. After one more
    # status the host holds the FREQ address, so the rdata trace carries the frequency
    # register and the status trace keeps its last value.
    if bench.status & TRAINED:
        await bench.write(CONTROL, half | TRAIN | PRBS_CLEAR)
        bench.events["track"] = bench.now
        await bench.cycle()
        bench.drive_host(0, 0, FREQ)
        for _ in range(limits["track"] - 1):
            await bench.cycle()
        bench.events["track_end"] = bench.now

        # idle and exit
        # The idle write goes out with the last cycle of the read before it.
        if setup["scenario"] == "idle":
            bench.events["prbs_errors_track"] = await bench.read(PRBS_ERRORS,
                                                                 then=(1, half | TRAIN | IDLE, CONTROL))
            bench.events["idle"] = bench.now
            bench.drive_host(0, 0, STATUS)
            for _ in range(limits["idle"] + 1):
                await bench.cycle()
            bench.events["exit"] = await bench.write(CONTROL, half | TRAIN)
            bench.events["exit_valid"] = await bench.run_until(lambda status: status & WORD_VALID,
                                                               limits["exit"])
            if bench.events["exit_valid"] >= 0:
                await bench.write(CONTROL, half | TRAIN | PRBS_CLEAR)
                bench.events["after_exit"] = bench.now
                for _ in range(limits["track"]):
                    await bench.cycle()
                bench.events["after_exit_end"] = bench.now
        else:
            bench.events["prbs_errors_track"] = await bench.read(PRBS_ERRORS)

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
        sample_jitter=np.array(model.sample_jitter, dtype=np.float32).reshape(-1, 3),
        bit=(record["bit"][:, 0, :] % sample.PRBS7_PERIOD).astype(np.int16),
        settled=record["settled"],
        word=record["word"],
        **trace,
    )
