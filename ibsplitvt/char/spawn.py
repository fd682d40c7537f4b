"""Child processes of a characterisation run"""

import contextlib
import os
import signal
import subprocess
import threading

_lock = threading.Lock()
_running = set()
_stopped = threading.Event()
_local = threading.local()


class Stopped(RuntimeError):
    """A run that was stopped, because the whole characterisation was interrupted."""


@contextlib.contextmanager
def accounting(used):
    """Tell used(seconds) the CPU time of each child that this thread runs."""
    _local.used = used
    try:
        yield
    finally:
        _local.used = None


def call(command, cwd, env, log):
    """Run a command with its output in the open file log, and return its exit status."""
    with _lock:
        if _stopped.is_set():
            raise Stopped(f"{command[0]} was not started")
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _running.add(process)

    # Wait without reaping, so that stop() never signals a reaped process, then reap the
    # child here, which gives its CPU time
    os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
    with _lock:
        _running.discard(process)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    used = getattr(_local, "used", None)
    if used:
        used(usage.ru_utime + usage.ru_stime)
    if _stopped.is_set():
        raise Stopped(f"{command[0]} was stopped")
    return process.returncode


def stop():
    """Stop every running child, and refuse new ones until resume()."""
    with _lock:
        _stopped.set()
        running = list(_running)
        for process in running:
            with contextlib.suppress(ProcessLookupError):
                os.kill(process.pid, signal.SIGTERM)


def resume():
    _stopped.clear()
