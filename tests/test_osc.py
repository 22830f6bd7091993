"""Known answers for the oscillator bench's measurements, and inputs they must refuse."""

import numpy as np
import pytest

from benches.measure import MeasureError
from benches.osc import (at_point, band_edges, cycles, fine_range, least_overlap, mos_pairs, overlaps, read_csv, steps,
                         terminal_stress, write_csv)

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
