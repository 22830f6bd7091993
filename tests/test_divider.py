import numpy as np
import pytest

from benches.divider import (case_errors, division_counts, earliest_pass, latest_pass,
                             restart_latency, spread)
from benches.measure import MeasureError

T = 1 / 4.5e9


def trains(moduli, latency=0.3e-9, t0=2e-9, jitter=0.0, seed=1):
    """Input edges every T; one output edge at the end of each count, `latency` after its edge."""
    rng = np.random.default_rng(seed)
    total = sum(moduli) + 40
    tin = t0 + T * np.arange(total) + jitter * rng.standard_normal(total)
    ends = np.cumsum([10] + list(moduli))            # index of the input edge that ends each count
    tout = tin[ends] + latency
    return tin, tout


def test_counts_of_a_known_sequence():
    moduli = [16, 17, 30, 31, 24]
    tin, tout = trains(moduli)
    assert list(division_counts(tin, tout)) == moduli


def test_a_wrong_count_is_caught_and_off_by_one_is_seen():
    tin, tout = trains([30, 30, 30])
    tout[2] += T                                    # the second count one period long, the third short
    counts = list(division_counts(tin, tout))
    assert counts == [30, 31, 29]
    assert case_errors([30, 30, 30], counts) == {30: True}


def test_latency_on_an_input_edge_and_jitter_do_not_move_a_count():
    for latency in (0.0, T, 2.5 * T, 0.999 * T):
        tin, tout = trains([28, 29, 31], latency=latency, jitter=2e-12)
        assert list(division_counts(tin, tout)) == [28, 29, 31]


def test_counts_refuse_garbled_or_short_input():
    tin, tout = trains([30, 30])
    with pytest.raises(MeasureError):
        division_counts(tin, tout[:1])                  # one output edge: no period
    with pytest.raises(MeasureError):
        division_counts(tin[::-1], tout)                # time running backwards
    with pytest.raises(MeasureError):
        division_counts(tin[:50], tout)                 # outputs beyond the inputs
    bad = tin.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        division_counts(bad, tout)
    with pytest.raises(MeasureError):
        division_counts([], [])


def test_restart_latency_known_value():
    release = 3e-9
    out = np.array([1e-9, release + 30 * T + 0.8e-9, release + 60 * T + 0.8e-9])
    assert restart_latency(release, out, T, 30) == pytest.approx(0.8e-9, abs=1e-15)
    # a factor of two in the modulus or the period is far off
    assert restart_latency(release, out, T, 15) == pytest.approx(0.8e-9 + 15 * T, abs=1e-15)


def test_restart_latency_refuses():
    with pytest.raises(MeasureError):
        restart_latency(5e-9, [1e-9, 2e-9], T, 30)       # no edge after the release
    with pytest.raises(MeasureError):
        restart_latency(1e-9, [3e-9, 2e-9], T, 30)       # edges out of order
    with pytest.raises(MeasureError):
        restart_latency(1e-9, [3e-9], 0.0, 30)


def test_latest_and_earliest_pass_in_both_orders():
    d = [1.0, 2.0, 3.0, 4.0, 5.0]
    ok = [True, True, True, False, True]            # a pass after the first fail does not count
    assert latest_pass(d, ok) == 3.0
    assert latest_pass(d[::-1], ok[::-1]) == 3.0
    e = [0.0, -0.2, -0.4, -0.6]
    oke = [True, True, False, True]
    assert earliest_pass(e, oke) == -0.2
    assert earliest_pass(e[::-1], oke[::-1]) == -0.2
    assert latest_pass([2.0, 1.0], [True, True]) == 2.0


def test_window_refuses():
    with pytest.raises(MeasureError):
        latest_pass([1.0, 2.0], [False, True])          # the first trial failed
    with pytest.raises(MeasureError):
        latest_pass([], [])
    with pytest.raises(MeasureError):
        latest_pass([1.0, 2.0], [True])
    with pytest.raises(MeasureError):
        earliest_pass([0.0, np.nan], [True, True])


