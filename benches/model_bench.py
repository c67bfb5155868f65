# ------------------------------------------------------------------
# model_bench.py  lane model from block simulations, trained logic, BER
# ------------------------------------------------------------------
import argparse
import json
import math
import os
import pathlib
import pickle
import sys
import threading
import time
import traceback
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.blocks import decks                        # noqa: E402
from benches.environment import bench_environment        # noqa: E402
from benches.spice import bench_cpu_s                    # noqa: E402
from benches.workers import worker_count                 # noqa: E402
from model import frontend, measure, stateye, transmitter  # noqa: E402
from model import parameters as lane_parameters          # noqa: E402
from model.parameters import FULL_RATE_BAUD, LaneParameters, linear_phases, nominal  # noqa: E402

# ------------------------------------------------------------------
# settings
# ------------------------------------------------------------------
WORKERS          = 3
PRESETS          = ("A", "B")
TONES            = {"both": ((1.0, 5e5), (0.1, 1e7)),
                    "low":  ((1.0, 5e5),),
                    "high": ((0.1, 1e7),)}
IDLE_RUN         = ("B", "none")           # no jitter, and its codes are printed for the lane
TRACK_CYCLES     = 2500                    # five periods of the 500 kHz tone
PPM_OFFSET       = 300                     # the stretch row's offset, tracked or not
TRAIN_TIMEOUT_S  = 900
EXIT_LIMIT       = 2000                    # cycles the logic may take to return word_valid
NOISE_PAIRS      = [(gdc, gdc2) for gdc in (0, 8, 16, 24, 31) for gdc2 in (0, 7)]
CYCLE_UI         = 8                       # one clk_div cycle carries a word of 8 bits
EYE_PLOT_FILE    = "stateye_inputs.npz"
PRBS7_PERIOD     = 127
PARAMETERS_FILE  = "parameters.pkl"
PARAMETERS_JSON  = "parameters.json"
PARAMETERS_BY    = ("make logic-parameters, which runs signoff sim signoff/asabaudlink.toml parameters "
                    "--corner {corner}; not to be edited")
CLOCK_RISE_PS    = (20.0, 400.0)           # plausible 20-80 % times of clk at the slicer pins
TERMINATION_TOLERANCE = 0.03               # AC input at its lowest frequency against the DC bench


# Trainings with the estimate's own jitter and offsets on every sample: at tt with preset A in
# the model bench, and at any corner and preset in the seeds bench
SEEDED_CORNERS   = ("tt",)
SEEDED_PRESET    = "A"
SEEDS            = tuple(range(1, 9))
SEEDED_TRACK     = 125_000                 # 1e6 bits, 250 periods of the 500 kHz tone
PRESET_VARIABLE  = "ASABAUDLINK_SEEDED_PRESET"


class ModelError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------
# block simulations
# ------------------------------------------------------------------

def _ctle(env, workdir, half=False):
    """Responses of every code pair and the receiver's input impedance per leg, in one mode."""
    from benches.ctle import ALL_PAIRS, read_impedance, run_ctle_ac
    folder = workdir / ("ctle_half" if half else "ctle_full")
    responses = run_ctle_ac(env["header"], env["netlist"], folder, ALL_PAIRS, half=half)
    return responses, read_impedance(folder, half=half)


def _termination(env, workdir):
    deck = decks.termination_deck(env["header"], env["netlist"], workdir / "termination", env["vdd"])
    return decks.read_termination(decks.run_ngspice(deck))


def _kickback(env, workdir, apertures, with_ramp=True):
    """Kickback at the bench's codes, read at the slicers' apertures once those are measured.

    The PRBS7 pattern's runs give the model its line. The slow ramp's runs give the
    kickback row alone, so the lane leaves them out.
    """
    from benches.kickback import run_kickback
    return run_kickback(env["header"], env["netlist"], workdir / "kickback", env["vdd"], aperture_s=apertures,
                        with_pattern=True, with_ramp=with_ramp)


def receiver_load(load, termination_ohm):
    """The load that the AC run gives, checked against the termination's DC resistance."""
    freq, impedance = load
    low = 2 * float(np.real(impedance[0]))
    if not (math.isfinite(termination_ohm) and termination_ohm > 0):
        raise ModelError(f"termination of {termination_ohm!r} ohm")
    if abs(low - termination_ohm) > TERMINATION_TOLERANCE * termination_ohm:
        raise ModelError(f"the receiver's input at {freq[0]:.3g} Hz is {low:.1f} ohm against the "
                         f"termination's {termination_ohm:.1f} ohm at DC")
    return low


