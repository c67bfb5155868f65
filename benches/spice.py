# ------------------------------------------------------------------
# spice.py  ngspice batch runs of a deck, from text or from its file
# ------------------------------------------------------------------
import math
import os
import pathlib
import re
import resource
import signal
import subprocess
import time

from benches import workers


def transient_control(saved, step, stop_s, max_step, raw_name):
    """Closing lines of a deck: one thread, a binary raw file of the saved vectors, then .end."""
    return [".control",
            "set num_threads=1",
            "set filetype=binary",
            "save " + " ".join(saved),
            f"tran {step} {stop_s:.6e} 0 {max_step}",
            f"write {raw_name} " + " ".join(saved),
            ".endc",
            ".end",
            ""]


def cpu_limit(seconds):
    """preexec_fn that stops the child once it has used this much CPU time.

    The limit is on CPU time, not on the wall clock, so a loaded machine cannot trip it.
    """
    seconds = max(1, math.ceil(seconds))

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 5))
    return limit


def passed_cpu_limit(returncode):
    """True when a child's exit code says it was stopped by its CPU limit."""
    return returncode in (-signal.SIGXCPU, -signal.SIGKILL)


def run_batch(text, workdir, name, error=RuntimeError, timeout_s=900):
    """Write workdir/name.sp, run it in ngspice's batch mode there and keep its log.

    Returns the log's text; error is raised as run_timed raises it.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log, _ = run_timed(deck, error, timeout_s)
    return log.read_text(errors="replace")


def run_timed(deck, error=RuntimeError, timeout_s=3600, fails_on=()):
    """Run a deck file in batch mode in its own folder, with its log beside it.

    The run takes one slot of the worker budget first, so it may wait. Returns the log's
    path and the CPU seconds of that ngspice alone: the run is waited for with wait4, so
    runs beside it in other threads do not count. error is raised when ngspice is
    missing, passes timeout_s of CPU time, exits non-zero, or its log holds an error
    line, an abort, a time step too small or one of the texts in fails_on.
    """
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    asked = time.time()
    with workers.slot(), log.open("w") as handle:
        started = time.time()
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                       stderr=subprocess.STDOUT, preexec_fn=cpu_limit(timeout_s))
        except FileNotFoundError as problem:
            raise error("ngspice is not on the path") from problem
        _, status, usage = os.wait4(process.pid, 0)
    cpu_s = usage.ru_utime + usage.ru_stime
    record(deck, cpu_s, time.time() - started, started - asked)
    if passed_cpu_limit(os.waitstatus_to_exitcode(status)):
        raise error(f"ngspice passed its {timeout_s} s of CPU time on {deck}")
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I) or "aborted" in line.lower()]
    failed += [phrase for phrase in fails_on if phrase.lower() in text.lower()]
    if os.waitstatus_to_exitcode(status) != 0 or failed or "Timestep too small" in text:
        raise error(f"ngspice failed on {deck}, see {log}: " + "; ".join(failed[:5]))
    return log, cpu_s


# ------------------------------------------------------------------
# CPU record of a bench
# ------------------------------------------------------------------
RECORD_FILE = "ngspice_cpu.csv"


def record(deck, cpu_s, wall_s, waited_s):
    """One row a run in the bench folder that signoff gives, for the CPU table of CI."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    path = pathlib.Path(folder) / RECORD_FILE
    new = not path.exists()
    with path.open("a") as handle:
        if new:
            handle.write("deck,cpu_s,wall_s,waited_s\n")
        handle.write(f"{deck},{cpu_s:.2f},{wall_s:.2f},{waited_s:.2f}\n")


def bench_cpu_s():
    """CPU seconds of this process and every child it has waited for."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)
