import fcntl
import multiprocessing
import os
import signal
import socket
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import spice


STOP_POLLS = 50   # of 0.1 s, for stopped workers to end before their groups are killed
HANDSHAKE_GUARD = 60   # seconds for a Dask scheduler to send its handshake, a hang guard only
FORK = multiprocessing.get_context("fork")


# WORKERS

def default_jobs():
    return len(os.sched_getaffinity(0))


def _worker_start(parent):
    # Each worker leads its own process group, which its ngspice sessions join, so that one signal to the
    # group stops both; the parent's handlers are not the worker's
    signal.signal(signal.SIGTERM, signal.SIG_DFL)
    signal.signal(signal.SIGINT, signal.SIG_DFL)
    os.setpgid(0, 0)

    # A parent that dies without stopping its workers (SIGKILL, a crash) takes them and their ngspice along
    spice.end_with_parent(parent)


def _stop(number, frame):
    workers = multiprocessing.active_children()
    for worker in workers:
        try:
            os.killpg(worker.pid, signal.SIGTERM)
        except ProcessLookupError:
            worker.terminate()   # forked but not yet leading its group
    for _ in range(STOP_POLLS):
        if not any(worker.is_alive() for worker in workers):
            break
        time.sleep(0.1)
    for worker in workers:
        try:
            os.killpg(worker.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
    print(f"jamlimit: stopped by {signal.Signals(number).name}; {len(workers)} workers and their ngspice ended",
          file=sys.stderr, flush=True)
    os._exit(128 + number)


@contextmanager
def stopping():
    """SIGTERM and SIGINT end the workers and their ngspice before the run, from before the first worker starts
    until the last has ended."""
    handlers = {number: signal.signal(number, _stop) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        yield
    finally:
        for number, handler in handlers.items():
            signal.signal(number, handler)


def connect(scheduler):
    """A Dask client on a running scheduler; one that cannot be reached stops the run before any job."""
    try:
        from distributed import Client
        from distributed.comm.addressing import parse_address, parse_host_port
    except ImportError as error:
        raise SystemExit(f"jamlimit: --scheduler needs the distributed package ({error})") from None
    try:
        scheme, location = parse_address(scheduler, strict=True)
        host, port = parse_host_port(location)
        if scheme != "tcp":
            raise ValueError(f"{scheme}:// is not tcp://")
        if not host:
            raise ValueError("no host")
    except (ValueError, TypeError) as error:
        raise SystemExit(f"jamlimit: --scheduler {scheduler} is not a scheduler address of the form "
                         f"tcp://host:port ({error}); no job started") from None

    # The kernel bounds the connection by its count of SYN retries, and a closed port refuses at once. A
    # scheduler sends its handshake as soon as it accepts, and Dask waits for it without a limit, so the probe
    # waits for its first byte under a hang guard.
    try:
        with socket.create_connection((host, port)) as probe:
            probe.settimeout(HANDSHAKE_GUARD)
            if not probe.recv(1):
                raise ConnectionError("the connection was closed without a handshake")
    except TimeoutError:
        raise SystemExit(f"jamlimit: the Dask scheduler at {scheduler} accepted the connection but sent no "
                         f"handshake within {HANDSHAKE_GUARD} s; no job started") from None
    except OSError as error:
        raise SystemExit(f"jamlimit: cannot reach the Dask scheduler at {scheduler} ({error}); no job started") \
            from None
    try:
        return Client(scheduler, set_as_default=False)
    except OSError as error:
        raise SystemExit(f"jamlimit: cannot reach the Dask scheduler at {scheduler} ({error}); no job started") \
            from None


@contextmanager
def executor(workers, client=None):
    """The local process pool, or the executor of a Dask client whose workers share the build folder."""
    if client is None:
        with ProcessPoolExecutor(max_workers=workers, mp_context=FORK, initializer=_worker_start,
                                 initargs=(os.getpid(),)) as pool:
            yield pool
    else:
        with client.get_executor() as pool:
            yield pool


# LOCK

def _alive(pid):
    try:
        with open(f"/proc/{pid}/stat") as stat:
            return stat.read().rpartition(")")[2].split()[0] != "Z"
    except (OSError, IndexError):
        return False


def _holders(path):
    """Processes of this user with a handle on path."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit() or int(entry.name) == os.getpid():
            continue
        try:
            if any(os.readlink(handle) == str(path) for handle in (entry / "fd").iterdir()):
                found.append(int(entry.name))
        except OSError:
            continue
    return sorted(found)


@contextmanager
def lock(build):
    """Held while a run writes build/<set>, and by its workers, which inherit it, so a second run of the set
    stops at once. The file names the run's process while it holds the lock, and a run that ends normally
    empties it, so a name in a free lock is a run that was stopped or killed."""
    build.mkdir(parents=True, exist_ok=True)
    path = build / "run.lock"
    with open(path, "a+") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "unknown"
            if holder.isdigit() and not _alive(int(holder)):
                others = ", ".join(map(str, _holders(path))) or "that this user cannot see"
                raise SystemExit(f"jamlimit: process {holder}, which took {path}, is gone, but processes {others} "
                                 "still hold the lock; stop them") from None
            raise SystemExit(f"jamlimit: another jamlimit run of this set holds {path} (process {holder}); "
                             "wait for it to end or stop it") from None

        handle.seek(0)
        earlier = handle.read().strip()
        if earlier:
            print(f"jamlimit: took over {path} from process {earlier}, which ended without releasing it",
                  file=sys.stderr, flush=True)
        handle.truncate(0)
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        try:
            yield
        finally:
            handle.truncate(0)