def test_spread_in_both_orders_and_refusals():
    assert spread([0.9e-9, 1.3e-9, 1.1e-9]) == (0.9e-9, 1.3e-9)
    assert spread([1.3e-9, 0.9e-9]) == (0.9e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        spread([])
    with pytest.raises(MeasureError):
        spread([1.0, np.inf])


def test_case_errors():
    assert case_errors([16, 17], [16, 17]) == {16: False, 17: False}
    assert case_errors([16, 17], [17, 16]) == {16: True, 17: True}
    assert case_errors([16, 17, 18], [16, 17]) == {16: False, 17: False, 18: True}   # missing
    assert case_errors([16, 17], [16, 8, 9]) == {16: True, 17: True}   # extra edges: all wrong
    with pytest.raises(MeasureError):
        case_errors([], [])


def test_use_cells_takes_the_copies_and_refuses_a_missing_folder(tmp_path, monkeypatch):
    from benches import divider, spice
    root = tmp_path / "root"
    (root / "cells").mkdir(parents=True)
    for cell in ("div_cml23", "div_tspc23", "bias", "divider"):
        (root / "cells" / f"{cell}.spice").write_text(f"* live {cell}\n")
    copies = tmp_path / "v9" / "cells"
    copies.mkdir(parents=True)
    (copies / "div_tspc23.spice").write_text("* copy div_tspc23\n")
    (copies / "divider.spice").write_text("* copy divider\n")
    monkeypatch.setattr(divider, "ROOT", root)
    monkeypatch.setattr(divider, "CELLS", root / "cells")
    run = root / "build/run/divider/ss"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* header\n")
    s = spice.Setup("ss", 1.14, 125, run / "header.spice", run / "cells.spice", run)
    with pytest.raises(divider.DividerError, match="no such folder"):
        divider.use_cells(s, tmp_path / "nowhere")
    assert divider.CELLS == root / "cells"              # a refused folder changes nothing
    divider.use_cells(s, copies)
    text = s.netlist.read_text()
    assert "* copy div_tspc23" in text and "* live div_cml23" in text and "* live bias" in text
    assert "* live div_tspc23" not in text
    assert divider.CELLS == copies.resolve()           # the deck includes the copy's parent cell
    assert s.folder == root / "build/run/v9/ss" and s.header.read_text() == "* header\n"


def test_counts_between_leaves_out_a_count_past_the_run():
    from benches.divider import counts_between
    tin, tout = trains([30, 31, 28])
    late = np.append(tout, tin[-1] + 0.5 * T)               # an fb edge after the last tank edge
    counts, mine = counts_between(tin, late, 0.0, 1.0)
    assert counts == [30, 31, 28] and len(mine) == 4
    assert case_errors([30, 31, 28, 29], counts) == {30: False, 31: False, 28: False, 29: True}
    counts, _ = counts_between(tin, tout, tout[1] - 1e-12, 1.0)   # from the second edge on
    assert counts == [31, 28]
    with pytest.raises(MeasureError):
        counts_between(tin[:2], tout, 0.0, 1.0)


def test_first_latency_and_its_verdict():
    from benches.divider import first_count_wrong, first_latency
    release = 4e-9
    fb = [1e-9, release + 30 * T + 0.9e-9, release + 60 * T + 0.9e-9]
    assert first_latency(release, fb, T, 30) == pytest.approx(0.9e-9, abs=1e-15)
    # below 24 the first count is 8 periods longer by design
    fb16 = [release + 24 * T + 0.9e-9]
    assert first_latency(release, fb16, T, 16) == pytest.approx(0.9e-9, abs=1e-15)
    assert not first_count_wrong(0.9e-9, T)
    late = first_latency(release, [release + 63 * T + 0.9e-9], T, 30)    # the 63-period first count
    assert first_count_wrong(late, T)
    assert first_count_wrong(-0.1e-9, T)                                   # fb before N T
    assert first_latency(release, [1e-9, 2e-9], T, 30) is None
    assert first_count_wrong(None, T)                                      # missing: wrong
    with pytest.raises(MeasureError):
        first_count_wrong(0.9e-9, float("nan"))


def test_mash_moduli_known_values():
    from benches.divider import DividerError, mash_moduli
    assert mash_moduli(0, 0, 5) == [29] * 5                 # N = 29 with no fraction
    assert mash_moduli(65535, 0, 6) == [29, 31, 30, 30, 30, 30]
    assert mash_moduli(55706, 0, 6) == [29, 31, 30, 29, 30, 30]
    whole = mash_moduli(55706, 0, 1 << 16)
    assert sum(m - 29 for m in whole) == 55706              # the fraction, exactly, over 2^16 steps
    assert set(whole) == {28, 29, 30, 31}
    assert mash_moduli(55706, 224, 32) == whole[224:256]
    for bad in ((1 << 16, 0, 4), (-1, 0, 4), (1.5, 0, 4), (100, -1, 4), (100, 0, 0)):
        with pytest.raises(DividerError):
            mash_moduli(*bad)


def test_mash_moduli_against_the_rtl(tmp_path):
    """The Python sequence against rtl/nagare_mash.sv in Icarus (the test fails without iverilog)."""
    import shutil
    import subprocess
    from pathlib import Path
    from benches.divider import mash_moduli
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp are needed to check the MASH against the RTL"
    rtl = Path(__file__).resolve().parent.parent / "rtl/nagare_mash.sv"
    bench = tmp_path / "tb.sv"
    bench.write_text("""`timescale 1ns/1ps
module tb;
    logic clk = 0, clr_n = 1, run = 0;
    logic [15:0] f;
    logic [1:0] m;
    nagare_mash dut (.clk(clk), .clr_n(clr_n), .run(run), .f(f), .m(m));
    integer k, value;
    initial begin
        if (!$value$plusargs("F=%d", value)) $fatal(1, "no F");
        f = value;
        #1 clr_n = 0;     // an edge: Icarus sees no negedge from a level held since time 0
        #1 clr_n = 1;
        run = 1;
        for (k = 0; k < 300; k = k + 1) begin
            #1 $display("%0d", 29 + m - 1);
            clk = 1; #1 clk = 0;
        end
        $finish;
    end
endmodule
""")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "tb.vvp"), str(bench), str(rtl)], check=True)
    for fraction in (55706, 65535, 12345):
        done = subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp"), f"+F={fraction}"], check=True,
                              capture_output=True, text=True)
        got = [int(line) for line in done.stdout.splitlines() if line.strip().isdigit()]
        assert len(got) == 300
        assert got == mash_moduli(fraction, 0, 300)


