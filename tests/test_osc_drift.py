import pytest

from benches import osc, spice
from benches.measure import MeasureError
from benches.osc import F_LOCK, fine_drift, fine_range, search_step

VMID = 0.6504
VS = [round(0.30 + 0.05 * k, 2) for k in range(13)]


def runs(warm=0.0, cool=0.0, top=4.62e9, bottom=4.40e9, home=4.505e9):
    """Held frequencies of both directions, the run temperature moving every point by `warm` or `cool` Hz."""
    return {("cold", "cold"): {VMID: home}, ("hot", "hot"): {VMID: home},
            ("cold", "hot"): {VMID: home + warm, 0.9: top + warm, 0.3: bottom + warm},
            ("hot", "cold"): {VMID: home + cool, 0.9: top + cool, 0.3: bottom + cool}}


STEPS = {"cold": 14e6, "hot": 12e6}


# ---- figures -------------------------------------------------------------------------------------

def test_no_drift_leaves_the_range_less_a_step():
    figures = fine_drift(runs(), STEPS, VMID)
    assert figures["drift_warm_mhz"] == 0 and figures["drift_cool_mhz"] == 0
    assert figures["fine_above_warm_mhz"] == pytest.approx(120 - 14)
    assert figures["fine_below_warm_mhz"] == pytest.approx(100 - 14)
    assert figures["fine_above_cool_mhz"] == pytest.approx(120 - 12)
    assert figures["fine_margin_above_mhz"] == pytest.approx(120 - 14 - 30)
    assert figures["fine_margin_below_mhz"] == pytest.approx(100 - 14 - 80)
    assert figures["fine_drift_margin_mhz"] == pytest.approx(6)
    assert figures["drift_step_cold_mhz"] == 14 and figures["drift_step_hot_mhz"] == 12


def test_a_fall_on_warming_takes_the_range_above():
    figures = fine_drift(runs(warm=-30e6), STEPS, VMID)
    assert figures["drift_warm_mhz"] == pytest.approx(-30)
    assert figures["fine_above_warm_mhz"] == pytest.approx(120 - 14 - 30)
    assert figures["fine_below_warm_mhz"] == pytest.approx(100 - 14 + 30)
    assert figures["fine_margin_above_mhz"] == pytest.approx(120 - 14 - 30 - 30)


def test_a_rise_on_cooling_takes_the_range_below():
    figures = fine_drift(runs(cool=20e6), STEPS, VMID)
    assert figures["drift_cool_mhz"] == pytest.approx(20)
    assert figures["fine_below_cool_mhz"] == pytest.approx(100 - 12 - 20)
    assert figures["fine_above_cool_mhz"] == pytest.approx(120 - 12 + 20)
    assert figures["fine_margin_below_mhz"] == pytest.approx(100 - 12 - 20 - 80)
    assert figures["fine_drift_margin_mhz"] == pytest.approx(-12)


@pytest.mark.parametrize("warm, cool, worse", [(-40e6, -10e6, "warm"), (-10e6, -40e6, "cool")])
def test_the_worse_direction_sets_the_margin_in_either_order(warm, cool, worse):
    figures = fine_drift(runs(warm=warm, cool=cool), {"cold": 13e6, "hot": 13e6}, VMID)
    assert figures["fine_margin_above_mhz"] == pytest.approx(figures[f"fine_above_{worse}_mhz"] - 30)
    assert figures["fine_margin_above_mhz"] == pytest.approx(120 - 13 - 40 - 30)
    assert figures["fine_drift_margin_mhz"] == pytest.approx(min(120 - 13 - 40 - 30, 100 - 13 + 10 - 80))


@pytest.mark.parametrize("drop", [("cold", "hot"), ("hot", "cold"), ("hot", "hot")])
def test_a_missing_temperature_run_gives_no_figure(drop):
    measured = runs()
    del measured[drop]
    with pytest.raises(MeasureError, match="calibrated"):
        fine_drift(measured, STEPS, VMID)


def test_a_missing_point_or_step_gives_no_figure():
    measured = runs()
    del measured[("cold", "hot")][0.9]
    with pytest.raises(MeasureError):
        fine_drift(measured, STEPS, VMID)
    with pytest.raises(MeasureError):
        fine_drift(runs(), {"cold": 14e6}, VMID)
    with pytest.raises(MeasureError):
        fine_drift(runs(), {"cold": 14e6, "hot": float("nan")}, VMID)


