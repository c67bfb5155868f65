# ------------------------------------------------------------------
# test_rtl_runner.py  cocotb builds of single RTL modules
# ------------------------------------------------------------------
import pathlib
import shutil

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT  = pathlib.Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl_tests"


def simulate(toplevel, test_module, tests, sources=None, parameters=None, build_dir=None):
    """Build toplevel in Icarus and run the cocotb tests of test_module.

    tests is the number of cocotb tests the module holds; a run that reports any other
    count, a failure or no results raises.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not on PATH")
    sources = [RTL / f"{toplevel}.sv"] if sources is None else [pathlib.Path(s) for s in sources]
    for source in sources:
        if not source.is_file():
            raise FileNotFoundError(source)
    build_dir = pathlib.Path(build_dir or BUILD / toplevel)

    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=toplevel,
        build_args=["-g2012"],
        parameters=parameters or {},
        timescale=("1ns", "1ps"),
        build_dir=build_dir,
        always=True,
    )
    try:
        results = runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir,
                              test_dir=build_dir, seed=1)
    except SystemExit as stop:
        raise AssertionError(f"cocotb run of {toplevel} failed ({stop.code})") from None
    count, failed = get_results(results)
    if failed or count != tests:
        raise AssertionError(f"{toplevel}: {failed} of {count} cocotb tests failed, {tests} expected")
    return count


# ------------------------------------------------------------------
# the helper itself
# ------------------------------------------------------------------

def test_compile_error_raises(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a, output logic b);\n  assign b = ;\nendmodule\n")
    with pytest.raises(Exception):
        simulate("broken", "test_rtl_runner", 0, sources=[broken], build_dir=tmp_path / "build")


def test_missing_source_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        simulate("nothing", "test_rtl_runner", 0, sources=[tmp_path / "nothing.sv"],
                 build_dir=tmp_path / "build")
