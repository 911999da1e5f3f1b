import multiprocessing
import os
import subprocess
import sys
import threading
import time

import pytest

from thocs import cores

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GUARD = 20.0


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "FOLDER", tmp_path)
    monkeypatch.setattr(cores, "COUNT", 2)
    monkeypatch.setattr(cores, "POLL", 0.01)
    # under make test, pytest itself holds a token that it took over from the command line
    monkeypatch.setattr(cores, "_state", threading.local())
    return tmp_path


def waiter(order, name, priority, ready):
    def run():
        handles = cores.acquire(1, priority)
        order.append(name)
        ready.set()
        cores.release(handles)
    thread = threading.Thread(target=run)
    thread.start()
    return thread


def queued(pool, count):
    for _ in range(2000):
        if len([path for path in (pool / "queue").iterdir() if not path.name.startswith(".")]) >= count:
            return
        time.sleep(0.01)
    raise AssertionError(f"{count} waiters never queued")


def test_tokens_bound_the_holders(pool):
    first = cores.acquire(2)
    assert cores.free(pool, 2) == 0
    order, ready = [], threading.Event()
    thread = waiter(order, "third", 5, ready)
    queued(pool, 1)
    assert not ready.wait(0.2) and order == []
    cores.release(first[:1])
    assert ready.wait(GUARD) and order == ["third"]
    thread.join(GUARD)
    cores.release(first[1:])
    assert cores.free(pool, 2) == 2


@pytest.mark.parametrize("priorities", [(5, 1), (1, 5)])
def test_lower_priority_number_goes_first_whatever_the_arrival(pool, monkeypatch, priorities):
    monkeypatch.setattr(cores, "COUNT", 1)
    held = cores.acquire(1)
    order, ready = [], [threading.Event(), threading.Event()]
    threads = []
    for index, priority in enumerate(priorities):
        threads.append(waiter(order, priority, priority, ready[index]))
        queued(pool, index + 1)
    cores.release(held)
    for thread in threads:
        thread.join(GUARD)
    assert order == [1, 5]


def test_same_priority_in_arrival_order(pool, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    held = cores.acquire(1)
    order, threads = [], []
    for index, name in enumerate(["early", "late"]):
        threads.append(waiter(order, name, 3, threading.Event()))
        queued(pool, index + 1)
    cores.release(held)
    for thread in threads:
        thread.join(GUARD)
    assert order == ["early", "late"]


def test_a_dead_waiter_is_passed_over(pool, monkeypatch):
    monkeypatch.setattr(cores, "COUNT", 1)
    queue = pool / "queue"
    queue.mkdir()
    (queue / "00-00000000000000000001-1-1").write_text("")
    handles = cores.acquire(1, 9)
    assert len(handles) == 1
    assert not any(queue.iterdir())
    cores.release(handles)


def test_hold_is_taken_once_a_thread_and_apart_in_others(pool):
    with cores.hold():
        with cores.hold():
            assert cores.free(pool, 2) == 1
        other = threading.Thread(target=lambda: cores.held(lambda: seen.append(cores.free(pool, 2))))
        seen = []
        other.start()
        other.join(GUARD)
        assert seen == [0]
        assert cores.free(pool, 2) == 1
    assert cores.free(pool, 2) == 2


def test_lent_frees_and_takes_back(pool):
    with cores.hold(2):
        assert cores.free(pool, 2) == 0
        with cores.lent():
            assert cores.free(pool, 2) == 2
        assert cores.free(pool, 2) == 0
    assert cores.free(pool, 2) == 2


def _child_waits(started, event):
    started.set()
    event.wait(GUARD)


def test_a_forked_child_keeps_none_of_its_parents_tokens(pool):
    context = multiprocessing.get_context("fork")
    started, event = context.Event(), context.Event()
    with cores.hold(2):
        child = context.Process(target=_child_waits, args=(started, event))
        child.start()
    try:
        assert started.wait(GUARD)
        assert cores.free(pool, 2) == 2
    finally:
        event.set()
        child.join(GUARD)


def test_priority_out_of_range_fails(pool):
    with pytest.raises(ValueError):
        cores.acquire(1, 100)
    with pytest.raises(ValueError):
        cores.acquire(1, -1)


def test_command_line_holds_its_tokens_for_the_command(pool):
    started = pool / "started"
    stop = pool / "stop"
    environment = dict(os.environ, THOCS_CORES_DIR=str(pool), THOCS_CORES="2", PYTHONPATH=ROOT)
    script = f"touch {started}; while [ ! -e {stop} ]; do sleep 0.02; done"
    process = subprocess.Popen([sys.executable, "-m", "thocs.cores", "--count", "2", "--", "sh", "-c", script],
                               env=environment)
    try:
        for _ in range(2000):
            if started.exists():
                break
            time.sleep(0.01)
        assert started.exists()
        assert cores.free(pool, 2) == 0
    finally:
        stop.write_text("")
        assert process.wait(GUARD) == 0
    assert cores.free(pool, 2) == 2


def test_command_line_without_a_command_or_with_a_missing_one_fails(pool):
    environment = dict(os.environ, THOCS_CORES_DIR=str(pool), PYTHONPATH=ROOT)
    assert subprocess.run([sys.executable, "-m", "thocs.cores"], env=environment,
                          capture_output=True).returncode != 0
    missing = subprocess.run([sys.executable, "-m", "thocs.cores", "--", "no-such-command-here"], env=environment,
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "no-such-command-here" in missing.stderr


def test_load_average_and_peak(monkeypatch):
    readings = iter([2.0, 9.0])
    monkeypatch.setattr(cores.os, "getloadavg", lambda: (next(readings), 0.0, 0.0))
    load = cores.Load(period=3600)
    load.samples.append(4.0)
    assert load.figures() == {"load_average": 5.0, "load_peak": 9.0}
    readings = iter([9.0, 2.0])
    load = cores.Load(period=3600)
    load.samples.append(1.0)
    assert load.figures() == {"load_average": 4.0, "load_peak": 9.0}


def test_a_python_command_takes_over_the_tokens_of_the_command_line(pool):
    environment = dict(os.environ, THOCS_CORES_DIR=str(pool), THOCS_CORES="2", PYTHONPATH=ROOT)
    script = ("from thocs import cores\n"
              "with cores.hold():\n"
              "    print(cores.free())\n"
              "with cores.lent():\n"
              "    print(cores.free())\n"
              "print(cores.free())\n")
    result = subprocess.run([sys.executable, "-m", "thocs.cores", "--", sys.executable, "-c", script],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "2", "1"]
