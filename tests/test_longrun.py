import numpy as np
import pytest

from model import deck as D
from model import longrun as R

T_REF = 1 / 150e6
F0 = 4.5e9
DEPTH = 22.5e6


def triangle_run(period=R.SPREAD_PERIOD, depth=DEPTH, t_on=2.5e-6, t_end=45e-6, ripple=0.0):
    """A 1 ns record of the phase of a triangle down-spread from t_on: f falls from F0 by depth
    over half a period and comes back."""
    t = np.arange(0, t_end, 1e-9)
    x = np.clip(t - t_on, 0, None) / period % 1
    f = F0 - depth * (1 - np.abs(1 - 2 * x)) + ripple * np.sin(2 * np.pi * t / 0.3e-6)
    ph = np.concatenate([[0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))])
    return t, ph


def pin(*changes):
    """A (times, values) signal from (time, value) pairs."""
    return np.array([c[0] for c in changes]), np.array([c[1] for c in changes], int)


def waves_in_lock(t_on, lol=((0.0, 0),)):
    return {"lock": pin((0.0, 0), (1e-6, 1)), "lol": pin(*lol)}


# ---- SPREAD ------------------------------------------------------------------------------------

def test_spread_pct_of_a_known_triangle():
    t, ph = triangle_run()
    figures = R.spread_figures(t, ph, np.full(len(t), 0.6), waves_in_lock(2.5e-6), 2.5e-6)
    # a sliding 0.5 us average shaves slope * 0.125 us off each turn: depth (1 - 0.5 us / period)
    expected = 100 * DEPTH * (1 - R.SPREAD_AVG / R.SPREAD_PERIOD) / F0
    assert figures["spread_pct"] == pytest.approx(expected, rel=2e-3)
    assert figures["spread_period_us"] == pytest.approx(31.25, rel=1e-3)
    assert figures["spread_f_max_mhz"] > figures["spread_f_min_mhz"]
    assert figures["spread_start_us"] == pytest.approx(31.25 / 4, abs=0.05)
    assert figures["spread_lol_flags"] == 0


def test_spread_pct_follows_the_depth():
    t, ph = triangle_run(depth=2 * DEPTH)
    figures = R.spread_figures(t, ph, np.full(len(t), 0.6), waves_in_lock(2.5e-6), 2.5e-6)
    assert figures["spread_pct"] == pytest.approx(200 * DEPTH * (1 - R.SPREAD_AVG / R.SPREAD_PERIOD) / F0,
                                                  rel=2e-3)


def test_period_is_not_taken_at_half_or_twice():
    t, ph = triangle_run(ripple=0.3e6)
    centres, f = R.frequency_track(t, ph, 3.5e-6, t[-1])
    start, period = R.profile_period(centres, f)
    assert period == pytest.approx(R.SPREAD_PERIOD, rel=2e-3)
    # a profile at twice the rate is refused, never read as one period
    t, ph = triangle_run(period=R.SPREAD_PERIOD / 2)
    centres, f = R.frequency_track(t, ph, 3.5e-6, t[-1])
    with pytest.raises(R.LongRunError, match="period"):
        R.profile_period(centres, f)
    # and so is one at half the rate, whose second fall the run does not reach
    t, ph = triangle_run(period=R.SPREAD_PERIOD * 2, t_end=80e-6)
    centres, f = R.frequency_track(t, ph, 3.5e-6, t[-1])
    with pytest.raises(R.LongRunError, match="period"):
        R.profile_period(centres, f)


def test_spread_needs_a_whole_period_and_lock():
    t, ph = triangle_run(t_end=30e-6)
    with pytest.raises(R.LongRunError, match="no whole period"):
        R.spread_figures(t, ph, np.full(len(t), 0.6), waves_in_lock(2.5e-6), 2.5e-6)
    t, ph = triangle_run()
    waves = {"lock": pin((0.0, 0), (3e-6, 1)), "lol": pin((0.0, 0))}
    with pytest.raises(R.LongRunError, match="not in lock"):
        R.spread_figures(t, ph, np.full(len(t), 0.6), waves, 2.5e-6)


