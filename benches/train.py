# ------------------------------------------------------------------
# train.py  rx_logic trained in Icarus around the sample model
# ------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import pickle
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import parameters as lane_parameters  # noqa: E402
from model import sample  # noqa: E402
from benches import workers  # noqa: E402
from benches.spice import cpu_limit, passed_cpu_limit  # noqa: E402

TOP_FILE        = ROOT / "benches" / "logic" / "logic_top.sv"
TEST_MODULE     = "benches.logic.lane_test"
SCENARIOS       = ("train", "idle")
CAUSES          = ("none", "no_signal", "no_lock", "no_eye", "prbs")
TIMEOUT_S       = 1800
TRACE_STEP      = 16          # cycles between rows of trace.csv
PRBS_MINIMUM    = 15          # bits in the shortest stream checked


@dataclass
class TrainResult:
    """Registers read at the end of a run, and what happened on every cycle.

    trace maps each output (and "status", the STATUS register) to its value in every
    cycle. phase_error_ui (even, odd and error slicer, UI off the eye centre), bits (PRBS7
    index of each even sample), settled and samples (dout | eout << 8) hold one row for
    the word the model took in each cycle. words holds (cycle, word, word_valid) at each
    rising edge of word_clk.
    """
    folder: pathlib.Path
    state: int
    trained: bool
    failed: bool
    cause: str
    prbs_inverted: bool
    word_valid: bool
    gdc: int
    gdc2: int
    dlev: int
    dlev_range: int
    pi_code: int
    phase_fraction: int
    eye: int
    eye_range: int
    expected_eye: int
    prbs_errors: int
    train_cycles: int
    frequency: int
    events: dict
    trace: dict = field(repr=False)
    phase_error_ui: np.ndarray = field(repr=False)
    bits: np.ndarray = field(repr=False)
    settled: np.ndarray = field(repr=False)
    samples: np.ndarray = field(repr=False)
    words: np.ndarray = field(repr=False)
    latency_words: int = 2

    @property
    def training_cycles_seen(self):
        """Cycles from the train write to trained or failed, as the harness counted them."""
        end = self.events.get("train_end", -1)
        return end - self.events["train"] if end >= 0 else -1

    def window(self, start, end):
        return slice(self.events[start], self.events[end])

    def tracking(self, start="track", end="track_end"):
        """Per slicer (even, odd, error), the mean and peak-to-peak phase error in UI over a window."""
        errors = self.phase_error_ui[self.window(start, end)]
        if errors.size == 0:
            raise ValueError(f"no cycles between {start} and {end}")
        return {name: (float(np.mean(errors[:, k])), float(np.ptp(errors[:, k])))
                for k, name in enumerate(("even", "odd", "error"))}

    def prbs_errors_seen(self, start, end):
        """PRBS7 errors in the words delivered between two events, counted by the harness."""
        low, high = self.events[start], self.events[end]
        chosen = self.words[(self.words[:, 0] >= low) & (self.words[:, 0] < high)]
        if chosen.shape[0] == 0 or not np.all(chosen[:, 2]):
            raise ValueError(f"words between {start} and {end} are missing or not valid")
        return prbs7_errors((chosen[:, 1:2] >> np.arange(16)) & 1)


def loop_error_ui(result):
    """Phase error of every word and slicer (even, odd, error) with the jitter drawn on each sample taken out.

    What remains is the loop's sampling phase against the data that the tones displace.
    """
    with np.load(result.folder / "lane.npz") as data:
        if "sample_jitter" not in data.files:
            raise ValueError(f"{result.folder / 'lane.npz'} keeps no sample jitter")
        jitter = np.asarray(data["sample_jitter"], dtype=float)
    error = np.asarray(result.phase_error_ui, dtype=float)
    if jitter.shape != error.shape:
        raise ValueError(f"sample jitter of shape {jitter.shape} against phase errors of shape {error.shape}")
    return (error + jitter + 0.5) % 1.0 - 0.5


def prbs7_errors(bits):
    """Failed predictions b[n] = b[n-6] xor b[n-7] in a PRBS7 stream of either polarity.

    A lone bit error fails three predictions.
    """
    stream = np.asarray(bits, dtype=np.int64).ravel()
    if stream.size < PRBS_MINIMUM:
        raise ValueError("too few bits for a PRBS7 check")
    predicted = stream[1:-6] ^ stream[:-7]
    actual = stream[7:]
    plain = int(np.count_nonzero(predicted != actual))
    inverted = int(np.count_nonzero((predicted ^ 1) != actual))
    return min(plain, inverted)


# ------------------------------------------------------------------
# run
# ------------------------------------------------------------------

def rtl_sources(rtl_dir=None):
    folder = pathlib.Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = sorted(folder.glob("*.sv"))
    if not any(path.name == "rx_logic.sv" for path in sources):
        raise FileNotFoundError(f"no rx_logic.sv in {folder}")
    return sources


def write_setup(folder, parameters, preset, stimulus, scenario, limits, tracking_tones=()):
    if not isinstance(parameters, lane_parameters.LaneParameters):
        raise TypeError("parameters must be a LaneParameters")
    parameters.check()
    stimulus.check()
    if scenario not in SCENARIOS:
        raise ValueError(f"unknown scenario {scenario!r}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    setup = {"parameters": parameters, "preset": preset, "stimulus": stimulus,
             "scenario": scenario, "limits": limits, "tracking_tones": tuple(tracking_tones),
             "pulse": sample.channel_pulse(parameters.baud, preset)}
    with open(folder / "setup.pkl", "wb") as handle:
        pickle.dump(setup, handle)


