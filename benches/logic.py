# ------------------------------------------------------------------
# logic.py  self-checking bench of rx_logic around the sample model
# ------------------------------------------------------------------
import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import resource
import sys
import time
import traceback

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import train, workers  # noqa: E402
from benches.logic import checks  # noqa: E402
from model import parameters as lane_parameters  # noqa: E402
from model.sample import Stimulus  # noqa: E402

# ==================================================================
# Limits
# ==================================================================

# name                value
WORKERS             = 4
TRAIN_LIMIT         = 160_000     # cycles, above the 150,000 that training must stay under
TRAINING_BUDGET     = 150_000     # cycles
TRACK_CYCLES        = 1_500
JITTER_PERIODS      = 5           # of the 500 kHz tone
IDLE_CYCLES         = 400
IDLE_ENTRY          = 4           # cycles from the idle write to pd and word_valid settled
EXIT_LIMIT_US       = 2.0         # idle exit to word_valid, t_wake and relock
LOOP_BUDGET_UI      = 0.37        # peak-to-peak loop error with both tones
EYE_TOLERANCE       = 3           # DAC codes between the eye register and the model
LADDER_BUDGET_NS    = 8.0         # slow-corner settling budget, twice the 3 to 4 ns measured
HALF_SLEW_UI_S      = 1.6e6       # 1 UIpp at 500 kHz
HALF_CLOCK_HZ       = lane_parameters.FULL_RATE_BAUD / 2 / 8
TONES               = ((1.0, 500e3), (0.1, 10e6))
CAUSE_LIMITED       = ("no_eye", "no_lock")
PPM                 = 300.0
PPM_TOLERANCE       = 0.30        # share of the frequency that the offset needs
FREQUENCY_LEAD      = 4           # tracking cycles before rdata carries FREQ
LOGIC_LATENCY_LIMIT = 2           # cycles from a captured word to the new interpolator lines
RANDOM_JITTER_UI    = 0.01        # rms, on the corner sets
CORNERS             = ("slow", "fast")
PARAMETER_FILES     = {corner: ROOT / "benches" / "logic" / f"parameters_{corner}.json" for corner in CORNERS}


class BenchError(Exception):
    pass


# ==================================================================
# Runs
# ==================================================================

def closed_eye(parameters):
    """Every code pair a single pole at 1/16 of the baud rate, so no pair opens the eye."""
    corner = parameters.baud / 16
    responses = {pair: (freq, 1.0 / (1.0 + 1j * freq / corner))
                 for pair, (freq, _) in parameters.responses.items()}
    return dataclasses.replace(parameters, source="closed eye", responses=responses)


def cycles(parameters, seconds):
    return int(round(seconds * parameters.baud / 8))


def corner_sets(files=None):
    """Parameter sets of each corner by rate, or the error that reading its file raised."""
    found = {}
    for corner, path in (files or PARAMETER_FILES).items():
        try:
            found[corner] = lane_parameters.read_file(path, corner).sets
            missing = [rate for rate in ("full", "half") if rate not in found[corner]]
            if missing:
                raise ValueError(f"{path} holds no {' or '.join(missing)} set")
        except (OSError, ValueError) as error:
            found[corner] = BenchError(f"parameter file of {corner}: {error}")
    return found


def corner_runs(corner, sets):
    """Lock and jitter runs on a corner's sets, with random jitter; an unreadable file fails them all."""
    names = [f"{run}_{corner}" for run in ("preset_a", "preset_b", "jitter_full", "jitter_half")]
    if isinstance(sets, Exception):
        return dict.fromkeys(names, sets)
    full, half = sets["full"], sets["half"]
    jitter = Stimulus(random_jitter_ui=RANDOM_JITTER_UI)
    tone_s = JITTER_PERIODS / TONES[0][1]
    return dict(zip(names, (
        dict(parameters=full, preset="A", stimulus=jitter),
        dict(parameters=full, preset="B", stimulus=jitter),
        dict(parameters=full, preset="A", stimulus=jitter, tracking_tones=TONES,
             track_cycles=cycles(full, tone_s)),
        dict(parameters=half, preset="A", stimulus=jitter, tracking_tones=TONES,
             track_cycles=cycles(half, tone_s)),
    )))