def _pi_table(env, workdir, half=0):
    from benches.pi import run_pi_table
    table = run_pi_table(env["header"], env["netlist"], workdir / ("pi_half" if half else "pi"), half=half,
                         idle=False)
    missing = [name for name in ("clk_e", "clk_o", "clk_x") if name not in table]
    if missing:
        raise ModelError(f"interpolator table lacks {', '.join(missing)}")
    return table


def _aperture(env, workdir, slicer, clock_rise_s):
    from benches.aperture import run_aperture
    return run_aperture(env["header"], env["netlist"], workdir / f"aperture_{slicer}", env["vdd"], slicer,
                        clock_rise_s=clock_rise_s)


def measured_clock_rise_s(table):
    """20-80 % time of clk at the slicer pins from the interpolator table; raises when it is missing."""
    if table is None:
        raise ModelError("no interpolator table, so no clock rise time for the slicer decks")
    value = table.get("figures", {}).get("clock_rise_ps")
    if value is None:
        raise ModelError("the interpolator table holds no clock_rise_ps")
    low, high = CLOCK_RISE_PS
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and low <= value <= high):
        raise ModelError(f"interpolator clock rise of {value!r} ps is not a plausible 20-80 % time")
    return float(value) * 1e-12


def _thresholds(env, workdir, jobs, clock_rise_s):
    from benches.threshold import run_thresholds
    return run_thresholds(env["header"], env["netlist"], workdir / "threshold", env["vdd"], jobs=jobs,
                          clock_rise_s=clock_rise_s)


def _offsets(env, workdir, cell, clock_rise_s):
    deck = decks.offset_deck(env["header"], env["netlist"], workdir / "offset", env["vdd"], cell,
                             clock_rise_s=clock_rise_s)
    return decks.read_offsets(decks.run_ngspice(deck))


def _noise(env, workdir):
    deck = decks.noise_deck(env["header"], env["netlist"], workdir / "noise", env["vdd"], NOISE_PAIRS)
    return decks.read_noise(decks.run_ngspice(deck), NOISE_PAIRS)


def _ladder(env, workdir):
    deck = decks.ladder_deck(env["header"], env["netlist"], workdir / "ladder", env["vdd"])
    decks.run_ngspice(deck)
    names = ["v(vthp)", "v(vthn)", "v(clk)"]
    return [decks.ladder_settling(measure.read_wrdata(deck.parent / f"ladder_range{bit}.txt", names), env["vdd"])
            for bit in (0, 1)]


def _ctle_wake(env, workdir):
    deck = decks.ctle_wake_deck(env["header"], env["netlist"], workdir / "ctle_wake", env["vdd"])
    decks.run_ngspice(deck)
    waves = measure.read_wrdata(deck.parent / "ctle_wake.txt", ["v(slp)", "v(sln)"])
    return decks.ctle_wake_us(waves["time"], waves["v(slp)"], waves["v(sln)"], decks.CTLE_RELEASE_NS * 1e-9)


def _slicer_wake(env, workdir):
    """Wake time of each slicer, and the odd and error clock edges after the even one in UI."""
    deck, clocks, vectors = decks.slicer_wake_deck(env["header"], env["netlist"], workdir / "slicer_wake",
                                                   env["vdd"])
    decks.run_ngspice(deck)
    waves = measure.read_wrdata(deck.parent / "slicer_wake.txt", vectors)
    wake = {name: decks.slicer_wake_us(waves["time"], waves[f"v(q_{name})"], decks.SLICER_RELEASE_NS * 1e-9,
                                       decks.SLICER_SWAP_NS * 1e-9, env["vdd"])
            for name in ("even", "odd", "error")}
    spacing = decks.clock_spacing_ui(waves["time"], {name: waves[f"v({net})"] for name, net in clocks.items()},
                                     env["vdd"], [value * 1e-9 for value in decks.SLICER_SPACING_NS])
    return {"wake": wake, "spacing_ui": spacing}


def _deser(env, workdir):
    return decks.deser_latency_ns(env["header"], env["netlist"], workdir / "deser", env["corner"])


def _timed(name, job):
    started = time.time()
    result = job()
    log(f"{name} took {time.time() - started:.0f} s")
    return result