def simulate(folder, sources=None, seed=1, timeout_s=TIMEOUT_S):
    """Build and run the cocotb test in folder, in a child process with a CPU-time limit."""
    folder = pathlib.Path(folder).resolve()
    for stale in ("summary.json", "lane.npz", "results.xml"):
        (folder / stale).unlink(missing_ok=True)
    sources = [str(path) for path in (sources or rtl_sources())]
    command = [sys.executable, str(pathlib.Path(__file__).resolve()), "--simulate", str(folder),
               "--seed", str(seed), *sources]
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    with workers.slot():
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment,
                              preexec_fn=cpu_limit(timeout_s))
    if passed_cpu_limit(done.returncode):
        raise RuntimeError(f"logic simulation in {folder} passed its {timeout_s} s of CPU time")
    (folder / "simulate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"logic simulation in {folder} failed:\n{(done.stdout + done.stderr)[-3000:]}")


def _run_cocotb(folder, seed, sources):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=[*sources, str(TOP_FILE)], hdl_toplevel="logic_top", build_dir=build,
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit):
        log = (folder / "build.log").read_text() if (folder / "build.log").is_file() else ""
        raise RuntimeError(f"the RTL did not compile:\n{log[-2000:]}") from None
    results = runner.test(test_module=TEST_MODULE, hdl_toplevel="logic_top", build_dir=build,
                          test_dir=folder, seed=seed, results_xml=str(folder / "results.xml"),
                          extra_env={"LANE_RUN_DIR": str(folder), "COCOTB_TRUST_INERTIAL_WRITES": "1"}, log_file=folder / "test.log")
    tests, failed = get_results(results)
    if tests != 1 or failed:
        raise RuntimeError(f"cocotb: {failed} of {tests} tests failed, see {folder / 'test.log'}")


def load(folder):
    folder = pathlib.Path(folder)
    summary = json.loads((folder / "summary.json").read_text())
    with np.load(folder / "lane.npz") as data:
        arrays = {name: data[name] for name in data.files}
    registers = summary.pop("registers")
    status = registers[1]
    frequency = registers[9] - (1 << 16) if registers[9] & 0x8000 else registers[9]
    trace = {name[6:]: values for name, values in arrays.items() if name.startswith("trace_")}
    return TrainResult(
        folder=folder,
        state=status & 0xF,
        trained=bool(status & 0x10),
        failed=bool(status & 0x20),
        cause=CAUSES[(status >> 6) & 7] if (status >> 6) & 7 < len(CAUSES) else f"code {(status >> 6) & 7}",
        prbs_inverted=bool(status & 0x200),
        word_valid=bool(status & 0x400),
        gdc=registers[2] & 0x1F,
        gdc2=(registers[2] >> 5) & 7,
        dlev=registers[3] & 0x3F,
        dlev_range=(registers[3] >> 6) & 1,
        pi_code=registers[4] & 0x3F,
        phase_fraction=(registers[4] >> 8) & 0xFF,
        eye=registers[5] & 0x3F,
        eye_range=(registers[5] >> 6) & 1,
        expected_eye=summary.pop("expected_eye"),
        prbs_errors=registers[6],
        train_cycles=registers[7] | (registers[8] << 16),
        frequency=frequency,
        events=summary,
        trace=trace,
        phase_error_ui=arrays["phase_error"],
        bits=arrays["bit"],
        settled=arrays["settled"],
        samples=arrays["word"],
        words=arrays["words"],
        latency_words=summary["latency_words"],
    )


def write_trace(result, path, step=TRACE_STEP):
    """Codes and phase error every step cycles, for the training plot."""
    trace = result.trace
    rows = ["cycle,gdc,gdc2,dac,dac_range,pi_code,phase_error_ui,pd,word_valid"]
    for cycle in range(0, trace["pi"].size, step):
        rows.append(f"{cycle},{trace['gdc'][cycle]},{trace['gdc2'][cycle]},{trace['dac'][cycle]},"
                    f"{trace['dac_range'][cycle]},{trace['pi'][cycle]},"
                    f"{result.phase_error_ui[cycle, 0]:.4f},{trace['pd'][cycle]},{trace['word_valid'][cycle]}")
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


def train(parameters, preset, workdir, stimulus=sample.Stimulus(), scenario="train",
          train_limit=160_000, track_cycles=2_000, idle_cycles=500, exit_limit=2_000,
          tracking_tones=(), seed=1, sources=None, timeout_s=TIMEOUT_S):
    """Reset and train rx_logic on the sample model, then track, and for "idle" enter and leave idle.

    workdir is this run's own folder. tracking_tones are (UIpp, Hz) jitter tones added once
    the lane is trained. The result holds the registers read at the end, the trace of every
    cycle and the model's phase error of every word.
    """
    workdir = pathlib.Path(workdir)
    limits = {"train": int(train_limit), "track": int(track_cycles), "idle": int(idle_cycles),
              "exit": int(exit_limit)}
    if min(limits.values()) < 1:
        raise ValueError("cycle limits must be positive")
    write_setup(workdir, parameters, preset, stimulus, scenario, limits, tracking_tones)
    simulate(workdir, sources, seed, timeout_s)
    result = load(workdir)
    write_trace(result, workdir / "trace.csv")
    return result


# ------------------------------------------------------------------
# child process
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one cocotb lane test (child process of train).")
    parser.add_argument("--simulate", required=True, help="run folder holding setup.pkl")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.simulate).resolve()
    _run_cocotb(folder, args.seed, args.sources)
    for name in ("summary.json", "lane.npz"):
        if not (folder / name).is_file():
            raise RuntimeError(f"the test left no {name} in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, SystemExit) as error:
        if isinstance(error, SystemExit) and not error.code:
            sys.exit(0)
        print(f"train: {error}", file=sys.stderr)
        sys.exit(1)
