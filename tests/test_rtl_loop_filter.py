# ------------------------------------------------------------------
# test_rtl_loop_filter.py  loop filter response and recurrence width
# ------------------------------------------------------------------
import json
import pathlib
import random
import shutil
import subprocess

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from model.pi_code import code_to_lines
from test_rtl_runner import RTL, simulate

FREQUENCY_BITS  = 7             # frequency unit 2^-7 code
FREQUENCY_LIMIT = 32            # 1/4 code a cycle
RANDOM_CYCLES   = 3000
RECURRENCE_BITS = 10
YOSYS_TIMEOUT_S = 120
SOURCES         = [RTL / "rx_loop_filter.sv", RTL / "rx_pi_decode.sv"]


# ------------------------------------------------------------------
# bit-true reference
# ------------------------------------------------------------------

def gains(half, fine):
    """Frequency steps of an early and a late vote."""
    if fine:
        return (3, 6) if half else (1, 2)
    return 1, 1


def formed(half, fine, quarter):
    """Half-code steps of an early and a late vote, formed a cycle ahead."""
    if half and fine:
        return (2, 1) if quarter else (1, 2)
    return (2, 2) if half else (1, 1)


class Reference:
    """The proportional steps are formed a cycle ahead, so a change of rate or, at half
    speed, of gear reaches them a cycle late. The quarter-code part of the phase is a bit
    kept apart. At full rate an early vote of the tracking gear toggles it and steps only
    when it was set. At half speed every vote of the tracking gear toggles it, and the
    steps are formed for its new value. The frequency follows the votes a cycle late, and
    its upper bits take the carry or borrow of its low four bits a cycle late. Clearing
    the frequency holds the phase for that cycle."""

    LOW = FREQUENCY_BITS - 1

    def __init__(self):
        self.high = self.low = self.carry_low = self.carry = self.step = self.quarter = 0
        self.step_early, self.step_late = 1, -1
        self.frequency_low = self.frequency_high = self.frequency_carry = 0
        self.early_vote = self.late_vote = 0

    @property
    def frequency(self):
        return self.frequency_high * 16 + self.frequency_low

    def clock(self, run, early, late, half, clear, fine=0):
        ki_early, ki_late = gains(half, fine)
        if clear:
            rise, drop = formed(half, fine, self.quarter)
            self.carry_low = self.carry = self.step = 0
            self.step_early, self.step_late = rise, -drop
            self.early_vote = self.late_vote = 0
            self.frequency_low = self.frequency_high = self.frequency_carry = 0
            return
        if not run:
            return
        frequency = self.frequency
        if half:
            top = (frequency >> (FREQUENCY_BITS - 3)) & 7
            at_top, at_bottom = top == 3, top == 4
        else:
            top = (frequency >> (FREQUENCY_BITS - 2)) & 3
            at_top, at_bottom = top == 1, top == 2
        low_a = (self.low & 15) + (frequency & 15)
        low_b = (self.low >> 4) + ((frequency & ((1 << self.LOW) - 1)) >> 4) + self.carry_low
        base = self.carry - (1 if frequency < 0 else 0)
        if early and fine and not half and not self.quarter:
            step = self.step
        else:
            step = self.step_early if early else self.step_late if late else self.step
        if fine and (early or (late and half)):
            self.quarter ^= 1
        rise, drop = formed(half, fine, self.quarter)
        self.high = (self.high + step) % 128
        self.low = (low_a & 15) | ((low_b << 4) & ((1 << self.LOW) - 1))
        self.carry_low, self.carry = low_a >> 4, low_b >> (self.LOW - 4)
        self.step, self.step_early, self.step_late = base, base + rise, base - drop

        self.frequency_high += self.frequency_carry
        self.frequency_carry = 0
        if self.early_vote and not at_top:
            count = self.frequency_low + ki_early
            self.frequency_carry = count >> 4
            self.frequency_low = count & 15
        elif self.late_vote and not at_bottom:
            count = self.frequency_low - ki_late
            self.frequency_carry = -1 if count < 0 else 0
            self.frequency_low = count & 15
        self.early_vote, self.late_vote = early, late

    @property
    def code(self):
        return self.high >> 1


