# ------------------------------------------------------------------
# workers.py  one budget of simulator runs for the whole machine
# ------------------------------------------------------------------
"""Slots that every simulator run of the project takes before it starts.

The slots are lock files in one folder, shared by every bench, every configuration
and every planted-fault copy, so that no more runs go at once than there are
slots. make sets the count from the machine's cores.
"""
import contextlib
import fcntl
import os
import pathlib
import re
import time

COUNT_VARIABLE  = "ASABAUDLINK_WORKERS"
FOLDER_VARIABLE = "ASABAUDLINK_SLOTS"
URGENT_VARIABLE = "ASABAUDLINK_URGENT"    # "1": every run of this process is urgent
DEFAULT_FOLDER  = "/tmp/asabaudlink-slots"
POLL_S          = 0.1


class WorkerError(RuntimeError):
    pass


def count():
    """Slots of the budget: the variable make sets, else the cores this process may use."""
    text = os.environ.get(COUNT_VARIABLE, "").strip()
    if not text:
        return len(os.sched_getaffinity(0))
    try:
        value = int(text)
    except ValueError:
        raise WorkerError(f"{COUNT_VARIABLE}={text!r} is not a whole number") from None
    if value < 1:
        raise WorkerError(f"{COUNT_VARIABLE}={value} leaves no slot")
    return value


def folder():
    path = pathlib.Path(os.environ.get(FOLDER_VARIABLE) or DEFAULT_FOLDER)
    path.mkdir(parents=True, exist_ok=True)
    return path


