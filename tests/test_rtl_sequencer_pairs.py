# ------------------------------------------------------------------
# test_rtl_sequencer_pairs.py  code pairs, best pair and PRBS check
# ------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly

from test_rtl_runner import BUILD, RTL, simulate

WAKE, DETECT, SETTLE, ADAPT, LOCK, SCAN, NEXT, APPLY, RELOCK, PRBS, TRAINED = range(1, 12)

# short steps of unequal lengths, so that a step that takes another's length shows
LENGTHS = {"T_WAKE": 6, "DETECT_TIMEOUT": 8, "SETTLE_CYCLES": 5, "ADAPT_CYCLES": 7,
           "LOCK_TIMEOUT": 9, "SCAN_TIMEOUT": 10, "PRBS_LOCK_TIMEOUT": 11, "PRBS_WORDS": 12}

# coarse gDC 0 to 30 in steps of 3, then +1 and +2 around the best (gDC 0), then gDC2 1 to 7
PAIRS = [(gdc, 0) for gdc in range(0, 31, 3)] + [(1, 0), (2, 0)] + [(0, gdc2) for gdc2 in range(1, 8)]


@cocotb.test()
async def sequencer_runs_every_pair_and_applies_the_best(dut):
    # Every result comes at once: signal, lock, scan and the PRBS check. The first pair's
    # eye is never bettered, so it is applied.
    dut.rst_n.value = 0
    for name, value in (("train_start", 0), ("train_start_next", 0), ("idle", 0), ("idle_next", 0),
                        ("half_next", 0), ("detect_finished", 1),
                        ("signal_present", 1), ("lock_window_end", 1), ("lock_settled", 1),
                        ("scan_done", 1), ("scan_height", 10), ("scan_range", 0),
                        ("prbs_locked", 1), ("prbs_density_ok", 1), ("prbs_word_error", 0)):
        getattr(dut, name).value = value
    Clock(dut.clk, 4, unit="ns", impl="gpi").start()
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)
    dut.train_start_next.value = 1
    await FallingEdge(dut.clk)
    dut.train_start_next.value = 0
    dut.train_start.value = 1
    await FallingEdge(dut.clk)
    dut.train_start.value = 0

    runs, pairs = [], []
    for _ in range(2000):
        await ReadOnly()
        state = int(dut.state.value)
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])
            if state == SETTLE:
                pairs.append((int(dut.gdc.value), int(dut.gdc2.value)))
        if state == TRAINED:
            break
        await FallingEdge(dut.clk)

    lengths = {}
    for state, length in runs:
        lengths.setdefault(state, set()).add(length)
    assert [state for state, _ in runs[:3]] == [WAKE, DETECT, SETTLE]
    assert [state for state, _ in runs[-4:]] == [APPLY, RELOCK, PRBS, TRAINED]
    assert lengths[WAKE] == {LENGTHS["T_WAKE"]}
    assert lengths[SETTLE] == {LENGTHS["SETTLE_CYCLES"]}
    assert lengths[ADAPT] == {LENGTHS["ADAPT_CYCLES"]}
    assert lengths[APPLY] == {LENGTHS["SETTLE_CYCLES"] + LENGTHS["ADAPT_CYCLES"]}
    assert lengths[LOCK] == lengths[SCAN] == lengths[RELOCK] == {1}
    # one cycle for the checker's lock, then the clean words
    assert lengths[PRBS] == {1 + LENGTHS["PRBS_WORDS"]}
    assert pairs == PAIRS
    assert (int(dut.gdc.value), int(dut.gdc2.value)) == (0, 0)
    assert int(dut.trained.value) == 1 and int(dut.failed.value) == 0


def test_sequencer_pairs():
    simulate("rx_sequencer", "test_rtl_sequencer_pairs", 1, sources=[RTL / "rx_sequencer.sv"],
             parameters=LENGTHS, build_dir=BUILD / "rx_sequencer_pairs")
