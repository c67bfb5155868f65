# ------------------------------------------------------------------
# test_flow.py  report parsers of the logic's flow bench
# ------------------------------------------------------------------
import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------ routing and antennas
def test_drc_report_counts_every_violation():
    assert flow.drc_count(text("drc.rpt")) == 2
    assert flow.drc_count("") == 0


def test_drc_report_with_a_stray_line_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_count(text("drc_garbled.rpt"))


def test_router_log_gives_its_last_count():
    assert flow.router_count(text("router.log")) == 0
    with pytest.raises(flow.FlowError):
        flow.router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_antennas_net_and_pin_counts_not_swapped():
    assert flow.antenna_count(text("session.log")) == (0, 3)
    with pytest.raises(flow.FlowError):
        flow.antenna_count(text("session_no_pins.log"))


# ------------------------------------------------------------------ slack
def test_endpoints_read_with_their_groups():
    rows = flow.endpoints(text("setup_end.rpt"), "setup")
    assert len(rows) == 7
    assert ("clk_div", "sequencer.cycles[30]$_DFFE_PN0P_/D", -1.2001) in rows
    assert ("word_clk", "word[3]", 2.787) in rows


@pytest.mark.parametrize("report", ["setup_end.rpt", "setup_end_swapped.rpt"])
def test_worst_setup_is_the_least_in_either_order(report):
    result = flow.corner_slacks(text(report), text("hold_end.rpt"), text("worst.rpt"))
    assert result["setup"] == pytest.approx(-1.2001)
    assert {name for _, name, _ in result["failing"]["setup"]} == {
        "sequencer.cycles[30]$_DFFE_PN0P_/D", "prbs_check.errors[9]$_DFFE_PN0P_/D"}


def test_setup_and_hold_not_swapped():
    result = flow.corner_slacks(text("setup_end.rpt"), text("hold_end.rpt"), text("worst.rpt"))
    assert result["setup"] == pytest.approx(-1.2001)
    assert result["hold"] == pytest.approx(0.16)
    assert result["failing"]["hold"] == []
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text("hold_end.rpt"), text("setup_end.rpt"), text("worst.rpt"))


def test_end_report_against_worst_slack():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text("setup_end.rpt"), text("hold_end.rpt"), text("worst_disagrees.rpt"))


def test_garbled_or_missing_timing_fails():
    with pytest.raises(flow.FlowError):
        flow.endpoints(text("setup_garbled.rpt"), "setup")
    with pytest.raises(flow.FlowError):
        flow.endpoints("", "setup")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max -1.2001\n")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks("worst slack max 1e+30\nworst slack min 1e+30\n")


def test_a_corner_without_recovery_checks_fails():
    setup = text("setup_end.rpt").split("max_delay/setup group clk_div")[1]
    with pytest.raises(flow.FlowError, match="asynchronous"):
        flow.corner_slacks("max_delay/setup group clk_div" + setup, text("hold_end.rpt"), text("worst.rpt"))


@pytest.mark.parametrize("first, second", [(-3.5, -2.41), (-2.41, -3.5)])
def test_worst_over_corners_in_either_order(first, second):
    results = {"ss_n40C_1v60": {"setup": first, "hold": 0.3},
               "ss_100C_1v60": {"setup": second, "hold": 0.2}}
    assert flow.worst_over(results, "setup")[0] == -3.5
    assert flow.worst_over(results, "hold") == (0.2, "ss_100C_1v60")


def test_block_of_an_endpoint():
    assert flow.block_of("sequencer.cycles[30]$_DFFE_PN0P_/D") == "sequencer"
    assert flow.block_of("\\prbs_check.errors[9]$_DFFE_PN0P_/D") == "prbs_check"
    assert flow.block_of("data[5]$_DFF_PN0_/D") == "top"
    assert flow.block_of("word[3]") == "port"


# ------------------------------------------------------------------ constraints read back
def test_period_and_derate_read_back():
    assert flow.clock_period(text("constraints.sdc")) == 4.0
    assert flow.derate_pct(text("constraints.sdc")) == pytest.approx(5.0)