def run_plan(files=None):
    full = lane_parameters.nominal()
    half = lane_parameters.nominal(baud=lane_parameters.FULL_RATE_BAUD / 2)
    tone_s = JITTER_PERIODS / TONES[0][1]
    exit_limit = 2 * cycles(full, EXIT_LIMIT_US * 1e-6)
    plan = {
        "preset_a":        dict(parameters=full, preset="A"),
        "preset_b_idle":   dict(parameters=full, preset="B", scenario="idle",
                                idle_cycles=IDLE_CYCLES,
                                exit_limit=exit_limit),
        "quiet_positive":  dict(parameters=full, preset="A", stimulus=Stimulus(pattern="none", offset_sign=1)),
        "quiet_negative":  dict(parameters=full, preset="A", stimulus=Stimulus(pattern="none", offset_sign=-1)),
        "closed_eye":      dict(parameters=closed_eye(full), preset="A"),
        "data_stuck":      dict(parameters=full, preset="A", stimulus=Stimulus(fault="data_stuck_zero")),
        "error_stuck":     dict(parameters=full, preset="A", stimulus=Stimulus(fault="error_stuck_one")),
        "slow_ladder":     dict(parameters=dataclasses.replace(full, ladder_settle_ns=LADDER_BUDGET_NS),
                                preset="B"),
        "ppm":             dict(parameters=full, preset="A", stimulus=Stimulus(ppm=PPM)),
        "half":            dict(parameters=half, preset="B"),
        "jitter_full":     dict(parameters=full, preset="A", tracking_tones=TONES,
                                track_cycles=cycles(full, tone_s)),
        "jitter_half":     dict(parameters=half, preset="A", tracking_tones=TONES,
                                track_cycles=cycles(half, tone_s)),
    }
    for corner, sets in corner_sets(files).items():
        plan.update(corner_runs(corner, sets))
    return plan


def run_one(name, spec, folder, sources):
    spec = dict(spec)
    spec.setdefault("train_limit", TRAIN_LIMIT)
    spec.setdefault("track_cycles", TRACK_CYCLES)
    return train.train(workdir=folder / name, sources=sources, **spec)


# ==================================================================
# Cases
# ==================================================================

class Case:
    def __init__(self, name):
        self.name = name
        self.problems = []
        self.notes = []
        self.figures = {}

    def require(self, condition, problem):
        if not condition:
            self.problems.append(problem)
        return condition

    @property
    def passed(self):
        return not self.problems


def ended(case, result):
    return case.require(result.events.get("train_end", -1) >= 0,
                        f"training neither passed nor failed within {TRAIN_LIMIT} cycles")


def check_lock(case, result, window=("track", "track_end")):
    """Problems of a training that should pass; returns whether the lane trained at all."""
    if not (ended(case, result) and case.require(result.trained, f"not trained, cause {result.cause}")):
        return False
    case.require(not result.failed, "failed bit set with trained")
    case.require(result.events.get("prbs_errors_track") == 0,
                 f"PRBS_ERRORS reads {result.events.get('prbs_errors_track')} after tracking")
    seen = result.prbs_errors_seen(*window)
    case.require(seen == 0, f"{seen} PRBS7 prediction errors in the words while tracking")
    case.require(abs(result.eye - result.expected_eye) <= EYE_TOLERANCE,
                 f"eye register {result.eye}, model's inner eye {result.expected_eye} codes")
    case.notes.append(f"gdc {result.gdc} gdc2 {result.gdc2} code {result.pi_code} dlev {result.dlev} "
                      f"eye {result.eye} (model {result.expected_eye}) cycles {result.train_cycles}")
    return True


def check_failure(case, result, causes):
    if not ended(case, result):
        return False
    case.require(not result.trained, "trained")
    case.require(result.failed, "failed bit not set")
    if causes:
        case.require(result.cause in causes, f"cause {result.cause}, expected {' or '.join(causes)}")
    case.notes.append(f"cause {result.cause} after {result.training_cycles_seen} cycles")
    return case.passed


def scan_traces(result):
    return result.trace["status"] & 0xF, result.trace["dac"] | result.trace["dac_range"] << 6