# ------------------------------------------------------------------
# cocotb
# ------------------------------------------------------------------

async def start(dut):
    dut.rst_n.value = 0
    for name in ("run", "early", "late", "half", "fine", "fine_full", "clear_frequency"):
        getattr(dut, name).value = 0
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    # reset leaves the steps at 0, and the clear that starts every training forms them
    dut.clear_frequency.value = 1
    await FallingEdge(dut.clk)
    dut.clear_frequency.value = 0


def lines(dut):
    sel = int(dut.sel.value)
    return [(sel >> k) & 1 for k in range(16)], int(dut.si.value), int(dut.sq.value)


async def cycle(dut, run=1, early=0, late=0, half=0, clear=0, fine=0):
    dut.run.value = run
    dut.early.value = early
    dut.late.value = late
    dut.half.value = half
    dut.fine.value = fine
    dut.fine_full.value = int(fine and not half)
    dut.clear_frequency.value = clear
    await RisingEdge(dut.clk)
    await ReadOnly()
    code = int(dut.code.value)
    await FallingEdge(dut.clk)
    return code


def quarters(dut):
    """Phase in quarter codes, with the tracking gear's quarter-code bit."""
    return (int(dut.code.value) << 2) + ((int(dut.fraction.value) >> 7) << 1) + int(dut.quarter.value)


@cocotb.test()
async def loop_proportional_step(dut):
    await start(dut)
    # one early vote moves the code at the next edge, by 1/2 code at full rate
    assert await cycle(dut, early=1) == 0
    assert await cycle(dut, early=1) == 1
    for _ in range(8):
        code = await cycle(dut, early=1)
    assert code == 5
    await cycle(dut, clear=1, half=1)

    # 1 code a vote at half speed, and late votes wrap below 0. The integral path adds
    # less than 1/4 code over these 10 votes.
    start_code = await cycle(dut, half=1)
    for _ in range(10):
        code = await cycle(dut, late=1, half=1)
    assert (start_code - code) % 64 in (10, 11)
    await cycle(dut, clear=1)

    # run low holds the phase whatever the votes say
    held = await cycle(dut)
    for _ in range(20):
        assert await cycle(dut, run=0, early=1) == held


@cocotb.test()
async def loop_fine_gear_weights_late_votes_double(dut):
    await start(dut)
    await cycle(dut, clear=1, fine=1)
    await cycle(dut, fine=1)

    # 1/4 code for an early vote and 1/2 code for a late one
    before = quarters(dut)
    await cycle(dut, early=1, fine=1)
    assert (quarters(dut) - before) % 256 == 1
    await cycle(dut, fine=1)
    before = quarters(dut)
    await cycle(dut, late=1, fine=1)
    assert (quarters(dut) - before) % 256 == 256 - 2

    # two early votes to each late one hold phase and frequency, in either order
    await cycle(dut, clear=1, fine=1)
    await cycle(dut, fine=1)
    before = quarters(dut)
    for pattern in ((1, 1, -1), (-1, 1, 1)) * 20:
        for vote in pattern:
            await cycle(dut, early=int(vote > 0), late=int(vote < 0), fine=1)
    for _ in range(8):
        await cycle(dut, fine=1)
    assert quarters(dut) == before
    assert dut.frequency.value.to_signed() == 0

    # the same votes in the acquiring gear drift later
    for pattern in ((1, 1, -1),) * 20:
        for vote in pattern:
            await cycle(dut, early=int(vote > 0), late=int(vote < 0))
    for _ in range(3):
        await cycle(dut)
    assert dut.frequency.value.to_signed() == 20


