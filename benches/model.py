# ------------------------------------------------------------------
# model.py  lane model from block simulations, trained logic, BER
# ------------------------------------------------------------------
import argparse
import json
import math
import pathlib
import pickle
import resource
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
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


def _aperture(env, workdir, slicer):
    from benches.aperture import run_aperture
    return run_aperture(env["header"], env["netlist"], workdir / f"aperture_{slicer}", env["vdd"], slicer)


def _thresholds(env, workdir, jobs):
    from benches.threshold import run_thresholds
    return run_thresholds(env["header"], env["netlist"], workdir / "threshold", env["vdd"], jobs=jobs)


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
    # longest first, so that the pool finishes together
    jobs = {
        "threshold":    lambda: _thresholds(env, workdir, jobs=2 if workers > 2 else 1),
        "pi":           lambda: _pi_table(env, workdir),
        "aperture":     lambda: _aperture(env, workdir, "data"),
        "deser":        lambda: _deser(env, workdir),
        "ctle":         lambda: _ctle_full(env, workdir),
        "ladder":       lambda: _ladder(env, workdir),
        "ctle_wake":    lambda: _ctle_wake(env, workdir),
        "slicer_wake":  lambda: _slicer_wake(env, workdir),
        "offset_data":  lambda: _offsets(env, workdir, "slicer_data"),
        "offset_error": lambda: _offsets(env, workdir, "slicer_err"),
        "noise":        lambda: _noise(env, workdir),
    }
    started = time.time()
    found = run_jobs(jobs, workers)
    log(f"block simulations took {time.time() - started:.0f} s")

    # The error slicer's aperture measured within 0.1 ps of the data slicer's at tt (-6.81 and
    # -6.90 ps), so its own run of about 100 CPU-s is left out and the data slicer's is used.
    aperture = {"data": found["aperture"], "error": found["aperture"]}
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
        "threshold_gain_min": found["threshold"]["gain_min"],
        "threshold_gain_max": found["threshold"]["gain_max"],
    }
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
# statistical eye and BER
# ------------------------------------------------------------------

def slicer_eyes(parameters, result, preset):
    """Statistical eye of the even and odd data slicer around the eye centre, with the run's tracking."""
    codes = held_codes(result)
    t, v = frontend.slicer_pulse(parameters, (codes["gdc"], codes["gdc2"]), preset)
    window = result.window("track", "track_end")
    eyes = {}
    for column, name in enumerate(("even", "odd")):
        errors = np.asarray(result.phase_error_ui[window, column], dtype=float)
        eyes[name] = stateye.StatisticalEye(t, v, parameters.ui_s, codes["centre_ui"],
                                            parameters.noise_rms_mv, parameters.offset_sigma_mv,
                                            tracking_ui=errors)
    return eyes, (t, v), codes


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
            eyes, pulse, codes = slicer_eyes(parameters, result, preset)
            for name, eye in eyes.items():
                value = eye.log10_ber()
                log(f"preset {preset}, tones {tone_name}, {name} slicer: log10 BER {value:.2f}")
                worst[name] = max(worst[name], value)
            if (preset, tone_name) == ("B", "both"):
                chosen = max(eyes, key=lambda name: eyes[name].log10_ber())
                figures["stat_eye_height_mv"] = eyes[chosen].height_mv()
                figures["stat_eye_width_ui"] = eyes[chosen].width_ui()
                figures["stat_eye_centre_ui"] = eyes[chosen].centre_ui()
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
    if "gdc_b" in figures:
        main_mv = half_rate_main_mv(env, workdir, parameters, (figures["gdc_b"], figures["gdc2_b"]), "B")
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
