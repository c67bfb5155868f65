# ------------------------------------------------------------------
# spice.py  one ngspice batch run of a deck written from text
# ------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import time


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


def run_batch(text, workdir, name, error=RuntimeError, timeout_s=900):
    """Write workdir/name.sp, run it in ngspice's batch mode there and keep its log.

    error is raised when ngspice is missing, times out, exits non-zero or prints an error
    or an abort.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout_s)
    except FileNotFoundError as problem:
        raise error("ngspice is not on the path") from problem
    except subprocess.TimeoutExpired as problem:
        raise error(f"ngspice timed out on {name}.sp") from problem
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    failed = [line for line in output.splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        raise error(f"ngspice failed on {name}.sp: " + "; ".join(failed[:5]))
    return output


def run_timed(deck, error=RuntimeError, timeout_s=3600):
    """Run a deck file in batch mode in its own folder, with its log beside it.

    Returns the log's path and the CPU seconds of that ngspice alone: the run is waited for
    with wait4, so runs beside it in other threads do not count. error is raised when ngspice
    is missing, times out, exits non-zero, or its log holds an error line or a time step too
    small.
    """
    deck = pathlib.Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError as problem:
            raise error("ngspice is not on the path") from problem
        deadline = time.monotonic() + timeout_s
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise error(f"ngspice timed out after {timeout_s} s on {deck}")
            time.sleep(0.2)
    text = log.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*error", text, re.M | re.I) \
            or "Timestep too small" in text:
        raise error(f"ngspice failed on {deck}, see {log}")
    return log, usage.ru_utime + usage.ru_stime