@cocotb.test()
async def loop_half_speed_tracking_step(dut):
    await start(dut)
    await cycle(dut, clear=1, half=1, fine=1)
    await cycle(dut, half=1, fine=1)

    # 3/4 code a vote either way, taken as 1/2 and 1 code in turn
    before = quarters(dut)
    for vote, total in ((1, 3), (1, 6), (-1, 3), (-1, 0), (-1, -3)):
        await cycle(dut, early=int(vote > 0), late=int(vote < 0), half=1, fine=1)
        assert (quarters(dut) - before) % 256 == total % 256

    # the frequency stops at 3/8 code a cycle, above the 1/4 code of full rate
    for _ in range(40):
        await cycle(dut, early=1, half=1, fine=1)
    assert 48 <= dut.frequency.value.to_signed() <= 63
    await cycle(dut, clear=1, half=1, fine=1)
    for _ in range(40):
        await cycle(dut, late=1, half=1, fine=1)
    assert -64 <= dut.frequency.value.to_signed() <= -49


@cocotb.test()
async def loop_frequency_ramp(dut):
    await start(dut)
    # Enough early votes to reach the frequency limit, then none. The upper bits take
    # the last carry a cycle late, so the limit can be passed by one step.
    for _ in range(FREQUENCY_LIMIT + 8):
        await cycle(dut, early=1)
    frequency = dut.frequency.value.to_signed()
    assert FREQUENCY_LIMIT <= frequency <= FREQUENCY_LIMIT + 1
    for _ in range(4):
        await cycle(dut)
    first = await cycle(dut)
    for _ in range(63):
        await cycle(dut)
    # about 1/4 code a cycle is 16 codes in 64 cycles
    advance = (await cycle(dut) - first) % 64
    assert abs(advance - 64 * frequency / 2 ** FREQUENCY_BITS) < 1
    await cycle(dut, clear=1)
    assert dut.frequency.value.to_signed() == 0


