# ------------------------------------------------------------------
# test_rtl_slots.py  error slicer slots, discarded words and DAC
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

from test_rtl_runner import simulate

SLOT        = 35
DISCARDED   = 3
STEPS       = 6
DLEV_CODE   = 20
SCAN_CODE   = 50
DETECT_CODE = 7
FLAGS       = ("dlev_word", "scan_word", "detect_word", "slot_end", "done")


async def start(dut):
    dut.rst_n.value = 0
    dut.start_scan.value = 0
    dut.start_detect.value = 0
    dut.dlev_code.value = DLEV_CODE
    dut.dlev_range.value = 0
    dut.scan_code.value = SCAN_CODE
    dut.scan_range.value = 1
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def record(dut, cycles, start_name):
    """Pulse start_name, then return one row per cycle, the first being the cycle after the pulse."""
    rows = []
    getattr(dut, start_name).value = 1
    for _ in range(cycles):
        await RisingEdge(dut.clk)
        await ReadOnly()
        row = {name: int(getattr(dut, name).value) for name in FLAGS}
        row["dac"] = (int(dut.dac_range.value), int(dut.dac.value))
        rows.append(row)
        await FallingEdge(dut.clk)
        getattr(dut, start_name).value = 0
    return rows


@cocotb.test()
async def slots_for_a_threshold_search(dut):
    await start(dut)
    slots = 2 * STEPS
    rows = await record(dut, 1 + slots * SLOT + 5, "start_scan")
    scan = (1, SCAN_CODE)
    dlev = (0, DLEV_CODE)

    # the DAC moves at the start edge, and this first word was sampled before it
    assert rows[0]["dac"] == scan
    assert rows[0]["dlev_word"] == 1 and rows[0]["scan_word"] == 0

    for slot in range(slots):
        kind = "scan" if slot % 2 == 0 else "dlev"
        following = "dlev" if kind == "scan" or slot == slots - 1 else "scan"
        kept = 0
        for position in range(SLOT):
            row = rows[1 + slot * SLOT + position]
            where = f"slot {slot} word {position}"
            keep = position >= DISCARDED
            assert row["scan_word"] == int(kind == "scan" and keep), where
            assert row["dlev_word"] == int(kind == "dlev" and keep), where
            assert row["detect_word"] == 0, where
            assert row["slot_end"] == int(position == SLOT - 1), where
            assert row["done"] == int(position == SLOT - 1 and slot == slots - 1), where
            # the last word of a slot already sees the next slot's threshold on the DAC
            expected = following if position == SLOT - 1 else kind
            assert row["dac"] == (scan if expected == "scan" else dlev), where
            kept += keep
        assert kept == SLOT - DISCARDED

    # back to dLev on every word
    for row in rows[1 + slots * SLOT:]:
        assert row["dlev_word"] == 1 and row["scan_word"] == 0 and row["dac"] == dlev


@cocotb.test()
async def slot_for_signal_detect(dut):
    await start(dut)
    rows = await record(dut, 1 + SLOT + 3, "start_detect")
    assert rows[0]["dac"] == (0, DETECT_CODE)
    for position in range(SLOT):
        row = rows[1 + position]
        assert row["detect_word"] == int(position >= DISCARDED)
        assert row["dlev_word"] == 0 and row["scan_word"] == 0
        assert row["dac"] == ((0, DLEV_CODE) if position == SLOT - 1 else (0, DETECT_CODE))
    assert rows[SLOT]["done"] == 1 and sum(row["done"] for row in rows) == 1
    assert rows[-1]["dlev_word"] == 1


@cocotb.test()
async def dac_follows_dlev_outside_scans(dut):
    await start(dut)
    dut.dlev_code.value = 41
    dut.dlev_range.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert (int(dut.dac_range.value), int(dut.dac.value)) == (1, 41)
    assert int(dut.dlev_word.value) == 1


def test_slot_schedule():
    simulate("rx_slot_schedule", "test_rtl_slots", 3)