def test_search_step_reads_the_neighbour_across_the_target():
    assert search_step({31: 4.510e9, 32: 4.497e9}, 32) == pytest.approx(13e6)
    assert search_step({31: 4.510e9, 32: 4.497e9}, 31) == pytest.approx(13e6)
    assert search_step({30: 4.53e9, 31: 4.510e9, 32: 4.497e9}, 31) == pytest.approx(13e6)
    with pytest.raises(MeasureError):
        search_step({31: 4.510e9}, 31)                     # no neighbour measured
    with pytest.raises(MeasureError):
        search_step({30: 4.52e9, 31: 4.510e9}, 31)         # the neighbour is on the same side
    with pytest.raises(MeasureError):
        search_step({31: 4.510e9, 32: 4.497e9}, 33)


# ---- the lock point at vmid ----------------------------------------------------------------------

def test_fine_range_at_vmid_off_the_grid():
    table = {(c, v): 5.0e9 - 15e6 * c + 400e6 * (v - 0.65) for c in range(28, 36) for v in (0.3, 0.9)}
    table.update({(c, VMID): 5.0e9 - 15e6 * c + 400e6 * (VMID - 0.65) for c in (33, 34)})
    code, below, above = fine_range(table, v=VMID)
    assert code == 33
    assert below == pytest.approx(F_LOCK - (5.0e9 - 15e6 * 33 + 400e6 * -0.35))
    assert above == pytest.approx(5.0e9 - 15e6 * 33 + 400e6 * 0.25 - F_LOCK)
    assert fine_range(table, v=0.65040000001)[0] == 33
    with pytest.raises(MeasureError):
        fine_range(table, v=0.65)                         # nothing was held on the grid point
    assert osc.vmid(spice.Setup("ff", 1.26, -40, "h", "n", ".")) == pytest.approx(0.6829)


def test_trial_start_moves_the_corner_s_trials_by_the_change_seen_so_far():
    def trials(tails):
        return {c: {"tail": v, "kick": 0.04, "amp": 0.75, "first_amp": 0.75, "offset": -0.01, "vctrl": 0.65, "v": 0.65}
                for c, v in tails.items()}
    start = osc.trial_start(trials({4: 0.534, 6: 0.530, 8: 0.520}))
    assert start(8, {})["tail"] == pytest.approx(0.520)
    assert start(5, {})["tail"] == pytest.approx(0.532)
    assert start(2, {})["tail"] == pytest.approx(0.538)                  # extrapolated from codes 4 and 6
    assert start(4, trials({8: 0.525}))["tail"] == pytest.approx(0.539)
    assert start(6, trials({8: 0.525, 4: 0.544}))["tail"] == pytest.approx(0.530 + 0.0075)


def test_common_shift_is_interpolated_over_the_shared_codes():
    def tails(values):
        return {c: {"tail": v} for c, v in values.items()}
    hot, cold = tails({8: 0.524, 4: 0.545, 6: 0.536}), tails({8: 0.506, 4: 0.519, 2: 0.520})
    assert osc._common_shift(cold, hot, 7) == pytest.approx(-0.018 + 0.25 * (-0.026 + 0.018))
    assert osc._common_shift(cold, hot, 2) == pytest.approx(-0.026)
    with pytest.raises(MeasureError):
        osc._common_shift(tails({3: 0.5}), tails({5: 0.5}), 4)


# ---- the bench's wiring, simulations faked -------------------------------------------------------

def model(code, v, temp, tail_code):
    return 5.1e9 - 16e6 * code + 400e6 * (v - 0.65) - 0.15e6 * (temp - 27) + 0.4e6 * tail_code


def record(s, code, v, guess=None):
    return {"f": model(code, v, s.temp, osc.tail_code_of(s)), "tail": 0.3, "amp": 0.8, "first_amp": 0.8,
            "kick": 0.04, "offset": -0.01, "vctrl": v, "v": v, "drift": 0.0, "power": 5e-3, "runs": 1, "op": {}}