def test_sequence_errors():
    from benches.divider import sequence_errors
    assert sequence_errors([29, 31, 30], [29, 31, 30]) == 0
    assert sequence_errors([29, 31, 30], [31, 29, 30]) == 2            # swapped order
    assert sequence_errors([29, 31, 30], [29, 31]) == 1               # missing count
    assert sequence_errors([29, 31], [29, 16, 15]) == 2               # extra edges: all wrong
    with pytest.raises(MeasureError):
        sequence_errors([], [30])


def test_timing_schedule_known_releases_and_trials():
    from benches.divider import DELTA, EARLY_TRIALS, LATE_TRIALS, timing_schedule
    sched, late, early = timing_schedule(4.5e9, 1.2, 0.3e-9, 30)
    releases = [seg["t_release"] / T for seg in sched.segments]
    assert releases == pytest.approx([12.35, 66.6, 120.85, 175.1, 229.35, 283.6, 337.85, 392.1, 560.6],
                                     abs=1e-6)
    assert sched.stop() / T == pytest.approx(750.45, abs=1e-6)
    assert [m for m, _ in late] == [31, 28, 31] and [m for m, _ in early] == [31, 28, 31]
    first, second = sched.segments[-2], sched.segments[-1]
    assert first["expected"] == [30, 31, 28, 31]       # the count after the first is a trial
    for k, delay in enumerate(LATE_TRIALS):
        assert first["changes"][k] - first["starts"][k + 1] == pytest.approx(delay, abs=1e-15)
    assert second["changes"][0] - second["starts"][1] == pytest.approx(DELTA * T, abs=1e-15)
    for k, delay in enumerate(EARLY_TRIALS):
        assert second["changes"][k + 1] - second["starts"][k + 2] == pytest.approx(delay, abs=1e-15)


