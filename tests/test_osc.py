import os

import numpy as np
import pytest

from benches import osc, spice
from benches.measure import MeasureError
from benches.osc import (F_LOCK, LOCK_V, Unsettled, at_point, band_edges, bracket, cycles, fine_range, held,
                         least_overlap, mos_pairs, overlaps, pairs, predict_lock, pushing, read_csv, settle_time, steps,
                         switch_nodes, tail_node, terminal_stress, toggle_settling, unsettled, worst_settle, write_csv)

VS = [round(0.30 + 0.05 * k, 2) for k in range(13)]


def table(codes, top=5.0e9, step=12e6, kvco=300e6, gap_at=None, gap=0.0):
    """f(c, v) = top - c*step + kvco*(v - 0.9), with an extra drop of `gap` below code gap_at."""
    out = {}
    for c in codes:
        drop = gap if gap_at is not None and c > gap_at else 0.0
        for v in VS:
            out[(c, v)] = top - c * step - drop + kvco * (v - 0.9)
    return out


# ---- cycles and at_point ---------------------------------------------------------------------

def chirp(f0, kv, t_end=12e-9, step=4e-12, v0=0.3, rate=0.066e9, amp=0.8):
    """A tank voltage whose frequency is f0 + kv*(vctrl - v0), vctrl ramping at rate."""
    t = np.arange(0, t_end, step)
    vc = v0 + rate * t
    f = f0 + kv * (vc - v0)
    phase = 2 * np.pi * np.cumsum(f) * step
    return t, amp * np.sin(phase), vc


def test_cycles_of_a_steady_sine():
    t = np.arange(0, 10e-9, 2e-12)
    vd = 0.7 * np.sin(2 * np.pi * 4.5e9 * t + 0.3)
    vc = np.full_like(t, 0.65)
    current = np.full_like(t, 4e-3)
    freq, vmean, peak, imean = cycles(t, vd, vc, current)
    assert np.allclose(freq, 4.5e9, rtol=1e-4)          # a factor of 2 or a half period would be far off
    assert np.allclose(vmean, 0.65)
    assert np.allclose(peak, 0.7, rtol=2e-3)
    assert np.allclose(imean, 4e-3)


def test_cycles_refuse_a_waveform_without_two_crossings():
    t = np.linspace(0, 1e-9, 500)
    with pytest.raises(MeasureError):
        cycles(t, 0.5 * np.sin(2 * np.pi * 0.4e9 * t), np.full_like(t, 0.6))
    with pytest.raises(MeasureError):
        cycles(t, np.sin(2 * np.pi * 4e9 * t), np.full(10, 0.6))


def test_at_point_reads_frequency_and_slope_of_a_ramp():
    t, vd, vc = chirp(4.4e9, 300e6)
    freq, vmean, peak, _ = cycles(t, vd, vc, t0=0.5e-9)
    for v in (0.40, 0.65, 0.90):
        f, k, amp = at_point(freq, vmean, v, others=(peak,))
        assert f == pytest.approx(4.4e9 + 300e6 * (v - 0.3), abs=0.3e6)
        assert k == pytest.approx(300e6, rel=0.05)       # a sign error would give -300 MHz/V
        assert amp == pytest.approx(0.8, rel=5e-3)


def test_at_point_refuses_extrapolation_and_garbage():
    t, vd, vc = chirp(4.4e9, 300e6)
    freq, vmean, _, _ = cycles(t, vd, vc, t0=0.5e-9)
    with pytest.raises(MeasureError):
        at_point(freq, vmean, 0.20)                      # below every cycle
    with pytest.raises(MeasureError):
        at_point(freq, vmean, vmean.max() + 0.01)        # above every cycle
    with pytest.raises(MeasureError):
        at_point(freq[:5], vmean[:5], 0.31)              # too few cycles
    with pytest.raises(MeasureError):
        at_point(freq, vmean[:-1], 0.65)                 # unequal lengths
    bad = freq.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        at_point(bad, vmean, 0.65)
    sparse = np.linspace(0.0, 1.2, 20)
    with pytest.raises(MeasureError):
        at_point(np.full(20, 4.5e9), sparse, 0.6, n=8)   # 8 nearest cycles spread over 0.5 V


# ---- tables ------------------------------------------------------------------------------------

def test_band_edges_of_a_known_table_in_either_order():
    t = table(range(64))
    low, high = band_edges(t)
    assert high == pytest.approx(5.0e9)
    assert low == pytest.approx(5.0e9 - 63 * 12e6 - 300e6 * 0.6)
    assert band_edges(dict(reversed(list(t.items())))) == (low, high)


def test_overlap_of_a_known_table():
    # each code spans 180 MHz (300 MHz/V over 0.6 V) and steps 12 MHz: 168 MHz of overlap
    assert least_overlap(table(range(64))) == pytest.approx(168e6)
    # a step wider than the fine range leaves a gap: negative
    assert least_overlap(table(range(8), step=200e6)) == pytest.approx(-20e6)


def test_overlap_finds_the_worst_pair_wherever_it_is():
    late = table(range(10), gap_at=8, gap=150e6)         # worst pair (8, 9) at the end
    early = table(range(10), gap_at=0, gap=150e6)        # worst pair (0, 1) at the start
    assert least_overlap(late) == pytest.approx(18e6)
    assert least_overlap(early) == pytest.approx(18e6)
    assert min(overlaps(late), key=overlaps(late).get) == 8
    assert min(overlaps(early), key=overlaps(early).get) == 0
    gap = table(range(10), gap_at=4, gap=200e6)
    assert least_overlap(gap) == pytest.approx(-32e6)


def test_steps_in_both_orders():
    t = table(range(4))
    t[(2, 0.65)] -= 5e6                                  # code 2 low: step 1->2 grows, 2->3 shrinks
    s = steps(t)
    assert s[0] == pytest.approx(12e6)
    assert s[1] == pytest.approx(17e6)
    assert s[2] == pytest.approx(7e6)
    assert max(s.values()) == pytest.approx(17e6) and min(s.values()) == pytest.approx(7e6)


