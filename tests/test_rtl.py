import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "run_benches", Path(__file__).resolve().parent / "rtl" / "run_benches.py")
rb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rb)

GOOD = "case a ok\ncase b ok\nfailures = 0\ncases = 2\nPASS\n"


def test_judge_reads_a_passing_bench():
    res = rb.judge(GOOD)
    assert res["passed"] and res["failures"] == 0 and res["cases"] == 2


def test_judge_fails_on_a_fail_line_even_with_pass():
    res = rb.judge("FAIL x: wrong\n" + GOOD)
    assert not res["passed"] and res["fail_lines"] == ["FAIL x: wrong"]


def test_judge_fails_on_failures_or_unknown_outputs():
    assert not rb.judge("failures = 1\ncases = 2\nPASS\n")["passed"]
    res = rb.judge("unknown_outputs = 3\nfailures = 0\ncases = 5\nPASS\n")
    assert res["unknown_outputs"] == 3 and not res["passed"]


def test_judge_refuses_missing_verdict_or_figures():
    with pytest.raises(rb.BenchError):
        rb.judge("failures = 0\ncases = 2\n")           # no PASS line
    with pytest.raises(rb.BenchError):
        rb.judge("cases = 2\nPASS\n")                   # no failures figure
    with pytest.raises(rb.BenchError):
        rb.judge("failures = zero\ncases = 2\nPASS\n")  # garbled figure


def test_bench_failures_count_fail_lines_and_verdict():
    assert rb.bench_failures(rb.judge(GOOD)) == 0
    assert rb.bench_failures(rb.judge("FAIL x: wrong\nFAIL y: wrong\n" + GOOD)) == 2
    assert rb.bench_failures(rb.judge("failures = 3\ncases = 5\nFAIL\n")) == 3
    assert rb.bench_failures(rb.judge("failures = 0\ncases = 5\nFAIL\n")) == 1


@pytest.mark.parametrize("name", list(rb.BENCHES))
def test_bench(name):
    res = rb.run_bench(name)
    assert not res["fail_lines"], "\n".join(res["fail_lines"])
    assert res["passed"], res["log"]
    assert res["cases"] > 0
    if name == "reset":
        assert res["unknown_outputs"] == 0


def test_synthesis_is_small():
    s = rb.synth()
    print(f"cells = {s['cells']}, area_um2 = {s['area_um2']:.0f}")
    assert 0 < s["cells"] < 3000, s


def test_shards_cover_every_case_once():
    firsts = [int(extra["tb_search_stat.FIRST"]) for _, extra in rb.shards("search_stat")]
    counts = {int(extra["tb_search_stat.N_CASES"]) for _, extra in rb.shards("search_stat")}
    assert firsts == list(range(0, rb.TOTAL_CASES, rb.SHARD_CASES)) and counts == {rb.SHARD_CASES}
    assert rb.shards("phase") == [("phase", {})]


def test_merge_adds_shards_and_keeps_a_failing_one():
    good = dict(rb.judge(GOOD), log="a")
    bad = dict(rb.judge("FAIL stat 3: off\nfailures = 1\ncases = 2\nFAIL\n"), log="b")
    for parts in ([good, bad], [bad, good]):
        res = rb.merge(parts)
        assert res["cases"] == 4 and res["failures"] == 1 and not res["passed"]
        assert "FAIL stat 3: off" in res["fail_lines"]
    assert rb.merge([good, good])["passed"]


def test_a_shard_runs_its_own_cases():
    (run, extra), = rb.shards("search_stat")[-1:]
    res = rb.run_bench("search_stat", run, {**extra, "tb_search_stat.N_CASES": "3"})
    assert res["passed"] and res["cases"] == 3
