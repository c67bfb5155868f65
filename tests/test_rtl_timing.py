# ------------------------------------------------------------------
# test_rtl_timing.py  quick timing script of rx_logic
# ------------------------------------------------------------------
import importlib.util
import math

import pytest

from test_rtl_runner import RTL

# a register that takes an input launched on the falling edge, and one fed by a register
CAPTURE = """\
module rx_logic (input logic clk_div, input logic rst_n, input logic [7:0] dout,
                 input logic [3:0] eout, output logic [1:0] word);
    logic first, second;
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) {second, first} <= 2'b00;
        else        {second, first} <= {first, dout[0]};
    assign word = {second, first};
endmodule
"""

STAT = """\
=== rx_logic ===

       20        - ports
     2856 2.71E+04 cells
       31  232.723   sky130_fd_sc_hd__a21o_1
      470 1.18E+04   sky130_fd_sc_hd__dfrtp_1
       24  635.859   sky130_fd_sc_hd__dfstp_1
       12   240.23   sky130_fd_sc_hd__dfxtp_1
      327 1.23E+03   sky130_fd_sc_hd__nand2_1
"""

REPORT = """\
Startup banner
timing begin
endpoint rtl/rx_sequencer.sv:168.5$12 sequencer.timer[3] -1.2000
endpoint rtl/rx_loop_filter.sv:127.5$4 loop_filter.sel[2] 0.5000
endpoint rtl/rx_sequencer.sv:168.5$13 sequencer.expired 0.9000
endpoint $179 sequencer.tracking -0.4000
endpoint reg_rdata[3] reg_rdata[3] 0.2000
timing end
"""

# the test design's clock and its input 0.5 ns after the falling edge
CAPTURE_SDC = """\
create_clock -name clk_div -period 4.0 [get_ports clk_div]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay -clock clk_div -clock_fall 0.5 [get_ports {dout* eout*}]
set_load 0.01 [all_outputs]
"""

FLOW_SETTINGS = """\
export DESIGN_NAME        = rx_logic
# Synthesis maps with the tt Liberty.
export ABC_CLOCK_PERIOD_IN_PS = 2000
"""


def timing():
    spec = importlib.util.spec_from_file_location("time_logic", RTL / "time_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PLACED = {"sequencer": "rx_sequencer", "loop_filter": "rx_loop_filter"}


# ------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------

def test_statistics_known_answer():
    assert timing().parse_stat(STAT) == (2856, 470 + 24 + 12)


def test_statistics_without_counts_raise():
    tool = timing()
    with pytest.raises(tool.TimingError):
        tool.parse_stat("=== rx_logic ===\n")
    with pytest.raises(tool.TimingError):
        tool.parse_stat(STAT.replace("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__buf"))
    with pytest.raises(tool.TimingError):
        tool.parse_stat(STAT + "     2856 2.71E+04 cells\n")


def test_report_known_answer():
    endpoints = timing().parse_timing(REPORT)
    assert len(endpoints) == 5
    assert endpoints[0] == ("rtl/rx_sequencer.sv:168.5$12", "sequencer.timer[3]", -1.2)
    assert endpoints[4] == ("reg_rdata[3]", "reg_rdata[3]", 0.2)


def test_abc_period_from_the_flow_settings(tmp_path):
    tool = timing()
    config = tmp_path / "config.mk"
    config.write_text(FLOW_SETTINGS)
    assert tool.abc_period_ps(config) == 2000
    config.write_text(FLOW_SETTINGS.replace("2000", "1500"))
    assert tool.abc_period_ps(config) == 1500
    for text in (FLOW_SETTINGS.replace("export ABC", "# export ABC"),
                 FLOW_SETTINGS + "export ABC_CLOCK_PERIOD_IN_PS = 2500\n",
                 FLOW_SETTINGS.replace("2000", "2 ns")):
        config.write_text(text)
        with pytest.raises(tool.TimingError):
            tool.abc_period_ps(config)
    with pytest.raises(tool.TimingError):
        tool.abc_period_ps(tmp_path / "absent.mk")


def test_garbled_or_missing_report_raises():
    tool = timing()
    for text in (REPORT.replace("timing end\n", ""),
                 REPORT.replace("timing begin\n", ""),
                 REPORT.replace("0.9000", "nan"),
                 REPORT.replace("0.9000", "0.9 ns"),
                 REPORT.replace("endpoint $179", "startpoint $179"),
                 "timing begin\ntiming end\n"):
        with pytest.raises(tool.TimingError):
            tool.parse_timing(text)


def test_groups_pick_the_worst_in_either_order():
    tool = timing()
    endpoints = tool.parse_timing(REPORT)
    for order in (endpoints, endpoints[::-1]):
        groups = tool.worst_groups(order, PLACED, aim_ns=0.8)
        assert groups == [("rx_sequencer", -1.2, 2), ("port", 0.2, 1), ("rx_loop_filter", 0.5, 1)]


def test_register_without_source_takes_its_net_instance():
    tool = timing()
    assert tool.module_of("$179", "sequencer.tracking", PLACED) == "rx_sequencer"
    assert tool.module_of("$9", "vote_early", PLACED) == "rx_logic"
    with pytest.raises(tool.TimingError):
        tool.module_of("$9", "nowhere.flag", PLACED)


def test_instances_of_the_top():
    placed = timing().instances(RTL / "rx_logic.sv")
    assert placed["sequencer"] == "rx_sequencer"
    assert placed["loop_filter"] == "rx_loop_filter"
    assert placed["slots"] == "rx_slot_schedule"


# ------------------------------------------------------------------
# a design with a known answer
# ------------------------------------------------------------------

def test_falling_edge_input_known_answer(tmp_path):
    tool = timing()
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "rx_logic.sv").write_text(CAPTURE)
    netlist, (cells, flops) = tool.synthesise(sorted(rtl.glob("*.sv")), tmp_path / "run")
    assert flops == 2
    sdc = tmp_path / "capture.sdc"
    sdc.write_text(CAPTURE_SDC)
    endpoints = tool.time_corner(netlist, tmp_path / "run", "ss_n40C_1v60", sdc=sdc)
    slack = {net: value for _, net, value in endpoints}

    # The input arrives 0.5 ns after the falling edge, 2.5 ns into the 4 ns cycle, which
    # leaves 1.5 ns less the register's setup time. From the rising edge it would leave
    # 3.5 ns, and at twice the period 5.5 ns.
    first = min(value for net, value in slack.items() if "first" in net or net == "word[0]")
    assert 0.9 < first < 1.4
    worst = tool.worst_groups(endpoints, {})[0]
    assert worst[0] == "rx_logic" and math.isclose(worst[1], first)


def test_missing_source_raises(tmp_path):
    tool = timing()
    with pytest.raises(tool.TimingError):
        tool.synthesise([tmp_path / "absent.sv"], tmp_path / "run")


def test_missing_constraints_raise(tmp_path):
    tool = timing()
    netlist = tmp_path / "rx_logic.v"
    netlist.write_text("module rx_logic (); endmodule\n")
    with pytest.raises(tool.TimingError):
        tool.time_corner(netlist, tmp_path, "ss_n40C_1v60", sdc=tmp_path / "absent.sdc")
