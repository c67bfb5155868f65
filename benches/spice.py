# ------------------------------------------------------------------
# spice.py  one ngspice batch run of a deck written from text
# ------------------------------------------------------------------
import pathlib
import subprocess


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