def test_fine_range_at_the_lock_code():
    t = table(range(64))
    code, below, above = fine_range(t)
    # f(c, 0.65) = 5.0 GHz - 75 MHz - 12 MHz * c: nearest 4.5 GHz at c = 35 (4.505 GHz)
    assert code == 35
    assert below == pytest.approx(4.5e9 - (5.0e9 - 35 * 12e6 - 180e6))
    assert above == pytest.approx(5.0e9 - 35 * 12e6 - 4.5e9)


def test_tables_that_must_be_refused():
    with pytest.raises(MeasureError):
        band_edges({})
    with pytest.raises(MeasureError):
        least_overlap({(0, 0.3): 5e9, (0, 0.9): 5.1e9})              # one code: no pair
    with pytest.raises(MeasureError):
        least_overlap({**table([0, 1]), **table([3])})               # a missing code
    with pytest.raises(MeasureError):
        band_edges({(0, 0.3): float("nan")})
    with pytest.raises(MeasureError):
        band_edges({(0, 0.3): -4e9})
    with pytest.raises(MeasureError):
        band_edges({"code 0": 4.5e9})
    with pytest.raises(MeasureError):
        steps({(0, 0.3): 5e9, (1, 0.3): 4.9e9})                       # not measured at 0.65 V
    partial = table([0, 1])
    del partial[(1, 0.9)]
    with pytest.raises(MeasureError):
        least_overlap(partial)                                         # codes at different points


# ---- terminal stress ---------------------------------------------------------------------------

CELL = """* a two-device cell
.subckt core a b c vdd vss
xm1 a b c vss sg13_lv_nmos w=1u l=0.13u
* xm9 a b c vss sg13_lv_nmos w=1u l=0.13u
xr1 a b vss rppd w=1u l=2u b=0
xm2 c a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends core
"""


def test_mos_pairs_reads_devices_and_ports():
    ports, devices = mos_pairs(CELL, "core")
    assert ports == ["a", "b", "c", "vdd", "vss"]
    assert devices == [("xm1", "a", "b", "c", "vss"), ("xm2", "c", "a", "vdd", "vdd")]
    with pytest.raises(MeasureError):
        mos_pairs(CELL, "other")
    with pytest.raises(MeasureError):
        mos_pairs(".subckt core a b\nxr1 a b 0 rppd w=1u l=2u\n.ends core\n", "core")


def test_terminal_stress_of_known_waveforms():
    t = np.linspace(0, 1e-9, 101)
    volts = {"a": 1.2 + 0.5 * np.sin(2 * np.pi * 4.5e9 * t), "b": 1.2 - 0.5 * np.sin(2 * np.pi * 4.5e9 * t),
             "c": np.full_like(t, 0.3), "vdd": np.full_like(t, 1.2), "vss": np.zeros_like(t)}
    _, devices = mos_pairs(CELL, "core")
    channel, bulk = terminal_stress(devices, volts)
    assert channel == pytest.approx(1.4, abs=2e-3)       # xm1 gate b (peak 1.7) to source c (0.3)
    assert bulk == pytest.approx(1.7, abs=2e-3)          # xm1 gate and drain to vss
    # the largest pair found in either device order
    assert terminal_stress(devices[::-1], volts) == (channel, bulk)
    del volts["c"]
    with pytest.raises(MeasureError):
        terminal_stress(devices, volts)


# ---- the table file ----------------------------------------------------------------------------