def check_scan_settling(case, result):
    if not check_lock(case, result):
        return False
    searches, unsteady = checks.scan_searches(*scan_traces(result))
    latency = result.latency_words
    unsettled_kept = unsettled_all = differing = 0
    final = None
    for slots in searches:
        for slot in slots:
            unsettled_kept += int(np.count_nonzero(~result.settled[checks.kept_records(slot, latency)]))
            unsettled_all += int(np.count_nonzero(~result.settled[checks.kept_records(slot, latency, discard=0)]))
        trials = [int(result.trace["dac"][slot + checks.SLOT_CYCLES - 1]) for slot in slots]
        kept = checks.replay_search(result.samples, slots, trials, latency)
        every = checks.replay_search(result.samples, slots, trials, latency, discard=0)
        differing += int(kept != every)
        if (result.trace["gdc"][slots[0]], result.trace["gdc2"][slots[0]]) == (result.gdc, result.gdc2):
            final = kept
    case.require(bool(searches), "no threshold search found in the trace")
    case.require(not unsteady, f"the DAC code changed within {len(unsteady)} scan slots, "
                               f"the first at cycle {unsteady[0] if unsteady else 0}")
    case.require(unsettled_kept == 0, f"{unsettled_kept} kept words taken before the ladder settled")
    case.require(unsettled_all > 0, "no word before the ladder settled even without discarding")
    case.require(final == result.eye, f"eye register {result.eye}, replay of the kept words {final}")
    case.require(differing > 0, "no search would change without the discarded words")
    case.figures["scan_searches"] = len(searches)
    case.figures["scan_unsettled_kept_words"] = unsettled_kept
    case.notes.append(f"{len(searches)} searches, {unsettled_all} unsettled words without discarding, "
                      f"{differing} searches would read another eye")


def check_positions(case, result):
    if not check_lock(case, result):
        return False
    searches, _ = checks.scan_searches(*scan_traces(result))
    seen = [checks.positions_seen(result.bits, checks.kept_records(slot, result.latency_words))
            for slots in searches for slot in slots]
    case.require(bool(seen), "no scan slot found in the trace")
    if seen:
        case.require(min(seen) == checks.PRBS7_PERIOD, f"a scan step saw only {min(seen)} of 127 positions")
        case.figures["scan_positions_min"] = min(seen)
    case.notes.append(f"{len(seen)} scan steps")


def check_ppm(case, result):
    if not check_lock(case, result):
        return
    window = result.window("track", "track_end")
    held = checks.signed_register(result.trace["rdata"][window][FREQUENCY_LEAD:])
    mean = float(np.mean(held))
    expected = checks.offset_frequency(PPM)
    case.figures["ppm_frequency_register"] = result.frequency
    case.figures["ppm_frequency_mean"] = round(mean, 2)
    case.figures["ppm_frequency_expected"] = round(expected, 2)
    case.require(checks.within_share(mean, expected, PPM_TOLERANCE),
                 f"frequency register {mean:.2f} on average while tracking, against {expected:.2f} "
                 f"within {PPM_TOLERANCE:.0%}")
    case.notes.append(f"frequency register {mean:.2f} on average ({held.min()} to {held.max()}), "
                      f"{expected:.2f} for {PPM:g} ppm")


def check_half(case, result, full):
    if not check_lock(case, result):
        return
    case.require(result.dlev_range == 1, "DAC range bit not set at half speed")

    # The tracking gear steps 3/4 code a vote at half speed, so the proportional path is
    # checked by the slew that 1 UIpp at 500 kHz needs rather than by a step of 1 code.
    window = result.window("track", "track_end")
    steps = checks.code_steps_per_vote(result.trace["pi"][window], result.samples[window])
    rate = checks.vote_rate(result.samples[window])
    slew = checks.slew_ui_per_s(steps, rate, HALF_CLOCK_HZ)
    case.require(slew >= HALF_SLEW_UI_S, f"proportional slew {slew:.3g} UI/s from {steps:.2f} code steps "
                                         f"per vote at {rate:.2f} votes a cycle, below {HALF_SLEW_UI_S:.3g}")
    case.figures["half_steps_per_vote"] = round(steps, 3)
    case.figures["half_votes_per_cycle"] = round(rate, 3)
    case.figures["half_slew_ui_s"] = float(f"{slew:.4g}")
    if isinstance(full, train.TrainResult) and full.trained:
        window = full.window("track", "track_end")
        case.figures["full_steps_per_vote"] = round(
            checks.code_steps_per_vote(full.trace["pi"][window], full.samples[window]), 3)