def test_trials_keep_their_release_against_d1():
    """The trials' restarts lie an even number of periods from the first release and 168.5 periods
    apart, where the trials ran before: D1 meets them as it did, so the window stays."""
    from benches.divider import timing_schedule
    sched, _, _ = timing_schedule(4.5e9, 1.2, 0.3e-9, 30)
    late, early = sched.segments[-2]["t_release"] / T, sched.segments[-1]["t_release"] / T
    assert (late - 12.1) % 2 == pytest.approx(0, abs=1e-6)
    assert early - late == pytest.approx(168.5, abs=1e-6)


def _d1(stop, offset, period):
    """D1 rising edges of a free divide-by-two: every two tank periods from offset periods."""
    return period * (offset + 2 * np.arange(int(stop / period / 2) + 2))


@pytest.mark.parametrize("f", [4.5e9, 4.0e9, 5.0e9])
@pytest.mark.parametrize("offset", [0.0, 0.28, 0.363, 1.0, 1.99])
def test_releases_spread_over_d1s_cycle(f, offset):
    """Whatever D1's offset, the restarts run and the timing run's first eight releases meet D1 a
    quarter period apart over its cycle, and p0 stays low until the last of them."""
    from benches.divider import (D1_PHASES, phase_gap, release_phases, restart_schedule,
                                 timing_schedule)
    period = 1.0 / f
    for sched in (restart_schedule(f, 1.2, 0.3e-9, 30), timing_schedule(f, 1.2, 0.3e-9, 30)[0]):
        releases = [seg["t_release"] for seg in sched.segments[:len(D1_PHASES)]]
        phases = release_phases(releases, _d1(sched.stop(), offset, period), period)
        expected = np.sort((np.array(D1_PHASES) + 0.1 - offset) % 2)
        assert np.sort(phases) == pytest.approx(expected, abs=1e-6)
        assert phase_gap(phases) == pytest.approx(0.25, abs=1e-6)
        assert all(m is None or m % 2 == 0 for t, m in sched.p if t < releases[-1])
    assert len(restart_schedule(f, 1.2, 0.3e-9, 30).segments) == len(D1_PHASES) == 8


def test_release_phases_known_values_and_refusals():
    from benches.divider import release_phases
    rises = T * np.array([0.3, 2.3, 4.3, 6.3])
    got = release_phases(T * np.array([5.1, 2.5, 6.2]), rises, T)
    assert got == pytest.approx([0.8, 0.2, 1.9], abs=1e-9)
    assert release_phases([5.1 * T], rises, 2 * T) == pytest.approx([0.4], abs=1e-9)
    with pytest.raises(MeasureError):
        release_phases([0.1 * T], rises, T)                 # before D1's first edge
    with pytest.raises(MeasureError):
        release_phases([5.1 * T], rises[::-1], T)           # edges out of order
    with pytest.raises(MeasureError):
        release_phases([], rises, T)
    with pytest.raises(MeasureError):
        release_phases([5.1 * T], rises, float("nan"))


