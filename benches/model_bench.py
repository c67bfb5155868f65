# ------------------------------------------------------------------
# model_bench.py  lane model from block simulations, trained logic, BER
# ------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import pickle
import resource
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
from model import frontend, measure, stateye              # noqa: E402
from model.parameters import FULL_RATE_BAUD, LaneParameters  # noqa: E402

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
PPM_SWEEP        = (1000, 600, 300)        # the first one tracked ends the sweep
TRAIN_TIMEOUT_S  = 900
EXIT_LIMIT       = 2000                    # cycles the logic may take to return word_valid
NOISE_PAIRS      = [(gdc, gdc2) for gdc in (0, 8, 16, 24, 31) for gdc2 in (0, 7)]
CYCLE_UI         = 8                       # one clk_div cycle carries a word of 8 bits
EYE_PLOT_FILE    = "stateye_inputs.npz"
PARAMETERS_FILE  = "parameters.pkl"
CLOCK_RISE_PS    = (20.0, 400.0)           # plausible 20-80 % times of clk at the slicer pins


class ModelError(RuntimeError):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# ------------------------------------------------------------------
# block simulations
# ------------------------------------------------------------------

def _ctle_full(env, workdir):
    from benches.ctle import ALL_PAIRS, run_ctle_ac
    return run_ctle_ac(env["header"], env["netlist"], workdir / "ctle_full", ALL_PAIRS, half=False)


def _pi_table(env, workdir):
    from benches.pi import run_pi_table
    table = run_pi_table(env["header"], env["netlist"], workdir / "pi", half=0)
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


def _offsets(env, workdir, cell):
    deck = decks.offset_deck(env["header"], env["netlist"], workdir / "offset", env["vdd"], cell)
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
    deck, clocks, vectors = decks.slicer_wake_deck(env["header"], env["netlist"], workdir / "slicer_wake",
                                                   env["vdd"])
    decks.run_ngspice(deck)
    waves = measure.read_wrdata(deck.parent / "slicer_wake.txt", vectors)
    return {name: decks.slicer_wake_us(waves["time"], waves[f"v(q_{name})"], decks.SLICER_RELEASE_NS * 1e-9,
                                       decks.SLICER_SWAP_NS * 1e-9, env["vdd"])
            for name in ("even", "odd", "error")}


def _deser(env, workdir):
    return decks.deser_latency_ns(env["header"], env["netlist"], workdir / "deser", env["corner"])


def _timed(name, job):
    started = time.time()
    result = job()
    log(f"{name} took {time.time() - started:.0f} s")
    return result


def run_jobs(jobs, workers):
    """Run {name: callable} in parallel; every failure is reported and raises once all are done."""
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=workers) as pool:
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
        phases[name] = np.mod(model_phase_table(edges) + aperture_s[slicer] / ui_s, 2.0)
    return phases