def test_the_least_derate_counts():
    assert flow.derate_pct(text("constraints_net_half.sdc")) == pytest.approx(2.5)


def test_derate_with_sides_swapped_is_negative():
    assert flow.derate_pct(text("constraints_sides_swapped.sdc")) == pytest.approx(-5.0)


def test_a_missing_derate_or_clock_fails():
    with pytest.raises(flow.FlowError, match="net"):
        flow.derate_pct(text("constraints_no_net.sdc"))
    with pytest.raises(flow.FlowError):
        flow.clock_period("set_timing_derate -early 0.9500\n")
    assert flow.clock_period(text("constraints_no_net.sdc")) == 8.0


# ------------------------------------------------------------------ information figures
def test_power_in_milliwatts():
    assert flow.power_mw(text("power.rpt")) == pytest.approx(2.783031)
    with pytest.raises(flow.FlowError):
        flow.power_mw(text("power_garbled.rpt"))
    with pytest.raises(flow.FlowError):
        flow.power_mw("")


def test_cells_after_synthesis():
    assert flow.synthesis_cells(text("synth_stat.txt")) == 3516
    assert flow.synthesis_cells("   Number of cells:               2920\n") == 2920
    with pytest.raises(flow.FlowError):
        flow.synthesis_cells("=== rx_logic ===\n")


def test_session_values_and_annotation():
    values = flow.session_values(text("session.log"))
    assert values == {"mean_clock_arrival_ns": 0.8412, "cells_placed": 4707, "core_area_um2": 43038.2}
    assert flow.unannotated(text("annotation.rpt")) == (0, 0)
    with pytest.raises(flow.FlowError):
        flow.unannotated("Found 2 unannotated drivers.\n")


def test_step_time_hours_minutes_seconds():
    wall, cpu = flow.step_time(text("step.log"))
    assert wall == pytest.approx(3723.5)
    assert cpu == pytest.approx(3662.5)
    assert flow.step_time("Elapsed time: 0:09.00[h:]min:sec. CPU time: user 8.30 sys 0.86 (101%).")[0] == 9.0
    with pytest.raises(flow.FlowError):
        flow.step_time("Running cts.tcl, stage 4_1_cts\n")


def test_cut_resistances_of_cut_layers_only():
    assert flow.cut_resistances(text("tech.lef")) == {"mcon": 9.3, "via": 4.5}
    with pytest.raises(flow.FlowError):
        flow.cut_resistances("LAYER met1\n  TYPE ROUTING ;\n  RESISTANCE RPERSQ 0.125 ;\nEND met1\n")


def test_a_corner_with_unextracted_nets_fails(tmp_path):
    for name, case in (("setup.rpt", "setup_end.rpt"), ("hold.rpt", "hold_end.rpt"),
                       ("worst.rpt", "worst.rpt"), ("annotation.rpt", "annotation.rpt")):
        (tmp_path / name).write_text(text(case))
    assert flow.corner_result(tmp_path, "unannotated_loaded 0\n")["setup"] == pytest.approx(-1.2001)
    with pytest.raises(flow.FlowError, match="2 loaded nets"):
        flow.corner_result(tmp_path, "unannotated_loaded 2\n")
    with pytest.raises(flow.FlowError):
        flow.corner_result(tmp_path, text("session.log"))


# ------------------------------------------------------------------ phase recurrence
def test_recurrence_gives_the_worst_of_the_phase_register():
    assert flow.recurrence_slack(text("recurrence_end.rpt")) == pytest.approx(-0.8391)


def test_recurrence_worst_in_either_order():
    lines = text("recurrence_end.rpt").splitlines()
    head, rows = lines[:5], lines[5:]
    assert flow.recurrence_slack("\n".join(head + rows[::-1])) == pytest.approx(-0.8391)


def test_recurrence_with_another_register_fails():
    with pytest.raises(flow.FlowError):
        flow.recurrence_slack(text("recurrence_stray.rpt"))


def test_recurrence_empty_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.recurrence_slack("")
    with pytest.raises(flow.FlowError):
        flow.recurrence_slack(text("recurrence_end.rpt").replace("-0.8391 (VIOLATED)", "-0.8391 (MET)"))
