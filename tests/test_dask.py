import json
import re
import socket
import subprocess
import sys
import threading

import pytest

from jamlimit import cli, sets, workers

INVERTER = sets.full_name("INVx8", "R")


def _comparable(results):
    """Results as text, less the run's cost and label, which differ between any two runs."""
    return [json.dumps({key: value for key, value in result.items() if key not in ("cost", "run")}, sort_keys=True)
            for result in results]


# One whole INVx8_R job, simulated afresh in each executor with its own empty cache
@pytest.mark.spice
def test_dask_cluster_gives_the_local_result(tmp_path):
    import distributed
    build = tmp_path / "build" / "sample"
    local = cli.characterise("sample", build, tmp_path / "local_cache", 1, {INVERTER})
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None,
                                  scheduler_port=0) as cluster:
        client = workers.connect(cluster.scheduler_address)
        try:
            remote = cli.characterise("sample", build, tmp_path / "dask_cache", 1, {INVERTER}, client=client)
        finally:
            client.close()
    assert local[0]["cost"]["points"] > 0 and remote[0]["cost"]["points"] == local[0]["cost"]["points"]
    assert remote[0]["cost"]["cached"] == 0
    assert _comparable(remote) == _comparable(local)


def test_unreachable_scheduler_stops_before_any_job(tmp_path, monkeypatch):
    started = []
    monkeypatch.setattr(cli, "characterise", lambda *args, **kwargs: started.append(args))
    with pytest.raises(SystemExit, match="cannot reach the Dask scheduler"):
        cli.main(["run", "--set", "sample", "--only", INVERTER, "--build", str(tmp_path / "build"),
                  "--scheduler", "tcp://127.0.0.1:9"])
    assert started == []


def test_address_that_is_no_address_gives_its_error_alone(tmp_path):
    run = subprocess.run([sys.executable, "-m", "jamlimit.cli", "run", "--set", "sample", "--only", INVERTER,
                          "--jobs", "1", "--build", str(tmp_path / "build"), "--scheduler", "nonsense"],
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("jamlimit: --scheduler nonsense is not a scheduler address") and \
        lines[0].endswith("no job started")


@pytest.mark.parametrize("address, reason", [("tcp://host", "missing port"), ("127.0.0.1:8786", "scheme"),
                                             ("ucx://host:8786", "ucx:// is not tcp://"),
                                             ("tcp://:8786", "no host")])
def test_address_that_is_no_address_stops_at_once(address, reason):
    with pytest.raises(SystemExit, match=rf"--scheduler {re.escape(address)} is not a scheduler address .*{reason}"):
        workers.connect(address)


def test_scheduler_that_sends_no_handshake_fails_on_the_guard(monkeypatch):
    monkeypatch.setattr(workers, "HANDSHAKE_GUARD", 1)
    with socket.socket() as listener:
        listener.bind(("127.0.0.1", 0))
        listener.listen()
        address = f"tcp://127.0.0.1:{listener.getsockname()[1]}"
        with pytest.raises(SystemExit, match=rf"the Dask scheduler at {address} accepted the connection but sent "
                                             r"no handshake within 1 s"):
            workers.connect(address)


def test_scheduler_that_closes_at_once_cannot_be_reached():
    with socket.socket() as listener:
        listener.bind(("127.0.0.1", 0))
        listener.listen()
        address = f"tcp://127.0.0.1:{listener.getsockname()[1]}"
        closer = threading.Thread(target=lambda: listener.accept()[0].close())
        closer.start()
        with pytest.raises(SystemExit, match=rf"cannot reach the Dask scheduler at {address} \(the connection "
                                             r"was closed without a handshake\)"):
            workers.connect(address)
        closer.join()
