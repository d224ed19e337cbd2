import json

import pytest

from jamlimit import cli, sets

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
        client = cli.connect(cluster.scheduler_address)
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