@pytest.fixture
def faked(monkeypatch, tmp_path):
    held, calibrations = [], []

    def calibrate(s, node, start=None):
        if start is not None:
            assert start(8, {})["tail"] == pytest.approx(0.3)
        code = 4 if s.temp < 0 else 7 if s.temp > 100 else 5
        calibrations.append(s.temp)
        s.tail_code = code
        return code, {c: record(s, 63, 0.65) for c in (8, code - 1, code)}, 1.0, 100

    def hold_point(s, code, v, tmax, node, guess, f_guess, nodeset=True, amp_band=None):
        held.append((s.temp, osc.tail_code_of(s), code, round(v, 6)))
        return record(s, code, v), 1.0, 100

    def settled_ramp(s, code, points, tmax, node, tail, loads=True, stress=False, edge=None, boost=0.0, op=None):
        records = {v: (model(code, v, s.temp, s.tail_code), 400e6, 0.8, 5e-3) for v in points}
        return records, (1.3, 1.3, 1.6, 1.2) if stress else None, 1.0, 100, 1, tail, op

    def bank_jobs(s, lock_code, rec, f_top, node):
        assert rec["v"] == osc.vmid(s)
        return [lambda: ({"first": 1e-9, "back": 2e-9}, [], 1.0, 100)] * 6

    def ends(s, node):
        return {(c, v): record(s, c, v) for c in osc.CODES for v in osc.ENDS}, 1.0, 100

    monkeypatch.setattr(osc, "calibrate", calibrate)
    monkeypatch.setattr(osc, "hold_point", hold_point)
    monkeypatch.setattr(osc, "settled_ramp", settled_ramp)
    monkeypatch.setattr(osc, "bank_jobs", bank_jobs)
    monkeypatch.setattr(osc, "ends", ends)
    monkeypatch.setattr(osc, "tail_node", lambda text: "tail")
    monkeypatch.setattr(osc, "bias_current", lambda s: 1e-4)
    monkeypatch.setattr(osc, "tail_step", lambda *a, **k: ({"first": 1e-9, "back": 1e-9}, [], 0.7, 1e6, 0.01, 1.0, 100))

    def setup(corner):
        _, vdd, temp, _ = spice.POINTS[corner]
        (tmp_path / "header.spice").write_text(f".temp {temp}\n.param vdd={vdd}\n")
        (tmp_path / "cells.spice").write_text("")
        return spice.Setup(corner, vdd, temp, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return setup, held, calibrations


def test_the_bench_locks_at_vmid_and_runs_the_drift_at_tt(faked):
    setup, held, calibrations = faked
    s = setup("tt")
    figures = osc.bench(s)
    v = osc.vmid(s)
    expected = min(range(64), key=lambda c: (abs(model(c, v, 27, 5) - F_LOCK), c))
    assert figures["lock_code"] == expected and figures["vmid_v"] == v
    assert figures["kvco_mhz_per_v"] == pytest.approx(400)
    assert sorted(calibrations) == [-40.0, 27.0, 125.0]
    assert (27.0, 5, expected, v) in held
    assert all(w == v for temp, _, _, w in held if temp == 27.0 and w not in osc.ENDS)
    for cal, at, tail in (("cold", "hot", 4), ("hot", "cold", 7)):
        code = figures[f"drift_lock_code_{cal}"]
        for w in (0.3, 0.9, v):
            assert (osc.DRIFT_TEMPS[at], tail, code, w) in held
    warm = model(0, v, 125, 4) - model(0, v, -40, 4)
    assert figures["drift_warm_mhz"] == pytest.approx(warm / 1e6)
    assert figures["drift_step_cold_mhz"] == pytest.approx(16)
    code = figures["drift_lock_code_cold"]
    assert figures["fine_above_warm_mhz"] == pytest.approx((model(code, 0.9, 125, 4) - F_LOCK - 16e6) / 1e6)
    assert figures["drift_steps"] > 0 and figures["steps"] > figures["drift_steps"]


def test_the_drift_reuses_the_corner_s_own_calibration_at_ss(faked):
    setup, held, calibrations = faked
    figures = osc.bench(setup("ss"))
    assert sorted(calibrations) == [-40.0, 125.0]
    assert figures["drift_tail_code_hot"] == 7 and figures["drift_lock_code_hot"] == figures["lock_code"]
    assert "fine_drift_margin_mhz" in figures and "drift_failed" not in figures


def test_a_failed_drift_run_leaves_the_row_without_a_figure(faked, monkeypatch):
    setup, held, calibrations = faked
    real = osc.hold_point

    def failing(s, code, v, *rest, **kw):
        if s.temp == 125.0 and osc.tail_code_of(s) == 4:
            raise MeasureError("no settling")
        return real(s, code, v, *rest, **kw)
    monkeypatch.setattr(osc, "hold_point", failing)
    figures = osc.bench(setup("tt"))
    assert "fine_drift_margin_mhz" not in figures and "no settling" in figures["drift_failed"]