@cocotb.test()
async def loop_matches_reference(dut):
    await start(dut)
    reference = Reference()
    generator = random.Random(5)
    bias = 0.6
    for index in range(RANDOM_CYCLES):
        if index % 500 == 0:
            bias = generator.choice((0.3, 0.5, 0.7))
        vote = generator.random()
        inputs = dict(run=int(generator.random() > 0.05),
                      early=int(vote < bias * 0.7),
                      late=int(bias * 0.7 <= vote < 0.7),
                      half=int(index // 1000 == 1),
                      fine=int(index // 250 % 2 == 1),
                      clear=int(generator.random() < 0.002))
        got = await cycle(dut, **inputs)
        reference.clock(**inputs)
        assert got == reference.code, f"cycle {index}"
        # the lines move with the code, at the same edge
        sel, si, sq = code_to_lines(reference.code)
        assert lines(dut) == (list(sel), si, sq), f"cycle {index}"
        assert dut.frequency.value.to_signed() == reference.frequency, f"cycle {index}"


def test_loop_filter():
    simulate("rx_loop_filter", "test_rtl_loop_filter", 5, sources=SOURCES)


# ------------------------------------------------------------------
# recurrence width from the synthesised netlist
# ------------------------------------------------------------------

def recurrence_widths(sources, top, workdir):
    """Map each register that lies on a one-cycle loop to the widest recurrence through it:
    the most bits of any one register of that loop (itself, or a register that it feeds
    and that feeds it back) in the combinational fan-in of one of its bits."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not on PATH")
    netlist = workdir / f"{top}.json"
    sources = [sources] if isinstance(sources, (str, pathlib.Path)) else list(sources)
    files = " ".join(str(path) for path in sources)
    script = f"read_slang {files} --top {top}; synth -top {top} -flatten; write_json {netlist}"
    run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                         timeout=YOSYS_TIMEOUT_S)
    if run.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed on {files}:\n{run.stdout}\n{run.stderr}")
    module = json.loads(netlist.read_text())["modules"][top]

    drivers = {}
    flops = {}
    for cell in module["cells"].values():
        directions = cell["port_directions"]
        if "DFF" in cell["type"]:
            inputs = [bit for port in ("D", "E") for bit in cell["connections"].get(port, [])]
            flops[cell["connections"]["Q"][0]] = inputs
            continue
        inputs = [bit for port, bits in cell["connections"].items()
                  if directions[port] == "input" for bit in bits]
        for port, bits in cell["connections"].items():
            if directions[port] == "output":
                for bit in bits:
                    drivers[bit] = inputs
    if not flops:
        raise RuntimeError(f"no registers in {top}")

    # A register is named by a net that holds only register outputs, rather than by a
    # port, a submodule's net or a combinational net that aliases some of its bits.
    names = {}
    ports = set(module["ports"])

    def preference(item):
        name, net = item
        registered = all(bit in flops for bit in net["bits"] if isinstance(bit, int))
        return not registered, name in ports, "." in name, name

    for name, net in sorted(module["netnames"].items(), key=preference):
        if not net.get("hide_name"):
            for bit in net["bits"]:
                if isinstance(bit, int):
                    names.setdefault(bit, name)

    def fan_in(bits):
        found, stack, visited = set(), list(bits), set()
        while stack:
            bit = stack.pop()
            if not isinstance(bit, int) or bit in visited:
                continue
            visited.add(bit)
            if bit in flops:
                found.add(bit)
            else:
                stack.extend(drivers.get(bit, ()))
        return found

    sources_of = {q: fan_in(inputs) for q, inputs in flops.items()}
    feeds = {}
    for q, found in sources_of.items():
        feeds.setdefault(names.get(q), set()).update(names.get(bit) for bit in found)

    widths = {}
    for q, found in sources_of.items():
        register = names.get(q)
        loop = {other for other in feeds[register]
                if other == register or register in feeds.get(other, ())}
        for other in loop:
            count = sum(1 for bit in found if names.get(bit) == other)
            widths[register] = max(widths.get(register, 0), count)
    return widths


def test_recurrence_width_known_answer(tmp_path):
    source = tmp_path / "accumulate.sv"
    source.write_text(
        "module accumulate (input logic clk, input logic [17:0] step, output logic [17:0] wide,\n"
        "                   output logic [9:0] narrow);\n"
        "  always_ff @(posedge clk) begin\n"
        "    wide <= wide + step;\n"
        "    narrow <= narrow + step[9:0];\n"
        "  end\n"
        "endmodule\n")
    widths = recurrence_widths(source, "accumulate", tmp_path)
    assert widths == {"wide": 18, "narrow": 10}


def test_recurrence_through_two_registers_known_answer(tmp_path):
    # each register's next value is the other's plus a step, so the loop is 12 bits wide
    # although neither feeds itself; a register fed only from the loop is not on it
    source = tmp_path / "alternate.sv"
    source.write_text(
        "module alternate (input logic clk, input logic [11:0] step, output logic [11:0] first,\n"
        "                  output logic [11:0] second, output logic [11:0] copy);\n"
        "  always_ff @(posedge clk) begin\n"
        "    first <= second + step;\n"
        "    second <= first - step;\n"
        "    copy <= first;\n"
        "  end\n"
        "endmodule\n")
    widths = recurrence_widths(source, "alternate", tmp_path)
    assert widths == {"first": 12, "second": 12}


def test_loop_filter_recurrence(tmp_path):
    widths = recurrence_widths(SOURCES, "rx_loop_filter", tmp_path)
    assert {"phase_high", "frequency"} <= set(widths)
    assert max(widths.values()) <= RECURRENCE_BITS, widths


def test_missing_source_raises(tmp_path):
    with pytest.raises(RuntimeError):
        recurrence_widths(tmp_path / "absent.sv", "absent", tmp_path)