def run_jobs(jobs, workers, least=1):
    """Run {name: callable} in parallel; every failure is reported and raises once all are done.

    least threads run even on a smaller budget, for jobs that wait on one another; each
    simulator run still takes its slot of the worker budget.
    """
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=max(least, worker_count(workers))) as pool:
        futures = {name: pool.submit(_timed, name, job) for name, job in jobs.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:   # noqa: BLE001 -- every failure is listed, then raised
                failures.append(f"{name}: {error}")
                log("".join(traceback.format_exception(error)))
    if failures:
        raise ModelError("block simulations failed: " + "; ".join(failures))
    return results


def sampling_phases(table, aperture_s, ui_s=1 / FULL_RATE_BAUD):
    """Slicer sampling phases in UI after a launch (modulo 2 UI) for every interpolator code.

    Each clock's rising edge is placed as the lane bench places it against the transmitter,
    and the slicer's own sampling instant after its clock edge is added.
    """
    from benches.lane import model_phase_table
    phases = {}
    for name, clock, slicer in (("even", "clk_e", "data"), ("odd", "clk_o", "data"), ("error", "clk_x", "error")):
        edges = np.asarray(table[clock], dtype=float)
        if edges.shape != (64,) or not np.all(np.isfinite(edges)):
            raise ModelError(f"phase table of {clock} must hold 64 finite phases")
        phases[name] = np.mod(model_phase_table(edges, 2 * ui_s, ui_s) + aperture_s[slicer] / ui_s, 2.0)
    return phases


def characterise(env, workdir, workers=WORKERS, for_lane=False):
    """Block simulations at the corner; returns the full-rate LaneParameters and the block figures.

    for_lane leaves out the runs that give only figures of the model bench and nothing to
    the training: the termination's DC check and the kickback's slow ramp. The wake
    benches stay, because the sample model holds the slicers' decisions for the wake time
    after pd falls at the start of training.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # The apertures and the thresholds wait for the interpolator run, whose clock edge they
    # reuse. The pool starts jobs in order and pi is second, so with two workers or more it is
    # running or done before they start.
    pi_done, pi_found = threading.Event(), {}

    def pi_job():
        try:
            pi_found["table"] = _pi_table(env, workdir)
            return pi_found["table"]
        finally:
            pi_done.set()

    def clock_rise_s():
        pi_done.wait()
        return measured_clock_rise_s(pi_found.get("table"))

    def aperture_job(slicer):
        return _aperture(env, workdir, slicer, clock_rise_s())

    def threshold_job():
        return _thresholds(env, workdir, 2 if workers > 2 else 1, clock_rise_s())

    # The kickback runs need no aperture, only their reading does, so they start at once.
    apertures_found, apertures_done = {}, {"data": threading.Event(), "error": threading.Event()}

    def aperture_kept(slicer):
        try:
            apertures_found[slicer] = aperture_job(slicer)
            return apertures_found[slicer]
        finally:
            apertures_done[slicer].set()

    def apertures():
        for slicer, done in apertures_done.items():
            done.wait()
            if slicer not in apertures_found:
                raise ModelError(f"no {slicer} aperture for the kickback reading")
        return dict(apertures_found)

    # The kickback pattern first, as the longest run, and the interpolator next, as the one
    # the slicer decks wait for; the runs that need no clock edge fill the other workers.
    # The order sets only when each run starts, never what it finds.
    jobs = {
        "kickback":       lambda: _kickback(env, workdir, apertures, with_ramp=not for_lane),
        "pi":             pi_job,
        "ctle":           lambda: _ctle(env, workdir),
        "ladder":         lambda: _ladder(env, workdir),
        "deser":          lambda: _deser(env, workdir),
        "threshold":      threshold_job,
        "aperture":       lambda: aperture_kept("data"),
        "aperture_error": lambda: aperture_kept("error"),
        "termination":    lambda: _termination(env, workdir),
        "ctle_wake":      lambda: _ctle_wake(env, workdir),
        "slicer_wake":    lambda: _slicer_wake(env, workdir),
        "offset_data":    lambda: _offsets(env, workdir, "slicer_data", clock_rise_s()),
        "offset_error":   lambda: _offsets(env, workdir, "slicer_err", clock_rise_s()),
        "noise":          lambda: _noise(env, workdir),
    }
    if for_lane:
        del jobs["termination"]
    started = time.time()
    # two threads at least, since the kickback job waits for the aperture jobs
    found = run_jobs(jobs, workers, least=2)
    log(f"block simulations took {time.time() - started:.0f} s")

    aperture = {"data": found["aperture"], "error": found["aperture_error"]}
    (settle_0, half_lsb_0), (settle_1, half_lsb_1) = found["ladder"]
    responses, load = found["ctle"]
    kickback = found["kickback"]
    parameters = LaneParameters(
        source=f"block simulations at {env['corner']}",
        baud=FULL_RATE_BAUD,
        responses=frontend.loaded_responses(responses, load, kickback["pattern_compression"]),
        phases_ui=sampling_phases(found["pi"], aperture),
        threshold_mv=np.asarray(found["threshold"]["table_mv"], dtype=float),
        offset_sigma_mv=decks.offset_sigma_mv(found["offset_data"]),
        error_offset_sigma_mv=decks.offset_sigma_mv(found["offset_error"]),
        noise_rms_mv=max(found["noise"].values()),      # no pair is trained yet, so the worst of a grid
        ladder_settle_ns=max(settle_0, settle_1),
        deser_latency_ns=found["deser"],
        wake_us={"ctle": found["ctle_wake"], "slicer": max(found["slicer_wake"]["wake"].values())},
        kickback_offset_mv=kickback["pattern_offset_mv"],
    ).check()
    figures = {
        "kickback_compression": kickback["pattern_compression"],
        "kickback_delay_ps": kickback["pattern_delay_ps"],      # printed only; the model takes no delay
        "kickback_offset_mv": kickback["pattern_offset_mv"],
        "kickback_pattern_mv": kickback["pattern_disturbance_mv"],
        "kickback_eye_held_mv": kickback["pattern_eye_held_mv"],
        "kickback_eye_clocked_mv": kickback["pattern_eye_clocked_mv"],
        "offset_sigma_mv": parameters.offset_sigma_mv,
        "error_offset_sigma_mv": parameters.error_offset_sigma_mv,
        "offset_samples": len(found["offset_data"]),
        "noise_rms_mv": parameters.noise_rms_mv,
        "ladder_settle_ns": settle_0,
        "ladder_settle_range1_ns": settle_1,
        "deser_latency_ns": parameters.deser_latency_ns,
        "aperture_ps": aperture["data"] * 1e12,
        "aperture_error_ps": aperture["error"] * 1e12,
        "threshold_gain_min": found["threshold"]["gain_min"],
        "threshold_gain_max": found["threshold"]["gain_max"],
    }
    figures["clock_rise_ps"] = measured_clock_rise_s(found["pi"]) * 1e12
    if not for_lane:
        threshold = found["threshold"]
        figures["kickback_mv"] = kickback["disturbance_mv"]
        figures["threshold_monotonic"] = 1 if threshold["monotonic"] else 0
        figures["threshold_cm_difference_mv"] = threshold["cm_difference_mv"]
        figures["threshold_ripple_lsb"] = threshold["ripple_lsb"]
        figures["dac_power_mw"] = threshold["dac_power_mw"]
        figures["termination_ohm"] = found["termination"]
        figures["receiver_low_ohm"] = receiver_load(load, found["termination"])
    figures["ctle_wake_us"] = found["ctle_wake"]
    figures["slicer_wake_us"] = max(found["slicer_wake"]["wake"].values())
    with open(workdir / PARAMETERS_FILE, "wb") as handle:
        pickle.dump(parameters, handle)
    return parameters, figures


# ------------------------------------------------------------------
# training on the model
# ------------------------------------------------------------------

def _train(parameters, workdir, preset, tones=(), ppm=0.0, scenario="train"):
    from benches.train import train
    from model.sample import Stimulus
    return train(parameters, preset, workdir, stimulus=Stimulus(tones=tuple(tones), ppm=ppm),
                 scenario=scenario, track_cycles=TRACK_CYCLES, exit_limit=EXIT_LIMIT,
                 timeout_s=TRAIN_TIMEOUT_S)


def held_codes(result):
    """Codes that the logic holds at the end of a run, and the even sampling phase."""
    if not result.trained:
        raise ModelError(f"training failed ({result.cause}) in {result.folder}")
    return {"gdc": result.gdc, "gdc2": result.gdc2, "dac": result.dlev, "dac_range": result.dlev_range,
            "pi": result.pi_code, "centre_ui": float(result.events["centre_ui"])}


def train_codes(parameters, workdir, preset):
    """Train the logic on the model with no jitter; the codes and the even slicer's held phase."""
    result = _train(parameters, pathlib.Path(workdir) / f"train_{preset}", preset)
    codes = held_codes(result)
    codes["phase_ui"] = float(parameters.phases_ui["even"][codes["pi"]])
    return codes


def tracked_cleanly(result):
    """True when training ended and the tracking window carried no PRBS error."""
    if not result.trained or result.events.get("prbs_errors_track", 1) != 0:
        return False
    try:
        return result.prbs_errors_seen("track", "track_end") == 0
    except ValueError:
        return False


def idle_restart_us(result, ui_s):
    """Time from leaving idle to valid words, if the words after it are error-free; else None."""
    exit_cycle, valid = result.events.get("exit", -1), result.events.get("exit_valid", -1)
    if exit_cycle < 0 or valid < 0:
        return None
    if result.prbs_errors_seen("after_exit", "after_exit_end") != 0:
        return None
    return (valid - exit_cycle) * CYCLE_UI * ui_s * 1e6


# ------------------------------------------------------------------
# trainings with the estimate's own jitter and offsets
# ------------------------------------------------------------------

def seeded_stimulus(parameters, seed):
    """Random and dual-Dirac jitter on every sample and both data slicers at +3 sigma.

    The error slicer's offset is drawn from its own sigma with the seed, which also draws
    the noise and jitter.
    """
    from model.sample import Stimulus
    data_mv = stateye.OFFSET_SIGMAS * parameters.offset_sigma_mv
    error_mv = float(np.random.default_rng(seed).normal()) * parameters.error_offset_sigma_mv
    return Stimulus(random_jitter_ui=stateye.RJ_RMS_UI, dual_dirac_ui=stateye.DJ_UI,
                    offsets_mv=(data_mv, data_mv, error_mv), seed=seed)


def seeded_jobs(parameters, workdir, preset, seeds=SEEDS, track_cycles=SEEDED_TRACK):
    """One training a seed, tracking both tones once trained."""
    from benches.train import train

    def job(seed):
        return train(parameters, preset, pathlib.Path(workdir) / f"seed{seed}_{preset}",
                     stimulus=seeded_stimulus(parameters, seed), tracking_tones=TONES["both"],
                     track_cycles=track_cycles, exit_limit=EXIT_LIMIT,
                     timeout_s=TRAIN_TIMEOUT_S + track_cycles // 50)

    return {("seed", seed): (lambda s=seed: job(s)) for seed in seeds}


def seeded_ber(parameters, result, preset):
    """log10 BER of the worse data slicer and offset sign over the whole tracking window; 0 untrained.

    The eye carries the estimate's jitter and offsets itself, so the tracking error is the
    loop's phase against the data with the jitter drawn on each sample taken out.
    """
    from benches.train import loop_error_ui
    if not result.trained:
        return 0.0
    codes = held_codes(result)
    t, v = frontend.slicer_pulse(parameters, (codes["gdc"], codes["gdc2"]), preset)
    errors = loop_error_ui(result)[result.window("track", "track_end")]
    worst = -math.inf
    for column in range(2):
        eye = stateye.StatisticalEye(t, v, parameters.ui_s, codes["centre_ui"], parameters.noise_rms_mv,
                                     parameters.offset_sigma_mv, tracking_ui=errors[:, column])
        worst = max(worst, eye.log10_ber(0.0, -parameters.kickback_offset_mv))
    return worst


def seeded_figures(parameters, runs, preset):
    """Each seed's trained codes, loop error and BER, and the worst BER, from the seeded runs."""
    from benches.train import loop_error_ui
    figures, worst, tracked = {}, -math.inf, []
    seeds = sorted(key[1] for key in runs if isinstance(key, tuple) and key[0] == "seed")
    if not seeds:
        raise ModelError("no seeded training to estimate from")
    for seed in seeds:
        result = runs[("seed", seed)]
        ber = seeded_ber(parameters, result, preset)
        name = f"seed{seed}_{preset.lower()}"
        figures[f"{name}_trained"] = int(result.trained)
        if result.trained:
            for code, value in held_codes(result).items():
                if code != "centre_ui":
                    figures[f"{name}_{code}"] = value
            errors = loop_error_ui(result)[result.window("track", "track_end"), 0]
            figures[f"{name}_loop_error_pp_ui"] = float(np.ptp(errors))
            tracked.append(errors.size)
        figures[f"{name}_log10_ber"] = ber
        log(f"seed {seed}, preset {preset}: trained {int(result.trained)} ({result.cause}), codes "
            f"{result.gdc}/{result.gdc2}/{result.dlev}/{result.pi_code}, log10 BER {ber:.2f}")
        worst = max(worst, ber)
    figures["log10_ber_seeds"] = worst
    figures["seeds"] = len(seeds)
    figures["seeds_trained"] = len(tracked)
    if tracked:
        figures["seeded_track_cycles"] = min(tracked)
    return figures


def seeded_preset():
    preset = os.environ.get(PRESET_VARIABLE, SEEDED_PRESET)
    if preset not in PRESETS:
        raise ModelError(f"{PRESET_VARIABLE}={preset!r} names no preset")
    return preset


def seeds_bench(env, workers=WORKERS):
    """The corner's block simulations, then the seeded trainings with one preset."""
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    parameters, _ = characterise(env, workdir / "blocks", workers, for_lane=True)
    preset = seeded_preset()
    runs = run_jobs(seeded_jobs(parameters, workdir, preset), workers)
    figures = seeded_figures(parameters, runs, preset)
    figures["seeded_preset_b"] = int(preset == "B")
    return figures


# ------------------------------------------------------------------
# slicer phases
# ------------------------------------------------------------------

def sample_phases(parameters, code, centre_ui=None):
    """Even and odd data samples at an interpolator code, UI after a launch.

    With centre_ui given, both move by less than half a UI so that the even sample falls
    on that eye centre.
    """
    even, odd = (float(parameters.phases_ui[name][int(code)]) for name in ("even", "odd"))
    if centre_ui is None:
        return even, odd
    shift = (centre_ui - even + 0.5) % 1.0 - 0.5
    return even + shift, odd + shift


def clock_phases(parameters, figures, code, centre_ui=None):
    """Rising edges of clk_e and clk_o for those samples, modulo 2 UI."""
    even, odd = sample_phases(parameters, code, centre_ui)
    aperture = figures["aperture_ps"] * 1e-12 / parameters.ui_s
    return float(np.mod(even - aperture, 2.0)), float(np.mod(odd - aperture, 2.0))


# ------------------------------------------------------------------
# half speed
# ------------------------------------------------------------------

def characterise_half(env, workdir, parameters, figures, workers=WORKERS):
    """Half-speed parameters from the CTLE, its load, the interpolator and the deserialiser at 1 GBd.

    The slicers, the ladder, the noise and the kickback keep their full-rate figures, and the
    apertures their full-rate delays in seconds. Returns the parameters and the 500 MHz
    interpolator's figures under their _half names.
    """
    from benches.pi import half_rate_figures
    workdir = pathlib.Path(workdir)
    jobs = {
        "ctle": lambda: _ctle(env, workdir, half=True),
        "pi":   lambda: _pi_table(env, workdir, half=1),
        "deser": lambda: decks.deser_latency_ns(env["header"], env["netlist"], workdir / "deser_half",
                                                env["corner"], rate="half"),
    }
    started = time.time()
    found = run_jobs(jobs, workers)
    log(f"half-speed block simulations took {time.time() - started:.0f} s")
    responses, load = found["ctle"]
    aperture = {"data": figures["aperture_ps"] * 1e-12, "error": figures["aperture_error_ps"] * 1e-12}
    ui_s = 2 / FULL_RATE_BAUD
    half = LaneParameters(**{
        **parameters.__dict__,
        "source": f"block simulations at {env['corner']}, half speed",
        "baud": FULL_RATE_BAUD / 2,
        "responses": frontend.loaded_responses(responses, load, figures["kickback_compression"]),
        "phases_ui": sampling_phases(found["pi"], aperture, ui_s),
        "deser_latency_ns": found["deser"],
    }).check()
    return half, half_rate_figures(found["pi"])


# ------------------------------------------------------------------
# statistical eye and BER
# ------------------------------------------------------------------

def slicer_eyes(parameters, result, preset):
    """Statistical eye of the even and odd data slicer around the eye centre, with the run's tracking.

    Both slicers see the model's pulse at the trained codes, and the kickback's constant
    part comes back as a decision threshold in mV.
    """
    codes = held_codes(result)
    window = result.window("track", "track_end")
    t, v = frontend.slicer_pulse(parameters, (codes["gdc"], codes["gdc2"]), preset)
    eyes = {}
    for column, name in enumerate(("even", "odd")):
        errors = np.asarray(result.phase_error_ui[window, column], dtype=float)
        eyes[name] = stateye.StatisticalEye(t, v, parameters.ui_s, codes["centre_ui"],
                                            parameters.noise_rms_mv, parameters.offset_sigma_mv,
                                            tracking_ui=errors)
    threshold_mv = -parameters.kickback_offset_mv
    return eyes, (t, v), threshold_mv, codes


def worst_ber(parameters, runs, label):
    """log10 BER of each data slicer, worst over presets and tone sets, and the eye of preset B with both tones.

    A run that failed to train leaves no phase to estimate at, so it counts as BER 1.
    """
    worst = {"even": -math.inf, "odd": -math.inf}
    chosen = None
    for preset in PRESETS:
        for tone_name in TONES:
            result = runs[(preset, tone_name)]
            if not result.trained:
                log(f"{label}, preset {preset}, tones {tone_name}: training failed ({result.cause})")
                worst = {name: 0.0 for name in worst}
                continue
            eyes, pulse, threshold_mv, codes = slicer_eyes(parameters, result, preset)
            for name, eye in eyes.items():
                value = eye.log10_ber(0.0, threshold_mv)
                log(f"{label}, preset {preset}, tones {tone_name}, {name} slicer: log10 BER {value:.2f}")
                worst[name] = max(worst[name], value)
            if (preset, tone_name) == ("B", "both"):
                name = max(eyes, key=lambda key: eyes[key].log10_ber(0.0, threshold_mv))
                chosen = (name, eyes[name], pulse, threshold_mv, codes, result)
    return worst, chosen


def eye_figures(chosen, suffix=""):
    """Eye of the chosen slicer at 1e-12, at its own centre and at the phase the loop holds."""
    name, eye, _, threshold_mv, _, _ = chosen
    return {
        f"stat_eye_height_mv{suffix}": eye.height_mv(),
        f"stat_eye_width_ui{suffix}": eye.width_ui(threshold_mv=threshold_mv),
        f"stat_eye_centre_ui{suffix}": eye.centre_ui(),
        f"held_eye_height_mv{suffix}": eye.height_mv(phase_ui=0.0),
        f"held_eye_width_ui{suffix}": eye.width_ui(threshold_mv=threshold_mv, phase_ui=0.0),
    }


def training_jobs(parameters, workdir, prefix=""):
    return {(preset, tone_name): (lambda p=preset, n=tone_name, t=tones:
                                  _train(parameters, workdir / f"train{prefix}_{p}_{n}", p, t))
            for preset in PRESETS for tone_name, tones in TONES.items()}


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def bench(env, workers=WORKERS):
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    parameters, figures = characterise(env, workdir / "blocks", workers)
    ui_s = parameters.ui_s

    # training runs, beside the half-speed block simulations; the seeded ones first, as the longest
    jobs = seeded_jobs(parameters, workdir, SEEDED_PRESET) if env["corner"] in SEEDED_CORNERS else {}
    jobs.update(training_jobs(parameters, workdir))
    jobs[IDLE_RUN] = lambda: _train(parameters, workdir / "train_idle", IDLE_RUN[0], scenario="idle")
    jobs[("B", PPM_OFFSET)] = lambda: _train(parameters, workdir / f"train_ppm{PPM_OFFSET}", "B", ppm=PPM_OFFSET)
    jobs["half"] = lambda: characterise_half(env, workdir / "blocks_half", parameters, figures, 2)
    started = time.time()
    runs = run_jobs(jobs, workers)
    half, half_figures = runs.pop("half")
    figures.update(half_figures)
    if env["corner"] in SEEDED_CORNERS:
        seeded = {key: runs.pop(key) for key in list(runs) if isinstance(key, tuple) and key[0] == "seed"}
        figures.update(seeded_figures(parameters, seeded, SEEDED_PRESET))

    # frequency offset: the row's own offset, with no sweep beyond it
    figures["ppm_tracked"] = PPM_OFFSET if tracked_cleanly(runs[("B", PPM_OFFSET)]) else 0

    # half speed
    runs_half = run_jobs(training_jobs(half, workdir, "_half"), workers)
    log(f"training runs took {time.time() - started:.0f} s")

    # trained codes and the model's deterministic eye at them
    for preset in PRESETS:
        result = runs[(preset, "both")]
        figures[f"trained_{preset.lower()}"] = int(result.trained)
        figures[f"train_cycles_{preset.lower()}"] = result.train_cycles
        if result.trained:
            codes = held_codes(result)
            for name in ("gdc", "gdc2", "dac", "dac_range", "pi"):
                figures[f"{name}_{preset.lower()}"] = codes[name]
    # at the codes of the run without jitter, which are the ones the lane takes
    if runs[IDLE_RUN].trained:
        codes = held_codes(runs[IDLE_RUN])
        eye = frontend.deterministic_eye(parameters, codes, transmitter.prbs7(PRBS7_PERIOD), preset="B")
        figures["det_eye_height_mv"] = eye.height_mv
        figures["det_eye_width_ui"] = eye.width_ui

    # BER of each data slicer at its own phase, at both rates
    for rate, rate_parameters, rate_runs, suffix in (("full rate", parameters, runs, ""),
                                                     ("half speed", half, runs_half, "_half")):
        worst, chosen = worst_ber(rate_parameters, rate_runs, rate)
        figures[f"log10_ber_even{suffix}"] = worst["even"]
        figures[f"log10_ber_odd{suffix}"] = worst["odd"]
        figures[f"log10_ber{suffix}"] = max(worst.values())
        if chosen is None:
            continue
        figures.update(eye_figures(chosen, suffix))
        if not suffix:
            name, eye, (t, v), threshold_mv, codes, result = chosen
            np.savez(workdir / EYE_PLOT_FILE, t=t, v=v, ui_s=ui_s, delay_ui=codes["centre_ui"],
                     noise_rms_mv=parameters.noise_rms_mv, offset_sigma_mv=parameters.offset_sigma_mv,
                     tracking_ui=result.phase_error_ui[result.window("track", "track_end"),
                                                       ("even", "odd").index(name)],
                     run=f"bench model at {env['corner']}, {'/'.join(workdir.parts[-3:])}")
    for preset in PRESETS:
        result = runs_half[(preset, "both")]
        figures[f"trained_half_{preset.lower()}"] = int(result.trained)
        if result.trained:
            figures[f"dac_range_half_{preset.lower()}"] = held_codes(result)["dac_range"]

    # idle exit
    restart = idle_restart_us(runs[IDLE_RUN], ui_s)
    if restart is None:
        # no error-free data after leaving idle, so the figure is the whole exit window
        log("no error-free data after leaving idle within the run")
        restart = (EXIT_LIMIT + TRACK_CYCLES) * CYCLE_UI * ui_s * 1e6
    figures["idle_restart_us"] = restart
    if runs[IDLE_RUN].trained:
        for name, value in held_codes(runs[IDLE_RUN]).items():
            if name != "centre_ui":
                figures[f"{name}_b_plain"] = value

    # assumptions of the estimate
    figures["rj_rms_ui"] = stateye.RJ_RMS_UI
    figures["dj_ui"] = stateye.DJ_UI
    figures["offset_sigmas"] = stateye.OFFSET_SIGMAS
    return figures


# ------------------------------------------------------------------
# restart from idle on the wake benches alone
# ------------------------------------------------------------------

def spaced_phases(spacing_ui):
    """Ideal interpolator phases with the odd and error slicers at the measured spacing from the even one."""
    phases = linear_phases()
    even = phases["even"]
    return {"even": even, "odd": np.mod(even + spacing_ui["odd"], 2.0),
            "error": np.mod(even + spacing_ui["error"], 2.0)}


def restart_bench(env, workers=WORKERS):
    """Idle exit on the model from the wake benches at the corner and the nominal front end.

    The CTLE and slicer wake times and the slicer clocks' spacing come from the wake
    benches, which run the clock path, and the rest of the model is the nominal set
    (reference CTLE, ideal ladder and interpolator), so the run is short.
    """
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    blocks = workdir / "blocks"
    found = run_jobs({"ctle_wake": lambda: _ctle_wake(env, blocks),
                      "slicer_wake": lambda: _slicer_wake(env, blocks)}, workers)
    spacing = found["slicer_wake"]["spacing_ui"]
    parameters = LaneParameters(**{
        **nominal().__dict__,
        "source": f"nominal front end, wake benches at {env['corner']}",
        "phases_ui": spaced_phases(spacing),
        "wake_us": {"ctle": found["ctle_wake"], "slicer": max(found["slicer_wake"]["wake"].values())},
    }).check()
    result = _train(parameters, workdir / "train_idle", IDLE_RUN[0], scenario="idle")
    restart = idle_restart_us(result, parameters.ui_s)
    if restart is None:
        log("no error-free data after leaving idle within the run")
        restart = (EXIT_LIMIT + TRACK_CYCLES) * CYCLE_UI * parameters.ui_s * 1e6
    return {
        "idle_restart_us": restart,
        "trained": int(result.trained),
        "ctle_wake_us": found["ctle_wake"],
        "slicer_wake_us": max(found["slicer_wake"]["wake"].values()),
        "odd_spacing_ui": spacing["odd"],
        "error_spacing_ui": spacing["error"],
    }


# ------------------------------------------------------------------
# parameter sets for the logic bench
# ------------------------------------------------------------------

def parameters_bench(env, workers=WORKERS):
    """The corner's full-rate and half-speed parameters alone, written as parameters.json in the run folder.

    characterise runs as the lane bench calls it, which gives the same parameters as the
    model bench's own call and leaves out the runs that give only its figures.
    """
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / PARAMETERS_JSON).unlink(missing_ok=True)
    parameters, figures = characterise(env, workdir / "blocks", workers, for_lane=True)
    half, half_figures = characterise_half(env, workdir / "blocks_half", parameters, figures, workers)
    figures.update(half_figures)
    lane_parameters.write_file(workdir / PARAMETERS_JSON, {"full": parameters, "half": half}, env["corner"],
                               PARAMETERS_BY.format(corner=env["corner"]))
    lane_parameters.read_file(workdir / PARAMETERS_JSON, env["corner"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command bench model, with --restart the short restart bench, "
                                                 "with --parameters its block simulations alone, or with "
                                                 "--seeds the seeded trainings.")
    parser.add_argument("--workers", type=int, default=WORKERS)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--restart", action="store_true", help="only the wake benches and the idle exit")
    choice.add_argument("--parameters", action="store_true",
                        help="only the block simulations, written as parameters.json for the logic bench")
    choice.add_argument("--seeds", action="store_true",
                        help=f"only the block simulations and the seeded trainings, preset from {PRESET_VARIABLE}")
    args = parser.parse_args(argv)
    started = time.time()
    env = bench_environment(ModelError)
    if args.restart:
        figures = restart_bench(env, args.workers)
    elif args.parameters:
        figures = parameters_bench(env, args.workers)
    elif args.seeds:
        figures = seeds_bench(env, args.workers)
    else:
        figures = bench(env, args.workers)
    figures["bench_cpu_s"] = bench_cpu_s()
    figures["wall_s"] = time.time() - started
    (env["dir"] / "figures.json").write_text(json.dumps(figures, indent=1, default=float))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:   # noqa: BLE001 -- any failure must end the bench non-zero
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
