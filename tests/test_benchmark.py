import pytest

from binsize import benchmark, ngspice, size, verify

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_low", "ss_hot_rc_low", "ff_cold_rc_high")


def stand_in(grid=(0.05, 0.06, 0.07), accurate=(0.4, 0.5, 0.9), spice=1.0):
    return {"grid": list(grid), "accurate": list(accurate), "ngspice": {corner: spice for corner in CORNERS}}


# medians of 0.06 s and 0.5 s against six runs of 1 s
def test_report_of_stand_in_timings():
    text = benchmark.report(stand_in(), "binsize benchmark alpf", "abc1234", "blocks/alpf/sizing.toml", 0, 3)
    assert "| model, sampled grid (`fast=True`) | 0.0600 | 100 times faster |" in text
    assert "| model, accurate lookup | 0.5000 | 12.0 times faster |" in text
    assert "| ngspice, op, ac and noise benches | 6.00 | 1 |" in text
    assert "at commit abc1234" in text and "`binsize benchmark alpf`" in text
    assert "8.3 times slower" in text


@pytest.mark.parametrize("missing", ["grid", "accurate", "ngspice"])
def test_report_without_a_timing_fails(missing):
    times = stand_in()
    times[missing] = {} if missing == "ngspice" else []
    with pytest.raises(benchmark.BenchmarkError, match=f"no {missing} timing"):
        benchmark.report(times, "c", "abc", "s", 0, 3)


def test_zero_time_fails():
    with pytest.raises(benchmark.BenchmarkError, match="not above zero"):
        benchmark.report(stand_in(spice=0.0), "c", "abc", "s", 0, 3)


def test_failed_ngspice_run_writes_no_report(tmp_path, monkeypatch):
    def broken(folder, bench, netlist, include, corner, figures):
        raise ngspice.SimulationError(f"{bench}.sp: stubbed failure")

    monkeypatch.setattr(verify, "run_bench", broken)
    monkeypatch.setattr(size, "figures_of", lambda *arguments, **options: None)
    monkeypatch.setattr(benchmark, "one_core", lambda: 0)
    report = tmp_path / "performance.md"
    with pytest.raises(SystemExit, match=r"binsize benchmark: op bench at tt: op.sp: stubbed failure"):
        benchmark.main(["alpf", "--runs", str(tmp_path / "runs"), "--report", str(report), "--repeats", "1"])
    assert not report.exists()
