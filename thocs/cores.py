"""Core tokens shared by every bench on the machine.

A process simulates only while it holds a token, so that the benches of a check, however many signoff starts at
once, never run more simulators than the machine has cores. Tokens are flock locks on files in one folder, freed
by the kernel when their holder exits. Waiters queue by priority (0 first), then by arrival.
"""
import argparse
import contextlib
import fcntl
import os
import sys
import threading
import time
from pathlib import Path

FOLDER = Path(os.environ.get("THOCS_CORES_DIR", "/tmp/thocs-cores"))
COUNT = int(os.environ.get("THOCS_CORES", "0")) or os.cpu_count() or 1
PRIORITY = int(os.environ.get("THOCS_PRIORITY", "5"))
# every waiter polls the queue, and the 40 or more of a check polled a third of a core at 0.25 s
POLL = 2.0
LOAD_SAMPLE = 10.0

_state = threading.local()
_every_handle = set()


def _forget_in_child():
    # a forked child shares its parent's lock descriptions, so keeping them open would hold the parent's tokens
    for handle in list(_every_handle):
        with contextlib.suppress(OSError):
            os.close(handle)
    _every_handle.clear()
    _state.__dict__.clear()


os.register_at_fork(after_in_child=_forget_in_child)


def _held():
    if getattr(_state, "pid", None) != os.getpid():
        _state.pid, _state.depth, _state.handles = os.getpid(), 0, []
    return _state


def _adopt():
    """Takes over the tokens that the command line held for this process before it became the command."""
    if os.environ.get("THOCS_CORES_PID") != str(os.getpid()):
        return
    handles = [int(word) for word in os.environ.get("THOCS_CORES_FDS", "").split(",") if word]
    _every_handle.update(handles)
    state = _held()
    state.depth, state.handles = 1, handles
    for name in ("THOCS_CORES_PID", "THOCS_CORES_FDS"):
        os.environ.pop(name, None)


_adopt()


def _lock(path):
    handle = os.open(path, os.O_RDWR | os.O_CREAT | os.O_CLOEXEC, 0o666)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(handle)
        return None
    _every_handle.add(handle)
    return handle


def _unlock(handle):
    _every_handle.discard(handle)
    os.close(handle)


def free(folder=None, count=None):
    """Tokens that no process holds."""
    folder, count = Path(folder or FOLDER), count or COUNT
    folder.mkdir(parents=True, exist_ok=True)
    free = 0
    for index in range(count):
        handle = _lock(folder / f"core{index}")
        if handle is not None:
            free += 1
            _unlock(handle)
    return free


def _grab(folder, count):
    for index in range(count):
        handle = _lock(folder / f"core{index}")
        if handle is not None:
            return handle
    return None


def _queue_ahead(queue, mine):
    """Live tickets ahead of this one; a ticket whose holder has exited is removed."""
    ahead = []
    for path in sorted(queue.iterdir()):
        if path.name.startswith(".") or path.name >= mine.name:
            continue
        handle = _lock(path)
        if handle is None:
            ahead.append(path)
            continue
        with contextlib.suppress(FileNotFoundError):
            path.unlink()
        _unlock(handle)
    return ahead


def acquire(count=1, priority=None, folder=None, total=None):
    """Waits for count tokens, after every waiter of a lower priority number and every earlier one of the same.

    Returns the lock handles, which release() frees.
    """
    folder = Path(folder or FOLDER)
    total = total or COUNT
    count = max(1, min(count, total))
    priority = PRIORITY if priority is None else priority
    if not 0 <= priority <= 99:
        raise ValueError(f"priority {priority} is outside 0 to 99")
    queue = folder / "queue"
    queue.mkdir(parents=True, exist_ok=True)

    # a ticket is locked before it is given its name, so that no waiter takes it for a dead one
    name = f"{priority:02d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    draft = queue / f".{name}"
    ticket = _lock(draft)
    if ticket is None:
        raise RuntimeError(f"{draft} is locked by another process")
    mine = queue / name
    os.rename(draft, mine)

    taken = []
    try:
        while len(taken) < count:
            ahead = _queue_ahead(queue, mine)
            if len(ahead) < free(folder, total):
                handle = _grab(folder, total)
                if handle is not None:
                    taken.append(handle)
                    continue
            time.sleep(POLL)
    except BaseException:
        for handle in taken:
            _unlock(handle)
        raise
    finally:
        with contextlib.suppress(FileNotFoundError):
            mine.unlink()
        _unlock(ticket)
    return taken


def release(handles):
    for handle in handles:
        _unlock(handle)


@contextlib.contextmanager
def hold(count=1, priority=None):
    """Holds count tokens in this thread; inside a hold of the same thread it takes no more."""
    state = _held()
    if state.depth:
        state.depth += 1
        try:
            yield
        finally:
            state.depth -= 1
        return
    state.handles = acquire(count, priority)
    state.depth = 1
    try:
        yield
    finally:
        state.depth = 0
        release(state.handles)
        state.handles = []


def held(function, *args, **kwargs):
    """function(*args, **kwargs) under a token of this thread, for a worker pool."""
    with hold():
        return function(*args, **kwargs)


@contextlib.contextmanager
def lent():
    """Frees this thread's tokens while it only waits for its workers, and queues for them again after."""
    state = _held()
    if not state.depth:
        yield
        return
    count = len(state.handles)
    release(state.handles)
    state.handles = []
    try:
        yield
    finally:
        state.handles = acquire(count)


class Load:
    """The one-minute load average, sampled while a bench runs."""

    def __init__(self, period=LOAD_SAMPLE):
        self.samples = [os.getloadavg()[0]]
        self._stop = threading.Event()
        self._thread = threading.Thread(target=self._sample, args=(period,), daemon=True)
        self._thread.start()

    def _sample(self, period):
        while not self._stop.wait(period):
            self.samples.append(os.getloadavg()[0])

    def figures(self):
        """load_average and load_peak over the samples so far, the present load included."""
        samples = self.samples + [os.getloadavg()[0]]
        return {"load_average": sum(samples) / len(samples), "load_peak": max(samples)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thocs.cores",
                                     description="run a command once it holds its core tokens")
    parser.add_argument("--count", type=int, default=1)
    parser.add_argument("--priority", type=int, default=None)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command given")
    handles = acquire(arguments.count, arguments.priority)
    if arguments.priority is not None:
        os.environ["THOCS_PRIORITY"] = str(arguments.priority)
    # the locks pass to the command, which holds them until it and every child that it starts have exited; a
    # Python command that imports this module takes them over as its own
    for handle in handles:
        os.set_inheritable(handle, True)
    os.environ["THOCS_CORES_PID"] = str(os.getpid())
    os.environ["THOCS_CORES_FDS"] = ",".join(map(str, handles))
    try:
        os.execvp(command[0], command)
    except OSError as error:
        raise SystemExit(f"{command[0]}: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