def check_idle(case, result, baud=lane_parameters.FULL_RATE_BAUD):
    if not check_lock(case, result):
        return
    events = result.events
    idle = slice(events["idle"] + IDLE_ENTRY, events["exit"])
    trace = result.trace
    case.require(not np.any(trace["word_valid"][idle]), "word_valid high in idle")
    case.require(np.all(trace["pd"][idle] == 1), "pd low in idle")
    for name in ("pi", "gdc", "gdc2"):
        case.require(np.ptp(trace[name][idle]) == 0, f"{name} moved in idle")
    back = events.get("exit_valid", -1)
    if not case.require(back >= 0, "word_valid did not return after idle"):
        return
    exit_cycles = back - events["exit"]
    case.figures["idle_exit_cycles"] = exit_cycles
    case.require(exit_cycles * 8e6 / baud <= EXIT_LIMIT_US,
                 f"word_valid back after {exit_cycles} cycles, over {EXIT_LIMIT_US} us")
    case.require(result.prbs_errors == 0, f"PRBS_ERRORS reads {result.prbs_errors} after idle exit")
    seen = result.prbs_errors_seen("after_exit", "after_exit_end")
    case.require(seen == 0, f"{seen} PRBS7 prediction errors after idle exit")


def loop_error_ui(result):
    """Even slicer's phase error of every word, with the jitter drawn on each sample taken out again.

    The random jitter has a budget of its own in the horizontal closure, so the loop error
    is the sampling phase against the jittered data without it.
    """
    return train.loop_error_ui(result)[:, 0]


def check_jitter(case, result, label):
    if not (ended(case, result) and case.require(
            result.trained, f"not trained before the tones started, cause {result.cause}")):
        return
    window = result.window("track", "track_end")
    error = loop_error_ui(result)[window]
    peak = checks.peak_to_peak(error)
    case.figures[f"phase_error_pp_{label}_ui"] = round(checks.peak_to_peak(result.phase_error_ui[window, 0]), 4)
    case.figures[f"loop_error_pp_{label}_ui"] = round(peak, 4)
    case.figures[f"loop_error_mean_{label}_ui"] = round(float(np.mean(error)), 4)
    case.require(peak <= LOOP_BUDGET_UI, f"loop error {peak:.3f} UIpp over {LOOP_BUDGET_UI}")

    # PRBS7 while the tones run
    read = result.events.get("prbs_errors_track")
    seen = result.prbs_errors_seen("track", "track_end")
    case.figures[f"prbs_errors_{label}"] = seen
    case.require(read == 0, f"PRBS_ERRORS reads {read} after tracking")
    case.require(seen == 0, f"{seen} PRBS7 prediction errors in the words while tracking")

    # The word is delivered latency_words cycles after it is taken and captured at the
    # next edge, so the rest of the loop latency is the logic's own.
    loop = checks.loop_latency_cycles(result.trace["pi"][window], result.samples[window])
    logic = loop - result.latency_words - 1
    case.figures[f"loop_latency_cycles_{label}"] = loop
    case.figures[f"logic_latency_cycles_{label}"] = logic
    case.require(logic <= LOGIC_LATENCY_LIMIT,
                 f"{logic} cycles from a captured word to the new code, over {LOGIC_LATENCY_LIMIT}")
    case.notes.append(f"loop error {peak:.3f} UIpp, {seen} PRBS7 errors, latency {loop} cycles "
                      f"({result.latency_words} + 1 to the capture, {logic} in the logic)")
    histogram, edges = np.histogram(error, bins=np.arange(-0.5, 0.5 + 1 / 64, 1 / 64))
    rows = [f"{low:.5f},{count}" for low, count in zip(edges[:-1], histogram)]
    (result.folder / "phase_error_histogram.csv").write_text("phase_error_ui,count\n" + "\n".join(rows) + "\n")


def reset_case(folder, rtl):
    """Unknown output bits after reset with clk_div stopped, and a case for them."""
    try:
        from benches import reset
    except ImportError as error:
        raise BenchError(f"the reset bench is missing ({error})") from None
    count, names = reset.reset_unknown_outputs(folder / "reset", rtl)
    case = Case("reset")
    case.require(count == 0, f"{count} output bits unknown after reset: {', '.join(names[:8])}")
    return int(count), case