def test_phase_gap_in_both_orders_and_refusals():
    from benches.divider import phase_gap
    assert phase_gap([0.1, 1.9]) == pytest.approx(1.8)
    assert phase_gap([1.9, 0.1]) == pytest.approx(1.8)
    assert phase_gap([0.5, 1.0, 1.25]) == pytest.approx(1.25)     # the gap around the end
    assert phase_gap([1.25, 0.5, 1.0]) == pytest.approx(1.25)
    assert phase_gap([0.7]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        phase_gap([0.5, 2.4])                                # D1 divided by three
    with pytest.raises(MeasureError):
        phase_gap([-0.1, 1.0])
    with pytest.raises(MeasureError):
        phase_gap([])
    with pytest.raises(MeasureError):
        phase_gap([0.5, np.nan])


def test_a_run_whose_releases_miss_part_of_d1s_cycle_fails():
    from benches import divider
    sched = divider.restart_schedule(4.5e9, 1.2, 0.3e-9, 30)
    t = np.linspace(0, sched.stop(), 200001)
    square = np.sign(np.sin(np.pi * (t / T - 0.28)) + 1e-12)     # D1 rises at 0.28 + 2k periods
    w = {"time": t, "v(xdut.xc0.m1p)": square, "v(xdut.xc0.m1n)": -square}
    phases = divider.d1_cover(w, sched, T)
    assert sorted(phases) == pytest.approx(sorted((np.array(divider.D1_PHASES) - 0.18) % 2), abs=2e-3)
    for seg in sched.segments[1::2]:
        seg["t_release"] = sched.segments[0]["t_release"]          # four releases at one phase
    with pytest.raises(divider.DividerError, match="does not cover"):
        divider.d1_cover(w, sched, T)


def test_runs_take_their_own_steps(tmp_path, monkeypatch):
    import re
    from benches import divider, spice
    decks = []

    def stop(deck, folder, stem, **options):
        decks.append(deck)
        raise spice.SpiceError("stopped by the test")

    monkeypatch.setattr(divider.spice, "run", stop)
    s = spice.Setup("tt", 1.2, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for call, f, steps in ((lambda: divider.timing(s), 4.5e9, divider.TIMING_STEPS),
                           (lambda: divider.restarts(s), 4.5e9, divider.TIMING_STEPS),
                           (lambda: divider.count_check(s, 5.5e9, "count"), 5.5e9, divider.COUNT_STEPS)):
        with pytest.raises(spice.SpiceError):
            call()
        step, stop_time, _, most = re.search(r"(?m)^\.tran (\S+) (\S+) (\S+) (\S+)$", decks[-1]).groups()
        assert float(step) == float(most) == pytest.approx(1 / f / steps, rel=1e-5)
    assert divider.TIMING_STEPS == 25 and divider.COUNT_STEPS == 30


def test_process_of_takes_the_crossing_s_process_and_refuses_an_unknown(monkeypatch):
    from benches import divider, spice
    s = spice.Setup("ss_cold", 1.14, -40, "h", "n", ".")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert divider.process_of(s) == "ss"
    assert divider.process_of(spice.Setup("ff", 1.26, -40, "h", "n", ".")) == "ff"
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(divider.DividerError):
        divider.process_of(s)


def test_band_is_the_point_s_own_and_never_another_corner_s(monkeypatch):
    from benches import divider, spice
    monkeypatch.setattr(divider, "BAND", {"ss": (4.0e9, 5.0e9), "ss_cold": (3.9e9, 4.8e9)})
    assert divider.band_of(spice.Setup("ss_cold", 1.14, -40, "h", "n", ".")) == (3.9e9, 4.8e9)
    assert divider.band_of(spice.Setup("ss", 1.14, 125, "h", "n", ".")) == (4.0e9, 5.0e9)
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    with pytest.raises(divider.DividerError):
        divider.band_of(spice.Setup("ss_bcs", 1.14, 125, "h", "n", "."))


def test_least_swing_is_the_threshold_ten_percent_low_less_one_tail_step():
    from benches import divider
    assert divider.LEAST_SWING == pytest.approx(0.75 * 0.9 * (1 - divider.TAIL_STEP))
    assert 0.5 < divider.LEAST_SWING < 0.675
