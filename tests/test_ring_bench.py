from benches import ring


def test_sweep_runs_the_middle_only_where_it_is_read():
    jobs = {band: (vctrls, trace) for band, vctrls, trace in ring.sweep_jobs(1.2, "sweep")}
    assert sorted(jobs) == list(range(32))
    for band in ring.FULL_BANDS:
        assert len(jobs[band][0]) == 5
    assert len(jobs[ring.TRACE_BAND][0]) == 3 and jobs[ring.TRACE_BAND][1]
    assert [band for band, (_, trace) in jobs.items() if trace] == [ring.TRACE_BAND]
    others = set(range(32)) - set(ring.FULL_BANDS) - {ring.TRACE_BAND}
    assert all(jobs[band][0] == [0.35, 0.85] for band in others)


def test_edges_and_start_run_the_window_ends():
    edges = ring.sweep_jobs(1.2, "edges")
    assert len(edges) == 32 and all(len(vctrls) == 2 for _, vctrls, _ in edges)
    start = ring.sweep_jobs(1.14, "start")
    assert [band for band, _, _ in start] == [0, 31]
    assert all(abs(vctrls[0] - 0.35) < 1e-9 and abs(vctrls[1] - 0.79) < 1e-9 for _, vctrls, _ in start)
