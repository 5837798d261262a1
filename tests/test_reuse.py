# ----------------------------------------------------------------------------
# test_reuse.py: library points taken from the run's own records
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from twigs import flow

CELL = SimpleNamespace(name="inv_1")
ARC = SimpleNamespace(name="A")


class FakeJob:
    """A job whose sweep returns one record per load and edge and keeps the requests."""

    def __init__(self):
        self.requests, self.stages = [], []
        self.pool = SimpleNamespace(jobs=1, stop=lambda: None)

    def sweep(self, requests, label="arcs", stops=None):
        self.requests += requests
        self.stages.append(label)
        records = []
        for cell, arc, side, transition, loads, _fanouts, _shifts in requests:
            for step, load in enumerate(loads):
                for edge in flow.EDGES:
                    records.append({"cell": cell.name, "arc": arc.name, "side": side,
                                    "input": transition, "step": step, "load": load,
                                    "edge": edge, "delay": 2.0, "deck": "fresh.sp"})
        return records


def known(load, edges=flow.EDGES, transition=0.01, side=0):
    return [{"cell": "inv_1", "arc": "A", "side": side, "input": transition, "step": 3,
             "load": load, "edge": edge, "delay": 1.0, "deck": "sweep.sp"} for edge in edges]


def simulate(job, records, loads, shifts=None, transition=0.01):
    request = (CELL, ARC, 0, transition, loads) + ((shifts,) if shifts else ())
    return flow.simulator(job, "library grid", records)([request])


@pytest.mark.parametrize("offset", [1 - 0.9e-6, 1 + 0.9e-6])
def test_load_just_inside_the_match_is_taken_from_the_run(offset):
    job = FakeJob()
    records = simulate(job, known(10e-15), [10e-15 * offset])
    assert job.requests == []
    assert sorted(record["edge"] for record in records) == sorted(flow.EDGES)
    assert all(record["deck"] == "sweep.sp" and record["delay"] == 1.0 for record in records)
    assert all(record["load"] == 10e-15 * offset for record in records)


@pytest.mark.parametrize("offset", [1 - 1.1e-6, 1 + 1.1e-6])
def test_load_just_past_the_match_is_run(offset):
    job = FakeJob()
    records = simulate(job, known(10e-15), [10e-15 * offset])
    assert [request[4] for request in job.requests] == [[10e-15 * offset]]
    assert all(record["deck"] == "fresh.sp" for record in records)


def test_only_the_missing_loads_are_run_and_keep_their_own_load():
    job = FakeJob()
    records = simulate(job, known(0.0) + known(20e-15), [0.0, 5e-15, 20e-15, 30e-15])
    assert [request[4] for request in job.requests] == [[5e-15, 30e-15]]
    fresh = sorted({record["load"] for record in records if record["deck"] == "fresh.sp"})
    assert fresh == [5e-15, 30e-15]
    assert len(records) == 8


def test_a_record_with_one_edge_is_run_again():
    job = FakeJob()
    simulate(job, known(10e-15, edges=("rise",)), [10e-15])
    assert [request[4] for request in job.requests] == [[10e-15]]


@pytest.mark.parametrize("changes", [{"transition": 0.02}, {"side": 1}])
def test_other_transition_or_side_is_run(changes):
    job = FakeJob()
    simulate(job, known(10e-15, **changes), [10e-15])
    assert len(job.requests) == 1


def test_threshold_reruns_are_never_taken_from_the_run():
    job = FakeJob()
    simulate(job, known(10e-15), [10e-15], shifts={"pfet": 0.06})
    assert job.stages == ["decomposition"]
    assert job.requests[0][6] == {"pfet": 0.06}


def test_without_records_every_load_is_run():
    job = FakeJob()
    simulate(job, None, [0.0, 10e-15])
    assert [request[4] for request in job.requests] == [[0.0, 10e-15]]