def test_table_file_round_trip_and_refusals(tmp_path):
    t = table(range(3))
    records = {key: (f, 3e8, 0.9, 5e-3) for key, f in t.items()}
    path = tmp_path / "osc_table.csv"
    write_csv(path, records)
    back = read_csv(path)
    assert set(back) == set(t)
    assert all(back[k] == pytest.approx(t[k], rel=1e-6) for k in t)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("code,vctrl_v,f_hz\n0,0.30,not-a-number\n")
    with pytest.raises(MeasureError):
        read_csv(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("code,vctrl_v,f_hz\n")
    with pytest.raises(MeasureError):
        read_csv(empty)
    with pytest.raises(MeasureError):
        read_csv(tmp_path / "missing.csv")


# ---- held points -------------------------------------------------------------------------------

def tank(f0, slope=0.0, t_end=3e-9, step=0.5e-12, amp=0.7):
    """A tank voltage at f0 + slope*t, with vctrl, supply current and tail rippling at twice its frequency."""
    t = np.arange(0, t_end, step)
    phase = 2 * np.pi * (f0 * t + slope * t * t / 2) + 0.4
    ripple = np.sin(2 * phase)
    return t, amp * np.sin(phase), 0.65 + 0.01 * ripple, 4.4e-3 + 0.3e-3 * ripple, 0.32 + 0.05 * ripple


def test_held_figures_of_a_steady_sine():
    t, vd, vc, current, tail = tank(4.5e9)
    r = held(t, vd, vc, current, tail, 1.2e-9)
    assert r["f"] == pytest.approx(4.5e9, rel=1e-6)
    assert abs(r["drift"]) < 1e3
    assert r["vctrl"] == pytest.approx(0.65, abs=1e-5)
    assert r["current"] == pytest.approx(4.4e-3, abs=1e-7)
    assert r["tail"] == pytest.approx(0.32, abs=1e-5)
    assert r["amp"] == pytest.approx(0.7, rel=1e-3)


def test_held_reads_only_after_t0():
    t, vd, vc, current, tail = tank(4.5e9)
    early = t < 1.0e-9
    vd = np.where(early, 0.7 * np.sin(2 * np.pi * 9e9 * t), vd)
    assert held(t, vd, vc, current, tail, 1.2e-9)["f"] == pytest.approx(4.5e9, rel=1e-6)


def test_held_drift_follows_the_frequency():
    # 1 MHz/ns: the two pairs' centres are two periods (0.44 ns) apart
    expected = 1e15 * 2 / 4.5e9
    t, vd, vc, current, tail = tank(4.5e9, 1e15)
    rising = held(t, vd, vc, current, tail, 0.0)["drift"]
    t, vd, vc, current, tail = tank(4.5e9, -1e15)
    falling = held(t, vd, vc, current, tail, 0.0)["drift"]
    assert rising == pytest.approx(expected, rel=0.02)
    assert falling == pytest.approx(-expected, rel=0.02)


def test_held_refuses_short_or_unequal_waveforms():
    t, vd, vc, current, tail = tank(4.5e9)
    with pytest.raises(MeasureError):
        held(t, vd, vc, current, tail, t[-1] - 0.8e-9)     # three whole cycles, four needed
    with pytest.raises(MeasureError):
        held(t, vd, vc[:-1], current, tail, 0.0)
    with pytest.raises(MeasureError):
        held(t, vd, vc, current, tail[1:], 0.0)
    with pytest.raises(MeasureError):
        held(t, vd[:-1], vc, current, tail, 0.0)


def settled_record(**change):
    return {"drift": 0.05e6, "vctrl": 0.6512, "tail": 0.3213, **change}


def test_unsettled_names_each_reason():
    assert unsettled(settled_record(), 0.65, 0.3195) == []
    assert unsettled(settled_record(drift=-0.19e6, vctrl=0.6481), 0.65, 0.3231) == []
    cases = [
        (settled_record(drift=0.21e6), 0.3213, "moved +0.210 MHz"),
        (settled_record(drift=-0.3e6), 0.3213, "moved -0.300 MHz"),
        (settled_record(vctrl=0.6475), 0.3213, "vctrl averaged 0.6475 V"),
        (settled_record(vctrl=0.6525), 0.3213, "vctrl averaged 0.6525 V"),
        (settled_record(), None, "no preset"),
        (settled_record(tail=0.3245), 0.3213, "tail averaged 0.3245 V"),
        (settled_record(tail=0.3185), 0.3213, "tail averaged 0.3185 V"),
    ]
    for record, preset, reason in cases:
        why = unsettled(record, 0.65, preset)
        assert len(why) == 1 and reason in why[0], (record, preset, why)
    assert len(unsettled({"drift": 1e6, "vctrl": 0.6, "tail": 0.4}, 0.65, 0.3)) == 3
    assert len(unsettled({"drift": float("nan"), "vctrl": 0.65, "tail": 0.3}, 0.65, 0.3)) == 1


# ---- lock search -------------------------------------------------------------------------------

def falling(codes, top=4.9e9, step=12e6):
    return {c: top - step * c for c in codes}


def test_bracket_picks_the_nearer_of_a_pair():
    # 33: 4.504 GHz, 34: 4.492 GHz; the upper frequency is nearer
    assert bracket(falling([33, 34])) == (33, None)
    # 33: 4.498 GHz, 32: 4.510 GHz; the lower frequency is nearer
    assert bracket(falling([32, 33], top=4.894e9)) == (33, None)
    # a tie goes to the lower code, as in fine_range
    assert bracket(falling([32, 33], top=4.890e9)) == (32, None)
    assert bracket({**falling([20, 33, 34]), 40: 4.3e9}) == (33, None)


def test_bracket_asks_for_the_next_code():
    assert bracket(falling([30])) == (None, 31)            # above the target: a higher code
    assert bracket(falling([36])) == (None, 35)            # below: a lower code
    assert bracket(falling([30, 31])) == (None, 32)
    assert bracket(falling([35, 36])) == (None, 34)
    assert bracket(falling([30, 36])) == (None, 31)


def test_bracket_stops_at_the_ends_of_the_bank():
    assert bracket({63: 4.6e9}) == (63, None)              # the whole bank is above the target
    assert bracket({62: 4.62e9, 63: 4.6e9}) == (63, None)
    assert bracket({0: 4.4e9}) == (0, None)                # the whole bank is below
    assert bracket({0: 4.4e9, 1: 4.39e9}) == (0, None)
    assert bracket({0: 5.1e9}) == (None, 1)
    assert bracket({63: 4.0e9}) == (None, 62)


def test_bracket_refuses_bad_input():
    with pytest.raises(MeasureError):
        bracket({})
    with pytest.raises(MeasureError):
        bracket({30: 4.50e9, 31: 4.52e9})                  # rising with the code
    with pytest.raises(MeasureError):
        bracket({30: 4.51e9, 31: 4.51e9})
    with pytest.raises(MeasureError):
        bracket({**falling([30, 31, 33]), 32: 4.6e9})


def test_the_search_ends_where_fine_range_does():
    for top in (4.9e9, 4.894e9, 4.9031e9):
        target = falling(range(64), top)
        expected = fine_range({(c, LOCK_V): f for c, f in target.items()})[0]
        for start in (0, 20, 33, 50, 63):
            measured, code = {}, start
            for _ in range(64):
                measured[code] = target[code]
                nearest, code = bracket(measured)
                if nearest is not None:
                    break
            assert nearest == expected, (top, start)


def test_predict_lock_of_a_linear_shape():
    whole = table(range(64))
    window = {key: f for key, f in whole.items() if key[1] in (0.3, 0.9)}
    shapes = {c: (whole[(c, 0.3)], whole[(c, LOCK_V)], whole[(c, 0.9)]) for c in (0, 63)}
    guess = predict_lock(window, shapes)
    assert sorted(guess) == list(range(64))
    for c in range(64):
        assert guess[c] == pytest.approx(whole[(c, LOCK_V)], abs=1.0)
    near = min(guess, key=lambda c: abs(guess[c] - F_LOCK))
    assert near == fine_range(whole)[0]


def test_predict_lock_interpolates_the_shape_over_the_code():
    window = {(c, v): f for c in (0, 21, 63) for v, f in ((0.3, 4.0e9), (0.9, 4.6e9))}
    shapes = {0: (4.9e9, 5.26e9, 5.5e9), 63: (4.0e9, 4.42e9, 4.6e9)}   # 60 % and 70 % of the span at 0.65 V
    guess = predict_lock(window, shapes)
    assert guess[0] == pytest.approx(4.36e9)
    assert guess[21] == pytest.approx(4.0e9 + 0.6e9 * (0.6 + 0.1 / 3))
    assert guess[63] == pytest.approx(4.42e9)
    assert predict_lock(window, {63: shapes[63]})[0] == pytest.approx(4.42e9)


def test_predict_lock_refuses_missing_input():
    window = {(0, 0.3): 4.9e9, (0, 0.9): 5.5e9, (1, 0.3): 4.89e9}
    with pytest.raises(MeasureError):
        predict_lock(window, {0: (4.9e9, 5.26e9, 5.5e9)})
    with pytest.raises(MeasureError):
        predict_lock({(0, 0.3): 4.9e9, (0, 0.9): 5.5e9}, {})


# ---- tail node ---------------------------------------------------------------------------------

CORE = """.subckt core outp outn vctrl en ibias vdd vss
xm1 outp outn Tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xm2 outn outp tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xmt tail ibias vss vss sg13_lv_nmos w=20u l=0.5u m=9
xmd ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
xva vctrl outp vctrl vss sg13_lv_nmos w=2u l=0.13u m=100
xvb vctrl outn vctrl vss sg13_lv_nmos w=2u l=0.13u m=100
xmr outp en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends core
"""


def test_tail_node_of_a_cross_coupled_pair():
    assert tail_node(CORE, "core") == "tail"
    swapped = CORE.replace("xm1 outp outn Tail", "xm1 Tail outn outp")     # drain and source either way round
    assert tail_node(swapped, "core") == "tail"


def test_tail_node_refuses_a_cell_without_one():
    diodes = CORE.replace("xm1 outp outn", "xm1 outp outp").replace("xm2 outn outp", "xm2 outn outn")
    with pytest.raises(MeasureError):
        tail_node(diodes, "core")
    split = CORE.replace("xm2 outn outp tail", "xm2 outn outp tail2")
    with pytest.raises(MeasureError):
        tail_node(split, "core")
    on_a_port = CORE.replace("Tail", "ibias").replace("outp tail", "outp ibias")
    with pytest.raises(MeasureError):
        tail_node(on_a_port, "core")
    with pytest.raises(MeasureError):
        tail_node(CORE, "osc_core")


# ---- bank settling ----------------------------------------------------------------------------

def relaxing(t_change, final, offset, tau, t_end=25e-9, width=0.22e-9):
    """Intervals after t_change whose value relaxes from final + offset to final with time constant tau."""
    starts = np.arange(t_change, t_end - width, width)
    stops = starts + width
    return starts, stops, final + offset * np.exp(-(stops - t_change) / tau)


def test_settle_time_of_a_known_relaxation_in_either_direction():
    for offset in (20e6, -20e6):
        starts, stops, values = relaxing(3e-9, 4.5e9, offset, 2e-9)
        seconds, settled = settle_time(starts, stops, values, 3e-9, 25e-9, 1e6)
        assert seconds == pytest.approx(2e-9 * np.log(20), abs=0.25e-9)    # 5.99 ns; tau 4 ns would give 12
        assert settled == pytest.approx(4.5e9, abs=0.01e6)


def test_settle_time_to_a_given_level():
    starts, stops, values = relaxing(3e-9, 0.6, -0.9, 1.5e-9)
    seconds, settled = settle_time(starts, stops, values, 3e-9, 25e-9, 10e-3, anchor=0.6)
    assert seconds == pytest.approx(1.5e-9 * np.log(90), abs=0.25e-9)
    assert settled == 0.6
    with pytest.raises(Unsettled):
        settle_time(starts, stops, values, 3e-9, 25e-9, 10e-3, anchor=0.63)   # not where it was before


def test_settle_time_refuses_a_drift_and_garbage():
    starts = np.arange(0, 20e-9, 0.2e-9)
    stops = starts + 0.2e-9
    with pytest.raises(Unsettled):
        settle_time(starts, stops, 4.5e9 + 1e6 * stops / 1e-9, 0.0, 20e-9, 1e6)   # 1 MHz/ns to the end
    values = np.full(len(starts), 4.5e9)
    with pytest.raises(MeasureError):
        settle_time(starts, stops, values[:-1], 0.0, 20e-9, 1e6)
    bad = values.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        settle_time(starts, stops, bad, 0.0, 20e-9, 1e6)
    with pytest.raises(MeasureError):
        settle_time(starts, stops, values, 0.0, 3e-9, 1e6)                     # window shorter than its tail
    with pytest.raises(MeasureError):
        settle_time(starts, stops, values, 30e-9, 40e-9, 1e6)                  # nothing in the window


def test_pairs_of_cycles():
    lo, hi = pairs([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert list(lo) == [0.0, 2.0] and list(hi) == [2.0, 4.0]
    with pytest.raises(MeasureError):
        pairs([0.0, 1.0])


def toggled_tank(t1=2.5e-9, t2=22.5e-9, t_end=42.5e-9, step=2e-12):
    """A tank stepped at t1 and back at t2: frequency 4.5 -> 4.9 GHz then back; one switch node 0 -> 0.57 V -> 0."""
    t = np.arange(0, t_end, step)
    f = np.full_like(t, 4.5e9)
    node = np.zeros_like(t)
    first, back = (t >= t1) & (t < t2), t >= t2
    f[first] = 4.9e9 + 10e6 * np.exp(-(t[first] - t1) / 2e-9)        # to 1 MHz: 4.6 ns
    f[back] = 4.5e9 - 8e6 * np.exp(-(t[back] - t2) / 1e-9)           # 2.1 ns
    node[first] = 0.57 - 0.9 * np.exp(-(t[first] - t1) / 2e-9)       # to 10 mV: 9.0 ns
    node[back] = 0.57 * np.exp(-(t[back] - t2) / 1.5e-9)             # 6.1 ns
    vd = 0.8 * np.sin(2 * np.pi * np.cumsum(f) * step)
    return t, vd, node


def test_toggle_settling_takes_the_slower_of_frequency_and_node():
    t, vd, node = toggled_tank()
    result, reasons = toggle_settling(t, vd, {"kp5": node}, 2.5e-9, 22.5e-9, 42.5e-9)
    assert reasons == []
    assert result["first"] == pytest.approx(2e-9 * np.log(90), abs=0.4e-9)
    assert result["back"] == pytest.approx(1.5e-9 * np.log(57), abs=0.4e-9)


def test_toggle_settling_counts_a_slow_change_as_its_window():
    t, vd, node = toggled_tank()
    slow = node + 0.05 * (t > 22.5e-9)         # never returns to its level before the first change
    result, reasons = toggle_settling(t, vd, {"kp5": slow}, 2.5e-9, 22.5e-9, 42.5e-9)
    assert result["back"] == pytest.approx(20e-9)
    assert len(reasons) == 1 and "back" in reasons[0]
    with pytest.raises(MeasureError):
        toggle_settling(t, vd, {}, 2.5e-9, 22.5e-9, 42.5e-9)
    with pytest.raises(MeasureError):
        toggle_settling(t, vd, {"kp5": node[:-1]}, 2.5e-9, 22.5e-9, 42.5e-9)
    with pytest.raises(MeasureError):
        toggle_settling(t, vd, {"kp5": node}, 22.5e-9, 2.5e-9, 42.5e-9)


def test_worst_settle_in_both_orders():
    a = {(5, "off"): 10e-9, (2, "on"): 12e-9, (0, "off"): 3e-9}
    b = dict(reversed(list(a.items())))
    assert worst_settle(a) == worst_settle(b) == (12e-9, 2, "on")
    tie = {(4, "on"): 9e-9, (1, "off"): 9e-9}
    assert worst_settle(tie)[1] == worst_settle(dict(reversed(list(tie.items()))))[1] == 1
    with pytest.raises(MeasureError):
        worst_settle({})
    with pytest.raises(MeasureError):
        worst_settle({(5, "off"): float("nan")})


def test_pushing_keeps_its_sign():
    assert pushing(4.507e9, 4.500e9, 1.19, 1.21) == pytest.approx(-350e6)
    assert pushing(4.500e9, 4.507e9, 1.19, 1.21) == pytest.approx(350e6)
    with pytest.raises(MeasureError):
        pushing(4.507e9, 4.500e9, 1.21, 1.19)
    with pytest.raises(MeasureError):
        pushing(float("nan"), 4.5e9, 1.19, 1.21)


BANK = """.subckt osc_core outp outn vctrl b0 b1 b2 b3 b4 b5 ibias en vdd vss
""" + "".join(f"""xs{k} kp{k} b{k} kn{k} vss sg13_lv_nmos w=8u l=0.13u ng=2 m={2 ** k}
xip{k} o{k} b{k} vbank vdd sg13_lv_pmos w=1u l=0.13u
xin{k} o{k} b{k} vss vss sg13_lv_nmos w=0.5u l=0.13u
""" for k in range(6)) + ".ends osc_core\n"


def test_switch_nodes_of_each_bit():
    nodes = switch_nodes(BANK)
    assert nodes[0] == ("kn0", "kp0") and nodes[5] == ("kn5", "kp5")
    with pytest.raises(MeasureError):
        switch_nodes(BANK.replace("xs3 kp3 b3 kn3", "xs3 kp3 b3 vss"))       # bit 3's switch to a port
    with pytest.raises(MeasureError):
        switch_nodes("* nothing here\n")


# ---- held points in two chains, jobs side by side ---------------------------------------------

def fake_hold(calls, fail_at=None):
    """A hold_point whose record depends on every argument that sets a deck, logging each call."""
    def hold_point(s, code, v, tmax, node, guess, f_guess, nodeset=True):
        calls.append((code, v, tmax, tuple(sorted(guess.items())), f_guess, nodeset))
        if (code, v) == fail_at:
            raise MeasureError(f"code {code} at {v} V failed")
        f = 5.0e9 - 16e6 * code + 300e6 * v + 1e3 * sum(value for _, value in guess.items()) + 1e-6 / tmax
        record = {"f": f, "tail": 0.3 + 0.001 * code + 0.01 * v, "kick": 0.04, "amp": 0.7 + 0.001 * v,
                  "first_amp": 0.7, "vctrl": v + 1e-4, "offset": -0.01, "v": v, "runs": 1}
        return record, 1.0, 100
    return hold_point


def sequential_ends(codes, vctrls):
    points = {}
    for code in sorted(codes):
        tmax = osc.step_bound({c: points[(c, max(vctrls))]["f"] for c, w in points if w == max(vctrls)}, code)
        for v in vctrls:
            guess, f_guess = osc._start(points, code, v)
            points[(code, v)] = osc.hold_point(None, code, v, tmax, "tail", guess, f_guess, v != max(vctrls))[0]
    return points


@pytest.mark.parametrize("codes", [range(6), [0, 1, 3, 4]])
def test_ends_in_chains_writes_the_decks_of_one_chain(monkeypatch, codes):
    one, two = [], []
    monkeypatch.setattr(osc, "hold_point", fake_hold(one))
    expected = sequential_ends(codes, osc.ENDS)
    monkeypatch.setattr(osc, "hold_point", fake_hold(two))
    points, seconds, steps_ = osc.ends(None, "tail", codes)
    assert points == expected and list(points) == list(expected)
    assert sorted(one) == sorted(two) and seconds == 2 * len(codes) and steps_ == 200 * len(codes)


def test_ends_raises_the_failure_of_either_chain(monkeypatch):
    for where in ((3, 0.9), (2, 0.3)):
        monkeypatch.setattr(osc, "hold_point", fake_hold([], fail_at=where))
        with pytest.raises(MeasureError, match=f"code {where[0]} at {where[1]} V failed"):
            osc.ends(None, "tail", range(8))


def test_together_keeps_order_and_raises():
    assert osc.together([lambda k=k: k * k for k in range(5)]) == [0, 1, 4, 9, 16]

    def broken():
        raise MeasureError("broken job")
    with pytest.raises(MeasureError, match="broken job"):
        osc.together([lambda: 1, broken, lambda: 3])


def test_bank_settling_of_known_results():
    results = [({"first": (bit + 1) / 1e9, "back": 2e-9}, [f"late {bit}"] if bit == 4 else [], 10.0, 1000)
               for bit in range(6)]
    times, reasons, seconds, steps_ = osc.bank_settling(0b100010, results)
    assert times[(1, "off")] == 2e-9 and times[(1, "on")] == 2e-9 and times[(5, "off")] == 6 / 1e9
    assert times[(0, "on")] == 1 / 1e9 and times[(0, "off")] == 2e-9
    assert reasons == ["bit 4: late 4"] and seconds == 60.0 and steps_ == 6000
    with pytest.raises(MeasureError):
        osc.bank_settling(34, results[:5])


# ---- the operating point as the next run's first guess ------------------------------------------

OP_LOG = """Circuit: * osc bench: code 34, vctrl held at 0.650 v

 Initial Transient Solution
 --------------------------

Node                                   Voltage
----                                   -------
vddo                                       1.2
xvco.xcore.tail                        0.54183
xdiv.xcb.1                         7.16395e-07
vvc#branch                        -4.12827e-05

 Reference value :  0.00000e+00
No. of Data Rows : 28
"""


def test_operating_point_of_a_log():
    op = osc.operating_point(OP_LOG)
    assert op == {"vddo": 1.2, "xvco.xcore.tail": 0.54183, "xdiv.xcb.1": 7.16395e-07}
    with pytest.raises(MeasureError):
        osc.operating_point(OP_LOG.replace("Initial Transient Solution", "Transient Analysis"))
    with pytest.raises(MeasureError):
        osc.operating_point(OP_LOG.replace("0.54183", "0.54183 V"))
    with pytest.raises(MeasureError):
        osc.operating_point(OP_LOG.replace("0.54183", "nan"))


def test_nodeset_lines_leave_out_the_held_nodes():
    op = {f"n{k}": 0.1 * k for k in range(10)} | {"outp": 1.24, "xvco.xcore.tail": 0.54}
    text = osc.nodeset_lines(op, {"outp", "outn", "xvco.xcore.tail"})
    lines = text.splitlines()
    assert len(lines) == 2 and all(line.startswith(".nodeset v(") for line in lines)
    assert "v(n3)=0.3" in text and "outp" not in text and "tail" not in text
    assert osc.nodeset_lines(None) == "" and osc.nodeset_lines({}) == ""


def test_a_look_ends_the_run_once_the_change_back_has_settled():
    t, vd, node = toggled_tank()
    full, _ = toggle_settling(t, vd, {"kp5": node}, 2.5e-9, 22.5e-9, 42.5e-9)
    cut = t <= 22.5e-9 + 12e-9                      # 6.1 ns to settle and the 4 ns tail
    result, reasons, final = osc.at_look(t[cut], vd[cut], {"kp5": node[cut]}, 22.5e-9, 42.5e-9)
    assert final and reasons == [] and result == full
    early = t <= 22.5e-9 + 8e-9
    result, reasons, final = osc.at_look(t[early], vd[early], {"kp5": node[early]}, 22.5e-9, 42.5e-9)
    assert not final and any("back" in why for why in reasons)
    slow = node + 0.05 * (t > 22.5e-9)
    assert not osc.at_look(t[cut], vd[cut], {"kp5": slow[cut]}, 22.5e-9, 42.5e-9)[2]
    result, reasons, final = osc.at_look(t, vd, {"kp5": slow}, 22.5e-9, t[-1])
    assert final and result["back"] == pytest.approx(t[-1] - 22.5e-9) and "back" in reasons[0]


def test_a_look_reads_the_level_to_return_to_just_before_the_change():
    t1 = osc.BIT_AT
    t2, t_end = t1 + 20e-9, t1 + 40e-9
    t, vd, node = toggled_tank(t1, t2, t_end)
    start = node + 0.06 * np.exp(-t / 2e-9)        # the held start, 60 mV high, still falling
    _, reasons, final = osc.at_look(t, vd, {"kp5": start}, t2, t_end, t1, t1 - osc.BIT_LEVEL)
    assert final and reasons == []
    _, reasons = toggle_settling(t, vd, {"kp5": start}, t1, t2, t_end)
    assert any(why.startswith("back") for why in reasons)


def test_fit_closed_needs_a_cycle_beyond_the_fitted_ones():
    vmean = 0.57 + 0.0147 * np.arange(20)              # cycle means along a ramp through 0.65 V
    pick_end = int(np.argsort(np.abs(vmean - 0.65), kind="stable")[:8].max())
    assert osc.fit_closed(vmean, 0.65)
    assert not osc.fit_closed(vmean[:pick_end + 1], 0.65)
    assert osc.fit_closed(vmean[:pick_end + 2], 0.65) and pick_end == 9
    with pytest.raises(MeasureError):
        osc.fit_closed(vmean[:5], 0.65)
    with pytest.raises(MeasureError):
        osc.fit_closed(np.where(np.arange(20) == 3, np.nan, vmean), 0.65)


def fake_ngspice(tmp_path, monkeypatch, body):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


def test_session_waits_for_each_batch_and_fails_on_an_error(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, """while IFS= read -r line; do
  case "$line" in
    "echo "*) echo "${line#echo }";;
    boom) echo "Error: no such command boom" >&2;;
    quit) exit 0;;
  esac
done
""")
    session = osc.Session(tmp_path, "fake")
    session.send("tran 1p 1n")
    assert session.count == 1 and session.out[-1].strip() == "@@done 1"
    session.close()
    assert (tmp_path / "fake.log").is_file()
    session = osc.Session(tmp_path, "fake")
    with pytest.raises(spice.SpiceError, match="no such command"):
        try:
            session.send("boom")
        finally:
            session.close()


def test_session_fails_when_ngspice_stops(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 3\n")
    session = osc.Session(tmp_path, "gone")
    with pytest.raises(spice.SpiceError):
        session.send("tran 1p 1n")
    session.close()


# ---- stress under the oxide rule ---------------------------------------------------------------

STRESSED = """.subckt core outp outn vctrl tail vdd vss
xv vctrl outp vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1 m=100 rfmode=1
xm outp outn tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xp vss outn vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends core
"""


def swinging(top=1.2, half=0.5, vctrl=0.3, tail=0.3):
    t = np.linspace(0, 1e-9, 2001)
    wave = half * np.sin(2 * np.pi * 4.5e9 * t)
    return {"outp": top + wave, "outn": top - wave, "vctrl": np.full_like(t, vctrl), "tail": np.full_like(t, tail),
            "vdd": np.full_like(t, 1.2), "vss": np.zeros_like(t)}


def test_oxide_stress_reads_gate_to_channel_where_a_channel_forms():
    _, devices = mos_pairs(STRESSED, "core")
    kinds = osc.mos_kinds(STRESSED, "core")
    assert kinds == {"xv": "n", "xm": "n", "xp": "p"}
    oxide, junction, vds = osc.oxide_stress(devices, kinds, swinging())
    # varactor and pair: gate at 1.7 V over a channel at 0.3 V; bulk reading would be 1.7
    assert oxide == pytest.approx(1.4, abs=2e-3)
    # the pair's drain at 1.7 V over vss
    assert junction == pytest.approx(1.7, abs=2e-3)
    # the pair's drain at 1.7 V over its source at 0.3 V
    assert vds == pytest.approx(1.4, abs=2e-3)
    assert osc.oxide_stress(devices[::-1], kinds, swinging()) == (oxide, junction, vds)
    # no channel: a varactor whose gate never rises vt above vctrl sees gate to bulk
    alone = [d for d in devices if d[0] == "xv"]
    low = swinging(top=0.9, half=0.2, vctrl=0.9)
    assert osc.oxide_stress(alone, kinds, low)[0] == pytest.approx(1.1, abs=2e-3)
    assert osc.oxide_stress(alone, kinds, swinging(top=1.2, half=0.6, vctrl=0.3))[0] == pytest.approx(1.5, abs=2e-3)


def test_oxide_stress_of_a_pmos_and_refusals():
    _, devices = mos_pairs(STRESSED, "core")
    kinds = osc.mos_kinds(STRESSED, "core")
    pmos = [d for d in devices if d[0] == "xp"]
    volts = swinging()
    volts["outn"] = np.full_like(volts["outn"], 1.0)        # gate 0.2 V below its source: no channel
    assert osc.oxide_stress(pmos, kinds, volts) == (pytest.approx(0.2), pytest.approx(1.2), pytest.approx(1.2))
    volts["outn"] = np.zeros_like(volts["outn"])             # on: gate to channel 1.2 V, drain at vss
    assert osc.oxide_stress(pmos, kinds, volts) == (pytest.approx(1.2), pytest.approx(1.2), pytest.approx(1.2))
    with pytest.raises(MeasureError):
        osc.oxide_stress(devices, {"xv": "n", "xm": "n"}, swinging())
    volts = swinging()
    del volts["tail"]
    with pytest.raises(MeasureError):
        osc.oxide_stress(devices, kinds, volts)
    with pytest.raises(MeasureError):
        osc.mos_kinds(STRESSED, "other")


# ---- amplitude calibration and tail steps ------------------------------------------------------

def linear_swing(base=0.45, step=0.04):
    calls = []

    def measure(code):
        calls.append(code)
        return base + step * code
    return measure, calls


def test_tail_search_finds_the_least_code_that_reaches_the_target():
    measure, calls = linear_swing()                           # 0.45 + 0.04 c: 0.75 first reached at code 8
    code, seen = osc.tail_search(measure, 0.75)
    assert code == 8 and calls[0] == 8 and seen[8] >= 0.75 and seen[7] < 0.75
    measure, calls = linear_swing(base=0.30, step=0.035)      # 12.86: code 13
    assert osc.tail_search(measure, 0.75)[0] == 13
    measure, calls = linear_swing(base=0.74, step=0.001)      # just under at 0, 0.75 at 10
    assert osc.tail_search(measure, 0.75)[0] == 10
    measure, calls = linear_swing(base=0.70, step=0.01)       # code 5 reaches exactly
    assert osc.tail_search(measure, 0.75)[0] == 5
    # the logic's trial order: 8, then 12 (8 below), then 14 or 10 ...
    measure, calls = linear_swing(base=0.40, step=0.03)
    assert osc.tail_search(measure, 0.75)[0] == 12 and calls[:3] == [8, 12, 10]


def test_tail_search_fails_as_the_logic_does():
    with pytest.raises(MeasureError, match="code 15"):
        osc.tail_search(linear_swing(base=0.3, step=0.02)[0], 0.75)
    with pytest.raises(MeasureError, match="code 0"):
        osc.tail_search(linear_swing(base=0.76, step=0.02)[0], 0.75)
    with pytest.raises(MeasureError, match="does not rise"):
        osc.tail_search(lambda c: 0.80 if c == 6 else 0.45 + 0.04 * c, 0.75)     # code 6 above code 8
    with pytest.raises(MeasureError):
        osc.tail_search(lambda c: float("nan"), 0.75)


def test_carries_around_a_code():
    assert osc.carries(8) == [(9, 10), (11, 12), (7, 8)]
    assert osc.carries(3) == [(1, 2), (3, 4), (7, 8)]
    assert osc.carries(14) == [(13, 14), (11, 12), (7, 8)]
    assert osc.carries(4) == [(5, 6), (3, 4), (7, 8)]


def stepped_tank(t1=2.5e-9, t2=14.5e-9, t_end=26.5e-9, step=2e-12, dip=0.3, tau=1.0e-9):
    """Tank at 4.2 GHz and 0.78 V stepped at t1 to 4.2012 GHz and 0.84 V, and back at t2, each with a dip in
    swing that recovers with tau."""
    t = np.arange(0, t_end, step)
    f = np.full_like(t, 4.2e9)
    amp = np.full_like(t, 0.78)
    first, back = (t >= t1) & (t < t2), t >= t2
    f[first] = 4.2012e9 + 3e6 * np.exp(-(t[first] - t1) / tau)
    amp[first] = 0.84 - dip * np.exp(-(t[first] - t1) / tau)
    f[back] = 4.2e9 - 2e6 * np.exp(-(t[back] - t2) / tau)
    amp[back] = 0.78 + 0.1 * np.exp(-(t[back] - t2) / tau)
    return t, amp * np.sin(2 * np.pi * np.cumsum(f) * step)


def test_step_settling_of_a_known_step():
    t, vd = stepped_tank()
    result, reasons, least, excursion, dip = osc.step_settling(t, vd, 2.5e-9, 14.5e-9, 26.5e-9)
    assert reasons == []
    # swing: 0.3 V dip to 1 % of 0.84 V takes tau ln(0.3/0.0084) = 3.6 ns; frequency 3 MHz to 1 MHz, 1.1 ns
    assert result["first"] == pytest.approx(1e-9 * np.log(0.3 / 0.0084), abs=0.4e-9)
    # back: 0.1 V over 0.78 V to 1 %: 2.55 ns
    assert result["back"] == pytest.approx(1e-9 * np.log(0.1 / 0.0078), abs=0.4e-9)
    # the dip is read per cycle, after a quarter period of recovery at most: 0.84 - 0.3 exp(-0.12) = 0.57
    assert least == pytest.approx(0.58, abs=0.02)
    # the first pair after the step: 1.2 MHz plus 3 MHz decayed over its half-nanosecond
    assert excursion == pytest.approx(2.9e6, abs=0.4e6)
    # under the lower level, 0.78 V
    assert dip == pytest.approx(1 - least / 0.78, abs=0.005) and dip == pytest.approx(0.26, abs=0.03)
    assert osc.step_settling(*stepped_tank(dip=0.0), 2.5e-9, 14.5e-9, 26.5e-9)[4] < 0.002
    slow = osc.step_settling(*stepped_tank(tau=4e-9), 2.5e-9, 14.5e-9, 26.5e-9)
    assert slow[0]["first"] > result["first"] and slow[1]


def test_step_settling_refuses_garbage():
    t, vd = stepped_tank()
    with pytest.raises(MeasureError):
        osc.step_settling(t, vd, 14.5e-9, 2.5e-9, 26.5e-9)
    with pytest.raises(MeasureError):
        osc.step_settling(t, vd[:-1], 2.5e-9, 14.5e-9, 26.5e-9)
    with pytest.raises(MeasureError):
        osc.step_settling(t, np.zeros_like(vd), 2.5e-9, 14.5e-9, 26.5e-9)


def test_tail_table_check_names_the_disagreement(monkeypatch):
    monkeypatch.setattr(osc.tail, "CODE", {"tt": 9, "ss": 11})
    assert osc.tail_table_check("tt", 9) == ""
    assert "holds tail code 11 for ss, the calibration picks 10" in osc.tail_table_check("ss", 10)
    assert "no tail code" in osc.tail_table_check("ff", 9)


def test_held_reads_the_swing_settling():
    t, vd, vc, current, tail = tank(4.5e9)
    growing = vd * (1 + 0.05 * t / 1e-9)                     # 5 %/ns: pairs 0.44 ns apart
    assert held(t, vd, vc, current, tail, 1.2e-9)["amp_drift"] == pytest.approx(0.0, abs=1e-4)
    assert held(t, growing, vc, current, tail, 1.2e-9)["amp_drift"] == pytest.approx(0.7 * 0.05 * 0.444, rel=0.05)
    assert held(t, -growing[::-1], vc, current, tail, 1.2e-9)["amp_drift"] < 0
    record = {"drift": 0.0, "vctrl": 0.65, "tail": 0.32, "amp_drift": 4e-3}
    assert unsettled(record, 0.65, 0.32) == []
    assert "swing moved +4.0 mV" in unsettled(record, 0.65, 0.32, 3e-3)[0]
    assert unsettled({**record, "amp_drift": -2e-3}, 0.65, 0.32, 3e-3) == []


def test_deck_holds_the_tail_code(tmp_path):
    (tmp_path / "h.spice").write_text(".temp 27\n.param vdd=1.2\n")
    unknown = spice.Setup("nokit", 1.2, 27, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    with pytest.raises(KeyError):
        osc.hold_deck(unknown, 63, 0.65, 4e-12, 2e-9, 0.04, {}, have=[])
    s = spice.Setup("tt", 1.2, 27, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    from benches import tail
    table = osc.hold_deck(s, 63, 0.65, 4e-12, 2e-9, 0.04, {}, have=[])
    assert all(f"vt{k} t{k}_s 0 {'{vdd}' if bit else 0}" in table for k, bit in enumerate(tail.bits("tt")))
    s.tail_code = 9
    text = osc.hold_deck(s, 63, 0.65, 4e-12, 2e-9, 0.04, {}, have=[])
    assert "vt0 t0_s 0 {vdd}" in text and "vt1 t1_s 0 0" in text and "vt3 t3_s 0 {vdd}" in text
    assert "b5 t0 t1 t2 t3 ib_osc" in text and "rshunt" in text
    assert osc._variant(s, "copy").tail_code == 9 and osc._variant(s, "other", tail_code=4).tail_code == 4


def test_watched_run_looks_until_settled_and_closes_its_session(monkeypatch, tmp_path):
    sent, closed = [], []

    class FakeSession:
        def __init__(self, folder, stem):
            pass

        def send(self, *lines):
            sent.append(lines)

        def close(self):
            closed.append(True)

    reads = iter([1, 2, 3])
    monkeypatch.setattr(osc, "Session", FakeSession)
    monkeypatch.setattr(osc.spice, "read_raw", lambda path: next(reads))
    monkeypatch.setattr(osc, "_waves", lambda raw, code: ([raw], [raw], [raw], None))
    text = "* deck\n.control\ntran 1p 10n\nwrite x.raw v(outp)\n.endc\n"
    payload, t, vd, vc, seconds = osc.watched(tmp_path, "x", text, 5e-9, 25e-9, 63, lambda t, vd, raw: (raw == 2, raw * 10))
    assert payload == 20 and t == [2] and closed == [True]
    assert sent[0][-2:] == ("tran 1p 10n", "write x.raw v(outp)") and sent[1][-1] == "write x.raw v(outp)"
    assert (tmp_path / "x.sp").read_text().endswith(".end\n")