def evaluate(results):
    """Every case from the finished runs; a run that raised fails its cases with the error."""
    plan = {
        "lock_preset_a":          ("preset_a", check_lock),
        "lock_preset_b":          ("preset_b_idle", check_lock),
        "no_transitions_positive": ("quiet_positive", lambda c, r: check_failure(c, r, ("no_signal",))),
        "no_transitions_negative": ("quiet_negative", lambda c, r: check_failure(c, r, ("no_signal",))),
        "no_eye":                 ("closed_eye", lambda c, r: check_failure(c, r, CAUSE_LIMITED)),
        "data_stuck_zero":        ("data_stuck", lambda c, r: check_failure(c, r, ("no_signal",))),
        "error_stuck_one":        ("error_stuck", lambda c, r: check_failure(c, r, ("no_signal",))),
        "scan_settling":          ("slow_ladder", check_scan_settling),
        "scan_positions":         ("preset_a", check_positions),
        "ppm_300":                ("ppm", check_ppm),
        "half_speed":             ("half", lambda c, r: check_half(c, r, results.get("preset_a"))),
        "idle_exit":              ("preset_b_idle", check_idle),
        "jitter_full_rate":       ("jitter_full", lambda c, r: check_jitter(c, r, "full")),
        "jitter_half_rate":       ("jitter_half", lambda c, r: check_jitter(c, r, "half")),
    }
    for corner in CORNERS:
        plan.update({
            f"lock_preset_a_{corner}":    (f"preset_a_{corner}", check_lock),
            f"lock_preset_b_{corner}":    (f"preset_b_{corner}", check_lock),
            f"jitter_full_rate_{corner}": (f"jitter_full_{corner}",
                                           lambda c, r, k=corner: check_jitter(c, r, f"full_{k}")),
            f"jitter_half_rate_{corner}": (f"jitter_half_{corner}",
                                           lambda c, r, k=corner: check_jitter(c, r, f"half_{k}")),
        })
    cases = []
    for name, (run, check) in plan.items():
        case = Case(name)
        result = results.get(run)
        if isinstance(result, Exception) or result is None:
            case.problems.append(f"run {run} did not finish: {result}")
        else:
            unknown = result.events.get("unknown_output", -1)
            if unknown >= 0:
                case.problems.append(f"run {run}: an output of the logic was unknown at cycle {unknown}")
            try:
                check(case, result)
            except (ValueError, KeyError, IndexError, TypeError) as error:
                case.problems.append(f"check could not run: {error!r}")
        cases.append(case)

    # training length
    case = Case("training_cycles")
    for run, label in (("preset_a", "preset_a"), ("preset_b_idle", "preset_b")):
        result = results.get(run)
        if isinstance(result, train.TrainResult) and result.trained:
            case.figures[f"training_cycles_{label}"] = result.train_cycles
            case.require(result.train_cycles < TRAINING_BUDGET,
                         f"{label} trained in {result.train_cycles} cycles")
        else:
            case.problems.append(f"no training cycles from run {run}")
    cases.append(case)
    return cases


# ==================================================================
# Command
# ==================================================================

def run_all(folder, sources, names=None):
    plan = run_plan()
    if names:
        plan = {name: plan[name] for name in names}
    results = {name: spec for name, spec in plan.items() if isinstance(spec, Exception)}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers.worker_count(WORKERS)) as pool:
        futures = {pool.submit(run_one, name, spec, folder, sources): name
                   for name, spec in plan.items() if name not in results}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except Exception as error:  # a crashed run fails its cases and the bench
                traceback.print_exception(error, file=sys.stderr)
                results[name] = error
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking bench of rx_logic around the sample model.")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=None, help="folder of the SystemVerilog sources (default rtl/)")
    parser.add_argument("--runs", nargs="*", help="only these runs, while working on the bench")
    args = parser.parse_args(argv)
    if not args.workdir:
        raise BenchError("no run folder: give --workdir or set SIGNOFF_DIR")
    folder = pathlib.Path(args.workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = train.rtl_sources(args.rtl)
    start = time.monotonic()

    unknown, reset = reset_case(folder, sources[0].parent) if not args.runs else (None, None)
    results = run_all(folder, sources, args.runs)
    cases = evaluate(results)
    if reset is not None:
        cases.append(reset)

    failures = sum(not case.passed for case in cases)
    for case in cases:
        verdict = "pass" if case.passed else "FAIL"
        detail = "; ".join(case.problems + case.notes)
        print(f"logic: {case.name}: {verdict}. {detail}", file=sys.stderr)
    missed = [case.name for case in cases if not case.passed]
    if missed:
        print(f"logic: missed cases: {', '.join(missed)}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"reset_unknown_outputs = {unknown}")
    for case in cases:
        print(f"case_{case.name} = {int(case.passed)}")
    for case in cases:
        for name, value in case.figures.items():
            print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime + time.process_time():.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    crashed = [name for name, result in results.items() if isinstance(result, Exception)]
    if crashed:
        raise BenchError(f"runs that did not finish: {', '.join(sorted(crashed))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
