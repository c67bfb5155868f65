# ------------------------------------------------------------------
# test_workers.py  worker budget slots and the process watch
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import threading
import time

import pytest

from benches import workers


@pytest.fixture
def budget(tmp_path, monkeypatch):
    monkeypatch.setenv(workers.FOLDER_VARIABLE, str(tmp_path / "slots"))
    monkeypatch.setenv(workers.COUNT_VARIABLE, "2")
    return tmp_path / "slots"


def test_no_more_runs_than_slots_at_once(budget):
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def run():
        with workers.slot():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.3)
            with lock:
                state["now"] -= 1

    threads = [threading.Thread(target=run) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert state["most"] == 2


def test_an_urgent_run_takes_the_next_free_slot(budget):
    order, release = [], threading.Event()

    def holder():
        with workers.slot():
            release.wait()

    def waiter(name, urgent):
        with workers.slot(urgent):
            order.append(name)

    holders = [threading.Thread(target=holder) for _ in range(2)]
    for thread in holders:
        thread.start()
    time.sleep(0.3)
    ordinary = threading.Thread(target=waiter, args=("ordinary", False))
    ordinary.start()
    time.sleep(0.3)
    urgent = threading.Thread(target=waiter, args=("urgent", True))
    urgent.start()
    time.sleep(0.3)
    release.set()
    for thread in holders + [ordinary, urgent]:
        thread.join()
    assert order[0] == "urgent"


@pytest.mark.parametrize("text", ["two", "0", "-3"])
def test_a_garbled_count_fails(budget, monkeypatch, text):
    monkeypatch.setenv(workers.COUNT_VARIABLE, text)
    with pytest.raises(workers.WorkerError):
        workers.count()


def test_pools_never_exceed_the_budget(budget):
    assert workers.worker_count(5) == 2
    assert workers.worker_count(1) == 1


# ------------------------------------------------------------------ watch

def fake_proc(folder, names, parents=None):
    for number, name in enumerate(names, start=100):
        (folder / str(number)).mkdir(parents=True)
        (folder / str(number) / "comm").write_text(name + "\n")
        ppid = (parents or {}).get(number, 1)
        (folder / str(number) / "stat").write_text(f"{number} ({name}) S {ppid} {number} {number} 0\n")
    (folder / "self").mkdir()
    (folder / "999").mkdir()        # a process that ended while it was read


def test_running_counts_only_that_name(tmp_path):
    fake_proc(tmp_path, ["ngspice", "python3", "ngspice", "ngspice-x", "ngspice"])
    assert workers.running("ngspice", tmp_path) == 3
    assert workers.running("python3", tmp_path) == 1


def test_running_below_a_root_leaves_out_other_trees(tmp_path):
    # 100 make, 101 ngspice below it, 102 python below make, 103 ngspice below 102, 104 ngspice elsewhere
    fake_proc(tmp_path, ["make", "ngspice", "python3", "ngspice", "ngspice"],
              parents={101: 100, 102: 100, 103: 102, 104: 1})
    assert workers.running("ngspice", tmp_path, root=100) == 2
    assert workers.running("ngspice", tmp_path, root=102) == 1
    assert workers.running("ngspice", tmp_path) == 3


def test_watch_sees_the_most_at_once(tmp_path):
    program = tmp_path / "fakespice"
    shutil.copy("/bin/sleep", program)
    children = [subprocess.Popen([str(program), "2"]) for _ in range(3)]
    record = tmp_path / "watch.txt"
    try:
        most = workers.watch(record, "fakespice", interval_s=0.02, samples=20, root=os.getpid())
    finally:
        for child in children:
            child.wait()
    assert most == 3
    assert workers.read_watch(record) == (3, 20)


def test_check_fails_above_the_cores(tmp_path, capsys):
    record = tmp_path / "watch.txt"
    record.write_text("most 3 samples 50\n")
    assert workers.main(["check", str(record), "--cores", "3"]) == 0
    assert workers.main(["check", str(record), "--cores", "2"]) == 1
    assert "3 on 2 cores" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "", "most three samples 4\n", "most 2 samples 0\n", "peak 2 samples 9\n"])
def test_a_missing_or_garbled_record_fails(tmp_path, text):
    record = tmp_path / "watch.txt"
    if text is not None:
        record.write_text(text)
    with pytest.raises(workers.WorkerError):
        workers.read_watch(record)


# ------------------------------------------------------------------ CPU of each bench

def command_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_bench_cpu_adds_each_bench_over_corners_and_keeps_faults_apart(tmp_path):
    out = tmp_path / "asabaudlink"
    command_log(out / "spec/lane/tt", "bits = 360\nbench_cpu_s = 1000.5\n")
    command_log(out / "spec/lane/slow", "bench_cpu_s = 900\n")
    command_log(out / "spec/clock/tt_sample_1", "bench_cpu_s = 17\n")
    command_log(out / "faults/odd_clock/run/spec/restart/tt", "bench_cpu_s = 75\n")
    table = workers.bench_cpu([out])
    assert table[("asabaudlink", "spec", "lane")] == (2, 1900.5)
    assert table[("asabaudlink", "spec", "clock")] == (1, 17.0)
    assert table[("asabaudlink", "fault odd_clock", "restart")] == (1, 75.0)
    text = workers.cpu_table([out])
    assert text.splitlines()[1].split()[-1] == "1900"          # largest first
    assert text.splitlines()[-1].split()[-1] == "1992"


@pytest.mark.parametrize("text", ["bits = 360\n", "bench_cpu_s = many\n", "bench_cpu_s = 1\nbench_cpu_s = 2\n"])
def test_bench_cpu_of_a_log_without_one_figure_fails(tmp_path, text):
    out = tmp_path / "asabaudlink"
    command_log(out / "spec/lane/tt", text)
    with pytest.raises(workers.WorkerError):
        workers.bench_cpu([out])


def test_bench_cpu_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(workers.WorkerError):
        workers.bench_cpu([tmp_path])