def characterise(env, workdir, workers=WORKERS):
    """Block simulations at the corner; returns the full-rate LaneParameters and the block figures."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # The apertures and the thresholds wait for the interpolator run, whose clock edge they
    # reuse. The pool starts jobs in order, so pi is always running or done before they start.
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

    # The interpolator first, as the longest and the one the slicer decks wait for; the
    # runs that need no clock edge fill the other workers meanwhile.
    jobs = {
        "pi":             pi_job,
        "ctle":           lambda: _ctle_full(env, workdir),
        "ladder":         lambda: _ladder(env, workdir),
        "deser":          lambda: _deser(env, workdir),
        "threshold":      threshold_job,
        "aperture":       lambda: aperture_job("data"),
        "aperture_error": lambda: aperture_job("error"),
        "ctle_wake":      lambda: _ctle_wake(env, workdir),
        "slicer_wake":    lambda: _slicer_wake(env, workdir),
        "offset_data":    lambda: _offsets(env, workdir, "slicer_data"),
        "offset_error":   lambda: _offsets(env, workdir, "slicer_err"),
        "noise":          lambda: _noise(env, workdir),
    }
    started = time.time()
    found = run_jobs(jobs, workers)
    log(f"block simulations took {time.time() - started:.0f} s")

    aperture = {"data": found["aperture"], "error": found["aperture_error"]}
    (settle_0, half_lsb_0), (settle_1, half_lsb_1) = found["ladder"]
    parameters = LaneParameters(
        source=f"block simulations at {env['corner']}",
        baud=FULL_RATE_BAUD,
        responses=found["ctle"],
        phases_ui=sampling_phases(found["pi"], aperture),
        threshold_mv=np.asarray(found["threshold"]["table_mv"], dtype=float),
        offset_sigma_mv=decks.offset_sigma_mv(found["offset_data"]),
        error_offset_sigma_mv=decks.offset_sigma_mv(found["offset_error"]),
        noise_rms_mv=max(found["noise"].values()),      # no pair is trained yet, so the worst of a grid
        ladder_settle_ns=max(settle_0, settle_1),
        deser_latency_ns=found["deser"],
        wake_us={"ctle": found["ctle_wake"], "slicer": max(found["slicer_wake"].values())},
    ).check()
    figures = {
        "offset_sigma_mv": parameters.offset_sigma_mv,
        "error_offset_sigma_mv": parameters.error_offset_sigma_mv,
        "offset_samples": len(found["offset_data"]),
        "noise_rms_mv": parameters.noise_rms_mv,
        "ladder_settle_ns": settle_0,
        "ladder_settle_range1_ns": settle_1,
        "deser_latency_ns": parameters.deser_latency_ns,
        "ctle_wake_us": found["ctle_wake"],
        "slicer_wake_us": max(found["slicer_wake"].values()),
        "aperture_ps": aperture["data"] * 1e12,
        "aperture_error_ps": aperture["error"] * 1e12,
        "threshold_gain_min": found["threshold"]["gain_min"],
        "threshold_gain_max": found["threshold"]["gain_max"],
    }
    figures["clock_rise_ps"] = measured_clock_rise_s(found["pi"]) * 1e12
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
# front end fitted to a clocked transient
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


def fit_front_end(env, workdir, parameters, figures, codes, preset, netlist=None, centre_ui=None):
    """Clocked front end at trained codes through the channel, fitted to one pulse per UI parity."""
    from benches.pulse_fit import fit_at_codes
    even, odd = clock_phases(parameters, figures, codes["pi"], centre_ui)
    if "clock_rise_ps" not in figures:
        raise ModelError("the block figures hold no clock_rise_ps for the front-end deck")
    return fit_at_codes(env["header"], netlist or env["netlist"], workdir, env["vdd"], codes, even, odd,
                        figures["clock_rise_ps"] * 1e-12, preset)


# ------------------------------------------------------------------
# statistical eye and BER
# ------------------------------------------------------------------

def slicer_eyes(parameters, result, fit):
    """Statistical eye of the even and odd data slicer around the eye centre, with the run's tracking.

    Each slicer sees the fitted pulse of the UI parity it samples in, and the fit's
    data-independent offset at its phase comes back as a decision threshold in mV.
    """
    codes = held_codes(result)
    window = result.window("track", "track_end")
    eyes, pulses, thresholds = {}, {}, {}
    centred = sample_phases(parameters, codes["pi"], codes["centre_ui"])
    for column, name in enumerate(("even", "odd")):
        phase = centred[column]
        t, v = fit.pulse(phase)
        errors = np.asarray(result.phase_error_ui[window, column], dtype=float)
        eyes[name] = stateye.StatisticalEye(t, v, parameters.ui_s, codes["centre_ui"],
                                            parameters.noise_rms_mv, parameters.offset_sigma_mv,
                                            tracking_ui=errors)
        pulses[name] = (t, v)
        thresholds[name] = -fit.offset(phase) * 1e3
    return eyes, pulses, thresholds, codes


def half_rate_main_mv(env, workdir, parameters, pair, preset):
    """Main cursor at the slicer at half speed for a code pair, from its own AC run."""
    from benches.ctle import run_ctle_ac
    responses = run_ctle_ac(env["header"], env["netlist"], pathlib.Path(workdir) / f"ctle_half_{preset}",
                            [pair], half=True)
    half = LaneParameters(**{**parameters.__dict__, "baud": FULL_RATE_BAUD / 2, "responses": responses})
    t, v = frontend.slicer_pulse(half, pair, preset)
    return float(np.max(v) * 1e3)


# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------

def bench(env, workers=WORKERS):
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)
    parameters, figures = characterise(env, workdir / "blocks", workers)
    ui_s = parameters.ui_s

    # training runs
    jobs = {}
    for preset in PRESETS:
        for tone_name, tones in TONES.items():
            jobs[(preset, tone_name)] = (lambda p=preset, n=tone_name, t=tones:
                                         _train(parameters, workdir / f"train_{p}_{n}", p, t))
    jobs[IDLE_RUN] = lambda: _train(parameters, workdir / "train_idle", IDLE_RUN[0], scenario="idle")
    jobs[("B", PPM_SWEEP[0])] = lambda: _train(parameters, workdir / f"train_ppm{PPM_SWEEP[0]}", "B",
                                               ppm=PPM_SWEEP[0])
    started = time.time()
    runs = run_jobs(jobs, workers)

    # frequency offset, downwards until one is tracked
    tracked = 0
    for ppm in PPM_SWEEP:
        if ("B", ppm) not in runs:
            runs[("B", ppm)] = _train(parameters, workdir / f"train_ppm{ppm}", "B", ppm=ppm)
        if tracked_cleanly(runs[("B", ppm)]):
            tracked = ppm
            break
    figures["ppm_tracked"] = tracked
    log(f"training runs took {time.time() - started:.0f} s")

    # trained codes
    for preset in PRESETS:
        result = runs[(preset, "both")]
        figures[f"trained_{preset.lower()}"] = int(result.trained)
        figures[f"train_cycles_{preset.lower()}"] = result.train_cycles
        if result.trained:
            codes = held_codes(result)
            for name in ("gdc", "gdc2", "dac", "dac_range", "pi"):
                figures[f"{name}_{preset.lower()}"] = codes[name]

    # fitted front end, beside the half-rate AC run
    # Each preset is fitted once, at the codes of its first trained run. The clocks are placed
    # at that run's eye centre, because the code held at the end of a run with jitter tones
    # can lie a third of a UI away from it.
    jobs = {}
    for preset in PRESETS:
        trained = [runs[(preset, name)] for name in TONES if runs[(preset, name)].trained]
        if trained:
            codes = held_codes(trained[0])
            jobs[preset] = (lambda p=preset, c=codes:
                            fit_front_end(env, workdir / f"pulse_fit_{p}", parameters, figures, c, p,
                                          centre_ui=c["centre_ui"]))
    if "gdc_b" in figures:
        jobs["half_rate"] = lambda: half_rate_main_mv(env, workdir, parameters,
                                                      (figures["gdc_b"], figures["gdc2_b"]), "B")
    started = time.time()
    after_training = run_jobs(jobs, workers)
    log(f"pulse fits took {time.time() - started:.0f} s")
    fits = {preset: after_training[preset] for preset in PRESETS if preset in after_training}
    for preset, fitted in fits.items():
        figures[f"fit_residual_rms_mv_{preset.lower()}"] = fitted.fit.residual_rms_mv
        figures[f"fit_cpu_s_{preset.lower()}"] = fitted.fit.cpu_s
    if "B" in fits:
        figures["det_eye_height_mv"] = fits["B"].eye.height_mv
        figures["det_eye_width_ui"] = fits["B"].eye.width_ui

    # BER of each data slicer at its own phase
    worst = {"even": -math.inf, "odd": -math.inf}
    plot_inputs = None
    for preset in PRESETS:
        for tone_name in TONES:
            result = runs[(preset, tone_name)]
            if not result.trained:
                # no lock leaves no phase to estimate at, so the run counts as BER 1
                log(f"preset {preset}, tones {tone_name}: training failed ({result.cause})")
                worst = {name: 0.0 for name in worst}
                continue
            eyes, pulses, thresholds, codes = slicer_eyes(parameters, result, fits[preset].fit)
            for name, eye in eyes.items():
                value = eye.log10_ber(0.0, thresholds[name])
                log(f"preset {preset}, tones {tone_name}, {name} slicer: log10 BER {value:.2f}")
                worst[name] = max(worst[name], value)
            if (preset, tone_name) == ("B", "both"):
                chosen = max(eyes, key=lambda name: eyes[name].log10_ber(0.0, thresholds[name]))
                figures["stat_eye_height_mv"] = eyes[chosen].height_mv()
                figures["stat_eye_width_ui"] = eyes[chosen].width_ui()
                figures["stat_eye_centre_ui"] = eyes[chosen].centre_ui()
                pulse = pulses[chosen]
                plot_inputs = {"t": pulse[0], "v": pulse[1], "ui_s": ui_s, "delay_ui": codes["centre_ui"],
                               "noise_rms_mv": parameters.noise_rms_mv,
                               "offset_sigma_mv": parameters.offset_sigma_mv,
                               "tracking_ui": result.phase_error_ui[result.window("track", "track_end"),
                                                                    ("even", "odd").index(chosen)],
                               "run": f"bench model at {env['corner']}, {'/'.join(workdir.parts[-3:])}"}
    figures["log10_ber_even"] = worst["even"]
    figures["log10_ber_odd"] = worst["odd"]
    figures["log10_ber"] = max(worst.values())
    if plot_inputs is not None:
        np.savez(workdir / EYE_PLOT_FILE, **plot_inputs)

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

    # DAC range at half speed
    if "half_rate" in after_training:
        main_mv = after_training["half_rate"]
        figures["half_main_cursor_mv"] = main_mv
        figures["dac_range_half"] = int(main_mv > parameters.threshold_mv[0][-1])

    # assumptions of the estimate
    figures["rj_rms_ui"] = stateye.RJ_RMS_UI
    figures["dj_ui"] = stateye.DJ_UI
    figures["offset_sigmas"] = stateye.OFFSET_SIGMAS
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Command bench model.")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    started = time.time()
    env = bench_environment(ModelError)
    figures = bench(env, args.workers)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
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