def test_lol_flags_count_rises_in_the_period_and_one_standing():
    lol = pin((0.0, 0), (5e-6, 1), (6e-6, 0), (12e-6, 1), (13e-6, 0), (20e-6, 1), (21e-6, 0), (50e-6, 1))
    assert R.lol_flags(lol, 4e-6, 40e-6) == 3
    assert R.lol_flags(lol, 12.5e-6, 40e-6) == 2        # high at the start counts once
    assert R.lol_flags(lol, 6.5e-6, 11e-6) == 0
    t, ph = triangle_run()
    waves = waves_in_lock(2.5e-6, lol=((0.0, 0), (20e-6, 1), (20.1e-6, 0)))
    assert R.spread_figures(t, ph, np.full(len(t), 0.6), waves, 2.5e-6)["spread_lol_flags"] == 1


def test_garbled_or_missing_records_fail():
    t, ph = triangle_run()
    bad = ph.copy()
    bad[1000] = np.nan
    with pytest.raises(R.LongRunError, match="not finite"):
        R.frequency_track(t, bad, 5e-6, 40e-6)
    with pytest.raises(R.LongRunError, match="does not rise"):
        R.frequency_track(t[::-1], ph, 5e-6, 40e-6)
    with pytest.raises(R.LongRunError, match="not inside"):
        R.frequency_track(t, ph, 5e-6, 50e-6)
    with pytest.raises(R.LongRunError, match="lacks lol"):
        R.spread_figures(t, ph, np.full(len(t), 0.6), {"lock": pin((0.0, 1))}, 2.5e-6)
    with pytest.raises(R.LongRunError, match="never moves"):
        R.falling_crossings(t, np.full(len(t), F0))
    with pytest.raises(R.LongRunError, match="lacks fbd"):
        R.relock_figures({"refd": pin((0.0, 0)), "lock": pin((0.0, 1))}, 1e-6, 2e-6, 8e-6)


# ---- RELOCK ------------------------------------------------------------------------------------

def relock_waves(t_standby, t_release, t_entry, t_rise, t_end=9e-6, error=8e-12,
                 tails=((0.0, 8), (0.5e-6, 11))):
    """Edges and lock pin of a relock: fb 400 ps late until t_entry, then `error` late; no fb edge
    in standby; lock falls at standby and rises at t_rise; the tail code's changes `tails`."""
    ref = np.arange(20e-9, t_end, T_REF)
    fb = ref[(ref < t_standby) | (ref > t_release + 0.2e-6)]
    fb = fb + np.where(fb < t_entry, 400e-12, error)
    toggles = lambda edges: (np.sort(np.concatenate([edges, edges + T_REF / 2])), np.tile([1, 0], len(edges)))
    return {"refd": toggles(ref), "fbd": toggles(fb),
            "lock": pin((0.0, 0), (1e-6, 1), (t_standby + 10e-9, 0), (t_rise, 1)),
            "oscen": pin((0.0, 0), (40e-9, 1), (t_standby + 10e-9, 0), (t_release + 10e-9, 1)),
            **{f"tail{b}": pin(*[(t, code >> b & 1) for t, code in tails]) for b in range(4)}}


def test_relock_is_the_later_of_entry_and_lock_in_both_orders():
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6)
    figures = R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    assert figures["relock_us"] == pytest.approx(1.6, abs=1e-9)
    assert figures["relock_entry_us"] == pytest.approx(1.2, abs=T_REF * 1e6 + 1e-9)
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=5.3e-6, t_rise=4.9e-6)
    figures = R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    assert figures["relock_us"] == pytest.approx(1.8, abs=T_REF * 1e6 + 1e-9)
    assert figures["relock_lock_rise_us"] == pytest.approx(1.4, abs=1e-9)
    assert figures["relock_tail_code"] == 11


def test_relock_refuses_a_tail_code_moved_or_missing():
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6,
                         tails=((0.0, 8), (0.5e-6, 11), (3.6e-6, 8), (3.7e-6, 11)))
    with pytest.raises(R.LongRunError, match="tail code"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6)
    del waves["tail2"]
    with pytest.raises(R.LongRunError, match="tail bit"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)