def _try_lock(path, mode):
    handle = open(path, "a+")
    try:
        fcntl.flock(handle, mode | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


@contextlib.contextmanager
def slot(urgent=False):
    """Hold one slot of the budget for the body of the with block.

    An urgent run (the lane bench's, which sets the length of CI) is served before any
    other that is waiting: while it waits it holds a shared lock on the file `urgent`,
    and ordinary runs take no free slot while that lock is held.
    """
    urgent = urgent or os.environ.get(URGENT_VARIABLE) == "1"
    where, total = folder(), count()
    waiting = None
    if urgent:
        waiting = open(where / "urgent", "a+")
        fcntl.flock(waiting, fcntl.LOCK_SH)
    held = None
    try:
        while held is None:
            if not urgent:
                gate = _try_lock(where / "urgent", fcntl.LOCK_EX)
                if gate is None:
                    time.sleep(POLL_S)
                    continue
                gate.close()
            for index in range(total):
                held = _try_lock(where / f"slot.{index}", fcntl.LOCK_EX)
                if held is not None:
                    break
            else:
                time.sleep(POLL_S)
    finally:
        if waiting is not None:
            waiting.close()
    try:
        yield
    finally:
        held.close()


def worker_count(wanted):
    """Threads for a bench's own pool: never more than the budget, at least one."""
    return max(1, min(int(wanted), count()))


# ------------------------------------------------------------------
# watch
# ------------------------------------------------------------------

def parent(pid, proc="/proc"):
    """Parent of a process from its stat line, or None once it has ended."""
    try:
        text = (pathlib.Path(proc) / str(pid) / "stat").read_text()
    except OSError:
        return None
    return int(text[text.rindex(")") + 2:].split()[1])


def descends(pid, root, proc="/proc"):
    while pid not in (None, 0, 1):
        if pid == root:
            return True
        pid = parent(pid, proc)
    return pid == root


def running(name, proc="/proc", root=None):
    """Processes whose command name is name, read from proc; with root, only those below that process."""
    found = 0
    for entry in pathlib.Path(proc).iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() != name:
                continue
        except OSError:
            continue
        if root is None or descends(int(entry.name), root, proc):
            found += 1
    return found


def watch(path, name="ngspice", interval_s=0.25, samples=None, root=None):
    """Write the most processes named name seen at once to path, each time it rises.

    Samples /proc every interval_s until stopped (or samples times), so a run shorter than
    the interval can be missed. The file holds `most COUNT samples N`, renewed each second.
    """
    path = pathlib.Path(path)
    most, taken, written = 0, 0, 0.0
    path.write_text(f"most {most} samples {taken}\n")
    while samples is None or taken < samples:
        count = running(name, root=root)
        taken += 1
        if count > most or time.time() - written > 1.0:
            most = max(most, count)
            path.write_text(f"most {most} samples {taken}\n")
            written = time.time()
        time.sleep(interval_s)
    path.write_text(f"most {most} samples {taken}\n")
    return most


def read_watch(path):
    """(most, samples) from a watch file; raises on a missing or garbled file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WorkerError(f"no watch record at {path}")
    words = path.read_text().split()
    if len(words) != 4 or words[0] != "most" or words[2] != "samples" or not all(w.isdigit() for w in words[1::2]):
        raise WorkerError(f"garbled watch record at {path}: {' '.join(words)!r}")
    most, taken = int(words[1]), int(words[3])
    if taken < 1:
        raise WorkerError(f"the watch at {path} took no sample")
    return most, taken


# ------------------------------------------------------------------
# CPU of each bench
# ------------------------------------------------------------------
CPU_LINE = re.compile(r"^bench_cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def bench_cpu(folders):
    """{(configuration, part, bench): (runs, CPU-s)} from the command logs of signoff's out folders.

    Each folder is one configuration's out folder (build/signoff/NAME). part is "spec", or
    "fault NAME" for the runs of a planted copy. Every command log must hold one
    bench_cpu_s line, so a bench that printed none raises.
    """
    table = {}
    for folder in map(pathlib.Path, folders):
        logs = sorted(folder.glob("**/spec/*/*/command.log"))
        if not logs:
            raise WorkerError(f"no bench command log under {folder}")
        for log in logs:
            parts = log.relative_to(folder).parts
            bench = parts[-3]
            part = f"fault {parts[1]}" if parts[0] == "faults" else "spec"
            found = CPU_LINE.findall(log.read_text(errors="replace"))
            if len(found) != 1:
                raise WorkerError(f"{log} holds {len(found)} bench_cpu_s lines, one expected")
            try:
                seconds = float(found[0])
            except ValueError:
                raise WorkerError(f"{log}: bench_cpu_s is not a number") from None
            runs, total = table.get((folder.name, part, bench), (0, 0.0))
            table[(folder.name, part, bench)] = (runs + 1, total + seconds)
    return table


def cpu_table(folders):
    """Text table of bench_cpu, largest first, with its total."""
    table = bench_cpu(folders)
    rows = sorted(table.items(), key=lambda item: -item[1][1])
    lines = [f"{'configuration':<20} {'part':<34} {'bench':<10} {'runs':>5} {'CPU-s':>8}"]
    lines += [f"{config:<20} {part:<34} {bench:<10} {runs:>5} {seconds:>8.0f}"
              for (config, part, bench), (runs, seconds) in rows]
    lines.append(f"{'all benches':<20} {'':<34} {'':<10} {sum(r for r, _ in table.values()):>5} "
                 f"{sum(s for _, s in table.values()):>8.0f}")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import signal
    import sys

    parser = argparse.ArgumentParser(description="Worker budget: watch simulator runs, check a watch record, "
                                                 "or list each bench's CPU seconds under signoff's out folder.")
    parser.add_argument("action", choices=("watch", "check", "cpu"))
    parser.add_argument("record", nargs="+", help="the watch record, or for cpu signoff's out folders")
    parser.add_argument("--name", default="ngspice")
    parser.add_argument("--root", type=int, default=None, help="watch: count only processes below this one")
    parser.add_argument("--cores", type=int, default=None, help="check: the most allowed at once")
    args = parser.parse_args(argv)
    if args.action == "cpu":
        print(cpu_table(args.record))
        return 0
    if args.action == "watch":
        signal.signal(signal.SIGTERM, lambda *_: sys.exit(0))
        watch(args.record[0], args.name, root=args.root)
        return 0
    most, taken = read_watch(args.record[0])
    cores = args.cores or count()
    print(f"most {args.name} runs at once: {most} on {cores} cores, {taken} samples of /proc")
    return 0 if most <= cores else 1


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except WorkerError as error:
        print(f"workers: {error}", file=sys.stderr)
        sys.exit(1)