def test_relock_refuses_a_run_out_of_lock_or_too_short():
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6)
    waves["lock"] = pin((0.0, 0), (t := 5.1e-6, 1))
    with pytest.raises(R.LongRunError, match="not in lock when standby"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=7.5e-6, t_rise=5.1e-6)
    with pytest.raises(R.LongRunError, match="held only"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    with pytest.raises(R.LongRunError, match="inside the run"):
        R.relock_figures(waves, 3.5e-6, 2.5e-6, 9e-6)


def test_relock_refuses_a_standby_that_stopped_nothing():
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6)
    waves["oscen"] = pin((0.0, 0), (40e-9, 1))
    with pytest.raises(R.LongRunError, match="did not stop"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)
    waves = relock_waves(2.5e-6, 3.5e-6, t_entry=4.7e-6, t_rise=5.1e-6)
    ref = np.arange(20e-9, 9e-6, T_REF) + 8e-12
    waves["fbd"] = (np.sort(np.concatenate([ref, ref + T_REF / 2])), np.tile([1, 0], len(ref)))
    with pytest.raises(R.LongRunError, match="did not stop"):
        R.relock_figures(waves, 2.5e-6, 3.5e-6, 9e-6)


# ---- DECK --------------------------------------------------------------------------------------

def test_register_stimulus_writes_on_the_named_edges():
    text = D.register_stimulus([(2, 2, 34), (3, 1, 8)], 20e-9)
    rows = [line.split() for line in text.splitlines()]
    assert len(rows) == 5 and all(len(r) == 1 + 4 + 16 + 1 for r in rows)
    edge2, edge3 = D.ref_edge(2, 20e-9), D.ref_edge(3, 20e-9)
    assert edge3 - edge2 == pytest.approx(T_REF)
    assert D.ref_edge(1, 20e-9) > 20.05e-9 > D.ref_edge(1, 20e-9) - T_REF
    assert float(rows[1][0]) == pytest.approx(edge2 - T_REF / 4)
    # address 2 and data 34 (code), MSB first, we high; then all low
    assert rows[1][1:5] == ["0s", "0s", "1s", "0s"]
    assert int("".join(b[0] for b in rows[1][5:21]), 2) == 34 and rows[1][21] == "1s"
    assert set(rows[2][1:]) == {"0s"}
    assert int("".join(b[0] for b in rows[3][5:21]), 2) == R.SKIP_SEARCH
    with pytest.raises(D.DeckError):
        D.register_stimulus([(3, 1, 8), (3, 2, 34)], 20e-9)
    with pytest.raises(D.DeckError):
        D.register_stimulus([(2, 16, 0)], 20e-9)


def test_bank_settles_to_1mhz_at_the_settling_time():
    osc = {"f_lock": F0, "bk": [2.7e-22 * 2 ** i for i in range(6)]}
    taus = D.bank_time_constants(osc, 15e-9)
    for weight, tau in zip(osc["bk"], taus):
        step = abs((F0 ** -2 + weight) ** -0.5 - F0)
        assert step * np.exp(-15e-9 / tau) == pytest.approx(1e6, rel=1e-9)
    assert taus[5] < taus[0]                  # the MSB's larger step needs a faster time constant
    assert D.bank_time_constants(osc, 30e-9)[3] == pytest.approx(2 * taus[3])
    with pytest.raises(D.DeckError):
        D.bank_time_constants(osc, 0.0)


def test_writes_in_the_long_runs_skip_the_search_first():
    for writes in (R.relock_writes(), R.spread_writes()):
        assert writes[0][:2] == (R.CODE_CYCLE, R.ADDR_CODE) and writes[0][0] < 40
        assert writes[1] == (R.CONTROL_CYCLE, R.ADDR_CONTROL, R.SKIP_SEARCH)
    standby = R.relock_writes()
    assert standby[2][2] & R.STANDBY and not standby[3][2] & R.STANDBY
    assert standby[3][0] - standby[2][0] == R.RELOCK_HELD
    assert R.spread_writes()[2][2] == R.SKIP_SEARCH | R.SPREAD_EN
    assert R.SPREAD_AFTER / 150e6 > 1.3 * R.SPREAD_PERIOD * 1.03 + R.SPREAD_AVG / 2


def test_track_gap_between_two_time_steps():
    t, ph = triangle_run(t_end=12e-6)
    shifted = ph + 0.5e6 * np.clip(t - 6e-6, 0, None)        # 0.5 MHz higher from 6 us on
    assert R.track_gap((t, ph), (t, shifted), 3e-6, 11e-6) == pytest.approx(0.5e6, rel=1e-6)
    assert R.track_gap((t, shifted), (t, ph), 3e-6, 11e-6) == pytest.approx(-0.5e6, rel=1e-6)
    assert R.track_gap((t, ph), (t, ph), 3e-6, 11e-6) == 0.0
